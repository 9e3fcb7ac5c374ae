import argparse
import concurrent.futures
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
THRESHOLD_V = 1.201530          # half of the 3.06 mV mean step at tt above 1.200 V
TRIM_TEMPERATURE_C = 27.0
SWEEP_TEMPERATURES_C = numpy.arange(-40.0, 125.1, 5.0)
TEMPERATURES_C = numpy.union1d(SWEEP_TEMPERATURES_C, [TRIM_TEMPERATURE_C])
INDEX_27 = int(numpy.searchsorted(TEMPERATURES_C, TRIM_TEMPERATURE_C))
CODES = 32
BITS = 5
MID_CODE = 16

DECISION_BANDWIDTH_HZ = 977.0   # majority of 2048 comparator samples at 4 MHz
COMPARATOR_SIGMA_MV = 0.2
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
    lines = head + [f".include {OTA}", f".include {CORE}", "vsup vdd 0 {vdd}", "cload vref0 0 2p"]
    lines += core_instance(code, settings)
    # Tight solver, as in the tc bench, so that sweeps and differences read microvolts
    lines += [".options reltol=1e-6", ".control", "set num_threads=1", analysis]
    lines += [f"wrdata {output} {' '.join(vectors)}", ".endc", ".end"]
    return "\n".join(lines) + "\n"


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


def operating_point(work, header, netlist):
    names = list(OPERATING_VECTORS)
    head = deck_head("SAMREF error model, core operating point", header, netlist)
    deck = core_deck(head, MID_CODE, "", "op", [OPERATING_VECTORS[name] for name in names], "op.txt")
    run_deck(deck, work / "core_op" / "core_op.sp")
    _, table = read_table(work / "core_op" / "op.txt", len(names), rows=1)
    return read_point(table[0])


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


def noise_job(work, header, netlist):
    folder = work / "noise"
    head = deck_head("SAMREF error model, output noise and output time constant", header, netlist)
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
        "noise v(vref0) vsup dec 20 0.1 100k", "setplot noise3", "wrdata vref_noise.txt onoise_spectrum",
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

def block_deck(name, header, netlist, seed, parameters, body, analysis, vectors, output):
    lines = deck_head(f"SAMREF error model, {name} mismatch samples", header, netlist, seed=seed, mismatch=True)
    lines += [f".param {key}={value:.9g}" for key, value in parameters.items()]
    lines += [f".include {BLOCKS}"] + body
    lines += [".control", "set num_threads=1"] + analysis(output, vectors)
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def single_op(output, vectors):
    return ["op", f"wrdata {output} {' '.join(vectors)}"]


def pair_batch(copies):
    body = ["vsup vdd 0 {vdd}", "vga ga 0 {v_a}", "vgb gb ga 0"]
    vectors = []
    for k in range(copies):
        body += [f"x{k} vdd ga gb da{k} db{k} model_pair_sample", f"vda{k} da{k} 0 {{v_da}}", f"vdb{k} db{k} 0 {{v_out}}"]
        vectors += [f"i(vda{k})", f"i(vdb{k})"]

    def analysis(output, vectors):
        return ["op", f"wrdata {output}.zero {' '.join(vectors)}",
                f"alter vgb dc={STEP_V:g}", "op", f"wrdata {output}.step {' '.join(vectors)}"]
    return body, analysis, vectors


def load_batch(copies):
    body = ["vsup vdd 0 {vdd}", "vvg vg 0 {v_vg}"]
    vectors = []
    for k in range(copies):
        body += [f"x{k} vdd vg da{k} out{k} model_load_sample", f"vout{k} out{k} 0 {{v_out}}"]
        vectors.append(f"i(vout{k})")
    return body, single_op, vectors


