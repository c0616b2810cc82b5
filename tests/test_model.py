# ----------------------------------------------------------------------------
# test_model.py  Known-answer tests of the landing model and its bench
# ----------------------------------------------------------------------------

import json
import math
import sys
from dataclasses import replace
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
sys.path.insert(0, str(ROOT / "model"))

import autodrop_model as model  # noqa: E402
import bench  # noqa: E402


# ----------------------------------------------------------------------------
# ideal circuit: constant dropper current, no load, no held current
# ----------------------------------------------------------------------------

C_LOAD = 15e-12


def ideal(**changes):
    parameters = model.Parameters(
        v_high=1.4, v_mid=1.25, q_kick=0.0, c_vmid=5e-12, mid_offset=0.0,
        dropper_v=[1.25], dropper_i=[1.3e-3],
        c_extra=0.0, r_load=1e30, i_held=0.0,
        tau_on=0.2e-9, tau_off=0.1e-9, t_rep=0.0,
        t_dm_slope=[70e6], t_dm=[0.45e-9],
        timer_ratio=1.0, t_dt_window=[0.0], t_dt=[0.35e-9], t_max_on=12e-9,
        c_miller=0.0, t_close=30e-9, creep_close=0.0)
    parameters = replace(parameters, **changes)
    return replace(parameters, t_rep=model.ideal_replica(parameters, C_LOAD))


def resistor(r_on):
    """A dropper I-V that is a plain resistor."""
    return {"dropper_v": [0.0, 1.4], "dropper_i": [0.0, 1.4 / r_on]}


# ----------------------------------------------------------------------------
# discharge
# ----------------------------------------------------------------------------

def test_resistive_level_known_rc():
    # 1 kOhm and 1 pF: one time constant is 1 ns, and 1.4 V falls to 1.4/e
    assert model.resistive_level(1.4, 1e3, 1e-12, 1e-9) == pytest.approx(0.515031, abs=1e-6)
    assert model.resistive_level(1.4, 1e3, 1e-12, 2e-9) == pytest.approx(0.189469, abs=1e-6)


def test_integrated_discharge_follows_the_rc_expression():
    parameters = ideal(**resistor(1e3))
    for t in (0.5e-9, 1e-9, 3e-9):
        _, v = model.discharge(parameters, 1e-12, 1.4, 0.0, t, True)
        assert v == pytest.approx(model.resistive_level(1.4, 1e3, 1e-12, t), abs=1e-6)


def test_constant_current_level():
    # 1.3 mA for 1 ns on 13 pF takes 100 mV
    assert model.constant_current_level(1.4, 1.3e-3, 13e-12, 1e-9) == pytest.approx(1.3)
    _, v = model.discharge(ideal(), 13e-12, 1.4, 0.0, 1e-9, True)
    assert v == pytest.approx(1.3, abs=1e-7)


# ----------------------------------------------------------------------------
# timer law
# ----------------------------------------------------------------------------

def test_constant_current_lands_on_two_vm_less_vh():
    hop = model.down_hop(ideal(), C_LOAD)
    assert hop["v_land"] == pytest.approx(1.100, abs=1e-6)


def test_constant_current_landing_holds_at_every_load():
    for c_load in (10e-12, 40e-12):
        parameters = ideal()
        parameters = replace(parameters, t_rep=model.ideal_replica(parameters, c_load))
        assert model.down_hop(parameters, c_load)["v_land"] == pytest.approx(1.1, abs=1e-6)


def test_resistive_discharge_lands_high():
    # V_M^2 / V_H = 1.25^2 / 1.4 = 1.11607 V, 16 mV above 2 V_M - V_H
    hop = model.down_hop(ideal(**resistor(1e3)), C_LOAD)
    assert hop["v_land"] == pytest.approx(1.116071, abs=2e-5)
    assert 15.5 < (hop["v_land"] - 1.1) * 1e3 < 16.5


@pytest.mark.parametrize("delta", [4e-3, -4e-3])
def test_midpoint_offset_moves_landing_twice_over(delta):
    base = model.down_hop(ideal(), C_LOAD)["v_land"]
    moved = model.down_hop(ideal(mid_offset=delta), C_LOAD)["v_land"]
    assert moved - base == pytest.approx(-2 * delta, rel=1e-3)


