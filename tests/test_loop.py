"""Tian loop gain (ngspice, ideal loops) and margin extraction (numpy)."""

import numpy as np
import pytest
from scipy.optimize import brentq, minimize_scalar

from meas.loop import (gain_margin_db, BadInput, InnerLoopUnstable, LoopError, NoCrossing,
                       NoPhaseCrossing, NotNegativeFeedback, SweepEndsAbove,
                       SweepTooCoarse, UnstableLoop, conditional_gain_margin_db,
                       conditional_margins, is_verdict, margins, nested_margins,
                       read_tian)
from meas.probes import IN_PROBE, OUT_PROBE, judge_probes
from meas.raw import RawMissing, VectorMissing, read_raw
from conftest import run_post

TWO_PI = 2.0 * np.pi
F = np.logspace(0, 9, 9 * 50 + 1)   # 50 points a decade, as the benches
S = 1j * TWO_PI * F
F_FINE = np.logspace(0, 9, 9 * 200 + 1)


# ---------------------------------------------------------------- Tian probe

IDEAL = dict(a0=1000.0, f1=10e3, f2=3e6, ro=10e3, rl=20e3, cl=2e-12,
             r1=10e3, cf=1e-12, r2=10e3, cin=0.5e-12)


def _return_ratio(f, p):
    """Return ratio of the amplifier VCVS of loop_tian_ideal.sp, by hand.

    Signal from inn: vx = -A(s) v(inn); vx drives ro into zl || zfb;
    the divider z1, z2 returns v(inn). The break-bridging rbr is shorted
    when the loop is closed and does not appear."""
    s = 1j * TWO_PI * f
    a = p["a0"] / ((1 + s / (TWO_PI * p["f1"])) * (1 + s / (TWO_PI * p["f2"])))

    def par(*z):
        return 1.0 / sum(1.0 / x for x in z)

    zl = par(p["rl"], 1 / (s * p["cl"]))
    z1 = par(p["r1"], 1 / (s * p["cf"]))
    z2 = par(p["r2"], 1 / (s * p["cin"]))
    zload = par(zl, z1 + z2)
    return a * zload / (p["ro"] + zload) * z2 / (z1 + z2)


def _db(x):
    return 20 * np.log10(np.abs(x))


def _run_ideal(run_deck, rbr, where):
    params = {k: f"{v:.12g}" for k, v in IDEAL.items()}
    params["rbr"] = f"{rbr:.12g}"
    return run_deck("loop_tian_ideal.sp", ["loop_tian_v.raw", "loop_tian_i.raw"],
                    params, where=where)


def test_tian_gives_return_ratio_where_voltage_break_does_not(run_deck, tmp_path):
    d = _run_ideal(run_deck, 1e15, tmp_path / "plain")
    f, t = read_tian(d / "loop_tian_v.raw", d / "loop_tian_i.raw", "b", "vtp")
    rr = _return_ratio(f, IDEAL)
    assert np.max(np.abs(_db(t / rr))) < 0.01
    assert np.max(np.abs(np.degrees(np.angle(t / rr)))) < 0.05
    assert abs(_db(rr[0]) - _db(IDEAL["a0"] / 4)) < 0.01   # two halving loads
    # the same break read as a plain voltage break, -v(a)/v(b), is wrong here:
    # the feedback network loads the finite output resistance
    rv = read_raw(d / "loop_tian_v.raw", ["v(a)", "v(b)"], "frequency")
    tv = -rv["v(a)"] / rv["v(b)"]
    assert abs(_db(tv[0] / rr[0])) > 2.0
    # and the margin read from T is the margin of the return ratio
    assert margins(f, t).pm_deg == pytest.approx(margins(f, rr).pm_deg, abs=0.05)


def test_tian_is_blind_to_a_passive_bridge_across_the_break(run_deck, tmp_path):
    """A resistor across the probe carries current in the voltage run (it
    changes i(vtp) there by 1/rbr), yet the return ratio is unchanged; a
    formula that used that current would be wrong."""
    plain = _run_ideal(run_deck, 1e15, tmp_path / "plain")
    bridged = _run_ideal(run_deck, 5e3, tmp_path / "bridged")
    i1p = read_raw(plain / "loop_tian_v.raw", ["i(vtp)"], "frequency")["i(vtp)"]
    i1b = read_raw(bridged / "loop_tian_v.raw", ["i(vtp)"], "frequency")["i(vtp)"]
    assert abs((i1p[0] - i1b[0]).real - 1 / 5e3) < 1e-9
    f, t = read_tian(bridged / "loop_tian_v.raw", bridged / "loop_tian_i.raw",
                     "b", "vtp")
    rr = _return_ratio(f, IDEAL)
    assert np.max(np.abs(_db(t / rr))) < 0.01
    assert np.max(np.abs(np.degrees(np.angle(t / rr)))) < 0.05


