# ----------------------------------------------------------------------------
# test_measures.py  Known-answer tests of the testbench measurements
# ----------------------------------------------------------------------------
"""Each case feeds the measurement file of a testbench (benches/measure/*.ctl)
with waveforms whose figures are worked out by hand in the case's header."""

import math
import re
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
FIGURE = re.compile(r"^([a-z_0-9]+) = (\S+)\s*$")


def run_case(tmp_path, case, edit=None, **values):
    """Run one case through ngspice and return its figures by name; edit, if
    given, changes the deck's text first."""
    text = (CASES / case).read_text().replace("@ROOT@", str(ROOT))
    if edit:
        text = edit(text)
    for key, value in values.items():
        text = text.replace(f"@{key}@", value)
    assert not re.search(r"@[A-Z0-9_]+@", text), f"{case}: a placeholder was left unset"
    deck = tmp_path / case
    deck.write_text(text)
    result = subprocess.run(["ngspice", "-b", str(deck)], cwd=tmp_path,
                            capture_output=True, text=True, timeout=120)
    figures = {}
    for line in result.stdout.splitlines():
        match = FIGURE.match(line)
        if match:
            try:
                figures[match.group(1)] = float(match.group(2))
            except ValueError:
                pass
    return figures


# ----------------------------------------------------------------------------
# down-hop
# ----------------------------------------------------------------------------

DOWNHOP = {"FIRE_AT": "100n", "FIRE_END": "100.1n", "VMIN1": "1.09", "VMIN2": "1.12",
           "HOP_BACK": "1.8", "HOP_LOW": "0", "PEAK1": "1.16", "PEAK2": "1.14",
           "TRIP_AT": "110n", "TRIP_END": "110.1n"}


def test_downhop_known_answer(tmp_path):
    got = run_case(tmp_path, "measure_downhop.sp", **DOWNHOP)
    assert got["t_hop_ns"] == pytest.approx(10.1435, abs=0.02)
    assert got["v50_err_mv"] == pytest.approx(14.897, abs=0.05)
    assert got["vmin_v"] == pytest.approx(1.09, abs=1e-4)
    assert got["landing_v"] == pytest.approx(1.095176, abs=2e-4)
    assert got["landing_err_mv"] == pytest.approx(4.824, abs=0.2)
    assert got["c1_window_ns"] == pytest.approx(3.0, abs=0.02)
    assert got["vmid_cross_v"] == pytest.approx(1.249, abs=1e-4)
    assert got["v_release_v"] == pytest.approx(1.11945, abs=5e-4)
    assert got["v_release20_v"] == pytest.approx(1.104641, abs=2e-4)
    assert got["ipass_pre_ua"] == pytest.approx(80.0, rel=1e-3)
    assert got["ipass_release_ua"] == pytest.approx(45.0, rel=1e-3)
    assert got["close_ns"] == pytest.approx(75.0, abs=0.02)
    assert got["peak_after_close_v"] == pytest.approx(1.16, abs=1e-4)


@pytest.mark.parametrize("first, second", [("1.09", "1.07"), ("1.07", "1.09")])
def test_downhop_lowest_in_both_orders(tmp_path, first, second):
    got = run_case(tmp_path, "measure_downhop.sp",
                   **{**DOWNHOP, "VMIN1": first, "VMIN2": second})
    assert got["vmin_v"] == pytest.approx(1.07, abs=1e-4)


@pytest.mark.parametrize("first, second", [("1.16", "1.14"), ("1.14", "1.16")])
def test_downhop_peak_after_close_in_both_orders(tmp_path, first, second):
    got = run_case(tmp_path, "measure_downhop.sp",
                   **{**DOWNHOP, "PEAK1": first, "PEAK2": second})
    assert got["peak_after_close_v"] == pytest.approx(1.16, abs=1e-4)


@pytest.mark.parametrize("back, low", [
    ("1.8", "1.8"),             # HOP stays high after TRIP
    ("0", "0"),                 # HOP falls before TRIP only
])
def test_downhop_without_closing_reads_window_end(tmp_path, back, low):
    got = run_case(tmp_path, "measure_downhop.sp",
                   **{**DOWNHOP, "HOP_BACK": back, "HOP_LOW": low})
    assert got["close_ns"] == pytest.approx(90.0, abs=0.02)
    assert got["peak_after_close_v"] == pytest.approx(1.30, abs=1e-4)


def test_downhop_without_trip_reads_window(tmp_path):
    got = run_case(tmp_path, "measure_downhop.sp",
                   **{**DOWNHOP, "TRIP_AT": "400n", "TRIP_END": "400.1n"})
    assert got["close_ns"] == pytest.approx(100.0, abs=0.02)
    assert got["peak_after_close_v"] == pytest.approx(1.40, abs=1e-4)


def test_downhop_without_request_gives_no_figure(tmp_path):
    got = run_case(tmp_path, "measure_downhop.sp",
                   **{**DOWNHOP, "FIRE_AT": "500n", "FIRE_END": "500.1n"})
    assert "t_hop_ns" not in got
    assert "v50_err_mv" not in got
    assert "close_ns" not in got