def test_kick_on_vmid_lowers_the_midpoint():
    # 16 fC from 5 pF is 3.2 mV, and the landing falls twice that
    hop = model.down_hop(ideal(q_kick=16e-15), C_LOAD)
    assert hop["v_land"] == pytest.approx(1.1 - 6.4e-3, abs=1e-5)


def test_late_replica_lands_high_by_the_slope():
    # REP 100 ps late shortens C1's window and so C2's time by 100 ps, and
    # the dropper stops 100 ps early at 1.3 mA / 15 pF = 86.7 mV/ns
    parameters = ideal()
    late = replace(parameters, t_rep=parameters.t_rep + 100e-12)
    assert model.down_hop(late, C_LOAD)["v_land"] == pytest.approx(1.1 + 0.1 * 1.3 / 15, abs=1e-5)


def test_late_midpoint_counts_twice():
    # t_dm 100 ps longer than the replica allows for: MID and C2's time
    # both come 100 ps late, so the dropper stops 200 ps late
    parameters = ideal()
    slow = replace(parameters, t_dm=[0.55e-9])
    assert model.down_hop(slow, C_LOAD)["v_land"] == pytest.approx(1.1 - 0.2 * 1.3 / 15, abs=1e-5)


def test_timer_ratio_scales_c2_time():
    assert model.trip_time(ideal(), 3e-9, 1e-9) == pytest.approx(3e-9 + 2e-9 + 0.35e-9)
    slow = ideal(timer_ratio=1.1)
    assert model.trip_time(slow, 3e-9, 1e-9) == pytest.approx(3e-9 + 2.2e-9 + 0.35e-9)
    assert model.trip_time(slow, 1e-9, 3e-9) == pytest.approx(1e-9 + 0.35e-9)
    assert model.trip_time(slow, None, 3e-9) == pytest.approx(15e-9)


def test_timer_delay_follows_the_window():
    # t_dt measured at 0.25 and 0.5 ns windows, held beyond the table
    parameters = ideal(t_dt_window=[0.5e-9, 0.25e-9], t_dt=[0.35e-9, 0.07e-9])
    assert model.trip_time(parameters, 3e-9, 2.6e-9) == pytest.approx(3e-9 + 0.4e-9 + 0.238e-9)
    assert model.trip_time(parameters, 3e-9, 2.9e-9) == pytest.approx(3e-9 + 0.1e-9 + 0.07e-9)
    assert model.trip_time(parameters, 3e-9, 1e-9) == pytest.approx(3e-9 + 2e-9 + 0.35e-9)


def test_comparator_delay_interpolates_by_slope():
    parameters = ideal(t_dm_slope=[100e6, 40e6], t_dm=[0.4e-9, 0.6e-9])
    assert model.comparator_delay(parameters, 70e6) == pytest.approx(0.5e-9)
    assert model.comparator_delay(parameters, 40e6) == pytest.approx(0.6e-9)


def test_restored_charge_raises_the_level_after_release():
    hop = model.down_hop(ideal(c_miller=0.6e-12), C_LOAD)
    assert hop["v_50"] - hop["v_land"] == pytest.approx(0.6e-12 * 0.3 / C_LOAD, rel=1e-4)


# ----------------------------------------------------------------------------
# parameter files
# ----------------------------------------------------------------------------

def test_parameter_file_round_trip(tmp_path):
    path = tmp_path / "parameters.json"
    model.save_parameters(ideal(), path)
    assert model.load_parameters(path) == ideal()


def test_missing_parameter_file_fails(tmp_path):
    with pytest.raises(model.ParameterError, match="not found"):
        model.load_parameters(tmp_path / "absent.json")
    assert model.main([str(tmp_path / "absent.json")]) == 2


@pytest.mark.parametrize("case", ["model_garbled.json", "model_not_a_table.json"])
def test_garbled_parameter_file_fails(case):
    with pytest.raises(model.ParameterError):
        model.load_parameters(CASES / case)
    assert model.main([str(CASES / case)]) == 2


