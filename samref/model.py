import argparse
import concurrent.futures
import fcntl
import hashlib
import json
import math
import os
import pathlib
import subprocess
import sys

import numpy

ROOT = pathlib.Path(__file__).resolve().parent.parent
CORE = ROOT / "benches" / "model_core.spice"
BLOCKS = ROOT / "benches" / "model_blocks.spice"
OTA = ROOT / "spice" / "samref_ota.spice"
COEFFICIENTS = pathlib.Path(__file__).resolve().parent / "data" / "model_coefficients_tt.json"

BOLTZMANN = 1.380649e-23
CHARGE = 1.602176634e-19

TARGET_V = 1.200
THRESHOLD_V = 1.20155           # VTRIM: half of the 0.2586% mean step at tt above 1.200 V
TRIM_TEMPERATURE_C = 27.0
BLOCK_TEMPERATURES_C = (-40.0, TRIM_TEMPERATURE_C, 125.0)
SWEEP_TEMPERATURES_C = numpy.arange(-40.0, 125.1, 5.0)
TEMPERATURES_C = numpy.union1d(SWEEP_TEMPERATURES_C, [TRIM_TEMPERATURE_C])
INDEX_27 = int(numpy.searchsorted(TEMPERATURES_C, TRIM_TEMPERATURE_C))
CODES = 32
BITS = 5
MID_CODE = 16

# Each bit is a majority of 128 comparator decisions, one every 16 clocks at 4 MHz
MAJORITY_DECISIONS = 128
WINDOW_S = 128 * 16 / 4e6
WINDOW_BANDWIDTH_HZ = 1 / (2 * WINDOW_S)
NOISE_TOP_HZ = 10e6             # well above the output pole, so each decision sees all of VREF's noise
VTRIM_SIGMA_MV = 0.2            # test equipment's error on VTRIM, rms over parts; the datasheet gives its source
STARTUP_US = (7.0, 35.0)        # spread of the startup bench over the corners

SAMPLES = 10000
SEED = 20260
BLOCK_SAMPLES = 200
BATCH = 20                      # copies per block deck; the parse time grows with the square of the copies

# Perturbations of the core: VBE and offset steps in V, current and resistor steps as a share
STEP_V = 0.5e-3
STEP_SHARE = 1e-3
RESISTOR_STEP = 1000.0          # parallel resistor, times the resistor it lowers


class ModelError(Exception):
    pass


# NGSPICE

def run_deck(text, path):
    """Runs one ngspice deck in its own folder; any error or a missing output file stops the model."""
    path = pathlib.Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(text)
    result = subprocess.run(["ngspice", "-b", path.name], cwd=path.parent, capture_output=True, text=True)
    log = path.with_suffix(".log")
    log.write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        raise ModelError(f"{path.name}: ngspice exited with {result.returncode}, see {log}")
    for line in (result.stdout + result.stderr).splitlines():
        lowered = line.lower()
        if lowered.startswith("error") or "singular matrix" in lowered or "timestep too small" in lowered:
            raise ModelError(f"{path.name}: {line.strip()}")
    return log


def read_table(path, columns, rows=None):
    """A wrdata file as an array of its value columns; each vector brings its own scale column."""
    path = pathlib.Path(path)
    if not path.is_file():
        raise ModelError(f"bench output missing: {path}")
    values = []
    for number, line in enumerate(path.read_text().splitlines(), 1):
        fields = line.split()
        if not fields:
            continue
        if len(fields) != 2 * columns:
            raise ModelError(f"{path}:{number}: expected {2 * columns} fields, got {len(fields)}")
        try:
            row = [float(field) for field in fields]
        except ValueError:
            raise ModelError(f"{path}:{number}: a field is not a number") from None
        if not all(math.isfinite(value) for value in row):
            raise ModelError(f"{path}:{number}: a value is not finite")
        values.append(row)
    if not values:
        raise ModelError(f"{path}: no data")
    if rows is not None and len(values) != rows:
        raise ModelError(f"{path}: expected {rows} rows, got {len(values)}")
    table = numpy.array(values)
    if numpy.any(table[:, 0::2] != table[:, :1]):
        raise ModelError(f"{path}: the vectors' scale columns differ")
    return table[:, 0], table[:, 1::2]


def deck_head(title, header, netlist, seed=None, temperature=TRIM_TEMPERATURE_C, mismatch=False):
    lines = [title]
    # The header carries its own seed line, and ngspice keeps the first seed it
    # reads: ours must come before the header's.
    if seed is not None:
        lines.append(f".option seed={seed}")
    lines.append(f".include {header}")
    if mismatch:
        lines.append(".param MC_MM_SWITCH=1")
    lines += [f".temp {temperature:g}", f".include {netlist}"]
    return lines


def core_instance(code, settings=""):
    """The core as x0 with its output on vref0, and pin drivers of 1 kOhm for the code."""
    lines = [f"rt{bit} {'vdd' if (code >> bit) & 1 else '0'} trim{bit} 1k" for bit in range(BITS)]
    return lines + [
        f"x0 vdd 0 vref0 trim4 trim3 trim2 trim1 trim0 model_core {settings}".rstrip(),
        ".nodeset v(x0.out)=0.55 v(x0.vg)=0.7",
    ]


def core_deck(head, code, settings, analysis, vectors, output):
    return core_deck_lines(head, code, settings, [analysis, f"wrdata {output} {' '.join(vectors)}"])


def core_deck_lines(head, code, settings, control):
    lines = head + [f".include {OTA}", f".include {CORE}", "vsup vdd 0 {vdd}", "cload vref0 0 2p"]
    lines += core_instance(code, settings)
    # Tight solver, as in the tc bench, so that sweeps and differences read microvolts
    lines += [".options reltol=1e-6", ".control", "set num_threads=1"] + control + [".endc", ".end"]
    return "\n".join(lines) + "\n"


def temperature_label(temperature):
    """A temperature as a file name takes it: m40 for -40 C."""
    return f"m{-temperature:g}" if temperature < 0 else f"{temperature:g}"


def block_run_order():
    """The block temperatures in the order a deck runs them: its own (27 C) first."""
    return [TRIM_TEMPERATURE_C] + [t for t in BLOCK_TEMPERATURES_C if t != TRIM_TEMPERATURE_C]


# CORE RUNS

OPERATING_VECTORS = {
    "vref": "v(vref0)",
    "a": "v(x0.a)",
    "b": "v(x0.b)",
    "e2": "v(x0.e2)",
    "e3": "v(x0.e3)",
    "d1": "v(x0.d1)",
    "d2": "v(x0.d2)",
    "da": "v(x0.da)",
    "out": "v(x0.out)",
    "vg": "v(x0.vg)",
    "branch": "i(v.x0.vq1)",
    "r1_current": "i(v.x0.vq2)",
    "r2_current": "i(v.x0.vq3)",
    "rs_current": "i(v.x0.vrs)",
    "tail": "i(v.x0.vtail)",
}


def operating_points(work, header, netlist):
    """The core's operating point at each block temperature, from one deck."""
    vectors = " ".join(OPERATING_VECTORS.values())
    control = []
    for index, temperature in enumerate(block_run_order()):
        if index:
            control.append(f"option temp={temperature:g}")
        control += ["op", f"wrdata op_{temperature_label(temperature)}.txt {vectors}"]
    head = deck_head("SAMREF error model, core operating points", header, netlist)
    run_deck(core_deck_lines(head, MID_CODE, "", control), work / "core_op" / "core_op.sp")
    points = {}
    for temperature in BLOCK_TEMPERATURES_C:
        path = work / "core_op" / f"op_{temperature_label(temperature)}.txt"
        _, table = read_table(path, len(OPERATING_VECTORS), rows=1)
        points[temperature] = read_point(table[0])
    return points


def read_point(row):
    """The core's operating point from its op row, with R1, R2 and Rs from their voltages and currents."""
    if len(row) != len(OPERATING_VECTORS):
        raise ModelError(f"the operating point has {len(row)} values, expected {len(OPERATING_VECTORS)}")
    point = dict(zip(OPERATING_VECTORS, row))
    if not 1.0 < point["vref"] < 1.4 or point["branch"] <= 0:
        raise ModelError(f"the core is not at its operating point: VREF {point['vref']:.4f} V")
    point["r1"] = (point["b"] - point["e2"]) / point["r1_current"]
    point["r2"] = (point["vref"] - point["e3"]) / point["r2_current"]
    point["rs"] = point["vref"] / point["rs_current"]
    return point


