"""The logic's command bench (benches/logic.sh) on the product RTL, on a planted fault and on broken inputs."""
import os
import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
RTL = ROOT / "rtl" / "jindamp_cal.sv"
FAULT = ROOT / "tests" / "faults" / "cal_decision_swapped.patch"
NO_DONE_RESET = ROOT / "tests" / "cases" / "cal_done_reset_removed.patch"
NAMES = ("failures", "residual_max_lsb", "unknown_outputs")


def _tools():
    for tool in ("iverilog", "vvp", "patch"):
        if shutil.which(tool) is None:
            pytest.fail(f"{tool} is not on PATH: the logic bench cannot run")


def bench(folder, rtl=None):
    """Run logic.sh as signoff does (from the root, SIGNOFF_DIR set);
    returns (exit status, {name: value}, stderr)."""
    _tools()
    env = dict(os.environ, SIGNOFF_DIR=str(folder))
    env.pop("JINDAMP_CAL_RTL", None)
    if rtl is not None:
        env["JINDAMP_CAL_RTL"] = str(rtl)
    proc = subprocess.run(["bash", "benches/logic.sh"], cwd=ROOT, env=env,
                          capture_output=True, text=True, timeout=120)
    figs = {}
    for line in proc.stdout.splitlines():
        name, sep, value = line.partition(" = ")
        assert sep, f"not a figure line: {line!r}"
        figs[name] = float(value)
    return proc.returncode, figs, proc.stderr


def patched(tmp_path, patch):
    """A copy of the RTL under tmp_path with the patch applied from its root."""
    (tmp_path / "rtl").mkdir()
    shutil.copy(RTL, tmp_path / "rtl" / RTL.name)
    proc = subprocess.run(["patch", "-p1", "--batch", "-i", str(patch)], cwd=tmp_path,
                          capture_output=True, text=True)
    assert proc.returncode == 0, proc.stdout + proc.stderr
    out = tmp_path / "rtl" / RTL.name
    assert out.read_text() != RTL.read_text()
    return out


@pytest.fixture(scope="module")
def product(tmp_path_factory):
    return bench(tmp_path_factory.mktemp("logic"))


def test_product_passes(product):
    rc, figs, err = product
    assert rc == 0, err
    assert set(figs) >= set(NAMES)
    assert figs["failures"] == 0, err
    assert figs["unknown_outputs"] == 0, err
    # the half unit centres the residual: 1/2 LSB at offsets on whole LSB; without it
    # the largest would be 15/16 LSB, with its sign swapped 23/16
    assert figs["residual_max_lsb"] == pytest.approx(0.5, abs=1e-4)
    # four sweeps of 1089 offsets at normal load and one in the heavy-load mode
    assert figs["cases"] > 5 * 1089


def test_planted_fault_fails(tmp_path):
    rc, figs, err = bench(tmp_path / "run", patched(tmp_path, FAULT))
    assert rc == 0, err                      # a measured failure is a result
    assert figs["failures"] > 0
    assert figs["residual_max_lsb"] > 1


# Deliberate bugs of the heavy-load mode, made in a copy, each as (old, new) replacements:
# hl in a latch that closes at en's rise, hl straight from the pin, hl not cleared by en
# low, the first wait taken from hl instead of the pin, and the first bit without the
# start-up wait W.
HL_CLEAR = "      hl    <= 1'b0;\n"
HL_LOAD = "            hl <= heavy_load;      // the mode until en falls\n"
MODE_BUGS = {
    "latch_at_en_rise": ((HL_CLEAR, ""), (HL_LOAD, ""),
                         ("  assign heavy =", "  always_latch\n    if (!en) hl = heavy_load;\n\n"
                                             "  assign heavy =")),
    "hl_follows_pin": ((HL_CLEAR, ""), (HL_LOAD, ""),
                       ("  assign heavy =", "  assign hl = heavy_load;\n\n  assign heavy =")),
    "hl_not_cleared": ((HL_CLEAR, ""),),
    "first_wait_from_hl": (("assign heavy = state == IDLE ? heavy_load : hl;",
                            "assign heavy = hl;"),),
    "no_wait": (("count_t'(W + K - 1)", "count_t'(K - 1)"),),
}


@pytest.mark.parametrize("bug", sorted(MODE_BUGS))
def test_mode_bug_fails(tmp_path, bug):
    text = RTL.read_text()
    for old, new in MODE_BUGS[bug]:
        assert text.count(old) == 1, f"{bug}: the line to break is not in {RTL.name}"
        text = text.replace(old, new)
    copy = tmp_path / RTL.name
    copy.write_text(text)
    rc, figs, err = bench(tmp_path / "run", copy)
    assert rc == 0, err
    assert figs["failures"] > 0


def test_reset_removed_is_unknown(tmp_path):
    rc, figs, err = bench(tmp_path / "run", patched(tmp_path, NO_DONE_RESET))
    assert rc == 0, err
    assert figs["unknown_outputs"] > 0


def test_missing_rtl_fails(tmp_path):
    rc, figs, _ = bench(tmp_path / "run", tmp_path / "nothing.sv")
    assert rc != 0
    assert not figs


def test_broken_rtl_fails(tmp_path):
    cut = tmp_path / "jindamp_cal.sv"
    cut.write_text(RTL.read_text()[:1500])   # cut off in the middle of the module
    rc, figs, _ = bench(tmp_path / "run", cut)
    assert rc != 0
    assert not figs
