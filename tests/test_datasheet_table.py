"""Tests of the datasheet generator's reading of the runs (doc/datasheet.py)."""
import importlib.util
from pathlib import Path

import pytest

_spec = importlib.util.spec_from_file_location(
    "datasheet_gen", Path(__file__).resolve().parent.parent / "doc" / "datasheet.py")
gen = importlib.util.module_from_spec(_spec)
_spec.loader.exec_module(gen)


def test_span_known_answer_both_orders():
    pairs = [("typical", 3.0), ("slow_hot", 1.0), ("fast_cold", 5.0)]
    assert gen.span(pairs) == (1.0, 3.0, 5.0)
    assert gen.span(list(reversed(pairs))) == (1.0, 3.0, 5.0)


def test_span_typical_is_the_mean_of_its_seeds():
    pairs = [("typical_sample_1", -0.2), ("typical_sample_2", 0.4), ("slow_cold_sample_1", -1.0)]
    lo, typ, hi = gen.span(pairs)
    assert (lo, hi) == (-1.0, 0.4)
    assert typ == pytest.approx(0.1)


def _runs(tmp_path, csv_text):
    s = tmp_path / "s"
    s.mkdir()
    (s / "values.csv").write_text(csv_text)
    return gen.Runs(s, tmp_path / "d")


def test_rows_and_missing(tmp_path):
    runs = _runs(tmp_path, "row,where,value,unit,netlist\n"
                           "dc_gain,typical,96.4,dB,x\ndc_gain,slow_hot,90.5,dB,x\n")
    assert gen.span(runs.row("dc_gain")) == (90.5, 96.4, 96.4)
    with pytest.raises(gen.Missing):
        runs.row("phase_margin")
    with pytest.raises(gen.Missing):           # no run folder for the bench
        runs.printed(tmp_path / "d", "psrr", "psrr_1_db")


def test_garbled_values_fail(tmp_path):
    with pytest.raises(ValueError):
        _runs(tmp_path, "row,where,value,unit,netlist\ndc_gain,typical,ninety,dB,x\n")


def test_load_margin_reads_margins_and_verdicts(tmp_path):
    runs = _runs(tmp_path, "row,where,value,unit,netlist\n")
    for c in gen.CORNERS:
        d = tmp_path / "d" / "loop_cl" / c
        d.mkdir(parents=True)
        (d / "run.log").write_text("pm_cl100p_deg = 70.5\n")
        (d / "post.log").write_text(
            "loop_cl_post: CL 470p: loop fails the stability rules: UnstableLoop: ...\n"
            "pm_cl100p_deg = 73.5\n")
    pairs, unstable = runs.load_margin("100p")
    assert pairs == [(c, 73.5) for c in gen.CORNERS] and unstable == []
    pairs, unstable = runs.load_margin("470p")
    assert pairs == [] and unstable == list(gen.CORNERS)
    with pytest.raises(gen.Missing):      # neither a margin nor a verdict
        runs.load_margin("220p")


def test_span_reads_signoff_sample_names():
    pairs = [("typical sample 1", 0.1), ("typical sample 2", 0.3), ("slow_hot sample 1", 0.5)]
    assert gen.span(pairs) == (0.1, pytest.approx(0.2), 0.5)


def test_clock_range_known_answer_and_which_end_binds():
    p = gen.PERIODS["normal"]                 # 2 periods a bit, 2 to recover, 17 in 20 us
    low, high, why = gen.clock_range(p, decide_us=0.8, recover_us=1.6)
    assert low == pytest.approx(17 / 20)
    assert high == pytest.approx(2 / 1.6) and "recovery" in why
    low, high, why = gen.clock_range(p, decide_us=1.6, recover_us=0.8)
    assert high == pytest.approx(2 / 1.6) and "decision" in why
    h = gen.PERIODS["heavy-load"]             # 8 a bit, 6 to recover, 58 in 60 us
    low, high, why = gen.clock_range(h, decide_us=5.0, recover_us=3.0)
    assert low == pytest.approx(58 / 60)
    assert high == pytest.approx(8 / 5.0) and "decision" in why


def test_clock_range_refuses_a_time_that_is_not_positive():
    for bad in ((0.0, 1.0), (1.0, -0.5)):
        with pytest.raises(ValueError):
            gen.clock_range(gen.PERIODS["normal"], *bad)


def test_corner_folder_plain_with_parameters_or_missing(tmp_path):
    (tmp_path / "slew" / "typical").mkdir(parents=True)
    (tmp_path / "slew" / "slow_hot_cl_1n_hl_1.0").mkdir()
    (tmp_path / "slew" / "slow_hot_cl_1n_hl_1.0_sample_1").mkdir()
    assert gen.corner_folder(tmp_path, "slew", "typical") == "typical"
    assert gen.corner_folder(tmp_path, "slew", "slow_hot") == "slow_hot_cl_1n_hl_1.0"
    with pytest.raises(gen.Missing):
        gen.corner_folder(tmp_path, "slew", "fast_cold")
    (tmp_path / "slew" / "slow_hot_hl_1").mkdir()        # two runs: which one is meant?
    with pytest.raises(gen.Missing):
        gen.corner_folder(tmp_path, "slew", "slow_hot")


def test_span_takes_typical_with_parameters():
    pairs = [("typical cl=1n hl=1", 0.57), ("slow_hot cl=1n hl=1", 0.39)]
    assert gen.span(pairs) == (0.39, 0.57, 0.57)


def test_load_margin_of_the_heavy_load_run(tmp_path):
    s = tmp_path / "s"
    s.mkdir()
    (s / "values.csv").write_text("row,where,value,unit,netlist\n")
    runs = gen.Runs(s, tmp_path / "d", tmp_path / "dh")
    for c in gen.CORNERS:
        d = tmp_path / "dh" / "loop_cl_hl" / f"{c}_cl_1n_hl_1.0"
        d.mkdir(parents=True)
        (d / "run.log").write_text("")
        (d / "post.log").write_text("pm_cl1n_deg = 71.5\n")
    pairs, unstable = runs.load_margin("1n", heavy=True)
    assert pairs == [(c, 71.5) for c in gen.CORNERS] and unstable == []
    with pytest.raises(gen.Missing):          # no margin and no verdict
        runs.load_margin("2n2", heavy=True)
    with pytest.raises(gen.Missing):          # the normal mode's run is not there
        runs.load_margin("1n")
