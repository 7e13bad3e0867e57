"""Datasheet measurements: settling, output swing, phase margin against load (meas/datasheet.py and the benches/datasheet post scripts)."""
import math
import shutil

import numpy as np
import pytest
from scipy.optimize import brentq

from conftest import CASES, run_post
from meas.datasheet import (BadInput, NoLimit, NotSettled, read_table,
                            settle_times, swing_limits)
from meas.loop import conditional_gain_margin_db, conditional_margins, margins, read_tian

# ------------------------------------------------------------ settling

T = np.linspace(0.0, 21e-6, 21001)          # 1 ns grid


def _steps(tau_up, tau_dn, offset=0.0, sign=1.0):
    """0.2 -> 0.4 V at 1 us and back at 11 us (10 ns ramps centred there);
    out moves exponentially from each midpoint, sign -1 moves it the wrong
    way."""
    vin = 0.2 + 0.2 * (np.clip((T - 0.995e-6) / 10e-9, 0, 1)
                       - np.clip((T - 10.995e-6) / 10e-9, 0, 1))
    out = np.full_like(T, 0.2)
    up = (T > 1e-6) & (T <= 11e-6)
    out[up] = 0.2 + sign * 0.2 * (1 - np.exp(-(T[up] - 1e-6) / tau_up))
    top = out[up][-1]
    dn = T > 11e-6
    out[dn] = top - sign * 0.2 * (1 - np.exp(-(T[dn] - 11e-6) / tau_dn))
    return vin, out + offset


def test_settle_known_times_both_edges():
    vin, out = _steps(0.2e-6, 0.3e-6)
    up, dn = settle_times(T, vin, out)
    assert up.rising and not dn.rising
    assert up.size == pytest.approx(0.2, abs=1e-6)
    assert dn.size == pytest.approx(-0.2, abs=1e-6)
    # tau ln(1/b): 1.3816 and 1.8421 us for tau 0.2 us; 2.0723, 2.7631 for 0.3
    assert up.settle[1e-3] == pytest.approx(0.2e-6 * math.log(1e3), abs=2e-9)
    assert up.settle[1e-4] == pytest.approx(0.2e-6 * math.log(1e4), abs=2e-9)
    assert dn.settle[1e-3] == pytest.approx(0.3e-6 * math.log(1e3), abs=2e-9)
    assert dn.settle[1e-4] == pytest.approx(0.3e-6 * math.log(1e4), abs=2e-9)


def test_settle_edges_in_the_other_order_keep_their_own_times():
    vin, out = _steps(0.3e-6, 0.2e-6)
    up, dn = settle_times(T, vin, out)
    assert up.settle[1e-4] == pytest.approx(0.3e-6 * math.log(1e4), abs=2e-9)
    assert dn.settle[1e-4] == pytest.approx(0.2e-6 * math.log(1e4), abs=2e-9)


def test_settle_reads_out_final_value_not_the_input():
    """An offset of 0.15 mV (7 bands of 0.01 %) leaves the times as they are."""
    vin, out = _steps(0.2e-6, 0.3e-6, offset=0.15e-3)
    up, dn = settle_times(T, vin, out)
    assert up.settle[1e-4] == pytest.approx(0.2e-6 * math.log(1e4), abs=2e-9)
    assert up.v_final == pytest.approx(0.40015, abs=1e-7)


def test_settle_out_moving_the_wrong_way_fails():
    vin, out = _steps(0.2e-6, 0.3e-6, sign=-1.0)
    with pytest.raises(BadInput, match="not following"):
        settle_times(T, vin, out)


def test_settle_still_moving_at_the_end_fails():
    vin, out = _steps(3e-6, 0.3e-6)
    with pytest.raises(NotSettled):
        settle_times(T, vin, out)


