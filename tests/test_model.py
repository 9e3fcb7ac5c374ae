import json
import math
import pathlib

import numpy
import pytest

from samref import model, seqparts
from samref.measure import box_tc_ppm

ROOT = pathlib.Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"


def part_levels():
    lines = [line for line in (CASES / "model_search_part.txt").read_text().splitlines() if not line.startswith("#")]
    return numpy.array([float(field) for field in lines[0].split()])


# QUANTISATION

@pytest.mark.parametrize("step_v", [2.5e-3, 3.06e-3])
def test_even_spread_over_equal_steps_gives_0_866_of_the_step(step_v):
    # Parts spread evenly over eight steps either side of the target, no other error
    offsets = numpy.linspace(-8 * step_v, 8 * step_v, 16001)
    levels = model.TARGET_V + offsets[:, None] + step_v * (numpy.arange(model.CODES) - model.MID_CODE)
    codes = model.search(levels, model.TARGET_V + step_v / 2)
    errors = levels[numpy.arange(len(levels)), codes] - model.TARGET_V
    expected = 100 * math.sqrt(3) / 2 * step_v / model.TARGET_V
    assert model.trimmed_three_sigma_pct(errors) == pytest.approx(expected, rel=2e-3)


# SEARCH RULE

def test_search_takes_the_highest_code_at_or_below_the_threshold():
    levels = part_levels()
    assert levels[16] < model.threshold_v() < levels[17]
    assert model.search(levels, model.threshold_v())[0] == 16


def test_search_keeps_a_bit_whose_level_equals_the_threshold():
    levels = part_levels()
    assert model.search(levels, levels[17])[0] == 17
    assert model.search(levels, levels[17] - 1e-7)[0] == 16


def test_search_follows_the_threshold_up_and_down():
    levels = part_levels()
    assert model.search(levels, levels[5] + 1e-4)[0] == 5
    assert model.search(levels, levels[26] + 1e-4)[0] == 26
    assert model.search(levels, levels[0] - 1e-3)[0] == 0
    assert model.search(levels, levels[31] + 1e-3)[0] == 31


def test_search_decision_noise_acts_on_each_decision():
    levels = part_levels()
    quiet = numpy.zeros((1, model.BITS))
    # A large positive error on the first decision only clears the MSB
    loud = quiet.copy()
    loud[0, 0] = 1.0
    assert model.search(levels, model.threshold_v(), quiet)[0] == 16
    assert model.search(levels, model.threshold_v(), loud)[0] == 15


# BLOCK STATISTICS

def test_mirror_shares_separate_the_master_from_the_outputs():
    rng = numpy.random.default_rng(5)
    own = numpy.array([0.004, 0.002, 0.003, 0.001])
    devices = rng.normal(0, 1, (40000, 4)) * own
    outputs = devices[:, 1:] - devices[:, :1]
    assert model.mirror_shares(outputs) == pytest.approx(list(own), rel=0.03)


def test_unit_is_share_of_eight_against_one():
    rng = numpy.random.default_rng(6)
    units = rng.normal(0, 0.0025, (40000, 10))
    group = units[:, 1:9].mean(axis=1) - units[:, 0]
    single = units[:, 9] - units[:, 0]
    assert model.unit_is_share(group, single) == pytest.approx(0.0025, rel=0.02)
    assert model.unit_is_share(group, single, units=1) < 0.0025 * 0.9


# BOX TC AND NOISE BANDS

def test_box_tc_of_the_model_matches_the_bench_measure():
    curves = numpy.array([
        1.2 * (1 + 30e-6 * (model.TEMPERATURES_C - 27)),
        1.2 - 2e-6 * (model.TEMPERATURES_C - 42.5) ** 2,
    ])
    assert model.TEMPERATURES_C[model.INDEX_27] == 27
    for curve, tc in zip(curves, model.box_tc_ppm(curves)):
        assert tc == pytest.approx(box_tc_ppm(list(model.TEMPERATURES_C), list(curve)), rel=1e-9)


