"""Loop gain from a Tian probe, and phase margins read from it.

The probe (Tian, Visvanathan, Hantgan, Kundert, "Striving for small-signal
stability", IEEE Circuits and Devices Magazine, 2001) sits in the loop wire
between node a (the driving side, e.g. the amplifier output) and node b (the
side that feeds back):

    Vtp a b dc 0 ac {tian_v}      V(a) - V(b) = tian_v; i(vtp) flows a -> b
    Itp 0 b dc 0 ac {tian_i}      pushes tian_i into node b

Run 1 (tian_v=1, tian_i=0) gives V1 = v(b); run 2 (tian_v=0, tian_i=1) gives
I2 = i(vtp). The return ratio, positive at DC for a negative-feedback loop
(closed loop ~ T/(1+T)), is

    T = (V1 - I2) / (1 + I2 - V1)        i.e.  1 + T = 1 / (1 + I2 - V1)

Derivation: outside the probe the circuit is a two-port seen from a and b
(admittances y11 y12 y21 y22, currents into the network). Run 1 gives
Tv = -v(a)/v(b) = -(V1 + 1)/V1 (voltage injection); run 2 gives
Ti = -i(vtp)/(i(vtp) + 1) = -I2/(I2 + 1) (current injection: i(vtp) leaves
the driving side, i(vtp) + 1 enters the feedback side). Middlebrook's
double-injection combination T = (Tv Ti - 1)/(Tv + Ti + 2), which is the
quantity Tian's probe evaluates, reduces to the line above and equals
(y12 - y21)/(y11 + y22 + 2 y21). That is exactly the return ratio of a gain
element whose control is on the b side and output on the a side when the
rest is passive and the probe is the only path between the sides, whatever
the loading at the break; a passive element directly across the probe drops
out (it adds to y11, y22 and subtracts from y12, y21). Of the four vectors
the two runs write, only v(b) of run 1 and i(vtp) of run 2 enter T; with
v(a) instead of v(b), v(a) = v(b) + 1 in run 1.

margins() reads gain, unity-gain frequency and phase margin from T(f), and
raises where a margin would mislead (see its docstring). A margin read from
one probe cannot see right-half-plane poles of T itself, i.e. an unstable
inner loop that the probe does not open; nested_margins() therefore also
requires the loop seen by a second probe that opens the inner loop to pass
the same rules. conditional_margins() judges a loop that is conditionally
stable by design (its phase passes -180 deg while |T| is still above 1) by
the Nyquist criterion, and reads how far |T| stays above 1 there.
"""
from __future__ import annotations

from dataclasses import dataclass, replace
from typing import NamedTuple

import numpy as np

from .raw import read_raw

# At the lowest frequency a negative-feedback loop has phase 0 deg, or -90 deg
# when an integrator or dominant pole lies below the sweep. A swapped sign
# (positive feedback) starts at +-180 deg, or +90 deg with an integrator.
DC_PHASE_MIN_DEG = -135.0
DC_PHASE_MAX_DEG = 45.0
# Largest phase step between two sweep points that unwrapping trusts.
MAX_PHASE_STEP_DEG = 90.0
# A crossing is read by linear interpolation (dB and phase linear in log f)
# between its two points; a cubic through the four nearest points estimates
# the error. More disagreement than this and the sweep is too coarse there.
# A phase that moves more than MAX_CROSSING_PHASE_STEP_DEG between two
# points next to a crossing marks a feature narrower than the sweep step.
MAX_CROSSING_PHASE_ERR_DEG = 0.25
MAX_CROSSING_LOGF_ERR = 0.005     # natural log of frequency: 0.5 %
MAX_CROSSING_PHASE_STEP_DEG = 15.0
# A phase dip below the unity-gain frequency that turns back within this of
# +-180 deg stands in for the conditional band when the band itself is empty
# (conditional_margins): a few degrees more lag would open a band there. A
# dip farther off is an ordinary loop's, and gives no conditional figure.
COND_DIP_WINDOW_DEG = 30.0


class LoopError(Exception):
    """Loop figures that cannot be trusted. `partial` holds figures already
    measured before the failure (e.g. gain_db, ugb), for reporting only."""

    def __init__(self, message: str, partial: dict | None = None):
        super().__init__(message)
        self.partial = dict(partial or {})


class BadInput(LoopError):
    """Empty, mismatched, non-finite or unsorted input."""


class NotNegativeFeedback(LoopError):
    """The loop gain at the lowest frequency is not positive real."""


class NoCrossing(LoopError):
    """|T| never crosses 0 dB (e.g. below 0 dB from the start)."""


