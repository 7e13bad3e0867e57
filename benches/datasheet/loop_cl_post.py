#!/usr/bin/env python3
"""Phase margin, unity-gain frequency and gain margin of the follower for each load of benches/datasheet/loop_cl.sp.

For each CL the two Tian probes are judged as benches/loop_post.py judges them
(meas.loop.nested_margins; with --inner conditional the in probe by
meas.loop.conditional_margins, and cond_inner_cl<load>_db and gm_inner_cl<load>_db,
meas.loop.conditional_gain_margin_db, are printed too): a load
whose loop fails the stability rules prints no margin and says why on stderr (exit 0,
a measured outcome); a load whose files cannot be read or measured makes the exit
status 1.
"""
import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[2]))

from meas.loop import (LoopError, NoPhaseCrossing, conditional_gain_margin_db,  # noqa: E402
                       conditional_margins, gain_margin_db, is_verdict, margins,
                       nested_margins)
from meas.probes import INNER_RULES, IN_PROBE, OUT_PROBE, inner_rule  # noqa: E402
from meas.raw import RawError  # noqa: E402

# figure names' tag: the load as the deck's foreach names it (and its files); a
# figure name cannot hold the dot of 2.2n
LOADS = {"47p": "47p", "100p": "100p", "220p": "220p", "470p": "470p", "1n": "1n",
         "2n2": "2.2n"}


def measure_load(folder, tag, rule=margins):
    """Figures of one load, {name: value}; raises RawError or LoopError."""
    load = LOADS[tag]
    out = OUT_PROBE.at_load(load).read(folder)
    inner = IN_PROBE.at_load(load).read(folder)
    m, mi = nested_margins(*out, *inner, inner_rule=rule)
    figs = {f"pm_cl{tag}_deg": m.pm_deg, f"ugb_cl{tag}_mhz": m.ugb / 1e6}
    try:
        figs[f"gm_cl{tag}_db"] = gain_margin_db(*out)
    except NoPhaseCrossing as exc:
        print(f"loop_cl_post: CL {tag}: gain margin not measured: {exc}",
              file=sys.stderr)
    if rule is conditional_margins:
        if mi.cond_db is None:
            print(f"loop_cl_post: CL {tag}: conditional margin not measured: the in "
                  "probe's phase stays within (-180, +180) deg below its unity-gain "
                  "frequency, with no dip", file=sys.stderr)
        else:
            figs[f"cond_inner_cl{tag}_db"] = mi.cond_db
        try:
            figs[f"gm_inner_cl{tag}_db"] = conditional_gain_margin_db(*inner)
        except NoPhaseCrossing as exc:
            print(f"loop_cl_post: CL {tag}: inner gain margin not measured: {exc}",
                  file=sys.stderr)
    return figs


def main(argv=None):
    rule = INNER_RULES[inner_rule("Loop figures for each load in $SIGNOFF_DIR.", argv)]
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        print("loop_cl_post: SIGNOFF_DIR is not set", file=sys.stderr)
        return 1
    errors = 0
    for tag in LOADS:
        try:
            figs = measure_load(Path(folder), tag, rule)
        except (RawError, LoopError) as exc:
            if is_verdict(exc):
                print(f"loop_cl_post: CL {tag}: loop fails the stability "
                      f"rules: {type(exc).__name__}: {exc}", file=sys.stderr)
            else:
                print(f"loop_cl_post: CL {tag}: not measured: "
                      f"{type(exc).__name__}: {exc}", file=sys.stderr)
                errors += 1
            continue
        for name, value in figs.items():
            print(f"{name} = {value:.6g}")
    return 1 if errors else 0


if __name__ == "__main__":
    sys.exit(main())
