import cmath
import math
import pathlib
import subprocess
import sys

import pytest

from samref import dips, figures, loopcut
from samref.measure import box_tc_ppm, interpolate, read_columns

ROOT = pathlib.Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"


# BOX TC

def test_box_tc_of_a_straight_line():
    temps = list(range(-40, 126, 5))
    vref = [1.2 * (1 + 50e-6 * (t - 27)) for t in temps]
    assert box_tc_ppm(temps, vref) == pytest.approx(50.0, rel=1e-3)


def test_box_tc_of_a_parabola_uses_the_27c_value():
    temps = list(range(-40, 126))
    vref = [1.2 - 2e-6 * (t - 42.5) ** 2 for t in temps]
    spread = max(vref) - min(vref)
    assert spread == pytest.approx(2e-6 * 82.5 ** 2, rel=1e-3)
    assert box_tc_ppm(temps, vref) == pytest.approx(spread / (interpolate(temps, vref, 27) * 165) * 1e6)


@pytest.mark.parametrize("temps, vref", [
    ([27], [1.2]),
    ([0, 27, 50], [1.2, 1.2]),
    ([0, 27, 50], [1.2, float("nan"), 1.2]),
    ([30, 40, 50], [1.2, 1.2, 1.2]),
])
def test_box_tc_refuses_bad_input(temps, vref):
    with pytest.raises(ValueError):
        box_tc_ppm(temps, vref)


def test_tc_figures_refuse_a_core_that_is_off():
    with pytest.raises(ValueError):
        figures.tc_figures([-40, 27, 125], [1.2, 0.01, 1.2])


# START-UP

def rising(tau, ramp_end=10e-6, stop=150e-6, final=1.2):
    times = [k * 0.1e-6 for k in range(int(stop / 0.1e-6) + 1)]
    values = [final * (1 - math.exp(-(t - ramp_end) / tau)) if t > ramp_end else 0.0 for t in times]
    return times, values


def test_settle_time_of_an_exponential():
    times, values = rising(5e-6)
    settle, final = figures.settle_time(times, values, 10e-6)
    assert settle == pytest.approx(5e-6 * math.log(100), rel=0.01)
    assert final == pytest.approx(1.2, rel=1e-4)


def test_settle_time_doubles_with_the_time_constant():
    short, _ = figures.settle_time(*rising(4e-6), 10e-6)
    long, _ = figures.settle_time(*rising(8e-6), 10e-6)
    assert long / short == pytest.approx(2.0, rel=0.02)


def test_settle_time_from_above():
    times = [k * 0.1e-6 for k in range(1501)]
    values = [1.2 * (1 + 0.5 * math.exp(-(t - 10e-6) / 5e-6)) if t > 10e-6 else 1.8 for t in times]
    settle, _ = figures.settle_time(times, values, 10e-6)
    assert settle == pytest.approx(5e-6 * math.log(50), rel=0.01)


def test_a_core_that_never_starts_counts_the_whole_window():
    times = [k * 1e-6 for k in range(151)]
    settle, _ = figures.settle_time(times, [0.0] * len(times), 10e-6)
    assert settle == pytest.approx(140e-6)


def test_settle_time_refuses_a_run_shorter_than_the_ramp():
    with pytest.raises(ValueError):
        figures.settle_time([0, 5e-6], [0, 1.2], 10e-6)


def overshoot(height, at, ramp_end=10e-6, stop=150e-6):
    times = [k * 0.1e-6 for k in range(int(stop / 0.1e-6) + 1)]
    values = [1.2 + height * math.exp(-((t - at) / 2e-6) ** 2) if t > ramp_end else 1.8 * t / ramp_end
              for t in times]
    return times, values


@pytest.mark.parametrize("height", [0.1, 0.4])
def test_peak_after_the_ramp_of_a_known_overshoot(height):
    times, values = overshoot(height, 22e-6)
    assert figures.peak_after(times, values, 10e-6) == pytest.approx(1.2 + height, abs=1e-6)