def test_tian_runs_swapped_fail(run_deck, tmp_path):
    d = _run_ideal(run_deck, 1e15, tmp_path / "plain")
    f, t = read_tian(d / "loop_tian_i.raw", d / "loop_tian_v.raw", "b", "vtp")
    with pytest.raises(LoopError):
        margins(f, t)


def test_tian_missing_vector_fails(run_deck, tmp_path):
    d = _run_ideal(run_deck, 1e15, tmp_path / "plain")
    with pytest.raises(VectorMissing, match="no vector"):
        read_tian(d / "loop_tian_v.raw", d / "loop_tian_i.raw", "fb", "vtp")


# ------------------------------------------------------- analytic references

def _two_pole(a0, f1, f2, s=S):
    return a0 / ((1 + s / (TWO_PI * f1)) * (1 + s / (TWO_PI * f2)))


def _two_pole_exact(a0, f1, f2):
    """Crossing (Hz) and margin (deg) of a0/((1+s/p1)(1+s/p2)), closed form:
    with x = w^2, (1 + x/p1^2)(1 + x/p2^2) = a0^2 is a quadratic in x."""
    p1, p2 = TWO_PI * f1, TWO_PI * f2
    qa, qb, qc = 1 / (p1 * p2) ** 2, 1 / p1 ** 2 + 1 / p2 ** 2, 1 - a0 ** 2
    w = np.sqrt((-qb + np.sqrt(qb * qb - 4 * qa * qc)) / (2 * qa))
    return w / TWO_PI, 180 - np.degrees(np.arctan(w / p1) + np.arctan(w / p2))


def _exact_crossings(mag_db, phase_deg, fmin=1.0, fmax=1e9):
    """All 0 dB crossings of an analytic loop gain: bracketed on a dense
    grid, solved by brentq; phase from the continuous analytic formula."""
    g = np.logspace(np.log10(fmin), np.log10(fmax), 200001)
    m = mag_db(g)
    out = []
    for i in np.nonzero(np.sign(m[:-1]) != np.sign(m[1:]))[0]:
        fc = brentq(mag_db, g[i], g[i + 1], xtol=1e-9 * g[i])
        out.append((fc, 180 + phase_deg(fc)))
    return out


def _ph(x):  # angle of a first- or second-order factor, continuous, degrees
    return np.degrees(x)


# ------------------------------------------------------------- margins

@pytest.mark.parametrize("f2,about", [(1.5e6, 60), (0.3e6, 30)])
def test_two_pole_margin_exact(f2, about):
    fc, pm = _two_pole_exact(1e4, 100.0, f2)
    assert abs(pm - about) < 3          # the case is the one named
    m = margins(F, _two_pole(1e4, 100.0, f2))
    assert m.pm_deg == pytest.approx(pm, abs=0.5)
    assert m.ugb == pytest.approx(fc, rel=0.005)
    assert m.gain_db == pytest.approx(80.0, abs=0.01)
    assert len(m.crossings) == 1


def test_factor_of_two_moves_answer_out_of_tolerance():
    fc, pm = _two_pole_exact(1e4, 100.0, 1.5e6)
    t = _two_pole(1e4, 100.0, 1.5e6)
    good = margins(F, t)
    assert good.pm_deg == pytest.approx(pm, abs=0.5)
    assert good.ugb == pytest.approx(fc, rel=0.005)       # Hz, not rad/s
    twice = margins(F, 2 * t)                             # gain off by 2
    assert abs(twice.pm_deg - pm) > 5
    assert abs(twice.ugb / fc - 1) > 0.2
    shifted = margins(2 * F, t)                           # frequency off by 2
    assert abs(shifted.ugb / fc - 1) > 0.5


@pytest.mark.parametrize("f2", [1.5e6, 0.3e6])
def test_two_pole_sign_swapped_raises(f2):
    with pytest.raises(NotNegativeFeedback):
        margins(F, -_two_pole(1e4, 100.0, f2))


def test_integrator_sign_swapped_raises():
    gb = TWO_PI * 1e6
    t = gb / S / (1 + S / (TWO_PI * 3e6))
    assert margins(F, t).pm_deg > 60
    with pytest.raises(NotNegativeFeedback):
        margins(F, -t)


def test_underdamped_peak_above_0db_at_minus_180_raises():
    gb = TWO_PI * 1e6
    wn, zeta = 2 * np.sqrt(2) * gb, 0.1
    t = gb / S / (1 + 2 * zeta * S / wn + (S / wn) ** 2)
    # the first crossing alone looks healthy
    first = _exact_crossings(
        lambda f: _db(gb / (1j * TWO_PI * f) / (1 + 2 * zeta * 1j * TWO_PI * f / wn
                                                 + (1j * TWO_PI * f / wn) ** 2)),
        lambda f: -90 - _ph(np.arctan2(2 * zeta * f * TWO_PI / wn,
                                       1 - (f * TWO_PI / wn) ** 2)))[0]
    assert 80 < first[1] < 90
    with pytest.raises(UnstableLoop, match="-180"):
        margins(F, t)