class SweepEndsAbove(LoopError):
    """|T| is still at or above 0 dB at the highest frequency."""


class SweepTooCoarse(LoopError):
    """The phase jumps too far between two points to be unwrapped."""


class UnstableLoop(LoopError):
    """|T| >= 0 dB where the phase crosses -180 deg (mod 360), or a 0 dB
    crossing has a margin <= 0."""


class InnerLoopUnstable(LoopError):
    """The loop seen by the probe that opens the inner loop fails the rules;
    the outer probe's margin is then not valid."""


# What the circuit did (its loop fails the rules), as against what kept the
# loop from being measured (BadInput, SweepTooCoarse, an unreadable file).
VERDICTS = (NotNegativeFeedback, NoCrossing, SweepEndsAbove, UnstableLoop)


def is_verdict(exc: BaseException) -> bool:
    """True when exc says the measured loop fails the stability rules, and
    False when the loop could not be measured (follows InnerLoopUnstable to
    the inner probe's own failure)."""
    if isinstance(exc, InnerLoopUnstable):
        return exc.__cause__ is not None and is_verdict(exc.__cause__)
    return isinstance(exc, VERDICTS)


@dataclass(frozen=True)
class Crossing:
    freq: float          # Hz, interpolated
    phase_deg: float     # unwrapped from the DC phase
    margin_deg: float    # 180 + phase_deg; 180 - |phase_deg| in conditional_margins()
    rising: bool         # |T| going up through 0 dB


@dataclass(frozen=True)
class Margins:
    gain_db: float       # |T| at the lowest frequency
    ugb: float           # Hz, the last 0 dB crossing
    pm_deg: float        # smallest margin over all crossings
    crossings: tuple


def tian_gain(v_b_vrun, i_vtp_irun) -> np.ndarray:
    """T from v(b) of the voltage run and i(vtp) of the current run."""
    v1 = np.asarray(v_b_vrun, dtype=complex)
    i2 = np.asarray(i_vtp_irun, dtype=complex)
    if v1.ndim != 1 or v1.shape != i2.shape or v1.size == 0:
        raise BadInput(f"Tian vectors must be 1-D and of one length, got "
                       f"{v1.shape} and {i2.shape}")
    if not (np.all(np.isfinite(v1)) and np.all(np.isfinite(i2))):
        raise BadInput("Tian vectors hold NaN or infinite values")
    den = 1.0 + i2 - v1
    if np.any(den == 0):
        raise BadInput("1 + I2 - V1 is zero: loop gain is infinite there")
    return (v1 - i2) / den


def read_tian(v_file, i_file, node_b: str, vsource: str):
    """Read the two probe runs; return (freq, T).

    Both files must hold the frequency axis, v(node_b) and i(vsource), over
    the same frequencies."""
    names = [f"v({node_b})", f"i({vsource})"]
    rv = read_raw(v_file, names, "frequency")
    ri = read_raw(i_file, names, "frequency")
    if rv.axis.shape != ri.axis.shape or not np.allclose(
            rv.axis, ri.axis, rtol=1e-9, atol=0.0):
        raise BadInput(f"{v_file} and {i_file} are not over the same "
                       "frequencies")
    return rv.axis, tian_gain(rv[names[0]], ri[names[1]])


def _check_inputs(freq, T):
    f = np.asarray(freq)
    t = np.asarray(T)
    if f.ndim != 1 or t.ndim != 1:
        raise BadInput("freq and T must be 1-D")
    if f.size < 3 or f.size != t.size:
        raise BadInput(f"freq and T need one length of at least 3, got "
                       f"{f.size} and {t.size}")
    if np.iscomplexobj(f):
        raise BadInput("freq must be real")
    f = f.astype(float)
    t = t.astype(complex)
    if not (np.all(np.isfinite(f)) and np.all(np.isfinite(t))):
        raise BadInput("freq or T holds NaN or infinite values")
    if f[0] <= 0 or np.any(np.diff(f) <= 0):
        raise BadInput("freq must be positive and strictly increasing")
    if np.any(t == 0):
        raise BadInput("T is exactly zero somewhere: no dB value")
    return f, t


def _phase_crossings(lf, db, ph):
    """Every crossing of the unwrapped phase through -180 + 360 m (any integer
    m), interpolated linearly in log f: yields (m, frequency, |T| in dB)."""
    u = (ph + 180.0) / 360.0
    for i in range(len(u) - 1):
        lo, hi = sorted((u[i], u[i + 1]))
        for m in range(int(np.ceil(lo)), int(np.floor(hi)) + 1):
            x = 0.0 if u[i + 1] == u[i] else (m - u[i]) / (u[i + 1] - u[i])
            yield (m, float(np.exp(lf[i] + x * (lf[i + 1] - lf[i]))),
                   float(db[i] + x * (db[i + 1] - db[i])))


