"""layout/merge.py: parallel fingers of an extracted netlist joined into one device."""
import pathlib
import subprocess
import sys

import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "layout"))
import merge  # noqa: E402

CASES = ROOT / "tests" / "cases"


def devices(lines):
    found = {}
    for line in lines:
        fields = merge.mos_fields(line)
        if fields:
            name, nets, model, params = fields
            found[name] = (nets, {k: merge.value(v) for k, v in params.items()})
    return found


def merged_case():
    return merge.merge((CASES / "merge_fingers.spice").read_text().splitlines(keepends=True))


def test_fingers_join_with_areas_on_their_own_sides():
    nets, p = devices(merged_case())["X0"]
    assert nets == ["out", "in", "vss", "vss"]
    assert p["w"] == pytest.approx(4e-6)
    assert p["ng"] == 2
    # out's side: X0's drain (2p) and X1's source (10p); vss's side: 1p and 20p
    assert p["ad"] == pytest.approx(12e-12)
    assert p["as"] == pytest.approx(21e-12)
    assert p["pd"] == pytest.approx(11e-6)
    assert p["ps"] == pytest.approx(33e-6)


def test_other_length_and_other_gate_stay_apart():
    found = devices(merged_case())
    assert set(found) == {"X0", "X2", "X3"}
    assert found["X2"][1]["l"] == pytest.approx(0.5e-6)
    assert found["X3"][0] == ["out", "vss", "vss", "vss"]


def test_zero_areas_are_kept_as_given():
    _, p = devices(merged_case())["X2"]
    assert 0 < p["as"] <= 1e-20
    assert p["ad"] == 0


def test_shorted_dummy_dropped_and_capacitor_kept():
    text = "".join(merged_case())
    assert "X4" not in text
    assert "C0 out in 1.5f" in text


def test_continuation_lines_joined():
    text = ".subckt a x\n+ y\nX0 x y y y sg13_lv_nmos w=1u\n+ l=1u\n.ends\n"
    lines = merge.merge(text.splitlines(keepends=True))
    assert lines[0] == ".subckt a x y\n"
    assert devices(lines)["X0"][1]["l"] == pytest.approx(1e-6)


def test_net_of_capacitors_alone_is_tied():
    text = ".subckt a x y\nX0 x y y y sg13_lv_nmos w=1u l=1u\nC0 x body 1f\nC1 y x 2f\n.ends\n"
    lines = merge.merge(text.splitlines(keepends=True))
    ties = [line.split() for line in lines if line.startswith("Rfloat")]
    assert ties == [["Rfloat0", "body", "0", "1e12"]]
    assert lines[-1] == ".ends\n"


def test_subcell_nets_take_underscores():
    text = (".subckt a x y\nX0 x XS1/g y y sg13_lv_nmos w=1u l=1u\n"
            "C0 XS1/g y 1f\n.ends\n")
    lines = merge.merge(text.splitlines(keepends=True))
    assert devices(lines)["X0"][0] == ["x", "XS1_g", "y", "y"]
    assert "C0 XS1_g y 1f\n" in lines


def test_subcell_names_that_would_clash_fail():
    text = (".subckt a x y\nX0 x XS1/g y y sg13_lv_nmos w=1u l=1u\n"
            "X1 x XS1_g y y sg13_lv_nmos w=1u l=2u\n.ends\n")
    with pytest.raises(merge.NetlistError):
        merge.merge(text.splitlines(keepends=True))


def test_ports_in_the_schematic_order():
    lines = [".subckt a probe vss out vdd\n", "C0 out vss 1f\n", ".ends\n"]
    assert merge.reorder_ports(lines, ["vdd", "vss", "out"])[0] == ".subckt a vdd vss out\n"
    with pytest.raises(merge.NetlistError):
        merge.reorder_ports(lines, ["vdd", "vss", "in"])
    sch = [".subckt b x\n", ".ends\n", ".subckt a vdd\n", "+ vss out\n", ".ends\n"]
    assert merge.schematic_ports(sch, "a") == ["vdd", "vss", "out"]
    with pytest.raises(merge.NetlistError):
        merge.schematic_ports(sch, "c")


def test_values_with_suffixes():
    assert merge.value("0.27461m") == pytest.approx(2.7461e-4)
    assert merge.value("57f") == pytest.approx(5.7e-14)
    assert merge.value("2meg") == pytest.approx(2e6)
    assert merge.value("1e-24") == pytest.approx(1e-24)


@pytest.mark.parametrize("text", [
    ".subckt a x y\nX0 x y 0 0 sg13_lv_nmos w=1u l=1u m=2\n.ends\n",
    ".subckt a x y\nX0 x y 0 0 sg13_lv_nmos w=1u\n.ends\n",
    ".subckt a x y\nX0 x y 0 0 sg13_lv_nmos w=1u l=1u\n",
    "+ x y\n.subckt a\n.ends\n",
    ".subckt a x y\nX0 x y 0 0 sg13_lv_nmos w=1u l=1u odd\n.ends\n",
])
def test_garbled_netlists_fail(text):
    with pytest.raises(merge.NetlistError):
        merge.merge(text.splitlines(keepends=True))


def test_command_fails_on_garbled_or_missing_input(tmp_path):
    script = ROOT / "layout" / "merge.py"
    for src in (CASES / "merge_garbled.spice", tmp_path / "missing.spice"):
        run = subprocess.run([sys.executable, str(script), str(src), str(tmp_path / "o.spice")],
                             capture_output=True, text=True)
        assert run.returncode != 0
    empty = tmp_path / "empty.spice"
    empty.write_text("* nothing\n")
    run = subprocess.run([sys.executable, str(script), str(empty), str(tmp_path / "o.spice")],
                         capture_output=True, text=True)
    assert run.returncode != 0
