import pathlib

import pytest

from samref.trimmc import TrimRunError, main, printed_figures, read_sample, row_limits, summarize

CASES = pathlib.Path(__file__).parent / "cases"
ROOT = pathlib.Path(__file__).resolve().parent.parent
POST = "cd /work && bash -e -o pipefail -c 'python3 -m samref.figures trim --start 60e-6 --dwell 10e-6'\n"
LIMITS = """
[[spec]]
name = "trim_span"
figure = "trim.span_pct"
min = 7.75
at = {temp = 27}

[[spec]]
name = "trim_step_max"
figure = "trim.step_max_pct"
max = 0.3
at = {temp = 27}

[[spec]]
name = "trim_step_min"
figure = "trim.step_min_pct"
min = 0.2
at = {temp = 27}
"""


# SYNTHETIC SAMPLES

def stair(step_v=3e-3, carry_extra_v=0.2e-3):
    """Code 0 until 70 us, then code k from 60 + 10 k us; code 16 and above carry the extra."""
    def level(code):
        return 1.15 + step_v * code + (carry_extra_v if code >= 16 else 0.0)
    lines = []
    for tenth in range(3800):
        time = tenth * 1e-7
        code = min(max(int((time - 60e-6) / 10e-6 + 1e-9), 0), 31)
        lines.append(f" {time:.10e}  {level(code):.10e} ")
    return "\n".join(lines) + "\n", level


def write_sample(folder, temp=27, step_v=3e-3, carry_extra_v=0.2e-3, post=None):
    folder.mkdir(parents=True)
    curve, level = stair(step_v, carry_extra_v)
    middle = level(16)
    figures = {"span_pct": (level(31) - level(0)) / middle * 100,
               "step_max_pct": max(step_v, step_v + carry_extra_v) / middle * 100,
               "step_min_pct": min(step_v, step_v + carry_extra_v) / middle * 100}
    (folder / "trim.txt").write_text(curve)
    (folder / "run.sp").write_text(f"* run\n.option seed=1\n.temp {temp}\n.param vdd=1.8\n")
    (folder / "post.log.cmd").write_text(POST)
    (folder / "post.log").write_text(post if post is not None else
                                     "".join(f"{name} = {value:.6g}\n" for name, value in figures.items()))
    return folder


# ONE SAMPLE

def test_known_stair(tmp_path):
    figures = read_sample(write_sample(tmp_path / "tt_sample_1"))
    assert figures["step_15_16_mv"] == pytest.approx(3.2, abs=1e-6)
    assert figures["other_steps_mv"] == pytest.approx(3.0, abs=1e-6)
    assert figures["step_15_16_pct"] == pytest.approx(3.2e-3 / 1.1982 * 100, rel=1e-6)
    assert figures["span_pct"] == pytest.approx(93.2e-3 / 1.1982 * 100, rel=1e-5)
    assert figures["temp"] == 27


def test_carry_below_the_others_is_seen(tmp_path):
    figures = read_sample(write_sample(tmp_path / "tt_sample_1", carry_extra_v=-0.3e-3))
    assert figures["step_15_16_mv"] == pytest.approx(2.7, abs=1e-6)


def test_bench_post_log_is_read():
    printed = printed_figures((CASES / "trimmc_post.log").read_text(), "post.log")
    assert printed["span_pct"] == 7.90574
    assert printed["step_max_pct"] == 0.262394
    assert printed["step_min_pct"] == 0.238816


def test_garbled_post_log_fails(tmp_path):
    folder = write_sample(tmp_path / "tt_sample_1", post=(CASES / "trimmc_post_garbled.log").read_text())
    with pytest.raises(TrimRunError, match="unreadable figure line"):
        read_sample(folder)


def test_figure_that_is_not_a_number_fails(tmp_path):
    folder = write_sample(tmp_path / "tt_sample_1", post="span_pct = nan\nstep_max_pct = 0.267\nstep_min_pct = 0.25\n")
    with pytest.raises(TrimRunError, match="not a number: nan"):
        read_sample(folder)


def test_missing_figure_fails(tmp_path):
    folder = write_sample(tmp_path / "tt_sample_1", post="span_pct = 7.77834\nstep_max_pct = 0.267\n")
    with pytest.raises(TrimRunError, match="step_min_pct not printed"):
        read_sample(folder)


def test_missing_curve_fails(tmp_path):
    folder = write_sample(tmp_path / "tt_sample_1")
    (folder / "trim.txt").unlink()
    with pytest.raises(TrimRunError, match="trim.txt"):
        read_sample(folder)


def test_truncated_curve_fails(tmp_path):
    folder = write_sample(tmp_path / "tt_sample_1")
    lines = (folder / "trim.txt").read_text().splitlines()
    (folder / "trim.txt").write_text("\n".join(lines[:2000]) + "\n")
    with pytest.raises(TrimRunError, match="outside"):
        read_sample(folder)


