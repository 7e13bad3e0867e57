"""Tests of the datasheet generator's reading of the runs (doc/datasheet.py)."""
import importlib.util
import re
from pathlib import Path

import numpy as np
import pytest

from meas.raw import RawCorrupt, RawError, Traces
from meas.whole import BadSignal, MissingEvent, clock_period, held_codes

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


def test_span_reads_signoff_sample_names():
    pairs = [("typical sample 1", 0.1), ("typical sample 2", 0.3), ("slow_hot sample 1", 0.5)]
    assert gen.span(pairs) == (0.1, pytest.approx(0.2), 0.5)


def test_clock_range_known_answer_and_which_end_binds():
    p = gen.PERIODS["normal"]                 # 2 periods a bit, 17 in 20 us
    low, high, why = gen.clock_range(p, decide_us=0.8, clock_mhz=1.0)
    assert low == pytest.approx(17 / 20)
    assert high == pytest.approx(1.0) and "whole bench" in why
    low, high, why = gen.clock_range(p, decide_us=4.0, clock_mhz=1.0)
    assert high == pytest.approx(2 / 4.0) and "decision" in why
    h = gen.PERIODS["heavy-load"]             # 8 a bit, 58 in 60 us
    low, high, why = gen.clock_range(h, decide_us=5.0, clock_mhz=1.0)
    assert low == pytest.approx(58 / 60)
    assert high == pytest.approx(1.0) and "whole bench" in why
    low, high, why = gen.clock_range(h, decide_us=10.0, clock_mhz=1.0)
    assert high == pytest.approx(8 / 10.0) and "decision" in why


def test_clock_range_refuses_a_time_or_clock_that_is_not_positive():
    for bad in ((0.0, 1.0), (1.0, -0.5)):
        with pytest.raises(ValueError):
            gen.clock_range(gen.PERIODS["normal"], *bad)


def _clock(t, period, jitter=0.0):
    phase = (t % period) / period
    clk = np.where(phase >= 0.5, 1.2, 0.0)
    if jitter:                                # the second half of the run slower
        late = t > t[-1] / 2
        clk[late] = np.where(((t[late] * (1 - jitter)) % period) >= 0.5 * period, 1.2, 0.0)
    return _traces(t, clk, [np.zeros_like(t)] * 6)


def test_clock_period_known_answers():
    t = np.linspace(0, 10e-6, 200001)
    assert clock_period(_clock(t, 1e-6), 1.2) == pytest.approx(1e-6, rel=1e-3)
    assert clock_period(_clock(t, 0.476e-6), 1.2) == pytest.approx(0.476e-6, rel=1e-3)


def test_clock_period_refuses_a_still_clock_one_edge_or_a_changing_rate():
    t = np.linspace(0, 10e-6, 200001)
    with pytest.raises(MissingEvent, match="clk"):
        clock_period(_traces(t, np.zeros_like(t), [np.zeros_like(t)] * 6), 1.2)
    one = np.where(t > 5e-6, 1.2, 0.0)
    with pytest.raises(MissingEvent, match="clk"):
        clock_period(_traces(t, one, [np.zeros_like(t)] * 6), 1.2)
    with pytest.raises(BadSignal, match="no one period"):
        clock_period(_clock(t, 1e-6, jitter=0.2), 1.2)
    with pytest.raises(BadSignal):
        clock_period(_clock(t, 1e-6), "ninety")


def test_whole_clock_reads_the_typical_run_or_fails(run_deck, tmp_path):
    runs = _runs(tmp_path, "row,where,value,unit,netlist\n")
    with pytest.raises(gen.Missing):
        gen.whole_clock_mhz(runs, "normal")
    folder = runs.s / "whole" / "typical_sample_1"
    folder.mkdir(parents=True)
    with pytest.raises(RawError):             # the folder without its raw file
        gen.whole_clock_mhz(runs, "normal")
    d = run_deck("cal_code.sp", ["cal_code.raw", "cal_code_noclk.raw"])
    (folder / "whole.raw").write_bytes((d / "cal_code.raw").read_bytes())
    assert gen.whole_clock_mhz(runs, "normal") == pytest.approx(1.0, rel=1e-3)
    (folder / "whole.raw").write_bytes((d / "cal_code_noclk.raw").read_bytes())
    with pytest.raises(RawError, match="clk"):
        gen.whole_clock_mhz(runs, "normal")
    (runs.s / "whole" / "typical_cl_1n_hl_1_sample_1").mkdir()
    (runs.s / "whole" / "typical_cl_470p_hl_1_sample_1").mkdir()
    with pytest.raises(gen.Missing):          # two folders for the mode
        gen.whole_clock_mhz(runs, "heavy-load")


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