class _Reading(NamedTuple):
    f: np.ndarray
    lf: np.ndarray       # natural log of f
    db: np.ndarray
    ph: np.ndarray       # unwrapped, degrees
    at: np.ndarray       # the segment [i, i+1] of each 0 dB crossing
    crossings: list      # margin_deg = 180 + phase_deg
    part: dict


def _read(freq, T) -> _Reading:
    """The checks and 0 dB crossings that margins() and conditional_margins()
    share, in the order that margins() reports them."""
    f, t = _check_inputs(freq, T)
    ph = np.degrees(np.unwrap(np.angle(t)))
    jump = np.abs(np.diff(ph))
    if np.any(jump > MAX_PHASE_STEP_DEG):
        i = int(np.argmax(jump))
        raise SweepTooCoarse(f"phase moves {jump[i]:.0f} deg between "
                             f"{f[i]:.4g} and {f[i + 1]:.4g} Hz; sweep finer")
    if not DC_PHASE_MIN_DEG <= ph[0] <= DC_PHASE_MAX_DEG:
        raise NotNegativeFeedback(
            f"phase at {f[0]:.4g} Hz is {ph[0]:.1f} deg: not a negative-"
            "feedback loop (sign swapped?)")
    db = 20.0 * np.log10(np.abs(t))
    part = {"gain_db": float(db[0])}
    if db[0] <= 0:
        raise NoCrossing(f"|T| = {db[0]:.2f} dB at the lowest frequency",
                         part)
    lf = np.log(f)
    up = db >= 0
    at = np.nonzero(up[:-1] != up[1:])[0]
    crossings = []
    for i in at:
        x = db[i] / (db[i] - db[i + 1])
        pc = ph[i] + x * (ph[i + 1] - ph[i])
        crossings.append(Crossing(freq=float(np.exp(lf[i] + x * (lf[i + 1] - lf[i]))),
                                  phase_deg=float(pc),
                                  margin_deg=float(180.0 + pc),
                                  rising=bool(db[i + 1] > db[i])))
    if up[-1]:
        raise SweepEndsAbove(f"|T| = {db[-1]:.2f} dB at the highest "
                             f"frequency {f[-1]:.4g} Hz", part)
    if not crossings:
        raise NoCrossing("|T| never crosses 0 dB", part)
    part["ugb"] = crossings[-1].freq
    return _Reading(f, lf, db, ph, at, crossings, part)


def _check_crossings(r: _Reading):
    # a crossing whose neighbourhood bends too fast to interpolate is a guess
    for i, c in zip(r.at, r.crossings):
        _check_interpolation(r.lf, r.db, r.ph, int(i), np.log(c.freq),
                             c.phase_deg, r.part)


def margins(freq, T) -> Margins:
    """Gain, unity-gain frequency and phase margin of loop gain T(freq).

    The phase is unwrapped from its value at the lowest frequency, which must
    lie within [-135, +45] deg (positive real DC gain, or an integrator):
    else NotNegativeFeedback. Every 0 dB crossing is interpolated (dB and
    phase linear in log f); its margin is 180 + phase. Raises NoCrossing when
    |T| starts at or below 0 dB or never crosses, SweepEndsAbove when the
    sweep ends at or above 0 dB, UnstableLoop when |T| >= 0 dB where the
    unwrapped phase crosses any odd multiple of 180 deg (-180, -540, +180 ...)
    or when any crossing has margin <= 0 (unwrapped phase at or below -180),
    SweepTooCoarse when the phase moves more than 90 deg between two points,
    when the phase moves more than 15 deg between two points next to a
    crossing, or when a cubic through the four points around a crossing reads
    it more than 0.25 deg or 0.5 % in frequency away from the linear reading.
    ugb is the last crossing; pm_deg the smallest margin of all crossings.
    """
    r = _read(freq, T)
    for m, fx, dbx in _phase_crossings(r.lf, r.db, r.ph):
        if dbx >= 0:
            raise UnstableLoop(
                f"|T| = {dbx:.2f} dB >= 0 where the phase crosses "
                f"{360 * m - 180:.0f} deg at {fx:.4g} Hz", r.part)
    _check_crossings(r)
    worst = min(r.crossings, key=lambda c: c.margin_deg)
    if worst.margin_deg <= 0:
        raise UnstableLoop(f"margin {worst.margin_deg:.1f} deg at the 0 dB "
                           f"crossing {worst.freq:.4g} Hz", r.part)
    return Margins(gain_db=float(r.db[0]), ugb=r.crossings[-1].freq,
                   pm_deg=worst.margin_deg, crossings=tuple(r.crossings))


