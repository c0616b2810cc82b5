# ----------------------------------------------------------------------------
# test_hold_loops.py  Known-answer tests of the follower margins
# ----------------------------------------------------------------------------

import pytest

from test_measures import run_case, two_pole_margin


@pytest.mark.parametrize("hold_pole, restore_pole, servo_pole", [
    ("2e6", "0.5e6", "1e6"), ("0.5e6", "2e6", "1e6"), ("2e6", "1e6", "0.4e6"), ("0.4e6", "1e6", "2e6")])
def test_margins_and_worst(tmp_path, hold_pole, restore_pole, servo_pole):
    _, hold_margin = two_pole_margin(float(hold_pole))
    _, restore_margin = two_pole_margin(float(restore_pole))
    _, servo_margin = two_pole_margin(float(servo_pole))
    got = run_case(tmp_path, "measure_hold_loops.sp", F2H=hold_pole, F2R=restore_pole,
                   F2S=servo_pole, GAINR="1000", GAINS="1000")
    assert got["pm_hold_deg"] == pytest.approx(hold_margin, abs=0.3)
    assert got["pm_restore_deg"] == pytest.approx(restore_margin, abs=0.3)
    assert got["pm_servo_deg"] == pytest.approx(servo_margin, abs=0.3)
    assert got["pm_min_deg"] == pytest.approx(min(hold_margin, restore_margin, servo_margin), abs=0.3)


def test_crossing_frequency(tmp_path):
    crossing, _ = two_pole_margin(2e6)
    got = run_case(tmp_path, "measure_hold_loops.sp", F2H="2e6", F2R="2e6", F2S="2e6", GAINR="1000", GAINS="1000")
    assert got["f_hold_mhz"] == pytest.approx(crossing / 1e6, rel=0.01)
    assert got["f_restore_mhz"] == pytest.approx(crossing / 1e6, rel=0.01)
    assert got["f_servo_mhz"] == pytest.approx(crossing / 1e6, rel=0.01)


def test_offsets(tmp_path):
    got = run_case(tmp_path, "measure_hold_loops.sp", F2H="2e6", F2R="2e6", F2S="2e6", GAINR="1000", GAINS="1000")
    # the servo loop's input settles at 0.99 V less its loop error of one part in 1001
    assert got["hold_offset_mv"] == pytest.approx(1e3 * (1.00 - 0.99 * 1000 / 1001), abs=1e-3)
    assert got["restore_offset_mv"] == pytest.approx(20.0, abs=1e-3)


def test_servo_of_wrong_sign_fails(tmp_path):
    got = run_case(tmp_path, "measure_hold_loops.sp", F2H="2e6", F2R="2e6", F2S="2e6",
                   GAINR="1000", GAINS="-1000")
    assert got["pm_servo_deg"] == 0
    assert got["pm_min_deg"] == 0


def test_loop_without_gain_fails(tmp_path):
    got = run_case(tmp_path, "measure_hold_loops.sp", F2H="2e6", F2R="2e6", F2S="2e6", GAINR="0.5", GAINS="1000")
    assert got["pm_restore_deg"] == 0
    assert got["pm_min_deg"] == 0


# ----------------------------------------------------------------------------
# held current
# ----------------------------------------------------------------------------

PASS = "xmm        d g vss vss sky130_fd_pr__pfet_01v8"


@pytest.mark.parametrize("early, late", [("0.9", "0.8"), ("0.7", "0.75")])
def test_held_current_error(tmp_path, early, late):
    need = 1.1 / 1.4
    got = run_case(tmp_path, "measure_hold_sweep.sp", K1=early, K2=late, PASS=PASS)
    for load in ("10u", "100u", "1m", "5m"):
        current = float(load.replace("u", "e-6").replace("m", "e-3"))
        assert got[f"held_err_pct_{load}"] == pytest.approx(100 * (float(late) - need) / need, abs=0.01)
        assert got[f"held_err_ua_{load}"] == pytest.approx((float(late) - need) * current * 1e6, rel=1e-3)


def test_held_current_without_pass_device_gives_no_figure(tmp_path):
    got = run_case(tmp_path, "measure_hold_sweep.sp", K1="0.8", K2="0.8", PASS="")
    assert not any(name.startswith("held_err") for name in got)
