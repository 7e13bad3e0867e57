#!/usr/bin/env python3
"""Writes doc/datasheet.md and its curves (doc/datasheet_*.png) from one sign-off run and the datasheet runs of both modes."""
import argparse
import csv
import json
import math
import re
import sys
import tomllib
from dataclasses import dataclass
from pathlib import Path
from typing import NamedTuple

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from meas.loop import read_tian  # noqa: E402
from meas.printed import PrintedError, figure, read_printed  # noqa: E402
from meas.probes import OUT_PROBE  # noqa: E402
from meas.raw import RawError, read_raw  # noqa: E402
from meas.whole import CLK, CODE_BITS, CODE_SETTLE, WholeError, clock_period, held_codes  # noqa: E402

CORNERS = ("typical", "slow_cold", "slow_hot", "fast_cold")
CORNER_WORDS = {
    "typical": "tt, 1.2 V, 27 C",
    "slow_cold": "ss, 1.08 V, -40 C",
    "slow_hot": "ss, 1.08 V, 125 C",
    "fast_cold": "ff, 1.32 V, -40 C",
}
EXT = "ext."      # the extracted core, its blocks and wiring
MODEL = "model"


class Missing(Exception):
    """A figure that the datasheet needs is not in the runs."""


class NoRange(Exception):
    """A mode's typical load fails one of the mode's rules: no load range to state."""


def corner_folder(spec: Path, bench: str, corner: str) -> str:
    """The run folder's name of BENCH at CORNER: the corner itself, or the corner
    with the run's parameters (typical_cl_1n_hl_1.0 for --at hl=1 --at cl=1n)."""
    if (Path(spec) / bench / corner).is_dir():
        return corner
    found = sorted(d.name for d in (Path(spec) / bench).glob(f"{corner}_*")
                   if d.is_dir() and "sample" not in d.name)
    if len(found) != 1:
        raise Missing(f"{bench} at {corner}: {len(found)} run folders in {spec}")
    return found[0]


NORMAL, HEAVY = "normal", "heavy-load"
LOADS = ("47p", "100p", "220p", "470p", "1n", "2n2")     # as loop_cl_post names them
LOAD_PF = {"47p": 47, "100p": 100, "220p": 220, "470p": 470, "1n": 1000, "2n2": 2200}
LOAD_WORDS = {"47p": "47 pF", "100p": "100 pF", "220p": "220 pF", "470p": "470 pF",
              "1n": "1 nF", "2n2": "2.2 nF"}
# each mode's load in the operating conditions; its range is the run of loads around it
TYPICAL_LOAD = {NORMAL: "100p", HEAVY: "1n"}


class Rule(NamedTuple):
    key: str
    figure: str         # loop_cl's post figure, {} standing for the load's tag
    minimum: float
    unit: str
    words: str
    short: str
    row: str            # the sign-off row that holds the limit


# loop_cl's post figure of each key, and its words in sentences and in table heads
FIGURES = {
    "pm": ("pm_cl{}_deg", "phase margin at OUT", "phase margin at OUT"),
    "cond_inner": ("cond_inner_cl{}_db",
                   "least gain of the loop broken at M5's gate where its phase lies "
                   "beyond -180 deg", "least gain beyond -180 deg, M5's gate"),
    "gm_inner": ("gm_inner_cl{}_db",
                 "gain margin of the loop broken at M5's gate above its unity-gain "
                 "frequency", "gain margin, M5's gate"),
}
# each mode's rules for a load: the sign-off rows (at 100 pF or 1 nF) whose limits
# hold at every load of the mode's range, and the key of the figure they read
LOAD_ROWS = {
    NORMAL: (("phase_margin", "pm"),),
    HEAVY: (("hl_phase_margin", "pm"), ("hl_inner_conditional", "cond_inner"),
            ("hl_inner_gain_margin", "gm_inner")),
}
# the rule that every mode's loads meet before any limit: loop_cl's post prints
# no margin for a load whose loops fail it
STABILITY_WORDS = {
    NORMAL: "the loop at OUT and the loop broken at M5's gate both stable, "
            "each with a positive phase margin and no gain above unity at -180 deg",
    HEAVY: "the loop at OUT stable as in the normal mode, the loop broken at M5's "
           "gate stable by the Nyquist criterion (its phase within -180 to +180 deg "
           "at every unity-gain crossing)",
}
INNER_VERDICT = "the loop broken at M5's gate fails the stability rules"
OUTER_VERDICT = "the loop at OUT fails the stability rules"


class Unstable(NamedTuple):
    """A load and corner whose loop fails the stability rules (loop_cl's post)."""
    words: str


def load_rules(config: Path = ROOT / "signoff" / "jindamp.toml") -> dict:
    """Each mode's rules for a load, {mode: (Rule, ...)}, their limits read from
    the rows of LOAD_ROWS in config and the files that it includes (an include
    is named from the project's root, the parent of config's folder)."""
    config = Path(config)
    root = config.resolve().parents[1]
    specs, todo, seen = {}, [config], set()
    while todo:
        path = todo.pop()
        if path.resolve() in seen:
            raise ValueError(f"{path} is included twice")
        seen.add(path.resolve())
        with open(path, "rb") as fh:
            data = tomllib.load(fh)
        for row in data.get("spec", []):
            specs.setdefault(row.get("name"), row)
        more = data.get("include", [])
        todo += [root / name for name in ([more] if isinstance(more, str) else more)]
    rules = {}
    for mode, rows in LOAD_ROWS.items():
        made = []
        for row, key in rows:
            if row not in specs or "min" not in specs[row]:
                raise Missing(f"{config}: no row {row} with a minimum")
            figure, words, short = FIGURES[key]
            made.append(Rule(key, figure, float(specs[row]["min"]),
                             specs[row].get("unit", ""), words, short, row))
        rules[mode] = tuple(made)
    return rules


