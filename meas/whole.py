"""Figures of the whole-amplifier transient (follower, OUT tied to INN).

The bench writes one transient raw file with VECTORS. Every time is found
from the signals (logic edges at vdd/2, interpolated), never assumed:

1. en rises with cal_en low: untrimmed, code 100000; done rises.
   offset_raw_mv = mean(out - inp) over the last 0.5 us before en falls.
2. en falls, cal_en is high, en rises again: calibration.
   cal_time_us   = done's rise after that en rise - that en rise.
   offset_mv     = out - inp at done's rise.
   offset_1us_mv = out - inp one microsecond after done's rise.
   code          = t5..t0 at done's rise (0..63).
   recon_out_v   = out just before the last fall of cal (the core's
                   calibration signal, v(xj.cal)) before done: the level that
                   the last decision left out at when the loop reconnects.
3. idd_ma = -mean(i(vdd)) from 0.5 us after done to inp's first move
   (first departure of inp by more than INP_MOVE_V from its rest value).
4. inp steps up (here 0.2 -> 0.4 V): settle_us from the step's midpoint
   crossing to the last time |out - v_final| > 1 % of the step, v_final =
   mean(out) over the last 0.2 us, where out may move by no more than 1 %
   of the band (else NotSettled: a drifting mean would carry the band along
   with the signal); step_error_mv = mean(out - inp) there.

Means are time-weighted (the transient step is not uniform). A missing
event raises MissingEvent naming it; a signal that is present but wrong
raises BadSignal; an output still outside the band raises NotSettled.
"""
from __future__ import annotations

from dataclasses import dataclass

import numpy as np

from .raw import read_raw

CODE_BITS = ("v(t5)", "v(t4)", "v(t3)", "v(t2)", "v(t1)", "v(t0)")  # MSB first
CAL = "v(xj.cal)"           # the core's cal, inside the bench's instance XJ
CLK = "v(clk)"
VECTORS = ("v(en)", "v(cal_en)", "v(done)", "v(inp)", "v(out)",
           "i(vdd)") + CODE_BITS + (CAL,)
UNTRIMMED_CODE = 0b100000
OFFSET_WINDOW = 0.5e-6     # before en's first fall
RECOVERY_READ = 1e-6       # after done: the second offset reading
IDD_DELAY = 0.5e-6         # after done, before the supply window opens
FINAL_WINDOW = 0.2e-6      # end of run: v_final and step error
SETTLE_BAND = 0.01         # of the step
FINAL_DRIFT = 0.01         # of the band: largest out drift in the final window
INP_MOVE_V = 1e-3          # inp departs from rest by more than this: a move
MIN_STEP_V = 10e-3         # a smaller rise of inp is not a step
CODE_SETTLE = 50e-9        # after a CLK rising edge: the flops' outputs have settled


class WholeError(Exception):
    """The whole-bench figures cannot be measured."""


class MissingEvent(WholeError):
    """An expected edge or move never happens."""


class BadSignal(WholeError):
    """A signal is present but not as the timeline requires."""


class NotSettled(WholeError):
    """out is still outside the settling band too late in the run."""


@dataclass(frozen=True)
class Timeline:
    en_rise1: float
    done_rise1: float
    en_fall1: float
    en_rise2: float
    done_rise2: float


def read_whole(path):
    """Read the whole-bench raw file (all of VECTORS, time axis)."""
    return read_raw(path, VECTORS, "time")


def _edges(t, v, level, rising):
    hi = v >= level
    idx = np.nonzero((~hi[:-1] & hi[1:]) if rising else (hi[:-1] & ~hi[1:]))[0]
    dv = v[idx + 1] - v[idx]
    return t[idx] + (level - v[idx]) * (t[idx + 1] - t[idx]) / dv


def _first(times, after, what, before=np.inf):
    sel = times[(times > after) & (times < before)]
    if sel.size == 0:
        raise MissingEvent(what)
    return float(sel[0])


