#!/usr/bin/env python3
"""Output swing of benches/datasheet/swing.sp from $SIGNOFF_DIR/swing.txt: the output levels at which the open-loop gain falls 6 dB below its value at 0.3 V.

Prints swing_low_v, swing_high_v (from ground) and aol_0p3_db; any failure is
told on stderr with exit status 1 and no figure.
"""
import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[2]))

from meas.datasheet import DatasheetError, read_table, swing_limits  # noqa: E402

REF_V = 0.3      # the common mode, where the reference gain is read
DROP_DB = 6.0


def main():
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        print("swing_post: SIGNOFF_DIR is not set", file=sys.stderr)
        return 1
    try:
        tab = read_table(Path(folder) / "swing.txt", ["out_v", "aol_db"])
        low, high, g0 = swing_limits(tab["out_v"], tab["aol_db"], REF_V,
                                     DROP_DB)
    except DatasheetError as exc:
        print(f"swing_post: {type(exc).__name__}: {exc}", file=sys.stderr)
        return 1
    print(f"swing_low_v = {low:.6g}")
    print(f"swing_high_v = {high:.6g}")
    print(f"aol_0p3_db = {g0:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
