"""Trimmed TC of mismatch samples on transistors against the error model."""

import argparse
import math
import pathlib
import re
import sys
import textwrap
import tomllib

import numpy

from samref import model
from samref.crossings import table
from samref.measure import box_tc_ppm, read_columns

PRINTED = ("code", "vref_trim_v", "vref_m40_v", "vref_125_v")
POSTED = ("tc_ppm",)
TC_LIMIT = 35.0
AGREEMENT = 1e-5          # printed (six digits by the post script) against the sweep, relative


class TrimTcError(Exception):
    pass


# ONE SAMPLE

def printed_values(text, names, source):
    """Values printed as name = number; each name once, each a finite number."""
    values = {}
    for line in text.splitlines():
        match = re.match(r"^\s*([a-z_0-9]+)\s*=\s*(\S+)\s*$", line)
        if not match or match[1] not in names:
            continue
        if match[1] in values:
            raise TrimTcError(f"{source}: {match[1]} printed twice")
        try:
            value = float(match[2])
        except ValueError:
            raise TrimTcError(f"{source}: unreadable line: {line.strip()}") from None
        if not math.isfinite(value):
            raise TrimTcError(f"{source}: {match[1]} is not a number")
        values[match[1]] = value
    missing = [name for name in names if name not in values]
    if missing:
        raise TrimTcError(f"{source}: {', '.join(missing)} not printed")
    return values


def deck_threshold(deck, source):
    found = re.findall(r"^\.param\s+vtrim\s*=\s*(\S+)\s*$", deck, re.MULTILINE | re.IGNORECASE)
    if len(found) != 1:
        raise TrimTcError(f"{source}: {len(found)} vtrim lines")
    try:
        return float(found[0])
    except ValueError:
        raise TrimTcError(f"{source}: unreadable vtrim: {found[0]}") from None


def sweep_figures(temps, vref):
    """Box TC and the ends of a sweep from -40 to 125 C."""
    if min(temps) != -40 or max(temps) != 125 or any(b <= a for a, b in zip(temps, temps[1:])):
        raise TrimTcError("the sweep does not rise from -40 to 125 C")
    if min(vref) < 1.0:
        raise TrimTcError(f"VREF falls to {min(vref):.3f} V in the sweep: the core is not running")
    return {"tc_ppm": box_tc_ppm(temps, vref), "vref_m40_v": vref[0], "vref_125_v": vref[-1]}


def read_sample(folder):
    """Code, VREF at 27 C after trim, box TC and VREF at -40 and 125 C of one sample."""
    folder = pathlib.Path(folder)
    try:
        printed = printed_values((folder / "run.log").read_text(), PRINTED, folder / "run.log")
        posted = printed_values((folder / "post.log").read_text(), POSTED, folder / "post.log")
        threshold = deck_threshold((folder / "run.sp").read_text(), folder / "run.sp")
        temps, (vref,) = read_columns(folder / "tc.txt", 1)
    except (OSError, ValueError) as error:
        raise TrimTcError(f"{folder}: {error}") from None
    swept = sweep_figures(temps, vref)

    # The printed figures and the sweep must be of the same run
    checks = {"tc_ppm": posted["tc_ppm"], "vref_m40_v": printed["vref_m40_v"], "vref_125_v": printed["vref_125_v"]}
    for name, value in checks.items():
        if abs(swept[name] - value) > AGREEMENT * abs(value) + 1e-9:
            raise TrimTcError(f"{folder}: {name} reads {swept[name]:.7g} from the sweep, {value:.7g} as printed")
    code = printed["code"]
    if code != int(code) or not 0 <= code < model.CODES:
        raise TrimTcError(f"{folder}: code {code:g} is not a trim code")
    return {"code": int(code), "vref_v": printed["vref_trim_v"], "threshold_v": threshold, **swept}


def sample_number(folder):
    match = re.search(r"_sample_(\d+)$", pathlib.Path(folder).name)
    if not match:
        raise TrimTcError(f"{folder}: not a sample folder")
    return int(match[1])


def read_run(path, expected):
    """Every sample of a bench folder, and the failed ones with their reasons; a sample not run is failed too."""
    path = pathlib.Path(path)
    if not path.is_dir():
        raise TrimTcError(f"{path}: no such folder")
    folders = {sample_number(child): child for child in path.iterdir()
               if child.is_dir() and re.search(r"_sample_\d+$", child.name)}
    if not folders:
        raise TrimTcError(f"{path}: no sample folders")
    samples, failed = {}, {}
    for number in sorted(set(folders) | set(range(1, expected + 1))):
        if number not in folders:
            failed[number] = "no sample folder"
            continue
        try:
            samples[number] = read_sample(folders[number])
        except TrimTcError as error:
            failed[number] = str(error)
    thresholds = {sample["threshold_v"] for sample in samples.values()}
    if len(thresholds) > 1:
        raise TrimTcError(f"{path}: the samples ran with {len(thresholds)} thresholds")
    return samples, failed


