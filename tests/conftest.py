"""Repo root on sys.path; run_deck runs a tests/cases deck in ngspice."""
import fcntl
import os
import shutil
import subprocess
import sys
import tempfile
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = Path(__file__).resolve().parent / "cases"
if str(ROOT) not in sys.path:
    sys.path.insert(0, str(ROOT))

from model.bench import set_params  # noqa: E402


@pytest.fixture
def run_deck(tmp_path):
    """run_deck(deck, outputs, params=None, where=None) -> folder with outputs.

    One ngspice run at a time (a lock file); a failed run fails the test."""
    def run(deck, outputs, params=None, where=None):
        exe = shutil.which("ngspice")
        if exe is None:
            pytest.fail("ngspice is not on PATH: these tests cannot run")
        folder = Path(where) if where else tmp_path / Path(deck).stem
        folder.mkdir(parents=True, exist_ok=True)
        text = (CASES / deck).read_text()
        (folder / deck).write_text(set_params(text, params or {}))
        lock = Path(tempfile.gettempdir()) / "meas_tests_ngspice.lock"
        with open(lock, "w") as fh:
            fcntl.flock(fh, fcntl.LOCK_EX)
            proc = subprocess.run([exe, "-b", deck], cwd=folder,
                                  capture_output=True, text=True, timeout=300)
        for out in outputs:
            f = folder / out
            if proc.returncode != 0 or not f.is_file() or f.stat().st_size == 0:
                pytest.fail(f"ngspice {deck} (rc {proc.returncode}) did not "
                            f"write {out}:\n{proc.stdout[-2000:]}\n"
                            f"{proc.stderr[-2000:]}")
        return folder
    return run


def run_post(script, folder, env_set=None, env_drop=(), args=()):
    """Run a bench's post script as the sign-off tool does (from the project
    root, SIGNOFF_DIR = folder, with the bench's command-line arguments);
    returns (exit status, {name: value}, stderr)."""
    env = dict(os.environ, SIGNOFF_DIR=str(folder))
    for name in env_drop:
        env.pop(name, None)
    env.update(env_set or {})
    proc = subprocess.run([sys.executable, script, *args], cwd=ROOT, env=env,
                          capture_output=True, text=True, timeout=120)
    figs = {}
    for line in proc.stdout.splitlines():
        name, _, value = line.partition(" = ")
        figs[name.strip()] = float(value)
    return proc.returncode, figs, proc.stderr

