"""Tests of the model (model/): known answers worked by hand, both orders, and unreadable inputs."""
import math
from pathlib import Path

import numpy as np
import pytest

from meas.loop import LoopError, conditional_margins
from meas.loop import margins as tian_margins
from model import bench as model_bench
from model import decks, noise, offset
from model.bench import loop_deck, mismatch_header, model_loop, set_params, transistor_ugb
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
    # meas.printed's pattern: free spaces around '=', a name in any case
    assert parse_figures("Y_v1_p_lo_re=1e-6\nop_v1   =  0.33\n") == {"Y_v1_p_lo_re": 1e-6, "op_v1": 0.33}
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


# ------------------------------------------------------------ heavy-load mode

def _ports(path: Path, cell: str) -> list:
    for line in path.read_text().splitlines():
        words = line.split()
        if words[:2] == [".subckt", cell]:
            return words[2:]
    raise AssertionError(f"no .subckt {cell} in {path}")


def _instance(deck: str, name: str):
    """The nodes and the cell of the deck's one instance line of that name."""
    words, = [ln.split() for ln in deck.splitlines() if ln.split()[:1] == [name]]
    return words[1:-1], words[-1]


CIRCUITS = Path(__file__).resolve().parent.parent / "circuits"
PATHS = dict(header="/h/corner.spice", netlist="/h/cells.spice", root="/r", pdk="/k")
LEVELS = dict(v1=0.33, d1=0.333, v2=0.5, out=0.3, x=0.45, vdd=1.2)


def _all_decks(mode):
    yield "op", decks.op_deck(PATHS, mode)
    yield "seed", decks.seed_deck(PATHS, mode)
    yield "noise", decks.noise_deck(PATHS, mode)
    yield "stage1", decks.stage1_deck(PATHS, LEVELS, mode)
    yield "stage2", decks.stage2_deck(PATHS, LEVELS, mode)
    yield "out", decks.out_deck(PATHS, LEVELS, mode)
    yield "dfc", decks.dfc_deck(PATHS, LEVELS, mode)


@pytest.mark.parametrize("mode, hl_node, cl", [(decks.NORMAL, "0", "100p"),
                                               (decks.HEAVY_LOAD, "hl", "1n")])
def test_decks_carry_the_mode(mode, hl_node, cl):
    # the extracted core's copy (make pex) has the core's ports and v1, v1g
    core = _ports(CIRCUITS / "jindamp_core.sp", "jindamp_core")
    split = core + ["v1", "v1g"]
    bias = _ports(CIRCUITS / "jindamp_bias.sp", "jindamp_bias")
    followers = {"op": ("jindamp_core_split", split), "seed": ("jindamp_core_split", split),
                 "noise": ("jindamp_core", core)}
    for name, deck in _all_decks(mode):
        sources = [ln.split() for ln in deck.splitlines() if ln.startswith("Vhl")]
        if mode.hl:
            assert sources == [["Vhl", "hl", "0", "{vdd}"]], name
        else:
            assert sources == [], name
        if name in followers:
            nodes, cell = _instance(deck, "XDUT")
            want, ports = followers[name]
            assert cell == want and len(nodes) == len(ports), name
            assert nodes[ports.index("hl")] == hl_node, name
            assert [ln.split() for ln in deck.splitlines() if ln.startswith("CL ")] \
                == [["CL", "out", "cm", cl]], name
        else:
            nodes, cell = _instance(deck, "XBIAS")
            assert cell == "jindamp_bias" and len(nodes) == len(bias), name
            assert nodes[bias.index("hl")] == hl_node, name
            assert "CL " not in deck, name


def test_heavy_load_mode_values():
    assert decks.HEAVY_LOAD.hl and not decks.NORMAL.hl
    assert decks.HEAVY_LOAD.cl == pytest.approx(1e-9, rel=1e-12)
    assert decks.NORMAL.cl == pytest.approx(100e-12, rel=1e-12)


LOOP_SP = Path(__file__).resolve().parent.parent / "benches" / "loop.sp"


