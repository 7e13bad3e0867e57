#!/usr/bin/env python3
"""Phase margin, unity-gain frequency and gain margin of the follower for each load of benches/datasheet/loop_cl.sp.

For each CL the two Tian probes are judged as benches/loop_post.py judges them
(meas.loop.nested_margins): a load whose loop fails the stability rules prints
no margin and says why on stderr (exit 0, a measured outcome); a load whose
files cannot be read or measured makes the exit status 1.
"""
import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[2]))

from meas.loop import (LoopError, NoPhaseCrossing, gain_margin_db,  # noqa: E402
                       is_verdict, nested_margins, read_tian)
from meas.raw import RawError  # noqa: E402

LOADS = ("47p", "100p", "220p", "470p")     # as the deck's foreach names them


def measure_load(folder, cl):
    """Figures of one load, {name: value}; raises RawError or LoopError."""
    out = read_tian(folder / f"loop_cl{cl}_out_v.raw",
                    folder / f"loop_cl{cl}_out_i.raw", "fb", "vtpo")
    inner = read_tian(folder / f"loop_cl{cl}_in_v.raw",
                      folder / f"loop_cl{cl}_in_i.raw", "v1g", "vtpi")
    m, _ = nested_margins(*out, *inner)
    figs = {f"pm_cl{cl}_deg": m.pm_deg, f"ugb_cl{cl}_mhz": m.ugb / 1e6}
    try:
        figs[f"gm_cl{cl}_db"] = gain_margin_db(*out)
    except NoPhaseCrossing as exc:
        print(f"loop_cl_post: CL {cl}: gain margin not measured: {exc}",
              file=sys.stderr)
    return figs


def main():
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        print("loop_cl_post: SIGNOFF_DIR is not set", file=sys.stderr)
        return 1
    errors = 0
    for cl in LOADS:
        try:
            figs = measure_load(Path(folder), cl)
        except (RawError, LoopError) as exc:
            if is_verdict(exc):
                print(f"loop_cl_post: CL {cl}: loop fails the stability "
                      f"rules: {type(exc).__name__}: {exc}", file=sys.stderr)
            else:
                print(f"loop_cl_post: CL {cl}: not measured: "
                      f"{type(exc).__name__}: {exc}", file=sys.stderr)
                errors += 1
            continue
        for name, value in figs.items():
            print(f"{name} = {value:.6g}")
    return 1 if errors else 0


if __name__ == "__main__":
    sys.exit(main())
