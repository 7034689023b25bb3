#!/usr/bin/env python3
import argparse
import math
import re
import sys
from pathlib import Path

SECTIONS = ("SETUP PATHS", "HOLD PATHS", "END OF PATHS")
LIBERTY = "LIBERTY "
SLACK = re.compile(r"^\s*(\S+)\s+slack \((MET|VIOLATED)\)\s*$")
VIOLATIONS = re.compile(r"Number of violations = (\d+)\.")


class ReportError(Exception):
    pass


def read(path):
    path = Path(path)
    if not path.is_file():
        raise ReportError(f"{path}: no such report")
    return path.read_text(errors="replace")


def sections(text):
    """The lines between the slack script's markers, by marker."""
    lines = text.splitlines()
    found = {}
    for title in SECTIONS:
        places = [index for index, line in enumerate(lines) if line.strip() == title]
        if len(places) != 1:
            raise ReportError(f"the marker {title!r} appears {len(places)} times, not once")
        found[title] = places[0]
    if not found["SETUP PATHS"] < found["HOLD PATHS"] < found["END OF PATHS"]:
        raise ReportError("the path sections are out of order")
    return {
        "setup": lines[found["SETUP PATHS"] + 1:found["HOLD PATHS"]],
        "hold": lines[found["HOLD PATHS"] + 1:found["END OF PATHS"]],
    }


def worst_slack(lines, what):
    """Least slack over the reported paths, each of which must end in a readable slack line."""
    starts = sum(1 for line in lines if line.strip().startswith("Startpoint:"))
    slacks = []
    for line in lines:
        if "slack (" not in line:
            continue
        match = SLACK.match(line)
        if not match:
            raise ReportError(f"{what}: unreadable slack line {line.strip()!r}")
        try:
            value = float(match[1])
        except ValueError:
            raise ReportError(f"{what}: slack {match[1]!r} is not a number") from None
        if not math.isfinite(value):
            raise ReportError(f"{what}: slack {match[1]!r} is not finite")
        # The verdict and the sign must agree, so a lost minus sign cannot pass as a margin.
        if (match[2] == "MET") != (value >= 0):
            raise ReportError(f"{what}: slack {value} is marked {match[2]}")
        slacks.append(value)
    if not slacks:
        raise ReportError(f"{what}: no path was reported")
    if starts != len(slacks):
        raise ReportError(f"{what}: {starts} paths but {len(slacks)} slack lines")
    return min(slacks)


def liberty(text):
    """The file name of the one Liberty file that the slack script timed with."""
    paths = [line[len(LIBERTY):].strip() for line in text.splitlines() if line.startswith(LIBERTY)]
    if len(paths) != 1:
        raise ReportError(f"the report names {len(paths)} Liberty files, not one")
    name = Path(paths[0]).name
    if not name.endswith(".lib"):
        raise ReportError(f"{paths[0]!r} is not a Liberty file")
    return name


def corner_slacks(text, corner):
    try:
        found = sections(text)
    except ReportError as error:
        raise ReportError(f"{corner} corner: {error}") from None
    return worst_slack(found["setup"], f"{corner} setup"), worst_slack(found["hold"], f"{corner} hold")


def route_violations(log_text, report_text):
    """Violations left by the detailed router, from its report, checked against its log.

    The log gives a count after every iteration and the last one stands. The report lists
    each remaining violation with its box, so an empty report only counts when the log agrees.
    """
    counts = VIOLATIONS.findall(log_text)
    if not counts:
        raise ReportError("the router's log gives no violation count")
    entries = sum(1 for line in report_text.splitlines() if line.startswith("violation type:"))
    boxes = sum(1 for line in report_text.splitlines() if line.strip().startswith("bbox ="))
    if entries != boxes:
        raise ReportError(f"the router's report has {entries} violations but {boxes} boxes")
    if entries != int(counts[-1]):
        raise ReportError(f"the router's report lists {entries} violations, its log ends with {counts[-1]}")
    return entries


def slow_slacks(texts):
    """Least setup and least hold slack over the slow libraries, each with its library."""
    if not texts:
        raise ReportError("slow corner: no report")
    timed = []
    for text in texts:
        try:
            library = liberty(text)
        except ReportError as error:
            raise ReportError(f"slow corner: {error}") from None
        if library in (entry[0] for entry in timed):
            raise ReportError(f"slow corner: {library} is timed twice")
        timed.append((library, *corner_slacks(text, f"slow corner {library}")))
    setup = min(timed, key=lambda entry: entry[1])
    hold = min(timed, key=lambda entry: entry[2])
    return (setup[1], setup[0]), (hold[2], hold[0]), timed


def figures(slow_texts, fast_text, route_log_text, route_report_text):
    """The flow's figures, and notes that name the library behind each slow slack."""
    (setup_slow, setup_library), (hold_slow, hold_library), timed = slow_slacks(slow_texts)
    setup_fast, hold_fast = corner_slacks(fast_text, "fast")
    found = {
        "route_violations": route_violations(route_log_text, route_report_text),
        "setup_slack_slow_ns": setup_slow,
        "hold_slack_slow_ns": hold_slow,
        "setup_slack_fast_ns": setup_fast,
        "hold_slack_fast_ns": hold_fast,
    }
    notes = [f"note: {library} gives setup slack {setup:.4f} ns and hold slack {hold:.4f} ns"
             for library, setup, hold in timed]
    notes.append(f"note: setup_slack_slow_ns comes from {setup_library}")
    notes.append(f"note: hold_slack_slow_ns comes from {hold_library}")
    return found, notes


def main(argv=None):
    parser = argparse.ArgumentParser(description="Figures of the sequencer's flow run")
    parser.add_argument("--slow", required=True, action="append",
                        help="slack log at the slow corner, once for each slow library")
    parser.add_argument("--fast", required=True, help="slack log at the fast corner")
    parser.add_argument("--route-log", required=True, help="the detailed router's log")
    parser.add_argument("--route-report", required=True, help="the detailed router's violation report")
    args = parser.parse_args(argv)
    try:
        found, notes = figures([read(path) for path in args.slow], read(args.fast),
                               read(args.route_log), read(args.route_report))
    except ReportError as error:
        print(f"flow_figures: {error}", file=sys.stderr)
        return 1
    for name, value in found.items():
        print(f"{name} = {value}" if isinstance(value, int) else f"{name} = {value:.4f}")
    for note in notes:
        print(note)
    return 0


if __name__ == "__main__":
    sys.exit(main())