def test_figures_of_another_run_fail(tmp_path):
    folder = write_sample(tmp_path / "tt_sample_1", post="span_pct = 7.9\nstep_max_pct = 0.267\nstep_min_pct = 0.25\n")
    with pytest.raises(TrimRunError, match="the bench printed 7.9%"):
        read_sample(folder)


def test_post_command_without_dwell_fails(tmp_path):
    folder = write_sample(tmp_path / "tt_sample_1")
    (folder / "post.log.cmd").write_text("python3 -m samref.figures trim --start 60e-6\n")
    with pytest.raises(TrimRunError, match="no --dwell"):
        read_sample(folder)


# SUMMARY

def figures(span, step_max, step_min, carry, temp=27):
    return {"span_pct": span, "step_max_pct": step_max, "step_min_pct": step_min, "temp": temp,
            "step_15_16_pct": carry, "step_15_16_mv": carry * 12, "other_steps_mv": 3.05}


def test_worst_in_both_orders():
    limits, temperature = row_limits(LIMITS)
    low = ("tt_sample_1", figures(7.74, 0.28, 0.21, 0.26))
    high = ("tt_sample_2", figures(7.90, 0.31, 0.19, 0.29))
    for order in ([low, high], [high, low]):
        summary = summarize(dict(order), limits, temperature)
        assert summary["span_pct"]["worst"] == 7.74 and summary["span_pct"]["sample"] == "tt_sample_1"
        assert summary["step_max_pct"]["worst"] == 0.31 and summary["step_max_pct"]["sample"] == "tt_sample_2"
        assert summary["step_min_pct"]["worst"] == 0.19 and summary["step_min_pct"]["sample"] == "tt_sample_2"
        assert summary["step_15_16_pct"]["worst"] == 0.29
        assert [summary[name]["misses"] for name in ("span_pct", "step_max_pct", "step_min_pct")] == [1, 1, 1]


def test_limits_on_the_bound_are_met():
    limits, temperature = row_limits(LIMITS)
    summary = summarize({"tt_sample_1": figures(7.75, 0.3, 0.2, 0.25)}, limits, temperature)
    assert [summary[name]["misses"] for name in ("span_pct", "step_max_pct", "step_min_pct")] == [0, 0, 0]


def test_sample_at_another_temperature_fails():
    limits, temperature = row_limits(LIMITS)
    with pytest.raises(TrimRunError, match="ran at -40 C"):
        summarize({"slow_cold_sample_1": figures(7.8, 0.26, 0.24, 0.25, temp=-40)}, limits, temperature)


def test_limits_without_a_row_fail():
    with pytest.raises(TrimRunError, match="trim_step_min is not in the limits"):
        row_limits(LIMITS.split("[[spec]]\nname = \"trim_step_min\"")[0])


def test_locked_limits_hold_the_trim_rows():
    limits, temperature = row_limits((ROOT / "signoff" / "samref.limits.toml").read_text())
    assert limits == {"trim_span": {"min": 7.75}, "trim_step_max": {"max": 0.3}, "trim_step_min": {"min": 0.2}}
    assert temperature == 27


# COMMAND

def test_record_and_exit(tmp_path):
    (tmp_path / "limits.toml").write_text(LIMITS)
    run = tmp_path / "trim"
    write_sample(run / "tt_sample_2")
    write_sample(run / "tt_sample_10", carry_extra_v=1.0e-3)
    output = tmp_path / "trim_mc.rst"
    assert main([str(run), "--limits", str(tmp_path / "limits.toml"), "-o", str(output)]) == 1
    text = output.read_text()
    assert "Typed out by ``python3 -m samref.trimmc``" in text
    assert "tt, 2 samples" in text
    assert "tt_sample_10" in text


def test_run_without_samples_fails_and_is_recorded(tmp_path):
    (tmp_path / "limits.toml").write_text(LIMITS)
    (tmp_path / "trim").mkdir()
    output = tmp_path / "trim_mc.rst"
    with pytest.raises(SystemExit, match="no sample folders"):
        main([str(tmp_path / "trim"), "--limits", str(tmp_path / "limits.toml"), "-o", str(output)])
    assert "could not be read" in output.read_text()


def test_two_runs_of_one_corner_fail(tmp_path):
    (tmp_path / "limits.toml").write_text(LIMITS)
    write_sample(tmp_path / "first" / "tt_sample_1")
    write_sample(tmp_path / "second" / "tt_sample_1")
    with pytest.raises(SystemExit, match="tt samples in both"):
        main([str(tmp_path / "first"), str(tmp_path / "second"), "--limits", str(tmp_path / "limits.toml")])
