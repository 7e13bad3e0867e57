#!/usr/bin/env python3
"""Loop-bench figures from the two Tian probes' AC runs in $SIGNOFF_DIR.

Prints gain_db, ugb_mhz, pm_deg and gm_db of the out probe (pm_deg and gm_db only if
the in probe's loop, which opens the inner loop too, passes its own rules) and
pm_inner_deg. Both probes are judged by meas.loop.margins; with --inner conditional
(the heavy-load mode) the in probe is judged by meas.loop.conditional_margins
instead, and cond_inner_db and gm_inner_db are printed as well. A loop that fails
the stability rules (meas.loop.VERDICTS) is a measured outcome: its margin is not
printed, the reason goes to stderr and the exit status is 0, so the row fails. A
loop that could not be measured (a missing or garbled file, a sweep too coarse)
exits with 1.
"""
import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from meas.loop import (NoPhaseCrossing, conditional_gain_margin_db,  # noqa: E402
                       gain_margin_db, margins)
from meas.probes import (INNER_RULES, IN_PROBE, OUT_PROBE, describe,  # noqa: E402
                         inner_rule, judge_probes)


def _fig(name, value):
    print(f"{name} = {value:.6g}")


def _partial(part):
    if "gain_db" in part:
        _fig("gain_db", part["gain_db"])
    if "ugb" in part:
        _fig("ugb_mhz", part["ugb"] / 1e6)


def _note(text):
    print(f"loop_post: {text}", file=sys.stderr)


def main(argv=None):
    rule = inner_rule("Loop-bench figures from $SIGNOFF_DIR.", argv)
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        print("loop_post: SIGNOFF_DIR is not set", file=sys.stderr)
        return 1
    conditional = rule == "conditional"
    res = judge_probes(Path(folder), {"out": (OUT_PROBE, margins),
                                      "in": (IN_PROBE, INNER_RULES[rule])})
    outer, inner = res.passed.get("out"), res.passed.get("in")

    # out probe, then the in probe's own figures
    if outer:
        _partial({"gain_db": outer.gain_db, "ugb": outer.ugb})
        if inner:
            _fig("pm_deg", outer.pm_deg)
    elif "out" in res.failed:
        _partial(getattr(res.failed["out"], "partial", {}))
    if inner:
        _fig("pm_inner_deg", inner.pm_deg)
    if outer and inner:
        try:
            _fig("gm_db", gain_margin_db(*res.loops["out"]))
        except NoPhaseCrossing as exc:
            _note(f"gm_db not measured: {exc}")
    if inner and conditional:
        if inner.cond_db is None:
            _note("cond_inner_db not measured: the in probe's phase stays within "
                  "(-180, +180) deg below its unity-gain frequency, with no dip")
        else:
            if inner.cond_from_dip:
                _note("cond_inner_db read at the bottom of the in probe's phase dip, "
                      "which stays short of -180 deg")
            _fig("cond_inner_db", inner.cond_db)
        try:
            _fig("gm_inner_db", conditional_gain_margin_db(*res.loops["in"]))
        except NoPhaseCrossing as exc:
            _note(f"gm_inner_db not measured: {exc}")

    # why a figure is missing: a verdict exits 0, an unmeasured loop 1
    label = {"out": "out probe",
             "in": "pm_deg not reported: in probe" if outer else "in probe"}
    for tag, exc in res.verdicts.items():
        _note(f"loop fails the stability rules: {label[tag]}: {describe(exc)}")
    for tag, exc in res.errors.items():
        _note(f"not measured: {label[tag]}: {describe(exc)}")
    return 1 if res.errors else 0


if __name__ == "__main__":
    sys.exit(main())