def perturbations(point):
    current = STEP_SHARE * point["branch"]
    return {
        "nominal": "",
        "vos": f"dvos={STEP_V:g}",
        "p0": f"dp0={current:.6g}",
        "p1": f"dp1={current:.6g}",
        "p2": f"dp2={current:.6g}",
        "p3": f"dp3={current:.6g}",
        "q1": f"dq1={STEP_V:g}",
        "q2": f"dq2={STEP_V:g}",
        "q3": f"dq3={STEP_V:g}",
        "r1": f"rpar1={RESISTOR_STEP * point['r1']:.6g}",
        "r2": f"rpar2={RESISTOR_STEP * point['r2']:.6g}",
        "rs": f"rpars={RESISTOR_STEP * point['rs']:.6g}",
    }


PERTURBED = ("vos", "p0", "p1", "p2", "p3", "q1", "q2", "q3", "r1", "r2", "rs")
SENSITIVITIES = ("offset", "p0", "p1", "p2", "p3", "q1", "q2_unit", "q3", "r1", "r2_per_share", "rs")

SWEEP = f"dc temp {SWEEP_TEMPERATURES_C[0]:g} {SWEEP_TEMPERATURES_C[-1]:g} 5"
SWEEP_VECTORS = ["v(vref0)", "i(v.x0.vq1)", "v(x0.b)-v(x0.e2)", "i(v.x0.vq2)",
                 "v(vref0)-v(x0.e3)", "i(v.x0.vq3)", "i(v.x0.vrs)"]


def sweep_job(work, header, netlist, name, code, settings):
    folder = work / f"sweep_{name}"
    head = deck_head(f"SAMREF error model, core sweep {name}", header, netlist)
    vectors = SWEEP_VECTORS if name.startswith("nominal") else ["v(vref0)"]
    run_deck(core_deck(head, code, settings, SWEEP, vectors, "sweep.txt"), folder / "sweep.sp")
    return name, read_sweep(folder / "sweep.txt", len(vectors))


def read_sweep(path, columns):
    """A temperature sweep of the core on the model's temperature grid; VREF comes first."""
    temps, table = read_table(path, columns, rows=len(SWEEP_TEMPERATURES_C))
    if not numpy.allclose(temps, SWEEP_TEMPERATURES_C):
        raise ModelError(f"{path}: the sweep does not run from -40 to 125 C in 5 C steps")
    if table[:, 0].min() < 1.0:
        raise ModelError(f"{path}: VREF falls to {table[:, 0].min():.3f} V, the core is not running")

    # 27 C lies between two points of the sweep; the curvature over 5 C is a few microvolts
    return numpy.column_stack([numpy.interp(TEMPERATURES_C, temps, column) for column in table.T])


def level_job(work, header, netlist, code):
    folder = work / f"level_{code:02d}"
    head = deck_head(f"SAMREF error model, trim level {code}", header, netlist)
    run_deck(core_deck(head, code, "", "op", ["v(vref0)"], "level.txt"), folder / "level.sp")
    _, table = read_table(folder / "level.txt", 1, rows=1)
    return code, table[0, 0]


# ngspice's KLU, which the sign-off's header may select, has no noise analysis, so
# the noise decks go back to its default solver after the header
NOISE_SOLVER = ".option sparse"


def noise_job(work, header, netlist):
    folder = work / "noise"
    head = deck_head("SAMREF error model, output noise and output time constant", header, netlist) + [NOISE_SOLVER]
    lines = head + [f".include {OTA}", f".include {CORE}", "vsup vdd 0 dc {vdd} ac 1", "cload vref0 0 2p",
                    "iz 0 vref0 dc 0 ac 1"]
    lines += core_instance(MID_CODE)

    # One res_high_po unit of R1 alone, to show that the poly cards make noise
    lines += ["vrb rb 0 dc 1 ac 0", "iunit 0 ru 1u", "xunit ru 0 0 sky130_fd_pr__res_high_po w=1.41 l=18",
              "rload ru rb 1e15"]
    lines += [
        ".control", "set num_threads=1",
        "op", "let unit_ohm = v(ru)/1u", "print unit_ohm",
        "noise v(ru) vrb dec 5 100 1k", "setplot noise1", "wrdata unit_noise.txt onoise_spectrum",
        f"noise v(vref0) vsup dec 20 0.1 {NOISE_TOP_HZ:g}", "setplot noise3", "wrdata vref_noise.txt onoise_spectrum",
        "ac dec 20 10 100meg", "wrdata vref_impedance.txt mag(v(vref0))",
        ".endc", ".end",
    ]
    log = run_deck("\n".join(lines) + "\n", folder / "noise.sp")
    unit_ohm = read_unit_ohm(log)
    _, unit = read_table(folder / "unit_noise.txt", 1)
    frequency, density = read_table(folder / "vref_noise.txt", 1)
    impedance_frequency, impedance = read_table(folder / "vref_impedance.txt", 1)
    return unit_ohm, unit[:, 0], frequency, density[:, 0], impedance_frequency, impedance[:, 0]


def read_unit_ohm(log):
    unit_ohm = None
    for line in pathlib.Path(log).read_text().splitlines():
        if line.strip().startswith("unit_ohm"):
            try:
                unit_ohm = float(line.split("=")[1])
            except (IndexError, ValueError):
                raise ModelError(f"{log}: unreadable resistance line: {line.strip()}") from None
    if unit_ohm is None or not unit_ohm > 0:
        raise ModelError(f"{log}: no resistance for the noise check of res_high_po")
    return unit_ohm


def unit_noise_ratio(unit_ohm, density):
    """Noise of the lone res_high_po unit against 4kTR; a card that makes no noise would hide most of VREF's."""
    expected = math.sqrt(4 * BOLTZMANN * (TRIM_TEMPERATURE_C + 273.15) * unit_ohm)
    ratio = density.mean() / expected
    if not 0.7 < ratio < 1.4:
        raise ModelError(f"res_high_po unit noise {density.mean():.3g} V/rtHz against 4kTR {expected:.3g}")
    return float(ratio)


def output_tau_us(frequency, impedance):
    """Settling time constant after a code change, from the output's own pole, where |Z| first falls by 3 dB."""
    level = impedance[0] / math.sqrt(2)
    below = numpy.nonzero(impedance < level)[0]
    if len(below) == 0:
        raise ModelError("the output impedance does not fall by 3 dB within the run")
    end = below[0]
    corner = numpy.interp(level, [impedance[end], impedance[end - 1]], [frequency[end], frequency[end - 1]])
    return 1e6 / (2 * math.pi * corner)


# BLOCK BENCHES

def block_deck(name, header, netlist, seed, body, control):
    lines = deck_head(f"SAMREF error model, {name} mismatch samples", header, netlist, seed=seed, mismatch=True)
    lines += [f".include {BLOCKS}"] + body
    lines += [".control", "set num_threads=1"] + control + [".endc", ".end"]
    return "\n".join(lines) + "\n"


def single_op(label, vectors):
    return ["op", f"wrdata samples_{label}.txt {' '.join(vectors)}"]


def pair_op(label, vectors):
    return ["op", f"wrdata zero_{label}.txt {' '.join(vectors)}",
            f"alter vgb dc={STEP_V:g}", "op", f"wrdata step_{label}.txt {' '.join(vectors)}", "alter vgb dc=0"]


# Each batch gives its copies, its vectors, its analysis at one temperature and
# the sources that it shares among the copies: (source, node, key of the core's
# operating point, scale), the currents' set pins in uA.

def pair_batch(copies):
    body = ["vsup vdd 0 {vdd}", "vgb gb ga 0"]
    vectors = []
    for k in range(copies):
        body += [f"x{k} vdd ga gb da{k} db{k} tailset model_pair_sample", f"vda{k} da{k} hda 0", f"vdb{k} db{k} hdb 0"]
        vectors += [f"i(vda{k})", f"i(vdb{k})"]
    shared = [("vga", "ga", "a", 1), ("vhda", "hda", "da", 1), ("vhdb", "hdb", "out", 1),
              ("vtailset", "tailset", "tail", 1e6)]
    return body, pair_op, vectors, shared