@dataclass(frozen=True)
class Breach:
    """One rule that fails at a load: the corners where it fails and, for a
    limit, the least value there and its corner."""
    words: str
    corners: tuple
    rule: Rule = None
    least: float = None
    at: str = None


def breaches(reading: dict, rules) -> list:
    """What fails at one load ({corner: figures or Unstable}): each stability
    verdict with its corners, then each rule whose figure lies below its limit
    at some corner."""
    out = []
    verdicts = dict.fromkeys(v.words for v in reading.values() if isinstance(v, Unstable))
    for words in verdicts:
        out.append(Breach(words, tuple(c for c, v in reading.items() if v == Unstable(words))))
    for rule in rules:
        low = [(c, v[rule.key]) for c, v in reading.items()
               if not isinstance(v, Unstable) and v[rule.key] < rule.minimum]
        if low:
            at, least = min(low, key=lambda cv: cv[1])
            out.append(Breach(rule.words, tuple(c for c, _ in low), rule, least, at))
    return out


@dataclass(frozen=True)
class LoadRange:
    """The loads around the mode's typical one at which every rule holds at
    every corner, and what fails at the next load on either side (None where
    the curve ends)."""
    low: str
    high: str
    below: tuple = None     # (load, [Breach, ...])
    above: tuple = None


def load_range(readings: dict, rules, typical: str) -> LoadRange:
    """The range of readings ({load: reading} over LOADS) around typical."""
    missing = [cl for cl in LOADS if cl not in readings]
    if missing:
        raise Missing(f"no reading for {', '.join(missing)}")
    judged = {cl: breaches(readings[cl], rules) for cl in LOADS}
    if judged[typical]:
        raise NoRange(f"with {LOAD_WORDS[typical]}, "
                      + and_words([breach_words(b) for b in judged[typical]]))
    low = high = LOADS.index(typical)
    while low > 0 and not judged[LOADS[low - 1]]:
        low -= 1
    while high < len(LOADS) - 1 and not judged[LOADS[high + 1]]:
        high += 1
    below = (LOADS[low - 1], judged[LOADS[low - 1]]) if low > 0 else None
    above = (LOADS[high + 1], judged[LOADS[high + 1]]) if high < len(LOADS) - 1 else None
    return LoadRange(LOADS[low], LOADS[high], below, above)


def and_words(items) -> str:
    items = list(items)
    return items[0] if len(items) == 1 else ", ".join(items[:-1]) + " and " + items[-1]


def corner_words(corners) -> str:
    return "every corner" if set(corners) == set(CORNERS) else and_words(corners)


def breach_words(b: Breach) -> str:
    if b.rule is None:
        return f"{b.words} at {corner_words(b.corners)}"
    least = (f"{fmt(b.least)} {b.rule.unit}" if len(b.corners) == 1
             else f"least {fmt(b.least)} {b.rule.unit}, at {b.at}")
    return (f"the {b.words} is below {fmt(b.rule.minimum)} {b.rule.unit} at "
            f"{corner_words(b.corners)} ({least})")


def range_words(mode: str, r: LoadRange) -> str:
    """The mode's range in sentences, with what ends it at each side."""
    text = [f"In the {mode} mode every rule holds at every corner from "
            f"{LOAD_WORDS[r.low]} to {LOAD_WORDS[r.high]}."]
    for side, end, words in (("below", r.below, "starts at"), ("above", r.above, "ends at")):
        if end is None:
            edge, which = (r.low, "smallest") if side == "below" else (r.high, "largest")
            text.append(f"The range {words} {LOAD_WORDS[edge]}, the {which} load run.")
        else:
            cl, found = end
            text.append(f"At {LOAD_WORDS[cl]}, {side} the range, "
                        + and_words([breach_words(b) for b in found]) + ".")
    return " ".join(text)


class Runs:
    """The runs that the datasheet reads: the sign-off run (signoff run
    signoff/jindamp.toml) and the datasheet runs (signoff sim sweeps/datasheet.toml),
    in the normal mode (d) and in the heavy-load mode (dh, hl = 1 with 1 nF)."""

    def __init__(self, signoff_spec: Path, datasheet_spec: Path, heavy_spec: Path = None,
                 rules: dict = None):
        self.s = signoff_spec
        self.d = datasheet_spec
        self.dh = heavy_spec
        self.rules = rules if rules is not None else load_rules()
        self._loads = {}
        self.rows = {}
        with open(self.s / "values.csv", newline="") as fh:
            for r in csv.DictReader(fh):
                self.rows.setdefault(r["row"], []).append((r["where"], float(r["value"])))

    def row(self, name):
        """(where, value) of a sign-off row over corners and seeds."""
        if name not in self.rows:
            raise Missing(f"row {name} is not in the sign-off run")
        return self.rows[name]

    def load_reading(self, cl, mode):
        """The mode's rule figures with load cl at each corner, {corner: {key: value}},
        or Unstable where loop_cl's post says that the loop fails the stability
        rules. A rule figure that is neither printed nor excused by that verdict
        is Missing, with the post's own note on it where it left one."""
        spec, bench = (self.dh, "loop_cl_hl") if mode == HEAVY else (self.d, "loop_cl")
        out = {}
        for c in CORNERS:
            d = spec / bench / corner_folder(spec, bench, c)
            try:
                figs = read_printed(d)
            except PrintedError as exc:
                raise Missing(str(exc)) from None
            log = (d / "post.log").read_text() if (d / "post.log").is_file() else ""
            verdict = f"CL {cl}: loop fails the stability rules: "
            said = [ln.split(verdict, 1)[1] for ln in log.splitlines() if verdict in ln]
            if f"pm_cl{cl}_deg" not in figs:
                if not said:
                    raise Missing(f"{bench} at {c}: no margin and no verdict for {cl}")
                out[c] = Unstable(INNER_VERDICT if said[0].startswith("InnerLoopUnstable")
                                  else OUTER_VERDICT)
                continue
            out[c] = {}
            for rule in self.rules[mode]:
                name = rule.figure.format(cl)
                if name not in figs:
                    notes = [ln.strip() for ln in log.splitlines() if f"CL {cl}:" in ln]
                    raise Missing(f"{bench} at {c}: {name} was not printed"
                                  + (f" ({'; '.join(notes)})" if notes else ""))
                out[c][rule.key] = figs[name]
        return out

    def loads(self, mode):
        """load_reading of every load of the curve, {load: reading}, read once."""
        if mode not in self._loads:
            self._loads[mode] = {cl: self.load_reading(cl, mode) for cl in LOADS}
        return self._loads[mode]

    def printed(self, spec, bench, name, corners=CORNERS):
        out = []
        for c in corners:
            try:
                out.append((c, figure(spec, bench, corner_folder(spec, bench, c), name)))
            except PrintedError as exc:
                raise Missing(str(exc)) from None
        return out