def test_peak_leaves_out_the_ramp():
    times, values = overshoot(0.1, 22e-6)
    values[50] = 1.75
    assert figures.peak_after(times, values, 10e-6) == pytest.approx(1.3, abs=1e-6)


def test_peak_refuses_a_run_that_ends_before_the_ramp():
    times, values = overshoot(0.1, 22e-6, stop=8e-6)
    with pytest.raises(ValueError):
        figures.peak_after(times, values, 10e-6)


# START-UP RELEASE AND HOLD

def lowered_out(trip_v, level=0.55, start=50e-6, stop=450e-6, bottom=0.1, slope_v=0.026):
    """OUT held and then lowered; a subthreshold replica of N0 and an injector that turns on below trip_v."""
    times = [k * 1e-6 for k in range(int(stop / 1e-6) + 1)]
    out = [level if t <= start else level - (level - bottom) * (t - start) / (stop - start) for t in times]
    n0 = [1e-6 * math.exp((v - level) / slope_v) for v in out]
    inject = [1e-7 if v < trip_v else 1e-12 for v in out]
    return times, out, inject, n0


@pytest.mark.parametrize("drop_v", [0.02, 0.05, 0.1])
def test_release_ratio_of_a_known_trip(drop_v):
    times, out, inject, n0 = lowered_out(0.55 - drop_v)
    ratio, trip = figures.release_ratio(times, out, inject, n0, 50e-6)
    # OUT moves 1.1 mV a sample, 4% of the ratio at this slope
    assert ratio == pytest.approx(math.exp(drop_v / 0.026), rel=0.05)
    assert trip == pytest.approx(0.55 - drop_v, abs=2e-3)


def test_release_ratio_of_an_injector_on_at_the_level_is_one():
    times, out, inject, n0 = lowered_out(0.6)
    ratio, trip = figures.release_ratio(times, out, inject, n0, 50e-6)
    assert ratio == 1.0
    assert trip == pytest.approx(0.55)


def test_release_ratio_refuses_an_injector_that_never_turns_on():
    times, out, inject, n0 = lowered_out(0.05)
    with pytest.raises(ValueError):
        figures.release_ratio(times, out, inject, n0, 50e-6)


def test_release_ratio_refuses_a_run_that_ends_before_out_is_lowered():
    times, out, inject, n0 = lowered_out(0.5, stop=40e-6)
    with pytest.raises(ValueError):
        figures.release_ratio(times, out, inject, n0, 50e-6)


# SUPPLY RIPPLE

def rippled(gain, stop=4e-3, step=1e-6, level=1.2, supply=1.98):
    times = [k * step for k in range(int(round(stop / step)) + 1)]
    vdd = [supply + 2e-3 * math.sin(2 * math.pi * 1e3 * t) for t in times]
    vref = [level + gain * 2e-3 * math.sin(2 * math.pi * 1e3 * t + 0.7) for t in times]
    return times, vdd, vref


@pytest.mark.parametrize("rejection_db", [3.0, 45.0, 60.0])
def test_ripple_rejection_of_a_known_gain(rejection_db):
    times, vdd, vref = rippled(10 ** (-rejection_db / 20))
    found, level = figures.ripple_rejection_db(times, vdd, vref, 2e-3, 4e-3)
    assert found == pytest.approx(rejection_db, abs=0.01)
    assert level == pytest.approx(1.2, abs=1e-6)


def test_ripple_rejection_refuses_a_core_that_is_off():
    times, vdd, vref = rippled(0.01, level=0.05)
    with pytest.raises(ValueError):
        figures.ripple_rejection_db(times, vdd, vref, 2e-3, 4e-3)


def test_ripple_rejection_refuses_a_run_shorter_than_its_window():
    times, vdd, vref = rippled(0.01, stop=3e-3)
    with pytest.raises(ValueError):
        figures.ripple_rejection_db(times, vdd, vref, 2e-3, 4e-3)