def test_gain_above_0db_at_minus_540_raises():
    """Phase passes -180 with |T| < 1 (a dip), then -540 with |T| > 1."""
    x = np.linspace(0, 1, len(F))
    phase = np.radians(-700 * x)                 # -180 at x=.257, -540 at x=.771
    db = np.interp(x, [0, 0.2, 0.257, 0.32, 0.7, 0.771, 0.85, 1],
                   [40, 10, -6, -6, 8, 8, -20, -40])
    with pytest.raises(UnstableLoop, match="-540"):
        margins(F, 10 ** (db / 20) * np.exp(1j * phase))


def _inner_outer_pair(a, c, w0, s):
    """Loop gains of a nested structure seen by two probes.

    Break inside the inner loop (at the second stage's input): the signal
    returns by two paths, around the outer loop, T_o = GB/(s N(s)), and around
    the inner loop, T_in = (a - c) s / N(s), with N = 1 + c s + b s^2 the
    (stable) forward dynamics; that probe opens both and reads their sum,
    T_break = T_o + T_in, which has no right-half-plane poles. The probe at
    the output leaves the inner loop closed and reads
    T_outer = T_o / (1 + T_in) = GB / (s (1 + a s + b s^2)).
    Both have one characteristic equation, b s^3 + a s^2 + s + GB = 0:
    a < 0 puts two closed-loop poles in the right half plane."""
    gb, b = w0 / 2, 1 / (2 * w0 ** 2)
    n = 1 + c * s + b * s ** 2
    t_o = gb / (s * n)
    t_in = (a - c) * s / n
    t_outer = gb / (s * (1 + a * s + b * s ** 2))
    assert np.allclose(t_o / (1 + t_in), t_outer, rtol=1e-9)
    poles = np.roots([b, a, 1, gb])
    return t_outer, t_o + t_in, poles


def test_inner_loop_unstable_is_caught_by_second_probe():
    """The resonance of the unstable inner loop is sharp: read at 200 points
    a decade; at 50 the outer reading is refused or agrees."""
    w0 = TWO_PI * 1e6
    t_outer, t_break, poles = _inner_outer_pair(-0.2 / w0, 0.2 / w0, w0,
                                                1j * TWO_PI * F_FINE)
    assert np.max(poles.real) > 0                  # truly unstable
    m = margins(F_FINE, t_outer)                   # one probe is fooled
    assert m.pm_deg == pytest.approx(98.4, abs=1.0)
    assert all(-180 < c.phase_deg < 90 for c in m.crossings)
    with pytest.raises(InnerLoopUnstable) as info:
        nested_margins(F_FINE, t_outer, F_FINE, t_break)
    assert info.value.partial["ugb"] == pytest.approx(m.ugb)
    assert "pm_deg" not in info.value.partial
    try:
        coarse = margins(F, _inner_outer_pair(-0.2 / w0, 0.2 / w0, w0, S)[0])
    except SweepTooCoarse:
        coarse = None
    if coarse is not None:
        assert coarse.pm_deg == pytest.approx(m.pm_deg, abs=0.5)


def _miller_pair(a23, f2, f3, f4):
    """Physical three-stage stand-in: stage 1 gm1 into y1 = g1 + s c1; stages
    2-3 gain L(s) (positive, inverting overall) from v1 to out; Miller cm1
    from out to v1; follower feedback to stage 1. Break at v1:
    T_break = L (gm1 + s cm1)/(y1 + s cm1); break at out (cm1 loop closed):
    T_outer = gm1 L / (y1 + s cm1 (1 + L))."""
    gm1, g1, c1, cm1 = 100e-6, 1e-6, 0.1e-12, 10e-12
    lg = a23 / ((1 + S / (TWO_PI * f2)) * (1 + S / (TWO_PI * f3))
                * (1 + S / (TWO_PI * f4)))
    y1 = g1 + S * c1
    return (gm1 * lg / (y1 + S * cm1 * (1 + lg)),
            lg * (gm1 + S * cm1) / (y1 + S * cm1))


def test_nested_stable_case_passes():
    t_outer, t_break = _miller_pair(100, 100e3, 50e6, 1e12)
    outer, inner = nested_margins(F, t_outer, F, t_break)
    assert outer.pm_deg == pytest.approx(margins(F, t_outer).pm_deg)
    assert 60 < outer.pm_deg < 90 and 50 < inner.pm_deg < 90
    assert inner.ugb > outer.ugb


def test_nested_physical_unstable_case_raises():
    """Same structure with a three-pole L of high gain: the inner Miller loop
    oscillates, the output probe alone still reports a large margin."""
    t_outer, t_break = _miller_pair(1000, 1e6, 5e6, 5e6)
    assert margins(F, t_outer).pm_deg > 60
    with pytest.raises(InnerLoopUnstable):
        nested_margins(F, t_outer, F, t_break)


# two 0 dB crossings of unequal margin (three, with a notch): both orders

