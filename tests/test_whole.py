"""Whole-bench figures from an ideal-source stand-in (tests/cases/whole_follower.sp)."""
import math
import shutil

import pytest

from meas.raw import BadAxis, RawCorrupt, RawError
from conftest import run_post
from meas.whole import (BadSignal, MissingEvent, NotSettled, VECTORS,
                        WholeError, measure, read_whole)

VDD = 1.2
TAU = 0.5e-6


def _run(run_deck, **params):
    p = {k: str(v) for k, v in params.items()}
    return run_deck("whole_follower.sp", ["whole.raw"], p) / "whole.raw"


def _expected(offs1=0.52e-3, offs2=0.27e-3, offs3=0.18e-3, k=0.9995,
              iq=0.85e-3, tau=TAU):
    """Figures of the deck, by hand (see the deck's header)."""
    return {
        "offset_raw_mv": (offs1 - (1 - k) * 0.3) * 1e3,
        "cal_time_us": 4.25,
        "offset_mv": (offs2 - (1 - k) * 0.3) * 1e3,
        "offset_1us_mv": (offs3 - (1 - k) * 0.3) * 1e3,
        "code": 0b100110,
        "recon_out_v": k * 0.3 + offs1,
        "idd_ma": iq * 1e3,
        # out - v_final = k * 0.2 V * exp(-(t - t_mid)/tau) after the midpoint
        "settle_us": tau * math.log(k * 0.2 / (0.01 * 0.2)) * 1e6,
        "step_error_mv": (offs3 - (1 - k) * 0.4) * 1e3,
    }


TOL = {"offset_raw_mv": 0.003, "cal_time_us": 0.003, "offset_mv": 0.003,
       "offset_1us_mv": 0.003, "recon_out_v": 1e-5,
       "idd_ma": 0.002, "settle_us": 0.01, "step_error_mv": 0.003}


def _check(figs, want):
    assert set(figs) == set(want)
    assert figs["code"] == want["code"]
    for name, tol in TOL.items():
        assert figs[name] == pytest.approx(want[name], abs=tol), name


def test_known_figures(run_deck):
    figs = measure(read_whole(_run(run_deck)), VDD)
    want = _expected()
    assert want["offset_raw_mv"] == pytest.approx(0.37)
    assert want["offset_mv"] == pytest.approx(0.12)
    _check(figs, want)


def test_negative_imbalance_and_other_values(run_deck):
    """Signs reversed, other sizes: catches |out - inp|, inp - out, a fixed
    settling time or a stale supply window."""
    params = dict(offs1=-0.52e-3, offs2=-0.3e-3, offs3=-0.41e-3, k=1.0005,
                  iq=1.9e-3, tau=0.8e-6)
    figs = measure(read_whole(_run(run_deck, **params)), VDD)
    want = _expected(**params)
    assert want["offset_raw_mv"] < 0 and want["offset_mv"] < 0
    _check(figs, want)