def _params_line(deck: str) -> list:
    return [ln.split() for ln in deck.splitlines() if ln.lower().startswith(".param")]


def test_loop_deck_in_each_mode():
    text = LOOP_SP.read_text()
    normal = loop_deck(PATHS, decks.NORMAL)
    assert _params_line(normal) == _params_line(text)
    heavy = loop_deck(PATHS, decks.HEAVY_LOAD)
    params, = _params_line(heavy)
    assert "hl=1" in params and "cl=1n" in params
    assert "hl=0" not in params and "cl=100p" not in params
    for deck in (normal, heavy):
        assert deck.count("\nVdd ") == 1 and deck.count(".include") == 5
        assert "Vhl  hl  0 {hl*vdd}" in deck and "CL   out cm {cl}" in deck
        assert "jindamp_core_split" in deck


def test_set_params_known_answer():
    text = "* t\n.param xhl=3 hl=0 cl=100p\nR1 a 0 {hl}\n"
    assert set_params(text, {"hl": 1, "cl": "1n"}) == "* t\n.param xhl=3 hl=1 cl=1n\nR1 a 0 {hl}\n"


@pytest.mark.parametrize("text", [
    "* t\n.param hl=0\n",                          # no cl
    "* t\n.param hl=0 cl=100p\n.param hl=1\n",      # hl twice
    "* t\nVhl hl 0 {hl*vdd}\nCL out cm {cl}\n",     # no .param line at all
])
def test_set_params_refuses_a_deck_it_cannot_set(text):
    with pytest.raises(ValueError):
        set_params(text, {"hl": 1, "cl": "1n"})
    with pytest.raises(ValueError):
        loop_deck(PATHS, decks.HEAVY_LOAD, text=text)


LOOP_FILES = ["loop_out_v.raw", "loop_out_i.raw", "loop_in_v.raw", "loop_in_i.raw"]


def test_transistor_ugb_judges_the_in_probe_by_the_mode(run_deck):
    # tests/cases/loop_cond.sp: the out probe's loop crosses at 0.953 MHz with
    # 70.6 deg; the in probe's is conditionally stable
    d = run_deck("loop_cond.sp", LOOP_FILES)
    assert transistor_ugb(d, conditional_margins) == pytest.approx(0.9526e6, rel=0.002)
    assert transistor_ugb(d) is None
    assert transistor_ugb(d, tian_margins) is None


def test_transistor_ugb_conditional_refuses_an_unstable_or_missing_loop(run_deck, tmp_path):
    # ain = 100 puts the in probe's 0 dB crossing inside its band: a verdict
    d = run_deck("loop_cond.sp", LOOP_FILES, params={"ain": 100})
    assert transistor_ugb(d, conditional_margins) is None
    d = run_deck("loop_cond.sp", LOOP_FILES, where=tmp_path / "missing")
    (d / "loop_in_i.raw").unlink()
    with pytest.raises(LoopError):
        transistor_ugb(d, conditional_margins)
    (d / "loop_out_v.raw").write_text("not a raw file\n")
    with pytest.raises(LoopError):
        transistor_ugb(d, conditional_margins)


def test_transistor_ugb_an_unstable_probe_settles_it(run_deck, tmp_path, capsys):
    # the in probe's loop fails the ordinary rules (a verdict), the out probe's file is
    # garbled: the loop is unstable whatever the out probe held, so None, not an error
    d = run_deck("loop_cond.sp", LOOP_FILES)
    (d / "loop_out_v.raw").write_text("not a raw file\n")
    assert transistor_ugb(d, tian_margins) is None
    err = capsys.readouterr().err
    assert "fails the stability rules: in probe" in err and "out probe not measured" in err


def _names(figures):
    return [n for n, _ in figures]


