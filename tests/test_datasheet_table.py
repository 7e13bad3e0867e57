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