def load_batch(copies):
    body = ["vsup vdd 0 {vdd}"]
    vectors = []
    for k in range(copies):
        body += [f"x{k} vdd vg da{k} out{k} tailset model_load_sample", f"vout{k} out{k} hout 0"]
        vectors.append(f"i(vout{k})")
    shared = [("vvg", "vg", "vg", 1), ("vhout", "hout", "out", 1), ("vtailset", "tailset", "tail", 1e6)]
    return body, single_op, vectors, shared


def mirror_batch(copies):
    body = ["vsup vdd 0 {vdd}"]
    vectors = []
    for k in range(copies):
        body.append(f"x{k} vdd d1_{k} d2_{k} d3_{k} branchset model_mirror_sample")
        body += [f"vd{i}_{k} d{i}_{k} hd{i} 0" for i in (1, 2, 3)]
        vectors += [f"i(vd{i}_{k})" for i in (1, 2, 3)]
    shared = [("vhd1", "hd1", "d1", 1), ("vhd2", "hd2", "d2", 1), ("vhd3", "hd3", "vref", 1),
              ("vbranchset", "branchset", "branch", 1e6)]
    return body, single_op, vectors, shared


def pnp_batch(copies):
    body = []
    vectors = []
    for k in range(copies):
        body.append(f"x{k} e1_{k} e2_{k} e3_{k} branchset model_pnp_sample")
        vectors += [f"v(e1_{k})", f"v(e2_{k})", f"v(e3_{k})"]
    return body, single_op, vectors, [("vbranchset", "branchset", "branch", 1e6)]


RESISTOR_NODES = ["t4", "t3", "t2", "t1", "t0"]


def res_batch(copies):
    body = []
    vectors = []
    for k in range(copies):
        body += [f"x{k} vbg{k} e3_{k} b{k} e2_{k} hold model_res_sample", f"vbg{k} vbg{k} hvbg 0",
                 f"ve3_{k} e3_{k} he3 0", f"vb{k} b{k} hb 0", f"ve2_{k} e2_{k} he2 0"]
        vectors += [f"v(x{k}.{node})" for node in RESISTOR_NODES]
        vectors += [f"i(vbg{k})", f"i(ve3_{k})", f"i(ve2_{k})"]
    shared = [("vhold", "hold", "a", 1), ("vhvbg", "hvbg", "vref", 1), ("vhe3", "he3", "e3", 1),
              ("vhb", "hb", "b", 1), ("vhe2", "he2", "e2", 1)]
    return body, single_op, vectors, shared


BLOCK_BATCHES = {"pair": pair_batch, "load": load_batch, "mirror": mirror_batch, "pnp": pnp_batch, "res": res_batch}
BLOCK_SEEDS = {"pair": 1000, "load": 2000, "mirror": 3000, "pnp": 4000, "res": 5000}


def block_control(analysis, vectors, shared, points):
    """The analysis at each block temperature, the shared sources moved to the core's levels there first.

    One deck holds one draw of every copy, so each copy is the same part at
    every temperature.
    """
    control = []
    for index, temperature in enumerate(block_run_order()):
        if index:
            control += [f"alter {source} dc={points[temperature][key] * scale:.9g}" for source, _, key, scale in shared]
            control.append(f"option temp={temperature:g}")
        control += analysis(temperature_label(temperature), vectors)
    return control


def block_job(work, header, netlist, block, batch, points):
    body, analysis, vectors, shared = BLOCK_BATCHES[block](BATCH)
    point = points[TRIM_TEMPERATURE_C]
    body = [f"{source} {node} 0 dc {point[key] * scale:.9g}" for source, node, key, scale in shared] + body
    folder = work / f"{block}_{batch:02d}"
    deck = block_deck(block, header, netlist, BLOCK_SEEDS[block] + batch, body,
                      block_control(analysis, vectors, shared, points))
    run_deck(deck, folder / f"{block}.sp")
    values = [read_samples(folder, block, len(vectors), temperature_label(t)) for t in BLOCK_TEMPERATURES_C]
    return block, batch, numpy.stack(values)


def read_samples(folder, block, columns, label):
    """One block deck's values at one temperature, in the order of its vectors; the pair's as rows before and
    after the gate step."""
    folder = pathlib.Path(folder)
    if block == "pair":
        _, zero = read_table(folder / f"zero_{label}.txt", columns, rows=1)
        _, step = read_table(folder / f"step_{label}.txt", columns, rows=1)
        return numpy.stack([zero[0], step[0]])
    _, table = read_table(folder / f"samples_{label}.txt", columns, rows=1)
    return table[0]


def mirror_shares(outputs):
    """Own sigmas of P0 and of each output, from the outputs' errors against P0 (one row a sample).

    P0 is common to every output, so the covariance between two outputs is P0's variance.
    """
    covariance = numpy.cov(outputs, rowvar=False)
    count = covariance.shape[0]
    master = numpy.mean([covariance[i, j] for i in range(count) for j in range(i + 1, count)])
    own = [math.sqrt(max(covariance[i, i] - master, 0.0)) for i in range(count)]
    return [math.sqrt(max(master, 0.0))] + own


def mirror_covariances(outputs):
    """Covariance over temperature of P0 and of each output's own error; outputs is sample, output, temperature.

    As in mirror_shares, the covariance between two outputs, here at two temperatures, is P0's.
    """
    samples, count, temperatures = outputs.shape
    full = numpy.cov(outputs.reshape(samples, count * temperatures), rowvar=False)
    full = full.reshape(count, temperatures, count, temperatures)
    master = numpy.mean([full[i, :, j, :] for i in range(count) for j in range(count) if i != j], axis=0)
    return [master] + [full[i, :, i, :] - master for i in range(count)]


def unit_is_share(group, single, units=8):
    """Sigma of one pnp unit's ln IS, pooled from ln(IS2avg/IS1) and ln(IS3/IS1).

    var(group) = s^2 (1 + 1/units) and var(single) = 2 s^2.
    """
    return math.sqrt((group.var(ddof=1) + single.var(ddof=1)) / (1 + 1 / units + 2))


def unit_is_covariance(group, single, units=8):
    """unit_is_share over temperature: group and single are one row a sample, one column a temperature."""
    return (numpy.cov(group, rowvar=False) + numpy.cov(single, rowvar=False)) / (1 + 1 / units + 2)


def thermal_voltage(temperature_c):
    return BOLTZMANN * (numpy.asarray(temperature_c) + 273.15) / CHARGE


def device_series(by_block, points):
    """Every device's error in each sample at each block temperature, one row a sample, one column a temperature,
    with the pair's mean gm and the resistor values."""
    temperatures = BLOCK_TEMPERATURES_C
    count = len(temperatures)
    series, ohms_at, gm_at = {}, [], []

    pair = numpy.concatenate([values.reshape(count, 2, BATCH, 2) for values in by_block["pair"]], axis=2)
    load = numpy.concatenate([values.reshape(count, BATCH) for values in by_block["load"]], axis=1)
    mirror = numpy.concatenate([values.reshape(count, BATCH, 3) for values in by_block["mirror"]], axis=1)
    pnp = numpy.concatenate([values.reshape(count, BATCH, 3) for values in by_block["pnp"]], axis=1)
    res = numpy.concatenate([values.reshape(count, BATCH, 8) for values in by_block["res"]], axis=1)
    pair_offset, load_offset, outputs, group, single = [], [], [], [], []
    for index, temperature in enumerate(temperatures):
        point = points[temperature]

        # Pair and load, referred to the pair's input through its mean gm at the temperature
        imbalance = pair[index, 0, :, 0] - pair[index, 0, :, 1]
        gm = (pair[index, 1, :, 0] - pair[index, 1, :, 1] - imbalance) / STEP_V
        mean_gm = gm.mean()
        gm_at.append(mean_gm)
        pair_offset.append(imbalance / mean_gm)
        load_offset.append((-load[index] - point["tail"] / 2) / mean_gm)

        outputs.append(mirror[index] / point["branch"] - 1)

        vt = thermal_voltage(temperature)
        group.append((pnp[index, :, 0] - pnp[index, :, 1]) / vt - math.log(8))
        single.append((pnp[index, :, 0] - pnp[index, :, 2]) / vt)

        # Resistors: each one's value from the string's node voltages and currents
        nodes, source, string, r1_current = res[index, :, :5], -res[index, :, 5], res[index, :, 6], res[index, :, 7]
        samples = len(string)
        levels = numpy.column_stack([numpy.full(samples, point["vref"]), nodes, numpy.full(samples, point["e3"])])
        ohms = {}
        for column, name in enumerate(["seg4", "seg3", "seg2", "seg1", "seg0", "r2_body"]):
            ohms[name] = (levels[:, column] - levels[:, column + 1]) / string
        ohms["rs"] = point["vref"] / (source - string)
        ohms["r1"] = (point["b"] - point["e2"]) / r1_current
        ohms_at.append(ohms)

    series["pair_offset"] = numpy.column_stack(pair_offset)
    series["load_offset"] = numpy.column_stack(load_offset)
    series["mirror"] = numpy.stack(outputs, axis=-1)
    series["group"] = numpy.column_stack(group)
    series["single"] = numpy.column_stack(single)
    for name in ohms_at[0]:
        series[name] = numpy.column_stack([ohms[name] / ohms[name].mean() - 1 for ohms in ohms_at])
    return series, ohms_at, gm_at