def _check_interpolation(lf, db, ph, i, lf_lin, ph_lin, part):
    """Compare the linear reading of the crossing in [i, i+1] with a cubic
    through the four nearest points (three at an end of the sweep)."""
    n = len(lf)
    near = np.abs(np.diff(ph[max(0, i - 1):min(n, i + 3)]))
    if near.max() > MAX_CROSSING_PHASE_STEP_DEG:
        raise SweepTooCoarse(
            f"the phase moves {near.max():.1f} deg between two points next to "
            f"the 0 dB crossing at {np.exp(lf_lin):.4g} Hz; sweep finer", part)
    lo = max(0, min(i - 1, n - 4))
    idx = np.arange(lo, min(n, lo + 4))
    u0 = lf[i]
    u = lf[idx] - u0
    deg = len(idx) - 1
    pdb = np.polyfit(u, db[idx], deg)
    pph = np.polyfit(u, ph[idx], deg)
    roots = np.roots(pdb)
    span = lf[i + 1] - u0
    real = roots[np.abs(roots.imag) < 1e-9 * max(1.0, span)].real
    inside = real[(real >= -1e-12) & (real <= span * (1 + 1e-12))]
    if inside.size != 1:
        raise SweepTooCoarse(
            f"|T| bends too fast near the 0 dB crossing at "
            f"{np.exp(lf_lin):.4g} Hz to interpolate; sweep finer", part)
    r = float(inside[0])
    dph = abs(float(np.polyval(pph, r)) - ph_lin)
    dlf = abs(r + u0 - lf_lin)
    if dph > MAX_CROSSING_PHASE_ERR_DEG or dlf > MAX_CROSSING_LOGF_ERR:
        raise SweepTooCoarse(
            f"the crossing at {np.exp(lf_lin):.4g} Hz is uncertain by "
            f"{dph:.2f} deg and {100 * dlf:.2f} % in frequency between two "
            "interpolations; sweep finer", part)


def nested_margins(freq_outer, T_outer, freq_inner, T_inner, inner_rule=None):
    """Margins of the outer probe, valid only if the inner loop is stable.

    T_outer is read by a probe that leaves an inner loop closed; T_inner by
    a probe that opens both loops (e.g. at the second stage's input), whose
    own T has no right-half-plane poles when each stage alone is stable.
    T_inner is judged by inner_rule (margins(), or conditional_margins() for
    a loop that is meant to be conditionally stable). Returns (outer, inner);
    raises InnerLoopUnstable when T_inner fails its rule, whatever the outer
    margin looks like."""
    outer = margins(freq_outer, T_outer)
    try:
        inner = (inner_rule or margins)(freq_inner, T_inner)
    except BadInput:
        raise
    except LoopError as exc:
        raise InnerLoopUnstable(
            f"the loop that opens the inner loop fails "
            f"({type(exc).__name__}: {exc}); the outer margin "
            f"{outer.pm_deg:.1f} deg is not valid",
            {"gain_db": outer.gain_db, "ugb": outer.ugb}) from exc
    return outer, inner


class NoPhaseCrossing(LoopError):
    """The phase never reaches an odd multiple of -180 deg within the sweep."""


def gain_margin_db(freq, T) -> float:
    """Smallest gain margin of T(freq): -|T| in dB where the unwrapped phase
    crosses an odd multiple of 180 deg (interpolated as in margins()).

    The loop must first pass margins() (its errors propagate), so every such
    crossing lies below 0 dB and the margin is positive. Raises
    NoPhaseCrossing when the sweep holds no such crossing (the margin is then
    not measured, not infinite)."""
    margins(freq, T)
    f, t = _check_inputs(freq, T)
    ph = np.degrees(np.unwrap(np.angle(t)))
    db = 20.0 * np.log10(np.abs(t))
    found = [-dbx for _, _, dbx in _phase_crossings(np.log(f), db, ph)]
    if not found:
        raise NoPhaseCrossing(f"the phase stays within ({ph.min():.1f}, "
                              f"{ph.max():.1f}) deg: no -180 deg crossing "
                              f"up to {f[-1]:.4g} Hz")
    return float(min(found))


# ------------------------------------------------ conditionally stable loops