def test_model_loop_with_every_pole_real():
    # two_stage_miller(): every pole real, 7.19 MHz by hand
    p = two_stage_miller()
    figures, curves = model_loop(p, 7.19e6, 1e-6)
    names = _names(figures)
    values = dict(figures)
    assert "inner_pair_mhz" not in names
    assert values["zeta_inner"] == 1.0
    assert values["ugb_mhz"] == pytest.approx(7.19, rel=0.02)
    assert values["ugb_error_pct"] < 2.0
    # the right-half-plane zero takes the phase past -180 deg: a gain margin
    assert names == ["ugb_error_pct", "ugb_tran_mhz", "ugb_mhz", "gain_db", "pm_deg", "gm_db",
                     "zeta_inner", "zeta_estimate", "step_overshoot_pct"]
    assert all(abs(pole[1]) == 0 for pole in curves["poles_hz"])


def test_model_loop_error_is_against_the_transistors():
    p = two_stage_miller()
    ugb = margins(p.loop_gain()).ugb_hz
    # the transistor loop twice as fast: the model is 50 % short; half as fast: 100 % over
    assert dict(model_loop(p, 2 * ugb, 1e-6)[0])["ugb_error_pct"] == pytest.approx(50.0, rel=1e-6)
    assert dict(model_loop(p, ugb / 2, 1e-6)[0])["ugb_error_pct"] == pytest.approx(100.0, rel=1e-6)
    names = _names(model_loop(p, None, 1e-6)[0])
    assert "ugb_error_pct" not in names and "ugb_tran_mhz" not in names
    assert "ugb_mhz" in names


def test_model_loop_without_a_crossing():
    p = two_stage_miller()
    p.gm1 = 1e-12          # A0 = -40 dB: no unity crossing, no margins printed
    names = _names(model_loop(p, 7.19e6, 1e-6)[0])
    assert not {"ugb_error_pct", "ugb_mhz", "pm_deg", "gm_db"} & set(names)
    assert {"ugb_tran_mhz", "zeta_inner", "step_overshoot_pct"} <= set(names)


def heavy_load_typical() -> Params:
    """The block decks' parameters in the heavy-load mode at typical (10 kOhm || 1 nF):
    the inner pair is real there (zeta estimate 2.4)."""
    return Params(gm1=3.881e-05, g1=3.376e-07, c1=4.062e-13, gm2=1.655e-04, g2=2.173e-06,
                  c2=2.104e-13, gml=8.233e-03, go=7.697e-04, co=2.552e-12, cgl=4.819e-14,
                  cm1=1.175e-11, gm4=8.223e-05, gx=2.317e-05, cx=1.300e-13, cm2=8.017e-12,
                  rl=10e3, cl=1e-9)


def test_heavy_load_loop_and_step():
    p = heavy_load_typical()
    figures, curves = model_loop(p, 0.567e6, decks.HEAVY_LOAD.step_end)
    values = dict(figures)
    assert "inner_pair_mhz" not in values and values["zeta_inner"] == 1.0
    # the estimate: gm4 CL / (2 sqrt(C2 CL gm2 gmL))
    assert values["zeta_estimate"] == pytest.approx(
        8.223e-05 * 1e-9 / (2 * math.sqrt(2.104e-13 * 1e-9 * 1.655e-04 * 8.233e-03)), rel=1e-9)
    # dominant pole GB / A0 and GB ~ gm1 / (2 pi Cm1) = 0.526 MHz, within the
    # real poles' lift
    assert 0.4 < values["ugb_mhz"] < 0.7
    # the step has settled to the follower's DC gain A0 / (1 + A0) by its end
    a0 = 10 ** (values["gain_db"] / 20)
    assert curves["step"]["y"][-1] == pytest.approx(a0 / (1 + a0), abs=1e-6)


def test_main_fails_without_its_inputs(monkeypatch, capsys):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    assert model_bench.main(["--heavy-load"]) == 1
    assert model_bench.main([]) == 1
    assert "SIGNOFF_DIR is not set" in capsys.readouterr().err
    with pytest.raises(SystemExit) as exc:
        model_bench.main(["--heavy"])
    assert exc.value.code == 2