def test_tone_amplitude_refuses_a_part_period():
    times, vdd, _ = rippled(0.01, stop=1.5e-3)
    with pytest.raises(ValueError):
        figures.tone_amplitude(times, vdd, 1e3)


# REPLICAS IN THE BENCHES

def devices(path, names):
    """Model, W and L of each named instance line of a netlist."""
    found = {}
    for line in path.read_text().splitlines():
        fields = line.split()
        if fields and fields[0] in names:
            sizes = dict(field.split("=") for field in fields if "=" in field)
            model = next(field for field in fields if field.startswith("sky130_fd_pr__"))
            found[fields[0]] = (model, sizes["w"], sizes["l"])
    return found


def test_op_bench_replicas_match_the_start_up():
    leaf = devices(ROOT / "spice" / "samref_startup.spice", [f"xpu{k}" for k in range(1, 9)] + ["xns"])
    bench = devices(ROOT / "benches" / "op.sp", [f"xrc{k}" for k in range(1, 9)] + ["xrsc"])
    assert [bench[f"xrc{k}"] for k in range(1, 9)] == [leaf[f"xpu{k}"] for k in range(1, 9)]
    assert bench["xrsc"] == leaf["xns"]


def test_release_bench_replica_matches_n0():
    leaf = devices(ROOT / "spice" / "samref_ota_load.spice", ["xn0"])
    bench = devices(ROOT / "benches" / "startup_release.sp", ["xn0"])
    assert bench["xn0"] == leaf["xn0"]


# SUPPLY DIPS

def dipped_supply(dips, vdd=1.8, stop=260e-6, step=20e-9, edge=1e-6, hold=10e-6):
    """VDD with dips (start, depth) and a VREF that answers each with a bump and an exponential return."""
    times = [k * step for k in range(int(round(stop / step)) + 1)]
    supply, vref = [], []
    for t in times:
        level, value = min(t / 10e-6, 1.0) * vdd, 1.2
        for start, depth, height, tau in dips:
            fall, rise = start + edge, start + edge + hold
            back = rise + edge
            if start <= t < fall:
                level = vdd - (vdd - depth) * (t - start) / edge
            elif fall <= t < rise:
                level = depth
            elif rise <= t < back:
                level = depth + (vdd - depth) * (t - rise) / edge
            if start <= t < back:
                value = min(value, 1.2 * level / (0.98 * vdd))
            elif t >= back:
                value += height * math.exp(-(t - back) / tau)
        supply.append(level)
        vref.append(value)
    return times, supply, vref


def test_supply_dips_peak_and_return_of_known_bumps():
    times, vdd, vref = dipped_supply([(100e-6, 0.9, 0.3, 2e-6), (180e-6, 0.0, 0.1, 4e-6)])
    dips, final = figures.supply_dips(times, vdd, vref)
    assert final == pytest.approx(1.2, rel=1e-4)
    assert [dip["vdd_min_v"] for dip in dips] == pytest.approx([0.9, 0.0], abs=1e-6)
    assert [dip["peak_v"] for dip in dips] == pytest.approx([1.5, 1.3], abs=2e-3)
    # the supply is back at 98% a fiftieth of an edge before the end of the rise
    for dip, height, tau, depth in zip(dips, [0.3, 0.1], [2e-6, 4e-6], [0.9, 0.0]):
        late = 1e-6 * 0.02 * 1.8 / (1.8 - depth)
        expected = (tau * math.log(height / 0.012) + late) * 1e6
        assert dip["return_us"] == pytest.approx(expected, abs=0.05)


