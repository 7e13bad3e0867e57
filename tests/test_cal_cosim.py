"""Co-simulation of the offset-trim search (rtl/jindamp_cal.sv) in ngspice.

Runs tests/cases/cal_cosim.sp, where the SystemVerilog search runs through
d_cosim inside benches/jindamp_logic.inc, with kit buffers on every pin, against
a comparator comp = 1 iff code > X. Needs the library from `make cosim`; it is
not built here.
"""

import fcntl
import math
import os
import re
import shutil
import subprocess
import tempfile
from pathlib import Path

import numpy as np
import pytest
from spicelib import RawRead

ROOT = Path(__file__).resolve().parents[1]
SO = ROOT / "build" / "cosim" / "jindamp_cal_cosim.so"
RTL = ROOT / "rtl" / "jindamp_cal.sv"
DECK = ROOT / "tests" / "cases" / "cal_cosim.sp"
INC = ROOT / "benches" / "jindamp_logic.inc"
PDK_ROOT = os.environ.get("PDK_ROOT", "/opt/pdk")

VDD = 1.2            # .param vdd of the deck
T = 1e-6             # clk period
BUDGET = 17          # clk periods from en rising to done rising, at most
BUDGET_HEAVY = 60    # the same in the heavy-load mode
MID = 0b100000

# Times of the deck's stimulus (see the timeline in the deck).
EN_FALL_1 = 32.1e-6
EN_FALL_3 = 62.05e-6
CLK_STOP = 81.2e-6
EN_FALL_4 = 83.1e-6
T_END = 100e-6           # end of the stretch without clk
HEAVY_PULSE = (1e-6, 2.5e-6)   # heavy_load high while en is low
CLK_RESTART = 101.2e-6
HEAVY_RISE = 102e-6
HEAVY_FALL = 125e-6      # while the heavy-load search runs
EN_FALL_6 = 170e-6
EN_RISE_7 = 172.3e-6     # with heavy_load
EN_FALL_7 = 235e-6
READ_EDGE = 3            # clk edges after en: cal_en and heavy_load are read at the third
CLK_TO_HL = (0.2e-9, 2e-9)   # from clk's crossing to hl's, through the buffers and d_cosim

# (X of the first search, X of the second): every value is used once in each.
CASES = [(0, 45.9), (17.3, 63), (31.5, -3), (45.9, 70), (63, 0), (-3, 17.3), (70, 31.5)]


def heavy_periods():
    """K, W and R of the heavy-load mode, as the RTL sets them."""
    text = RTL.read_text()
    values = {}
    for name in ("K", "W", "R"):
        found = re.findall(rf"^\s*localparam int {name}\s*=\s*(\d+)\s*;", text, re.M)
        assert len(found) == 1, f"{RTL.name}: no single localparam {name}"
        values[name] = int(found[0])
    return values["K"], values["W"], values["R"]


def test_heavy_periods_read():
    k, w, r = heavy_periods()
    assert k >= 1 and w >= 0 and r >= 1


def search_model(x):
    """The SAR search of jindamp_cal: comp = 1 iff the trial code overshoots x."""
    code = 0
    for bit in range(5, -1, -1):
        trial = code | (1 << bit)
        comp = trial > x
        code = trial if not comp else code
    return code


def expected_code(x):
    """floor(x) clipped to the code range 0..63."""
    return min(63, max(0, math.floor(x)))


def test_search_model_ends_on_floor():
    for x in np.concatenate([np.arange(-5, 70, 0.05), [-1e-9, 0, 62.999, 63, 63.5, 64]]):
        assert search_model(x) == expected_code(x), x


def test_cosim_library_built():
    assert SO.is_file(), f"{SO} is missing: run `make cosim` first"


# ---------------------------------------------------------------- the runs

class Run:
    """One transient run, read back with spicelib."""

    def __init__(self, raw_path, xa, xb):
        raw = RawRead(str(raw_path))
        self.xa, self.xb = xa, xb
        self.t = np.abs(raw.get_trace("time").get_wave())
        self.v = {name[2:-1]: raw.get_trace(name).get_wave()
                  for name in raw.get_trace_names() if name.startswith("v(")}

    def at(self, node, when):
        return float(np.interp(when, self.t, self.v[node]))

    def code_at(self, when):
        return int(round(self.at("code", when)))

    def window(self, node, t0, t1):
        sel = (self.t >= t0) & (self.t <= t1)
        return self.v[node][sel]

    def edges(self, node, rising=True, t0=0.0, t1=math.inf):
        """Times where node crosses vdd/2, interpolated."""
        v = self.v[node] - VDD / 2
        if rising:
            idx = np.nonzero((v[:-1] < 0) & (v[1:] >= 0))[0]
        else:
            idx = np.nonzero((v[:-1] >= 0) & (v[1:] < 0))[0]
        t = self.t[idx] - v[idx] * (self.t[idx + 1] - self.t[idx]) / (v[idx + 1] - v[idx])
        return [x for x in t if t0 <= x <= t1]

    def high_intervals(self, node):
        rises = self.edges(node, True)
        falls = self.edges(node, False)
        out = []
        for r in rises:
            f = [x for x in falls if x > r]
            out.append((r, f[0] if f else math.inf))
        return out

    def en_to_done(self, k):
        """(en rising, done rising, periods, clk edges in between) of en pulse k."""
        t_en = self.edges("en", True)[k]
        t_done = self.edges("done", True, t0=t_en)[0]
        n_clk = len(self.edges("clk", True, t0=t_en, t1=t_done))
        return t_en, t_done, (t_done - t_en) / T, n_clk


