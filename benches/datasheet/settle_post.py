#!/usr/bin/env python3
"""Settling figures of benches/datasheet/settle.sp from $SIGNOFF_DIR/settle.raw (definitions in meas/datasheet.py).

Prints, for the rising and the falling step, the time to 1 %, 0.1 % and 0.01 % of
the step and out's peak-to-peak in its final window (the numeric floor). Any
failure is told on stderr with exit status 1 and no figure of that run.
"""
import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[2]))

from meas.datasheet import DatasheetError, settle_times  # noqa: E402
from meas.raw import RawError, read_raw  # noqa: E402

BANDS = {1e-2: "1", 1e-3: "0p1", 1e-4: "0p01"}     # fraction of the step: name


def main():
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        print("settle_post: SIGNOFF_DIR is not set", file=sys.stderr)
        return 1
    try:
        tr = read_raw(Path(folder) / "settle.raw", ["v(inp)", "v(out)"],
                      "time")
        steps = settle_times(tr.axis, tr["v(inp)"], tr["v(out)"],
                             tuple(BANDS))
    except (RawError, DatasheetError) as exc:
        print(f"settle_post: {type(exc).__name__}: {exc}", file=sys.stderr)
        return 1
    kinds = [s.rising for s in steps]
    if kinds != [True, False]:
        print(f"settle_post: expected one rising then one falling step, got "
              f"{['rise' if k else 'fall' for k in kinds]}", file=sys.stderr)
        return 1
    for s in steps:
        edge = "rise" if s.rising else "fall"
        for band, tag in BANDS.items():
            print(f"settle_{edge}_{tag}_us = {s.settle[band] * 1e6:.6g}")
        print(f"settle_{edge}_floor_uv = {s.floor * 1e6:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