TEMPERATURE_DEVICES = ("pair_offset", "load_offset", "p0", "p1", "p2", "p3", "is", "r1", "r2_body", "rs",
                       "seg0", "seg1", "seg2", "seg3", "seg4")


def block_statistics(results, points):
    """Per-device sigmas at 27 C from the samples of every block bench, and each device's covariance between the
    block temperatures."""
    by_block = {}
    for block, batch, values in sorted(results, key=lambda item: (item[0], item[1])):
        by_block.setdefault(block, []).append(values)
    missing = [block for block in BLOCK_BATCHES if block not in by_block]
    if missing:
        raise ModelError(f"no samples of {', '.join(missing)}")
    series, ohms_at, gm_at = device_series(by_block, points)
    at_27 = BLOCK_TEMPERATURES_C.index(TRIM_TEMPERATURE_C)
    stats = {}

    stats["pair_offset_v"] = series["pair_offset"][:, at_27].std(ddof=1)
    stats["pair_gm_us"] = abs(gm_at[at_27]) * 1e6
    stats["load_offset_v"] = series["load_offset"][:, at_27].std(ddof=1)

    mirror = series["mirror"][:, :, at_27]
    stats["mirror_output_share"] = list(mirror.std(axis=0, ddof=1))
    stats["p0_share"], *outputs = mirror_shares(mirror)
    for index, share in enumerate(outputs):
        stats[f"p{index + 1}_share"] = share

    group, single = series["group"][:, at_27], series["single"][:, at_27]
    stats["q2_group_share"] = group.std(ddof=1)
    stats["q3_q1_share"] = single.std(ddof=1)
    stats["is_share"] = unit_is_share(group, single)

    # Resistors: each one's own spread, and each ratio to R1
    ohms = ohms_at[at_27]
    stats["resistor_ohm"] = {name: values.mean() for name, values in ohms.items()}
    stats["resistor_share"] = {name: values.std(ddof=1) / values.mean() for name, values in ohms.items()}
    stats["ratio_share"] = {name: (values / ohms["r1"]).std(ddof=1) / (values / ohms["r1"]).mean()
                            for name, values in ohms.items() if name != "r1"}
    stats["samples"] = {block: BATCH * len(values) for block, values in by_block.items()}

    covariance = {"pair_offset": numpy.cov(series["pair_offset"], rowvar=False),
                  "load_offset": numpy.cov(series["load_offset"], rowvar=False),
                  "is": unit_is_covariance(series["group"], series["single"])}
    for index, matrix in enumerate(mirror_covariances(series["mirror"])):
        covariance[f"p{index}"] = matrix
    for name in ("r1", "r2_body", "rs", "seg0", "seg1", "seg2", "seg3", "seg4"):
        covariance[name] = numpy.cov(series[name], rowvar=False)
    stats["temperature"] = {
        "temperatures_c": list(BLOCK_TEMPERATURES_C),
        "pair_gm_us": [abs(gm) * 1e6 for gm in gm_at],
        "covariance": {name: covariance[name].tolist() for name in TEMPERATURE_DEVICES},
    }
    return stats


def temperature_spread(covariance):
    """A device's sigma at -40 and 125 C against its sigma at 27 C, and its correlation with its 27 C error."""
    matrix = numpy.asarray(covariance, float)
    sigma = numpy.sqrt(numpy.clip(numpy.diag(matrix), 0, None))
    at_27 = BLOCK_TEMPERATURES_C.index(TRIM_TEMPERATURE_C)
    ends = [index for index in range(len(sigma)) if index != at_27]
    ratio = [sigma[index] / sigma[at_27] if sigma[at_27] > 0 else math.nan for index in ends]
    correlation = [matrix[index, at_27] / (sigma[index] * sigma[at_27]) if sigma[index] * sigma[at_27] > 0
                   else math.nan for index in ends]
    return ratio, correlation


# SENSITIVITIES

def sensitivities(sweeps, point):
    """dVREF per unit of each device error, at every temperature of the sweep."""
    missing = [name for name in ("nominal",) + PERTURBED if name not in sweeps]
    if missing:
        raise ModelError(f"no core sweep for {', '.join(missing)}")
    nominal = sweeps["nominal"]
    vref = nominal[:, 0]
    branch = nominal[:, 1]
    r1 = nominal[:, 2] / nominal[:, 3]
    r2 = nominal[:, 4] / nominal[:, 5]
    rs = nominal[:, 0] / nominal[:, 6]
    vt = BOLTZMANN * (TEMPERATURES_C + 273.15) / CHARGE
    shift = {name: sweeps[name][:, 0] - vref for name in sweeps if name != "nominal" and not name.startswith("nominal_")}
    current = STEP_SHARE * point["branch"] / branch

    # A positive VBE step at an emitter equals a fall of ln IS by step / VT
    return {
        "offset": -shift["vos"] / STEP_V,
        "p0": shift["p0"] / current,
        "p1": shift["p1"] / current,
        "p2": shift["p2"] / current,
        "p3": shift["p3"] / current,
        "q1": -vt * shift["q1"] / STEP_V,
        "q2_unit": -vt * shift["q2"] / STEP_V / 8,
        "q3": -vt * shift["q3"] / STEP_V,
        "r1": -shift["r1"] / (r1 / (RESISTOR_STEP * point["r1"])),
        "r2_per_share": -shift["r2"] / (r2 / (RESISTOR_STEP * point["r2"])),
        "rs": -shift["rs"] / (rs / (RESISTOR_STEP * point["rs"])),
    }


# THE MODEL

def bits_of(code):
    return [(code >> bit) & 1 for bit in range(BITS)]


def nominal_levels(levels_27, sweeps):
    """VREF at every code and temperature: the 27 C levels, plus the drift of the sweeps at codes 0, 16 and 31."""
    anchors = {0: sweeps["nominal_0"][:, 0], MID_CODE: sweeps["nominal"][:, 0], CODES - 1: sweeps["nominal_31"][:, 0]}
    drift = {code: curve - curve[INDEX_27] for code, curve in anchors.items()}
    table = numpy.empty((CODES, len(TEMPERATURES_C)))
    for code in range(CODES):
        low, high = (0, MID_CODE) if code <= MID_CODE else (MID_CODE, CODES - 1)
        weight = (code - low) / (high - low)
        table[code] = levels_27[code] + (1 - weight) * drift[low] + weight * drift[high]
    return table


def temperature_weights(temperatures=TEMPERATURES_C, nodes=BLOCK_TEMPERATURES_C):
    """Weights of the errors at the block temperatures at each temperature: the parabola through the three."""
    temperatures = numpy.asarray(temperatures, float)
    weights = numpy.ones((len(temperatures), len(nodes)))
    for j, node in enumerate(nodes):
        for other in nodes:
            if other != node:
                weights[:, j] *= (temperatures - other) / (node - other)
    return weights