def span(pairs):
    """min, typical (the typical corner, or the mean of its seeds), max."""
    vals = [v for _, v in pairs]
    typ = [v for w, v in pairs
           if w.split()[0] == "typical" or w.startswith(("typical_sample", "typical sample"))]
    t = float(np.mean(typ)) if typ else None
    return min(vals), t, max(vals)


def fmt(v, digits=3):
    if v is None:
        return "-"
    if v == 0:
        return "0"
    return f"{v:.{digits}g}"


def table(runs: Runs):
    """The characteristics: (group, parameter, conditions, min, typ, max, unit, source, run)."""
    S, D = runs.s, runs.d
    rs, rd = "sign-off", "datasheet"
    out = []

    def add(group, par, cond, pairs, unit, src, run, scale=1.0, only=None):
        lo, t, hi = span([(w, v * scale) for w, v in pairs])
        if only == "typ":
            lo = hi = None
        out.append((group, par, cond, lo, t, hi, unit, src, run))

    follower = "follower, 10 kOhm || 100 pF to 0.3 V"
    add("Open loop and stability", "DC open-loop gain", follower, runs.row("dc_gain"), "dB", EXT, rs)
    add("Open loop and stability", "Unity-gain bandwidth", follower, runs.row("unity_gain_bw"), "MHz", EXT, rs)
    add("Open loop and stability", "Phase margin", follower, runs.row("phase_margin"), "deg", EXT, rs)
    add("Open loop and stability", "Phase margin, 10 seeds a corner", follower,
        runs.row("phase_margin_mismatch"), "deg", EXT, rs)
    add("Open loop and stability", "Gain margin", follower, runs.printed(S, "loop", "gm_db"), "dB", EXT, rs)
    add("Open loop and stability", "Supply rejection (PSRR), DC", "follower, referred to the input",
        runs.printed(D, "psrr", "psrr_1_db"), "dB", EXT, rd)
    add("Open loop and stability", "Supply rejection (PSRR), 100 kHz", "follower, referred to the input",
        runs.printed(D, "psrr", "psrr_100k_db"), "dB", EXT, rd)
    add("Open loop and stability", "Common-mode rejection (CMRR), DC", "open loop at 0.3 V",
        runs.printed(D, "psrr", "cmrr_1_db"), "dB", EXT, rd)
    add("Open loop and stability", "Common-mode rejection (CMRR), 100 kHz", "open loop at 0.3 V",
        runs.printed(D, "psrr", "cmrr_100k_db"), "dB", EXT, rd)

    add("Output", "Output swing, low", "10 kOhm to 0.3 V, gain 6 dB below its 0.3 V value",
        runs.printed(D, "swing", "swing_low_v"), "V", EXT, rd)
    add("Output", "Output swing, high", "10 kOhm to 0.3 V, gain 6 dB below its 0.3 V value",
        runs.printed(D, "swing", "swing_high_v"), "V", EXT, rd)
    add("Output", "Slew rate, rising", "follower, 0.2 to 0.4 V, 10% to 90%",
        runs.printed(D, "slew", "slew_rise_v_us"), "V/us", EXT, rd)
    add("Output", "Slew rate, falling", "follower, 0.4 to 0.2 V, 90% to 10%",
        runs.printed(D, "slew", "slew_fall_v_us"), "V/us", EXT, rd)
    add("Output", "Settling to 1%, 0.2 V step", follower + ", typical corner",
        runs.row("follower_settling"), "us", EXT, rs, only="typ")
    for tag, words in (("0p1", "0.1%"), ("0p01", "0.01%")):
        for edge in ("rise", "fall"):
            add("Output", f"Settling to {words}, 0.2 V step, {'rising' if edge == 'rise' else 'falling'}",
                follower, runs.printed(D, "settle", f"settle_{edge}_{tag}_us"), "us", EXT, rd)
    add("Output", "Overshoot, 10 mV step", follower, runs.printed(D, "step_small", "overshoot_pct"),
        "%", EXT, rd)
    add("Output", "Overshoot, 10 mV step, CL = 470 pF", "follower, 10 kOhm",
        runs.printed(D, "step_small", "overshoot_470p_pct"), "%", EXT, rd)
    add("Output", "Error after the 0.2 V step", follower, runs.row("follower_error"), "mV", EXT, rs)

    add("Offset and trim", "Input offset before trim", "follower at 0.3 V, 80 seeds",
        runs.row("offset_untrimmed"), "mV", EXT, rs)
    add("Offset and trim", "Input offset after calibration", "follower at 0.3 V, 80 seeds",
        runs.row("offset_calibrated"), "mV", EXT, rs)
    add("Offset and trim", "Offset drift after calibration", "27 C trim, -40 to 125 C, 20 seeds",
        runs.row("offset_drift"), "uV/C", EXT, rs)
    add("Offset and trim", "Share of seeds within +-0.6 mV after calibration",
        "10,000 seeds a corner", runs.printed(S, "model", "offset_share"), "%", MODEL, rs, scale=100)
    add("Offset and trim", "Trim step (LSB), input-referred", "6-bit DAC, 64 codes",
        runs.printed(S, "model", "offset_lsb_mv"), "mV", MODEL, rs)
    add("Offset and trim", "Calibration time, EN to DONE", "1 MHz clock, CAL_EN high, EN 0.2 us before a CLK edge, 80 seeds",
        runs.row("calibration_time"), "us", EXT, rs)
    add("Offset and trim", "EN to DONE, EN rising just after a CLK edge", "1 MHz clock, CAL_EN high",
        runs.printed(D, "en_done", "en_done_cal_us"), "us", EXT, rd)
    add("Offset and trim", "EN to DONE without calibration", "1 MHz clock, CAL_EN low",
        runs.printed(D, "en_done", "en_done_us"), "us", EXT, rd)

    add("Noise", "Input noise density, 1 kHz", "follower, .noise estimate",
        runs.printed(D, "noise_curve", "vn_1k_nv"), "nV/rtHz", EXT, rd)
    add("Noise", "Input noise density, 100 kHz", "follower, .noise estimate",
        runs.row("input_noise"), "nV/rtHz", EXT, rs)

    add("Supply", "Supply current", "EN high, follower at 0.3 V, typical corner",
        runs.row("supply_current"), "mA", EXT, rs, only="typ")
    add("Supply", "Supply current, EN low", "every branch off",
        runs.printed(D, "idd_off", "idd_off_na"), "nA", EXT, rd)
    add("Supply", "Current into IBIAS, EN low", "the 5 uA reference left on",
        runs.printed(D, "idd_off", "ibias_pin_ua"), "uA", EXT, rd)
    add("Supply", "Current into OUT, EN low", "10 kOhm to 0.3 V",
        runs.printed(D, "idd_off", "out_off_na"), "nA", EXT, rd)
    add("Supply", "Bias start-up, every branch within 2%", "EN step",
        runs.row("bias_startup"), "us", EXT, rs)

    add("Model", "Unity-gain bandwidth (model)", follower, runs.printed(S, "model", "ugb_mhz"),
        "MHz", MODEL, rs)
    add("Model", "Model against transistors, unity-gain bandwidth", "absolute error",
        runs.row("model_agreement"), "%", MODEL, rs)
    add("Model", "Phase margin (model)", follower, runs.printed(S, "model", "pm_deg"), "deg", MODEL, rs)
    add("Model", "Damping of the inner pole pair (model)", follower, runs.row("model_inner_damping"),
        "", MODEL, rs)

    heavy(runs, add)
    clock(runs, out)

    add("Logic", "Self-checking bench, failed checks", "RTL in Icarus, offsets in LSB/16 steps",
        runs.row("logic_bench"), "", "RTL", rs, only="typ")
    add("Logic", "Reset test, unknown outputs", "RTL in Icarus, four-state",
        runs.row("logic_reset"), "", "RTL", rs, only="typ")
    add("Logic", "Routing violations", "stock OpenROAD flow", runs.row("flow_route"), "", "flow", rs,
        only="typ")
    for row, words in (("flow_setup_slow", "Setup slack, slow (1.08 V, 125 C)"),
                       ("flow_hold_slow", "Hold slack, slow (1.08 V, 125 C)"),
                       ("flow_setup_fast", "Setup slack, fast (1.32 V, -40 C)"),
                       ("flow_hold_fast", "Hold slack, fast (1.32 V, -40 C)")):
        add("Logic", words, "1 MHz clock, 5% derate", runs.row(row), "ns", "flow", rs, only="typ")
    return out


