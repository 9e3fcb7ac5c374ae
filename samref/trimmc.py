"""Trim span and steps over the samples of a mismatch run of the trim bench."""

import argparse
import math
import pathlib
import re
import sys
import textwrap
import tomllib

from samref.crossings import table
from samref.figures import read_columns, trim_figures

CARRY_CODE = 16  # the step from code 15 to 16 turns every bit

# FIGURES AND ROWS
# figure: (row of the specification, the direction in which a sample gets worse)
FIGURES = {
    "span_pct": ("trim_span", "low"),
    "step_max_pct": ("trim_step_max", "high"),
    "step_min_pct": ("trim_step_min", "low"),
    "step_15_16_pct": (None, "high"),
}
PRINTED = ["span_pct", "step_max_pct", "step_min_pct"]
FIGURE_LINE = re.compile(r"^([a-z_0-9]+) = (\S+)$")


class TrimRunError(Exception):
    pass


# ONE SAMPLE

def printed_figures(text, source):
    """The figures that the bench's post step printed, as name = number."""
    figures = {}
    for number, line in enumerate(text.splitlines(), 1):
        if not line.strip():
            continue
        match = FIGURE_LINE.match(line.strip())
        if not match:
            raise TrimRunError(f"{source}:{number}: unreadable figure line: {line.strip()}")
        try:
            value = float(match[2])
        except ValueError:
            value = math.nan
        if not math.isfinite(value):
            raise TrimRunError(f"{source}:{number}: not a number: {match[2]}")
        figures[match[1]] = value
    missing = [name for name in PRINTED if name not in figures]
    if missing:
        raise TrimRunError(f"{source}: {', '.join(missing)} not printed")
    return figures


def stair_timing(command, source):
    """Start and dwell of the code stair, from the post command that the run used."""
    timing = []
    for option in ("--start", "--dwell"):
        match = re.search(option + r"\s+([0-9.eE+-]+)", command)
        if not match:
            raise TrimRunError(f"{source}: no {option} in the post command")
        try:
            timing.append(float(match[1]))
        except ValueError:
            raise TrimRunError(f"{source}: unreadable {option} in the post command") from None
    return tuple(timing)


def deck_temperature(deck, source):
    """The temperature that a run's deck sets."""
    found = re.findall(r"^\.temp\s+(\S+)\s*$", deck, re.MULTILINE | re.IGNORECASE)
    if len(found) != 1:
        raise TrimRunError(f"{source}: {len(found)} .temp lines")
    return float(found[0])


def read_sample(folder):
    """Printed figures of one sample, with the step from code 15 to 16 from its curve."""
    folder = pathlib.Path(folder)
    try:
        temperature = deck_temperature((folder / "run.sp").read_text(), folder / "run.sp")
        printed = printed_figures((folder / "post.log").read_text(), folder / "post.log")
        start, dwell = stair_timing((folder / "post.log.cmd").read_text(), folder / "post.log.cmd")
        times, (vref,) = read_columns(folder / "trim.txt", 1)
        figures, levels = trim_figures(times, vref, start, dwell)
    except (OSError, ValueError) as error:
        raise TrimRunError(f"{folder}: {error}") from None

    # The levels read back must give the span that the bench printed (six digits),
    # or the curve and the figures are not of the same run.
    if abs(figures["span_pct"] - printed["span_pct"]) > 1e-5 * abs(printed["span_pct"]) + 1e-9:
        raise TrimRunError(f"{folder}: the curve gives a span of {figures['span_pct']:.6g}%, "
                           f"the bench printed {printed['span_pct']:.6g}%")

    steps = [high - low for low, high in zip(levels, levels[1:])]
    middle = levels[CARRY_CODE]
    carry = steps[CARRY_CODE - 1]
    others = steps[:CARRY_CODE - 1] + steps[CARRY_CODE:]
    return {name: printed[name] for name in PRINTED} | {
        "temp": temperature,
        "step_15_16_pct": carry / middle * 100,
        "step_15_16_mv": carry * 1e3,
        "other_steps_mv": sum(others) / len(others) * 1e3,
    }


def sample_folders(path):
    """The sample folders of a bench folder (CORNER_sample_N), in sample order, or one sample folder."""
    path = pathlib.Path(path)
    if not path.is_dir():
        raise TrimRunError(f"{path}: no such folder")
    if "_sample_" in path.name:
        return [path]
    found = [child for child in path.iterdir() if child.is_dir() and re.search(r"_sample_\d+$", child.name)]
    if not found:
        raise TrimRunError(f"{path}: no sample folders")
    return sorted(found, key=lambda child: (child.name.rsplit("_sample_", 1)[0], int(child.name.rsplit("_", 1)[1])))


# SUMMARY

