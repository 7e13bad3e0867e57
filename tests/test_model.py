"""Tests of the model (model/): known answers worked by hand, both orders, and unreadable inputs."""
import math
from pathlib import Path

import numpy as np
import pytest

from model import noise, offset
from model.bench import mismatch_header
from model.decks import F_HI, F_LO
from model.loop import Params, least_damped_pair, margins
from model.params import ParamError, dac_correction_mv, dfc_branch
from model.run import SimError, parse_figures

CASES = Path(__file__).parent / "cases"


def two_stage_miller() -> Params:
    """A two-stage Miller amplifier inside the three-stage equations: stage 2 is a
    unity follower far above every pole (gm2 = g2 = 1 S) and the DFC branch is off.
    By hand: A0 = (gm1/g1)(gmL/gL) = 100 x 100 = 80 dB; GB = gm1/(2 pi Cm1) = 7.96 MHz;
    p2 = gmL Cm1 / (2 pi (C1 CL + C1 Cm1 + CL Cm1)) = 15.0 MHz; a right-half-plane zero
    at gmL/(2 pi Cm1) = 79.6 MHz; unity gain where f^2 (1 + f^2/p2^2) = GB^2 (1 + f^2/z^2):
    7.19 MHz, and PM = 90 - atan(7.19/15.0) - atan(7.19/79.6) = 59.2 deg."""
    return Params(gm1=100e-6, g1=1e-6, c1=0.1e-12, gm2=1.0, g2=1.0, c2=1e-18,
                  gml=1e-3, go=0.0, co=0.0, cgl=0.0, cm1=2e-12,
                  gm4=0.0, gx=1.0, cx=1e-18, cm2=0.0, rl=100e3, cl=10e-12)


def test_two_stage_miller_by_hand():
    T = two_stage_miller().loop_gain()
    m = margins(T)
    assert m.gain_db == pytest.approx(80.0, abs=0.05)
    assert m.ugb_hz == pytest.approx(7.19e6, rel=0.02)
    assert m.pm_deg == pytest.approx(59.2, abs=1.0)
    poles_hz = sorted(abs(p) / (2 * math.pi) for p in T.poles() if abs(p) < 1e12)
    assert poles_hz[0] == pytest.approx(7.96e6 / 1e4, rel=0.02)  # GB / A0
    assert poles_hz[1] == pytest.approx(15.0e6, rel=0.02)
    rhp = [z for z in T.zeros() if z.real > 0 and abs(z) < 1e12]
    assert len(rhp) == 1
    assert abs(rhp[0]) / (2 * math.pi) == pytest.approx(79.6e6, rel=0.02)


def test_miller_capacitor_doubled_halves_the_bandwidth():
    p = two_stage_miller()
    gb1 = margins(p.loop_gain()).ugb_hz
    p.cm1 *= 2
    p.cl *= 2   # keeps p2 about where it was relative to GB
    gb2 = margins(p.loop_gain()).ugb_hz
    assert gb2 / gb1 == pytest.approx(0.5, rel=0.1)


def test_damping_of_a_known_pair():
    p = two_stage_miller()
    zeta, f = least_damped_pair(p.loop_gain())
    assert zeta == 1.0 and f == 0.0      # every pole real
    import control
    T = control.tf([1.0], [1.0, 2 * 0.3 * 10.0, 100.0])   # zeta 0.3, 10 rad/s
    z, fn = least_damped_pair(T)
    assert z == pytest.approx(0.3, rel=1e-6)
    assert fn == pytest.approx(10.0 / (2 * math.pi), rel=1e-6)


def test_architecture_damping_estimate():
    p = Params(gm1=1, g1=1, c1=1, gm2=0.2e-3, g2=1, c2=0.15e-12, gml=8.5e-3, go=1, co=1,
               cgl=0, cm1=1, gm4=84e-6, gx=1, cx=1, cm2=1)
    # zeta = gm4 CL / (2 sqrt(C2 CL gm2 gmL)) = 84e-6 1e-10 / (2 sqrt(0.15e-12 1e-10 0.2e-3 8.5e-3))
    assert p.inner_damping() == pytest.approx(0.834, rel=0.01)
    assert p.inner_pair_hz() == pytest.approx(
        math.sqrt(0.2e-3 * 8.5e-3 / (0.15e-12 * 1e-10)) / (2 * math.pi), rel=1e-9)


def _dfc_figures(gm4, gx, cx, cm2):
    figs = {"gm4": gm4}
    for tag, f in (("lo", F_LO), ("hi", F_HI)):
        s = 2j * math.pi * f
        x = (s * cm2 - gm4) / (gx + s * (cx + cm2))
        i = s * cm2 * (1 - x)
        figs.update({f"vx_{tag}_re": x.real, f"vx_{tag}_im": x.imag,
                     f"yin_{tag}_re": i.real, f"yin_{tag}_im": i.imag})
    return figs


def test_dfc_branch_recovers_its_elements():
    gm4, gx, cx, cm2 = dfc_branch(_dfc_figures(84e-6, 16e-6, 0.13e-12, 8e-12))
    assert gm4 == 84e-6
    assert gx == pytest.approx(16e-6, rel=0.01)
    assert cm2 == pytest.approx(8e-12, rel=0.01)
    assert cx == pytest.approx(0.13e-12, rel=0.05)


def test_dfc_branch_small_cm2():
    _, _, cx, cm2 = dfc_branch(_dfc_figures(84e-6, 16e-6, 0.07e-12, 0.07e-12))
    assert cm2 == pytest.approx(0.07e-12, rel=0.02)
    assert cx == pytest.approx(0.07e-12, rel=0.05)


