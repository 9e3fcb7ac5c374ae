"""Bench figures from the curves that the decks write with wrdata.

Each subcommand reads its file from the run folder ($SIGNOFF_DIR, or --dir) and
prints its figures as name = number, which is what the sign-off reads.
"""

import argparse
import cmath
import math
import os
import pathlib
import sys

from samref.measure import box_tc_ppm, interpolate, read_columns


# TEMPERATURE COEFFICIENT

def tc_figures(temps, vref, minimum_v=1.0):
    if min(vref) < minimum_v:
        raise ValueError(f"VREF falls to {min(vref):.3f} V in the sweep: the core is not running")
    return {"tc_ppm": box_tc_ppm(temps, vref), "vref_27c_v": interpolate(temps, vref, 27.0)}


# START-UP

def settle_time(times, values, ramp_end, band=0.01, tail=0.1, minimum_v=1.0):
    """Time from the end of the ramp until the curve stays within band of its final value.

    The final value is the mean over the last tail share of the run. A curve that
    never starts, or leaves the band in the last sample, counts the whole window.
    """
    if times[-1] <= ramp_end:
        raise ValueError("the run ends before the ramp does")
    last = [v for t, v in zip(times, values) if t >= times[-1] * (1 - tail)]
    final = sum(last) / len(last)
    window = times[-1] - ramp_end
    if final < minimum_v:
        return window, final
    outside = [t for t, v in zip(times, values) if abs(v - final) > band * final]
    if not outside:
        return 0.0, final
    return min(max(outside[-1] - ramp_end, 0.0), window), final


def peak_after(times, values, start):
    """Largest value at or after start; the curve must run past start."""
    if times[-1] <= start:
        raise ValueError("the run ends before the ramp does")
    return max(v for t, v in zip(times, values) if t >= start)


def minimum_after(times, values, start):
    """Smallest value at or after start; the curve must run past start."""
    if times[-1] <= start:
        raise ValueError("the run ends before the step does")
    return min(v for t, v in zip(times, values) if t >= start)


# START-UP RELEASE AND HOLD

def release_ratio(times, out, inject, n0, start, threshold=1e-9):
    """N0's current at OUT's level over its current where the injector turns on.

    OUT is held at its level until start and then lowered. The injector has turned
    on where the current that the leaf drives into OUT first exceeds threshold. An
    injector already on at OUT's level gives 1, the ratio's upper bound there.
    Returns the ratio and OUT where the injector turned on.
    """
    if times[-1] <= start:
        raise ValueError("the run ends before OUT is lowered")
    at_level = max(k for k, t in enumerate(times) if t <= start)
    if n0[at_level] <= 0:
        raise ValueError("the replica of N0 carries no current at OUT's level")
    if inject[at_level] > threshold:
        return 1.0, out[at_level]
    for k in range(at_level + 1, len(times)):
        if inject[k] > threshold:
            return n0[at_level] / n0[k], out[k]
    raise ValueError("the injector never turned on: the sweep ends before the chain wins")


# SUPPLY RIPPLE

def tone_amplitude(times, values, frequency):
    """Amplitude of one tone in a sampled curve over whole periods, mean removed."""
    span = times[-1] - times[0]
    periods = round(span * frequency)
    if periods < 1 or abs(span * frequency - periods) > 0.01:
        raise ValueError("the curve does not hold a whole number of the tone's periods")
    mean = sum(values) / len(values)
    sines = [(v - mean) * math.sin(2 * math.pi * frequency * t) for t, v in zip(times, values)]
    cosines = [(v - mean) * math.cos(2 * math.pi * frequency * t) for t, v in zip(times, values)]
    in_phase = sum((times[k] - times[k - 1]) * (sines[k] + sines[k - 1]) / 2 for k in range(1, len(times)))
    quadrature = sum((times[k] - times[k - 1]) * (cosines[k] + cosines[k - 1]) / 2 for k in range(1, len(times)))
    return 2 * math.hypot(in_phase, quadrature) / span