def mirror_batch(copies):
    body = ["vsup vdd 0 {vdd}"]
    vectors = []
    for k in range(copies):
        body.append(f"x{k} vdd d1_{k} d2_{k} d3_{k} model_mirror_sample")
        body += [f"vd{i}_{k} d{i}_{k} 0 {{v_d{i}}}" for i in (1, 2, 3)]
        vectors += [f"i(vd{i}_{k})" for i in (1, 2, 3)]
    return body, single_op, vectors


def pnp_batch(copies):
    body = []
    vectors = []
    for k in range(copies):
        body.append(f"x{k} e1_{k} e2_{k} e3_{k} model_pnp_sample")
        vectors += [f"v(e1_{k})", f"v(e2_{k})", f"v(e3_{k})"]
    return body, single_op, vectors


RESISTOR_NODES = ["t4", "t3", "t2", "t1", "t0"]


def res_batch(copies):
    body = ["vhold hold 0 {v_a}"]
    vectors = []
    for k in range(copies):
        body += [f"x{k} vbg{k} e3_{k} b{k} e2_{k} hold model_res_sample", f"vbg{k} vbg{k} 0 {{v_vref}}",
                 f"ve3_{k} e3_{k} 0 {{v_e3}}", f"vb{k} b{k} 0 {{v_b}}", f"ve2_{k} e2_{k} 0 {{v_e2}}"]
        vectors += [f"v(x{k}.{node})" for node in RESISTOR_NODES]
        vectors += [f"i(vbg{k})", f"i(ve3_{k})", f"i(ve2_{k})"]
    return body, single_op, vectors


BLOCK_BATCHES = {"pair": pair_batch, "load": load_batch, "mirror": mirror_batch, "pnp": pnp_batch, "res": res_batch}
BLOCK_SEEDS = {"pair": 1000, "load": 2000, "mirror": 3000, "pnp": 4000, "res": 5000}


def block_parameters(point):
    return {
        "pair_tail": point["tail"], "branch": point["branch"],
        "v_a": point["a"], "v_da": point["da"], "v_out": point["out"], "v_vg": point["vg"],
        "v_d1": point["d1"], "v_d2": point["d2"], "v_d3": point["vref"],
        "v_vref": point["vref"], "v_e3": point["e3"], "v_b": point["b"], "v_e2": point["e2"],
    }


def block_job(work, header, netlist, block, batch, point):
    body, analysis, vectors = BLOCK_BATCHES[block](BATCH)
    folder = work / f"{block}_{batch:02d}"
    seed = BLOCK_SEEDS[block] + batch
    deck = block_deck(block, header, netlist, seed, block_parameters(point), body, analysis, vectors, "samples.txt")
    run_deck(deck, folder / f"{block}.sp")
    return block, batch, read_samples(folder, block, len(vectors))


def read_samples(folder, block, columns):
    """One block deck's values, in the order of its vectors; the pair's as rows before and after the gate step."""
    folder = pathlib.Path(folder)
    if block == "pair":
        _, zero = read_table(folder / "samples.txt.zero", columns, rows=1)
        _, step = read_table(folder / "samples.txt.step", columns, rows=1)
        return numpy.stack([zero[0], step[0]])
    _, table = read_table(folder / "samples.txt", columns, rows=1)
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


def unit_is_share(group, single, units=8):
    """Sigma of one pnp unit's ln IS, pooled from ln(IS2avg/IS1) and ln(IS3/IS1).

    var(group) = s^2 (1 + 1/units) and var(single) = 2 s^2.
    """
    return math.sqrt((group.var(ddof=1) + single.var(ddof=1)) / (1 + 1 / units + 2))