def heavy(runs: Runs, add):
    """The heavy-load mode's figures (HEAVY_LOAD high, 10 kOhm || 1 nF)."""
    S, DH = runs.s, runs.dh
    rs, rh = "sign-off", "datasheet, heavy-load"
    g = "Heavy-load mode"
    f1n = "follower, 10 kOhm || 1 nF to 0.3 V"
    add(g, "DC open-loop gain", f1n, runs.row("hl_dc_gain"), "dB", EXT, rs)
    add(g, "Unity-gain bandwidth", f1n, runs.row("hl_unity_gain_bw"), "MHz", EXT, rs)
    add(g, "Phase margin", f1n, runs.row("hl_phase_margin"), "deg", EXT, rs)
    add(g, "Phase margin, 10 seeds a corner", f1n, runs.row("hl_phase_margin_mismatch"), "deg", EXT, rs)
    add(g, "Loop broken at M5's gate: least gain where its phase lies beyond -180 deg",
        f1n + ", 10 seeds a corner", runs.row("hl_inner_conditional"), "dB", EXT, rs)
    add(g, "Loop broken at M5's gate: gain margin", f1n + ", 10 seeds a corner",
        runs.row("hl_inner_gain_margin"), "dB", EXT, rs)
    add(g, "Slew rate, rising", "follower, 1 nF, 0.2 to 0.4 V, 10% to 90%",
        runs.printed(DH, "slew", "slew_rise_v_us"), "V/us", EXT, rh)
    add(g, "Slew rate, falling", "follower, 1 nF, 0.4 to 0.2 V, 90% to 10%",
        runs.printed(DH, "slew", "slew_fall_v_us"), "V/us", EXT, rh)
    for tag, words in (("1", "1%"), ("0p1", "0.1%")):
        for edge in ("rise", "fall"):
            add(g, f"Settling to {words}, 0.2 V step, {'rising' if edge == 'rise' else 'falling'}",
                "follower, 1 nF", runs.printed(DH, "settle", f"settle_{edge}_{tag}_us"), "us", EXT, rh)
    add(g, "Output within 1 mV, 20 to 25 us after the 0.2 V step", "follower, 1 nF, slow_cold and fast_cold",
        runs.row("hl_step_ringing"), "mV", EXT, rs)
    add(g, "Output within 1 mV, 20 to 25 us after the reconnection, out from vdd",
        "follower, 1 nF, slow_cold and fast_cold", runs.row("hl_reconnect_from_high"), "mV", EXT, rs)
    add(g, "Output within 1 mV, 20 to 25 us after the reconnection, out from vss",
        "follower, 1 nF, slow_cold and fast_cold", runs.row("hl_reconnect_from_low"), "mV", EXT, rs)
    add(g, "Error after the 0.2 V step", f1n + ", 3 seeds a corner", runs.row("hl_follower_error"),
        "mV", EXT, rs)
    add(g, "Input offset before trim", "follower at 0.3 V, 1 nF, 12 seeds",
        runs.row("hl_offset_untrimmed"), "mV", EXT, rs)
    add(g, "Input offset after calibration in the mode", "follower at 0.3 V, 1 nF, 12 seeds",
        runs.row("hl_offset_calibrated"), "mV", EXT, rs)
    add(g, "Share of seeds within +-0.6 mV after calibration", "10,000 seeds a corner",
        runs.printed(S, "model_hl", "offset_share"), "%", MODEL, rs, scale=100)
    add(g, "Trim step (LSB), input-referred", "6-bit DAC, 64 codes",
        runs.printed(S, "model_hl", "offset_lsb_mv"), "mV", MODEL, rs)
    add(g, "Calibration time, EN to DONE", "1 MHz clock, CAL_EN high, EN 0.2 us before a CLK edge, 12 seeds",
        runs.row("hl_calibration_time"), "us", EXT, rs)
    add(g, "EN to DONE, EN rising just after a CLK edge", "1 MHz clock, CAL_EN high",
        runs.printed(DH, "en_done", "en_done_cal_us"), "us", EXT, rh)
    add(g, "EN to DONE without calibration", "1 MHz clock, CAL_EN low",
        runs.printed(DH, "en_done", "en_done_us"), "us", EXT, rh)
    add(g, "Input noise density, 1 kHz", "follower, 1 nF, .noise estimate",
        runs.printed(DH, "noise_curve", "vn_1k_nv"), "nV/rtHz", EXT, rh)
    add(g, "Input noise density, 100 kHz", "follower, 1 nF, .noise estimate",
        runs.printed(DH, "noise_curve", "vn_100k_nv"), "nV/rtHz", EXT, rh)
    add(g, "Supply current", "EN high, follower at 0.3 V, typical corner, 3 seeds",
        runs.row("hl_supply_current"), "mA", EXT, rs, only="typ")
    add(g, "Bias start-up, every branch within 2%", "EN step", runs.row("hl_bias_startup"), "us", EXT, rs)
    add(g, "Model against transistors, unity-gain bandwidth", "absolute error, 1 nF",
        runs.row("hl_model_agreement"), "%", MODEL, rs)