# ------------------------------------------------------------ load range

PM, COND, GM = (gen.Rule("pm", "pm_cl{}_deg", 50.0, "deg", "phase margin at OUT", "pm", "r1"),
                gen.Rule("cond_inner", "cond_inner_cl{}_db", 10.0, "dB", "least gain", "cond", "r2"),
                gen.Rule("gm_inner", "gm_inner_cl{}_db", 10.0, "dB", "inner gain margin", "gm", "r3"))
RULES = {gen.NORMAL: (PM,), gen.HEAVY: (PM, COND, GM)}
TYP, COLD, HOT, FAST = gen.CORNERS


def _heavy_curve(**changes):
    """Every load within the heavy-load mode's rules at every corner, then
    changes ({load: {corner: figures or Unstable}}) on top."""
    curve = {cl: {c: {"pm": 70.0, "cond_inner": 20.0, "gm_inner": 20.0} for c in gen.CORNERS}
             for cl in gen.LOADS}
    for cl, corners in changes.items():
        for c, figs in corners.items():
            curve[cl][c] = figs if isinstance(figs, gen.Unstable) else {**curve[cl][c], **figs}
    return curve


def test_load_range_inner_gain_margin_ends_it_below_both_orders():
    for low, high in ((TYP, FAST), (FAST, TYP)):
        curve = _heavy_curve(**{"47p": {low: {"gm_inner": 9.5}, high: {"gm_inner": 10.3}}})
        r = gen.load_range(curve, RULES[gen.HEAVY], "1n")
        assert (r.low, r.high, r.above) == ("100p", "2n2", None)
        cl, found = r.below
        assert cl == "47p" and len(found) == 1
        assert found[0].rule is GM and found[0].corners == (low,)
        assert found[0].least == 9.5 and found[0].at == low


def test_load_range_least_value_over_failing_corners_both_orders():
    for a, b in ((COLD, FAST), (FAST, COLD)):
        curve = _heavy_curve(**{"2n2": {a: {"pm": 35.2}, b: {"pm": 41.9}}})
        r = gen.load_range(curve, RULES[gen.HEAVY], "1n")
        assert (r.low, r.high, r.below) == ("47p", "1n", None)
        (b_pm,) = r.above[1]
        assert b_pm.least == 35.2 and b_pm.at == a
        assert b_pm.corners == tuple(c for c in gen.CORNERS if c in (a, b))
        words = gen.range_words(gen.HEAVY, r)
        assert "from 47 pF to 1 nF" in words and "The range starts at 47 pF, the smallest load run." in words
        assert "At 2.2 nF, above the range, the phase margin at OUT is below 50 deg" in words
        assert f"least 35.2 deg, at {a}" in words


def test_load_range_a_value_at_its_limit_holds():
    curve = _heavy_curve(**{"47p": {FAST: {"gm_inner": 10.0, "cond_inner": 10.0, "pm": 50.0}}})
    assert gen.load_range(curve, RULES[gen.HEAVY], "1n").low == "47p"
    curve = _heavy_curve(**{"47p": {FAST: {"cond_inner": 9.99}}})
    r = gen.load_range(curve, RULES[gen.HEAVY], "1n")
    assert r.low == "100p" and r.below[1][0].rule is COND


def test_load_range_whole_curve_and_a_gap():
    r = gen.load_range(_heavy_curve(), RULES[gen.HEAVY], "1n")
    assert (r.low, r.high, r.below, r.above) == ("47p", "2n2", None, None)
    assert "The range ends at 2.2 nF, the largest load run." in gen.range_words(gen.HEAVY, r)
    # a load that fails between two that pass: the range stops there
    r = gen.load_range(_heavy_curve(**{"100p": {HOT: {"gm_inner": 3.0}}}),
                       RULES[gen.HEAVY], "1n")
    assert (r.low, r.high) == ("220p", "2n2") and r.below[0] == "100p"