def test_parameter_file_lacking_a_value_fails(tmp_path):
    data = dict(ideal().__dict__)
    del data["t_dt"]
    path = tmp_path / "short.json"
    path.write_text(json.dumps(data))
    with pytest.raises(model.ParameterError, match="t_dt"):
        model.load_parameters(path)


def test_parameter_that_is_not_a_number_fails(tmp_path):
    data = dict(ideal().__dict__, tau_on="0.2n")
    path = tmp_path / "text.json"
    path.write_text(json.dumps(data))
    with pytest.raises(model.ParameterError, match="tau_on"):
        model.load_parameters(path)


def test_command_line_prints_figures(tmp_path, capsys):
    path = tmp_path / "parameters.json"
    model.save_parameters(ideal(), path)
    assert model.main([str(path), "--cload", "15p"]) == 0
    assert "landing_v_15p = 1.10000" in capsys.readouterr().out


# ----------------------------------------------------------------------------
# the bench's reading of ngspice logs
# ----------------------------------------------------------------------------

def test_log_figures_known_answer():
    text = (CASES / "model_bench_ok.txt").read_text()
    got = bench.parse_figures(text, ["trip_w0p5_ps", "trip_w2_ps"])
    assert got == {"trip_w0p5_ps": 120.5, "trip_w2_ps": 180.25}


def test_log_with_an_error_fails():
    text = (CASES / "model_bench_error.txt").read_text()
    with pytest.raises(bench.BenchError, match="no such vector"):
        bench.parse_figures(text, ["trip_w0p5_ps", "trip_w2_ps"])


def test_log_with_a_failed_measure_fails():
    # a failed measure keeps its old value, so the figures after it are stale
    text = (CASES / "model_bench_failed_measure.txt").read_text()
    with pytest.raises(bench.BenchError, match="failed"):
        bench.parse_figures(text, ["trip_w0p5_ps", "trip_w2_ps"])


def test_garbled_log_fails():
    text = (CASES / "model_bench_garbled.txt").read_text()
    with pytest.raises(bench.BenchError, match="trip_w0p5_ps, trip_w2_ps"):
        bench.parse_figures(text, ["trip_w0p5_ps", "trip_w2_ps"])


def test_measure_line_is_not_a_figure():
    text = (CASES / "model_bench_ok.txt").read_text()
    with pytest.raises(bench.BenchError, match="qkick"):
        bench.parse_figures(text, ["qkick"])


def test_timer_law_known_answer():
    # TRIP - MID = W + trip_w: 1.4 ns at W = 1 ns and 2.46 ns at 2 ns give r = 1.06,
    # and t_dt = W + trip_w - r W at each window
    figures = {name: 300.0 for name in bench.TIMER_WINDOWS}
    figures.update(trip_w0p25_ps=70.0, trip_w1_ps=400.0, trip_w2_ps=460.0)
    ratio, windows, t_dt = bench.timer_law(figures)
    assert ratio == pytest.approx(1.06)
    assert windows[-2:] == [1.0, 2.0]
    assert t_dt[-2] == pytest.approx(0.34)
    assert t_dt[-1] == pytest.approx(0.34)
    assert t_dt[windows.index(0.25)] == pytest.approx(0.07 - 0.06 * 0.25)
    # a shorter long-window delay turns the ratio below one
    figures.update(trip_w1_ps=460.0, trip_w2_ps=400.0)
    assert bench.timer_law(figures)[0] == pytest.approx(0.94)


def test_deck_composition(tmp_path):
    text = bench.compose(CASES / "model_deck.sp", "echo extra", "/h.spice", "/n.spice",
                         {"iload": "10u"})
    lines = text.splitlines()
    assert lines[0].startswith("* model_deck.sp")
    assert lines[1:4] == ['.include "/h.spice"', '.include "/n.spice"', ".param iload=10u"]
    # the extra lines run last, in a control block of their own
    assert lines[-4:] == [".control", "echo extra", ".endc", ".end"]
    assert lines.count("echo extra") == 1