def _notch_loop(fz, zz, zp, fp, npole):
    gb, wz, wp = TWO_PI * 1e6, TWO_PI * fz, TWO_PI * fp

    def t(f):
        s = 1j * TWO_PI * np.asarray(f)
        return (gb / s * (1 + 2 * zz * s / wz + (s / wz) ** 2)
                / (1 + 2 * zp * s / wz + (s / wz) ** 2) / (1 + s / wp) ** npole)

    def phase(f):
        x = TWO_PI * f / wz
        return (-90 + _ph(np.arctan2(2 * zz * x, 1 - x * x))
                - _ph(np.arctan2(2 * zp * x, 1 - x * x))
                - npole * _ph(np.arctan(TWO_PI * f / wp)))

    return t, phase


def _check_crossings(t, phase):
    """Read at 200 points a decade against the exact crossings; at 50 points
    a decade the notch's fast phase must be refused or read as well."""
    exact = _exact_crossings(lambda f: _db(t(f)), phase)
    for grid, must_read in ((F_FINE, True), (F, False)):
        try:
            m = margins(grid, t(grid))
        except SweepTooCoarse:
            assert not must_read
            continue
        assert len(m.crossings) == len(exact) == 3
        for got, (fc, pm) in zip(m.crossings, exact):
            assert got.freq == pytest.approx(fc, rel=0.005)
            assert got.margin_deg == pytest.approx(pm, abs=0.5)
        assert m.pm_deg == pytest.approx(min(pm for _, pm in exact), abs=0.5)
        assert m.ugb == pytest.approx(exact[-1][0], rel=0.005)
    return margins(F_FINE, t(F_FINE)), exact


def test_two_crossings_worse_first():
    m, exact = _check_crossings(*_notch_loop(0.4e6, 0.02, 0.5, 10e6, 1))
    margins_ = [pm for _, pm in exact]
    assert margins_[0] == min(margins_) and margins_[-1] > margins_[0] + 20
    assert m.pm_deg == pytest.approx(margins_[0], abs=0.5)


def test_two_crossings_worse_last():
    m, exact = _check_crossings(*_notch_loop(0.2e6, 0.1, 0.5, 1e6, 2))
    margins_ = [pm for _, pm in exact]
    assert margins_[-1] == min(margins_) and margins_[0] > margins_[-1] + 20
    assert m.pm_deg == pytest.approx(margins_[-1], abs=0.5)


# ------------------------------------------------------- refusals

def test_no_crossing_raises():
    with pytest.raises(NoCrossing):
        margins(F, 0.5 * _two_pole(1.0, 100.0, 1e6))


def test_sweep_ending_above_0db_raises():
    t = _two_pole(1e4, 100.0, 1.5e6)
    keep = F < 1e5
    with pytest.raises(SweepEndsAbove):
        margins(F[keep], t[keep])


def test_coarse_sweep_raises():
    f = np.logspace(0, 9, 9 * 5 + 1)
    s = 1j * TWO_PI * f
    wn = TWO_PI * 0.13e6
    t = 1e3 / (1 + s / (TWO_PI * 100)) / (1 + 0.002 * s / wn + (s / wn) ** 2)
    with pytest.raises(SweepTooCoarse):
        margins(f, t)


@pytest.mark.parametrize("case", ["empty", "mismatch", "nan_t", "nan_f",
                                  "unsorted", "2d", "zero"])
def test_bad_input_raises(case):
    t = _two_pole(1e4, 100.0, 1.5e6)
    f = F.copy()
    if case == "empty":
        f, t = np.array([]), np.array([])
    elif case == "mismatch":
        t = t[:-1]
    elif case == "nan_t":
        t = t.copy()
        t[100] = np.nan
    elif case == "nan_f":
        f[100] = np.nan
    elif case == "unsorted":
        f = f[::-1]
    elif case == "2d":
        f, t = f.reshape(1, -1), t.reshape(1, -1)
    elif case == "zero":
        t = t.copy()
        t[5] = 0
    with pytest.raises(BadInput):
        margins(f, t)


# ------------------------------------------------------- post script

NESTED_FILES = ["loop_out_v.raw", "loop_out_i.raw", "loop_in_v.raw",
                "loop_in_i.raw"]


def _post(folder):
    return run_post("benches/loop_post.py", folder)


def test_loop_post_stable(run_deck):
    d = run_deck("loop_nested.sp", NESTED_FILES)
    rc, figs, err = _post(d)
    assert rc == 0, err
    assert set(figs) == {"gain_db", "ugb_mhz", "pm_deg", "pm_inner_deg", "gm_db"}
    f, t = read_tian(d / "loop_out_v.raw", d / "loop_out_i.raw", "fb", "vtpo")
    m = margins(f, t)
    assert figs["pm_deg"] == pytest.approx(m.pm_deg, abs=1e-4)
    assert figs["gm_db"] == pytest.approx(gain_margin_db(f, t), abs=1e-4)
    assert figs["gm_db"] > 0
    assert figs["ugb_mhz"] == pytest.approx(m.ugb / 1e6, rel=1e-5)
    # gm1 r1 a23 = 100 * 100 = 80 dB; gm1/(2 pi cm1) = 1.59 MHz
    assert figs["gain_db"] == pytest.approx(80.0, abs=0.05)
    assert figs["ugb_mhz"] == pytest.approx(1.59, rel=0.05)
    assert 60 < figs["pm_deg"] < 90 and 50 < figs["pm_inner_deg"] < 90


