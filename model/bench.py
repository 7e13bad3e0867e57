#!/usr/bin/env python3
"""The model's command bench: block simulations at this corner, the model, and the transistor loop beside it."""
import argparse
import json
import os
import re
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from meas.loop import LoopError, conditional_margins  # noqa: E402
from meas.loop import margins as tian_margins  # noqa: E402
from meas.probes import IN_PROBE, OUT_PROBE, describe, judge_probes  # noqa: E402
from meas.raw import RawError  # noqa: E402
from model import decks, noise, offset  # noqa: E402
from model.loop import Params, follower_step, least_damped_pair, margins  # noqa: E402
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


def set_params(text: str, values: dict) -> str:
    """The deck with name=value put in place of each name's value on its .param
    line; a name that the deck does not set exactly once raises ValueError."""
    for name, value in values.items():
        pattern = re.compile(rf"(?im)^(\.param\b.*?\s){re.escape(name)}=\S+")
        text, n = pattern.subn(lambda m: f"{m.group(1)}{name}={value}", text)
        if n != 1:
            raise ValueError(f"the deck has {n} .param {name}= entries, 1 expected")
    return text


def loop_deck(paths: dict, mode: decks.Mode = decks.NORMAL, text: str = None) -> str:
    """benches/loop.sp on this corner's header and netlist: as it stands in the normal
    mode, with hl = 1 and the mode's load in the heavy-load mode."""
    if text is None:
        text = (ROOT / "benches" / "loop.sp").read_text()
    title = "model: the transistor loop (benches/loop.sp)"
    if mode.hl:
        text = set_params(text, {"hl": 1, "cl": mode.cl_spice})
        title = f"model: the transistor loop (benches/loop.sp, hl = 1, cl = {mode.cl_spice})"
    body = [ln for ln in text.splitlines()[1:] if not ln.lower().startswith(".include")]
    return decks.HEAD.format(title=title, **paths) \
        + "\n".join(ln for ln in body if not ln.startswith(("Vdd ", "Ibias ", "Rbias ", "Ven ")))\
        + "\n"


def transistor_ugb(d: Path, inner_rule=tian_margins):
    """The transistor loop's unity-gain frequency from the loop bench's two probes,
    judged as benches/loop_post.py judges them (inner_rule for the in probe:
    conditional_margins in the heavy-load mode). A loop that fails the stability rules
    at either probe is a measured result: None (no agreement is printed, so the row
    fails), even where the other probe cannot be measured, since one unstable loop
    settles it; the model's own figures are still printed. A probe that cannot be
    measured raises when the other one passes."""
    res = judge_probes(d, {"out": (OUT_PROBE, tian_margins), "in": (IN_PROBE, inner_rule)})
    for tag, exc in res.verdicts.items():
        print(f"model: transistor loop fails the stability rules: {tag} probe: "
              f"{describe(exc)}", file=sys.stderr)
    if res.verdicts:
        for tag, exc in res.errors.items():
            print(f"model: transistor loop, {tag} probe not measured: {describe(exc)}",
                  file=sys.stderr)
        return None
    if res.errors:
        raise LoopError("; ".join(f"{tag} probe: {describe(exc)}"
                                  for tag, exc in res.errors.items()))
    return res.passed["out"].ugb


def model_loop(p: Params, tran, step_end: float):
    """The model's loop figures in print order, [(name, value)], beside the transistor
    loop's unity-gain frequency tran (None when that loop fails its rules), and what
    model.json keeps of the loop (margins, poles, zeros, the follower's step)."""
    T = p.loop_gain()
    try:
        m = margins(T)
    except ValueError as exc:  # the model's loop has no margin: a result, not printed
        print(f"model: model loop: {exc}", file=sys.stderr)
        m = None
    out = []
    if m and tran:
        out.append(("ugb_error_pct", 100 * abs(m.ugb_hz / tran - 1)))
    if tran:
        out.append(("ugb_tran_mhz", tran / 1e6))
    if m:
        out += [("ugb_mhz", m.ugb_hz / 1e6), ("gain_db", m.gain_db), ("pm_deg", m.pm_deg)]
        if np.isfinite(m.gm_db):
            out.append(("gm_db", m.gm_db))

    # with 1 nF the inner pair can split into two real poles: zeta_inner then reads 1
    # (no pair rings) and no pair frequency is printed
    zeta, f_pair = least_damped_pair(T)
    out.append(("zeta_inner", zeta))
    if f_pair > 0:
        out.append(("inner_pair_mhz", f_pair / 1e6))
    else:
        print("model: every pole of the model's loop is real: zeta_inner = 1, "
              "inner_pair_mhz not printed", file=sys.stderr)
    out.append(("zeta_estimate", p.inner_damping()))

    t, y = follower_step(T, t_end=step_end)
    out.append(("step_overshoot_pct", 100 * (y.max() / y[-1] - 1)))
    poles = np.sort_complex(T.poles())
    zeros = np.sort_complex(T.zeros())
    curves = dict(
        margins=m.__dict__ if m else None,
        poles_hz=[[z.real / (2 * np.pi), z.imag / (2 * np.pi)] for z in poles],
        zeros_hz=[[z.real / (2 * np.pi), z.imag / (2 * np.pi)] for z in zeros],
        step=dict(t=t[::10].tolist(), y=y[::10].tolist()))
    return out, curves