@pytest.mark.parametrize("case", ["nan", "short", "flat", "unsorted"])
def test_settle_bad_input_fails(case):
    vin, out = _steps(0.2e-6, 0.3e-6)
    t = T
    if case == "nan":
        out = out.copy()
        out[500] = np.nan
    elif case == "short":
        out = out[:-1]
    elif case == "flat":
        vin = np.full_like(T, 0.3)
    elif case == "unsorted":
        t = T[::-1]
    with pytest.raises(BadInput):
        settle_times(t, vin, out)


def test_settle_post_on_an_rc(run_deck):
    d = run_deck("settle_rc.sp", ["settle.raw"])
    rc, figs, err = run_post("benches/datasheet/settle_post.py", d)
    assert rc == 0, err
    assert set(figs) == {f"settle_{e}_{b}" for e in ("rise", "fall")
                         for b in ("1_us", "0p1_us", "0p01_us", "floor_uv")}
    for e in ("rise", "fall"):       # the deck's header: by hand
        assert figs[f"settle_{e}_1_us"] == pytest.approx(1.15131, abs=0.005)
        assert figs[f"settle_{e}_0p1_us"] == pytest.approx(1.72696, abs=0.005)
        assert figs[f"settle_{e}_0p01_us"] == pytest.approx(2.30260, abs=0.005)
        assert 0 <= figs[f"settle_{e}_floor_uv"] < 1


def test_settle_post_garbled_or_missing_raw_fails(run_deck):
    d = run_deck("settle_rc.sp", ["settle.raw"])
    raw = d / "settle.raw"
    data = raw.read_bytes()
    raw.write_bytes(data[:len(data) - 100])
    rc, figs, err = run_post("benches/datasheet/settle_post.py", d)
    assert rc != 0 and not figs and "Raw" in err
    raw.unlink()
    rc, figs, err = run_post("benches/datasheet/settle_post.py", d)
    assert rc != 0 and not figs


# --------------------------------------------------------------- swing

OUT = np.round(np.arange(0.01, 1.195, 0.01), 6)
LOW = 13.7 / 199        # 100.3 - o - 200 (0.1 - o) = 94
HIGH = 106.3 / 101      # 100.3 - o - 100 (o - 1) = 94


def _gain(out):
    """100 dB at 0.3 V with a slope of -1 dB/V; -200 dB/V more below 0.1 V
    and -100 dB/V more above 1.0 V: 6 dB down at LOW and HIGH."""
    return (100 - (out - 0.3) - 200 * np.maximum(0, 0.1 - out)
            - 100 * np.maximum(0, out - 1.0))


def test_swing_known_limits():
    low, high, g0 = swing_limits(OUT, _gain(OUT))
    assert g0 == pytest.approx(100.0, abs=1e-9)
    assert low == pytest.approx(LOW, abs=1e-6)
    assert high == pytest.approx(HIGH, abs=1e-6)


def test_swing_sweep_in_either_order_gives_the_same_limits():
    a = swing_limits(OUT, _gain(OUT))
    b = swing_limits(OUT[::-1], _gain(OUT)[::-1])
    assert a == pytest.approx(b, abs=1e-12)


def test_swing_saturated_ends_do_not_disturb_the_limits():
    out = np.concatenate(([0.05] * 5, OUT[OUT > 0.05], [1.15] * 3))
    g = np.concatenate(([40.0] * 5, _gain(OUT[OUT > 0.05]), [30.0] * 3))
    low, high, _ = swing_limits(out, g)
    assert low == pytest.approx(LOW, abs=1e-6)
    assert high == pytest.approx(HIGH, abs=1e-6)


def test_swing_without_a_drop_fails():
    with pytest.raises(NoLimit):
        swing_limits(OUT, np.full_like(OUT, 90.0))


@pytest.mark.parametrize("case", ["nan", "short", "noref", "length"])
def test_swing_bad_input_fails(case):
    out, g = OUT, _gain(OUT)
    if case == "nan":
        g = g.copy()
        g[3] = np.nan
    elif case == "short":
        out, g = out[:2], g[:2]
    elif case == "noref":
        out, g = out[out > 0.35], g[out > 0.35]
    elif case == "length":
        g = g[:-1]
    with pytest.raises(BadInput):
        swing_limits(out, g)