def ripple_rejection_db(times, vdd, vref, start, stop, frequency=1e3, minimum_v=1.0):
    """Supply rejection at one tone from the supply's and VREF's curves between start and stop."""
    window = [k for k, t in enumerate(times) if start <= t <= stop]
    if len(window) < 2 or times[-1] < stop:
        raise ValueError("the run ends before the window does")
    t = [times[k] for k in window]
    level = sum(vref[k] for k in window) / len(window)
    if level < minimum_v:
        raise ValueError(f"VREF sits at {level:.3f} V: the core is not running")
    supply = tone_amplitude(t, [vdd[k] for k in window], frequency)
    output = tone_amplitude(t, [vref[k] for k in window], frequency)
    if supply <= 0 or output <= 0:
        raise ValueError("no tone on the supply or on VREF")
    return 20 * math.log10(supply / output), level


# SUPPLY DIPS

def supply_dips(times, vdd, vref, settled=0.98, band=0.01, tail=10e-6, minimum_v=1.0):
    """Peak and return time of VREF after each dip of the supply.

    A dip starts where VDD falls below settled times its final value and ends
    where it is back above it. The peak is the highest VREF from the start of
    the dip to the start of the next one (or the end of the run), and the return
    time runs from the end of the dip until VREF stays within band of its final
    value: to where the curve crosses into the band after its last sample
    outside it, interpolated between that sample and the next, so that the
    figure does not move with the simulator's step. A window that ends outside
    the band counts whole, and so does every window of a run whose VREF ends
    under minimum_v: the core is off at its end, and its final value is no level
    to return to.
    """
    if len(times) != len(vdd) or len(times) != len(vref):
        raise ValueError("the supply and VREF curves differ in length")
    stop = times[-1]
    last = [index for index, t in enumerate(times) if t >= stop - tail]
    if len(last) < 2 or times[0] > stop - tail:
        raise ValueError("the run is shorter than the tail that gives the final values")
    vdd_final = sum(vdd[index] for index in last) / len(last)
    final = sum(vref[index] for index in last) / len(last)
    running = final >= minimum_v
    level = settled * vdd_final

    up = [v >= level for v in vdd]
    if True not in up:
        raise ValueError("the supply never reaches its final value")
    first_up = up.index(True)
    edges = []
    for index in range(first_up + 1, len(times)):
        if up[index] != up[index - 1]:
            edges.append(index)
    if not edges:
        raise ValueError("the supply has no dip")
    if len(edges) % 2:
        raise ValueError("the run ends inside a dip")

    dips = []
    for number in range(0, len(edges), 2):
        fall, rise = edges[number], edges[number + 1]
        end = edges[number + 2] if number + 2 < len(edges) else len(times)
        back = times[rise]
        window = times[end - 1] - back
        limit = band * final
        outside = [index for index in range(rise, end) if abs(vref[index] - final) > limit]
        if not running:
            settle = window
        elif not outside:
            settle = 0.0
        elif outside[-1] == end - 1:
            settle = window
        else:
            index = outside[-1]
            above = abs(vref[index] - final) - limit
            below = limit - abs(vref[index + 1] - final)
            crossing = times[index] + (times[index + 1] - times[index]) * above / (above + below)
            settle = crossing - back
        dips.append({"vdd_min_v": min(vdd[fall:rise]),
                     "peak_v": max(vref[fall:end]),
                     "return_us": settle * 1e6})
    return dips, final


def supply_figures(times, vdd, vref, settled=0.98):
    dips, final = supply_dips(times, vdd, vref, settled=settled)
    figures = {}
    highest = max(dips, key=lambda dip: dip["peak_v"])
    slowest = max(dips, key=lambda dip: dip["return_us"])
    figures["dips"] = len(dips)
    figures["lowest_dip_v"] = min(dip["vdd_min_v"] for dip in dips)
    figures["peak_v"] = highest["peak_v"]
    figures["peak_dip_v"] = highest["vdd_min_v"]
    figures["return_us"] = slowest["return_us"]
    figures["return_dip_v"] = slowest["vdd_min_v"]
    figures["vref_final_v"] = final
    return figures


# LOOP GAIN

def tian_loop_gain(v_return, v_forward, i_through):
    """Loop gain from a voltage run and a current run at one break point.

    The voltage run gives v_return and v_forward on the two sides of the probe
    source; the current run injects 1 A into the forward side, and i_through is
    the probe source's current, from the return side to the forward side.
    """
    t_voltage = -v_return / v_forward
    i_return = -i_through
    i_forward = 1.0 - i_return
    # (Tv Ti - 1) / (Tv + Ti + 2) with Ti = i_return / i_forward, cleared of i_forward
    return (t_voltage * i_return - i_forward) / ((t_voltage + 2.0) * i_forward + i_return)