def test_loop_post_inner_unstable_withholds_pm(run_deck):
    d = run_deck("loop_nested.sp", NESTED_FILES,
                 dict(a23=1000, f2="1Meg", f3="5Meg", f4="5Meg"))
    f, t = read_tian(d / "loop_out_v.raw", d / "loop_out_i.raw", "fb", "vtpo")
    assert margins(f, t).pm_deg > 60           # the out probe alone is fooled
    rc, figs, err = _post(d)
    assert rc == 0, err                        # measured: the loop is unstable
    assert set(figs) == {"gain_db", "ugb_mhz"}
    assert "pm_deg not reported" in err and "stability rules" in err


def test_loop_post_swapped_sign_withholds_pm(run_deck):
    d = run_deck("loop_nested.sp", NESTED_FILES, dict(a23=-100))
    rc, figs, err = _post(d)
    assert rc == 0, err
    assert "pm_deg" not in figs and "NotNegativeFeedback" in err


def test_loop_post_missing_file_fails(run_deck):
    d = run_deck("loop_nested.sp", NESTED_FILES)
    (d / "loop_in_i.raw").unlink()
    rc, figs, err = _post(d)
    assert rc != 0 and "pm_deg" not in figs and "pm_inner_deg" not in figs
    assert "loop_in_i.raw" in err


# ------------------------------------------------- verdict or error

def test_is_verdict_sorts_circuit_failures_from_measurement_failures():
    assert is_verdict(UnstableLoop("x"))
    assert is_verdict(NotNegativeFeedback("x"))
    assert is_verdict(NoCrossing("x")) and is_verdict(SweepEndsAbove("x"))
    assert not is_verdict(SweepTooCoarse("x"))
    assert not is_verdict(BadInput("x"))
    assert not is_verdict(ValueError("x"))


def test_is_verdict_follows_the_inner_probe():
    t_ok = _two_pole(1e4, 100.0, 1.5e6)
    with pytest.raises(InnerLoopUnstable) as caught:     # inner sign swapped
        nested_margins(F, t_ok, F, -t_ok)
    assert is_verdict(caught.value)
    bare = InnerLoopUnstable("no cause")
    assert not is_verdict(bare)
    try:
        raise InnerLoopUnstable("coarse") from SweepTooCoarse("x")
    except InnerLoopUnstable as exc:
        assert not is_verdict(exc)


# ------------------------------------------- conditionally stable loops

F_BENCH = np.logspace(0, 9, 9 * 100 + 1)   # 100 points a decade, as the loop bench
# T = ain (1 + s/wz)^2 / ((1 + s/wp1)^3 (1 + s/(kz wz))^2 (1 + s/wp2)^2), the in
# probe's loop of tests/cases/loop_cond.sp
COND = dict(fp1=1e3, fz=1e4, fp2=2e5, kz=1e3)


def _cond_loop(ain, f=F_BENCH):
    s = 1j * TWO_PI * f
    wp1, wz, wp2 = (TWO_PI * COND[k] for k in ("fp1", "fz", "fp2"))
    return (ain * (1 + s / wz) ** 2 / (1 + s / wp1) ** 3
            / (1 + s / (COND["kz"] * wz)) ** 2 / (1 + s / wp2) ** 2)


def _cond_exact(ain):
    """The same loop read from its magnitude and phase formulas (a sum of
    arctangents, no unwrapping), every crossing by brentq: ugb, pm, the band
    where the phase lies beyond -180 deg, its lowest |T|, and the gain margin
    above the ugb."""
    # corner frequency: order (+ zeros, - poles)
    orders = {COND["fp1"]: -3, COND["fz"]: 2, COND["kz"] * COND["fz"]: -2, COND["fp2"]: -2}

    def mag_db(f):
        return 20 * np.log10(ain) + sum(n * 10 * np.log10(1 + (f / p) ** 2)
                                        for p, n in orders.items())

    def phase(f):
        return sum(n * np.degrees(np.arctan(f / p)) for p, n in orders.items())

    (ugb, pm), = _exact_crossings(mag_db, phase)
    g = np.logspace(0, 9, 200001)
    v = phase(g) + 180
    edges = [brentq(lambda f: phase(f) + 180, g[i], g[i + 1], xtol=1e-12 * g[i])
             for i in np.nonzero(np.sign(v[:-1]) != np.sign(v[1:]))[0]]
    low, high, above = edges
    inside = minimize_scalar(lambda lf: mag_db(np.exp(lf)), method="bounded",
                             bounds=(np.log(low), np.log(high))).fun
    cond = min(mag_db(low), mag_db(high), inside)
    return dict(ugb=ugb, pm=pm, band=(low, high), cond=cond, gm=-mag_db(above),
                phase_above=above)