# each mode's periods a bit (rtl/jindamp_cal.sv), the most that it may take
# from EN to DONE, the sign-off row of the offset read at DONE, the whole
# bench's run folders at typical, and a clock above the whole bench's at which
# DONE rose before OUT had recovered (whole bench with tclk set, slow_hot,
# seeds 1 to 3)
PERIODS = {"normal": dict(bit=2, en_done=17, limit_us=20, offset_row="offset_calibrated",
                          whole="typical_sample_1", early_mhz=2.1),
           "heavy-load": dict(bit=8, en_done=58, limit_us=60,
                              offset_row="hl_offset_calibrated", whole="typical_*hl_1*_sample_1",
                              early_mhz=1.41)}


def clock_range(periods: dict, decide_us: float, clock_mhz: float):
    """The calibration clock's range in MHz: at least en_done periods within the
    EN-to-DONE limit; at most the whole bench's clock, or less where a bit's
    periods at that clock would not hold the comparator's slowest decision.
    Returns (low, high, what sets the high end)."""
    if min(decide_us, clock_mhz) <= 0:
        raise ValueError("the decision time and the clock must be positive")
    low = periods["en_done"] / periods["limit_us"]
    by_bit = periods["bit"] / decide_us
    if by_bit < clock_mhz:
        return low, by_bit, "the comparator's decision"
    return low, clock_mhz, "the whole bench's clock"


def whole_clock_mhz(runs: Runs, mode: str) -> float:
    """The clock of the sign-off run's whole bench in MODE, read from CLK in its
    raw file at the typical corner (meas.whole.clock_period)."""
    found = sorted((runs.s / "whole").glob(PERIODS[mode]["whole"]))
    if len(found) != 1:
        raise Missing(f"whole at typical, {mode} mode: {len(found)} run folders in {runs.s}")
    tr = read_raw(found[0] / "whole.raw", [CLK], "time")
    return 1e-6 / clock_period(tr, TYPICAL_VDD)


def clock(runs: Runs, out):
    """The calibration clock's allowed range, each mode: the whole bench's clock
    in the sign-off run, where its seeds hold the offset at DONE, and the
    slowest half-LSB decision after a full-scale one (dr1_comparator, datasheet
    runs at the four corners)."""
    for mode, spec in (("normal", runs.d), ("heavy-load", runs.dh)):
        p = PERIODS[mode]
        decide = max(max(v for _, v in runs.printed(spec, "dr1_comparator", n))
                     for n in ("t_rise_us", "t_fall_us"))
        seeds = len(runs.row(p["offset_row"]))
        low, high, why = clock_range(p, decide, whole_clock_mhz(runs, mode))
        out.append(("Calibration clock", f"CLK frequency, {mode} mode",
                    f"low end: {p['en_done']} periods within {p['limit_us']} us from EN to DONE; "
                    f"high end: {why}, offset at DONE within its limit in {seeds} seeds; "
                    f"{p['bit']} periods a bit against the half-LSB decision after a full-scale "
                    f"one, up to {decide:.2f} us, every corner; at {p['early_mhz']:g} MHz DONE can "
                    f"rise before OUT is within 0.1 mV of its final value",
                    low, None, high, "MHz", EXT,
                    "sign-off, datasheet" if mode == "normal" else "sign-off, datasheet, heavy-load"))