def over_temperature(at_27, covariance, rng):
    """A device's errors at the block temperatures, given its draw at 27 C (last axis: temperature).

    The errors at -40 and 125 C follow their regression on the error at 27 C,
    plus a residual of their own with the rest of the bench's covariance.
    """
    matrix = numpy.asarray(covariance, float)
    middle = BLOCK_TEMPERATURES_C.index(TRIM_TEMPERATURE_C)
    ends = [index for index in range(len(BLOCK_TEMPERATURES_C)) if index != middle]
    variance = matrix[middle, middle]
    gain = matrix[ends, middle] / variance if variance > 0 else numpy.zeros(len(ends))
    residual = matrix[numpy.ix_(ends, ends)] - numpy.outer(gain, matrix[middle, ends])

    # Sampling leaves the residual a little off positive definite at times
    values, vectors = numpy.linalg.eigh((residual + residual.T) / 2)
    root = vectors * numpy.sqrt(numpy.clip(values, 0, None))
    at_27 = numpy.asarray(at_27, float)
    moved = at_27[..., None] * gain + rng.normal(size=at_27.shape + (len(ends),)) @ root.T
    errors = numpy.empty(at_27.shape + (len(BLOCK_TEMPERATURES_C),))
    errors[..., middle] = at_27
    errors[..., ends] = moved
    return errors


def device_sigmas(blocks):
    """Each device's sigma at 27 C, under the name of its covariance over temperature."""
    shares = blocks["resistor_share"]
    sigmas = {"pair_offset": blocks["pair_offset_v"], "load_offset": blocks["load_offset_v"],
              "is": blocks["is_share"]}
    sigmas.update({f"p{index}": blocks[f"p{index}_share"] for index in range(4)})
    sigmas.update({name: shares[name] for name in ("r1", "r2_body", "rs")})
    sigmas.update({f"seg{bit}": shares[f"seg{bit}"] for bit in range(BITS)})
    return sigmas


def draw_devices(coefficients, samples, rng, over_temperatures=True):
    """Every device's own error, one row a sample, the last axis the model's temperatures.

    The 27 C draws come first and in a fixed order from rng, so that a part at
    27 C does not depend on its errors elsewhere; those come from a generator
    spawned from rng. Without over_temperatures each error is held at its 27 C
    value, which is all that the parts at 27 C need.
    """
    sigma = device_sigmas(coefficients["blocks"])
    at_27 = {
        "pair_offset": rng.normal(0, sigma["pair_offset"], samples),
        "load_offset": rng.normal(0, sigma["load_offset"], samples),
        "p0": rng.normal(0, sigma["p0"], samples),
        "p1": rng.normal(0, sigma["p1"], samples),
        "p2": rng.normal(0, sigma["p2"], samples),
        "p3": rng.normal(0, sigma["p3"], samples),
        "q1": rng.normal(0, sigma["is"], samples),
        "q2_unit": rng.normal(0, sigma["is"], (samples, 8)),
        "q3": rng.normal(0, sigma["is"], samples),
        "r1": rng.normal(0, sigma["r1"], samples),
        "r2_body": rng.normal(0, sigma["r2_body"], samples),
        "rs": rng.normal(0, sigma["rs"], samples),
        "segments": numpy.column_stack([rng.normal(0, sigma[f"seg{bit}"], samples) for bit in range(BITS)]),
    }
    if not over_temperatures:
        return {name: numpy.repeat(values[..., None], len(TEMPERATURES_C), axis=-1) for name, values in
                {**at_27, "offset": at_27["pair_offset"] + at_27["load_offset"]}.items()
                if name not in ("pair_offset", "load_offset")}

    covariance = temperature_covariance(coefficients)
    spawned = rng.spawn(1)[0]
    weights = temperature_weights()
    kinds = {"q1": "is", "q2_unit": "is", "q3": "is"}
    draws = {}
    for name, values in at_27.items():
        if name == "segments":
            three = numpy.stack([over_temperature(values[:, bit], covariance[f"seg{bit}"], spawned)
                                 for bit in range(BITS)], axis=1)
        else:
            three = over_temperature(values, covariance[kinds.get(name, name)], spawned)
        draws[name] = three @ weights.T
    draws["offset"] = draws.pop("pair_offset") + draws.pop("load_offset")
    return draws


def temperature_covariance(coefficients):
    """Each device's covariance between the block temperatures, checked against its sigma at 27 C."""
    section = coefficients["blocks"].get("temperature")
    if section is None:
        raise ModelError("the coefficients hold no errors at the block temperatures")
    if list(section.get("temperatures_c", [])) != list(BLOCK_TEMPERATURES_C):
        raise ModelError(f"the block temperatures are not {BLOCK_TEMPERATURES_C}")
    middle = BLOCK_TEMPERATURES_C.index(TRIM_TEMPERATURE_C)
    covariance = {}
    for name, sigma in device_sigmas(coefficients["blocks"]).items():
        if name not in section["covariance"]:
            raise ModelError(f"no covariance over temperature for {name}")
        matrix = numpy.asarray(section["covariance"][name], float)
        if matrix.shape != (3, 3) or not numpy.all(numpy.isfinite(matrix)):
            raise ModelError(f"the covariance over temperature of {name} is not three by three numbers")
        if not numpy.allclose(matrix, matrix.T, rtol=1e-9, atol=0):
            raise ModelError(f"the covariance over temperature of {name} is not symmetric")
        if not math.isclose(math.sqrt(max(matrix[middle, middle], 0.0)), sigma, rel_tol=1e-6, abs_tol=1e-15):
            raise ModelError(f"the covariance over temperature of {name} does not hold its sigma at 27 C")
        covariance[name] = matrix
    return covariance


def vref_curves(coefficients, draws):
    """Each sample's VREF at every code and temperature: nominal plus every device times its sensitivity."""
    s = {name: numpy.array(values) for name, values in coefficients["sensitivity"].items()}
    ohm = coefficients["blocks"]["resistor_ohm"]
    r2_at_mid = coefficients["point"]["r2"]

    common = (
        draws["offset"] * s["offset"]
        + sum(draws[name] * s[name] for name in ("p0", "p1", "p2", "p3", "q1", "q3", "r1", "rs"))
        + draws["q2_unit"].sum(axis=1) * s["q2_unit"]
        + draws["r2_body"] * ohm["r2_body"] / r2_at_mid * s["r2_per_share"]
    )

    # A segment moves VREF only while its switch is open
    segment = numpy.stack([
        draws["segments"][:, bit] * ohm[f"seg{bit}"] / r2_at_mid * s["r2_per_share"] for bit in range(BITS)
    ])
    nominal = numpy.array(coefficients["levels"])
    curves = numpy.empty((len(common), CODES, len(TEMPERATURES_C)))
    for code in range(CODES):
        curves[:, code] = nominal[code] + common + numpy.tensordot(bits_of(code), segment, axes=1)
    return curves


def search(levels, threshold, decision_noise=None):
    """The sequencer's rule: from the MSB, set the bit, and clear it again if VREF is above the threshold."""
    levels = numpy.atleast_2d(levels)
    rows = numpy.arange(len(levels))
    codes = numpy.zeros(len(levels), dtype=int)
    for step, bit in enumerate(reversed(range(BITS))):
        trial = codes | (1 << bit)
        seen = levels[rows, trial]
        if decision_noise is not None:
            seen = seen + decision_noise[:, step]
        codes = numpy.where(seen > threshold, codes, trial)
    return codes


def trimmed_three_sigma_pct(errors_v):
    return 300 * math.sqrt(numpy.mean(numpy.square(errors_v))) / TARGET_V


def box_tc_ppm(curves, reference_index=INDEX_27):
    span = TEMPERATURES_C[-1] - TEMPERATURES_C[0]
    return (curves.max(axis=-1) - curves.min(axis=-1)) / (curves[..., reference_index] * span) * 1e6


def band_rms(frequency, density, low, high):
    """RMS over low to high of a density in V/sqrt(Hz), by the trapezoid rule on the log grid."""
    grid = numpy.geomspace(low, high, 400)
    if low < frequency[0] * 0.999 or high > frequency[-1] * 1.001:
        raise ModelError(f"noise band {low:g} to {high:g} Hz lies outside the run")
    power = numpy.interp(numpy.log(grid), numpy.log(frequency), numpy.square(density))
    return math.sqrt(numpy.trapezoid(power, grid))


def majority_noise_v(window_vrms, sample_vrms, comparator_vrms, decisions=MAJORITY_DECISIONS):
    """Noise of one bit's majority decision, referred to VREF.

    VREF's noise below the window's bandwidth is common to every decision of the
    window and passes whole. The rest of VREF's noise and the comparator's own
    are new at each decision; near the threshold a majority of n decisions with
    white noise sigma acts as one decision with sigma sqrt(pi/2) / sqrt(n).
    """
    fresh = math.hypot(sample_vrms, comparator_vrms) * math.sqrt(math.pi / 2 / decisions)
    return math.hypot(window_vrms, fresh)