def loop_figures(freqs, gain):
    """DC gain, unity-gain frequency and phase margin of a loop gain curve."""
    magnitudes = [abs(value) for value in gain]
    phases = unwrap([math.degrees(cmath.phase(value)) for value in gain])
    if magnitudes[0] <= 1.0:
        raise ValueError("loop gain is below 1 at the lowest frequency")
    for index in range(1, len(freqs)):
        if magnitudes[index] <= 1.0:
            share = math.log(magnitudes[index - 1]) / (math.log(magnitudes[index - 1]) - math.log(magnitudes[index]))
            log_f = math.log(freqs[index - 1]) + share * (math.log(freqs[index]) - math.log(freqs[index - 1]))
            phase = phases[index - 1] + share * (phases[index] - phases[index - 1])
            return {"dc_gain_db": 20 * math.log10(magnitudes[0]),
                    "crossover_khz": math.exp(log_f) / 1e3,
                    "pm_deg": 180.0 + phase - 360.0 * round(phases[0] / 360.0)}
    raise ValueError("loop gain never falls to 1 in the sweep")


def unwrap(degrees):
    result = [degrees[0]]
    for value in degrees[1:]:
        step = value - result[-1]
        result.append(result[-1] + step - 360.0 * round(step / 360.0))
    return result


# TRIM

def trim_figures(times, vref, start, dwell, codes=32, mid_code=16):
    """Span and steps from a stair of codes, each sampled at the end of its dwell."""
    levels = [interpolate(times, vref, start + dwell * (code + 1) - dwell * 0.05) for code in range(codes)]
    middle = levels[mid_code]
    steps = [(high - low) / middle * 100 for low, high in zip(levels, levels[1:])]
    return {"span_pct": (levels[-1] - levels[0]) / middle * 100,
            "step_max_pct": max(steps), "step_min_pct": min(steps),
            "vref_code0_v": levels[0], "vref_code31_v": levels[-1]}, levels


# SELF-TRIM

def rising_edges(times, values, level):
    """Times at which the curve crosses level going up, interpolated."""
    edges = []
    for (t0, v0), (t1, v1) in zip(zip(times, values), zip(times[1:], values[1:])):
        if v0 < level <= v1:
            edges.append(t0 + (level - v0) * (t1 - t0) / (v1 - v0))
    return edges


def code_at(bits, index, level):
    """Trim code from the five pin curves, MSB first, at one sample."""
    code = 0
    for curve in bits:
        code = 2 * code + (1 if curve[index] > level else 0)
    return code


