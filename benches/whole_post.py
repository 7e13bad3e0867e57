#!/usr/bin/env python3
"""Whole-bench figures from $SIGNOFF_DIR/whole.raw (definitions in meas/whole.py).

Logic edges are taken at half of $SIGNOFF_VDD; a figure that cannot be measured is
not printed, and any failure is told on stderr with exit status 1.
"""
import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from meas.raw import RawError  # noqa: E402
from meas.whole import (WholeError, calibration, quiescent,  # noqa: E402
                        read_whole, step, timeline, untrimmed)


def main():
    folder = os.environ.get("SIGNOFF_DIR")
    vdd = os.environ.get("SIGNOFF_VDD")
    if not folder or not vdd:
        print("whole_post: SIGNOFF_DIR and SIGNOFF_VDD must be set",
              file=sys.stderr)
        return 1
    errors = []
    try:
        tr = read_whole(Path(folder) / "whole.raw")
        tl = timeline(tr, vdd)
    except (RawError, WholeError) as exc:
        print(f"whole_post: {type(exc).__name__}: {exc}", file=sys.stderr)
        return 1
    for part in (untrimmed, calibration, quiescent, step):
        try:
            figs = part(tr, vdd, tl)
        except WholeError as exc:
            errors.append(f"{part.__name__}: {type(exc).__name__}: {exc}")
            continue
        for name, value in figs.items():
            if name == "code":
                print(f"code = {value:d}")
            else:
                print(f"{name} = {value:.6g}")
    for e in errors:
        print(f"whole_post: {e}", file=sys.stderr)
    return 1 if errors else 0


if __name__ == "__main__":
    sys.exit(main())
