import json
import math

import numpy
import pytest

from samref import model, trimtc

TEMPS = numpy.arange(-40.0, 125.1, 5.0)
LIMITS = """
[[spec]]
name = "trimmed_3sigma"
figure = "model.trimmed_3sigma_pct"
max = 0.25

[[spec]]
name = "trimmed_tc"
figure = "model.trimmed_tc_ppm"
max = 35
stretch = true
"""


# SYNTHETIC SAMPLES

def write_sample(folder, code=16, at_27=1.2004, slope=1e-5, bow=0.0, printed=None, posted=None, vtrim="1.20155"):
    """A sample whose VREF runs at_27 + slope (T - 27) + bow (T - 27)^2 over the sweep."""
    folder.mkdir(parents=True)
    vref = at_27 + slope * (TEMPS - 27) + bow * (TEMPS - 27) ** 2
    (folder / "tc.txt").write_text("".join(f" {t:.10e}  {v:.10e} \n" for t, v in zip(TEMPS, vref)))
    values = {"code": code, "vref_trim_v": at_27, "vref_m40_v": vref[0], "vref_125_v": vref[-1]}
    values.update(printed or {})
    (folder / "run.log").write_text("Circuit: x\nDoing analysis at TEMP = 27\n"
                                    + "".join(f"{name} = {value:.10e}\n" for name, value in values.items()))
    tc = (vref.max() - vref.min()) / (numpy.interp(27, TEMPS, vref) * 165) * 1e6
    (folder / "post.log").write_text(posted if posted is not None else f"tc_ppm = {tc:.6g}\nvref_27c_v = {at_27:.6g}\n")
    (folder / "run.sp").write_text(f"* run\n.param vtrim={vtrim}\n.temp 27\n")
    return folder


# ONE SAMPLE

@pytest.mark.parametrize("slope", [1e-5, -2e-5])
def test_known_straight_sweep(tmp_path, slope):
    sample = trimtc.read_sample(write_sample(tmp_path / "tt_sample_1", code=13, slope=slope))
    assert sample["tc_ppm"] == pytest.approx(abs(slope) / 1.2004 * 1e6, rel=1e-9)
    assert sample["vref_m40_v"] == pytest.approx(1.2004 - 67 * slope, rel=1e-12)
    assert sample["vref_125_v"] == pytest.approx(1.2004 + 98 * slope, rel=1e-12)
    assert sample["code"] == 13 and sample["threshold_v"] == 1.20155 and sample["vref_v"] == 1.2004


def test_bowed_sweep_takes_its_box(tmp_path):
    # A parabola with its top at 27 C: the box runs from the highest point of the grid (25 C) down to the far
    # end, 125 C, over the value at 27 C read between 25 and 30 C
    sample = trimtc.read_sample(write_sample(tmp_path / "tt_sample_1", slope=0.0, bow=-2e-7))
    reference = 1.2004 - 2e-7 * (0.6 * 4 + 0.4 * 9)
    assert sample["tc_ppm"] == pytest.approx(2e-7 * (98**2 - 4) / (reference * 165) * 1e6, rel=1e-9)


@pytest.mark.parametrize("fault, match", [
    ("tc_printed", "tc_ppm reads"), ("cold_printed", "vref_m40_v reads"), ("no_code", "code not printed"),
    ("code_twice", "printed twice"), ("code_text", "unreadable line"), ("code_nan", "not a number"),
    ("code_range", "not a trim code"), ("code_fraction", "not a trim code"), ("no_vtrim", "0 vtrim lines"),
    ("no_sweep", "tc.txt"), ("short_sweep", "does not rise from -40 to 125"), ("low", "not running"),
    ("no_post", "post.log"),
])
def test_bad_sample_fails(tmp_path, fault, match):
    folder = tmp_path / "tt_sample_1"
    if fault == "tc_printed":
        write_sample(folder, posted="tc_ppm = 9.1\n")
    elif fault == "cold_printed":
        write_sample(folder, printed={"vref_m40_v": 1.19})
    elif fault == "no_code":
        write_sample(folder)
        text = (folder / "run.log").read_text()
        (folder / "run.log").write_text("\n".join(line for line in text.splitlines() if not line.startswith("code")))
    elif fault == "code_twice":
        write_sample(folder)
        (folder / "run.log").write_text((folder / "run.log").read_text() + "code = 1.6e+01\n")
    elif fault == "code_text":
        write_sample(folder)
        (folder / "run.log").write_text((folder / "run.log").read_text().replace("code = 1.6", "code = x1.6"))
    elif fault == "code_nan":
        write_sample(folder, printed={"code": float("nan")})
    elif fault == "code_range":
        write_sample(folder, code=32)
    elif fault == "code_fraction":
        write_sample(folder, code=12.5)
    elif fault == "no_vtrim":
        write_sample(folder, vtrim="")
        (folder / "run.sp").write_text("* run\n")
    elif fault == "no_sweep":
        write_sample(folder)
        (folder / "tc.txt").unlink()
    elif fault == "short_sweep":
        write_sample(folder)
        lines = (folder / "tc.txt").read_text().splitlines()
        (folder / "tc.txt").write_text("\n".join(lines[:-3]) + "\n")
    elif fault == "low":
        write_sample(folder, at_27=0.9, slope=0.0, printed={"vref_trim_v": 0.9})
    else:
        write_sample(folder)
        (folder / "post.log").unlink()
    with pytest.raises(trimtc.TrimTcError, match=match):
        trimtc.read_sample(folder)