def _closed_loop_poles(ain):
    """Roots of D(s) + ain N(s), with s in units of 2 pi 10 kHz."""
    def unit(f):                       # 1 + s/w
        return np.array([1e4 / f, 1.0])

    num = np.polymul(unit(COND["fz"]), unit(COND["fz"]))
    den = np.array([1.0])
    for f, n in ((COND["fp1"], 3), (COND["kz"] * COND["fz"], 2), (COND["fp2"], 2)):
        for _ in range(n):
            den = np.polymul(den, unit(f))
    return np.roots(np.polyadd(den, ain * num))


def test_conditional_known_answers():
    t = _cond_loop(3000.0)
    exact = _cond_exact(3000.0)
    assert 16 < exact["cond"] < 24 and exact["band"][1] < exact["ugb"] < exact["phase_above"]
    assert np.max(_closed_loop_poles(3000.0).real) < 0      # stable, by its roots
    m = conditional_margins(F_BENCH, t)
    assert m.gain_db == pytest.approx(20 * np.log10(3000.0), abs=0.01)
    assert m.ugb == pytest.approx(exact["ugb"], rel=0.001)
    assert m.pm_deg == pytest.approx(exact["pm"], abs=0.1)
    assert m.cond_db == pytest.approx(exact["cond"], abs=0.02)
    assert conditional_gain_margin_db(F_BENCH, t) == pytest.approx(exact["gm"], abs=0.02)
    # the ordinary rule refuses the same loop
    with pytest.raises(UnstableLoop, match="-180"):
        margins(F_BENCH, t)


def test_conditional_factor_of_two_and_swapped_sign():
    t = _cond_loop(3000.0)
    exact = _cond_exact(3000.0)
    twice = conditional_margins(F_BENCH, 2 * t)
    assert abs(twice.cond_db - exact["cond"]) > 5
    assert twice.cond_db == pytest.approx(exact["cond"] + 6.02, abs=0.03)
    assert conditional_gain_margin_db(F_BENCH, 2 * t) == pytest.approx(exact["gm"] - 6.02, abs=0.03)
    with pytest.raises(NotNegativeFeedback):
        conditional_margins(F_BENCH, -t)
    with pytest.raises(NotNegativeFeedback):
        conditional_gain_margin_db(F_BENCH, -t)


@pytest.mark.parametrize("ain", [100.0, 4e4])
def test_conditional_truly_unstable_is_a_verdict(ain):
    """ain = 100 puts the 0 dB crossing inside the band (phase beyond -180);
    ain = 4e4 lifts |T| above 0 dB where the phase passes -180 above the band."""
    assert np.max(_closed_loop_poles(ain).real) > 0
    with pytest.raises(UnstableLoop, match="outside") as info:
        conditional_margins(F_BENCH, _cond_loop(ain))
    assert is_verdict(info.value)
    assert "ugb" in info.value.partial
    with pytest.raises(UnstableLoop):
        conditional_gain_margin_db(F_BENCH, _cond_loop(ain))


def _two_bands(first_db, second_db):
    """dB and phase piecewise linear in log f, breakpoints on the grid: the
    phase dips beyond -180 deg twice (log f 2.8 to 3.2 and 4.8 to 5.2) while
    |T| is flat (first_db, second_db); |T| crosses 0 dB at log f 6 + 3/7 with
    phase -150 deg, and the phase passes -180 deg again at log f 6 + 15/14,
    where |T| = -15 dB."""
    x = np.log10(F_BENCH)
    db = np.interp(x, [0, 1, 2.5, 3.5, 4.5, 5.5, 6, 9],
                   [80, 80, first_db, first_db, second_db, second_db, 10, -60])
    ph = np.interp(x, [0, 1, 2.6, 3, 3.4, 4.6, 5, 5.4, 6, 9],
                   [0, -90, -150, -210, -150, -150, -210, -150, -130, -270])
    return 10 ** (db / 20) * np.exp(1j * np.radians(ph))


@pytest.mark.parametrize("first_db, second_db", [(20.0, 30.0), (30.0, 20.0)])
def test_conditional_lowest_band_in_both_orders(first_db, second_db):
    t = _two_bands(first_db, second_db)
    m = conditional_margins(F_BENCH, t)
    assert m.cond_db == pytest.approx(20.0, abs=1e-6)
    assert m.ugb == pytest.approx(10 ** (6 + 3 / 7), rel=1e-6)
    assert m.pm_deg == pytest.approx(30.0, abs=1e-6)
    assert conditional_gain_margin_db(F_BENCH, t) == pytest.approx(15.0, abs=1e-6)


@pytest.mark.parametrize("loop", [(0.4e6, 0.02, 0.5, 10e6, 1), (0.2e6, 0.1, 0.5, 1e6, 2)],
                         ids=["worse_first", "worse_last"])
