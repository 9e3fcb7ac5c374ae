"""Types doc/crossings.rst and doc/selftrim.rst out of the logs of `make crossings` and `make selftrim`."""

import argparse
import pathlib
import re
import sys
import tomllib

FIGURE_LINE = re.compile(r"^(?P<bench>[a-z_]+) (?P<corner>[a-z_]+)(?P<at>(?: [a-z_0-9]+=[^ :]+)*): (?P<figures>.+)$")
ROW_LINE = re.compile(r"^row (?P<name>[a-z_0-9]+), (?P<rest>.+)$")
MISMATCH_LINE = re.compile(r"^(?P<bench>[a-z_]+) (?P<corner>[a-z_]+)(?P<at>(?: [a-z_0-9]+=[^ :]+)*) mismatch: (?P<figures>.+)$")
SPREAD = re.compile(r"^(?P<low>[-+0-9.eE]+)\.\.(?P<high>[-+0-9.eE]+)\(sigma (?P<sigma>[-+0-9.eE]+)\)$")

# Figures shown per bench; the logs hold more
SHOWN = {
    "vref": ["vref_v", "idd_ua", "startup_ua"],
    "startup": ["settle_us", "vref_final_v", "vref_peak_v"],
    "supply": ["dips", "peak_v", "peak_dip_v", "return_us", "return_dip_v", "vref_final_v"],
    "enable": ["off_na", "off_vref_mv", "settle_us", "vref_peak_v"],
    "supply_step": ["vref_min_v", "vref_final_v"],
    "tc": ["tc_ppm", "vref_27c_v"],
    "latch": ["vref_v"],
    "psrr": ["vref_op_v", "psrr_1k_db"],
    "psrr_ramp": ["vref_v", "psrr_1k_db"],
    "loop": ["dc_gain_db", "crossover_khz", "pm_deg"],
    "trim": ["span_pct", "step_max_pct", "step_min_pct"],
    "selftrim": ["code", "error_pct", "done_us", "settle_us", "settle_margin_us"],
}

CROSSINGS_INTRO = [
    "Each bench ran once at each crossing below, without",
    "mismatch, with every leaf extracted from its layout and an estimate of",
    "the wiring between the leaves. The rows are those",
    "of signoff/samref.toml, judged at the crossings. Rows that the configuration",
    "holds at tt alone (vref_typical, supply_current, off_current) are judged",
    "here at every crossing too, so a miss of theirs is a figure, not a missed row.",
]

SELFTRIM_INTRO = [
    "The self-trim bench ran once at each corner below, trimmed at 27 C, without",
    "mismatch, with every drawn leaf extracted from its layout and an estimate of",
    "the wiring between the leaves. The rows are those of signoff/samref.toml,",
    "which CI holds at tt alone because each run is one of its longest; here",
    "they are judged at every corner.",
]


def parse_log(text, source):
    """Figure lines as (bench, corner, at, {figure: value}) and row lines as text.

    A line of mismatch samples gives (bench, corner, at + " mismatch", {figure:
    (lowest, highest, sigma)}).
    """
    results, rows = [], []
    for number, line in enumerate(text.splitlines(), 1):
        line = line.strip()
        if line.startswith("row "):
            if not ROW_LINE.match(line):
                raise ValueError(f"{source}:{number}: unreadable row line: {line}")
            rows.append(line[4:])
            continue
        head = line.split(" ", 1)[0]
        if head not in SHOWN:
            continue
        spread = MISMATCH_LINE.match(line)
        if spread:
            figures = {}
            for item in spread["figures"].split(", "):
                name, _, value = item.partition("=")
                numbers = SPREAD.match(value)
                if not numbers:
                    raise ValueError(f"{source}:{number}: unreadable mismatch figure: {item}")
                figures[name] = tuple(float(numbers[key]) for key in ("low", "high", "sigma"))
            results.append((spread["bench"], spread["corner"], (spread["at"] + " mismatch").strip(), figures))
            continue
        match = FIGURE_LINE.match(line)
        if not match:
            raise ValueError(f"{source}:{number}: unreadable figure line: {line}")
        figures = {}
        for item in match["figures"].split(", "):
            name, _, value = item.partition("=")
            figures[name] = float(value)
        results.append((match["bench"], match["corner"], match["at"].strip(), figures))
    return results, rows


