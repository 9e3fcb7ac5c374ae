"""Reads the log of flow/slack.tcl and fails unless the routed design was timed against its clock."""

import argparse
import math
import pathlib
import re
import sys

SDC = pathlib.Path(__file__).resolve().parent.parent / "flow" / "samref_seq.sdc"

SECTIONS = ["clocks", "slack", "unconstrained endpoints", "area", "end"]
CHECKS = ["setup", "hold"]

# The slow corner is timed in two views, at 100 C and at -40 C, and its figures
# are the worse of the two
SLOW_VIEWS = ["slow_hot", "slow_cold"]
VIEWS = SLOW_VIEWS + ["fast"]
LOG_FIGURES = [f"{timing_check}_slack_{view}_ns" for view in VIEWS for timing_check in CHECKS]

# The comparator enters through u_cmp_sync. Its first flop samples cmp under a
# false path, so STA leaves that flop's data pin unconstrained on purpose
SYNCHRONISER_FIRST_FLOP = re.compile(r"^u_cmp_sync\.meta(\$[^/]*)?/D$")

NUMBER = r"-?[0-9]+(?:\.[0-9]+)?(?:[eE][-+]?[0-9]+)?"
PERIOD_LINE = re.compile(rf"^set period ({NUMBER})$")
CLOCK_LINE = re.compile(rf"^clock (\S+) period ({NUMBER})$")
SLACK_LINE = re.compile(rf"^([a-z_]+) = ({NUMBER})$")
COUNT_LINE = re.compile(r"^Warning: There (?:is|are) ([0-9]+) unconstrained endpoints?\.$")
ENDPOINT_LINE = re.compile(r"^  (\S+)$")
AREA_LINE = re.compile(r"^Design area ([0-9]+(?:\.[0-9]+)?) um\^2 [0-9]+(?:\.[0-9]+)?% utilization\.$")


class SlackError(ValueError):
    pass


def number(text, source):
    value = float(text)
    if not math.isfinite(value):
        raise SlackError(f"{source}: not a finite number: {text}")
    return value


def stated_period(text, source):
    """The clock period that the constraints state, in ns."""
    found = [PERIOD_LINE.match(line.strip()) for line in text.splitlines()]
    found = [match for match in found if match]
    if len(found) != 1:
        raise SlackError(f"{source}: {len(found)} lines of the form 'set period N', not one")
    period = number(found[0][1], source)
    if period <= 0:
        raise SlackError(f"{source}: period {period} is not positive")
    return period


def split_sections(text, source):
    """The lines of each marked section; lines before the first mark and after the last are the tool's own."""
    sections, current = {}, None
    for line_number, line in enumerate(text.splitlines(), 1):
        if line.startswith("== "):
            name = line[3:].strip()
            if name not in SECTIONS:
                raise SlackError(f"{source}:{line_number}: unknown section: {line}")
            if name in sections:
                raise SlackError(f"{source}:{line_number}: section '{name}' twice")
            expected = SECTIONS[len(sections)]
            if name != expected:
                raise SlackError(f"{source}:{line_number}: section '{name}' where '{expected}' was due")
            sections[name] = []
            current = None if name == "end" else name
        elif current is not None and line.strip():
            sections[current].append((line_number, line.rstrip()))
    missing = [name for name in SECTIONS if name not in sections]
    if missing:
        raise SlackError(f"{source}: no section '{missing[0]}'")
    return sections