def test_run_lists_failed_and_missing_samples(tmp_path):
    run = tmp_path / "trim_tc"
    write_sample(run / "tt_sample_1")
    write_sample(run / "tt_sample_3", code=15, at_27=1.1990)
    write_sample(run / "tt_sample_4", posted="tc_ppm = 1\n")
    samples, failed = trimtc.read_run(run, 4)
    assert sorted(samples) == [1, 3]
    assert failed[2] == "no sample folder" and "tc_ppm reads" in failed[4]
    with pytest.raises(trimtc.TrimTcError, match="no sample folders"):
        trimtc.read_run(tmp_path, 1)


def test_samples_with_two_thresholds_fail(tmp_path):
    write_sample(tmp_path / "tt_sample_1")
    write_sample(tmp_path / "tt_sample_2", vtrim="1.2015")
    with pytest.raises(trimtc.TrimTcError, match="2 thresholds"):
        trimtc.read_run(tmp_path, 2)


# FIGURES

def test_population_of_known_parts():
    trimmed = numpy.array([1.2015, 1.1985, 1.2015, 1.1985])
    cold = trimmed - 4e-3
    hot = numpy.array([1.195, 1.193, 1.197, 1.195])
    figures = trimtc.population(trimmed, cold, hot, [20.0, 30.0, 40.0, 50.0])
    assert figures["trimmed_3sigma_pct"] == pytest.approx(300 * 1.5e-3 / 1.2, rel=1e-9)
    assert figures["cold_mean_mv"] == pytest.approx(-4.0, rel=1e-9)
    assert figures["hot_mean_mv"] == pytest.approx(-5.0, rel=1e-9)
    assert figures["hot_3sigma_pct"] == pytest.approx(300 * numpy.std(hot, ddof=1) / 1.2, rel=1e-9)
    assert figures["cold_3sigma_pct"] == pytest.approx(300 * numpy.std(cold, ddof=1) / 1.2, rel=1e-9)
    assert figures["tc_median_ppm"] == 35.0 and figures["tc_above_pct"] == 50.0
    with pytest.raises(trimtc.TrimTcError):
        trimtc.population([1.2], [1.19], [1.19], [30.0])


@pytest.mark.parametrize("spread, tc, expected", [(0.24, 30.0, (0, False)), (0.26, 30.0, (1, True)),
                                                  (0.24, 60.0, (1, False)), (0.26, 60.0, (2, True))])
def test_row_misses_gate_on_the_spread_alone(spread, tc, expected):
    misses, gating = trimtc.row_misses({"trimmed_3sigma_pct": spread, "tc_p99_87_ppm": tc}, 0.25, 35.0)
    assert (len(misses), gating) == expected


@pytest.mark.parametrize("count, expected", [
    (300, "second largest and largest"), (1300, "third largest and second largest"),
    (100000, "131st largest and 130th largest"), (1, "largest alone"),
])
def test_the_99_87th_percentile_is_named_by_its_neighbours(count, expected):
    assert trimtc.top_ranks(count, 99.87) == expected
    values = numpy.arange(count, dtype=float)
    if count > 2:
        low, high = numpy.sort(values)[[math.floor(0.9987 * (count - 1)), math.floor(0.9987 * (count - 1)) + 1]]
        assert low <= numpy.percentile(values, 99.87) <= high


def test_row_limits_are_read_from_the_limits():
    assert trimtc.row_limit(LIMITS, "trimmed_3sigma") == 0.25
    assert trimtc.row_limit(LIMITS, "trimmed_tc") == 35
    with pytest.raises(trimtc.TrimTcError):
        trimtc.row_limit(LIMITS, "trim_span")


# COMMAND

def model_folder(tmp_path):
    coefficients = json.loads(model.COEFFICIENTS.read_text())
    coefficients["blocks"]["temperature"] = {
        "temperatures_c": list(model.BLOCK_TEMPERATURES_C),
        "covariance": {name: (sigma**2 * numpy.ones((3, 3))).tolist()
                       for name, sigma in model.device_sigmas(coefficients["blocks"]).items()}}
    coefficients["comparator"] = {"offset_mean_v": 0.0, "offset_sigma_v": 0.1e-3, "noise_vrms": 0.2e-3}
    coefficients["noise"].update(window_vrms=130e-6, sample_vrms=430e-6)
    folder = tmp_path / "model"
    folder.mkdir()
    (folder / "model_coefficients.json").write_text(json.dumps(coefficients))
    return folder


def test_record_and_exit(tmp_path, monkeypatch):
    monkeypatch.setattr(model, "SAMPLES", 500)
    (tmp_path / "limits.toml").write_text(LIMITS)
    run = tmp_path / "trim_tc"
    for number, at_27 in enumerate([1.2004, 1.1992, 1.2011], 1):
        write_sample(run / f"tt_sample_{number}", at_27=at_27)
    output = tmp_path / "trim_tc.rst"
    arguments = [str(run), "--model", str(model_folder(tmp_path)), "--limits", str(tmp_path / "limits.toml"),
                 "-o", str(output)]
    assert trimtc.main(arguments + ["--samples", "3"]) == 0
    text = output.read_text()
    assert "transistors, 3 parts" in text and "None." in text
    assert trimtc.main(arguments + ["--samples", "4"]) == 1
    assert "sample 4 failed: no sample folder" in output.read_text()


def test_unreadable_run_is_recorded_and_fails(tmp_path):
    (tmp_path / "limits.toml").write_text(LIMITS)
    (tmp_path / "trim_tc").mkdir()
    output = tmp_path / "trim_tc.rst"
    with pytest.raises(SystemExit, match="no sample folders"):
        trimtc.main([str(tmp_path / "trim_tc"), "--model", str(tmp_path), "--samples", "3",
                     "--limits", str(tmp_path / "limits.toml"), "-o", str(output)])
    assert "could not be read" in output.read_text()