def decision_noise_v(coefficients):
    noise, comparator = coefficients["noise"], coefficients["comparator"]
    return majority_noise_v(noise["window_vrms"], noise["sample_vrms"], comparator["noise_vrms"])


def percentile_figures(tc_ppm, limit=35.0):
    tc_ppm = numpy.asarray(tc_ppm)
    return {"median": float(numpy.median(tc_ppm)), "p99": float(numpy.percentile(tc_ppm, 99)),
            "p99_87": float(numpy.percentile(tc_ppm, 99.87)), "above_pct": float(100 * numpy.mean(tc_ppm > limit))}


def evaluate(coefficients, samples=SAMPLES, seed=SEED, vtrim_sigma_v=VTRIM_SIGMA_MV * 1e-3, parts=None,
             ideal=False, threshold=THRESHOLD_V):
    """Trims every part; ideal decides on VREF against the threshold alone, with no comparator or noise."""
    rng = numpy.random.default_rng(seed)
    curves = vref_curves(coefficients, draw_devices(coefficients, samples, rng))
    untrimmed = curves[:, MID_CODE, INDEX_27]

    # Decision noise, then the comparator's offset, then VTRIM's error
    if ideal:
        codes = search(curves[:, :, INDEX_27], threshold)
    else:
        comparator = coefficients["comparator"]
        decision_noise = rng.normal(0, decision_noise_v(coefficients), (samples, BITS))
        trip = (threshold + comparator["offset_mean_v"] + rng.normal(0, comparator["offset_sigma_v"], samples)
                + rng.normal(0, vtrim_sigma_v, samples))
        codes = search(curves[:, :, INDEX_27], trip, decision_noise)
    trimmed = curves[numpy.arange(samples), codes]
    tc = box_tc_ppm(trimmed, INDEX_27)
    cold, hot = trimmed[:, 0] - TARGET_V, trimmed[:, -1] - TARGET_V
    if parts is not None:
        parts.update(untrimmed_v=untrimmed, trimmed_v=trimmed[:, INDEX_27], code=codes, tc_ppm=tc,
                     cold_v=trimmed[:, 0], hot_v=trimmed[:, -1])
    spread = percentile_figures(tc)
    return {
        "untrimmed_3sigma_pct": 300 * untrimmed.std(ddof=1) / untrimmed.mean(),
        "untrimmed_mean_v": untrimmed.mean(),
        "trimmed_3sigma_pct": trimmed_three_sigma_pct(trimmed[:, INDEX_27] - TARGET_V),
        "trimmed_tc_ppm": spread["p99_87"],
        "trimmed_tc_median_ppm": spread["median"],
        "trimmed_tc_p99_ppm": spread["p99"],
        "trimmed_tc_above_35_pct": spread["above_pct"],
        "trimmed_cold_mean_mv": 1e3 * cold.mean(),
        "trimmed_cold_3sigma_pct": 300 * cold.std(ddof=1) / TARGET_V,
        "trimmed_hot_mean_mv": 1e3 * hot.mean(),
        "trimmed_hot_3sigma_pct": 300 * hot.std(ddof=1) / TARGET_V,
        "codes_at_ends": int(numpy.sum((codes == 0) | (codes == CODES - 1))),
    }


# COMPARATOR

CMP_DRIVE = ROOT / "benches" / "cmp_drive.spice"
CMP_NOISE = ROOT / "benches" / "cmp_noise.sp"
CMP_SAMPLES = 40
CMP_BATCH = 4                   # copies per deck; the time a copy grows with the copies beside it
CMP_SEED = 6000
CMP_STAIR = {"stair_from": -0.75e-3, "stair_step": 50e-6, "stair_steps": 30}   # from VTRIM
CMP_TIMES = ("t_period", "first_read", "supply")


def cmp_deck(header, netlist, seed, copies):
    """Copies of the comparator on the phases and staircase of its drive file, each with its own VREF and VTRIM
    networks, so that no copy's kick reaches another."""
    lines = deck_head("SAMREF error model, comparator mismatch samples", header, netlist, seed=seed, mismatch=True)
    lines += [f".include {CMP_DRIVE}", f".param vtrim_level={THRESHOLD_V:.9g}"]
    lines += [f".param {name}={value:.9g}" for name, value in CMP_STAIR.items()]
    lines += ["vsup vdd 0 {vdd}", ".csparam supply={vdd}"]
    for k in range(copies):
        lines += [f"rvref{k} stair vref{k} 250k", f"cvref{k} vref{k} 0 2p", f"rvtrim{k} vtrim_drive vtrim{k} 1k",
                  f"x{k} vdd 0 vref{k} vtrim{k} on az ref latch out{k} samref_cmp", f"cout{k} out{k} 0 2f"]

    # Half a clock after linearize resolves each latched decision; each is read
    # two and a half clocks after its latch edge, as the comparator's bench reads
    # it. A longest step of 100 ns gave the same decisions as 20 ns, in less time.
    outputs = " ".join(f"v(out{k})" for k in range(copies))
    lines += [".control", "set num_threads=1", f"save {outputs}", "let step = t_clock/2",
              "tran $&step $&t_stop 0 100n", "linearize", f"wrdata cmp.txt {outputs}",
              "let first_read = t_start + warm_periods*t_period + 15.5*t_clock"]
    lines += [f'echo "{name} = $&{name}"' for name in CMP_TIMES] + [".endc", ".end"]
    return "\n".join(lines) + "\n"


def printed_values(log, names):
    """Values that a deck printed as name = number; each must be printed once."""
    values = {}
    for line in pathlib.Path(log).read_text().splitlines():
        words = line.split("=")
        if len(words) == 2 and words[0].strip() in names:
            name = words[0].strip()
            if name in values:
                raise ModelError(f"{log}: {name} printed twice")
            try:
                values[name] = float(words[1])
            except ValueError:
                raise ModelError(f"{log}: unreadable line: {line.strip()}") from None
            if not math.isfinite(values[name]):
                raise ModelError(f"{log}: {name} is not a number")
    missing = [name for name in names if name not in values]
    if missing:
        raise ModelError(f"{log}: {', '.join(missing)} not printed")
    return values


def read_decisions(times, outputs, read_times, supply):
    """Each copy's decision at each read time (one row a read), 1 where OUT is above half the supply.

    A level between 10% and 90% of the supply is no decision, and fails.
    """
    if read_times[0] < times[0] or read_times[-1] > times[-1]:
        raise ModelError("the comparator run ends before its last decision")
    levels = numpy.column_stack([numpy.interp(read_times, times, column) for column in numpy.atleast_2d(outputs.T)])
    if numpy.any((levels > 0.1 * supply) & (levels < 0.9 * supply)):
        raise ModelError("a comparator output lies between the rails when it is read")
    return (levels > supply / 2).astype(int)


def trip_point(levels, decisions):
    """Where a comparator's decisions on a rising staircase turn from 0 to 1: halfway between the last level
    decided 0 and the first decided 1. The run has no noise, so the decisions must turn exactly once."""
    levels = numpy.asarray(levels, float)
    decisions = numpy.asarray(decisions)
    if len(levels) != len(decisions) or len(levels) < 2 or numpy.any(numpy.diff(levels) <= 0):
        raise ModelError("the staircase must rise, with a decision at every level")
    if not numpy.all((decisions == 0) | (decisions == 1)):
        raise ModelError("a decision is neither 0 nor 1")
    turns = numpy.flatnonzero(numpy.diff(decisions) != 0)
    if decisions[0] != 0 or decisions[-1] != 1:
        raise ModelError("the staircase does not cross the trip point: widen it")
    if len(turns) != 1:
        raise ModelError(f"the decisions turn {len(turns)} times on the staircase")
    return (levels[turns[0]] + levels[turns[0] + 1]) / 2


def cmp_job(work, header, netlist, batch):
    folder = work / f"cmp_{batch:02d}"
    log = run_deck(cmp_deck(header, netlist, CMP_SEED + batch, CMP_BATCH), folder / "cmp.sp")
    timing = printed_values(log, CMP_TIMES)
    times, outputs = read_table(folder / "cmp.txt", CMP_BATCH)
    steps = CMP_STAIR["stair_steps"]
    read_times = timing["first_read"] + timing["t_period"] * numpy.arange(steps)
    levels = THRESHOLD_V + CMP_STAIR["stair_from"] + CMP_STAIR["stair_step"] * numpy.arange(steps)
    decisions = read_decisions(times, outputs, read_times, timing["supply"])
    return batch, [trip_point(levels, decisions[:, k]) - THRESHOLD_V for k in range(CMP_BATCH)]