def _prepare(run_dir, xa, xb):
    (run_dir / ".spiceinit").write_text(
        "set num_threads=1\n"
        f"osdi {PDK_ROOT}/ihp-sg13g2/libs.tech/ngspice/osdi/psp103.osdi\n"
        f"osdi {PDK_ROOT}/ihp-sg13g2/libs.tech/ngspice/osdi/psp103_nqs.osdi\n"
        f"osdi {PDK_ROOT}/ihp-sg13g2/libs.tech/ngspice/osdi/r3_cmc.osdi\n")
    inc = run_dir / "jindamp_logic.inc"
    inc.write_text(INC.read_text().replace("$ROOT", str(ROOT)))
    deck = DECK.read_text()
    deck = deck.replace("$ROOT/benches/jindamp_logic.inc", str(inc))
    deck = deck.replace("$ROOT", str(ROOT))
    deck = deck.replace(".param xa=17.3", f".param xa={xa}")
    deck = deck.replace(".param xb=45.9", f".param xb={xb}")
    assert f".param xa={xa}\n" in deck and f".param xb={xb}\n" in deck
    (run_dir / "cal_cosim.sp").write_text(deck)


@pytest.fixture(scope="module", params=CASES, ids=lambda c: f"xa={c[0]},xb={c[1]}")
def run(request, tmp_path_factory):
    if not SO.is_file():
        pytest.fail(f"{SO} is missing: run `make cosim` first")
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not on PATH")
    xa, xb = request.param
    run_dir = tmp_path_factory.mktemp("cal_cosim")
    _prepare(run_dir, xa, xb)
    env = dict(os.environ, PDK_ROOT=PDK_ROOT)
    lock = Path(tempfile.gettempdir()) / "meas_tests_ngspice.lock"  # one ngspice at a time
    with open(lock, "w") as fh:
        fcntl.flock(fh, fcntl.LOCK_EX)
        proc = subprocess.run(["ngspice", "-b", "cal_cosim.sp"], cwd=run_dir, env=env,
                              capture_output=True, text=True, timeout=600)
    (run_dir / "ngspice.log").write_text(proc.stdout + proc.stderr)
    raw = run_dir / "cal_cosim.raw"
    if proc.returncode != 0 or not raw.is_file():
        pytest.fail(f"ngspice failed (rc {proc.returncode}), log in {run_dir}:\n"
                    + (proc.stdout + proc.stderr)[-3000:])
    if "failed to load" in proc.stdout + proc.stderr:
        pytest.fail(f"d_cosim could not load {SO}, log in {run_dir}")
    return Run(raw, xa, xb)


# ---------------------------------------------------------------- the checks

def reading_edge(run, t_en):
    """The clk rise that reads cal_en and heavy_load after en rises at t_en."""
    return run.edges("clk", True, t0=t_en)[READ_EDGE - 1]


def test_reset_at_time_zero(run):
    """en low from the start: mid-scale, done and cal low, before any clk edge too."""
    for when in (0.05e-6, 0.3e-6, 0.7e-6, 3e-6, 5.2e-6):
        assert run.code_at(when) == MID, when
        assert run.at("done", when) < 0.1 * VDD, when
        assert run.at("cal", when) < 0.1 * VDD, when
        assert run.at("hl", when) < 0.1 * VDD, when


def test_hl_low_until_read(run):
    """heavy_load's pulse while en is low and its rise before search 3 leave hl low."""
    t_read = reading_edge(run, run.en_to_done(4)[0])
    assert np.all(run.window("hl", 0, t_read) < 0.1 * VDD)
    assert run.edges("hl", True, t1=t_read) == []
    assert run.at("heavy_load", sum(HEAVY_PULSE) / 2) > 0.9 * VDD


def test_first_search(run):
    t_en, t_done, periods, n_clk = run.en_to_done(0)
    print(f"search 1 (X={run.xa}): en->done {periods:.3f} periods, {n_clk} clk edges")
    assert periods <= BUDGET
    assert n_clk <= BUDGET
    want = expected_code(run.xa)
    assert run.code_at(t_done + 0.5e-6) == want
    # trim keeps its code while en stays high
    code = run.window("code", t_done, EN_FALL_1 - 10e-9)
    assert np.all(np.abs(code - want) < 0.05)


def test_second_en_recalibrates(run):
    t_en, t_done, periods, n_clk = run.en_to_done(1)
    print(f"search 2 (X={run.xb}): en->done {periods:.3f} periods, {n_clk} clk edges")
    assert periods <= BUDGET
    assert n_clk <= BUDGET
    want = expected_code(run.xb)
    code = run.window("code", t_done, EN_FALL_3 - 10e-9)
    assert np.all(np.abs(code - want) < 0.05)