def test_conditional_smallest_phase_margin_in_both_orders(loop):
    t, phase = _notch_loop(*loop)
    exact = _exact_crossings(lambda f: _db(t(f)), phase)
    worst = min(pm for _, pm in exact)
    assert len(exact) == 3 and len({round(pm) for _, pm in exact}) == 3
    m = conditional_margins(F_FINE, t(F_FINE))
    assert m.pm_deg == pytest.approx(worst, abs=0.5)
    assert m.pm_deg == pytest.approx(margins(F_FINE, t(F_FINE)).pm_deg, abs=1e-9)
    # the notch's phase dip, from its formula: it turns back within 30 deg of
    # -180 deg only in the second loop, and there |T| is above unity
    from scipy.optimize import minimize_scalar
    fz = loop[0]
    lf = minimize_scalar(lambda x: phase(10 ** x), bounds=(np.log10(fz) - 0.5, np.log10(fz) + 0.5),
                         method="bounded").x
    near, gain = phase(10 ** lf) < -150, _db(t(10 ** lf))
    if near and gain > 0:
        assert m.cond_from_dip and m.cond_db == pytest.approx(gain, abs=0.1)
    else:
        assert m.cond_db is None


def test_conditional_without_band_or_phase_crossing():
    two_pole = _two_pole(1e4, 100.0, 1.5e6, S)       # phase never reaches -180
    m = conditional_margins(F, two_pole)
    assert m.cond_db is None
    assert m.pm_deg == pytest.approx(margins(F, two_pole).pm_deg, abs=1e-9)
    with pytest.raises(NoPhaseCrossing):
        conditional_gain_margin_db(F, two_pole)
    three_pole = 2.0 / (1 + S / (TWO_PI * 1e5)) ** 3   # -180 at |T| = 1/4: 12.04 dB
    assert conditional_margins(F, three_pole).cond_db is None
    assert conditional_gain_margin_db(F, three_pole) == pytest.approx(12.04, abs=0.05)


def _dip_loop(a0, s=S):
    """Two poles at 10 Hz, two zeros at 1 kHz, three poles at 100 kHz: the phase
    dips to about -157 deg near 100 Hz and turns back, then falls again."""
    return (a0 * (1 + s / (TWO_PI * 1e3)) ** 2 / (1 + s / (TWO_PI * 10)) ** 2
            / (1 + s / (TWO_PI * 1e5)) ** 3)


def test_conditional_dip_short_of_180():
    from scipy.optimize import minimize_scalar
    orders = {10.0: -2, 1e3: 2, 1e5: -3}

    def phase(lf):
        f = 10 ** lf
        return sum(n * np.degrees(np.arctan(f / p)) for p, n in orders.items())

    def mag_db(lf, a0):
        f = 10 ** lf
        return 20 * np.log10(a0) + sum(n * 10 * np.log10(1 + (f / p) ** 2)
                                       for p, n in orders.items())

    bottom = minimize_scalar(phase, bounds=(1, 3), method="bounded").x
    assert -160 < phase(bottom) < -155          # no band: a dip that turns back
    for a0 in (2e4, 4e4):                       # a factor of 2 moves it by 6 dB
        m = conditional_margins(F, _dip_loop(a0))
        assert m.cond_from_dip
        assert m.cond_db == pytest.approx(mag_db(bottom, a0), abs=0.5)
    assert (conditional_margins(F, _dip_loop(4e4)).cond_db
            - conditional_margins(F, _dip_loop(2e4)).cond_db) == pytest.approx(6.02, abs=0.01)
    with pytest.raises(NotNegativeFeedback):
        conditional_margins(F, -_dip_loop(2e4))
    # with the zeros at 100 Hz the dip turns back near -110 deg, an ordinary
    # loop's: no figure
    shallow = (200.0 * (1 + S / (TWO_PI * 100)) ** 2 / (1 + S / (TWO_PI * 10)) ** 2
               / (1 + S / (TWO_PI * 1e5)) ** 3)
    assert conditional_margins(F, shallow).cond_db is None


@pytest.mark.parametrize("case", ["nan", "unsorted", "short", "mismatch"])
def test_conditional_bad_input_raises(case):
    f, t = F_BENCH.copy(), _cond_loop(3000.0)
    if case == "nan":
        t[400] = np.nan
    elif case == "unsorted":
        f = f[::-1]
    elif case == "short":
        f, t = f[:2], t[:2]
    elif case == "mismatch":
        t = t[:-1]
    with pytest.raises(BadInput):
        conditional_margins(f, t)
    with pytest.raises(BadInput):
        conditional_gain_margin_db(f, t)


# ------------------------------------- post script, heavy-load mode

def _post_conditional(folder):
    return run_post("benches/loop_post.py", folder, args=("--inner", "conditional"))


COND_FIGURES = {"gain_db", "ugb_mhz", "pm_deg", "pm_inner_deg", "gm_db",
                "cond_inner_db", "gm_inner_db"}