# ---------------------------------------------------------------- loads

MODES = (NORMAL, HEAVY)


def rules_table(rules: dict) -> str:
    lines = ["| mode | rule | limit | sign-off row |",
             "|---|---|---|---|"]
    for mode in MODES:
        lines.append(f"| {mode} | {STABILITY_WORDS[mode]} | - | - |")
        for r in rules[mode]:
            lines.append(f"| {mode} | {r.words} | at least {fmt(r.minimum)} {r.unit} | {r.row} |")
    return "\n".join(lines)


def load_cell(reading: dict, key: str) -> str:
    """min / typ / max of one figure over the corners where the loop is stable,
    and the corners where it is not."""
    pairs = [(c, v[key]) for c, v in reading.items() if not isinstance(v, Unstable)]
    gone = [c for c, v in reading.items() if isinstance(v, Unstable)]
    text = " / ".join(fmt(x) for x in span(pairs)) if pairs else ""
    if gone:
        text += ("; " if text else "") + f"unstable at {corner_words(gone)}"
    return text


def verdict_cell(found) -> str:
    if not found:
        return "yes"
    words = []
    for b in found:
        if b.rule is None:
            words.append(breach_words(b))
        else:
            words.append(f"{b.rule.short} below {fmt(b.rule.minimum)} {b.rule.unit} "
                         f"at {corner_words(b.corners)}")
    return "no: " + and_words(words)


def load_table(runs: Runs) -> str:
    """Each mode's rule figures at every load, min / typ / max over the corners,
    and whether every rule holds at every corner."""
    heads = {r.key: f"{r.short} ({r.unit}), min / typ / max"
             for mode in MODES for r in runs.rules[mode]}
    keys = list(heads)
    head = " | ".join(heads.values())
    lines = [f"| mode | CL (pF) | {head} | every rule at every corner |",
             "|---|---|" + "---|" * len(keys) + "---|"]
    for mode in MODES:
        mine = {r.key for r in runs.rules[mode]}
        for cl, reading in runs.loads(mode).items():
            cells = [load_cell(reading, k) if k in mine else "-" for k in keys]
            found = breaches(reading, runs.rules[mode])
            lines.append(f"| {mode} | {LOAD_PF[cl]} | " + " | ".join(cells)
                         + f" | {verdict_cell(found)} |")
    return "\n".join(lines)


def load_words(runs: Runs) -> dict:
    """The placeholders of doc/datasheet.in.md that the load ranges fill."""
    out, ranges = {}, []
    for mode, tag in ((NORMAL, "NORMAL"), (HEAVY, "HEAVY")):
        r = load_range(runs.loads(mode), runs.rules[mode], TYPICAL_LOAD[mode])
        out[f"{tag}_CL_MIN"] = f"{LOAD_PF[r.low]}"
        out[f"{tag}_CL_MAX"] = f"{LOAD_PF[r.high]}"
        out[f"{tag}_CL_TYP"] = f"{LOAD_PF[TYPICAL_LOAD[mode]]}"
        out[f"{tag}_RANGE"] = f"{LOAD_WORDS[r.low]} to {LOAD_WORDS[r.high]}"
        ranges.append(range_words(mode, r))
        if mode == NORMAL:
            inside = LOADS[LOADS.index(r.low):LOADS.index(r.high) + 1]
            least = min(runs.loads(mode)[cl][c]["pm"] for cl in inside for c in CORNERS)
            out["NORMAL_PM"] = f"{math.floor(least)}"
    out["LOADRANGES"] = "\n\n".join(ranges)
    out["LOADRULES"] = rules_table(runs.rules)
    out["LOADTABLE"] = load_table(runs)
    return out


# ---------------------------------------------------------------- curves

def _save(fig, path):
    fig.tight_layout()
    fig.savefig(path, dpi=80)
    plt.close(fig)


def curve_loop(runs: Runs, path: Path):
    fig, (a1, a2) = plt.subplots(2, 1, figsize=(6.4, 5.2), sharex=True)
    for c in CORNERS:
        d = runs.s / "loop" / c
        vf, jf, node, src = OUT_PROBE
        f, T = read_tian(d / vf, d / jf, node, src)
        a1.semilogx(f, 20 * np.log10(np.abs(T)), label=c)
        a2.semilogx(f, np.degrees(np.unwrap(np.angle(T))), label=c)
    m = json.loads((runs.s / "model" / "typical" / "model.json").read_text())
    if m.get("margins"):
        a1.axvline(m["margins"]["ugb_hz"], color="k", ls=":", lw=1, label="model UGB, typical")
    a1.axhline(0, color="grey", lw=0.5)
    a1.set_ylabel("loop gain (dB)")
    a1.legend(fontsize=7)
    a1.set_ylim(-60, 110)
    a2.axhline(-180, color="grey", lw=0.5)
    a2.set_ylabel("phase (deg)")
    a2.set_xlabel("frequency (Hz)")
    a1.set_title("Loop gain of the follower (transistors, extracted core blocks)", fontsize=9)
    _save(fig, path)


