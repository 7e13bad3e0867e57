"""Datasheet figures that need more than .meas: settling of a step, and output swing from gain against level.

Settling (settle_times): the input's steps are found at the midpoint of its
two levels. For each step, v_final is the time-weighted mean of out over the
last FINAL_WINDOW before the next step (or the run's end), and the settling
time to a band b (a fraction of the step) runs from the input's midpoint
crossing to the last time that |out - v_final| > b * step, interpolated. out
must move by 0.5 to 1.5 times the input's step, in its direction; its
peak-to-peak in the final window (the numeric floor, plus any drift left) must
be at most FLOOR_SHARE of the tightest band, else NotSettled.

Swing (swing_limits): from the open-loop gain at each output level of a sweep,
the lowest and highest output levels at which the gain is within drop_db of
its value at the reference level (the common mode), interpolated linearly in
dB between sweep points. A sweep that never falls that far on a side, or that
does not pass through the reference level, raises NoLimit or BadInput.
"""
from __future__ import annotations

from dataclasses import dataclass
from pathlib import Path

import numpy as np

from meas.whole import window_mean

FINAL_WINDOW = 1e-6     # s, before the next step: v_final
FLOOR_SHARE = 0.25      # largest out peak-to-peak there, of the tightest band
MIN_STEP_V = 10e-3      # a smaller input swing is not a step
LEVEL_BAND = 1e-3       # of the step: the input sits at a level


class DatasheetError(Exception):
    """A datasheet figure cannot be measured."""


class BadInput(DatasheetError):
    """Missing, garbled or inconsistent input."""


class NotSettled(DatasheetError):
    """out is still moving where its final value is read."""


class NoLimit(DatasheetError):
    """The sweep never reaches the stated gain drop on one side."""


@dataclass(frozen=True)
class Step:
    rising: bool
    t_mid: float        # the input's midpoint crossing
    size: float         # the input's step, V (signed)
    v_final: float      # out's final level
    floor: float        # out's peak-to-peak in the final window, V
    settle: dict        # band (fraction of the step) -> seconds from t_mid


def _check_trace(t, *vs):
    t = np.asarray(t, dtype=float)
    if t.ndim != 1 or t.size < 3:
        raise BadInput("the time axis must be 1-D with at least 3 points")
    out = []
    for v in vs:
        v = np.asarray(v, dtype=float)
        if v.shape != t.shape:
            raise BadInput(f"a trace of shape {v.shape} against a time axis "
                           f"of shape {t.shape}")
        out.append(v)
    if not all(np.all(np.isfinite(a)) for a in [t, *out]):
        raise BadInput("a trace holds NaN or infinite values")
    if np.any(np.diff(t) <= 0):
        raise BadInput("time must be strictly increasing")
    return (t, *out)


def _crossings(t, v, level):
    """(time, rising) of every crossing of level, interpolated."""
    hi = v >= level
    idx = np.nonzero(hi[:-1] != hi[1:])[0]
    x = (level - v[idx]) / (v[idx + 1] - v[idx])
    return [(float(t[i] + f * (t[i + 1] - t[i])), bool(hi[i + 1]))
            for i, f in zip(idx, x)]


def settle_times(t, vin, vout, bands=(1e-3, 1e-4)) -> list[Step]:
    """Every step of vin, in time order, with out's settling to each band."""
    t, vin, vout = _check_trace(t, vin, vout)
    if not bands or min(bands) <= 0:
        raise BadInput("bands must be positive fractions of the step")
    # the two levels: medians of the samples either side of the middle of
    # the range (the pin's kick-back at each edge stretches min and max)
    mid0 = 0.5 * (float(vin.min()) + float(vin.max()))
    lo = float(np.median(vin[vin < mid0])) if np.any(vin < mid0) else mid0
    hi = float(np.median(vin[vin >= mid0]))
    if hi - lo < MIN_STEP_V:
        raise BadInput(f"the input moves {1e3 * (hi - lo):.2f} mV: no step")
    cross = _crossings(t, vin, 0.5 * (lo + hi))
    if not cross:
        raise BadInput("the input never crosses its midpoint")
    # where each step starts: the input's last sample at its old level
    starts = []
    for t_mid, rising in cross:
        old = lo if rising else hi
        at_old = (t <= t_mid) & (np.abs(vin - old) <= LEVEL_BAND * (hi - lo))
        if not np.any(at_old):
            raise BadInput(f"the input is never at its old level before the "
                           f"step at {t_mid * 1e6:.3f} us")
        starts.append(float(t[np.nonzero(at_old)[0][-1]]))
    steps = []
    for k, (t_mid, rising) in enumerate(cross):
        # the final window ends where the next step starts (out moves with
        # the input's edge, before its midpoint)
        t_end = starts[k + 1] if k + 1 < len(cross) else float(t[-1])
        t_start = starts[k]
        a = t_end - FINAL_WINDOW
        if a <= t_mid:
            raise BadInput(f"the step at {t_mid * 1e6:.3f} us is held less "
                           f"than the {FINAL_WINDOW * 1e6:.1f} us final window")
        size = window_mean(t, vin, a, t_end) - float(np.interp(t_start, t, vin))
        if abs(size) < MIN_STEP_V or (size > 0) != rising:
            raise BadInput(f"the input's step at {t_mid * 1e6:.3f} us is "
                           f"{1e3 * size:.2f} mV")
        v_final = window_mean(t, vout, a, t_end)
        moved = v_final - float(np.interp(t_start, t, vout))
        if not 0.5 < moved / size < 1.5:
            raise BadInput(f"out moves {1e3 * moved:.2f} mV for a "
                           f"{1e3 * size:.2f} mV step: not following")
        tail = (t >= a) & (t <= t_end)
        floor = float(np.ptp(vout[tail]))
        if floor > FLOOR_SHARE * min(bands) * abs(size):
            raise NotSettled(f"out moves {1e6 * floor:.2f} uV in the final "
                             f"window of the step at {t_mid * 1e6:.3f} us, "
                             f"more than {FLOOR_SHARE:g} of the "
                             f"{100 * min(bands):g} % band")
        seg = (t >= t_mid) & (t <= t_end)
        dev = np.abs(vout - v_final)
        settle = {}
        for band in bands:
            b = band * abs(size)
            idx = np.nonzero(seg & (dev > b))[0]
            if idx.size == 0:
                raise BadInput(f"out is inside the {100 * band:g} % band at "
                               f"the step's midpoint ({t_mid * 1e6:.3f} us)")
            j = int(idx[-1])
            if j + 1 >= t.size or t[j + 1] > t_end:
                raise NotSettled(f"out is outside the {100 * band:g} % band "
                                 "at the end of the step")
            x = (dev[j] - b) / (dev[j] - dev[j + 1])
            ts = float(t[j] + x * (t[j + 1] - t[j]))
            if ts > a:
                raise NotSettled(f"out reaches the {100 * band:g} % band only "
                                 "inside the final window")
            settle[band] = ts - t_mid
        steps.append(Step(rising, t_mid, size, v_final, floor, settle))
    return steps