def test_truncated_raw_fails(run_deck, tmp_path):
    good = _run(run_deck)
    data = good.read_bytes()
    for cut in (len(data) - 1, len(data) // 2, 300):
        bad = tmp_path / f"cut{cut}.raw"
        bad.write_bytes(data[:cut])
        with pytest.raises(RawCorrupt):
            read_whole(bad)


def test_byte_flipped_raw_fails(run_deck, tmp_path):
    good = _run(run_deck)
    data = bytearray(good.read_bytes())
    start = data.index(b"\nBinary:\n") + len(b"\nBinary:\n")
    record = 8 * len(VECTORS) + 8            # time plus every vector, doubles
    # the sign byte of the 1000th time point: time goes negative mid-run
    flipped = bytearray(data)
    flipped[start + 1000 * record + 7] ^= 0x80
    (tmp_path / "flip_time.raw").write_bytes(flipped)
    with pytest.raises(BadAxis):
        read_whole(tmp_path / "flip_time.raw")
    # a digit of the point count in the header
    head = bytes(data[:start])
    i = head.index(b"No. Points: ") + len(b"No. Points: ")
    flipped = bytearray(data)
    flipped[i] = ord("1") if flipped[i] != ord("1") else ord("2")
    (tmp_path / "flip_count.raw").write_bytes(flipped)
    with pytest.raises(RawCorrupt):
        read_whole(tmp_path / "flip_count.raw")
    # a NaN written over one v(out) sample
    flipped = bytearray(data)
    at = start + 500 * record + 8 * (1 + VECTORS.index("v(out)"))
    flipped[at:at + 8] = bytes.fromhex("000000000000f87f")
    (tmp_path / "nan.raw").write_bytes(flipped)
    with pytest.raises(RawError, match="not finite"):
        read_whole(tmp_path / "nan.raw")


def test_missing_file_and_wrong_axis(run_deck, tmp_path):
    with pytest.raises(RawError):
        read_whole(tmp_path / "absent.raw")
    d = run_deck("loop_tian_ideal.sp", ["loop_tian_v.raw"])
    shutil.copy(d / "loop_tian_v.raw", tmp_path / "ac.raw")
    with pytest.raises(RawError):
        read_whole(tmp_path / "ac.raw")


@pytest.mark.parametrize("params,exc,match", [
    (dict(en_on=0), MissingEvent, "en never rises"),
    (dict(done_on=0), MissingEvent, "done does not rise during the first"),
    (dict(ten2="100u"), MissingEvent, "en does not rise again"),
    (dict(tcalen="50u"), BadSignal, "cal_en is low at the second en rise"),
    (dict(tcal="100u"), MissingEvent, "done never rises after the calibration"),
    (dict(cal_on=0), MissingEvent, "cal does not fall"),
    (dict(vlo=0.3, vhi=0.3), MissingEvent, "inp never moves"),
    (dict(vhi=0.2), MissingEvent, "no rising step"),
    (dict(k=0), BadSignal, "not following"),
    (dict(tau="5u"), NotSettled, "not settled"),
    (dict(tau="2.2u"), NotSettled, "not settled"),   # 2 mV short at the end
])
def test_missing_events_fail(run_deck, params, exc, match):
    tr = read_whole(_run(run_deck, **params))
    with pytest.raises(exc, match=match):
        measure(tr, VDD)


def test_wrong_supply_voltage_fails(run_deck):
    tr = read_whole(_run(run_deck))
    with pytest.raises(MissingEvent):
        measure(tr, 3.3)           # edges at 1.65 V never happen on 1.2 V logic
    for bad in (None, "x", 0, -1.2, float("nan")):
        with pytest.raises(WholeError):
            measure(tr, bad)


def _post(folder, vdd="1.2"):
    return run_post("benches/whole_post.py", folder,
                    env_set=None if vdd is None else {"SIGNOFF_VDD": vdd},
                    env_drop=("SIGNOFF_VDD",))


def test_whole_post_prints_figures(run_deck):
    rc, figs, err = _post(_run(run_deck).parent)
    assert rc == 0, err
    want = _expected()
    assert list(figs) == ["offset_raw_mv", "cal_time_us", "offset_mv",
                          "offset_1us_mv", "code", "recon_out_v", "idd_ma",
                          "settle_us", "step_error_mv"]
    _check({k: (int(v) if k == "code" else v) for k, v in figs.items()}, want)


def test_whole_post_missing_step_prints_the_rest(run_deck):
    rc, figs, err = _post(_run(run_deck, vhi=0.2).parent)
    assert rc != 0 and "no rising step" in err
    assert set(figs) == {"offset_raw_mv", "cal_time_us", "offset_mv",
                         "offset_1us_mv", "code", "recon_out_v", "idd_ma"}


def test_whole_post_fails_without_vdd_or_file(run_deck, tmp_path):
    rc, figs, err = _post(_run(run_deck).parent, vdd=None)
    assert rc != 0 and not figs
    rc, figs, err = _post(tmp_path)
    assert rc != 0 and not figs and "whole.raw" in err
