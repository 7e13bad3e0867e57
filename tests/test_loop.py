"""Tian loop gain (ngspice, ideal loops) and margin extraction (numpy)."""

import numpy as np
import pytest
from scipy.optimize import brentq

from meas.loop import (gain_margin_db, BadInput, InnerLoopUnstable, LoopError, NoCrossing,
                       NotNegativeFeedback, SweepEndsAbove, SweepTooCoarse,
                       UnstableLoop, is_verdict, margins, nested_margins,
                       read_tian)
from meas.raw import VectorMissing, read_raw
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