def fig(name: str, value: float):
    print(f"{name} = {value:.6g}")


def main(argv=None) -> int:
    parser = argparse.ArgumentParser(description="The model beside the transistor loop "
                                     "at the corner that signoff sets.", allow_abbrev=False)
    parser.add_argument("--heavy-load", action="store_true",
                        help="hl = 1 in every deck, the follower at 10 kOhm || 1 nF, and the "
                             "loop broken at M5's gate judged by its conditional margin")
    args = parser.parse_args(argv)
    mode = decks.HEAVY_LOAD if args.heavy_load else decks.NORMAL
    inner_rule = conditional_margins if args.heavy_load else tian_margins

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
        op = ngspice(decks.op_deck(paths, mode), d, "op", need=[f"op_{n}" for n in decks.NODES])
        lv = {n: op[f"op_{n}"] for n in decks.NODES}
        lv["vdd"] = vdd
        s1 = ngspice(decks.stage1_deck(paths, lv, mode), d, "stage1",
                     need=["y_v1_p_lo_re"] + [f"i_code_{c}" for c in range(64)])
        s2 = ngspice(decks.stage2_deck(paths, lv, mode), d, "stage2", need=["y_v2_v1_lo_re"])
        so = ngspice(decks.out_deck(paths, lv, mode), d, "out", need=["y_o_v2_lo_re"])
        dfc = ngspice(decks.dfc_deck(paths, lv, mode), d, "dfc", need=["gm4", "vx_lo_re"])
        p = from_blocks(s1, s2, so, dfc, cl=mode.cl)

        # the transistor loop, measured as the loop bench measures it
        ngspice(loop_deck(paths, mode), d, "loop")
        tran = transistor_ugb(d, inner_rule)
        raw = []
        text = header.read_text()
        for seed in range(1, SEEDS + 1):
            hs = d / f"header_seed{seed}.spice"
            hs.write_text(mismatch_header(text, seed))
            r = ngspice(decks.seed_deck(dict(paths, header=str(hs)), mode), d, f"seed{seed}",
                        need=["raw"])
            raw.append(1e3 * r["raw"])

        ngspice(decks.noise_deck(paths, mode), d, "noise")
        devices, on, inn = noise.read((d / "noise.log").read_text())
    except (SimError, RawError, LoopError, OSError, ValueError) as exc:
        print(f"model: {type(exc).__name__}: {exc}", file=sys.stderr)
        return 1

    figures, curves = model_loop(p, tran, mode.step_end)
    try:
        corr = dac_correction_mv([s1[f"i_code_{c}"] for c in range(64)], p.gm1)
        vn, shares = noise.input_referred(devices, on, inn)
    except ValueError as exc:
        print(f"model: {type(exc).__name__}: {exc}", file=sys.stderr)
        return 1
    rec = offset.long_record(float(np.mean(raw)), float(np.std(raw, ddof=1)), corr, n=RECORD)
    dnl = offset.dnl_lsb(corr, rec["lsb_mv"])

    for name, value in figures:
        fig(name, value)
    fig("offset_raw_sigma_mv", float(np.std(raw, ddof=1)))
    fig("offset_lsb_mv", rec["lsb_mv"])
    fig("offset_dnl_max_lsb", float(np.max(np.abs(dnl))))
    fig("offset_cal_max_mv", rec["max_abs_mv"])
    fig("offset_share", rec["share"])
    fig("noise_100k_nv", vn * 1e9)
    fig("noise_stage1_share", shares.get("xs1", 0.0))

    # everything the datasheet's curves need, beside the run
    (d / "model.json").write_text(json.dumps(dict(
        params=p.__dict__, heavy_load=mode.hl, tran_ugb_hz=tran, **curves,
        raw_mv=raw, correction_mv=corr, record_after_mv=rec["after"][:2000].tolist(),
        record_raw_mv=rec["raw"][:2000].tolist(), noise_shares=shares, noise_nv=vn * 1e9),
        indent=1))
    return 0


if __name__ == "__main__":
    sys.exit(main())