def _at(t, v, tx):
    return float(np.interp(tx, t, v))


def window_mean(t, v, a, b):
    """The time-weighted mean of v over a..b (a < b, inside the run), with the
    window's ends interpolated."""
    inside = (t > a) & (t < b)
    tt = np.concatenate(([a], t[inside], [b]))
    vv = np.concatenate(([_at(t, v, a)], v[inside], [_at(t, v, b)]))
    return float(np.trapezoid(vv, tt) / (b - a))


def _mean(t, v, a, b, what):
    if not (t[0] <= a < b <= t[-1]):
        raise BadSignal(f"{what}: window {a * 1e6:.3f}..{b * 1e6:.3f} us is "
                        f"outside the run {t[0] * 1e6:.3f}..{t[-1] * 1e6:.3f} us")
    return window_mean(t, v, a, b)


def _check_vdd(vdd):
    try:
        vdd = float(vdd)
    except (TypeError, ValueError) as exc:
        raise BadSignal(f"supply voltage {vdd!r} is not a number") from exc
    if not np.isfinite(vdd) or vdd <= 0:
        raise BadSignal(f"supply voltage {vdd!r} must be positive")
    return vdd


def code_at(tr, vdd, tx):
    """Trim code from t5..t0 at time tx; a bit between 25 % and 75 % of vdd
    is not a logic level and raises BadSignal."""
    vdd = _check_vdd(vdd)
    t = tr.axis
    code = 0
    for name in CODE_BITS:
        v = _at(t, tr[name], tx)
        if 0.25 * vdd < v < 0.75 * vdd:
            raise BadSignal(f"{name} = {v:.3f} V at {tx * 1e6:.3f} us: not a "
                            "logic level")
        code = (code << 1) | int(v >= 0.5 * vdd)
    return code


def held_codes(tr, vdd, settle=CODE_SETTLE):
    """The trim code as the logic holds it: t5..t0 read settle after each rising
    edge of CLK (at vdd/2, interpolated) and held to the next edge. Returns
    (edge times, codes); edges too close to the run's end to be read are left
    out. The bits of one edge may change a few ps apart, so a code read at an
    arbitrary instant can be one that the flops never held."""
    vdd = _check_vdd(vdd)
    t = tr.axis
    edges = _edges(t, tr[CLK], 0.5 * vdd, True)
    edges = edges[edges + settle <= t[-1]]
    if edges.size == 0:
        raise MissingEvent("clk never rises")
    if edges.size > 1 and np.min(np.diff(edges)) <= settle:
        raise BadSignal(f"clk rises twice within {settle * 1e9:.0f} ns: the bits "
                        "cannot be read between its edges")
    codes = np.array([code_at(tr, vdd, e + settle) for e in edges])
    return edges, codes


CLOCK_SPREAD = 0.01        # largest spread of CLK's edge spacings, of their mean


def clock_period(tr, vdd):
    """CLK's period in s: the mean spacing of its rising edges (at vdd/2,
    interpolated). Fewer than two edges raise MissingEvent; spacings that
    differ by more than CLOCK_SPREAD of their mean raise BadSignal, since such
    a clock has no one period."""
    vdd = _check_vdd(vdd)
    edges = _edges(tr.axis, tr[CLK], 0.5 * vdd, True)
    if edges.size < 2:
        raise MissingEvent(f"clk rises {edges.size} times: no period")
    gaps = np.diff(edges)
    mean = float(np.mean(gaps))
    if np.ptp(gaps) > CLOCK_SPREAD * mean:
        raise BadSignal(f"clk's edge spacings run from {gaps.min() * 1e6:.3f} to "
                        f"{gaps.max() * 1e6:.3f} us: no one period")
    return mean


