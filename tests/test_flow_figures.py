"""Flow figures: known answers from log excerpts, and every garbled or missing log refused."""
import subprocess
import sys

import pytest

from conftest import CASES, ROOT
from flow.figures import FigureError, figures, route_violations, slacks

ROUTE = (CASES / "flow_route.log").read_text()
SLOW = (CASES / "flow_slack_slow.log").read_text()
VIOLATED = (CASES / "flow_slack_violated.log").read_text()
SCRIPT = ROOT / "flow" / "figures.py"


def test_route_takes_the_last_count_not_the_first_or_largest():
    assert route_violations(ROUTE) == 0


def test_route_violations_left_are_counted():
    left = ROUTE.replace("Number of violations = 0.", "Number of violations = 3.")
    assert route_violations(left) == 3


@pytest.mark.parametrize("garble", [
    ("[INFO DRT-0198] Complete detail routing.", ""),          # routing never closed
    ("Number of violations = 0.", "Number of violations = ?."),  # last count garbled
    ("[INFO DRT-0199]", "[INFO DRT-0000]"),                   # no count at all
])
def test_route_log_garbled(garble):
    with pytest.raises(FigureError):
        route_violations(ROUTE.replace(*garble))


def test_route_closed_twice_is_refused():
    with pytest.raises(FigureError):
        route_violations(ROUTE + ROUTE)


def test_slacks_known_values():
    assert slacks(SLOW) == pytest.approx((498.2189, 0.2947), abs=1e-9)


def test_negative_slack_stays_negative():
    setup, hold = slacks(VIOLATED)
    assert hold == pytest.approx(-0.0412, abs=1e-9)
    assert setup == pytest.approx(499.2451, abs=1e-9)


@pytest.mark.parametrize("garble", [
    ("worst slack max 498.2189", "worst slack max INF"),      # nothing timed
    ("worst slack min 0.2947", "worst slack min nan"),
    ("worst slack min 0.2947", "worst slack min 0.29.47"),
    ("worst slack min 0.2947\n", ""),                         # hold line missing
    ("worst slack max 498.2189", "worst slack max"),          # value cut off
    ("worst slack max 498.2189\n", "worst slack max 498.2189\nworst slack max 1.0\n"),
    (" time 1ns", " time 1ps"),                               # wrong unit
    (" time 1ns\n", ""),                                      # unit missing
    ("Found 0 unannotated", "Found 4 unannotated"),           # wires not extracted
    ("Found 0 partially unannotated", "Found 1 partially unannotated"),
    ("Found 0 partially unannotated drivers.\n", ""),         # annotation not reported
])
def test_slack_log_garbled(garble):
    assert garble[0] in SLOW
    with pytest.raises(FigureError):
        slacks(SLOW.replace(*garble))


def test_corners_are_not_swapped():
    route = CASES / "flow_route.log"
    a = figures(route, CASES / "flow_slack_slow.log", CASES / "flow_slack_violated.log")
    b = figures(route, CASES / "flow_slack_violated.log", CASES / "flow_slack_slow.log")
    assert a["hold_slack_slow_ns"] == pytest.approx(0.2947)
    assert a["hold_slack_fast_ns"] == pytest.approx(-0.0412)
    assert b["hold_slack_slow_ns"] == pytest.approx(-0.0412)
    assert b["setup_slack_fast_ns"] == pytest.approx(498.2189)


def run_cli(*args):
    return subprocess.run([sys.executable, str(SCRIPT), *args], cwd=ROOT,
                          capture_output=True, text=True, timeout=60)


def test_cli_prints_the_five_figures():
    proc = run_cli("--route", str(CASES / "flow_route.log"),
                   "--slow", str(CASES / "flow_slack_slow.log"),
                   "--fast", str(CASES / "flow_slack_violated.log"))
    assert proc.returncode == 0, proc.stderr
    assert proc.stdout.splitlines() == [
        "route_violations = 0",
        "setup_slack_slow_ns = 498.2189",
        "hold_slack_slow_ns = 0.2947",
        "setup_slack_fast_ns = 499.2451",
        "hold_slack_fast_ns = -0.0412",
    ]


def test_cli_missing_log_fails_and_prints_no_figure(tmp_path):
    proc = run_cli("--route", str(CASES / "flow_route.log"),
                   "--slow", str(CASES / "flow_slack_slow.log"),
                   "--fast", str(tmp_path / "none.log"))
    assert proc.returncode != 0
    assert proc.stdout == ""
    assert "none.log" in proc.stderr


def test_cli_empty_log_fails(tmp_path):
    (tmp_path / "empty.log").write_text("")
    proc = run_cli("--route", str(tmp_path / "empty.log"),
                   "--slow", str(CASES / "flow_slack_slow.log"),
                   "--fast", str(CASES / "flow_slack_slow.log"))
    assert proc.returncode != 0
    assert proc.stdout == ""