def test_loop_post_conditional_known_figures(run_deck):
    d = run_deck("loop_cond.sp", NESTED_FILES)
    rc, figs, err = _post_conditional(d)
    assert rc == 0, err
    assert set(figs) == COND_FIGURES
    fo, to = OUT_PROBE.read(d)
    fi, ti = IN_PROBE.read(d)
    m, mi = margins(fo, to), conditional_margins(fi, ti)
    assert figs["pm_deg"] == pytest.approx(m.pm_deg, abs=1e-4)
    assert figs["gm_db"] == pytest.approx(gain_margin_db(fo, to), abs=1e-4)
    assert figs["pm_inner_deg"] == pytest.approx(mi.pm_deg, abs=1e-4)
    assert figs["cond_inner_db"] == pytest.approx(mi.cond_db, abs=1e-4)
    assert figs["gm_inner_db"] == pytest.approx(conditional_gain_margin_db(fi, ti), abs=1e-4)
    # the deck's header, by hand: the in probe reads _cond_loop(3000)
    exact = _cond_exact(3000.0)
    assert figs["cond_inner_db"] == pytest.approx(exact["cond"], abs=0.02)
    assert figs["gm_inner_db"] == pytest.approx(exact["gm"], abs=0.02)
    assert figs["pm_inner_deg"] == pytest.approx(exact["pm"], abs=0.1)
    assert figs["gain_db"] == pytest.approx(80.0, abs=0.01)
    assert figs["ugb_mhz"] == pytest.approx(0.9526, rel=0.002)


def test_loop_post_without_option_refuses_the_conditional_loop(run_deck):
    d = run_deck("loop_cond.sp", NESTED_FILES)
    rc, figs, err = _post(d)
    assert rc == 0, err
    assert set(figs) == {"gain_db", "ugb_mhz"}
    assert "pm_deg not reported" in err and "stability rules" in err


@pytest.mark.parametrize("params, why", [(dict(ain=100), "UnstableLoop"),
                                         (dict(ain=-3000), "NotNegativeFeedback")])
def test_loop_post_conditional_failure_withholds_pm(run_deck, params, why):
    d = run_deck("loop_cond.sp", NESTED_FILES, params)
    rc, figs, err = _post_conditional(d)
    assert rc == 0, err
    assert set(figs) == {"gain_db", "ugb_mhz"}
    assert "pm_deg not reported" in err and why in err


def test_loop_post_conditional_without_band_prints_no_cond(run_deck):
    # cm1 = 20p: the in probe's phase turns back at -140 deg, outside the window
    # of a conditional dip (the deck's 10p turns back 0.2 deg inside it)
    d = run_deck("loop_nested.sp", NESTED_FILES, params={"cm1": "20p"})
    rc, figs, err = _post_conditional(d)
    assert rc == 0, err
    assert "cond_inner_db" not in figs and "cond_inner_db not measured" in err
    assert {"gain_db", "ugb_mhz", "pm_deg", "pm_inner_deg", "gm_db"} <= set(figs)
    rc, plain, err = _post(d)
    for name, value in plain.items():              # the two rules agree here
        assert figs[name] == pytest.approx(value, abs=1e-9)


def test_loop_post_conditional_missing_file_fails(run_deck):
    d = run_deck("loop_cond.sp", NESTED_FILES)
    (d / "loop_in_v.raw").unlink()
    rc, figs, err = _post_conditional(d)
    assert rc == 1 and "pm_deg" not in figs and "cond_inner_db" not in figs
    assert "loop_in_v.raw" in err


def test_loop_post_unknown_option_fails(run_deck):
    d = run_deck("loop_cond.sp", NESTED_FILES)
    rc, figs, err = run_post("benches/loop_post.py", d, args=("--inner", "conditionl"))
    assert rc != 0 and not figs


# ------------------------------------- both probes, read and judged

def test_judge_probes_sorts_verdicts_from_errors(run_deck):
    d = run_deck("loop_nested.sp", NESTED_FILES, dict(a23=1000, f2="1Meg", f3="5Meg", f4="5Meg"))
    res = judge_probes(d, {"out": (OUT_PROBE, margins), "in": (IN_PROBE, margins)})
    assert set(res.passed) == {"out"} and set(res.verdicts) == {"in"} and not res.errors
    (d / "loop_out_i.raw").unlink()
    res = judge_probes(d, {"out": (OUT_PROBE, margins), "in": (IN_PROBE, margins)})
    assert set(res.verdicts) == {"in"} and set(res.errors) == {"out"}
    assert isinstance(res.errors["out"], RawMissing)


def test_probe_files_at_a_load():
    out = OUT_PROBE.at_load("2.2n")
    assert out == ("loop_cl2.2n_out_v.raw", "loop_cl2.2n_out_i.raw", "fb", "vtpo")
    assert IN_PROBE.at_load("1n")[:2] == ("loop_cl1n_in_v.raw", "loop_cl1n_in_i.raw")