def shown(value):
    """A figure, or the lowest, highest and sigma of mismatch samples."""
    if isinstance(value, tuple):
        low, high, sigma = value
        return f"{low:.5g} to {high:.5g} (sigma {sigma:.3g})"
    return f"{value:.5g}"


def table(header, lines):
    """A simple reStructuredText table."""
    widths = [max(len(str(cells[column])) for cells in [header] + lines) for column in range(len(header))]
    rule = "  ".join("=" * width for width in widths)
    def row(cells):
        return "  ".join(str(cell).ljust(width) for cell, width in zip(cells, widths)).rstrip()
    return [rule, row(header), rule] + [row(cells) for cells in lines] + [rule, ""]


def document(corners, results, rows, command, title="Crossings run", intro=CROSSINGS_INTRO, heading="Crossings"):
    out = [title, "=" * len(title), "",
           "Typed out by ``python3 -m samref.crossings`` from the logs of",
           f"``{command}``."] + intro + [""]
    sampled = sorted({(bench, corner) for bench, corner, at, _ in results if at.endswith("mismatch")})
    if sampled:
        places = sorted({corner for _, corner in sampled})
        benches = sorted({bench for bench, _ in sampled})
        out += [f"Also run on fixed-seed mismatch samples at {' and '.join(places)}: the bench"
                f"{'es' if len(benches) > 1 else ''} {' and '.join(benches)}, whose tables give the"
                " samples' lowest and highest figures and their sigma.", ""]

    out += [heading, "-" * len(heading), ""]
    out += table([heading.lower().rstrip("s"), "process", "VDD (V)", "temperature (C)", "resistors", "capacitors"],
                 [[c["name"], c["process"], f"{c['vdd']:g}", f"{c['temp']:g}", c.get("res", "nominal"), c.get("cap", "nominal")]
                  for c in corners])

    out += ["Rows", "----", ""]
    out += [f"- {row}" for row in rows] + [""]

    for bench in SHOWN:
        lines = [entry for entry in results if entry[0] == bench]
        if not lines:
            continue
        names = SHOWN[bench] or sorted({name for entry in lines for name in entry[3]})
        title = f"Bench {bench}"
        out += [title, "-" * len(title), ""]
        out += table([heading.lower().rstrip("s"), "conditions"] + names,
                     [[corner, at or "corner's own"] + [shown(figures[name]) if name in figures else "not printed"
                                                       for name in names]
                      for _, corner, at, figures in lines])
    return "\n".join(out).rstrip() + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("logs", nargs="+", type=pathlib.Path)
    parser.add_argument("--corners", type=pathlib.Path, default=pathlib.Path("benches/crossings.toml"))
    parser.add_argument("--command", default="make crossings")
    parser.add_argument("--selftrim", action="store_true", help="the self-trim record at the configuration's corners")
    parser.add_argument("-o", "--output", type=pathlib.Path, required=True)
    args = parser.parse_args(argv)

    corners = tomllib.loads(args.corners.read_text())["corner"]
    results, rows = [], []
    for log in args.logs:
        found, found_rows = parse_log(log.read_text(), log)
        if not found:
            raise SystemExit(f"{log}: no figures")
        results += found
        rows += found_rows
    if args.selftrim:
        text = document(corners, results, rows, args.command, "Self-trim run", SELFTRIM_INTRO, "Corners")
    else:
        text = document(corners, results, rows, args.command)
    args.output.write_text(text)
    return 0


if __name__ == "__main__":
    sys.exit(main())
