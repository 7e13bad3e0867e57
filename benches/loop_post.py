#!/usr/bin/env python3
"""Loop-bench figures from the two Tian probes' AC runs in $SIGNOFF_DIR.

Prints gain_db, ugb_mhz, pm_deg (only if the in probe's loop, which opens the inner
loop too, passes the same rules), pm_inner_deg and gm_db. A loop that fails the
stability rules (meas.loop.VERDICTS) is a measured outcome: its margin is not printed,
the reason goes to stderr and the exit status is 0, so the row fails. A loop that
could not be measured (a missing or garbled file, a sweep too coarse) exits with 1.
"""
import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from meas.loop import (InnerLoopUnstable, LoopError,  # noqa: E402
                       NoPhaseCrossing, gain_margin_db, is_verdict, margins,
                       nested_margins, read_tian)
from meas.raw import RawError  # noqa: E402

# (voltage-injection run, current-injection run, fed-back node, series source)
OUT_PROBE = ("loop_out_v.raw", "loop_out_i.raw", "fb", "vtpo")
IN_PROBE = ("loop_in_v.raw", "loop_in_i.raw", "v1g", "vtpi")


def _fig(name, value):
    print(f"{name} = {value:.6g}")


def _partial(part):
    if "gain_db" in part:
        _fig("gain_db", part["gain_db"])
    if "ugb" in part:
        _fig("ugb_mhz", part["ugb"] / 1e6)


def main():
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        print("loop_post: SIGNOFF_DIR is not set", file=sys.stderr)
        return 1
    d = Path(folder)
    probes = {}
    errors = []       # the loop could not be measured: exit 1
    verdicts = []     # the loop was measured and fails the rules: exit 0

    def failed(what, exc):
        (verdicts if is_verdict(exc) else errors).append(
            f"{what}: {type(exc).__name__}: {exc}")

    for tag, (vf, jf, node, src) in (("out", OUT_PROBE), ("in", IN_PROBE)):
        try:
            probes[tag] = read_tian(d / vf, d / jf, node, src)
        except (RawError, LoopError) as exc:
            errors.append(f"{tag} probe: {type(exc).__name__}: {exc}")

    if "out" in probes and "in" in probes:
        try:
            outer, inner = nested_margins(*probes["out"], *probes["in"])
        except InnerLoopUnstable as exc:
            _partial(exc.partial)
            failed("pm_deg not reported", exc)
        except LoopError as exc:      # the out probe itself fails
            _partial(exc.partial)
            failed("out probe", exc)
            try:
                _fig("pm_inner_deg", margins(*probes["in"]).pm_deg)
            except LoopError as exc2:
                failed("in probe", exc2)
        else:
            _fig("gain_db", outer.gain_db)
            _fig("ugb_mhz", outer.ugb / 1e6)
            _fig("pm_deg", outer.pm_deg)
            _fig("pm_inner_deg", inner.pm_deg)
            try:
                _fig("gm_db", gain_margin_db(*probes["out"]))
            except NoPhaseCrossing as exc:
                print(f"loop_post: gm_db not measured: {exc}", file=sys.stderr)
    elif "out" in probes:             # in probe unreadable: no pm_deg
        try:
            m = margins(*probes["out"])
            _partial({"gain_db": m.gain_db, "ugb": m.ugb})
        except LoopError as exc:
            _partial(exc.partial)
            failed("out probe", exc)
        errors.append("pm_deg not reported: the in probe could not be read")

    for e in verdicts:
        print(f"loop_post: loop fails the stability rules: {e}", file=sys.stderr)
    for e in errors:
        print(f"loop_post: not measured: {e}", file=sys.stderr)
    return 1 if errors else 0


if __name__ == "__main__":
    sys.exit(main())