def timeline(tr, vdd) -> Timeline:
    vdd = _check_vdd(vdd)
    t = tr.axis
    half = 0.5 * vdd
    en_up = _edges(t, tr["v(en)"], half, True)
    en_dn = _edges(t, tr["v(en)"], half, False)
    done_up = _edges(t, tr["v(done)"], half, True)

    en_rise1 = _first(en_up, -np.inf, "en never rises")
    if _at(t, tr["v(cal_en)"], en_rise1) >= half:
        raise BadSignal("cal_en is high at the first en rise: no untrimmed "
                        "phase")
    en_fall1 = _first(en_dn, en_rise1, "en never falls after its first rise")
    done_rise1 = _first(done_up, en_rise1, "done does not rise during the "
                        "first (untrimmed) enable", before=en_fall1)
    en_rise2 = _first(en_up, en_fall1, "en does not rise again after its "
                      "first fall (no calibration run)")
    if _at(t, tr["v(cal_en)"], en_rise2) < half:
        raise BadSignal("cal_en is low at the second en rise: no "
                        "calibration run")
    done_rise2 = _first(done_up, en_rise2, "done never rises after the "
                        "calibration enable")
    later_fall = en_dn[en_dn > en_rise2]
    if later_fall.size:
        raise BadSignal(f"en falls at {later_fall[0] * 1e6:.3f} us, after the "
                        "calibration enable; it must stay high to the end")
    return Timeline(en_rise1, done_rise1, en_fall1, en_rise2, done_rise2)


def untrimmed(tr, vdd, tl: Timeline) -> dict:
    t = tr.axis
    a, b = tl.en_fall1 - OFFSET_WINDOW, tl.en_fall1
    if a < tl.done_rise1:
        raise BadSignal(f"only {(b - tl.done_rise1) * 1e6:.3f} us between "
                        f"done and en's fall; the offset window needs "
                        f"{OFFSET_WINDOW * 1e6:.1f} us")
    for tx in (a, b - 1e-3 * OFFSET_WINDOW):
        code = code_at(tr, vdd, tx)
        if code != UNTRIMMED_CODE:
            raise BadSignal(f"code {code:06b} during the untrimmed phase, "
                            f"expected {UNTRIMMED_CODE:06b}")
    d = _mean(t, tr["v(out)"] - tr["v(inp)"], a, b, "untrimmed offset")
    return {"offset_raw_mv": d * 1e3}


def calibration(tr, vdd, tl: Timeline) -> dict:
    t = tr.axis
    td = tl.done_rise2
    tr1 = td + RECOVERY_READ
    if tr1 > t[-1]:
        raise MissingEvent("the run ends less than 1 us after done")
    cal_dn = _edges(t, tr[CAL], 0.5 * _check_vdd(vdd), False)
    recon = cal_dn[(cal_dn > tl.en_rise2) & (cal_dn < td)]
    if recon.size == 0:
        raise MissingEvent("cal does not fall between the calibration enable "
                           "and done")
    t_recon = float(recon[-1])
    # the sample before cal's fall, where the edge has not yet moved out
    before = t[t < t_recon - 1e-9]
    if before.size == 0:
        raise BadSignal("no sample before cal's fall")

    def offset(tx):
        return (_at(t, tr["v(out)"], tx) - _at(t, tr["v(inp)"], tx)) * 1e3

    return {"cal_time_us": (td - tl.en_rise2) * 1e6,
            "offset_mv": offset(td),
            "offset_1us_mv": offset(tr1),
            "code": code_at(tr, vdd, td),
            "recon_out_v": _at(t, tr["v(out)"], float(before[-1]))}


def _inp_move(tr, tl: Timeline):
    """(window start, time of inp's first move after calibration)."""
    t, inp = tr.axis, tr["v(inp)"]
    t0 = tl.done_rise2 + IDD_DELAY
    if t0 >= t[-1]:
        raise MissingEvent("the run ends less than 0.5 us after done")
    rest = _at(t, inp, tl.done_rise2)
    seg = (t >= tl.done_rise2) & (t <= t0)
    if np.any(np.abs(inp[seg] - rest) > INP_MOVE_V):
        raise BadSignal("inp moves within 0.5 us of done; no rest window")
    dev = np.abs(inp - rest) - INP_MOVE_V
    ups = _edges(t, dev, 0.0, True)
    t_move = _first(ups, t0, "inp never moves after calibration")
    return t0, t_move


