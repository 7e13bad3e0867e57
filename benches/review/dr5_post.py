"""DR-5 k sweep: gain, unity-gain frequency, phase and gain margin for each replica ratio k.

A k whose loop fails the margin rules (meas.loop.margins) prints why and no figure.
"""
import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[2]))
from meas.loop import LoopError, gain_margin_db, margins, read_tian  # noqa: E402

KS = (25, 45, 100, 200, 570)


def main():
    run = Path(os.environ["SIGNOFF_DIR"])
    failed = 0
    for k in KS:
        freq, T = read_tian(run / f"dr5_k{k}_v.raw", run / f"dr5_k{k}_i.raw", "fb", "vtpo")
        try:
            m = margins(freq, T)
        except LoopError as exc:
            print(f"k = {k}: {type(exc).__name__}: {exc}")
            failed += 1
            continue
        print(f"pm_k{k} = {m.pm_deg:.2f}")
        print(f"ugb_k{k}_mhz = {m.ugb / 1e6:.4f}")
        print(f"gain_k{k}_db = {m.gain_db:.2f}")
        print(f"gm_k{k}_db = {gain_margin_db(freq, T):.2f}")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
