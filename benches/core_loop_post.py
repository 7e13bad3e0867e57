#!/usr/bin/env python3
"""Core bench figures from its Tian probe's two AC runs in $SIGNOFF_DIR (or a folder given).

Prints gain_db, ugb_mhz, pm_deg and gm_db; a loop that fails meas.loop's rules or
files that cannot be read exit with 1.

    python3 benches/core_loop_post.py [FOLDER [STEM NODE SOURCE]]
"""
import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from meas.loop import LoopError, gain_margin_db, margins, read_tian  # noqa: E402
from meas.raw import RawError  # noqa: E402


def main(argv: list[str]) -> int:
    folder = Path(argv[1]) if len(argv) > 1 else Path(os.environ.get("SIGNOFF_DIR", ""))
    stem, node, source = argv[2:5] if len(argv) > 4 else ("core", "fb", "vtpo")
    try:
        freq, loop = read_tian(folder / f"{stem}_v.raw", folder / f"{stem}_i.raw", node, source)
        m = margins(freq, loop)
        gm = gain_margin_db(freq, loop)
    except (LoopError, RawError, OSError, ValueError) as exc:
        print(f"core_loop_post: {type(exc).__name__}: {exc}", file=sys.stderr)
        return 1
    print(f"gain_db = {m.gain_db:.2f}")
    print(f"ugb_mhz = {m.ugb / 1e6:.4f}")
    print(f"pm_deg = {m.pm_deg:.2f}")
    print(f"gm_db = {gm:.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