def test_load_range_unstable_loads_end_it_with_their_verdict():
    inner = gen.Unstable(gen.INNER_VERDICT)
    curve = {cl: {c: {"pm": 60.0} for c in gen.CORNERS} for cl in gen.LOADS}
    for cl in ("470p", "1n", "2n2"):
        curve[cl] = {c: inner for c in gen.CORNERS}
    r = gen.load_range(curve, RULES[gen.NORMAL], "100p")
    assert (r.low, r.high, r.below) == ("47p", "220p", None)
    words = gen.range_words(gen.NORMAL, r)
    assert ("At 470 pF, above the range, the loop broken at M5's gate fails the stability "
            "rules at every corner.") in words


def test_load_range_typical_load_outside_its_rules_fails():
    with pytest.raises(gen.NoRange, match="1 nF"):
        gen.load_range(_heavy_curve(**{"1n": {HOT: {"pm": 49.0}}}), RULES[gen.HEAVY], "1n")
    with pytest.raises(gen.Missing):
        curve = _heavy_curve()
        del curve["470p"]
        gen.load_range(curve, RULES[gen.HEAVY], "1n")


def _post_logs(spec, bench, folder_tag, lines):
    """A loop_cl run at every corner: lines is {corner: [post.log lines]}."""
    for c in gen.CORNERS:
        d = spec / bench / f"{c}{folder_tag}"
        d.mkdir(parents=True)
        (d / "run.log").write_text("")
        (d / "post.log").write_text("\n".join(lines[c]) + "\n")


def _figure_lines(curve):
    out = {c: [] for c in gen.CORNERS}
    for cl, corners in curve.items():
        for c, figs in corners.items():
            if isinstance(figs, gen.Unstable):
                kind = "InnerLoopUnstable" if figs.words == gen.INNER_VERDICT else "UnstableLoop"
                out[c].append(f"loop_cl_post: CL {cl}: loop fails the stability rules: {kind}: ...")
            else:
                out[c] += [f"{name}_cl{cl}_{unit} = {figs[key]}" for key, name, unit in
                           (("pm", "pm", "deg"), ("cond_inner", "cond_inner", "db"),
                            ("gm_inner", "gm_inner", "db")) if key in figs]
    return out


def _load_runs(tmp_path, normal, heavy):
    s = tmp_path / "s"
    s.mkdir()
    (s / "values.csv").write_text("row,where,value,unit,netlist\n")
    _post_logs(tmp_path / "d", "loop_cl", "", _figure_lines(normal))
    _post_logs(tmp_path / "dh", "loop_cl_hl", "_hl_1.0", _figure_lines(heavy))
    return gen.Runs(s, tmp_path / "d", tmp_path / "dh", rules=RULES)


def _normal_curve(step=1.0):
    """Margins that rise by step from corner to corner (fall for a negative step)."""
    inner, outer = gen.Unstable(gen.INNER_VERDICT), gen.Unstable(gen.OUTER_VERDICT)
    first = 0.0 if step > 0 else -3 * step
    curve = {cl: {c: {"pm": pm + first + i * step} for i, c in enumerate(gen.CORNERS)}
             for cl, pm in (("47p", 80.0), ("100p", 72.0), ("220p", 55.97))}
    curve["470p"] = {c: inner for c in gen.CORNERS}
    curve["1n"] = {c: inner for c in gen.CORNERS}
    curve["2n2"] = {**{c: inner for c in gen.CORNERS}, FAST: outer}
    return curve


def test_load_reading_figures_and_verdicts(tmp_path):
    runs = _load_runs(tmp_path, _normal_curve(), _heavy_curve())
    normal = runs.loads(gen.NORMAL)
    assert normal["220p"] == {c: {"pm": 55.97 + i} for i, c in enumerate(gen.CORNERS)}
    assert normal["470p"][TYP] == gen.Unstable(gen.INNER_VERDICT)
    assert normal["2n2"][FAST] == gen.Unstable(gen.OUTER_VERDICT)
    assert runs.loads(gen.HEAVY)["1n"][HOT] == {"pm": 70.0, "cond_inner": 20.0, "gm_inner": 20.0}