def row_limits(limits_text):
    """Bounds of the trim rows, from the locked limits."""
    rows = {spec["name"]: spec for spec in tomllib.loads(limits_text).get("spec", [])}
    limits = {}
    for figure, (row, _) in FIGURES.items():
        if row is None:
            continue
        if row not in rows:
            raise TrimRunError(f"row {row} is not in the limits")
        limits[row] = {key: rows[row][key] for key in ("min", "max") if key in rows[row]}
    temperatures = {rows[row].get("at", {}).get("temp") for row in limits}
    if len(temperatures) != 1 or None in temperatures:
        raise TrimRunError("the trim rows do not share one temperature")
    return limits, temperatures.pop()


def misses(value, bounds):
    return ("min" in bounds and value < bounds["min"]) or ("max" in bounds and value > bounds["max"])


def summarize(samples, limits, temperature):
    """Worst sample of each figure, and how many samples miss each row; samples maps a name to figures."""
    if not samples:
        raise TrimRunError("no samples")
    summary = {}
    for name, figures in samples.items():
        if figures["temp"] != temperature:
            raise TrimRunError(f"{name} ran at {figures['temp']:g} C, the trim rows are judged at {temperature:g} C")
    for figure, (row, worse) in FIGURES.items():
        values = {name: figures[figure] for name, figures in samples.items()}
        pick = min if worse == "low" else max
        worst = pick(values, key=values.get)
        summary[figure] = {
            "row": row, "worst": values[worst], "sample": worst,
            "mean": sum(values.values()) / len(values),
            "misses": None if row is None else sum(misses(value, limits[row]) for value in values.values()),
        }
    summary["step_15_16_mv"] = sum(figures["step_15_16_mv"] for figures in samples.values()) / len(samples)
    summary["other_steps_mv"] = sum(figures["other_steps_mv"] for figures in samples.values()) / len(samples)
    return summary


def bounds_text(bounds):
    return " and ".join(f"at least {bounds['min']:g}" if key == "min" else f"at most {bounds['max']:g}"
                        for key in bounds)


def report(groups, limits):
    """Text of the summaries, one table a run; groups maps a run's name to its summary and sample count."""
    out = []
    for run, (count, summary) in groups.items():
        title = f"{run}, {count} samples"
        out += [title, "-" * len(title), ""]
        lines = []
        for figure, (row, _) in FIGURES.items():
            entry = summary[figure]
            lines.append([figure, row or "none", bounds_text(limits[row]) if row else "",
                          f"{entry['worst']:.5g}", entry["sample"], f"{entry['mean']:.5g}",
                          "" if entry["misses"] is None else entry["misses"]])
        out += table(["figure (%)", "row", "limit", "worst", "worst sample", "mean", "samples missing"], lines)
        out += [f"The step from code 15 to 16 averages {summary['step_15_16_mv']:.4f} mV, and the other 30 steps "
                f"{summary['other_steps_mv']:.4f} mV.", ""]
    return out


def document(body, command, sources, temperature=None):
    at = f"{temperature:g} C, as the trim rows are judged" if temperature is not None else "the trim rows' temperature"
    about = ("Typed out by ``python3 -m samref.trimmc`` from the sample folders of a mismatch run of the "
             "trim bench. Each sample is one mismatch draw, with signoff's fixed seed for its number, "
             f"at {at}. The span and the largest and smallest steps are as the bench printed them, and "
             "the step from code 15 to 16 is read from the same curve. A sample that misses a row is "
             "counted here and fails the run.")
    out = ["Trim span and steps under mismatch", "==================================", "",
           textwrap.fill(about, 76), "", f"Run: ``{command}``", "", "Sample folders:", ""]
    out += [f"- {source}" for source in sources] + [""]
    return "\n".join(out + body).rstrip() + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("runs", nargs="+", type=pathlib.Path, help="bench folders (spec/trim) or sample folders")
    parser.add_argument("--limits", type=pathlib.Path, default=pathlib.Path("signoff/samref.limits.toml"))
    parser.add_argument("--command", default="make trim-mc")
    parser.add_argument("-o", "--output", type=pathlib.Path)
    args = parser.parse_args(argv)

    # A run that can't be read is recorded as such, and fails.
    try:
        limits, temperature = row_limits(args.limits.read_text())
        groups, origins = {}, {}
        for run in args.runs:
            for folder in sample_folders(run):
                group = folder.name.rsplit("_sample_", 1)[0]
                if origins.setdefault(group, folder.parent) != folder.parent:
                    raise TrimRunError(f"{group} samples in both {origins[group]} and {folder.parent}")
                groups.setdefault(group, {})[folder.name] = read_sample(folder)
        summaries = {group: (len(samples), summarize(samples, limits, temperature)) for group, samples in groups.items()}
        body = report(summaries, limits)
    except (OSError, TrimRunError, tomllib.TOMLDecodeError) as error:
        if args.output:
            args.output.write_text(document([f"The run could not be read: {error}", ""], args.command, args.runs))
        raise SystemExit(f"trimmc: {error}")

    text = "\n".join(body)
    print(text.rstrip())
    if args.output:
        args.output.write_text(document(body, args.command, args.runs, temperature))
    missed = sum(summary[figure]["misses"] or 0 for _, summary in summaries.values() for figure in FIGURES)
    return 1 if missed else 0


if __name__ == "__main__":
    sys.exit(main())