def curve_step(runs: Runs, path: Path):
    """The rising edges, from 0.2 us before the input's step to 2 us after it."""
    fig, (a1, a2) = plt.subplots(1, 2, figsize=(7.5, 3.2))
    tr = read_raw(runs.d / "settle" / "typical" / "settle.raw", ["v(inp)", "v(out)"], "time")
    inp = tr["v(inp)"]
    t0 = tr.axis[np.argmax(inp > 0.5 * (inp.min() + inp.max()))]
    w = (tr.axis > t0 - 0.2e-6) & (tr.axis < t0 + 2e-6)
    a1.plot((tr.axis[w] - t0) * 1e6, inp[w], lw=0.8, label="inp")
    a1.plot((tr.axis[w] - t0) * 1e6, tr["v(out)"][w], lw=1.0, label="out")
    a1.set_xlabel("time from the input's step (us)")
    a1.set_ylabel("V")
    a1.set_title("0.2 V step, 100 pF, typical", fontsize=9)
    a1.legend(fontsize=7)
    for name, label in (("step_small.raw", "out, 100 pF"), ("step_small_470p.raw", "out, 470 pF")):
        tr = read_raw(runs.d / "step_small" / "typical" / name, ["v(inp)", "v(out)"], "time")
        inp = tr["v(inp)"]
        t0 = tr.axis[np.argmax(inp > 0.305)]
        w = (tr.axis > t0 - 0.2e-6) & (tr.axis < t0 + 2e-6)
        if label.endswith("100 pF"):
            a2.plot((tr.axis[w] - t0) * 1e6, 1e3 * (inp[w] - 0.3), lw=0.8, label="inp")
        a2.plot((tr.axis[w] - t0) * 1e6, 1e3 * (tr["v(out)"][w] - 0.3), lw=1.0, label=label)
    a2.set_xlabel("time from the input's step (us)")
    a2.set_ylabel("mV from 0.3 V")
    a2.set_title("10 mV step, typical", fontsize=9)
    a2.legend(fontsize=7)
    _save(fig, path)


def curve_offset(runs: Runs, path: Path):
    fig, (a1, a2) = plt.subplots(1, 2, figsize=(7.5, 3.2))
    raw = [v for _, v in runs.row("offset_untrimmed")]
    cal = [v for _, v in runs.row("offset_calibrated")]
    a1.hist(raw, bins=20, alpha=0.6, label="before trim")
    a1.hist(cal, bins=20, alpha=0.8, label="after calibration")
    a1.set_xlabel("input offset (mV)")
    a1.set_ylabel("seeds")
    a1.set_title(f"Transistors: {len(raw)} seeds, four corners", fontsize=9)
    a1.legend(fontsize=7)
    for c in CORNERS:
        m = json.loads((runs.s / "model" / c / "model.json").read_text())
        a2.hist(m["record_after_mv"], bins=40, histtype="step", label=c)
    a2.axvline(-0.6, color="k", lw=0.8, ls="--")
    a2.axvline(0.6, color="k", lw=0.8, ls="--")
    a2.set_xlabel("offset after calibration (mV)")
    a2.set_title("Model: 2,000 of its 10,000 seeds a corner", fontsize=9)
    a2.legend(fontsize=7)
    _save(fig, path)


def curve_noise(runs: Runs, path: Path):
    fig, a = plt.subplots(figsize=(6.4, 3.4))
    for c in CORNERS:
        tr = read_raw(runs.d / "noise_curve" / c / "noise_curve.raw", ["inoise_spectrum"], "frequency")
        a.loglog(np.real(tr.axis), 1e9 * np.abs(tr["inoise_spectrum"]), label=c)
    a.axhline(25, color="k", lw=0.8, ls="--")
    a.set_xlabel("frequency (Hz)")
    a.set_ylabel("input noise (nV/rtHz)")
    a.set_title("Input noise density, follower (.noise estimate)", fontsize=9)
    a.legend(fontsize=7)
    _save(fig, path)


TYPICAL_VDD = 1.2


def calibration_codes(path: Path, vdd: float = TYPICAL_VDD):
    """The trim code of a whole-bench raw file as the logic holds it: (times in s,
    codes), one a CLK rising edge (meas.whole.held_codes)."""
    return held_codes(read_raw(path, [CLK, *CODE_BITS], "time"), vdd)


def curve_calibration(runs: Runs, path: Path):
    raw = runs.s / "whole" / "typical_sample_1" / "whole.raw"
    tr = read_raw(raw, ["v(en)", "v(done)", "v(out)", "v(xj.cal)"], "time")
    edges, codes = calibration_codes(raw)
    t = tr.axis * 1e6
    fig, (a1, a2, a3) = plt.subplots(3, 1, figsize=(6.4, 5.0), sharex=True)
    a1.plot(t, tr["v(out)"], lw=0.8)
    a1.set_ylabel("out (V)")
    a2.step(np.append(edges, tr.axis[-1]) * 1e6, np.append(codes, codes[-1]),
            where="post", lw=0.8)
    a2.set_ylabel("code")
    a3.plot(t, tr["v(en)"], lw=0.8, label="en")
    a3.plot(t, tr["v(xj.cal)"], lw=0.8, label="cal")
    a3.plot(t, tr["v(done)"], lw=0.8, label="done")
    a3.set_ylabel("V")
    a3.set_xlabel("time (us)")
    a3.legend(fontsize=7)
    a1.set_title("Calibration at enable, typical corner, seed 1: sign-off run, whole bench,\n"
                 "extracted, whole core; code read "
                 f"{CODE_SETTLE * 1e9:.0f} ns after each CLK rising edge", fontsize=8)
    _save(fig, path)