def quiescent(tr, vdd, tl: Timeline) -> dict:
    t0, t_move = _inp_move(tr, tl)
    idd = -_mean(tr.axis, tr["i(vdd)"], t0, t_move, "supply current")
    if idd <= 0:
        raise BadSignal(f"i(vdd) mean is {-idd * 1e3:.4g} mA: the circuit "
                        "does not draw from vdd (sign or wiring)")
    return {"idd_ma": idd * 1e3}


def step(tr, vdd, tl: Timeline) -> dict:
    t, inp, out = tr.axis, tr["v(inp)"], tr["v(out)"]
    _, t_move = _inp_move(tr, tl)
    t_end = float(t[-1])
    a = t_end - FINAL_WINDOW
    if a <= t_move:
        raise MissingEvent("no time for a step after inp's first move")
    after = t >= t_move
    i_lo = int(np.argmin(np.where(after, inp, np.inf)))
    v_lo = float(inp[i_lo])
    v_hi = _mean(t, inp, a, t_end, "final inp")
    size = v_hi - v_lo
    if size < MIN_STEP_V:
        raise MissingEvent(f"no rising step on inp after its first move "
                           f"(rise {size * 1e3:.2f} mV)")
    tail = t >= a
    if np.ptp(inp[tail]) > SETTLE_BAND * size:
        raise BadSignal("inp is still moving in the last 0.2 us")
    v_mid = 0.5 * (v_lo + v_hi)
    t_step = _first(_edges(t, inp, v_mid, True), float(t[i_lo]),
                    "inp never crosses its step midpoint")
    # where the step starts: last time before t_step inp sat at its low level
    low = (t <= t_step) & (inp <= v_lo + SETTLE_BAND * size)
    t_start = float(t[np.nonzero(low)[0][-1]])
    v_final = _mean(t, out, a, t_end, "final out")
    drift = float(np.ptp(out[tail]))
    if drift > FINAL_DRIFT * SETTLE_BAND * size:
        raise NotSettled(f"out drifts {drift * 1e3:.3f} mV in the last 0.2 us: "
                         "not settled, no final value")
    moved = v_final - _at(t, out, t_start)
    if not 0.5 * size < moved < 1.5 * size:
        raise BadSignal(f"out moves {moved * 1e3:.2f} mV for a "
                        f"{size * 1e3:.2f} mV step on inp: not following")
    band = SETTLE_BAND * size
    dev = np.abs(out - v_final)
    idx = np.nonzero((t >= t_step) & (dev > band))[0]
    if idx.size == 0:
        raise BadSignal("out is inside the band already at the step's "
                        "midpoint: not following")
    j = int(idx[-1])
    if j >= len(t) - 1:
        raise NotSettled("out is outside the band at the end of the run")
    x = (dev[j] - band) / (dev[j] - dev[j + 1])
    t_settled = float(t[j] + x * (t[j + 1] - t[j]))
    if t_settled > a:
        raise NotSettled(f"out settles at {t_settled * 1e6:.3f} us, inside "
                         "the final 0.2 us window")
    err = _mean(t, out - inp, a, t_end, "step error")
    return {"settle_us": (t_settled - t_step) * 1e6,
            "step_error_mv": err * 1e3}


def measure(tr, vdd) -> dict:
    """All whole-bench figures from traces read by read_whole()."""
    tl = timeline(tr, vdd)
    figs = {}
    figs.update(untrimmed(tr, vdd, tl))
    figs.update(calibration(tr, vdd, tl))
    figs.update(quiescent(tr, vdd, tl))
    figs.update(step(tr, vdd, tl))
    return figs