@pytest.mark.parametrize("step", [20e-9, 200e-9, 1e-6])
def test_supply_dip_return_does_not_move_with_the_step(step):
    # The return crosses into the band between samples; it is read where it crosses, to well under a step
    times, vdd, vref = dipped_supply([(100e-6, 0.0, 0.1, 4e-6)], stop=180e-6, step=step)
    dips, _ = figures.supply_dips(times, vdd, vref)
    late = 1e-6 * 0.02
    expected = (4e-6 * math.log(0.1 / 0.012) + late) * 1e6
    assert dips[0]["return_us"] == pytest.approx(expected, abs=0.05 + step * 1e6 / 20)


@pytest.mark.parametrize("order", [1, -1])
def test_supply_figures_take_the_worst_dip_in_either_order(order):
    bumps = [(0.3, 2e-6), (0.1, 6e-6)][::order]
    times, vdd, vref = dipped_supply([(100e-6, 0.9) + bumps[0], (180e-6, 0.0) + bumps[1]])
    result = figures.supply_figures(times, vdd, vref)
    assert result["peak_v"] == pytest.approx(1.5, abs=2e-3)
    assert result["return_us"] == pytest.approx(6 * math.log(0.1 / 0.012) + 0.02, abs=0.05)
    assert result["dips"] == 2
    assert result["lowest_dip_v"] == pytest.approx(0.0, abs=1e-6)
    assert result["peak_dip_v"] == pytest.approx(0.9 if order == 1 else 0.0, abs=1e-6)
    assert result["return_dip_v"] == pytest.approx(0.0 if order == 1 else 0.9, abs=1e-6)


def test_a_shallow_dip_counts_only_above_its_settled_share():
    # 20 mV under a 1.62 V supply: 98.8% of it
    times, vdd, vref = dipped_supply([(100e-6, 1.6, 0.15, 2e-6), (180e-6, 0.0, 0.05, 2e-6)], vdd=1.62)
    assert figures.supply_figures(times, vdd, vref, settled=0.98)["dips"] == 1
    result = figures.supply_figures(times, vdd, vref, settled=0.995)
    assert result["dips"] == 2
    assert result["peak_dip_v"] == pytest.approx(1.6, abs=1e-6)
    assert result["peak_v"] == pytest.approx(1.35, abs=2e-3)


def test_supply_dip_that_never_returns_counts_its_window():
    times, vdd, vref = dipped_supply([(100e-6, 0.9, 0.0, 1e-6), (180e-6, 0.0, 0.0, 1e-6)])
    vref = [1.5 if 112e-6 <= t < 180e-6 else v for t, v in zip(times, vref)]
    dips, _ = figures.supply_dips(times, vdd, vref)
    assert dips[0]["return_us"] == pytest.approx(180 - 112, abs=0.1)
    assert dips[1]["return_us"] < 0.1


def test_supply_dips_of_a_core_that_is_off_count_every_window():
    times, vdd, vref = dipped_supply([(100e-6, 0.9, 0.0, 1e-6), (180e-6, 0.0, 0.0, 1e-6)])
    off = [value if t < 150e-6 else 0.05 for t, value in zip(times, vref)]
    dips, final = figures.supply_dips(times, vdd, off)
    assert final == pytest.approx(0.05)
    back = [100e-6 + 2e-6 + 10e-6, 180e-6 + 2e-6 + 10e-6]
    windows = [180e-6 - back[0], 260e-6 - back[1]]
    assert [dip["return_us"] for dip in dips] == pytest.approx([w * 1e6 for w in windows], abs=0.1)
    result = figures.supply_figures(times, vdd, off)
    assert result["vref_final_v"] == pytest.approx(0.05)
    assert result["return_us"] == pytest.approx(max(windows) * 1e6, abs=0.1)


def test_supply_dips_refuse_a_supply_without_a_dip():
    times, vdd, vref = dipped_supply([])
    with pytest.raises(ValueError):
        figures.supply_dips(times, vdd, vref)


