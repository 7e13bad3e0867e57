"""layout/split.py: the extracted core with M5's gate brought out as v1g."""
import pathlib
import subprocess
import sys

import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "layout"))
import split  # noqa: E402

CASE = ROOT / "tests" / "cases" / "split_core.spice"


def result():
    return split.split(CASE.read_text().splitlines(keepends=True), "XS2")


def test_ports_and_name():
    head = [line for line in result() if line.startswith(".subckt")]
    assert head == [".subckt jindamp_core_split vdd vss inp out v1 v1g\n"]
    assert result()[-1] == ".ends jindamp_core_split\n"


def test_only_stage2_gates_move():
    lines = {line.split()[0]: line.split() for line in result() if line[:1] in "XC"}
    assert lines["X0"][1:5] == ["XS2_m5", "v1g", "vss", "vss"]
    assert lines["X1"][1:5] == ["XS2_n6", "v1g", "XS2_m5", "vss"]
    # a drain on v1 stays on v1, and so does the wiring
    assert lines["X2"][1] == "v1"
    assert lines["C0"][1:3] == ["v1", "vss"]


@pytest.mark.parametrize("text", [
    # a gate on v1 outside stage 2
    ".subckt jindamp_core a\nX0 d v1 s b sg13_lv_nmos w=1u l=1u\n.ends\n",
    # no gate on v1 at all
    ".subckt jindamp_core a\nX0 XS2_d g s b sg13_lv_nmos w=1u l=1u\n.ends\n",
    # no .ends
    ".subckt jindamp_core a\nX0 XS2_d v1 s b sg13_lv_nmos w=1u l=1u\n",
    # another subcircuit's name
    ".subckt other_core a\nX0 XS2_d v1 s b sg13_lv_nmos w=1u l=1u\n.ends\n",
])
def test_garbled_cores_fail(text):
    with pytest.raises(split.SplitError):
        split.split(text.splitlines(keepends=True), "XS2")


def test_command_fails_on_missing_input(tmp_path):
    run = subprocess.run([sys.executable, str(ROOT / "layout" / "split.py"),
                          str(tmp_path / "none.spice"), "XS2", str(tmp_path / "o.spice")],
                         capture_output=True, text=True)
    assert run.returncode == 1