# FIGURES

def population(trimmed_v, cold_v, hot_v, tc_ppm):
    """The figures that the transistors and the model share, from arrays over parts."""
    trimmed_v, cold_v, hot_v = (numpy.asarray(values, float) for values in (trimmed_v, cold_v, hot_v))
    if len(trimmed_v) < 2:
        raise TrimTcError("fewer than two parts")
    spread = model.percentile_figures(tc_ppm, TC_LIMIT)
    return {
        "tc_median_ppm": spread["median"], "tc_p99_ppm": spread["p99"], "tc_p99_87_ppm": spread["p99_87"],
        "tc_above_pct": spread["above_pct"],
        "trimmed_3sigma_pct": model.trimmed_three_sigma_pct(trimmed_v - model.TARGET_V),
        "cold_mean_mv": 1e3 * (cold_v.mean() - model.TARGET_V),
        "cold_3sigma_pct": 300 * cold_v.std(ddof=1) / model.TARGET_V,
        "hot_mean_mv": 1e3 * (hot_v.mean() - model.TARGET_V),
        "hot_3sigma_pct": 300 * hot_v.std(ddof=1) / model.TARGET_V,
    }


def transistor_figures(samples):
    values = list(samples.values())
    figures = population([s["vref_v"] for s in values], [s["vref_m40_v"] for s in values],
                         [s["vref_125_v"] for s in values], [s["tc_ppm"] for s in values])
    codes = [s["code"] for s in values]
    figures.update(code_min=min(codes), code_max=max(codes),
                   codes_at_ends=sum(code in (0, model.CODES - 1) for code in codes))
    return figures


def model_figures(coefficients, threshold, ideal):
    parts = {}
    model.evaluate(coefficients, parts=parts, ideal=ideal, threshold=threshold)
    return population(parts["trimmed_v"], parts["cold_v"], parts["hot_v"], parts["tc_ppm"])


def row_limit(limits_text, row):
    rows = {spec["name"]: spec for spec in tomllib.loads(limits_text).get("spec", [])}
    if row not in rows or "max" not in rows[row]:
        raise TrimTcError(f"row {row} with a max is not in the limits")
    return rows[row]["max"]


def row_misses(figures, spread_limit, tc_limit):
    """The rows that the transistors miss, and whether any of them gates: trimmed_tc is a stretch row."""
    misses, gating = [], False
    if figures["trimmed_3sigma_pct"] > spread_limit:
        misses.append(f"trimmed_3sigma missed: {figures['trimmed_3sigma_pct']:.4f}% against at most "
                      f"{spread_limit:g}%")
        gating = True
    if figures["tc_p99_87_ppm"] > tc_limit:
        misses.append(f"trimmed_tc missed: {figures['tc_p99_87_ppm']:.1f} ppm/C at the 99.87th percentile "
                      f"against at most {tc_limit:g} ppm/C (a stretch row, which gates nothing)")
    return misses, gating


# DOCUMENT

FIGURE_ROWS = [
    ("tc_median_ppm", "box TC after trim, median (ppm/C)", "{:.1f}"),
    ("tc_p99_ppm", "box TC after trim, 99th percentile (ppm/C)", "{:.1f}"),
    ("tc_p99_87_ppm", "box TC after trim, 99.87th percentile (ppm/C)", "{:.1f}"),
    ("tc_above_pct", "parts above 35 ppm/C (%)", "{:.1f}"),
    ("trimmed_3sigma_pct", "3 sigma after trim at 27 C, RMS from 1.200 V (%)", "{:.4f}"),
    ("cold_mean_mv", "mean error at -40 C after trim (mV)", "{:.2f}"),
    ("cold_3sigma_pct", "3 sigma at -40 C after trim (%)", "{:.3f}"),
    ("hot_mean_mv", "mean error at 125 C after trim (mV)", "{:.2f}"),
    ("hot_3sigma_pct", "3 sigma at 125 C after trim (%)", "{:.3f}"),
]