def test_dfc_branch_missing_or_wrong_sign():
    figs = _dfc_figures(84e-6, 16e-6, 0.13e-12, 8e-12)
    del figs["vx_lo_re"]
    with pytest.raises(ParamError):
        dfc_branch(figs)
    with pytest.raises(ParamError):   # X in phase with v2 at DC: not M9's inversion
        dfc_branch(_dfc_figures(-84e-6, 16e-6, 0.13e-12, 8e-12))


def ideal_dac(lsb):
    return [-(c - 32) * lsb for c in range(64)]


@pytest.mark.parametrize("off_lsb, code", [
    (0.0, 32), (1.0, 33), (-0.6, 31), (0.49, 32), (0.51, 33), (-0.49, 32), (-0.51, 31),
    (31.4, 63), (-32.4, 0), (100.0, 63), (-100.0, 0)])
def test_search_ends_on_the_rtl_rule(off_lsb, code):
    lsb = 0.2
    corr = ideal_dac(lsb)
    assert offset.search(off_lsb * lsb, corr, lsb) == code
    assert offset.floor_rule(off_lsb * lsb, lsb) == code


def test_residual_is_centred_within_half_an_lsb():
    lsb = 0.134
    corr = ideal_dac(lsb)
    raw = np.linspace(-30 * lsb, 30 * lsb, 961)      # LSB/16 steps
    codes, after = offset.calibrate(raw, corr, lsb)
    assert np.max(np.abs(after)) <= lsb / 2 + 1e-12
    assert np.mean(after) == pytest.approx(0.0, abs=lsb / 20)


def test_comparator_sign():
    # correction short (offset still positive): comp = 0, the bit is kept
    assert offset.comp(0.5, -0.2, 0.2) == 0
    assert offset.comp(0.5, -0.8, 0.2) == 1


def test_lsb_and_dnl_of_a_known_dac():
    corr = ideal_dac(0.2)
    corr = corr[:33] + [v - 0.02 for v in corr[33:]]   # the 32 -> 33 step 0.1 LSB long
    lsb = offset.lsb_of(corr)
    assert lsb == pytest.approx(0.2, rel=0.02)
    dnl = offset.dnl_lsb(corr, 0.2)
    assert dnl[32] == pytest.approx(0.1, abs=1e-9)
    assert dnl[31] == pytest.approx(0.0, abs=1e-9)


def test_dac_correction_sign_and_count():
    # the first stage's current into v1 falls by 40 nA a code: -40 nA / 286 uS = -0.14 mV
    currents = [-40e-9 * (c - 32) for c in range(64)]
    corr = dac_correction_mv(currents, 286e-6)
    assert corr[32] == 0.0
    assert corr[33] == pytest.approx(-0.1399, rel=1e-3)
    with pytest.raises(ParamError):
        dac_correction_mv(currents[:63], 286e-6)


def test_long_record_share():
    rec = offset.long_record(0.0, 0.5, ideal_dac(0.2), n=2000, seed=3)
    assert rec["share"] == 1.0
    assert rec["max_abs_mv"] <= 0.1 + 1e-12
    # raw offsets beyond the trim range (+-6.4 mV) are left uncorrected
    rec = offset.long_record(10.0, 0.1, ideal_dac(0.2), n=500, seed=3)
    assert rec["share"] == 0.0


def test_noise_listing_known_answer():
    devices, on, inn = noise.read((CASES / "model_noise.log").read_text())
    assert set(devices) == {"n.xdut.xs1.x1.nsg13_lv_pmos", "n.xdut.xs2.xm5.nsg13_lv_nmos", "rl"}
    vn, shares = noise.input_referred(devices, on, inn)
    # out: sqrt(30^2 + 40^2 + 0) = 50 nV; gain onoise/inoise = 2: 25 nV at the input
    assert vn == pytest.approx(25e-9, rel=1e-6)
    assert shares["xs1"] == pytest.approx(0.36, rel=1e-6)
    assert shares["xs2"] == pytest.approx(0.64, rel=1e-6)


def test_noise_listing_broken():
    text = (CASES / "model_noise.log").read_text()
    with pytest.raises(noise.NoiseError):
        noise.read(text.replace("onoise_spectrum", "onoise_spectrun"))
    with pytest.raises(noise.NoiseError):
        noise.read(text.replace("4.0e-08", "4.0e-08x"))
    devices, on, inn = noise.read(text)
    with pytest.raises(noise.NoiseError):        # contributions that do not add up
        noise.input_referred(devices, 2 * on, inn)


def test_parse_figures():
    assert parse_figures("a = 1\nDoing analysis at TEMP = 27\nb = -2e-3\n") == {"a": 1.0, "b": -0.002}
    with pytest.raises(SimError):
        parse_figures("a = nan-ish\n")


def test_mismatch_header():
    text = (".lib /k/cornerMOSlv.lib mos_ss\n.lib /k/cornerRES.lib res_wcs\n"
            ".lib /k/cornerDIO.lib dio_ss\n.option seed=1 method=gear\n")
    out = mismatch_header(text, 7)
    assert ".lib /k/cornerMOSlv.lib mos_ss_mismatch" in out
    assert ".lib /k/cornerRES.lib res_wcs_mismatch" in out
    assert ".lib /k/cornerDIO.lib dio_ss\n" in out
    assert ".option seed=7 method=gear" in out