# ----------------------------------------------------------------------------
# hop train
# ----------------------------------------------------------------------------

HOPTRAIN = {"FIRE4": "1.8", "T2": "9", "T5": "8", "VMIN3": "1.08", "VMIN6": "1.07",
            "E1": "5", "E4": "8", "REJECT": "0"}


def test_hoptrain_known_answer(tmp_path):
    got = run_case(tmp_path, "measure_hoptrain.sp", **HOPTRAIN)
    for hop, time in enumerate([7.0, 9.0, 7.5, 7.2, 8.0, 7.1], start=1):
        assert got[f"hop{hop}_t_ns"] == pytest.approx(time, abs=0.02)
    assert got["hop1_v50_err_mv"] == pytest.approx(5.0, abs=0.01)
    assert got["hop4_v50_err_mv"] == pytest.approx(8.0, abs=0.01)
    assert got["hop3_vmin_v"] == pytest.approx(1.08, abs=1e-4)
    assert got["hop1_vgd_v"] == pytest.approx(0.80, abs=1e-4)
    assert got["hop6_vgd_v"] == pytest.approx(0.75, abs=1e-4)
    assert got["t_hop_worst_ns"] == pytest.approx(9.0, abs=0.02)
    assert got["v50_err_worst_mv"] == pytest.approx(8.0, abs=0.01)
    assert got["vmin_worst_v"] == pytest.approx(1.07, abs=1e-4)
    assert got["rejected"] == 0
    assert got["errored"] == 0


@pytest.mark.parametrize("first, second", [("9", "8"), ("8", "9")])
def test_hoptrain_slowest_in_both_orders(tmp_path, first, second):
    got = run_case(tmp_path, "measure_hoptrain.sp", **{**HOPTRAIN, "T2": first, "T5": second})
    assert got["t_hop_worst_ns"] == pytest.approx(9.0, abs=0.02)


@pytest.mark.parametrize("first, second", [("1.08", "1.07"), ("1.07", "1.08")])
def test_hoptrain_lowest_in_both_orders(tmp_path, first, second):
    got = run_case(tmp_path, "measure_hoptrain.sp",
                   **{**HOPTRAIN, "VMIN3": first, "VMIN6": second})
    assert got["vmin_worst_v"] == pytest.approx(1.07, abs=1e-4)


@pytest.mark.parametrize("first, second", [("5", "8"), ("8", "5")])
def test_hoptrain_level_error_in_both_orders(tmp_path, first, second):
    got = run_case(tmp_path, "measure_hoptrain.sp", **{**HOPTRAIN, "E1": first, "E4": second})
    assert got["v50_err_worst_mv"] == pytest.approx(8.0, abs=0.01)


def test_hoptrain_missing_hop_reads_window(tmp_path):
    got = run_case(tmp_path, "measure_hoptrain.sp", **{**HOPTRAIN, "FIRE4": "0", "REJECT": "1.8"})
    assert got["hop4_t_ns"] == pytest.approx(60.0, abs=0.01)
    assert got["t_hop_worst_ns"] == pytest.approx(60.0, abs=0.01)
    assert got["rejected"] == 1


def test_hoptrain_without_gate_rail_gives_no_figure(tmp_path):
    got = run_case(tmp_path, "measure_hoptrain.sp",
                   edit=lambda text: text.replace("xh fake_harness\n", ""), **HOPTRAIN)
    assert "hop1_vgd_v" not in got
    assert "hop6_vgd_v" not in got


# ----------------------------------------------------------------------------
# up-hop
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("peak, settle, overshoot", [
    ("1.45", 187.95, 50.0),     # overshoot: leaves the band falling at 388 ns
    ("1.38", 169.95, 0.0),      # from below: enters the band rising at 370 ns
])
def test_uphop_known_answer(tmp_path, peak, settle, overshoot):
    got = run_case(tmp_path, "measure_uphop.sp",
                   SEL_AT="200n", SEL_END="200.1n", PEAK=peak)
    assert got["settle_ns"] == pytest.approx(settle, abs=0.2)
    assert got["overshoot_mv"] == pytest.approx(overshoot, abs=0.5)


def test_uphop_without_request_gives_no_figure(tmp_path):
    got = run_case(tmp_path, "measure_uphop.sp",
                   SEL_AT="2000n", SEL_END="2000.1n", PEAK="1.45")
    assert "settle_ns" not in got


# ----------------------------------------------------------------------------
# loop gain
# ----------------------------------------------------------------------------

def two_pole_margin(second_pole_hz):
    """Unity crossing and phase margin of 1000 / ((1 + s/w1)(1 + s/w2))."""
    low, high = 1e3, 1e9
    for _ in range(200):
        middle = math.sqrt(low * high)
        gain = 1000 / abs((1 + 1j * middle / 1e3) * (1 + 1j * middle / second_pole_hz))
        low, high = (middle, high) if gain > 1 else (low, middle)
    margin = 180 - math.degrees(math.atan(low / 1e3) + math.atan(low / second_pole_hz))
    return low, margin