def _table(folder, text):
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "swing.txt").write_text(text)
    return folder


def test_swing_post_known_table(tmp_path):
    d = tmp_path / "ok"
    d.mkdir()
    shutil.copy(CASES / "swing_table.txt", d / "swing.txt")
    rc, figs, err = run_post("benches/datasheet/swing_post.py", d)
    assert rc == 0, err
    assert set(figs) == {"swing_low_v", "swing_high_v", "aol_0p3_db"}
    # 90 dB from 0.1 to 1.0 V, falling 6 dB over 55 mV below and over 95 mV
    # above, as ngspice's echo writes it (six digits)
    assert figs["swing_low_v"] == pytest.approx(0.045, abs=1e-5)
    assert figs["swing_high_v"] == pytest.approx(1.095, abs=1e-5)
    assert figs["aol_0p3_db"] == pytest.approx(90.0, abs=1e-6)


@pytest.mark.parametrize("text", [
    "",
    "out_v aol_db\n",
    "out aol_db\n0.3 90\n0.4 90\n0.5 90\n",
    "out_v aol_db\n0.2 90\n0.3 ninety\n0.4 90\n",
    "out_v aol_db\n0.2 90\n0.3\n0.4 90\n",
])
def test_swing_post_garbled_table_fails(tmp_path, text):
    d = _table(tmp_path / "bad", text)
    rc, figs, err = run_post("benches/datasheet/swing_post.py", d)
    assert rc != 0 and not figs and "swing_post" in err


def test_swing_post_missing_table_fails(tmp_path):
    rc, figs, err = run_post("benches/datasheet/swing_post.py", tmp_path)
    assert rc != 0 and not figs and "does not exist" in err


def test_read_table_columns(tmp_path):
    p = tmp_path / "t.txt"
    p.write_text("a b c\n1 2 3\n4 5 6\n")
    tab = read_table(p, ["c", "a"])
    assert list(tab["c"]) == [3, 6] and list(tab["a"]) == [1, 4]
    with pytest.raises(BadInput, match="lacks"):
        read_table(p, ["d"])


# --------------------------------------------- phase margin against load

LOOP_FILES = ["loop_out_v.raw", "loop_out_i.raw", "loop_in_v.raw",
              "loop_in_i.raw"]
# figure tag: the load as the deck's foreach writes it into the file names
LOAD_FILES = {"47p": "47p", "100p": "100p", "220p": "220p", "470p": "470p",
              "1n": "1n", "2n2": "2.2n"}
# each load gets its own gm1, so its own unity-gain frequency gm1/(2 pi cm1)
# (0.48, 0.64, 1.11, 1.91, 3.18 and 3.98 MHz): files of one load read as
# another's show
LOAD_GM1 = {"47p": "30u", "100p": "40u", "220p": "70u", "470p": "120u",
            "1n": "200u", "2n2": "250u"}


def _loop_cl_folder(run_deck, tmp_path, params, deck="loop_nested.sp"):
    """A loop_cl run folder: one run of deck for each load ({tag: params})."""
    d = tmp_path / "loop_cl"
    d.mkdir()
    for tag, load in LOAD_FILES.items():
        src = run_deck(deck, LOOP_FILES, params[tag], where=tmp_path / f"run_{tag}")
        for name in LOOP_FILES:
            probe, kind = name[5:-4].split("_")
            shutil.copy(src / name, d / f"loop_cl{load}_{probe}_{kind}.raw")
    return d


def _nested_folder(run_deck, tmp_path, extra=None):
    params = {tag: dict(gm1=gm1, **(extra or {}).get(tag, {}))
              for tag, gm1 in LOAD_GM1.items()}
    return _loop_cl_folder(run_deck, tmp_path, params)