def block_statistics(results, point):
    """Per-device sigmas from the samples of every block bench."""
    by_block = {}
    for block, batch, values in sorted(results, key=lambda item: (item[0], item[1])):
        by_block.setdefault(block, []).append(values)
    stats = {}

    # Pair and load, referred to the pair's input through its gm
    pair = numpy.concatenate([values.reshape(2, BATCH, 2) for values in by_block["pair"]], axis=1)
    imbalance = pair[0, :, 0] - pair[0, :, 1]
    gm = (pair[1, :, 0] - pair[1, :, 1] - imbalance) / STEP_V
    mean_gm = gm.mean()
    stats["pair_offset_v"] = (imbalance / mean_gm).std(ddof=1)
    stats["pair_gm_us"] = abs(mean_gm) * 1e6
    load_current = -numpy.concatenate(by_block["load"]) - point["tail"] / 2
    stats["load_offset_v"] = (load_current / mean_gm).std(ddof=1)

    mirror = numpy.concatenate([values.reshape(BATCH, 3) for values in by_block["mirror"]]) / point["branch"] - 1
    stats["mirror_output_share"] = list(mirror.std(axis=0, ddof=1))
    stats["p0_share"], *outputs = mirror_shares(mirror)
    for index, share in enumerate(outputs):
        stats[f"p{index + 1}_share"] = share

    pnp = numpy.concatenate([values.reshape(BATCH, 3) for values in by_block["pnp"]])
    vt = BOLTZMANN * (TRIM_TEMPERATURE_C + 273.15) / CHARGE
    group = (pnp[:, 0] - pnp[:, 1]) / vt - math.log(8)
    single = (pnp[:, 0] - pnp[:, 2]) / vt
    stats["q2_group_share"] = group.std(ddof=1)
    stats["q3_q1_share"] = single.std(ddof=1)
    stats["is_share"] = unit_is_share(group, single)

    # Resistors: each one's own spread, and each ratio to R1
    res = numpy.concatenate([values.reshape(BATCH, 8) for values in by_block["res"]])
    nodes, source, string, r1_current = res[:, :5], -res[:, 5], res[:, 6], res[:, 7]
    levels = numpy.column_stack([numpy.full(len(res), point["vref"]), nodes, numpy.full(len(res), point["e3"])])
    ohms = {}
    for index, name in enumerate(["seg4", "seg3", "seg2", "seg1", "seg0", "r2_body"]):
        ohms[name] = (levels[:, index] - levels[:, index + 1]) / string
    ohms["rs"] = point["vref"] / (source - string)
    ohms["r1"] = (point["b"] - point["e2"]) / r1_current
    stats["resistor_ohm"] = {name: values.mean() for name, values in ohms.items()}
    stats["resistor_share"] = {name: values.std(ddof=1) / values.mean() for name, values in ohms.items()}
    stats["ratio_share"] = {name: (values / ohms["r1"]).std(ddof=1) / (values / ohms["r1"]).mean()
                            for name, values in ohms.items() if name != "r1"}
    stats["samples"] = {block: BATCH * len(values) for block, values in by_block.items()}
    return stats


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


def draw_devices(coefficients, samples, rng):
    """Every device's own error, one row a sample."""
    stats = coefficients["blocks"]
    shares = stats["resistor_share"]
    return {
        "offset": rng.normal(0, stats["pair_offset_v"], samples) + rng.normal(0, stats["load_offset_v"], samples),
        "p0": rng.normal(0, stats["p0_share"], samples),
        "p1": rng.normal(0, stats["p1_share"], samples),
        "p2": rng.normal(0, stats["p2_share"], samples),
        "p3": rng.normal(0, stats["p3_share"], samples),
        "q1": rng.normal(0, stats["is_share"], samples),
        "q2_unit": rng.normal(0, stats["is_share"], (samples, 8)),
        "q3": rng.normal(0, stats["is_share"], samples),
        "r1": rng.normal(0, shares["r1"], samples),
        "r2_body": rng.normal(0, shares["r2_body"], samples),
        "rs": rng.normal(0, shares["rs"], samples),
        "segments": numpy.column_stack([rng.normal(0, shares[f"seg{bit}"], samples) for bit in range(BITS)]),
    }


