# ----------------------------------------------------------------------------
# test_flow_figures.py  Known-answer tests of the flow's figures
# ----------------------------------------------------------------------------

import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "flow"
SCRIPT = ROOT / "flow" / "figures.py"


def run_figures(slow, fast, route="route_clean.rpt", drc="drc_clean.lyrdb"):
    paths = [str(CASES / name) for name in (slow, fast, route, drc)]
    result = subprocess.run([sys.executable, str(SCRIPT), *paths],
                            capture_output=True, text=True)
    figures = {}
    for line in result.stdout.splitlines():
        name, _, value = line.partition(" = ")
        figures[name] = float(value)
    return result.returncode, figures


# ----------------------------------------------------------------------------
# worst of the two corners
# ----------------------------------------------------------------------------

def test_setup_worst_at_slow_hold_worst_at_fast():
    status, got = run_figures("slack_slow_a.txt", "slack_fast_a.txt")
    assert status == 0
    assert got["setup_slack_ns"] == pytest.approx(1.25, abs=1e-4)
    assert got["hold_slack_ns"] == pytest.approx(-0.125, abs=1e-4)
    assert got["setup_slack_fast_ns"] == pytest.approx(3.5, abs=1e-4)
    assert got["hold_slack_slow_ns"] == pytest.approx(0.4, abs=1e-4)


def test_setup_worst_at_fast_hold_worst_at_slow():
    status, got = run_figures("slack_slow_b.txt", "slack_fast_b.txt")
    assert status == 0
    assert got["setup_slack_ns"] == pytest.approx(-0.75, abs=1e-4)
    assert got["hold_slack_ns"] == pytest.approx(-0.05, abs=1e-4)


def test_corners_in_wrong_order_fail():
    status, _ = run_figures("slack_fast_a.txt", "slack_slow_a.txt")
    assert status != 0


# ----------------------------------------------------------------------------
# violations
# ----------------------------------------------------------------------------

def test_clean_reports_give_zero():
    status, got = run_figures("slack_slow_a.txt", "slack_fast_a.txt")
    assert status == 0
    assert got["violations"] == 0


def test_route_and_drc_violations_add():
    status, got = run_figures("slack_slow_a.txt", "slack_fast_a.txt",
                              "route_three.rpt", "drc_two.lyrdb")
    assert status == 0
    assert got["route_violations"] == 3
    assert got["drc_violations"] == 2
    assert got["violations"] == 5


def test_antenna_violations_add():
    status, got = run_figures("slack_slow_antenna.txt", "slack_fast_a.txt",
                              "route_three.rpt", "drc_two.lyrdb")
    assert status == 0
    assert got["antenna_violations"] == 4
    assert got["violations"] == 9


# ----------------------------------------------------------------------------
# missing or garbled reports
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("slow, fast, route, drc", [
    ("slack_slow_a.txt", "slack_fast_nan.txt", "route_clean.rpt", "drc_clean.lyrdb"),
    ("slack_slow_a.txt", "slack_fast_cut.txt", "route_clean.rpt", "drc_clean.lyrdb"),
    ("slack_slow_a.txt", "no_such.txt", "route_clean.rpt", "drc_clean.lyrdb"),
    ("slack_slow_a.txt", "slack_fast_a.txt", "route_garbled.rpt", "drc_clean.lyrdb"),
    ("slack_slow_a.txt", "slack_fast_a.txt", "no_such.rpt", "drc_clean.lyrdb"),
    ("slack_slow_a.txt", "slack_fast_a.txt", "route_clean.rpt", "drc_cut.lyrdb"),
    ("slack_slow_a.txt", "slack_fast_a.txt", "route_clean.rpt", "route_three.rpt"),
    ("slack_slow_a.txt", "slack_fast_a.txt", "route_clean.rpt", "no_such.lyrdb"),
])
def test_bad_report_fails(slow, fast, route, drc):
    status, got = run_figures(slow, fast, route, drc)
    assert status != 0
    assert "violations" not in got