def _post_cl(folder, *args):
    return run_post("benches/datasheet/loop_cl_post.py", folder, args=args)


def test_loop_cl_post_each_load_its_own_files(run_deck, tmp_path):
    d = _nested_folder(run_deck, tmp_path)
    rc, figs, err = run_post("benches/datasheet/loop_cl_post.py", d)
    assert rc == 0, err
    assert set(figs) == {f"{k}_cl{tag}_{u}" for tag in LOAD_FILES
                         for k, u in (("pm", "deg"), ("ugb", "mhz"), ("gm", "db"))}
    for tag, gm1 in LOAD_GM1.items():
        load = LOAD_FILES[tag]
        f, t = read_tian(d / f"loop_cl{load}_out_v.raw",
                         d / f"loop_cl{load}_out_i.raw", "fb", "vtpo")
        m = margins(f, t)
        assert figs[f"pm_cl{tag}_deg"] == pytest.approx(m.pm_deg, abs=1e-4)
        ugb = float(gm1[:-1]) * 1e-6 / (2 * math.pi * 10e-12) / 1e6
        assert figs[f"ugb_cl{tag}_mhz"] == pytest.approx(ugb, rel=0.05)


def test_loop_cl_post_unstable_load_prints_no_margin(run_deck, tmp_path):
    bad = {"220p": dict(a23=1000, f2="1Meg", f3="5Meg", f4="5Meg")}
    d = _nested_folder(run_deck, tmp_path, bad)
    rc, figs, err = run_post("benches/datasheet/loop_cl_post.py", d)
    assert rc == 0, err
    assert "pm_cl220p_deg" not in figs and "ugb_cl220p_mhz" not in figs
    assert "pm_cl100p_deg" in figs and "pm_cl470p_deg" in figs and "pm_cl2n2_deg" in figs
    assert "CL 220p" in err and "stability rules" in err


def test_loop_cl_post_missing_file_fails(run_deck, tmp_path):
    d = _nested_folder(run_deck, tmp_path)
    (d / "loop_cl2.2n_in_i.raw").unlink()
    rc, figs, err = run_post("benches/datasheet/loop_cl_post.py", d)
    assert rc != 0 and "pm_cl2n2_deg" not in figs and "pm_cl1n_deg" in figs
    assert "loop_cl2.2n_in_i.raw" in err


# the heavy-load mode: tests/cases/loop_cond.sp, whose in probe's loop is
# conditionally stable (22.25 dB at ain = 3000, 20 log10(ain/3000) more at
# another gain; its phase passes -180 deg again at 175.2 kHz, 20.25 dB below
# unity at ain = 3000 and 20 log10(ain/3000) less at another gain) and whose
# out probe's gain aout sets the unity-gain frequency
LOAD_COND = {"47p": (2000, 2e3), "100p": (2500, 4e3), "220p": (3000, 6e3),
             "470p": (3500, 1e4), "1n": (4000, 1.5e4), "2n2": (4500, 2e4)}


def _cond_folder(run_deck, tmp_path, unstable=()):
    params = {tag: dict(ain=100 if tag in unstable else ain, aout=aout)
              for tag, (ain, aout) in LOAD_COND.items()}
    return _loop_cl_folder(run_deck, tmp_path, params, "loop_cond.sp")


def _three_pole_ugb(aout, poles=(100.0, 3e6, 30e6)):
    def mag_db(f):
        return 20 * math.log10(aout) - sum(10 * math.log10(1 + (f / p) ** 2) for p in poles)
    return brentq(mag_db, 1.0, 1e9, xtol=1e-6)