def test_cal_high_only_during_search(run):
    cals = run.high_intervals("cal")
    assert len(cals) == 4, cals            # the four searches with cal_en high
    for k, (rise, fall) in enumerate(cals[:2]):
        t_en, t_done, _, _ = run.en_to_done(k)
        assert t_en < rise < fall < t_done
        assert abs((fall - rise) - 12 * T) < 20e-9     # six bits, two periods each
        assert abs((t_done - fall) - 2 * T) < 20e-9    # recovery after cal falls
        # the search starts two clk edges after the first edge that sees en
        n_clk = len(run.edges("clk", True, t0=t_en, t1=rise))
        assert n_clk == READ_EDGE


def test_en_low_resets_asynchronously(run):
    for t_fall in (EN_FALL_1, EN_FALL_3):
        t_next_clk = run.edges("clk", True, t0=t_fall)[0]
        t_done_fall = run.edges("done", False, t0=t_fall - 1e-9)[0]
        assert t_done_fall - t_fall < 2e-9
        assert t_done_fall < t_next_clk
        assert run.code_at(t_next_clk - 50e-9) == MID
        assert run.at("cal", t_next_clk - 50e-9) < 0.1 * VDD


def test_cal_en_low_skips_search(run):
    t_en, t_done, periods, n_clk = run.en_to_done(2)
    print(f"no search: en->done {periods:.3f} periods, {n_clk} clk edges")
    assert periods <= BUDGET and n_clk <= 5
    assert np.all(run.window("cal", EN_FALL_3, EN_FALL_4) < 0.1 * VDD)
    code = run.window("code", EN_FALL_3 + 10e-9, EN_FALL_4)
    assert np.all(np.abs(code - MID) < 0.05)


def test_no_clock_no_done(run):
    assert run.edges("clk", True, t0=CLK_STOP, t1=CLK_RESTART) == []
    # the reset needs no clk edge
    t_done_fall = run.edges("done", False, t0=EN_FALL_4 - 1e-9)[0]
    assert t_done_fall - EN_FALL_4 < 2e-9
    # en high again with cal_en high, but no clk: nothing moves
    assert np.all(run.window("done", EN_FALL_4 + 10e-9, T_END) < 0.1 * VDD)
    assert np.all(run.window("cal", EN_FALL_4, T_END) < 0.1 * VDD)
    code = run.window("code", EN_FALL_4 + 10e-9, T_END)
    assert np.all(np.abs(code - MID) < 0.05)


def check_heavy_search(run, k, x, en_rise, en_fall, cal_index):
    """A search in the heavy-load mode: its waits, its code, and hl high from the reading
    edge until en falls."""
    kk, w, r = heavy_periods()
    t_en, t_done, periods, n_clk = run.en_to_done(k)
    print(f"search (X={x}, heavy-load mode, en at {t_en * 1e6:.3f} us): en->done "
          f"{periods:.3f} periods, {n_clk} clk edges")
    assert t_en == pytest.approx(en_rise, abs=5e-9)
    assert periods <= BUDGET_HEAVY
    assert n_clk == 3 + w + 6 * kk + r
    want = expected_code(x)
    code = run.window("code", t_done, en_fall - 10e-9)
    assert np.all(np.abs(code - want) < 0.05)

    rise, fall = run.high_intervals("cal")[cal_index]
    assert t_en < rise < fall < t_done
    assert len(run.edges("clk", True, t0=t_en, t1=rise)) == READ_EDGE
    assert abs((fall - rise) - (w + 6 * kk) * T) < 20e-9   # start-up wait, then K periods a bit
    assert abs((t_done - fall) - r * T) < 20e-9

    # hl rises at the reading edge, holds until en falls and drops with it
    t_read = reading_edge(run, t_en)
    hl_rise = run.edges("hl", True, t0=t_en, t1=en_fall)
    assert len(hl_rise) == 1
    assert CLK_TO_HL[0] < hl_rise[0] - t_read < CLK_TO_HL[1]
    assert np.all(run.window("hl", t_en, t_read) < 0.1 * VDD)
    assert np.all(run.window("hl", t_read + 10e-9, en_fall) > 0.9 * VDD)
    hl_fall = run.edges("hl", False, t0=t_en)
    assert hl_fall[0] == pytest.approx(en_fall + 1e-9, abs=2e-9)


def test_heavy_load_search(run):
    """heavy_load high before en rises, falling during the search: the mode's waits, hl from
    the reading edge until en falls."""
    check_heavy_search(run, 4, run.xa, 103.3e-6, EN_FALL_6, 2)
    assert run.at("heavy_load", HEAVY_FALL + 1e-6) < 0.1 * VDD


def test_heavy_load_rising_with_en(run):
    """heavy_load and en rise together: still read, the same search as with heavy_load set first."""
    assert run.edges("heavy_load", True, t0=EN_RISE_7 - 1e-6) == pytest.approx(
        run.edges("en", True, t0=EN_RISE_7 - 1e-6), abs=1e-12)
    check_heavy_search(run, 5, run.xb, EN_RISE_7, EN_FALL_7, 3)