def top_ranks(count, percentile):
    """The two values, counted from the largest, between which numpy reads a percentile of count values."""
    below = math.floor(percentile / 100 * (count - 1))
    ranks = [count - below, count - below - 1]
    names = {1: "largest", 2: "second largest", 3: "third largest"}
    if ranks[1] == 0:
        return names[1] + " alone"

    def ordinal(rank):
        suffix = "th" if rank % 100 in (11, 12, 13) else {1: "st", 2: "nd", 3: "rd"}.get(rank % 10, "th")
        return names.get(rank, f"{rank}{suffix} largest")
    return " and ".join(ordinal(rank) for rank in ranks)


def document(transistors, models, count, failed, misses, command, threshold):
    about = ("Typed out by ``python3 -m samref.trimtc`` from the sample folders of the trim_tc bench "
             "(benches/trim_tc.sp) and from the model bench's coefficients of the same corner. Each sample is "
             "one mismatch draw at tt, with signoff's fixed seed for its number, every leaf extracted. It is "
             f"trimmed at 27 C by the sequencer's rule against a threshold of {threshold:.6g} V with an ideal "
             "decision (VREF against the threshold, no comparator and no noise), then swept from -40 to 125 C "
             "in 5 C steps at the code found. The model's columns are its 10,000 parts at the same corner, "
             "trimmed once with the same ideal decision and once as the model bench trims them (comparator "
             "offset, VTRIM's error and the decision noise).")
    out = ["Trimmed TC on transistors against the model", "============================================", "",
           textwrap.fill(about, 76), "", textwrap.fill(f"Run: {command}", 76), ""]
    lines = [[label, fmt.format(transistors[key]), fmt.format(models["ideal"][key]), fmt.format(models["bench"][key])]
             for key, label, fmt in FIGURE_ROWS]
    out += table(["figure", f"transistors, {count} parts", "model, ideal decision", "model, as the bench trims"],
                 lines)
    ends = transistors["codes_at_ends"]
    summary = (f"The transistors' codes run from {transistors['code_min']} to {transistors['code_max']}, and "
               f"{'no part' if ends == 0 else f'{ends} parts'} ended at code 0 or 31. With {count} parts the "
               f"99.87th percentile lies between the {top_ranks(count, 99.87)} of the transistors' TCs.")
    out += [textwrap.fill(summary, 76), ""]
    out += ["Misses and failed runs", "----------------------", ""]
    if not misses and not failed:
        out += ["None.", ""]
    items = misses + [f"sample {number} failed: {reason}" for number, reason in sorted(failed.items())]
    out += [textwrap.fill(item, 76, initial_indent="- ", subsequent_indent="  ") for item in items]
    return "\n".join(out).rstrip() + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("run", type=pathlib.Path, help="the trim_tc bench folder (spec/trim_tc)")
    parser.add_argument("--model", type=pathlib.Path, required=True,
                        help="the model bench's run folder at the same corner, with model_coefficients.json")
    parser.add_argument("--samples", type=int, required=True, help="samples that the run was asked for")
    parser.add_argument("--limits", type=pathlib.Path, default=pathlib.Path("signoff/samref.limits.toml"))
    parser.add_argument("--command", default="``make trim-tc``", help="the run, as the document names it")
    parser.add_argument("-o", "--output", type=pathlib.Path)
    args = parser.parse_args(argv)

    # A run that can't be read is recorded as such, and fails
    try:
        limits = args.limits.read_text()
        spread_limit = row_limit(limits, "trimmed_3sigma")
        tc_limit = row_limit(limits, "trimmed_tc")
        samples, failed = read_run(args.run, args.samples)
        if len(samples) < 2:
            raise TrimTcError(f"{len(samples)} samples could be read")
        threshold = next(iter(samples.values()))["threshold_v"]
        coefficients = model.load_coefficients(args.model / "model_coefficients.json")
        model.check_trim_inputs(coefficients)
        transistors = transistor_figures(samples)
        models = {"ideal": model_figures(coefficients, threshold, True),
                  "bench": model_figures(coefficients, model.THRESHOLD_V, False)}
    except (OSError, TrimTcError, model.ModelError, tomllib.TOMLDecodeError) as error:
        if args.output:
            args.output.write_text(f"Trimmed TC on transistors against the model\n{'=' * 44}\n\n"
                                   f"The run could not be read: {error}\n")
        raise SystemExit(f"trimtc: {error}")

    misses, gating = row_misses(transistors, spread_limit, tc_limit)
    text = document(transistors, models, len(samples), failed, misses, args.command, threshold)
    print(text.rstrip())
    if args.output:
        args.output.write_text(text)
    return 1 if failed or gating else 0


if __name__ == "__main__":
    sys.exit(main())
