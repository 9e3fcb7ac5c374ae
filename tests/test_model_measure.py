import json
import math
import pathlib

import numpy
import pytest

from samref import model

ROOT = pathlib.Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"

TEMPERATURES = model.TEMPERATURES_C
AT_27 = model.INDEX_27
VT = model.BOLTZMANN * (TEMPERATURES + 273.15) / model.CHARGE
VT_27 = VT[AT_27]


def exact_normal(count, columns, seed):
    """Columns of zero mean and unit sample deviation with no sample correlation between them."""
    rng = numpy.random.default_rng(seed)
    basis, _ = numpy.linalg.qr(numpy.column_stack([numpy.ones(count), rng.normal(size=(count, columns))]))
    return basis[:, 1:] * math.sqrt(count - 1)


def write_wrdata(path, scale, *columns):
    """A wrdata file: each vector behind its own copy of the scale."""
    lines = []
    for row, x in enumerate(scale):
        lines.append("".join(f" {x:.10e} {column[row]:.10e}" for column in columns))
    path.write_text("\n".join(lines) + "\n")
    return path


# BLOCK BENCHES

SAMPLES = model.BLOCK_SAMPLES
TEMPS = model.BLOCK_TEMPERATURES_C
POINT = {
    "tail": 0.52e-6, "branch": 2.05e-6, "vref": 1.2001, "e3": 0.6968, "b": 0.6983, "e2": 0.6439,
}
# The core's point moves with temperature, and the benches follow it
POINTS = {t: dict(POINT, tail=0.52e-6 * (1 + 4e-3 * (t - 27)), branch=2.05e-6 * (1 + 3e-3 * (t - 27)),
                  e3=0.6968 - 1.8e-3 * (t - 27), e2=0.6439 - 1.9e-3 * (t - 27), b=0.6983 - 1.7e-3 * (t - 27))
          for t in TEMPS}
PAIR_GM = {-40.0: 4.1e-6, 27.0: 5.0e-6, 125.0: 5.7e-6}
PAIR_OFFSET_V = 0.45e-3
LOAD_OFFSET_V = 0.26e-3
MIRROR_OWN = {"p0": 0.004, "p1": 0.001, "p2": 0.003, "p3": 0.002}
IS_SHARE = 0.0025
RESISTORS = {                   # ohms and own share, as R2's string runs from VBG to E3
    "seg4": (26880.0, 0.0021), "seg3": (13440.0, 0.0034), "seg2": (6720.0, 0.0048),
    "seg1": (3360.0, 0.0065), "seg0": (1680.0, 0.0095), "r2_body": (232800.0, 0.00065),
    "rs": (10.2e6, 0.00034), "r1": (26540.0, 0.002),
}

# Each error at a temperature is SCALE times its 27 C error, plus OWN times an
# error of its own there, so the covariance between temperatures is known
SCALE = {"offset": {-40.0: 1.0, 27.0: 1.0, 125.0: 1.0}, "load": {-40.0: 1.1, 27.0: 1.0, 125.0: 0.9},
         "mirror": {-40.0: 1.26, 27.0: 1.0, 125.0: 0.79}, "pnp": {-40.0: 1.2, 27.0: 1.0, 125.0: 0.8},
         "res": {-40.0: 1.01, 27.0: 1.0, 125.0: 0.98}}
OWN = {"pnp": {-40.0: 0.9, 27.0: 0.0, 125.0: -0.6}}


def known_covariance(kind, sigma):
    scale = numpy.array([SCALE[kind][t] for t in TEMPS])
    own = numpy.array([OWN.get(kind, {}).get(t, 0.0) for t in TEMPS])
    return sigma**2 * (numpy.outer(scale, scale) + numpy.outer(own, own))


def errors_at(kind, z, w, temperature):
    return SCALE[kind][temperature] * z + OWN.get(kind, {}).get(temperature, 0.0) * w


def mirror_samples(own, temperature):
    z = exact_normal(SAMPLES, 8, 3)
    errors = {name: own[name] * errors_at("mirror", z[:, index], z[:, index + 4], temperature)
              for index, name in enumerate(("p0", "p1", "p2", "p3"))}
    branch = POINTS[temperature]["branch"]

    # Each output carries its own error less that of P0, whose VG it shares
    return [{f"i(vd{i}_0)": branch * (1 + errors[f"p{i}"][s] - errors["p0"][s]) for i in (1, 2, 3)}
            for s in range(SAMPLES)]


def pnp_samples(temperature):
    # ln IS of Q1, the eight Q2 units and Q3, each with the same current into the emitter
    z = exact_normal(SAMPLES, 20, 4)
    units = IS_SHARE * errors_at("pnp", z[:, :10], z[:, 10:], temperature)
    saturation = 1e-17 * numpy.exp(units)
    current = POINTS[temperature]["branch"]
    vt = model.thermal_voltage(temperature)
    return [{
        "v(e1_0)": vt * math.log(current / saturation[s, 0]),
        "v(e2_0)": vt * math.log(current / saturation[s, 1:9].sum()),
        "v(e3_0)": vt * math.log(current / saturation[s, 9]),
    } for s in range(SAMPLES)]


def pair_samples(temperature):
    offset = PAIR_OFFSET_V * exact_normal(SAMPLES, 1, 1)[:, 0]
    half = POINTS[temperature]["tail"] / 2
    gm = PAIR_GM[temperature]

    # Gate B rises by the step: A takes more of the tail
    def currents(v):
        return {"i(vda0)": half + gm * v / 2, "i(vdb0)": half - gm * v / 2}
    return [(currents(v), currents(v + model.STEP_V)) for v in offset]


def load_samples(temperature):
    offset = LOAD_OFFSET_V * SCALE["load"][temperature] * exact_normal(SAMPLES, 1, 2)[:, 0]
    return [{"i(vout0)": -(POINTS[temperature]["tail"] / 2 + PAIR_GM[temperature] * v)} for v in offset]


def res_samples(temperature):
    z = exact_normal(SAMPLES, len(RESISTORS), 5)
    point = POINTS[temperature]
    ohms = {name: value * (1 + share * SCALE["res"][temperature] * z[:, index])
            for index, (name, (value, share)) in enumerate(RESISTORS.items())}
    string = ["seg4", "seg3", "seg2", "seg1", "seg0", "r2_body"]
    samples = []
    for s in range(SAMPLES):
        current = (point["vref"] - point["e3"]) / sum(ohms[name][s] for name in string)
        sample = {}
        level = point["vref"]
        for node, name in zip(model.RESISTOR_NODES, string):
            level -= current * ohms[name][s]
            sample[f"v(x0.{node})"] = level
        sample["i(vbg0)"] = -(current + point["vref"] / ohms["rs"][s])
        sample["i(ve3_0)"] = current
        sample["i(ve2_0)"] = (point["b"] - point["e2"]) / ohms["r1"][s]
        samples.append(sample)
    return samples


