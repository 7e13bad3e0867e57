"""benches/core_loop_post.py: the core bench's figures from a Tian probe's two runs."""
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

from meas.loop import margins, read_tian
from test_loop import IDEAL

ROOT = Path(__file__).resolve().parents[1]
POST = ROOT / "benches" / "core_loop_post.py"


def _post(*args):
    run = subprocess.run([sys.executable, str(POST), *map(str, args)],
                         capture_output=True, text=True)
    figures = dict(line.split(" = ") for line in run.stdout.splitlines())
    return run.returncode, {k: float(v) for k, v in figures.items()}


@pytest.fixture
def ideal(run_deck, tmp_path):
    params = {k: f"{v:.12g}" for k, v in IDEAL.items()}
    return run_deck("loop_tian_ideal.sp", ["loop_tian_v.raw", "loop_tian_i.raw"], params,
                    where=tmp_path / "ideal")


def test_figures_are_meas_loop_margins(ideal):
    rc, fig = _post(ideal, "loop_tian", "b", "vtp")
    assert rc == 0
    m = margins(*read_tian(ideal / "loop_tian_v.raw", ideal / "loop_tian_i.raw", "b", "vtp"))
    assert fig["ugb_mhz"] == pytest.approx(m.ugb / 1e6, rel=1e-3)
    assert fig["pm_deg"] == pytest.approx(m.pm_deg, abs=0.01)
    assert fig["gain_db"] == pytest.approx(m.gain_db, abs=0.01)


def test_runs_swapped_fail(ideal, tmp_path):
    swapped = tmp_path / "swapped"
    swapped.mkdir()
    shutil.copy(ideal / "loop_tian_v.raw", swapped / "loop_tian_i.raw")
    shutil.copy(ideal / "loop_tian_i.raw", swapped / "loop_tian_v.raw")
    rc, fig = _post(swapped, "loop_tian", "b", "vtp")
    assert rc == 1 and fig == {}


def test_missing_run_or_vector_fails(ideal, tmp_path):
    assert _post(tmp_path / "none", "loop_tian", "b", "vtp") == (1, {})
    assert _post(ideal, "loop_tian", "nonode", "vtp") == (1, {})