def test_load_reading_without_a_rule_figure_fails(tmp_path):
    heavy = _heavy_curve()
    del heavy["47p"][FAST]["gm_inner"]
    runs = _load_runs(tmp_path, _normal_curve(), heavy)
    log = tmp_path / "dh" / "loop_cl_hl" / "fast_cold_hl_1.0" / "post.log"
    log.write_text(log.read_text() + "loop_cl_post: CL 47p: inner gain margin not measured: "
                   "no -180 deg crossing\n")
    with pytest.raises(gen.Missing, match="gm_inner_cl47p_db.*not measured"):
        runs.load_reading("47p", gen.HEAVY)
    assert runs.load_reading("100p", gen.HEAVY)[FAST]["gm_inner"] == 20.0
    with pytest.raises(gen.Missing, match="no margin and no verdict"):
        runs.load_reading("3n3", gen.HEAVY)


def test_load_reading_garbled_figure_fails(tmp_path):
    runs = _load_runs(tmp_path, _normal_curve(), _heavy_curve())
    (tmp_path / "d" / "loop_cl" / "slow_hot" / "post.log").write_text("pm_cl47p_deg = 7o.1\n")
    with pytest.raises(gen.Missing, match="unreadable"):
        runs.load_reading("47p", gen.NORMAL)


def test_load_words_least_normal_margin_both_orders(tmp_path):
    for step, name in ((1.0, "up"), (-1.0, "down")):
        (tmp_path / name).mkdir()
        words = gen.load_words(_load_runs(tmp_path / name, _normal_curve(step), _heavy_curve()))
        assert words["NORMAL_PM"] == "55"


def test_load_words_fill_the_operating_conditions(tmp_path):
    heavy = _heavy_curve(**{"47p": {FAST: {"gm_inner": 9.48}, COLD: {"gm_inner": 9.04}},
                            "2n2": {COLD: {"pm": 49.9}}})
    words = gen.load_words(_load_runs(tmp_path, _normal_curve(), heavy))
    assert (words["NORMAL_CL_MIN"], words["NORMAL_CL_TYP"], words["NORMAL_CL_MAX"]) == ("47", "100", "220")
    assert (words["HEAVY_CL_MIN"], words["HEAVY_CL_TYP"], words["HEAVY_CL_MAX"]) == ("100", "1000", "1000")
    assert words["NORMAL_RANGE"] == "47 pF to 220 pF" and words["HEAVY_RANGE"] == "100 pF to 1 nF"
    assert words["NORMAL_PM"] == "55"          # the least margin inside the range, rounded down
    assert "least 9.04 dB, at slow_cold" in words["LOADRANGES"]
    assert "(49.9 deg)" in words["LOADRANGES"]
    rows = words["LOADTABLE"].splitlines()
    assert "| heavy-load | 47 | 70 / 70 / 70 | 20 / 20 / 20 | 9.04 / 20 / 20 | no: gm below 10 dB at slow_cold and fast_cold |" in rows
    assert "| normal | 220 | 56 / 56 / 59 | - | - | yes |" in rows
    assert any(r.startswith("| normal | 2200 | unstable at every corner |") for r in rows)


def test_load_rules_read_the_signoff_rows(tmp_path):
    (tmp_path / "signoff").mkdir()
    (tmp_path / "signoff" / "top.toml").write_text(
        'include = "signoff/limits.toml"\n'
        '[[spec]]\nname = "hl_phase_margin"\nmin = 45\nunit = "deg"\n'
        '[[spec]]\nname = "hl_inner_conditional"\nmin = 12\nunit = "dB"\n'
        '[[spec]]\nname = "hl_inner_gain_margin"\nmin = 9\nunit = "dB"\n')
    (tmp_path / "signoff" / "limits.toml").write_text(
        '[[spec]]\nname = "phase_margin"\nmin = 55\nunit = "deg"\n')
    rules = gen.load_rules(tmp_path / "signoff" / "top.toml")
    assert [(r.key, r.minimum) for r in rules[gen.NORMAL]] == [("pm", 55.0)]
    assert [(r.key, r.minimum, r.unit) for r in rules[gen.HEAVY]] == [
        ("pm", 45.0, "deg"), ("cond_inner", 12.0, "dB"), ("gm_inner", 9.0, "dB")]
    (tmp_path / "signoff" / "limits.toml").write_text('[[spec]]\nname = "phase_margin"\nmax = 55\n')
    with pytest.raises(gen.Missing, match="phase_margin"):
        gen.load_rules(tmp_path / "signoff" / "top.toml")
    (tmp_path / "signoff" / "limits.toml").write_text('[[spec]\nname = "phase_margin"\n')
    with pytest.raises(ValueError):
        gen.load_rules(tmp_path / "signoff" / "top.toml")