def test_supply_dips_refuse_a_run_that_ends_in_a_dip():
    times, vdd, vref = dipped_supply([(100e-6, 0.9, 0.0, 1e-6)], stop=105e-6)
    with pytest.raises(ValueError):
        figures.supply_dips(times, vdd, vref)


def test_supply_dips_refuse_curves_of_unequal_length():
    times, vdd, vref = dipped_supply([(100e-6, 0.9, 0.0, 1e-6)])
    with pytest.raises(ValueError):
        figures.supply_dips(times, vdd, vref[:-1])


# LOOP GAIN

def probe_values(forward_admittance, return_admittance, transadmittance):
    """Probe readings of a loop whose return side is a Norton source -K v_forward."""
    yf, yr, k = forward_admittance, return_admittance, transadmittance
    v_forward = -yr / (k + yf + yr)
    v_return = v_forward + 1.0
    v_node = 1.0 / (k + yr + yf)
    i_through = -(k + yr) * v_node
    return v_return, v_forward, i_through


@pytest.mark.parametrize("yf, yr", [(1e-3, 1e-6), (1e-6, 1e-3), (1e-4, 1e-4)])
def test_tian_loop_gain_is_exact_on_both_loadings(yf, yr):
    k = 0.05
    expected = k / (yf + yr)
    assert figures.tian_loop_gain(*probe_values(yf, yr, k)) == pytest.approx(expected, rel=1e-9)


def test_tian_loop_gain_sign_follows_the_feedback():
    assert figures.tian_loop_gain(*probe_values(1e-3, 1e-6, 0.05)).real > 0
    assert figures.tian_loop_gain(*probe_values(1e-3, 1e-6, -0.05)).real < 0


def integrator_with_pole(freqs, unity, pole):
    return [unity / (1j * f * (1 + 1j * f / pole)) for f in freqs]


def test_loop_figures_of_an_integrator_with_one_pole():
    freqs = [10 ** (k / 100) for k in range(100, 800)]
    result = figures.loop_figures(freqs, integrator_with_pole(freqs, 1e5, 1e5))
    ratio = math.sqrt((math.sqrt(5) - 1) / 2)
    assert result["crossover_khz"] == pytest.approx(100 * ratio, rel=1e-3)
    assert result["pm_deg"] == pytest.approx(90 - math.degrees(math.atan(ratio)), abs=0.1)
    assert result["dc_gain_db"] == pytest.approx(20 * math.log10(1e5 / 10), abs=0.01)


def test_loop_figures_see_a_lower_margin_for_a_nearer_pole():
    freqs = [10 ** (k / 100) for k in range(100, 800)]
    near = figures.loop_figures(freqs, integrator_with_pole(freqs, 1e5, 5e4))
    far = figures.loop_figures(freqs, integrator_with_pole(freqs, 1e5, 2e5))
    assert near["pm_deg"] < far["pm_deg"] - 10


def test_loop_figures_refuse_a_curve_without_crossover():
    freqs = [10.0, 100.0, 1000.0]
    with pytest.raises(ValueError):
        figures.loop_figures(freqs, [100.0, 50.0, 20.0])
    with pytest.raises(ValueError):
        figures.loop_figures(freqs, [0.5, 0.2, 0.1])


# TRIM

def stair(levels, start=60e-6, dwell=10e-6):
    times, values = [0.0], [levels[0]]
    for code, level in enumerate(levels):
        begin = start + dwell * code if code else 0.0
        times += [begin + 1e-9, start + dwell * (code + 1)]
        values += [level, level]
    return times, values


@pytest.mark.parametrize("order", [1, -1])
def test_trim_figures_pick_the_extreme_steps_in_either_order(order):
    steps = [0.003 if k == 7 else 0.0032 for k in range(31)]
    steps[20] = 0.0035
    steps = steps[::order]
    levels = [1.15]
    for step in steps:
        levels.append(levels[-1] + step)
    result, sampled = figures.trim_figures(*stair(levels), 60e-6, 10e-6)
    assert sampled == pytest.approx(levels)
    assert result["step_max_pct"] == pytest.approx(0.0035 / levels[16] * 100)
    assert result["step_min_pct"] == pytest.approx(0.003 / levels[16] * 100)
    assert result["span_pct"] == pytest.approx(sum(steps) / levels[16] * 100)