def parse_log(text, source):
    """Clocks as (name, period), worst slacks by figure, unconstrained endpoints and cell area."""
    sections = split_sections(text, source)

    clocks = []
    for line_number, line in sections["clocks"]:
        match = CLOCK_LINE.match(line)
        if not match:
            raise SlackError(f"{source}:{line_number}: unreadable clock line: {line}")
        clocks.append((match[1], number(match[2], f"{source}:{line_number}")))

    slack = {}
    for line_number, line in sections["slack"]:
        match = SLACK_LINE.match(line)
        if not match or match[1] not in LOG_FIGURES:
            raise SlackError(f"{source}:{line_number}: unreadable slack line: {line}")
        if match[1] in slack:
            raise SlackError(f"{source}:{line_number}: {match[1]} twice")
        slack[match[1]] = (match[2], number(match[2], f"{source}:{line_number}"))
    for figure in LOG_FIGURES:
        if figure not in slack:
            raise SlackError(f"{source}: no {figure}")

    endpoints, count = [], 0
    lines = sections["unconstrained endpoints"]
    if lines:
        line_number, line = lines[0]
        match = COUNT_LINE.match(line)
        if not match:
            raise SlackError(f"{source}:{line_number}: unreadable endpoint count: {line}")
        count = int(match[1])
        for line_number, line in lines[1:]:
            match = ENDPOINT_LINE.match(line)
            if not match:
                raise SlackError(f"{source}:{line_number}: unreadable endpoint line: {line}")
            endpoints.append(match[1])
    if count != len(endpoints):
        raise SlackError(f"{source}: {count} unconstrained endpoints counted, {len(endpoints)} listed")

    areas = [AREA_LINE.match(line) for _, line in sections["area"]]
    if len(areas) != 1 or not areas[0]:
        raise SlackError(f"{source}: the area section holds no single design area line")
    area = areas[0][1]

    return {"clocks": clocks, "slack": slack, "endpoints": endpoints, "area": area}


def check(report, period, source):
    """The figure lines to print; fails unless the design was timed against one clock of the stated period."""
    clocks = report["clocks"]
    if len(clocks) != 1:
        names = ", ".join(name for name, _ in clocks) or "none"
        raise SlackError(f"{source}: {len(clocks)} clocks ({names}), not one")
    name, clock_period = clocks[0]
    if not math.isclose(clock_period, period, rel_tol=1e-6):
        raise SlackError(f"{source}: clock {name} has a period of {clock_period} ns, not the stated {period} ns")

    # A slack of a period or more means that a check had no required time
    for figure in LOG_FIGURES:
        text, value = report["slack"][figure]
        if value >= period:
            raise SlackError(f"{source}: {figure} = {text} is not below the period of {period} ns")

    extra = [pin for pin in report["endpoints"] if not SYNCHRONISER_FIRST_FLOP.match(pin)]
    if extra:
        raise SlackError(f"{source}: unconstrained endpoints besides the synchroniser's first flop: {', '.join(extra)}")
    if len(report["endpoints"]) != 1:
        raise SlackError(f"{source}: {len(report['endpoints'])} unconstrained endpoints, "
                         "where the synchroniser's first flop alone was due")

    slack = report["slack"]
    lines = []
    for timing_check in CHECKS:
        worst = min((slack[f"{timing_check}_slack_{view}_ns"] for view in SLOW_VIEWS), key=lambda figure: figure[1])
        lines.append(f"{timing_check}_slack_slow_ns = {worst[0]}")
    for figure in [f"{timing_check}_slack_{view}_ns" for view in ["fast"] + SLOW_VIEWS for timing_check in CHECKS]:
        lines.append(f"{figure} = {slack[figure][0]}")
    lines.append(f"clock_period_ns = {clock_period:.4f}")
    lines.append(f"area_um2 = {report['area']}")
    return lines


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("log", type=pathlib.Path)
    parser.add_argument("--sdc", type=pathlib.Path, default=SDC)
    args = parser.parse_args(argv)
    try:
        period = stated_period(args.sdc.read_text(), args.sdc)
        lines = check(parse_log(args.log.read_text(), args.log), period, args.log)
    except (OSError, SlackError) as error:
        print(f"slack: error: {error}", file=sys.stderr)
        return 1
    print("\n".join(lines))
    return 0


if __name__ == "__main__":
    sys.exit(main())