@dataclass(frozen=True)
class ConditionalMargins:
    gain_db: float       # |T| at the lowest frequency
    ugb: float           # Hz, the last 0 dB crossing
    pm_deg: float        # smallest margin over all crossings
    cond_db: float | None  # lowest |T| below ugb with the phase at or beyond
                           # +-180 deg, or at the bottom of its deepest dip;
                           # None when the phase has neither below the ugb
    crossings: tuple
    cond_from_dip: bool = False  # cond_db read at a dip that stays short of 180 deg


def conditional_margins(freq, T) -> ConditionalMargins:
    """Gain, unity-gain frequency, phase margin and conditional margin of a
    loop gain T(freq) that has no right-half-plane poles of its own.

    Input checks, unwrapping, the DC phase, NoCrossing, SweepEndsAbove and
    SweepTooCoarse are those of margins(). The loop is stable (Nyquist) when
    the unwrapped phase at every 0 dB crossing lies strictly inside
    (-180, +180) deg, whatever |T| is where the phase passes -180 below the
    unity-gain frequency; else UnstableLoop. A crossing's margin is
    180 - |phase|. cond_db is the lowest |T| in dB below the ugb where the
    unwrapped phase is at or beyond +-180 deg, over the sweep's points and the
    band's edges (interpolated as the 0 dB crossings are). Where there is no
    such band but the phase dips towards +-180 deg and turns back below the
    ugb while |T| is above unity, within COND_DIP_WINDOW_DEG of it, cond_db is
    |T| at the bottom of the deepest such dip (cond_from_dip): the
    point where a band opens first, so the figure moves smoothly as a dip
    deepens past 180 deg, and it is never more lenient than the band's rule.
    None when there is neither, so that no figure stands for an infinite
    margin."""
    r = _read(freq, T)
    _check_crossings(r)
    crossings = tuple(replace(c, margin_deg=180.0 - abs(c.phase_deg))
                      for c in r.crossings)
    worst = min(crossings, key=lambda c: c.margin_deg)
    if worst.margin_deg <= 0:
        raise UnstableLoop(
            f"the phase is {worst.phase_deg:.1f} deg at the 0 dB crossing "
            f"{worst.freq:.4g} Hz, outside (-180, +180) deg: the loop gain "
            "encircles -1", r.part)
    ugb = crossings[-1].freq
    band = list(r.db[(r.f < ugb) & (np.abs(r.ph) >= 180.0)])
    band += [dbx for _, fx, dbx in _phase_crossings(r.lf, r.db, r.ph)
             if fx < ugb]
    if band:
        return ConditionalMargins(gain_db=float(r.db[0]), ugb=ugb,
                                  pm_deg=worst.margin_deg,
                                  cond_db=float(min(band)), crossings=crossings)
    below = r.f < ugb
    dip = _deepest_dip(r.db[below], r.ph[below])
    return ConditionalMargins(gain_db=float(r.db[0]), ugb=ugb,
                              pm_deg=worst.margin_deg, cond_db=dip,
                              crossings=crossings, cond_from_dip=dip is not None)


def _deepest_dip(db, ph):
    """|T| in dB where the distance of the phase from +-180 deg has its
    smallest interior local minimum (a dip that turns back) within
    COND_DIP_WINDOW_DEG of 180 deg and with |T| above unity, or None."""
    gap = 180.0 - np.abs(ph)
    inner = np.arange(1, len(gap) - 1)
    bottoms = inner[(gap[inner] < gap[inner - 1]) & (gap[inner] <= gap[inner + 1])
                    & (gap[inner] < COND_DIP_WINDOW_DEG) & (db[inner] > 0)]
    if bottoms.size == 0:
        return None
    return float(db[bottoms[np.argmin(gap[bottoms])]])


def conditional_gain_margin_db(freq, T) -> float:
    """Gain margin above the unity-gain frequency of a loop judged by
    conditional_margins() (its errors propagate): -|T| in dB where the
    unwrapped phase crosses an odd multiple of 180 deg above the ugb, the
    smallest if there are several. The crossings below the ugb are what
    cond_db covers. Raises NoPhaseCrossing when the sweep holds none above
    the ugb."""
    m = conditional_margins(freq, T)
    f, t = _check_inputs(freq, T)
    ph = np.degrees(np.unwrap(np.angle(t)))
    db = 20.0 * np.log10(np.abs(t))
    found = [-dbx for _, fx, dbx in _phase_crossings(np.log(f), db, ph)
             if fx > m.ugb]
    if not found:
        raise NoPhaseCrossing(f"no -180 deg crossing of the phase between the "
                              f"unity-gain frequency {m.ugb:.4g} Hz and "
                              f"{f[-1]:.4g} Hz")
    return float(min(found))