def test_band_rms_of_white_noise():
    frequency = numpy.geomspace(0.1, 1e5, 121)
    density = numpy.full_like(frequency, 10e-9)
    assert model.band_rms(frequency, density, 10, 1e5) == pytest.approx(10e-9 * math.sqrt(1e5 - 10), rel=1e-3)
    with pytest.raises(model.ModelError):
        model.band_rms(frequency, density, 0.01, 10)


# BENCH OUTPUT

def test_bench_output_with_the_wrong_row_count_fails(tmp_path):
    path = tmp_path / "op.txt"
    path.write_text(" 1.8 1.2 1.8 0.7\n 1.8 1.2 1.8 0.7\n")
    with pytest.raises(model.ModelError):
        model.read_table(path, 2, rows=1)
    scale, table = model.read_table(path, 2)
    assert table.shape == (2, 2)


def test_model_fails_without_figures_on_garbled_coefficients(capsys):
    assert model.main(["--coefficients", str(CASES / "model_coefficients_truncated.json")]) != 0
    assert capsys.readouterr().out == ""


def test_model_fails_without_a_run_folder(capsys, monkeypatch):
    for name in ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST"):
        monkeypatch.delenv(name, raising=False)
    assert model.main([]) != 0
    assert capsys.readouterr().out == ""


def test_model_fails_on_coefficients_that_lack_a_section(tmp_path, capsys):
    coefficients = json.loads(model.COEFFICIENTS.read_text())
    del coefficients["noise"]
    path = tmp_path / "coefficients.json"
    path.write_text(json.dumps(coefficients))
    assert model.main(["--coefficients", str(path)]) != 0
    assert capsys.readouterr().out == ""


# PARTS FOR THE SEQUENCER BENCH

def test_parts_rise_with_the_code_and_carry_the_rule_s_code():
    parts = model.part_tables(5, 11)
    assert len(parts) == 5
    for part in parts:
        levels = numpy.array(part["levels_v"])
        assert len(levels) == model.CODES
        assert numpy.all(numpy.diff(levels) > 0)
        assert part["expected_code"] == model.search(levels, model.threshold_v())[0]
        assert model.STARTUP_US[0] <= part["startup_us"] <= model.STARTUP_US[1]
        assert part["tau_us"] > 0


def test_committed_part_table_matches_its_generator(tmp_path):
    output = tmp_path / "seq_parts.txt"
    assert seqparts.main(["-o", str(output)]) == 0
    assert output.read_text() == (CASES / "seq_parts.txt").read_text()


def complete(coefficients):
    """The saved tt coefficients with errors held over temperature, a comparator and the decision noise added."""
    middle = model.BLOCK_TEMPERATURES_C.index(model.TRIM_TEMPERATURE_C)
    covariance = {name: (sigma**2 * numpy.ones((3, 3))).tolist()
                  for name, sigma in model.device_sigmas(coefficients["blocks"]).items()}
    assert all(values[middle][middle] > 0 for values in covariance.values())
    coefficients["blocks"]["temperature"] = {"temperatures_c": list(model.BLOCK_TEMPERATURES_C),
                                             "covariance": covariance}
    coefficients["comparator"] = {"offset_mean_v": 20e-6, "offset_sigma_v": 0.13e-3, "noise_vrms": 0.23e-3}
    coefficients["noise"].update(window_vrms=130e-6, sample_vrms=430e-6)
    return coefficients


@pytest.mark.parametrize("section", ["temperature", "comparator", "window_vrms"])
def test_coefficients_without_a_trim_input_fail(tmp_path, capsys, section):
    coefficients = complete(json.loads(model.COEFFICIENTS.read_text()))
    if section == "temperature":
        del coefficients["blocks"]["temperature"]
    elif section == "comparator":
        del coefficients["comparator"]
    else:
        del coefficients["noise"]["window_vrms"]
    path = tmp_path / "coefficients.json"
    path.write_text(json.dumps(coefficients))
    assert model.main(["--coefficients", str(path), "--samples", "200"]) != 0
    assert capsys.readouterr().out == ""