def selftrim_figures(times, vref, done, latch, bits, target_v=1.2, tail=20e-6, band_v=0.3e-3,
                     settle_periods=4, final_decisions=32, merge=1e-6):
    """Code found, VREF's error from target and the settling of each code change.

    VREF is read at the comparator's latch instants, which is what the decisions
    see, so the settle time is rounded up to a latch instant. After a code change
    the sequencer discards settle_periods decisions, and the margin is the time
    to the first counted latch less the settle time.
    """
    level = 0.5 * max(latch)
    if level <= 0:
        raise ValueError("the comparator's latch never rose")
    finished = rising_edges(times, done, level)
    if not finished:
        raise ValueError("DONE never rose")
    done_time = finished[0]
    if times[-1] - done_time < 2 * tail:
        raise ValueError("the run ends too soon after DONE to read VREF")
    settled = [v for t, v in zip(times, vref) if t >= times[-1] - tail]
    vref_trimmed = sum(settled) / len(settled)
    code = code_at(bits, len(times) - 1, level)

    # Changes count from the first latch, once the search runs. Bits that move
    # on one clock edge give one change, however the samples fall.
    latches = rising_edges(times, latch, level)
    changes = []
    for i, moment in enumerate(times[1:]):
        if latches[0] < moment < done_time and code_at(bits, i, level) != code_at(bits, i + 1, level):
            if changes and moment - changes[-1] < merge:
                continue
            changes.append(moment)
    if len(changes) < 1:
        raise ValueError("the trim code never changed before DONE")
    settle_max, margin_min = 0.0, math.inf
    for start, end in zip(changes, changes[1:] + [done_time]):
        instants = [t for t in latches if start < t < end]
        if len(instants) < settle_periods + final_decisions:
            raise ValueError(f"too few latches after the code change at {start * 1e6:.1f} us")
        samples = [interpolate(times, vref, t) for t in instants]
        final = sum(samples[-final_decisions:]) / final_decisions
        outside = [i for i, v in enumerate(samples) if abs(v - final) > band_v]
        first_inside = outside[-1] + 1 if outside else 0
        settle = instants[first_inside] - start if first_inside < len(instants) else end - start
        settle_max = max(settle_max, settle)
        margin_min = min(margin_min, instants[settle_periods] - start - settle)

    return {"code": code, "vref_trimmed_v": vref_trimmed,
            "error_pct": (vref_trimmed / target_v - 1) * 100, "done_us": done_time * 1e6,
            "code_changes": len(changes), "settle_us": settle_max * 1e6,
            "settle_margin_us": margin_min * 1e6}


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("figure", choices=["tc", "startup", "supply", "step", "loop", "trim", "selftrim", "release", "ripple"])
    parser.add_argument("--dir", default=os.environ.get("SIGNOFF_DIR", "."))
    parser.add_argument("--ramp-end", type=float, default=10e-6)
    parser.add_argument("--start", type=float, default=60e-6)
    parser.add_argument("--dwell", type=float, default=10e-6)
    parser.add_argument("--stop", type=float, default=4e-3)
    parser.add_argument("--file", help="the curve to read, where it is not the bench's own name")
    parser.add_argument("--settled", type=float, default=0.98,
                        help="share of the final supply above which a dip has ended")
    args = parser.parse_args(argv)
    folder = pathlib.Path(args.dir)

    if args.figure == "tc":
        temps, (vref,) = read_columns(folder / "tc.txt", 1)
        figures = tc_figures(temps, vref)
    elif args.figure == "startup":
        times, (vref,) = read_columns(folder / (args.file or "startup.txt"), 1)
        settle, final = settle_time(times, vref, args.ramp_end)
        figures = {"settle_us": settle * 1e6, "vref_final_v": final,
                   "vref_peak_v": peak_after(times, vref, args.ramp_end)}
    elif args.figure == "supply":
        times, (vdd, vref) = read_columns(folder / "supply.txt", 2)
        figures = supply_figures(times, vdd, vref, args.settled)
    elif args.figure == "step":
        times, (_, vref) = read_columns(folder / "supply_step.txt", 2)
        _, final = settle_time(times, vref, args.start)
        figures = {"vref_min_v": minimum_after(times, vref, args.start), "vref_final_v": final}
    elif args.figure == "loop":
        freqs, (v_return, v_forward, i_through) = read_columns(folder / "loop.txt", 3, True)
        gain = [tian_loop_gain(*point) for point in zip(v_return, v_forward, i_through)]
        figures = loop_figures(freqs, gain)
    elif args.figure == "release":
        # Currents into the leaves' OUT sources are negative where the leaf drives OUT
        times, (out, i_rel, i_hold, n0) = read_columns(folder / "release.txt", 4)
        rel, rel_v = release_ratio(times, out, [-i for i in i_rel], n0, args.start)
        hold, hold_v = release_ratio(times, out, [-i for i in i_hold], n0, args.start)
        figures = {"release_ratio": rel, "release_out_v": rel_v, "hold_ratio": hold, "hold_out_v": hold_v}
    elif args.figure == "ripple":
        times, (vdd, vref) = read_columns(folder / "psrr_ramp.txt", 2)
        rejection, level = ripple_rejection_db(times, vdd, vref, args.start, args.stop)
        figures = {"psrr_1k_db": rejection, "vref_v": level}
    elif args.figure == "selftrim":
        times, (vref, done, latch, *bits) = read_columns(folder / "selftrim.txt", 8)
        figures = selftrim_figures(times, vref, done, latch, bits)
    else:
        times, (vref,) = read_columns(folder / "trim.txt", 1)
        figures, _ = trim_figures(times, vref, args.start, args.dwell)

    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