def cmp_noise_deck(text, header, netlist):
    """The comparator's noise bench on this run's models and cells: its own includes of cells are dropped, since
    the netlist holds them, and its other includes are taken from benches/."""
    lines = text.splitlines()
    if not lines or not lines[0].strip():
        raise ModelError(f"{CMP_NOISE}: no title line")
    body = []
    for line in lines[1:]:
        words = line.split()
        if words and words[0].lower() == ".include":
            target = (CMP_NOISE.parent / words[1].strip("'\"")).resolve()
            if target.parent == ROOT / "spice":
                continue
            line = f".include {target}"
        body.append(line)
    return "\n".join(deck_head(lines[0], header, netlist) + [NOISE_SOLVER] + body) + "\n"


def cmp_noise_job(work, header, netlist):
    try:
        text = CMP_NOISE.read_text()
    except OSError as error:
        raise ModelError(f"the comparator's noise bench: {error}") from None
    log = run_deck(cmp_noise_deck(text, header, netlist), work / "cmp_noise" / "cmp_noise.sp")
    noise = printed_values(log, ["noise_uv"])["noise_uv"]
    if not noise > 0:
        raise ModelError(f"{log}: the comparator's noise is {noise} uV")
    return noise * 1e-6


def comparator_statistics(batches, noise_vrms):
    offsets = numpy.concatenate([values for _, values in sorted(batches)])
    return {"offset_mean_v": float(offsets.mean()), "offset_sigma_v": float(offsets.std(ddof=1)),
            "noise_vrms": noise_vrms, "samples": len(offsets),
            "offset_range_v": [float(offsets.min()), float(offsets.max())]}


# PARTS FOR THE SEQUENCER BENCH

def threshold_v():
    return THRESHOLD_V


def load_coefficients(path=COEFFICIENTS):
    path = pathlib.Path(path)
    try:
        coefficients = json.loads(path.read_text())
    except FileNotFoundError:
        raise ModelError(f"coefficients not found: {path}") from None
    except json.JSONDecodeError as error:
        raise ModelError(f"{path}: {error}") from None
    for key in ("point", "blocks", "sensitivity", "levels", "noise"):
        if key not in coefficients:
            raise ModelError(f"{path}: no {key} section")
    if numpy.shape(coefficients["levels"]) != (CODES, len(TEMPERATURES_C)):
        raise ModelError(f"{path}: expected {CODES} trim levels at {len(TEMPERATURES_C)} temperatures")
    for name in SENSITIVITIES:
        if name not in coefficients["sensitivity"]:
            raise ModelError(f"{path}: no sensitivity {name}")
    for name, values in coefficients["sensitivity"].items():
        if len(values) != len(TEMPERATURES_C):
            raise ModelError(f"{path}: sensitivity {name} does not cover the temperature grid")
        if not numpy.all(numpy.isfinite(values)):
            raise ModelError(f"{path}: sensitivity {name} is not a number at every temperature")
    if not numpy.all(numpy.isfinite(coefficients["levels"])):
        raise ModelError(f"{path}: a trim level is not a number")
    return coefficients


def check_trim_inputs(coefficients):
    """What evaluate needs beyond the parts at 27 C: the errors over temperature, the comparator and the noise."""
    temperature_covariance(coefficients)
    comparator = coefficients.get("comparator")
    if comparator is None:
        raise ModelError("the coefficients hold no comparator")
    for name in ("offset_mean_v", "offset_sigma_v", "noise_vrms"):
        value = comparator.get(name)
        if not isinstance(value, (int, float)) or not math.isfinite(value):
            raise ModelError(f"the comparator's {name} is not a number")
        if name != "offset_mean_v" and value < 0:
            raise ModelError(f"the comparator's {name} is negative")
    for name in ("window_vrms", "sample_vrms"):
        value = coefficients["noise"].get(name)
        if not isinstance(value, (int, float)) or not value >= 0:
            raise ModelError(f"the noise section has no {name}")


def part_tables(count, seed, coefficients=None):
    """Settled levels at 27 C, start-up delay, settling time constant and the rule's code of each part."""
    coefficients = coefficients or load_coefficients()
    rng = numpy.random.default_rng(seed)
    levels = vref_curves(coefficients, draw_devices(coefficients, count, rng, over_temperatures=False))[:, :, INDEX_27]
    codes = search(levels, THRESHOLD_V)
    startup = rng.uniform(*STARTUP_US, count)
    return [
        {"levels_v": list(map(float, levels[part])), "startup_us": float(startup[part]),
         "tau_us": coefficients["noise"]["tau_us"], "expected_code": int(codes[part])}
        for part in range(count)
    ]


# RUN