@pytest.mark.parametrize("second_pole", ["2e6", "0.5e6"])
def test_loop_phase_margin(tmp_path, second_pole):
    crossing, margin = two_pole_margin(float(second_pole))
    got = run_case(tmp_path, "measure_loop.sp", F2=second_pole)
    assert got["pm_deg"] == pytest.approx(margin, abs=0.3)
    assert got["f_unity_mhz"] == pytest.approx(crossing / 1e6, rel=0.01)
    assert got["dc_gain_db"] == pytest.approx(60 - 10 * math.log10(2), abs=0.05)


# ----------------------------------------------------------------------------
# levels and currents
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("level, expected", [("dropout", 1.39), ("startup", 1.38)])
def test_end_of_run_levels(tmp_path, level, expected):
    got = run_case(tmp_path, "measure_level.sp", LEVEL=level)
    assert got["vout_v"] == pytest.approx(expected, abs=5e-4)


def test_dropout_gate(tmp_path):
    got = run_case(tmp_path, "measure_level.sp", LEVEL="dropout")
    assert got["gate_v"] == pytest.approx(0.75, abs=1e-4)


def test_quiescent_current(tmp_path):
    got = run_case(tmp_path, "measure_iq.sp")
    assert got["iq_ua"] == pytest.approx(177.0, abs=0.1)


def test_reset_in_hold(tmp_path):
    got = run_case(tmp_path, "measure_reset_hold.sp")
    assert got["v300_err_mv"] == pytest.approx(8.0, abs=0.1)
    assert got["vmin_v"] == pytest.approx(1.30, abs=1e-4)
    assert got["vmax_v"] == pytest.approx(1.41, abs=1e-4)
    assert got["fire_ns"] == pytest.approx(1.6, abs=0.01)
    assert got["tripped"] == 0


# ----------------------------------------------------------------------------
# function checks
# ----------------------------------------------------------------------------

FUNC = {"DOWN50": "1.1", "PARK": "0", "HOP_LOW": "0", "HEAVY_HOP_LOW": "0",
        "PEAK1": "1.16", "PEAK2": "1.14", "HEAVY1": "1.13", "HEAVY2": "1.12"}


def test_function_all_checks_pass(tmp_path):
    got = run_case(tmp_path, "measure_func.sp", **FUNC)
    assert got["errors"] == 0
    assert got["unknown_outputs"] == 0
    assert got["heavy_v50_err_mv"] == pytest.approx(0.0, abs=0.05)
    assert got["close_ns"] == pytest.approx(14.0, abs=0.05)
    assert got["peak_after_close_v"] == pytest.approx(1.16, abs=1e-4)
    assert got["heavy_close_ns"] == pytest.approx(9.0, abs=0.05)
    assert got["heavy_peak_after_close_v"] == pytest.approx(1.13, abs=1e-4)


def test_function_peak_after_close_in_both_orders(tmp_path):
    got = run_case(tmp_path, "measure_func.sp",
                   **{**FUNC, "PEAK1": "1.14", "PEAK2": "1.16",
                      "HEAVY1": "1.12", "HEAVY2": "1.13"})
    assert got["peak_after_close_v"] == pytest.approx(1.16, abs=1e-4)
    assert got["heavy_peak_after_close_v"] == pytest.approx(1.13, abs=1e-4)


@pytest.mark.parametrize("light, heavy, close, peak, heavy_close, heavy_peak", [
    ("1.8", "0", 94.0, 1.25, 9.0, 1.13),       # HOP stays high at 10 uA
    ("0", "1.8", 14.0, 1.16, 94.0, 1.22),       # HOP stays high at 5 mA
])
def test_function_without_closing_reads_window_end(tmp_path, light, heavy, close, peak,
                                                   heavy_close, heavy_peak):
    got = run_case(tmp_path, "measure_func.sp",
                   **{**FUNC, "HOP_LOW": light, "HEAVY_HOP_LOW": heavy})
    assert got["close_ns"] == pytest.approx(close, abs=0.05)
    assert got["peak_after_close_v"] == pytest.approx(peak, abs=1e-4)
    assert got["heavy_close_ns"] == pytest.approx(heavy_close, abs=0.05)
    assert got["heavy_peak_after_close_v"] == pytest.approx(heavy_peak, abs=1e-4)
    assert got["errors"] == 0


@pytest.mark.parametrize("down50, park, errors, unknown", [
    ("1.14", "0", 1, 0),        # 40 mV off at 50 ns
    ("1.1", "0.9", 1, 1),       # READY parked at mid-rail for 5 ns
    ("1.06", "0.9", 3, 1),      # 40 mV low, so also below 1.067 V, and parked
])
def test_function_counts_each_failed_check(tmp_path, down50, park, errors, unknown):
    got = run_case(tmp_path, "measure_func.sp", **{**FUNC, "DOWN50": down50, "PARK": park})
    assert got["errors"] == errors
    assert got["unknown_outputs"] == unknown