def read_table(path, names) -> dict:
    """Columns of a table written by ngspice's wrdata with wr_vecnames and
    wr_singlescale: a header of names, then rows of numbers."""
    path = Path(path)
    if not path.is_file():
        raise BadInput(f"{path} does not exist")
    lines = [ln for ln in path.read_text().splitlines() if ln.strip()]
    if len(lines) < 2:
        raise BadInput(f"{path} holds no rows")
    header = lines[0].split()
    missing = [n for n in names if n not in header]
    if missing:
        raise BadInput(f"{path} lacks columns {missing} (has {header})")
    rows = []
    for k, ln in enumerate(lines[1:], start=2):
        cells = ln.split()
        if len(cells) != len(header):
            raise BadInput(f"{path} line {k}: {len(cells)} values for "
                           f"{len(header)} columns")
        try:
            rows.append([float(c) for c in cells])
        except ValueError as exc:
            raise BadInput(f"{path} line {k}: {exc}") from exc
    data = np.array(rows)
    if not np.all(np.isfinite(data)):
        raise BadInput(f"{path} holds NaN or infinite values")
    return {n: data[:, header.index(n)] for n in names}


def swing_limits(out_v, aol_db, ref_v=0.3, drop_db=6.0):
    """(lowest out, highest out, gain at ref_v in dB) where the gain stays
    within drop_db of its value at ref_v. out_v is in sweep order (it may
    flatten where out saturates); the sweep must pass through ref_v."""
    out_v = np.asarray(out_v, dtype=float)
    g = np.asarray(aol_db, dtype=float)
    if out_v.ndim != 1 or out_v.shape != g.shape or out_v.size < 3:
        raise BadInput("out and gain must be 1-D, of one length, at least 3")
    if not (np.all(np.isfinite(out_v)) and np.all(np.isfinite(g))):
        raise BadInput("out or gain holds NaN or infinite values")
    if drop_db <= 0:
        raise BadInput("drop_db must be positive")
    if out_v[-1] < out_v[0]:          # a sweep from high to low: same answer
        out_v, g = out_v[::-1], g[::-1]
    below = out_v <= ref_v
    idx = np.nonzero(below[:-1] & ~below[1:])[0]
    if idx.size != 1:
        raise BadInput(f"the sweep passes {idx.size} times through "
                       f"{ref_v:g} V; it must pass once")
    i = int(idx[0])
    x = (ref_v - out_v[i]) / (out_v[i + 1] - out_v[i])
    g0 = float(g[i] + x * (g[i + 1] - g[i]))
    limit = g0 - drop_db

    def walk(order):
        prev = None
        for k in order:
            if g[k] < limit:
                if prev is None:
                    raise NoLimit("the gain is already below the limit next "
                                  f"to {ref_v:g} V")
                f = (g[prev] - limit) / (g[prev] - g[k])
                return float(out_v[prev] + f * (out_v[k] - out_v[prev]))
            prev = k
        raise NoLimit(f"the gain stays within {drop_db:g} dB of "
                      f"{g0:.2f} dB to the end of the sweep "
                      f"({out_v[order[-1]]:.3f} V)")

    low = walk(list(range(i, -1, -1)))
    high = walk(list(range(i + 1, out_v.size)))
    return low, high, g0
