#!/usr/bin/env python3
"""The model's command bench: block simulations at this corner, the model, and the transistor loop beside it."""
import json
import os
import re
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from benches.loop_post import IN_PROBE, OUT_PROBE  # noqa: E402
from meas.loop import LoopError, is_verdict, read_tian  # noqa: E402
from meas.loop import margins as tian_margins  # noqa: E402
from meas.raw import RawError  # noqa: E402
from model import decks, noise, offset  # noqa: E402
from model.loop import follower_step, least_damped_pair, margins  # noqa: E402
from model.params import dac_correction_mv, from_blocks  # noqa: E402
from model.run import SimError, ngspice  # noqa: E402

SEEDS = 20          # transistor seeds for the raw offset's spread (fixed: 1..20)
RECORD = 10000      # the model's long record of calibrations
ROOT = Path(__file__).resolve().parent.parent


def mismatch_header(text: str, seed: int) -> str:
    """The corner's header with the kit's mismatch sections and a seed, as signoff
    writes it for a mismatch sample."""
    out = []
    for line in text.splitlines():
        m = re.match(r"^(\.lib\s+\S+/corner(MOSlv|MOShv|RES|CAP|HBT)\.lib\s+)(\S+)$", line)
        if m and not m.group(3).endswith("_mismatch"):
            line = m.group(1) + m.group(3) + "_mismatch"
        line = re.sub(r"\bseed=\d+", f"seed={seed}", line)
        out.append(line)
    return "\n".join(out) + "\n"


def loop_deck(paths: dict) -> str:
    """benches/loop.sp as it stands, on this corner's header and netlist."""
    body = [ln for ln in (ROOT / "benches" / "loop.sp").read_text().splitlines()[1:]
            if not ln.lower().startswith(".include")]
    return decks.HEAD.format(title="model: the transistor loop (benches/loop.sp)", **paths) \
        + "\n".join(ln for ln in body if not ln.startswith(("Vdd ", "Ibias ", "Rbias ", "Ven ")))\
        + "\n"


def transistor_ugb(d: Path):
    """The transistor loop's unity-gain frequency from the loop bench's two probes, as
    benches/loop_post.py reads them. A loop that fails the stability rules at either
    probe is a measured result: None (no agreement is printed, so the row fails).
    A loop that cannot be measured raises."""
    found, verdicts, errors = {}, [], []
    for tag, (vf, jf, node, src) in (("out", OUT_PROBE), ("in", IN_PROBE)):
        try:
            found[tag] = tian_margins(*read_tian(d / vf, d / jf, node, src))
        except LoopError as exc:
            if not is_verdict(exc):
                errors.append(f"{tag} probe: {type(exc).__name__}: {exc}")
                continue
            verdicts.append(f"{tag} probe: {type(exc).__name__}: {exc}")
    for v in verdicts:
        print(f"model: transistor loop fails the stability rules: {v}", file=sys.stderr)
    if verdicts:
        return None
    if errors:
        raise LoopError("; ".join(errors))
    return found["out"].ugb


def fig(name: str, value: float):
    print(f"{name} = {value:.6g}")