def test_trim_figures_show_a_falling_code():
    levels = [1.15 + 0.003 * k for k in range(32)]
    levels[9], levels[10] = levels[10], levels[9]
    result, _ = figures.trim_figures(*stair(levels), 60e-6, 10e-6)
    assert result["step_min_pct"] < 0


# FILES

def test_read_columns_of_a_written_case():
    freqs, (first, second) = read_columns(CASES / "wrdata_complex.txt", 2, True)
    assert freqs == [10.0, 100.0]
    assert first[1] == complex(0.5, -0.25)
    assert second[0] == complex(3.0, 0.0)


@pytest.mark.parametrize("name", ["wrdata_short_row.txt", "wrdata_text.txt", "wrdata_nan.txt"])
def test_read_columns_refuses_garbled_files(name):
    with pytest.raises(ValueError):
        read_columns(CASES / name, 1)


def test_read_columns_refuses_an_empty_file(tmp_path):
    empty = tmp_path / "empty.txt"
    empty.write_text("")
    with pytest.raises(ValueError):
        read_columns(empty, 1)


def test_command_fails_without_its_file(tmp_path):
    result = subprocess.run([sys.executable, "-m", "samref.figures", "tc", "--dir", str(tmp_path)],
                            cwd=ROOT, capture_output=True, text=True)
    assert result.returncode != 0
    assert "tc_ppm" not in result.stdout


# GENERATED NETLISTS

def test_loop_copy_matches_the_top_cell():
    committed = (ROOT / "benches" / "samref_loop.spice").read_text()
    assert committed == loopcut.cut(loopcut.TOP.read_text())


def test_loop_cut_refuses_a_top_cell_without_the_ota():
    with pytest.raises(ValueError):
        loopcut.cut(".subckt samref vdd vss vref\n.ends samref\n")


def test_resistor_leaf_matches_its_generator():
    generated = subprocess.run([sys.executable, str(ROOT / "spice" / "samref_res.py")],
                               capture_output=True, text=True, check=True).stdout
    assert generated == (ROOT / "spice" / "samref_res.spice").read_text()


def test_dip_sequence_matches_its_generator():
    assert (ROOT / "benches" / "supply_dips.spice").read_text() == dips.sequence(dips.levels_v())


def test_dip_levels_step_by_100_mv_from_1_9_v_to_0_v():
    levels = dips.levels_v()
    assert levels[0] == pytest.approx(1.9) and levels[-1] == 0.0
    steps = [high - low for high, low in zip(levels, levels[1:])]
    assert steps == pytest.approx([0.1] * 19)


def test_dip_sequence_holds_every_level_for_hold():
    text = dips.sequence([1.2, 0.0])
    assert "{min(1.2, vdd)}" in text and "{min(0, vdd)}" in text
    assert text.count(" {vdd}") == 1 + 2 * 2
    assert ".csparam stop={100u+2*period}" in text


def test_minimum_after_the_step():
    times = [0.0, 1.0, 2.0, 3.0, 4.0]
    values = [0.5, 1.2, 1.16, 1.19, 1.2]
    assert figures.minimum_after(times, values, 1.5) == 1.16


def test_minimum_after_a_run_that_ends_before_the_step_fails():
    with pytest.raises(ValueError):
        figures.minimum_after([0.0, 1.0], [1.2, 1.2], 2.0)


# SELF-TRIM

PERIOD = 4e-6