def test_loop_cl_post_conditional_each_load(run_deck, tmp_path):
    d = _cond_folder(run_deck, tmp_path, unstable=("1n",))
    rc, figs, err = _post_cl(d, "--inner", "conditional")
    assert rc == 0, err
    stable = [tag for tag in LOAD_FILES if tag != "1n"]
    assert set(figs) == {f"{k}_cl{tag}_{u}" for tag in stable
                         for k, u in (("pm", "deg"), ("ugb", "mhz"), ("gm", "db"),
                                      ("cond_inner", "db"), ("gm_inner", "db"))}
    for tag in stable:
        ain, aout = LOAD_COND[tag]
        load = LOAD_FILES[tag]
        fi, ti = read_tian(d / f"loop_cl{load}_in_v.raw",
                           d / f"loop_cl{load}_in_i.raw", "v1g", "vtpi")
        assert figs[f"cond_inner_cl{tag}_db"] == pytest.approx(
            conditional_margins(fi, ti).cond_db, abs=1e-4)
        assert figs[f"cond_inner_cl{tag}_db"] == pytest.approx(
            22.249 + 20 * math.log10(ain / 3000), abs=0.02)
        assert figs[f"ugb_cl{tag}_mhz"] == pytest.approx(_three_pole_ugb(aout) / 1e6, rel=0.002)
    assert "CL 1n" in err and "stability rules" in err and "UnstableLoop" in err


def test_loop_cl_post_inner_gain_margin_each_load(run_deck, tmp_path):
    """A factor of 2 in ain moves the margin 6 dB; a swapped sign reads -20 dB."""
    d = _cond_folder(run_deck, tmp_path)
    rc, figs, err = _post_cl(d, "--inner", "conditional")
    assert rc == 0, err
    for tag, (ain, _) in LOAD_COND.items():
        load = LOAD_FILES[tag]
        fi, ti = read_tian(d / f"loop_cl{load}_in_v.raw",
                           d / f"loop_cl{load}_in_i.raw", "v1g", "vtpi")
        assert figs[f"gm_inner_cl{tag}_db"] == pytest.approx(
            conditional_gain_margin_db(fi, ti), abs=1e-4)
        assert figs[f"gm_inner_cl{tag}_db"] == pytest.approx(
            20.251 - 20 * math.log10(ain / 3000), abs=0.03)


def test_loop_cl_post_inner_gain_margin_only_with_the_conditional_rule(run_deck, tmp_path):
    d = _nested_folder(run_deck, tmp_path)
    rc, figs, err = _post_cl(d)
    assert rc == 0, err
    assert not any(name.startswith(("gm_inner", "cond_inner")) for name in figs)


def test_loop_cl_post_inner_gain_margin_garbled_file_fails(run_deck, tmp_path):
    d = _cond_folder(run_deck, tmp_path)
    raw = d / "loop_cl1n_in_i.raw"
    data = raw.read_bytes()
    raw.write_bytes(data[:len(data) - 64])
    rc, figs, err = _post_cl(d, "--inner", "conditional")
    assert rc == 1
    assert not any(name.endswith("_cl1n_db") or name.endswith("_cl1n_deg") for name in figs)
    assert "gm_inner_cl470p_db" in figs and "gm_inner_cl2n2_db" in figs
    assert "CL 1n: not measured" in err and "loop_cl1n_in_i.raw" in err


def test_loop_cl_post_conditional_loads_fail_the_ordinary_rule(run_deck, tmp_path):
    d = _cond_folder(run_deck, tmp_path)
    rc, figs, err = run_post("benches/datasheet/loop_cl_post.py", d)
    assert rc == 0, err
    assert not figs
    assert all(f"CL {tag}: loop fails the stability rules" in err for tag in LOAD_FILES)


def test_loop_cl_post_conditional_missing_file_fails(run_deck, tmp_path):
    d = _cond_folder(run_deck, tmp_path)
    (d / "loop_cl47p_out_v.raw").unlink()
    rc, figs, err = _post_cl(d, "--inner", "conditional")
    assert rc == 1 and "pm_cl47p_deg" not in figs and "cond_inner_cl100p_db" in figs
    assert "loop_cl47p_out_v.raw" in err