def characterise(work, header, netlist, jobs):
    points = operating_points(work, header, netlist)
    point = points[TRIM_TEMPERATURE_C]
    jobs_list = [(sweep_job, (work, header, netlist, name, MID_CODE, settings))
                 for name, settings in perturbations(point).items()]
    jobs_list += [(sweep_job, (work, header, netlist, "nominal_0", 0, "")),
                  (sweep_job, (work, header, netlist, "nominal_31", CODES - 1, ""))]
    jobs_list += [(level_job, (work, header, netlist, code)) for code in range(CODES)]
    jobs_list.append((noise_job, (work, header, netlist)))
    for block in BLOCK_BATCHES:
        jobs_list += [(block_job, (work, header, netlist, block, batch, points))
                      for batch in range(BLOCK_SAMPLES // BATCH)]
    jobs_list += [(cmp_job, (work, header, netlist, batch)) for batch in range(CMP_SAMPLES // CMP_BATCH)]
    jobs_list.append((cmp_noise_job, (work, header, netlist)))

    with concurrent.futures.ThreadPoolExecutor(max_workers=jobs) as pool:
        futures = [(function, pool.submit(function, *arguments)) for function, arguments in jobs_list]
        results = [(function, future.result()) for function, future in futures]

    sweeps = dict(result for function, result in results if function is sweep_job)
    levels = dict(result for function, result in results if function is level_job)
    blocks = [result for function, result in results if function is block_job]
    cmp_batches = [result for function, result in results if function is cmp_job]
    cmp_noise = next(result for function, result in results if function is cmp_noise_job)
    unit_ohm, unit_noise, frequency, density, impedance_frequency, impedance = next(
        result for function, result in results if function is noise_job)

    noise_ratio = unit_noise_ratio(unit_ohm, unit_noise)
    return {
        "point": point,
        "points": {temperature_label(t): points[t] for t in BLOCK_TEMPERATURES_C},
        "blocks": block_statistics(blocks, points),
        "sensitivity": {name: list(map(float, values)) for name, values in sensitivities(sweeps, point).items()},
        "levels": [list(map(float, row)) for row in nominal_levels(numpy.array([levels[c] for c in range(CODES)]), sweeps)],
        "noise": {
            "unit_noise_ratio": noise_ratio,
            "band_01_10hz_vrms": band_rms(frequency, density, 0.1, 10.0),
            "band_10hz_100khz_vrms": band_rms(frequency, density, 10.0, 100e3),
            "window_vrms": band_rms(frequency, density, 0.1, WINDOW_BANDWIDTH_HZ),
            "sample_vrms": band_rms(frequency, density, WINDOW_BANDWIDTH_HZ, NOISE_TOP_HZ),
            "tau_us": output_tau_us(impedance_frequency, impedance),
        },
        "comparator": comparator_statistics(cmp_batches, cmp_noise),
    }


# RUNS THAT DIFFER ONLY IN TEMPERATURE
# Every deck of the characterisation sets its own temperature after the header,
# so a corner's temperature enters none of them: the sign-off's runs at a corner
# and at the same corner with temp=27 simulate the same decks. The first of them
# to take the lock simulates, and the others read its coefficients. The store lies
# beside the run folders, which the sign-off empties at the start of every run.

def characterisation_key(header, netlist):
    """A digest of what the characterisation reads: the header without its comments and .temp lines, the netlist,
    this module and the files of benches/ and spice/."""
    digest = hashlib.sha256()
    kept = [line for line in pathlib.Path(header).read_text().splitlines()
            if not line.lstrip().lower().startswith(".temp") and not line.startswith("*")]
    digest.update("\n".join(kept).encode())
    digest.update(pathlib.Path(netlist).read_bytes())
    sources = [pathlib.Path(__file__).resolve()]
    sources += sorted(path for folder in ("benches", "spice") for path in (ROOT / folder).iterdir() if path.is_file())
    for path in sources:
        digest.update(path.name.encode())
        digest.update(path.read_bytes())
    return digest.hexdigest()


def shared_characterisation(work, header, netlist, jobs):
    store = work.parent / ".characterisations"
    store.mkdir(parents=True, exist_ok=True)
    key = characterisation_key(header, netlist)
    saved = store / f"{key}.json"
    with open(store / f"{key}.lock", "w") as lock:
        fcntl.flock(lock, fcntl.LOCK_EX)
        if saved.is_file():
            stored = json.loads(saved.read_text())
            print(f"model: coefficients of the run in {stored['folder']}, whose header differs from this run's "
                  "only in comments and .temp lines", file=sys.stderr)
            return stored["coefficients"]
        coefficients = characterise(work, header, netlist, jobs)
        partial = saved.with_suffix(".part")
        partial.write_text(json.dumps({"folder": str(work), "coefficients": coefficients}))
        partial.replace(saved)
    return coefficients


def figures(coefficients, result, vtrim_sigma_mv):
    levels = numpy.array(coefficients["levels"])
    steps = numpy.diff(levels[:, INDEX_27])
    noise = coefficients["noise"]
    comparator = coefficients["comparator"]
    sens = coefficients["sensitivity"]
    blocks = coefficients["blocks"]
    covariance = blocks["temperature"]["covariance"]
    spread = {name: temperature_spread(covariance[name]) for name in ("pair_offset", "load_offset", "p2", "is", "r1")}
    return [
        ("untrimmed_3sigma_pct", result["untrimmed_3sigma_pct"]),
        ("trimmed_3sigma_pct", result["trimmed_3sigma_pct"]),
        ("trimmed_tc_ppm", result["trimmed_tc_ppm"]),
        ("trimmed_tc_median_ppm", result["trimmed_tc_median_ppm"]),
        ("trimmed_tc_p99_ppm", result["trimmed_tc_p99_ppm"]),
        ("trimmed_tc_above_35_pct", result["trimmed_tc_above_35_pct"]),
        ("trimmed_cold_mean_mv", result["trimmed_cold_mean_mv"]),
        ("trimmed_cold_3sigma_pct", result["trimmed_cold_3sigma_pct"]),
        ("trimmed_hot_mean_mv", result["trimmed_hot_mean_mv"]),
        ("trimmed_hot_3sigma_pct", result["trimmed_hot_3sigma_pct"]),
        ("cmp_offset_mean_mv", 1e3 * comparator["offset_mean_v"]),
        ("cmp_offset_sigma_mv", 1e3 * comparator["offset_sigma_v"]),
        ("cmp_noise_uvrms", 1e6 * comparator["noise_vrms"]),
        ("vtrim_sigma_mv", vtrim_sigma_mv),
        ("window_noise_uvrms", 1e6 * noise["window_vrms"]),
        ("sample_noise_uvrms", 1e6 * noise["sample_vrms"]),
        ("decision_noise_uvrms", 1e6 * decision_noise_v(coefficients)),
        ("noise_01_10hz_uvrms", 1e6 * noise["band_01_10hz_vrms"]),
        ("noise_10hz_100khz_uvrms", 1e6 * noise["band_10hz_100khz_vrms"]),
        ("step_mean_pct", 100 * steps.mean() / TARGET_V),
        ("step_min_pct", 100 * steps.min() / TARGET_V),
        ("step_max_pct", 100 * steps.max() / TARGET_V),
    ] + [
        (f"step_bit{bit}_pct", 100 * (levels[1 << bit, INDEX_27] - levels[0, INDEX_27]) / TARGET_V / (1 << bit))
        for bit in range(BITS)
    ] + [
        ("vref_mid_code_v", levels[MID_CODE, INDEX_27]),
        ("offset_gain", sens["offset"][INDEX_27]),
        ("pair_offset_mv", 1e3 * blocks["pair_offset_v"]),
        ("load_offset_mv", 1e3 * blocks["load_offset_v"]),
        ("pnp_is_pct", 100 * blocks["is_share"]),
    ] + [
        (f"{name}_{figure}_{end}", values[index])
        for name, pair in spread.items()
        for figure, values in zip(("ratio", "correlation"), pair)
        for index, end in enumerate(("m40", "125"))
    ] + [
        ("tau_us", noise["tau_us"]),
        ("parts_at_code_ends", result["codes_at_ends"]),
    ]


def write_parts(path, parts):
    """One line a part: VREF untrimmed and trimmed at 27 C, its code, its trimmed TC and its trimmed VREF at -40
    and 125 C."""
    lines = ["# untrimmed_v trimmed_v code tc_ppm vref_m40_v vref_125_v"]
    for values in zip(parts["untrimmed_v"], parts["trimmed_v"], parts["code"], parts["tc_ppm"],
                      parts["cold_v"], parts["hot_v"]):
        untrimmed, trimmed, code, tc, cold, hot = values
        lines.append(f"{untrimmed:.7f} {trimmed:.7f} {int(code)} {tc:.3f} {cold:.7f} {hot:.7f}")
    pathlib.Path(path).write_text("\n".join(lines) + "\n")


def main(argv=None):
    parser = argparse.ArgumentParser(description="Error and noise model of VREF from block benches.")
    parser.add_argument("--work", default=os.environ.get("SIGNOFF_DIR"), help="run folder (default: $SIGNOFF_DIR)")
    parser.add_argument("--header", default=os.environ.get("SIGNOFF_HEADER"))
    parser.add_argument("--netlist", default=os.environ.get("SIGNOFF_NETLIST"))
    parser.add_argument("--coefficients", help="take the coefficients from this file instead of simulating")
    parser.add_argument("--save", help="also write the coefficients to this file")
    parser.add_argument("--samples", type=int, default=SAMPLES)
    parser.add_argument("--seed", type=int, default=SEED)
    parser.add_argument("--vtrim-sigma-mv", type=float, default=VTRIM_SIGMA_MV)
    parser.add_argument("--jobs", type=int, default=1, help="parallel ngspice runs")
    parser.add_argument("--parts", help="write each part's VREF before and after trim, its code and TC to this file")
    args = parser.parse_args(argv)

    try:
        if args.coefficients:
            coefficients = load_coefficients(args.coefficients)
        else:
            for name in ("work", "header", "netlist"):
                if not getattr(args, name):
                    raise ModelError(f"no --{name} (or its SIGNOFF_ variable)")
            work = pathlib.Path(args.work).resolve()
            coefficients = shared_characterisation(work, pathlib.Path(args.header).resolve(),
                                                   pathlib.Path(args.netlist).resolve(), args.jobs)
            coefficients["corner"] = os.environ.get("SIGNOFF_CORNER", "")
            (work / "model_coefficients.json").write_text(json.dumps(coefficients, indent=1))
        if args.save:
            coefficients["generated_by"] = (
                "python3 -m samref.model --coefficients RUN/model_coefficients.json --save FILE, "
                "where RUN is the model bench's run folder at tt (signoff sim signoff/samref.toml model --corner tt)")
            pathlib.Path(args.save).write_text(json.dumps(coefficients, indent=1) + "\n")
        check_trim_inputs(coefficients)
        parts = {}
        result = evaluate(coefficients, args.samples, args.seed, args.vtrim_sigma_mv * 1e-3, parts)
        if args.parts:
            write_parts(args.parts, parts)
        printed = figures(coefficients, result, args.vtrim_sigma_mv)
        for name, value in list(result.items()) + printed:
            if not math.isfinite(value):
                raise ModelError(f"the model's {name} is not a number")
        lines = [f"{name} = {value:.6g}" for name, value in printed]
    except (ModelError, OSError, KeyError, ValueError, TypeError, IndexError) as error:
        print(f"model: error: {error}", file=sys.stderr)
        return 1
    print("\n".join(lines))
    return 0


if __name__ == "__main__":
    sys.exit(main())
