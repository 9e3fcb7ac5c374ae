"""The datasheet's plots, drawn from the curves that the benches wrote in a run folder."""

import argparse
import cmath
import math
import pathlib
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

from samref.figures import tian_loop_gain, unwrap  # noqa: E402
from samref.measure import read_columns  # noqa: E402

CORNERS = ("tt", "slow_cold", "fast_hot")
CODES = (0, 16, 31)


def curve(folder, bench, case, name, vectors=1, complex_values=False):
    path = folder / "spec" / bench / case / name
    if not path.exists():
        raise FileNotFoundError(f"{path}: the run has no such curve")
    return read_columns(path, vectors, complex_values)


def figure(width=5.0, height=3.2):
    fig, axis = plt.subplots(figsize=(width, height), dpi=100)
    axis.grid(True, linewidth=0.4)
    return fig, axis


def save(fig, path):
    fig.tight_layout()
    fig.savefig(path)
    plt.close(fig)
    print(f"wrote {path}")


def plot_tc(corners, out):
    fig, axis = figure()
    for corner in CORNERS:
        temps, (vref,) = curve(corners, "tc", corner, "tc.txt")
        axis.plot(temps, [v * 1e3 for v in vref], label=corner)
    axis.set_xlabel("temperature (C)")
    axis.set_ylabel("VREF (mV)")
    axis.set_title("VREF against temperature, mid code")
    axis.legend()
    save(fig, out / "plot_tc.png")


def plot_trim(corners, out, start=60e-6, dwell=20e-6):
    from samref.figures import trim_figures
    fig, axis = figure()
    for corner in CORNERS:
        times, (vref,) = curve(corners, "trim", f"{corner}_temp_27", "trim.txt")
        _, levels = trim_figures(times, vref, start, dwell)
        axis.plot(range(len(levels)), levels, marker=".", label=corner)
    axis.set_xlabel("trim code")
    axis.set_ylabel("VREF (V)")
    axis.set_title("VREF against trim code, 27 C")
    axis.legend()
    save(fig, out / "plot_trim.png")


def plot_psrr(codes, out):
    fig, axis = figure()
    for code in CODES:
        freqs, (gain,) = curve(codes, "psrr", f"tt_code_{code:.1f}", "psrr.txt")
        axis.semilogx(freqs, [-value for value in gain], label=f"code {code}")
    axis.set_xlabel("frequency (Hz)")
    axis.set_ylabel("PSRR (dB)")
    axis.set_title("PSRR at tt, 2 pF load")
    axis.legend()
    save(fig, out / "plot_psrr.png")


def plot_loop(corners, out):
    fig, (gain_axis, phase_axis) = plt.subplots(2, 1, figsize=(5.0, 4.4), dpi=100, sharex=True)
    for corner in CORNERS:
        freqs, columns = curve(corners, "loop", corner, "loop.txt", 3, True)
        gain = [tian_loop_gain(*point) for point in zip(*columns)]
        gain_axis.semilogx(freqs, [20 * math.log10(abs(value)) for value in gain], label=corner)
        phase_axis.semilogx(freqs, unwrap([math.degrees(cmath.phase(value)) for value in gain]), label=corner)
    gain_axis.set_ylabel("loop gain (dB)")
    phase_axis.set_ylabel("phase (degrees)")
    phase_axis.set_xlabel("frequency (Hz)")
    gain_axis.set_title("Loop gain, mid code")
    for axis in (gain_axis, phase_axis):
        axis.grid(True, linewidth=0.4)
    gain_axis.legend()
    save(fig, out / "plot_loop.png")


def plot_startup(corners, out):
    fig, (start_axis, dip_axis, enable_axis) = plt.subplots(1, 3, figsize=(11.0, 3.2), dpi=100)
    for corner in CORNERS:
        times, (vref,) = curve(corners, "startup", corner, "startup.txt")
        start_axis.plot([t * 1e6 for t in times], vref, label=corner)
        times, (_, vref) = curve(corners, "supply", f"{corner}_edge_1u_hold_10u", "supply.txt", 2)
        dip_axis.plot([t * 1e3 for t in times], vref, label=corner, linewidth=0.6)
        times, (vref,) = curve(corners, "enable", corner, "enable.txt")
        enable_axis.plot([t * 1e6 for t in times], vref, label=corner)
    start_axis.set_title("Start-up, 10 us ramp")
    dip_axis.set_title("Dips from 1.9 V down to 0 V, 10 us, 1 us edges")
    enable_axis.set_title("EN low from 100 to 200 us")
    for axis in (start_axis, dip_axis, enable_axis):
        axis.set_xlabel("time (us)")
        axis.set_ylabel("VREF (V)")
        axis.grid(True, linewidth=0.4)
    dip_axis.set_xlabel("time (ms)")
    start_axis.legend()
    save(fig, out / "plot_startup.png")


def plot_histograms(model, out):
    path = model / "spec" / "model" / "tt" / "model_parts.txt"
    if not path.exists():
        raise FileNotFoundError(f"{path}: the run has no parts from the model")
    rows = [line.split() for line in path.read_text().splitlines() if line and not line.startswith("#")]
    untrimmed = [float(row[0]) * 1e3 for row in rows]
    trimmed = [float(row[1]) * 1e3 for row in rows]
    fig, (before, after) = plt.subplots(1, 2, figsize=(8.0, 3.2), dpi=100)
    before.hist(untrimmed, bins=60)
    after.hist(trimmed, bins=60)
    before.set_title(f"Untrimmed, {len(rows)} parts")
    after.set_title("After the trim search")
    for axis in (before, after):
        axis.set_xlabel("VREF at 27 C (mV)")
        axis.set_ylabel("parts")
        axis.grid(True, linewidth=0.4)
    save(fig, out / "plot_model.png")


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corners", type=pathlib.Path, required=True, help="run folder of the benches at the three corners")
    parser.add_argument("--codes", type=pathlib.Path, required=True, help="run folder of the psrr bench at codes 0, 16 and 31")
    parser.add_argument("--model", type=pathlib.Path, required=True, help="run folder of the model bench at tt")
    parser.add_argument("--out", type=pathlib.Path, default=pathlib.Path("doc"))
    args = parser.parse_args(argv)

    plot_tc(args.corners, args.out)
    plot_trim(args.corners, args.out)
    plot_psrr(args.codes, args.out)
    plot_loop(args.corners, args.out)
    plot_startup(args.corners, args.out)
    plot_histograms(args.model, args.out)
    return 0


if __name__ == "__main__":
    sys.exit(main())