def vref_curves(coefficients, draws):
    """Each sample's VREF at every code and temperature: nominal plus every device times its sensitivity."""
    s = {name: numpy.array(values) for name, values in coefficients["sensitivity"].items()}
    ohm = coefficients["blocks"]["resistor_ohm"]
    r2_at_mid = coefficients["point"]["r2"]

    common = (
        numpy.outer(draws["offset"], s["offset"])
        + sum(numpy.outer(draws[name], s[name]) for name in ("p0", "p1", "p2", "p3", "q1", "q3", "r1", "rs"))
        + numpy.outer(draws["q2_unit"].sum(axis=1), s["q2_unit"])
        + numpy.outer(draws["r2_body"] * ohm["r2_body"] / r2_at_mid, s["r2_per_share"])
    )

    # A segment moves VREF only while its switch is open
    segment = numpy.stack([
        numpy.outer(draws["segments"][:, bit] * ohm[f"seg{bit}"] / r2_at_mid, s["r2_per_share"]) for bit in range(BITS)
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


def evaluate(coefficients, samples=SAMPLES, seed=SEED, comparator_sigma_v=COMPARATOR_SIGMA_MV * 1e-3, parts=None):
    rng = numpy.random.default_rng(seed)
    curves = vref_curves(coefficients, draw_devices(coefficients, samples, rng))

    untrimmed = curves[:, MID_CODE, INDEX_27]
    decision_noise = rng.normal(0, coefficients["noise"]["decision_vrms"], (samples, BITS))
    threshold = THRESHOLD_V + rng.normal(0, comparator_sigma_v, samples)
    codes = search(curves[:, :, INDEX_27], threshold, decision_noise)
    trimmed = curves[numpy.arange(samples), codes]
    tc = box_tc_ppm(trimmed, INDEX_27)
    if parts is not None:
        parts.update(untrimmed_v=untrimmed, trimmed_v=trimmed[:, INDEX_27], code=codes, tc_ppm=tc)
    return {
        "untrimmed_3sigma_pct": 300 * untrimmed.std(ddof=1) / untrimmed.mean(),
        "untrimmed_mean_v": untrimmed.mean(),
        "trimmed_3sigma_pct": trimmed_three_sigma_pct(trimmed[:, INDEX_27] - TARGET_V),
        "trimmed_tc_ppm": float(numpy.percentile(tc, 99.87)),
        "trimmed_tc_median_ppm": float(numpy.median(tc)),
        "codes_at_ends": int(numpy.sum((codes == 0) | (codes == CODES - 1))),
    }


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


def part_tables(count, seed, coefficients=None):
    """Settled levels at 27 C, start-up delay, settling time constant and the rule's code of each part."""
    coefficients = coefficients or load_coefficients()
    rng = numpy.random.default_rng(seed)
    levels = vref_curves(coefficients, draw_devices(coefficients, count, rng))[:, :, INDEX_27]
    codes = search(levels, THRESHOLD_V)
    startup = rng.uniform(*STARTUP_US, count)
    return [
        {"levels_v": list(map(float, levels[part])), "startup_us": float(startup[part]),
         "tau_us": coefficients["noise"]["tau_us"], "expected_code": int(codes[part])}
        for part in range(count)
    ]


# RUN

def characterise(work, header, netlist, jobs):
    point = operating_point(work, header, netlist)
    jobs_list = [(sweep_job, (work, header, netlist, name, MID_CODE, settings))
                 for name, settings in perturbations(point).items()]
    jobs_list += [(sweep_job, (work, header, netlist, "nominal_0", 0, "")),
                  (sweep_job, (work, header, netlist, "nominal_31", CODES - 1, ""))]
    jobs_list += [(level_job, (work, header, netlist, code)) for code in range(CODES)]
    jobs_list.append((noise_job, (work, header, netlist)))
    for block in BLOCK_BATCHES:
        jobs_list += [(block_job, (work, header, netlist, block, batch, point)) for batch in range(BLOCK_SAMPLES // BATCH)]

    with concurrent.futures.ThreadPoolExecutor(max_workers=jobs) as pool:
        futures = [(function, pool.submit(function, *arguments)) for function, arguments in jobs_list]
        results = [(function, future.result()) for function, future in futures]

    sweeps = dict(result for function, result in results if function is sweep_job)
    levels = dict(result for function, result in results if function is level_job)
    blocks = [result for function, result in results if function is block_job]
    unit_ohm, unit_noise, frequency, density, impedance_frequency, impedance = next(
        result for function, result in results if function is noise_job)

    noise_ratio = unit_noise_ratio(unit_ohm, unit_noise)
    return {
        "point": point,
        "blocks": block_statistics(blocks, point),
        "sensitivity": {name: list(map(float, values)) for name, values in sensitivities(sweeps, point).items()},
        "levels": [list(map(float, row)) for row in nominal_levels(numpy.array([levels[c] for c in range(CODES)]), sweeps)],
        "noise": {
            "unit_noise_ratio": noise_ratio,
            "band_01_10hz_vrms": band_rms(frequency, density, 0.1, 10.0),
            "band_10hz_100khz_vrms": band_rms(frequency, density, 10.0, 100e3),
            "decision_vrms": band_rms(frequency, density, 0.1, DECISION_BANDWIDTH_HZ),
            "tau_us": output_tau_us(impedance_frequency, impedance),
        },
    }


def figures(coefficients, result, comparator_sigma_mv):
    levels = numpy.array(coefficients["levels"])
    steps = numpy.diff(levels[:, INDEX_27])
    noise = coefficients["noise"]
    sens = coefficients["sensitivity"]
    blocks = coefficients["blocks"]
    return [
        ("untrimmed_3sigma_pct", result["untrimmed_3sigma_pct"]),
        ("trimmed_3sigma_pct", result["trimmed_3sigma_pct"]),
        ("trimmed_tc_ppm", result["trimmed_tc_ppm"]),
        ("trimmed_tc_median_ppm", result["trimmed_tc_median_ppm"]),
        ("comparator_sigma_mv", comparator_sigma_mv),
        ("decision_noise_uvrms", 1e6 * noise["decision_vrms"]),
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
        ("tau_us", noise["tau_us"]),
        ("parts_at_code_ends", result["codes_at_ends"]),
    ]


def write_parts(path, parts):
    """One line a part: VREF untrimmed and trimmed at 27 C, its code and its trimmed TC."""
    lines = ["# untrimmed_v trimmed_v code tc_ppm"]
    for untrimmed, trimmed, code, tc in zip(parts["untrimmed_v"], parts["trimmed_v"], parts["code"], parts["tc_ppm"]):
        lines.append(f"{untrimmed:.7f} {trimmed:.7f} {int(code)} {tc:.3f}")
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
    parser.add_argument("--comparator-sigma-mv", type=float, default=COMPARATOR_SIGMA_MV)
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
            coefficients = characterise(work, pathlib.Path(args.header).resolve(),
                                        pathlib.Path(args.netlist).resolve(), args.jobs)
            coefficients["corner"] = os.environ.get("SIGNOFF_CORNER", "")
            (work / "model_coefficients.json").write_text(json.dumps(coefficients, indent=1))
        if args.save:
            coefficients["generated_by"] = (
                "python3 -m samref.model --coefficients RUN/model_coefficients.json --save FILE, "
                "where RUN is the model bench's run folder at tt (signoff sim signoff/samref.toml model --corner tt)")
            pathlib.Path(args.save).write_text(json.dumps(coefficients, indent=1) + "\n")
        parts = {}
        result = evaluate(coefficients, args.samples, args.seed, args.comparator_sigma_mv * 1e-3, parts)
        if args.parts:
            write_parts(args.parts, parts)
        printed = figures(coefficients, result, args.comparator_sigma_mv)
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