def main() -> int:
    env = os.environ
    try:
        d = Path(env["SIGNOFF_DIR"])
        header, netlist = Path(env["SIGNOFF_HEADER"]), Path(env["SIGNOFF_NETLIST"])
        vdd = float(env["SIGNOFF_VDD"])
        pdk = env["PDK_ROOT"]
    except KeyError as exc:
        print(f"model: {exc.args[0]} is not set", file=sys.stderr)
        return 1
    paths = dict(header=str(header), netlist=str(netlist), root=str(ROOT), pdk=pdk)

    try:
        op = ngspice(decks.op_deck(paths), d, "op", need=[f"op_{n}" for n in decks.NODES])
        lv = {n: op[f"op_{n}"] for n in decks.NODES}
        lv["vdd"] = vdd
        s1 = ngspice(decks.stage1_deck(paths, lv), d, "stage1",
                     need=["y_v1_p_lo_re"] + [f"i_code_{c}" for c in range(64)])
        s2 = ngspice(decks.stage2_deck(paths, lv), d, "stage2", need=["y_v2_v1_lo_re"])
        so = ngspice(decks.out_deck(paths, lv), d, "out", need=["y_o_v2_lo_re"])
        dfc = ngspice(decks.dfc_deck(paths, lv), d, "dfc", need=["gm4", "vx_lo_re"])
        p = from_blocks(s1, s2, so, dfc)

        # the transistor loop, measured as the loop bench measures it
        ngspice(loop_deck(paths), d, "loop")
        tran = transistor_ugb(d)
        raw = []
        text = header.read_text()
        for seed in range(1, SEEDS + 1):
            hs = d / f"header_seed{seed}.spice"
            hs.write_text(mismatch_header(text, seed))
            r = ngspice(decks.seed_deck(dict(paths, header=str(hs))), d, f"seed{seed}", need=["raw"])
            raw.append(1e3 * r["raw"])

        ngspice(decks.noise_deck(paths), d, "noise")
        devices, on, inn = noise.read((d / "noise.log").read_text())
    except (SimError, RawError, LoopError, OSError, ValueError) as exc:
        print(f"model: {type(exc).__name__}: {exc}", file=sys.stderr)
        return 1

    T = p.loop_gain()
    try:
        m = margins(T)
    except ValueError as exc:  # the model's loop has no margin: a result, not printed
        print(f"model: model loop: {exc}", file=sys.stderr)
        m = None
    poles = np.sort_complex(T.poles())
    zeros = np.sort_complex(T.zeros())
    t, y = follower_step(T)
    corr = dac_correction_mv([s1[f"i_code_{c}"] for c in range(64)], p.gm1)
    rec = offset.long_record(float(np.mean(raw)), float(np.std(raw, ddof=1)), corr, n=RECORD)
    dnl = offset.dnl_lsb(corr, rec["lsb_mv"])
    vn, shares = noise.input_referred(devices, on, inn)

    if m and tran:
        fig("ugb_error_pct", 100 * abs(m.ugb_hz / tran - 1))
    if tran:
        fig("ugb_tran_mhz", tran / 1e6)
    if m:
        fig("ugb_mhz", m.ugb_hz / 1e6)
        fig("gain_db", m.gain_db)
        fig("pm_deg", m.pm_deg)
        if np.isfinite(m.gm_db):
            fig("gm_db", m.gm_db)
    zeta, f_pair = least_damped_pair(T)
    fig("zeta_inner", zeta)
    fig("inner_pair_mhz", f_pair / 1e6)
    fig("zeta_estimate", p.inner_damping())
    fig("step_overshoot_pct", 100 * (y.max() / y[-1] - 1))
    fig("offset_raw_sigma_mv", float(np.std(raw, ddof=1)))
    fig("offset_lsb_mv", rec["lsb_mv"])
    fig("offset_dnl_max_lsb", float(np.max(np.abs(dnl))))
    fig("offset_cal_max_mv", rec["max_abs_mv"])
    fig("offset_share", rec["share"])
    fig("noise_100k_nv", vn * 1e9)
    fig("noise_stage1_share", shares.get("xs1", 0.0))

    # everything the datasheet's curves need, beside the run
    (d / "model.json").write_text(json.dumps(dict(
        params=p.__dict__, margins=m.__dict__ if m else None,
        tran_ugb_hz=tran,
        poles_hz=[[z.real / (2 * np.pi), z.imag / (2 * np.pi)] for z in poles],
        zeros_hz=[[z.real / (2 * np.pi), z.imag / (2 * np.pi)] for z in zeros],
        step=dict(t=t[::10].tolist(), y=y[::10].tolist()),
        raw_mv=raw, correction_mv=corr, record_after_mv=rec["after"][:2000].tolist(),
        record_raw_mv=rec["raw"][:2000].tolist(), noise_shares=shares, noise_nv=vn * 1e9),
        indent=1))
    return 0


if __name__ == "__main__":
    sys.exit(main())