def curve_pm_load(runs: Runs, path: Path):
    """Above, the phase margin at OUT in both modes (normal solid, heavy-load
    dashed); below, the heavy-load mode's figures of the loop broken at M5's gate.
    A load whose loop fails the stability rules at a corner has no point there."""
    fig, (a1, a2) = plt.subplots(2, 1, figsize=(6.4, 6.0), sharex=True)
    missing = []
    for mode, style in ((NORMAL, "o-"), (HEAVY, "s--")):
        loads = runs.loads(mode)
        for i, c in enumerate(CORNERS):
            pts = [(LOAD_PF[cl], r[c]["pm"]) for cl, r in loads.items()
                   if not isinstance(r[c], Unstable)]
            a1.semilogx([p for p, _ in pts], [m for _, m in pts], style, color=f"C{i}",
                        label=f"{mode}, {c}", ms=4)
        gone = [f"{LOAD_PF[cl]}" for cl, r in loads.items()
                if all(isinstance(v, Unstable) for v in r.values())]
        if gone:
            missing.append(f"{mode} mode at {', '.join(gone)} pF")
    title = "Phase margin at OUT: datasheet runs, extracted, whole core"
    if missing:
        title += "\nunstable at every corner: " + "; ".join(missing)
    a1.set_title(title, fontsize=8)
    limits = {r.key: r.minimum for r in runs.rules[HEAVY]}
    a1.axhline(limits["pm"], color="k", lw=0.8, ls=":")
    a1.set_ylabel("phase margin (deg)")
    a1.legend(fontsize=6, ncol=2)
    heavy = runs.loads(HEAVY)
    for key, style, words in (("gm_inner", "s-", "gain margin"),
                              ("cond_inner", "^--", "least gain beyond -180 deg")):
        for i, c in enumerate(CORNERS):
            pts = [(LOAD_PF[cl], r[c][key]) for cl, r in heavy.items()
                   if not isinstance(r[c], Unstable)]
            a2.semilogx([p for p, _ in pts], [v for _, v in pts], style, color=f"C{i}",
                        label=f"{words}, {c}", ms=4)
    a2.axhline(limits["gm_inner"], color="k", lw=0.8, ls=":")
    a2.set_title("Heavy-load mode, loop broken at M5's gate", fontsize=8)
    a2.set_xlabel("load capacitance (pF), with 10 kOhm")
    a2.set_ylabel("dB")
    a2.legend(fontsize=6, ncol=2)
    _save(fig, path)


def curve_step_heavy(runs: Runs, path: Path):
    """The heavy-load mode's 0.2 V step into 1 nF at the four corners, both edges."""
    fig, (a1, a2) = plt.subplots(1, 2, figsize=(7.5, 3.2), sharey=True)
    for c in CORNERS:
        d = runs.dh / "settle" / corner_folder(runs.dh, "settle", c)
        tr = read_raw(d / "settle.raw", ["v(inp)", "v(out)"], "time")
        inp, out = tr["v(inp)"], tr["v(out)"]
        mid = 0.5 * (inp.min() + inp.max())
        up = tr.axis[np.argmax(inp > mid)]
        down = tr.axis[np.argmax((tr.axis > up + 1e-6) & (inp < mid))]
        for a, t0 in ((a1, up), (a2, down)):
            w = (tr.axis > t0 - 1e-6) & (tr.axis < t0 + 8e-6)
            a.plot((tr.axis[w] - t0) * 1e6, out[w], lw=1.0, label=c)
    a1.set_title("rising, heavy-load mode, 10 kOhm || 1 nF", fontsize=9)
    a2.set_title("falling", fontsize=9)
    for a in (a1, a2):
        a.set_xlabel("time from the input's step (us)")
    a1.set_ylabel("out (V)")
    a1.legend(fontsize=7)
    _save(fig, path)


# ---------------------------------------------------------------- text

def write(runs: Runs, labels: dict, doc: Path):
    rows = table(runs)
    curves = {
        "datasheet_loop_gain.png": curve_loop,
        "datasheet_step.png": curve_step,
        "datasheet_offset.png": curve_offset,
        "datasheet_noise.png": curve_noise,
        "datasheet_calibration.png": curve_calibration,
        "datasheet_pm_load.png": curve_pm_load,
        "datasheet_step_heavy.png": curve_step_heavy,
    }
    for name, fn in curves.items():
        fn(runs, doc / name)
    text = (doc / "datasheet.in.md").read_text()
    lines = ["| parameter | conditions | min | typ | max | unit | source | run |",
             "|---|---|---|---|---|---|---|---|"]
    group = None
    for g, par, cond, lo, t, hi, unit, src, run in rows:
        if g != group:
            lines.append(f"| **{g}** | | | | | | | |")
            group = g
        cond = cond.replace("|", "\\|")
        lines.append(f"| {par} | {cond} | {fmt(lo)} | {fmt(t)} | {fmt(hi)} | {unit} | {src} | {run} |")
    text = text.replace("@TABLE@", "\n".join(lines))
    # a lower bound, so rounded down
    hl_ugb = min(v for _, v in runs.row("hl_unity_gain_bw"))
    text = text.replace("@HLUGB@", f"{math.floor(hl_ugb * 100) / 100:.2f}")
    for k, v in {**load_words(runs), **labels}.items():
        text = text.replace(f"@{k.upper()}@", v)
    left = sorted(set(re.findall(r"@[A-Z_]+@", text)))
    if left:
        raise Missing(f"doc/datasheet.in.md: nothing fills {', '.join(left)}")
    head = ("<!-- Generated by doc/datasheet.py from doc/datasheet.in.md and the runs named "
            "below; do not edit by hand: run `make datasheet`. -->\n")
    (doc / "datasheet.md").write_text(head + text)


def main(argv=None):
    ap = argparse.ArgumentParser(description=__doc__)
    ap.add_argument("--signoff", type=Path, default=ROOT / "build/signoff/jindamp/spec")
    ap.add_argument("--datasheet", type=Path, default=ROOT / "build/datasheet/spec")
    ap.add_argument("--datasheet-hl", type=Path, default=ROOT / "build/datasheet_hl/spec",
                    help="the datasheet run in the heavy-load mode (hl = 1, 1 nF)")
    ap.add_argument("--signoff-run", required=True, help="words naming the sign-off run")
    ap.add_argument("--datasheet-run", required=True, help="words naming the datasheet run")
    ap.add_argument("--doc", type=Path, default=ROOT / "doc")
    a = ap.parse_args(argv)
    try:
        runs = Runs(a.signoff, a.datasheet, a.datasheet_hl)
        write(runs, {"signoff": a.signoff_run, "datasheet": a.datasheet_run}, a.doc)
    except (Missing, NoRange, RawError, WholeError, OSError, KeyError, ValueError) as exc:
        print(f"datasheet: {type(exc).__name__}: {exc}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