def test_model_prints_each_row_figure_once(tmp_path, capsys):
    path = tmp_path / "coefficients.json"
    path.write_text(json.dumps(complete(json.loads(model.COEFFICIENTS.read_text()))))
    assert model.main(["--coefficients", str(path), "--samples", "2000"]) == 0
    printed = [line.split(" = ") for line in capsys.readouterr().out.splitlines()]
    names = [name for name, _ in printed]
    for name in ("untrimmed_3sigma_pct", "trimmed_3sigma_pct", "trimmed_tc_ppm", "cmp_offset_sigma_mv",
                 "decision_noise_uvrms", "noise_01_10hz_uvrms", "noise_10hz_100khz_uvrms"):
        assert names.count(name) == 1
    values = dict(printed)
    assert 1.0 < float(values["untrimmed_3sigma_pct"]) < 2.0
    assert 0.2 < float(values["trimmed_3sigma_pct"]) < float(values["untrimmed_3sigma_pct"])


def test_errors_held_over_temperature_give_the_old_model_s_tc(tmp_path):
    # With every error the same at each temperature, the TC is that of errors held constant
    coefficients = complete(json.loads(model.COEFFICIENTS.read_text()))
    rng = numpy.random.default_rng(model.SEED)
    held = model.vref_curves(coefficients, model.draw_devices(coefficients, 3000, rng, over_temperatures=False))
    rng = numpy.random.default_rng(model.SEED)
    moving = model.vref_curves(coefficients, model.draw_devices(coefficients, 3000, rng))
    assert moving == pytest.approx(held, abs=1e-12)


# RUNS THAT DIFFER ONLY IN TEMPERATURE

def write_run(folder, temperature, model_line=".include /kit/tt.spice"):
    folder.mkdir(parents=True)
    (folder / "header.spice").write_text(f"* tt temp={temperature}\n{model_line}\n.option seed=1\n.temp {temperature}\n")
    (folder / "cells.spice").write_text(".subckt samref_pnp a b\n.ends\n")
    return folder / "header.spice", folder / "cells.spice"


def test_characterisation_key_leaves_out_comments_and_temperature(tmp_path):
    at_27 = model.characterisation_key(*write_run(tmp_path / "tt_temp_27", 27))
    at_125 = model.characterisation_key(*write_run(tmp_path / "tt_125", 125))
    other_models = model.characterisation_key(*write_run(tmp_path / "ss", 27, ".include /kit/ss.spice"))
    assert at_27 == at_125
    assert other_models != at_27


def test_characterisation_key_follows_the_netlist(tmp_path):
    header, netlist = write_run(tmp_path / "tt", 27)
    before = model.characterisation_key(header, netlist)
    netlist.write_text(".subckt samref_pnp a b\nr1 a b 1k\n.ends\n")
    assert model.characterisation_key(header, netlist) != before


def test_runs_that_differ_only_in_temperature_simulate_once(tmp_path, monkeypatch):
    calls = []

    def characterise(work, header, netlist, jobs):
        calls.append(work)
        return {"levels": [[1.2]], "work": str(work)}

    monkeypatch.setattr(model, "characterise", characterise)
    first = model.shared_characterisation(tmp_path / "tt", *write_run(tmp_path / "tt", 27), 1)
    second = model.shared_characterisation(tmp_path / "tt_temp_125", *write_run(tmp_path / "tt_temp_125", 125), 1)
    third = model.shared_characterisation(tmp_path / "ss", *write_run(tmp_path / "ss", 27, ".include /kit/ss.spice"), 1)
    assert calls == [tmp_path / "tt", tmp_path / "ss"]
    assert second == first
    assert third["work"] == str(tmp_path / "ss")


def test_a_failed_characterisation_is_not_stored(tmp_path, monkeypatch):
    def failing(work, header, netlist, jobs):
        raise model.ModelError("ngspice exited with 1")

    monkeypatch.setattr(model, "characterise", failing)
    with pytest.raises(model.ModelError):
        model.shared_characterisation(tmp_path / "tt", *write_run(tmp_path / "tt", 27), 1)
    assert not list((tmp_path / ".characterisations").glob("*.json"))