def test_load_rules_of_the_project():
    rules = gen.load_rules()
    assert [r.row for r in rules[gen.HEAVY]] == ["hl_phase_margin", "hl_inner_conditional",
                                                 "hl_inner_gain_margin"]
    assert all(r.minimum > 0 for mode in rules.values() for r in mode)


# ------------------------------------------------------- calibration plot

# tests/cases/cal_code.sp: CLK's rising edges cross vdd/2 at 0.5005 + k us; the
# code is 32, then 48 for 10 ps and 16 from the edge at 2.5 us, 24 from 3.5 us
EDGES_US = [0.5005, 1.5005, 2.5005, 3.5005, 4.5005]
CODES = [32, 32, 16, 24, 24]


def test_calibration_codes_known_answer(run_deck):
    d = run_deck("cal_code.sp", ["cal_code.raw"])
    edges, codes = gen.calibration_codes(d / "cal_code.raw")
    assert np.allclose(edges * 1e6, EDGES_US, atol=1e-6)
    assert list(codes) == CODES
    # the raw bits do pass through 48, which the held code must not show
    from meas.raw import read_raw
    tr = read_raw(d / "cal_code.raw", [f"v(t{k})" for k in range(6)], "time")
    raw = sum((tr[f"v(t{k})"] > 0.6).astype(int) << k for k in range(6))
    assert 48 in set(raw) and 48 not in set(codes)


def test_calibration_codes_missing_clock_or_garbled_file_fails(run_deck, tmp_path):
    d = run_deck("cal_code.sp", ["cal_code.raw", "cal_code_noclk.raw"])
    with pytest.raises(RawError, match="clk"):
        gen.calibration_codes(d / "cal_code_noclk.raw")
    data = (d / "cal_code.raw").read_bytes()
    (tmp_path / "cut.raw").write_bytes(data[:len(data) - 40])
    with pytest.raises(RawCorrupt):
        gen.calibration_codes(tmp_path / "cut.raw")
    with pytest.raises(RawError):
        gen.calibration_codes(tmp_path / "none.raw")


def _traces(t, clk, bits):
    vectors = {"v(clk)": np.asarray(clk, float)}
    vectors.update({f"v(t{5 - k})": np.asarray(b, float) for k, b in enumerate(bits)})
    return Traces(path=Path("synthetic"), axis_name="time", axis=np.asarray(t, float),
                  vectors=vectors)


def test_held_codes_refuse_a_bit_between_levels_and_a_still_clock():
    t = np.linspace(0, 3e-6, 3001)
    clk = np.where((t % 1e-6) >= 0.5e-6, 1.2, 0.0)
    low, high = np.zeros_like(t), np.full_like(t, 1.2)
    edges, codes = held_codes(_traces(t, clk, [high, low, high, low, low, high]), 1.2)
    assert list(codes) == [0b101001] * len(edges) and len(edges) == 3
    half = np.full_like(t, 0.6)
    with pytest.raises(BadSignal, match="not a logic level"):
        held_codes(_traces(t, clk, [high, low, half, low, low, high]), 1.2)
    with pytest.raises(MissingEvent, match="clk"):
        held_codes(_traces(t, np.zeros_like(t), [high] * 6), 1.2)


def test_every_placeholder_of_the_template_is_filled(tmp_path):
    words = gen.load_words(_load_runs(tmp_path, _normal_curve(), _heavy_curve()))
    text = (gen.ROOT / "doc" / "datasheet.in.md").read_text()
    wanted = set(re.findall(r"@([A-Z_]+)@", text))
    assert wanted == set(words) | {"TABLE", "HLUGB", "SIGNOFF", "DATASHEET"}