def copy_vectors(block, copy):
    """The vectors that one copy adds to a block deck, in the deck's order."""
    before = model.BLOCK_BATCHES[block](copy)[2] if copy else []
    return model.BLOCK_BATCHES[block](copy + 1)[2][len(before):]


def bench_results(block, samples_at):
    """A block's results as its decks give them, one layer a block temperature, from each sample's values under
    copy 0's vector names."""
    names = copy_vectors(block, 0)
    results = []
    for batch in range(SAMPLES // model.BATCH):
        layers = []
        for temperature in TEMPS:
            samples = samples_at[temperature]
            rows = [[], []]
            for copy in range(model.BATCH):
                assert len(copy_vectors(block, copy)) == len(names)
                sample = samples[batch * model.BATCH + copy]
                for part, values in enumerate(sample if block == "pair" else (sample,)):
                    rows[part] += [values[name] for name in names]
            layers.append(rows if block == "pair" else rows[0])
        results.append((block, batch, numpy.array(layers)))
    return results


def statistics(own=MIRROR_OWN):
    results = []
    for block, make in (("pair", pair_samples), ("load", load_samples), ("mirror", lambda t: mirror_samples(own, t)),
                        ("pnp", pnp_samples), ("res", res_samples)):
        results += bench_results(block, {t: make(t) for t in TEMPS})
    return model.block_statistics(results[::-1], POINTS)


def test_pair_and_load_offsets_are_referred_through_the_pair_gm():
    stats = statistics()
    assert stats["pair_gm_us"] == pytest.approx(1e6 * PAIR_GM[27.0], rel=1e-9)
    assert stats["pair_offset_v"] == pytest.approx(PAIR_OFFSET_V, rel=1e-9)
    assert stats["load_offset_v"] == pytest.approx(LOAD_OFFSET_V, rel=1e-9)
    assert stats["temperature"]["pair_gm_us"] == pytest.approx([1e6 * PAIR_GM[t] for t in TEMPS], rel=1e-9)


@pytest.mark.parametrize("own", [MIRROR_OWN, {"p0": 0.004, "p1": 0.002, "p2": 0.003, "p3": 0.001}])
def test_mirror_sigmas_follow_their_own_outputs(own):
    stats = statistics(own)
    for name, sigma in own.items():
        assert stats[f"{name}_share"] == pytest.approx(sigma, rel=1e-9)
    for index in range(3):
        expected = math.hypot(own["p0"], own[f"p{index + 1}"])
        assert stats["mirror_output_share"][index] == pytest.approx(expected, rel=1e-9)


def test_pnp_unit_sigma_from_vbe_takes_the_eight_q2_units():
    stats = statistics()

    # The sums of exponentials leave a second-order term of about 1e-3 of the sigma
    assert stats["is_share"] == pytest.approx(IS_SHARE, rel=2e-3)
    assert stats["q2_group_share"] == pytest.approx(IS_SHARE * math.sqrt(1 + 1 / 8), rel=2e-3)
    assert stats["q3_q1_share"] == pytest.approx(IS_SHARE * math.sqrt(2), rel=2e-3)


def test_unit_is_share_pools_the_group_and_the_single():
    z = exact_normal(400, 10, 7)
    units = 0.003 * z
    group = units[:, 1:9].mean(axis=1) - units[:, 0]
    single = units[:, 9] - units[:, 0]
    assert model.unit_is_share(group, single) == pytest.approx(0.003, rel=1e-9)
    assert model.unit_is_share(group, single, units=1) == pytest.approx(0.003 * math.sqrt(3.125 / 4), rel=1e-9)


def test_resistor_values_and_sigmas_from_the_string():
    stats = statistics()
    for name, (ohm, share) in RESISTORS.items():
        assert stats["resistor_ohm"][name] == pytest.approx(ohm, rel=1e-9)
        assert stats["resistor_share"][name] == pytest.approx(share, rel=1e-6)
        if name != "r1":
            assert stats["ratio_share"][name] == pytest.approx(math.hypot(share, RESISTORS["r1"][1]), rel=1e-2)
    assert stats["samples"] == {block: SAMPLES for block in model.BLOCK_BATCHES}


def test_mirror_shares_keep_the_outputs_in_order():
    z = exact_normal(1000, 4, 8)
    for own in ([0.004, 0.001, 0.002, 0.003], [0.004, 0.003, 0.002, 0.001]):
        devices = z * own
        outputs = devices[:, 1:] - devices[:, :1]
        assert model.mirror_shares(outputs) == pytest.approx(own, rel=1e-9)


def test_block_files_are_read_in_vector_order(tmp_path):
    write_wrdata(tmp_path / "zero_m40.txt", [1.8], [1e-7], [2e-7], [3e-7], [4e-7])
    write_wrdata(tmp_path / "step_m40.txt", [1.8], [5e-7], [6e-7], [7e-7], [8e-7])
    values = model.read_samples(tmp_path, "pair", 4, "m40")
    assert values.tolist() == [[1e-7, 2e-7, 3e-7, 4e-7], [5e-7, 6e-7, 7e-7, 8e-7]]
    with pytest.raises(model.ModelError):
        model.read_samples(tmp_path, "pair", 4, "125")
    (tmp_path / "step_m40.txt").unlink()
    with pytest.raises(model.ModelError):
        model.read_samples(tmp_path, "pair", 4, "m40")

    write_wrdata(tmp_path / "samples_125.txt", [0.7], [1.1], [1.05])
    assert model.read_samples(tmp_path, "pnp", 2, "125").tolist() == [1.1, 1.05]
    with pytest.raises(model.ModelError):
        model.read_samples(tmp_path, "pnp", 3, "125")


# ERRORS OVER TEMPERATURE

def test_temperature_labels_name_the_files():
    assert [model.temperature_label(t) for t in TEMPS] == ["m40", "27", "125"]
    assert model.block_run_order() == [27.0, -40.0, 125.0]


@pytest.mark.parametrize("kind, sigma, names", [
    ("offset", PAIR_OFFSET_V, ["pair_offset"]), ("load", LOAD_OFFSET_V, ["load_offset"]),
    ("mirror", None, ["p0", "p1", "p2", "p3"]), ("pnp", IS_SHARE, ["is"]),
    ("res", None, ["r1", "r2_body", "rs", "seg0", "seg4"]),
])
def test_block_covariance_over_temperature(kind, sigma, names):
    covariance = statistics()["temperature"]["covariance"]
    for name in names:
        own = sigma if sigma is not None else MIRROR_OWN.get(name) or RESISTORS[name][1]
        # The pnp's sums of exponentials and the resistors' shares of their own mean leave a little
        assert numpy.array(covariance[name]) == pytest.approx(known_covariance(kind, own), rel=5e-3, abs=1e-12), name


def test_temperature_spread_reads_ratios_and_correlations():
    ratio, correlation = model.temperature_spread(known_covariance("pnp", IS_SHARE))
    assert ratio == pytest.approx([math.hypot(1.2, 0.9), math.hypot(0.8, 0.6)], rel=1e-12)
    assert correlation == pytest.approx([1.2 / math.hypot(1.2, 0.9), 0.8 / math.hypot(0.8, 0.6)], rel=1e-12)
    ratio, correlation = model.temperature_spread(known_covariance("mirror", 0.003))
    assert ratio == pytest.approx([1.26, 0.79], rel=1e-12) and correlation == pytest.approx([1, 1], rel=1e-12)


def test_mirror_covariances_separate_p0_at_every_temperature():
    z = exact_normal(2000, 8, 9)
    own = [0.004, 0.001, 0.003, 0.002]
    scale = numpy.array([1.26, 1.0, 0.79])
    devices = numpy.stack([own[i] * (z[:, i, None] * scale + z[:, i + 4, None] * [0.3, 0, -0.2])
                           for i in range(4)], axis=1)
    outputs = devices[:, 1:] - devices[:, :1]
    found = model.mirror_covariances(outputs)
    for index, sigma in enumerate(own):
        expected = sigma**2 * (numpy.outer(scale, scale) + numpy.outer([0.3, 0, -0.2], [0.3, 0, -0.2]))
        assert found[index] == pytest.approx(expected, rel=1e-9, abs=1e-15)


def test_parabola_through_the_block_temperatures():
    weights = model.temperature_weights()
    assert weights.shape == (len(TEMPERATURES), 3)
    assert weights[AT_27] == pytest.approx([0, 1, 0], abs=1e-15)
    assert weights[0] == pytest.approx([1, 0, 0], abs=1e-15) and weights[-1] == pytest.approx([0, 0, 1], abs=1e-15)
    curve = 2e-3 - 3e-5 * TEMPERATURES + 4e-7 * TEMPERATURES**2
    nodes = 2e-3 - 3e-5 * numpy.array(TEMPS) + 4e-7 * numpy.array(TEMPS) ** 2
    assert weights @ nodes == pytest.approx(curve, rel=1e-12)
    # The line through the ends, bent by the middle point's distance from it
    line = 1.26 + (0.79 - 1.26) * (75 + 40) / 165
    bend = (1.0 - (1.26 + (0.79 - 1.26) * 67 / 165)) * (75 + 40) * (75 - 125) / ((27 + 40) * (27 - 125))
    assert (weights @ [1.26, 1.0, 0.79])[TEMPERATURES.tolist().index(75.0)] == pytest.approx(line + bend, rel=1e-12)
    assert line + bend == pytest.approx(0.87187, abs=1e-5)


@pytest.mark.parametrize("kind", ["mirror", "pnp"])
def test_errors_over_temperature_keep_the_27_c_draw_and_follow_the_covariance(kind):
    covariance = known_covariance(kind, 0.003)
    rng = numpy.random.default_rng(12)
    at_27 = rng.normal(0, 0.003, 200000)
    errors = model.over_temperature(at_27, covariance, rng)
    assert errors.shape == (200000, 3)
    assert numpy.array_equal(errors[:, 1], at_27)
    assert numpy.cov(errors, rowvar=False) == pytest.approx(covariance, rel=0.02, abs=1e-8)


def test_errors_over_temperature_follow_a_falling_error():
    # An error that changes sign from cold to hot
    covariance = 1e-6 * numpy.array([[1.0, -0.8, -0.5], [-0.8, 1.0, 0.6], [-0.5, 0.6, 1.0]])
    rng = numpy.random.default_rng(13)
    errors = model.over_temperature(rng.normal(0, 1e-3, 200000), covariance, rng)
    found = numpy.corrcoef(errors, rowvar=False)
    assert found[0, 1] == pytest.approx(-0.8, abs=0.01) and found[1, 2] == pytest.approx(0.6, abs=0.01)


# SENSITIVITIES

def true_sensitivities():
    """dVREF per unit error, each with its own shape over temperature and both signs."""
    kelvin = (TEMPERATURES + 273.15) / 300.15
    return {
        "offset": -10.0 - 0.2 * (kelvin - 1), "p0": -0.002 * kelvin, "p1": 0.26 * kelvin, "p2": -0.79 * kelvin,
        "p3": 0.53 * kelvin, "q1": -0.26 * kelvin, "q2_unit": 0.0324 * kelvin, "q3": -0.025 * kelvin**0.5,
        "r1": -0.54 * kelvin, "r2_per_share": 0.48 * kelvin, "rs": 0.031 + 0.002 * (kelvin - 1),
    }


def nominal_sweep():
    delta = TEMPERATURES - 27
    vref = 1.2 + 2e-5 * delta - 1e-7 * delta**2
    branch = 2.05e-6 * (1 + 3.3e-3 * delta)
    r1 = 26540 * (1 + 5e-4 * delta)
    r2 = 260600 * (1 + 4e-4 * delta)
    rs = 10.2e6 * (1 + 6e-4 * delta)
    r2_current = 0.94 * branch
    columns = [vref, branch, branch * r1, branch, r2_current * r2, r2_current, vref / rs]
    point = {"branch": branch[AT_27], "r1": r1[AT_27], "r2": r2[AT_27], "rs": rs[AT_27]}
    return numpy.column_stack(columns), point, {"r1": r1, "r2": r2, "rs": rs}


def perturbed_sweeps(truth):
    """Sweeps of the core with each perturbation of the model's core bench applied."""
    nominal, point, ohms = nominal_sweep()
    vref, branch = nominal[:, 0], nominal[:, 1]
    current_share = model.STEP_SHARE * point["branch"] / branch
    errors = {
        # vos ota_a a: the OTA balances with A below B by the step
        "vos": ("offset", -model.STEP_V),
        "p0": ("p0", current_share), "p1": ("p1", current_share),
        "p2": ("p2", current_share), "p3": ("p3", current_share),
        # vq1 a q1e: the step adds to VBE, so ln IS falls by step / VT
        "q1": ("q1", -model.STEP_V / VT),
        "q2": ("q2_unit", -8 * model.STEP_V / VT),
        "q3": ("q3", -model.STEP_V / VT),
    }
    for name in ("r1", "r2", "rs"):
        errors[name] = ("r2_per_share" if name == "r2" else name, -ohms[name] / (model.RESISTOR_STEP * point[name]))
    sweeps = {"nominal": nominal}
    for name, (device, error) in errors.items():
        sweeps[name] = (vref + truth[device] * error)[:, None]
    return sweeps, point


def test_sensitivities_recover_known_slopes_and_signs():
    truth = true_sensitivities()
    sweeps, point = perturbed_sweeps(truth)
    found = model.sensitivities(sweeps, point)
    assert set(found) == set(truth) == set(model.SENSITIVITIES)
    for name, expected in truth.items():
        assert found[name] == pytest.approx(expected, rel=1e-6), name


def test_sensitivities_follow_a_swapped_sign():
    truth = true_sensitivities()
    swapped = dict(truth, p1=truth["p2"], p2=truth["p1"], q1=-truth["q1"], r1=-truth["r1"])
    found = model.sensitivities(*perturbed_sweeps(swapped))
    assert found["p1"][AT_27] < 0 < found["p2"][AT_27]
    assert found["q1"][AT_27] > 0 and found["r1"][AT_27] > 0
    for name in ("p1", "p2", "q1", "r1"):
        assert found[name] == pytest.approx(swapped[name], rel=1e-6)


def test_a_vbe_rise_at_q1_is_a_fall_of_its_is():
    # VREF rising by 1 mV for a 0.5 mV VBE step of Q1 is -2 VT per unit ln IS
    sweeps, point = perturbed_sweeps(true_sensitivities())
    sweeps["q1"] = sweeps["nominal"][:, :1] + 1e-3
    found = model.sensitivities(sweeps, point)
    assert found["q1"] == pytest.approx(-2 * VT, rel=1e-9)


def test_sensitivities_fail_without_a_perturbation_sweep():
    sweeps, point = perturbed_sweeps(true_sensitivities())
    del sweeps["q2"]
    with pytest.raises(model.ModelError, match="q2"):
        model.sensitivities(sweeps, point)


def test_perturbations_cover_every_sweep():
    _, point, _ = nominal_sweep()
    assert list(model.perturbations(point)) == ["nominal", *model.PERTURBED]


# NOMINAL LEVELS

def test_bits_of_counts_from_the_lsb():
    assert model.bits_of(1) == [1, 0, 0, 0, 0]
    assert model.bits_of(16) == [0, 0, 0, 0, 1]
    assert model.bits_of(0b10110) == [0, 1, 1, 0, 1]
    assert model.bits_of(31) == [1] * 5


def test_nominal_levels_carry_the_drift_of_the_nearest_sweeps():
    delta = TEMPERATURES - 27
    levels_27 = 1.15 + 3.1e-3 * numpy.arange(model.CODES) + 1e-5 * numpy.arange(model.CODES) ** 2
    drift = {0: 1e-5 * delta, 16: -2e-5 * delta + 1e-8 * delta**2, 31: 4e-5 * delta}

    # The sweeps' own 27 C values differ from the levels; only their drift counts
    sweeps = {"nominal_0": (1.16 + drift[0])[:, None], "nominal": (1.21 + drift[16])[:, None],
              "nominal_31": (1.24 + drift[31])[:, None]}
    table = model.nominal_levels(levels_27, sweeps)
    assert table.shape == (model.CODES, len(TEMPERATURES))
    assert table[:, AT_27] == pytest.approx(levels_27, abs=1e-12)
    expected = {
        0: drift[0], 16: drift[16], 31: drift[31],
        8: (drift[0] + drift[16]) / 2,
        4: 0.75 * drift[0] + 0.25 * drift[16],
        24: (7 * drift[16] + 8 * drift[31]) / 15,
    }
    for code, curve in expected.items():
        assert table[code] - levels_27[code] == pytest.approx(curve, abs=1e-12), code


# VREF CURVES

DEVICE_SIGMAS = {
    "pair_offset_v": 0.46e-3, "load_offset_v": 0.26e-3, "p0_share": 0.004, "p1_share": 0.003,
    "p2_share": 0.0029, "p3_share": 0.0031, "is_share": 0.0025,
}
SHARES = {"r1": 0.002, "r2_body": 0.00065, "rs": 0.00034,
          "seg0": 0.0095, "seg1": 0.0065, "seg2": 0.0048, "seg3": 0.0034, "seg4": 0.0021}
OHMS = {"r2_body": 232800.0, "seg4": 26880.0, "seg3": 13440.0, "seg2": 6720.0, "seg1": 3360.0, "seg0": 1680.0}
RATIOS = {"pair_offset": (1.0, 1.0), "load_offset": (1.1, 0.9), "p0": (1.26, 0.79), "p1": (1.26, 0.79),
          "p2": (1.26, 0.79), "p3": (1.26, 0.79), "is": (1.8, 1.7), "r1": (1.0, 1.0), "r2_body": (1.0, 1.0),
          "rs": (1.0, 1.0), "seg0": (1.0, 1.0), "seg1": (1.0, 1.0), "seg2": (1.0, 1.0), "seg3": (1.0, 1.0),
          "seg4": (1.0, 1.0)}


def covariances(blocks, correlation=1.0):
    """Each device's covariance over temperature: RATIOS of its 27 C sigma at the ends, with this correlation
    to 27 C (and between the ends, its square)."""
    found = {}
    for name, sigma in model.device_sigmas(blocks).items():
        scale = numpy.array([RATIOS[name][0], 1.0, RATIOS[name][1]]) * sigma
        links = numpy.array([[1, correlation, correlation**2], [correlation, 1, correlation],
                             [correlation**2, correlation, 1]])
        found[name] = (numpy.outer(scale, scale) * links).tolist()
    return found


def synthetic_coefficients(sensitivity=None, correlation=1.0):
    levels = 1.151 + 3.06e-3 * numpy.arange(model.CODES)[:, None] + 1e-5 * (TEMPERATURES - 27)[None, :]
    blocks = dict(DEVICE_SIGMAS, resistor_share=SHARES, resistor_ohm=OHMS)
    blocks["temperature"] = {"temperatures_c": list(TEMPS), "covariance": covariances(blocks, correlation)}
    return {
        "point": {"r2": 260600.0},
        "blocks": blocks,
        "sensitivity": {name: list(values) for name, values in (sensitivity or true_sensitivities()).items()},
        "levels": levels.tolist(),
        "noise": {"window_vrms": 0.0, "sample_vrms": 0.0, "tau_us": 0.8},
        "comparator": {"offset_mean_v": 0.0, "offset_sigma_v": 0.0, "noise_vrms": 0.0},
    }


def quiet_draws(samples):
    names = ("offset", "p0", "p1", "p2", "p3", "q1", "q3", "r1", "r2_body", "rs")
    grid = len(TEMPERATURES)
    draws = {name: numpy.zeros((samples, grid)) for name in names}
    draws["q2_unit"] = numpy.zeros((samples, 8, grid))
    draws["segments"] = numpy.zeros((samples, model.BITS, grid))
    return draws


@pytest.mark.parametrize("device", ["offset", "p0", "p1", "p2", "p3", "q1", "q3", "r1", "rs"])
def test_one_device_moves_every_code_by_its_sensitivity(device):
    coefficients = synthetic_coefficients()
    draws = quiet_draws(2)
    draws[device][:] = [[1e-3], [-2e-3]]
    curves = model.vref_curves(coefficients, draws)
    nominal = numpy.array(coefficients["levels"])
    truth = true_sensitivities()[device]
    for code in (0, 16, 31):
        assert curves[0, code] - nominal[code] == pytest.approx(1e-3 * truth, rel=1e-9)
        assert curves[1, code] - nominal[code] == pytest.approx(-2e-3 * truth, rel=1e-9)


@pytest.mark.parametrize("device", ["offset", "p2", "q1"])
def test_an_error_that_moves_with_temperature_moves_vref_with_it(device):
    # The error grows from cold to hot and changes sign on the way
    coefficients = synthetic_coefficients()
    draws = quiet_draws(1)
    error = 1e-3 * (TEMPERATURES - 10) / 50
    draws[device][0] = error
    moved = model.vref_curves(coefficients, draws)[0, 16] - numpy.array(coefficients["levels"])[16]
    assert moved == pytest.approx(error * true_sensitivities()[device], rel=1e-9, abs=1e-15)


def test_q2_units_add_up():
    coefficients = synthetic_coefficients()
    draws = quiet_draws(2)
    draws["q2_unit"][0] = 1e-3
    draws["q2_unit"][1, 3] = 1e-3
    curves = model.vref_curves(coefficients, draws)
    nominal = numpy.array(coefficients["levels"])[model.MID_CODE]
    unit = true_sensitivities()["q2_unit"]
    assert curves[0, model.MID_CODE] - nominal == pytest.approx(8e-3 * unit, rel=1e-9)
    assert curves[1, model.MID_CODE] - nominal == pytest.approx(1e-3 * unit, rel=1e-9)


def test_r2_body_moves_vref_by_its_share_of_r2():
    coefficients = synthetic_coefficients()
    draws = quiet_draws(1)
    draws["r2_body"][0] = 1e-3
    curves = model.vref_curves(coefficients, draws)
    expected = 1e-3 * OHMS["r2_body"] / 260600.0 * true_sensitivities()["r2_per_share"]
    for code in (0, 16, 31):
        assert curves[0, code] - numpy.array(coefficients["levels"])[code] == pytest.approx(expected, rel=1e-9)


@pytest.mark.parametrize("bit", range(model.BITS))
def test_a_segment_counts_only_while_its_bit_is_1(bit):
    coefficients = synthetic_coefficients()
    draws = quiet_draws(1)
    draws["segments"][0, bit] = -0.01
    moved = model.vref_curves(coefficients, draws)[0] - numpy.array(coefficients["levels"])
    expected = -0.01 * OHMS[f"seg{bit}"] / 260600.0 * true_sensitivities()["r2_per_share"]
    for code in range(model.CODES):
        if (code >> bit) & 1:
            assert moved[code] == pytest.approx(expected, rel=1e-9), code
        else:
            assert moved[code] == pytest.approx(0.0, abs=1e-15), code


def draw_sigmas(draws, index):
    return {name: values[..., index].std(axis=0, ddof=1) for name, values in draws.items()}


def test_draws_take_each_device_s_own_sigma():
    draws = model.draw_devices(synthetic_coefficients(), 40000, numpy.random.default_rng(3))
    sigma = draw_sigmas(draws, AT_27)
    expected = {
        "offset": math.hypot(DEVICE_SIGMAS["pair_offset_v"], DEVICE_SIGMAS["load_offset_v"]),
        "p0": 0.004, "p1": 0.003, "p2": 0.0029, "p3": 0.0031, "q1": 0.0025, "q3": 0.0025,
        "r1": SHARES["r1"], "r2_body": SHARES["r2_body"], "rs": SHARES["rs"],
    }
    for name, value in expected.items():
        assert sigma[name] == pytest.approx(value, rel=0.02), name
    assert draws["q2_unit"].shape == (40000, 8, len(TEMPERATURES))
    assert sigma["q2_unit"] == pytest.approx([0.0025] * 8, rel=0.02)
    assert draws["q2_unit"][:, :, AT_27].sum(axis=1).std() == pytest.approx(0.0025 * math.sqrt(8), rel=0.02)
    assert sigma["segments"] == pytest.approx([SHARES[f"seg{bit}"] for bit in range(model.BITS)], rel=0.02)


def test_draws_at_the_ends_take_each_device_s_ratio():
    draws = model.draw_devices(synthetic_coefficients(correlation=0.6), 40000, numpy.random.default_rng(4))
    cold, hot = draw_sigmas(draws, 0), draw_sigmas(draws, -1)
    assert cold["p2"] == pytest.approx(1.26 * 0.0029, rel=0.02) and hot["p2"] == pytest.approx(0.79 * 0.0029, rel=0.02)
    assert cold["q1"] == pytest.approx(1.8 * 0.0025, rel=0.02) and hot["q3"] == pytest.approx(1.7 * 0.0025, rel=0.02)
    assert cold["segments"][0] == pytest.approx(SHARES["seg0"], rel=0.02)
    offset = math.hypot(DEVICE_SIGMAS["pair_offset_v"], 1.1 * DEVICE_SIGMAS["load_offset_v"])
    assert cold["offset"] == pytest.approx(offset, rel=0.02)
    assert numpy.corrcoef(draws["p1"][:, 0], draws["p1"][:, AT_27])[0, 1] == pytest.approx(0.6, abs=0.02)


def test_draws_at_27_c_do_not_depend_on_the_other_temperatures():
    # The parts at 27 C, and the sequencer's parts taken from them, stay as they were
    held = model.draw_devices(synthetic_coefficients(), 500, numpy.random.default_rng(5), over_temperatures=False)
    for correlation in (1.0, 0.3):
        moving = model.draw_devices(synthetic_coefficients(correlation=correlation), 500, numpy.random.default_rng(5))
        for name, values in held.items():
            assert numpy.array_equal(values[..., AT_27], moving[name][..., AT_27]), name
            assert numpy.all(values == values[..., :1]), name


@pytest.mark.parametrize("damage", ["missing", "temperatures", "sigma", "asymmetric", "shape", "nan", "device"])
def test_damaged_covariance_over_temperature_fails(damage):
    coefficients = synthetic_coefficients()
    section = coefficients["blocks"]["temperature"]
    if damage == "missing":
        del coefficients["blocks"]["temperature"]
    elif damage == "temperatures":
        section["temperatures_c"] = [-40.0, 25.0, 125.0]
    elif damage == "sigma":
        section["covariance"]["p2"][1][1] *= 4
    elif damage == "asymmetric":
        section["covariance"]["is"][0][1] *= -1
    elif damage == "shape":
        section["covariance"]["r1"] = section["covariance"]["r1"][:2]
    elif damage == "nan":
        section["covariance"]["rs"][2][2] = float("nan")
    else:
        del section["covariance"]["seg3"]
    with pytest.raises(model.ModelError):
        model.draw_devices(coefficients, 10, numpy.random.default_rng(1))


def test_untrimmed_spread_of_one_device():
    # P2 alone: 3 sigma is 3 x 0.29% x 0.79 V over the mid-code level
    blocks = {name: 0.0 for name in DEVICE_SIGMAS}
    blocks["p2_share"] = 0.0029
    coefficients = synthetic_coefficients()
    coefficients["blocks"].update(blocks)
    coefficients["blocks"]["resistor_share"] = {name: 0.0 for name in SHARES}
    coefficients["blocks"]["temperature"]["covariance"] = covariances(coefficients["blocks"])
    result = model.evaluate(coefficients, samples=20000, seed=1, vtrim_sigma_v=0.0)
    mid = coefficients["levels"][model.MID_CODE][AT_27]
    expected = 300 * 0.0029 * 0.79 / mid
    assert result["untrimmed_3sigma_pct"] == pytest.approx(expected, rel=0.03)


def test_tc_after_trim_of_a_part_with_a_known_curve():
    # No mismatch; the nominal levels drift by 10 uV/C, so every part's box TC is 10e-6 x 165 over 165 C
    coefficients = synthetic_coefficients()
    for name in DEVICE_SIGMAS:
        coefficients["blocks"][name] = 0.0
    coefficients["blocks"]["resistor_share"] = {name: 0.0 for name in SHARES}
    coefficients["blocks"]["temperature"]["covariance"] = covariances(coefficients["blocks"])
    parts = {}
    result = model.evaluate(coefficients, samples=50, seed=2, vtrim_sigma_v=0.0, parts=parts, ideal=True)
    code = model.search(numpy.array(coefficients["levels"])[:, AT_27], model.THRESHOLD_V)[0]
    level = coefficients["levels"][code][AT_27]
    assert result["trimmed_tc_median_ppm"] == pytest.approx(1e-5 / level * 1e6, rel=1e-9)
    assert result["trimmed_cold_mean_mv"] == pytest.approx(1e3 * (level - 67e-5 - 1.2), rel=1e-9)
    assert result["trimmed_hot_mean_mv"] == pytest.approx(1e3 * (level + 98e-5 - 1.2), rel=1e-9)
    assert numpy.all(parts["code"] == code)


def test_ideal_trim_ignores_the_comparator_and_the_bench_trim_takes_it():
    coefficients = synthetic_coefficients()
    coefficients["comparator"].update(offset_mean_v=3.06e-3)
    ideal = model.evaluate(coefficients, samples=2000, seed=3, vtrim_sigma_v=0.0, ideal=True)
    shifted = model.evaluate(coefficients, samples=2000, seed=3, vtrim_sigma_v=0.0)
    # A common offset of one step moves every part one code up
    assert shifted["trimmed_3sigma_pct"] > 2 * ideal["trimmed_3sigma_pct"]


# MAJORITY DECISION

def majority_chance(offset_v, sigma_v, decisions):
    """Chance that a majority of decisions says above, each decision with white noise; a tie counts half."""
    p_one = 0.5 * (1 + math.erf(offset_v / sigma_v / math.sqrt(2)))
    ones = numpy.arange(decisions + 1)
    ways = numpy.array([math.comb(decisions, k) for k in ones], float)
    chance = ways * p_one**ones * (1 - p_one) ** (decisions - ones)
    return chance[ones > decisions / 2].sum() + 0.5 * chance[ones == decisions / 2].sum()


@pytest.mark.parametrize("decisions", [32, 128])
def test_majority_of_white_noise_acts_as_its_effective_sigma(decisions):
    sigma = 0.5e-3
    effective = model.majority_noise_v(0.0, sigma, 0.0, decisions)
    assert effective == pytest.approx(sigma * math.sqrt(math.pi / 2 / decisions), rel=1e-12)

    # The input that the majority decides above 84.13% of the time is one effective sigma
    low, high = 0.0, sigma
    for _ in range(60):
        middle = (low + high) / 2
        low, high = (middle, high) if majority_chance(middle, sigma, decisions) < 0.841345 else (low, middle)
    assert low == pytest.approx(effective, rel=0.03)


def test_majority_noise_keeps_the_window_s_noise_whole():
    assert model.majority_noise_v(100e-6, 0.0, 0.0) == pytest.approx(100e-6, rel=1e-12)
    # The sample noise and the comparator's add as powers before the majority
    fresh = model.majority_noise_v(0.0, 300e-6, 400e-6, 128)
    assert fresh == pytest.approx(500e-6 * math.sqrt(math.pi / 256), rel=1e-12)
    assert model.majority_noise_v(100e-6, 300e-6, 400e-6, 128) == pytest.approx(math.hypot(100e-6, fresh), rel=1e-12)


def test_window_bandwidth_and_decisions():
    assert model.WINDOW_S == pytest.approx(512e-6, rel=1e-12)
    assert model.WINDOW_BANDWIDTH_HZ == pytest.approx(976.5625, rel=1e-12)
    assert model.MAJORITY_DECISIONS == 128


# COMPARATOR

def staircase(trip_v, steps=30):
    levels = model.THRESHOLD_V - 0.75e-3 + 50e-6 * numpy.arange(steps)
    return levels, (levels > trip_v).astype(int)


@pytest.mark.parametrize("offset_v", [0.213e-3, -0.41e-3])
def test_trip_point_lies_halfway_between_the_last_0_and_the_first_1(offset_v):
    levels, decisions = staircase(model.THRESHOLD_V + offset_v)
    trip = model.trip_point(levels, decisions)
    assert abs(trip - (model.THRESHOLD_V + offset_v)) <= 25e-6
    below = levels[levels < model.THRESHOLD_V + offset_v][-1]
    assert trip == pytest.approx(below + 25e-6, abs=1e-12)


@pytest.mark.parametrize("fault", ["never_1", "always_1", "falling", "toggles", "short", "not_binary", "level_order"])
def test_trip_point_of_a_bad_staircase_fails(fault):
    levels, decisions = staircase(model.THRESHOLD_V)
    if fault == "never_1":
        decisions[:] = 0
    elif fault == "always_1":
        decisions[:] = 1
    elif fault == "falling":
        decisions = 1 - decisions
    elif fault == "toggles":
        decisions[5] = 1
    elif fault == "short":
        decisions = decisions[:-1]
    elif fault == "not_binary":
        decisions[20] = 2
    else:
        levels = levels[::-1]
    with pytest.raises(model.ModelError):
        model.trip_point(levels, decisions)


def test_decisions_are_read_from_each_copy_at_its_read_time():
    times = numpy.linspace(0, 10e-6, 1001)
    # Copy 0 turns high at 4.5 us, copy 1 at 7.5 us
    outputs = numpy.column_stack([numpy.where(times > 4.5e-6, 1.8, 0.0), numpy.where(times > 7.5e-6, 1.8, 0.0)])
    read = numpy.array([2e-6, 5e-6, 8e-6])
    assert model.read_decisions(times, outputs, read, 1.8).tolist() == [[0, 0], [1, 0], [1, 1]]
    with pytest.raises(model.ModelError):
        model.read_decisions(times, outputs, numpy.array([2e-6, 11e-6]), 1.8)
    outputs[:, 1] = 0.9
    with pytest.raises(model.ModelError):
        model.read_decisions(times, outputs, read, 1.8)


def test_printed_values_are_read_once_each(tmp_path):
    log = tmp_path / "run.log"
    log.write_text("Circuit: x\nt_period = 4.0000000000e-06\nfirst_read = 3.5876e-05\nsupply = 1.62\n")
    assert model.printed_values(log, model.CMP_TIMES) == {"t_period": 4e-6, "first_read": 3.5876e-5, "supply": 1.62}
    for text in ("t_period = 4e-6\nfirst_read = 3e-5\n", "t_period = 4e-6\nt_period = 4e-6\nfirst_read = 3e-5\n"
                 "supply = 1.8\n", "t_period = four\nfirst_read = 3e-5\nsupply = 1.8\n",
                 "t_period = nan\nfirst_read = 3e-5\nsupply = 1.8\n"):
        log.write_text(text)
        with pytest.raises(model.ModelError):
            model.printed_values(log, model.CMP_TIMES)


def test_comparator_statistics_take_mean_and_spread():
    offsets = [(1, [0.3e-3, -0.1e-3]), (0, [0.1e-3, 0.1e-3])]
    stats = model.comparator_statistics(offsets, 50e-6)
    assert stats["offset_mean_v"] == pytest.approx(0.1e-3, rel=1e-12)
    assert stats["offset_sigma_v"] == pytest.approx(math.sqrt(0.08e-6 / 3), rel=1e-9)
    assert stats["samples"] == 4 and stats["noise_vrms"] == 50e-6


def test_noise_bench_runs_on_the_run_s_cells():
    text = ("SAMREF trim comparator noise\n.include ../spice/samref_cmp.spice\n.include cmp_drive.spice\n"
            "vsup vdd 0 {vdd}\n.end\n")
    deck = model.cmp_noise_deck(text, pathlib.Path("/run/header.spice"), pathlib.Path("/run/cells.spice"))
    lines = deck.splitlines()
    assert lines[0] == "SAMREF trim comparator noise"
    assert "samref_cmp.spice" not in deck
    assert f".include {ROOT / 'benches' / 'cmp_drive.spice'}" in lines
    assert lines.index(".include /run/header.spice") < lines.index(".temp 27") < lines.index("vsup vdd 0 {vdd}")
    with pytest.raises(model.ModelError):
        model.cmp_noise_deck("", pathlib.Path("/h"), pathlib.Path("/n"))


# TRIM INPUTS

@pytest.mark.parametrize("damage", ["no_comparator", "cmp_nan", "cmp_negative", "no_window", "no_covariance"])
def test_missing_trim_inputs_fail(damage):
    coefficients = synthetic_coefficients()
    if damage == "no_comparator":
        del coefficients["comparator"]
    elif damage == "cmp_nan":
        coefficients["comparator"]["offset_mean_v"] = float("nan")
    elif damage == "cmp_negative":
        coefficients["comparator"]["offset_sigma_v"] = -1e-4
    elif damage == "no_window":
        del coefficients["noise"]["window_vrms"]
    else:
        del coefficients["blocks"]["temperature"]["covariance"]["p1"]
    with pytest.raises(model.ModelError):
        model.check_trim_inputs(coefficients)


def test_percentiles_of_a_known_spread():
    tc = numpy.arange(1.0, 101.0)
    figures = model.percentile_figures(tc, limit=35.0)
    assert figures["median"] == 50.5 and figures["above_pct"] == 65.0
    assert figures["p99"] == pytest.approx(99.01, rel=1e-12)
    assert figures["p99_87"] == pytest.approx(99.8713, rel=1e-12)


# FIGURES

@pytest.mark.parametrize("order", [1, -1])
def test_step_figures_pick_the_smallest_and_largest_step(order):
    steps = numpy.full(model.CODES - 1, 3.0e-3)
    steps[4], steps[20] = 2.9e-3, 3.3e-3
    steps = steps[::order]
    coefficients = synthetic_coefficients()
    levels = numpy.array(coefficients["levels"])
    levels[:, AT_27] = 1.15 + numpy.concatenate([[0.0], numpy.cumsum(steps)])
    coefficients["levels"] = levels.tolist()
    coefficients["noise"].update(band_01_10hz_vrms=89e-6, band_10hz_100khz_vrms=420e-6, window_vrms=130e-6,
                                 sample_vrms=400e-6)
    coefficients["comparator"].update(offset_mean_v=20e-6, offset_sigma_v=0.13e-3, noise_vrms=0.3e-3)
    result = {"untrimmed_3sigma_pct": 1.5, "trimmed_3sigma_pct": 0.23, "trimmed_tc_ppm": 53.0,
              "trimmed_tc_median_ppm": 27.0, "trimmed_tc_p99_ppm": 45.0, "trimmed_tc_above_35_pct": 20.0,
              "trimmed_cold_mean_mv": -4.0, "trimmed_cold_3sigma_pct": 0.45, "trimmed_hot_mean_mv": -4.5,
              "trimmed_hot_3sigma_pct": 0.7, "codes_at_ends": 0}
    figures = dict(model.figures(coefficients, result, 0.2))
    assert figures["step_min_pct"] == pytest.approx(100 * 2.9e-3 / 1.2, rel=1e-9)
    assert figures["step_max_pct"] == pytest.approx(100 * 3.3e-3 / 1.2, rel=1e-9)
    assert figures["step_mean_pct"] == pytest.approx(100 * steps.mean() / 1.2, rel=1e-9)
    for bit in range(model.BITS):
        span = levels[1 << bit, AT_27] - levels[0, AT_27]
        assert figures[f"step_bit{bit}_pct"] == pytest.approx(100 * span / 1.2 / (1 << bit), rel=1e-9)
    assert figures["vref_mid_code_v"] == pytest.approx(levels[16, AT_27], rel=1e-12)
    assert figures["offset_gain"] == pytest.approx(-10.0, rel=1e-9)
    assert figures["pair_offset_mv"] == pytest.approx(0.46, rel=1e-9)
    assert figures["noise_01_10hz_uvrms"] == pytest.approx(89.0, rel=1e-9)
    assert figures["cmp_offset_sigma_mv"] == pytest.approx(0.13, rel=1e-9)
    assert figures["cmp_offset_mean_mv"] == pytest.approx(0.02, rel=1e-9)
    assert figures["decision_noise_uvrms"] == pytest.approx(
        1e6 * math.hypot(130e-6, 500e-6 * math.sqrt(math.pi / 256)), rel=1e-9)
    assert figures["p2_ratio_m40"] == pytest.approx(1.26, rel=1e-9)
    assert figures["is_ratio_125"] == pytest.approx(1.7, rel=1e-9)


# NOISE AND SETTLING

def test_output_tau_of_a_single_pole():
    frequency = numpy.geomspace(10, 100e6, 141)
    corner = 190e3
    impedance = 260e3 / numpy.sqrt(1 + (frequency / corner) ** 2)
    assert model.output_tau_us(frequency, impedance) == pytest.approx(1e6 / (2 * math.pi * corner), rel=5e-3)


def test_output_tau_takes_the_first_fall_of_3_db():
    # A resonance above the pole rises back over the 3 dB level
    frequency = numpy.geomspace(10, 100e6, 141)
    corner = 190e3
    impedance = 260e3 / numpy.sqrt(1 + (frequency / corner) ** 2)
    impedance *= 1 + 100 * numpy.exp(-((numpy.log10(frequency) - 7) / 0.1) ** 2)
    assert impedance[frequency > 5e6].max() > impedance[0]
    assert model.output_tau_us(frequency, impedance) == pytest.approx(1e6 / (2 * math.pi * corner), rel=5e-3)


def test_output_tau_fails_when_the_impedance_never_falls():
    frequency = numpy.geomspace(10, 1e3, 41)
    with pytest.raises(model.ModelError):
        model.output_tau_us(frequency, numpy.full_like(frequency, 260e3))


def test_unit_noise_ratio_against_4ktr():
    ohm = 4423.4
    thermal = math.sqrt(4 * model.BOLTZMANN * 300.15 * ohm)
    assert model.unit_noise_ratio(ohm, numpy.full(11, thermal)) == pytest.approx(1.0, rel=1e-9)
    for scale in (0.5, 2.0, 0.0):
        with pytest.raises(model.ModelError):
            model.unit_noise_ratio(ohm, numpy.full(11, scale * thermal))


def test_unit_resistance_is_read_from_the_log(tmp_path):
    log = tmp_path / "noise.log"
    log.write_text("Circuit: noise\nunit_ohm = 4.4234166083e+03\n")
    assert model.read_unit_ohm(log) == pytest.approx(4423.4166083, rel=1e-12)
    for text in ("no resistance here\n", "unit_ohm = ten\n", "unit_ohm = -4.4e+03\n", "unit_ohm = nan\n"):
        log.write_text(text)
        with pytest.raises(model.ModelError):
            model.read_unit_ohm(log)
    with pytest.raises(OSError):
        model.read_unit_ohm(tmp_path / "absent.log")


# OPERATING POINT AND SWEEPS

def operating_row(**values):
    point = {"vref": 1.2, "a": 0.698, "b": 0.698, "e2": 0.644, "e3": 0.697, "d1": 1.208, "d2": 1.208,
             "da": 0.544, "out": 0.557, "vg": 0.636, "branch": 2.05e-6, "r1_current": 2.04e-6,
             "r2_current": 1.93e-6, "rs_current": 1.18e-7, "tail": 5.27e-7}
    point.update(values)
    return [point[name] for name in model.OPERATING_VECTORS]


def test_operating_point_resistances():
    point = model.read_point(operating_row())
    assert point["r1"] == pytest.approx((0.698 - 0.644) / 2.04e-6, rel=1e-12)
    assert point["r2"] == pytest.approx((1.2 - 0.697) / 1.93e-6, rel=1e-12)
    assert point["rs"] == pytest.approx(1.2 / 1.18e-7, rel=1e-12)
    assert point["branch"] == 2.05e-6 and point["tail"] == 5.27e-7


@pytest.mark.parametrize("row", [operating_row(vref=0.2), operating_row(vref=1.8), operating_row(branch=-2e-6),
                                 operating_row()[:-1]])
def test_operating_point_off_its_point_fails(row):
    with pytest.raises(model.ModelError):
        model.read_point(row)


def test_operating_point_file_is_read(tmp_path):
    row = operating_row()
    write_wrdata(tmp_path / "op.txt", [1.8], *[[value] for value in row])
    _, table = model.read_table(tmp_path / "op.txt", len(row), rows=1)
    assert model.read_point(table[0])["r1"] == pytest.approx((0.698 - 0.644) / 2.04e-6, rel=1e-9)


def test_sweep_is_read_onto_the_model_grid(tmp_path):
    temps = model.SWEEP_TEMPERATURES_C
    vref = 1.2 + 1e-5 * (temps - 25)
    branch = 2e-6 * (1 + 3e-3 * (temps - 25))
    table = model.read_sweep(write_wrdata(tmp_path / "sweep.txt", temps, vref, branch), 2)
    assert table.shape == (len(TEMPERATURES), 2)
    assert table[:, 0] == pytest.approx(1.2 + 1e-5 * (TEMPERATURES - 25), abs=1e-12)
    assert table[AT_27, 1] == pytest.approx(2e-6 * (1 + 6e-3), rel=1e-9)


@pytest.mark.parametrize("fault", ["short", "shifted", "low"])
def test_bad_sweep_fails(tmp_path, fault):
    temps = model.SWEEP_TEMPERATURES_C
    vref = numpy.full(len(temps), 1.2)
    if fault == "short":
        temps, vref = temps[:-1], vref[:-1]
    elif fault == "shifted":
        temps = temps + 2.5
    else:
        vref[-1] = 0.4
    with pytest.raises(model.ModelError):
        model.read_sweep(write_wrdata(tmp_path / "sweep.txt", temps, vref), 1)


# BENCH OUTPUT

def test_read_table_returns_the_scale_and_each_vector():
    scale, table = model.read_table(CASES / "model_wrdata_two_vectors.txt", 2)
    assert scale.tolist() == [-40.0, -35.0, -30.0]
    assert table.tolist() == [[1.1959, 1.63e-06], [1.1965, 1.66e-06], [1.197, 1.7e-06]]


@pytest.mark.parametrize("name", ["model_wrdata_short_row.txt", "model_wrdata_text.txt", "model_wrdata_nan.txt",
                                  "model_wrdata_inf.txt", "model_wrdata_missing_column.txt",
                                  "model_wrdata_scale_differs.txt", "model_wrdata_empty.txt", "no_such_file.txt"])
def test_garbled_or_missing_table_fails(name):
    with pytest.raises(model.ModelError):
        model.read_table(CASES / name, 2)


def test_table_with_an_extra_column_fails():
    with pytest.raises(model.ModelError):
        model.read_table(CASES / "model_wrdata_two_vectors.txt", 1)


# COEFFICIENTS

def saved_coefficients():
    return json.loads(model.COEFFICIENTS.read_text())


@pytest.mark.parametrize("damage", ["no_p2", "nan_rs", "short_q1", "levels_shape", "nan_level"])
def test_damaged_coefficients_fail(tmp_path, damage, capsys):
    coefficients = saved_coefficients()
    if damage == "no_p2":
        del coefficients["sensitivity"]["p2"]
    elif damage == "nan_rs":
        coefficients["sensitivity"]["rs"][3] = float("nan")
    elif damage == "short_q1":
        coefficients["sensitivity"]["q1"] = coefficients["sensitivity"]["q1"][:-1]
    elif damage == "levels_shape":
        coefficients["levels"] = coefficients["levels"][:-1]
    else:
        coefficients["levels"][5][5] = float("nan")
    path = tmp_path / "coefficients.json"
    path.write_text(json.dumps(coefficients))
    with pytest.raises(model.ModelError):
        model.load_coefficients(path)
    assert model.main(["--coefficients", str(path), "--samples", "100"]) != 0
    assert capsys.readouterr().out == ""


def test_missing_coefficients_fail(tmp_path):
    with pytest.raises(model.ModelError):
        model.load_coefficients(tmp_path / "absent.json")


def test_a_figure_that_is_not_a_number_fails(tmp_path, capsys):
    coefficients = saved_coefficients()
    coefficients["noise"]["tau_us"] = float("nan")
    path = tmp_path / "coefficients.json"
    path.write_text(json.dumps(coefficients))
    assert model.main(["--coefficients", str(path), "--samples", "100"]) != 0
    assert capsys.readouterr().out == ""
