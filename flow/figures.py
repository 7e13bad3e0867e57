"""Route violations and worst slacks of the stock flow's jindamp_cal, read from its logs."""
import argparse
import math
import re
import sys
from pathlib import Path


class FigureError(Exception):
    """A log is missing, incomplete or garbled: no figure can be read from it."""


# detailed routing prints a count after each iteration, then one closing line
_VIOLATIONS = re.compile(r"^\[INFO DRT-0199\]\s+Number of violations = (\d+)\.?\s*$")
_ROUTED = re.compile(r"^\[INFO DRT-0198\] Complete detail routing\.\s*$")
# OpenSTA's report_worst_slack, report_units and report_parasitic_annotation
_SLACK = re.compile(r"^worst slack (max|min) (\S+)\s*$")
_TIME_UNIT = re.compile(r"^\s*time (\S+)\s*$")
_UNANNOTATED = re.compile(r"^Found (\d+) (partially )?unannotated drivers\.\s*$")


def _read(path):
    try:
        return Path(path).read_text()
    except OSError as err:
        raise FigureError(f"cannot read {path}: {err.strerror}") from err


def route_violations(text):
    """Violations left after detailed routing: the last count before its closing line."""
    last, final, closed = None, None, 0
    for line in text.splitlines():
        if line.startswith("[INFO DRT-0199]"):
            if not (m := _VIOLATIONS.match(line)):
                raise FigureError(f"garbled violation count: {line.strip()}")
            last = int(m.group(1))
        elif _ROUTED.match(line):
            closed += 1
            final = last
    if closed != 1:
        raise FigureError(f"detailed routing closes {closed} times in the log, not once")
    if final is None:
        raise FigureError("no violation count before the end of detailed routing")
    return final


def slacks(text):
    """(setup, hold) worst slack in ns from one corner's timing session."""
    units = [m.group(1) for line in text.splitlines() if (m := _TIME_UNIT.match(line))]
    if units != ["1ns"]:
        raise FigureError(f"time unit {units or 'missing'}, not 1ns")
    counts = {}
    for line in text.splitlines():
        if m := _UNANNOTATED.match(line):
            counts[bool(m.group(2))] = int(m.group(1))
    if len(counts) != 2:
        raise FigureError("no report of the parasitic annotation")
    if any(counts.values()):
        raise FigureError(f"drivers without extracted parasitics: {counts[False]} "
                          f"unannotated, {counts[True]} partially")
    found = {"max": [], "min": []}
    for line in text.splitlines():
        if line.startswith("worst slack"):
            if not (m := _SLACK.match(line)):
                raise FigureError(f"garbled slack line: {line.strip()}")
            found[m.group(1)].append(m.group(2))
    result = []
    for kind in ("max", "min"):
        if len(found[kind]) != 1:
            raise FigureError(f"{len(found[kind])} 'worst slack {kind}' lines, not one")
        try:
            value = float(found[kind][0])
        except ValueError:
            raise FigureError(f"worst slack {kind} reads '{found[kind][0]}'") from None
        if not math.isfinite(value):
            raise FigureError(f"worst slack {kind} is {found[kind][0]}: nothing is timed")
        result.append(value)
    return tuple(result)


def figures(route_log, slow_log, fast_log):
    """The five figures of the flow bench, in the order they are printed."""
    out = {"route_violations": route_violations(_read(route_log))}
    for corner, log in (("slow", slow_log), ("fast", fast_log)):
        setup, hold = slacks(_read(log))
        out[f"setup_slack_{corner}_ns"] = setup
        out[f"hold_slack_{corner}_ns"] = hold
    return out


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--route", required=True, help="the flow's detailed-routing log")
    parser.add_argument("--slow", required=True, help="slack.tcl's log at the slow corner")
    parser.add_argument("--fast", required=True, help="slack.tcl's log at the fast corner")
    args = parser.parse_args(argv)
    try:
        figs = figures(args.route, args.slow, args.fast)
    except FigureError as err:
        print(f"figures.py: {err}", file=sys.stderr)
        return 1
    for name, value in figs.items():
        print(f"{name} = {value}" if isinstance(value, int) else f"{name} = {value:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