def selftrim_run(codes, change_times, done_time, tau, end, step=2e-6 / 40, level_of=None):
    """VREF following each code with one time constant, a latch pulse every period."""
    level_of = level_of or (lambda code: 1.15 + 0.003 * code)
    times = [i * step for i in range(int(end / step) + 1)]
    vref, done, latch, bits = [], [], [], [[] for _ in range(5)]
    value = level_of(codes[0])
    for t in times:
        index = sum(1 for c in change_times if c <= t)
        target = level_of(codes[index])
        value += (target - value) * (1 - math.exp(-step / tau))
        vref.append(value)
        done.append(1.8 if t >= done_time else 0.0)
        latch.append(1.8 if (t % PERIOD) >= 0.8 * PERIOD and (t % PERIOD) < 0.9 * PERIOD else 0.0)
        for k in range(5):
            bits[k].append(1.8 if codes[index] >> (4 - k) & 1 else 0.0)
    return times, vref, done, latch, bits


def test_selftrim_reads_the_code_and_error_after_done():
    times, vref, done, latch, bits = selftrim_run([16, 24, 20, 22], [200e-6, 400e-6, 600e-6], 800e-6, 0.5e-6, 900e-6,
                                                  level_of=lambda code: 1.2012 if code == 22 else 1.1 + 0.001 * code)
    figures_ = figures.selftrim_figures(times, vref, done, latch, bits)
    assert figures_["code"] == 22
    assert figures_["error_pct"] == pytest.approx(0.1, abs=1e-4)
    assert figures_["code_changes"] == 3
    assert figures_["done_us"] == pytest.approx(800, abs=0.1)


def test_selftrim_error_below_target_is_negative():
    times, vref, done, latch, bits = selftrim_run([16, 8], [200e-6], 400e-6, 0.5e-6, 500e-6,
                                                  level_of=lambda code: 1.2 - 0.0024 if code == 8 else 1.2)
    assert figures.selftrim_figures(times, vref, done, latch, bits)["error_pct"] == pytest.approx(-0.2, abs=1e-4)


@pytest.mark.parametrize("tau", [0.5e-6, 1e-6])
def test_selftrim_settle_time_of_a_known_step(tau):
    # 48 mV settling to 0.3 mV takes tau ln(160), read at the next latch instant
    times, vref, done, latch, bits = selftrim_run([16, 0], [201e-6], 500e-6, tau, 600e-6)
    figures_ = figures.selftrim_figures(times, vref, done, latch, bits)
    exact = tau * math.log(0.048 / 0.3e-3)
    assert exact <= figures_["settle_us"] * 1e-6 <= exact + PERIOD
    first_counted = 200e-6 + 0.8 * PERIOD + 4 * PERIOD - 201e-6
    assert figures_["settle_margin_us"] * 1e-6 == pytest.approx(first_counted - figures_["settle_us"] * 1e-6, abs=0.1e-6)


def test_selftrim_settle_takes_the_slowest_change_in_either_order():
    slow_first = selftrim_run([16, 0, 1], [201e-6, 401e-6], 600e-6, 1e-6, 700e-6)
    slow_last = selftrim_run([1, 0, 16], [201e-6, 401e-6], 600e-6, 1e-6, 700e-6)
    one = figures.selftrim_figures(*slow_first)["settle_us"]
    other = figures.selftrim_figures(*slow_last)["settle_us"]
    assert one == pytest.approx(other, abs=PERIOD * 1e6)
    assert one > 4


def test_selftrim_refuses_a_run_without_done():
    times, vref, done, latch, bits = selftrim_run([16, 8], [200e-6], 1.0, 0.5e-6, 500e-6)
    with pytest.raises(ValueError, match="DONE"):
        figures.selftrim_figures(times, vref, done, latch, bits)


def test_selftrim_refuses_a_run_without_a_code_change():
    times, vref, done, latch, bits = selftrim_run([16], [], 400e-6, 0.5e-6, 500e-6)
    with pytest.raises(ValueError, match="never changed"):
        figures.selftrim_figures(times, vref, done, latch, bits)
