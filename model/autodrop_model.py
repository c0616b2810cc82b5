# ----------------------------------------------------------------------------
# autodrop_model.py  Landing level of the down-hop
# ----------------------------------------------------------------------------

import argparse
import json
import math
import sys
from dataclasses import dataclass, fields

import numpy as np
from scipy.integrate import solve_ivp


class ParameterError(Exception):
    pass


# ----------------------------------------------------------------------------
# parameters, SI units
# ----------------------------------------------------------------------------

@dataclass
class Parameters:
    v_high: float              # VDDINT before the request
    v_mid: float               # VMID before the request
    q_kick: float              # charge that the comparator's boost takes from VMID
    c_vmid: float              # VMID's decoupling
    mid_offset: float          # midpoint comparator offset, trips at v_mid - mid_offset
    dropper_v: list            # dropper I-V, drain voltages
    dropper_i: list            # dropper I-V, currents
    c_extra: float             # drains and wiring on VDDINT
    r_load: float              # resistive load on VDDINT, minimum load included
    i_held: float              # pass current while the hold acts
    tau_on: float              # FIRE to the dropper's full current, by charge
    tau_off: float             # TRIP to the dropper's 5% point, by charge
    t_rep: float               # FIRE to REP
    t_dm_slope: list           # slopes of VDDINT at which t_dm was measured, V/s
    t_dm: list                 # midpoint comparator delay at those slopes
    timer_ratio: float         # C2 time over C1 time, I1/I2 for equal capacitors
    t_dt_window: list          # C1 windows at which t_dt was measured
    t_dt: list                 # timer comparator and trip path delay at those windows
    t_max_on: float            # REP to TRIP without MID
    c_miller: float            # charge-returning Cc, driven back to G only after TRIP
    t_close: float             # FIRE to the loop closing (FIRE's fall)
    creep_close: float         # VDDINT from the loop closing to 50 ns after FIRE


def load_parameters(path):
    try:
        with open(path) as handle:
            data = json.load(handle)
    except FileNotFoundError:
        raise ParameterError(f"parameter file {path} not found")
    except json.JSONDecodeError as error:
        raise ParameterError(f"parameter file {path} is not JSON: {error}")
    if not isinstance(data, dict):
        raise ParameterError(f"parameter file {path} holds no table of parameters")

    names = [field.name for field in fields(Parameters)]
    missing = [name for name in names if name not in data]
    if missing:
        raise ParameterError(f"parameter file {path} lacks {', '.join(missing)}")

    values = {}
    for name in names:
        value = data[name]
        items = value if isinstance(value, list) else [value]
        if not items or not all(isinstance(item, (int, float)) and not isinstance(item, bool)
                                and math.isfinite(item) for item in items):
            raise ParameterError(f"parameter {name} in {path} is not a finite number: {value!r}")
        values[name] = [float(item) for item in value] if isinstance(value, list) else float(value)

    if len(values["dropper_v"]) != len(values["dropper_i"]) or len(values["dropper_v"]) < 1:
        raise ParameterError(f"dropper_v and dropper_i in {path} differ in length")
    for x_name, y_name in (("t_dm_slope", "t_dm"), ("t_dt_window", "t_dt")):
        if len(values[x_name]) != len(values[y_name]) or len(values[y_name]) < 1:
            raise ParameterError(f"{x_name} and {y_name} in {path} differ in length")
    return Parameters(**values)


def save_parameters(parameters, path):
    with open(path, "w") as handle:
        json.dump(parameters.__dict__, handle, indent=1)


# ----------------------------------------------------------------------------
# discharge of C_L
# ----------------------------------------------------------------------------

def constant_current_level(v0, current, capacitance, t):
    return v0 - current * t / capacitance


def resistive_level(v0, r_on, capacitance, t):
    return v0 * np.exp(-t / (r_on * capacitance))


def dropper_current(parameters, v):
    if len(parameters.dropper_v) == 1:
        return parameters.dropper_i[0]
    slope = np.polyfit(parameters.dropper_v, parameters.dropper_i, 1)[0]
    order = np.argsort(parameters.dropper_v)
    vs = np.array(parameters.dropper_v)[order]
    currents = np.array(parameters.dropper_i)[order]
    if v < vs[0]:
        return currents[0] + slope * (v - vs[0])
    if v > vs[-1]:
        return currents[-1] + slope * (v - vs[-1])
    return float(np.interp(v, vs, currents))


def net_current(parameters, v, dropper_on):
    """Current out of VDDINT: dropper, resistive load, less the held pass current."""
    sink = dropper_current(parameters, v) if dropper_on else 0.0
    return sink + v / parameters.r_load - parameters.i_held


def discharge(parameters, c_total, v_start, t_start, t_stop, dropper_on, level=None):
    """C dV/dt = -I_drop(V) - V/R_L + I_held, from t_start until t_stop or V = level."""
    def slope(t, v):
        return [-net_current(parameters, v[0], dropper_on) / c_total]

    if t_stop <= t_start:
        return t_start, v_start

    events = []
    if level is not None:
        def crossing(t, v):
            return v[0] - level
        crossing.terminal = True
        crossing.direction = -1
        events.append(crossing)

    solution = solve_ivp(slope, (t_start, t_stop), [v_start], events=events or None,
                         rtol=1e-10, atol=1e-12, max_step=(t_stop - t_start) / 50)
    if level is not None and solution.t_events[0].size:
        return float(solution.t_events[0][0]), level
    return float(solution.t[-1]), float(solution.y[0][-1])


def midpoint(parameters):
    """VMID at the crossing, less the boost's kick, which its 5 pF holds for the hop."""
    return parameters.v_mid - parameters.q_kick / parameters.c_vmid


# ----------------------------------------------------------------------------
# mirror-delay timer
# ----------------------------------------------------------------------------

def interpolate(x, xs, ys):
    """Piecewise linear in a measured table, held at its ends."""
    order = np.argsort(xs)
    return float(np.interp(x, np.array(xs)[order], np.array(ys)[order]))


def comparator_delay(parameters, slope):
    return interpolate(slope, parameters.t_dm_slope, parameters.t_dm)


def timer_delay(parameters, window):
    return interpolate(window, parameters.t_dt_window, parameters.t_dt)


def c1_window(t_mid, t_rep):
    """C1 charges from REP to MID."""
    return max(t_mid - t_rep, 0.0)


def trip_time(parameters, t_mid, t_rep):
    """C2 charges from MID and trips when it reaches C1, t_dt later. With MID
    ahead of REP, C1 stays at zero and the trip follows MID alone."""
    if t_mid is None:
        return t_rep + parameters.t_max_on
    window = c1_window(t_mid, t_rep)
    return t_mid + parameters.timer_ratio * window + timer_delay(parameters, window)


def ideal_replica(parameters, c_total):
    """The replica delay that puts a constant-current discharge on 2 V_M - V_H,
    for a timer whose t_dt does not depend on the window."""
    slope = dropper_current(parameters, midpoint(parameters)) / c_total
    return (parameters.tau_on + parameters.tau_off + 2 * comparator_delay(parameters, slope)
            + parameters.t_dt[0])


# ----------------------------------------------------------------------------
# charge after the release
# ----------------------------------------------------------------------------

def restored_charge(parameters, v_release):
    """Cc followed VDDINT down while its top plate floated, and gives that charge back."""
    return parameters.c_miller * (parameters.v_high - v_release)


# ----------------------------------------------------------------------------
# the down-hop, times from FIRE
# ----------------------------------------------------------------------------

def down_hop(parameters, c_load):
    """Release level (dropper current down to 5%) and the level 50 ns after FIRE."""
    c_total = c_load + parameters.c_extra
    v_trip_level = midpoint(parameters) - parameters.mid_offset

    # hold before the dropper conducts
    t_on = parameters.tau_on
    _, v_on = discharge(parameters, c_total, parameters.v_high, 0.0, t_on, False)

    # dropper on, to the midpoint crossing; MID already high trips at once
    t_limit = parameters.t_rep + parameters.t_max_on + parameters.tau_off
    t_cross, v_cross = discharge(parameters, c_total, v_on, t_on, t_limit, True, v_trip_level)
    crossed = t_cross < t_limit
    if v_on <= v_trip_level:
        slope = math.nan
        t_dm = math.nan
        t_mid = 0.0
    elif crossed:
        slope = net_current(parameters, v_cross, True) / c_total
        t_dm = comparator_delay(parameters, slope)
        t_mid = t_cross + t_dm
    else:
        slope = math.nan
        t_dm = math.nan
        t_mid = None

    # timer law and release
    t_trip = trip_time(parameters, t_mid, parameters.t_rep)
    t_off = t_trip + parameters.tau_off
    if crossed:
        _, v_release = discharge(parameters, c_total, v_cross, t_cross, t_off, True)
    else:
        v_release = v_cross

    # The charge-equivalent tau_OFF reaches the dropper's 5% point, so the
    # level at t_off is the landing level as the down-hop bench reads it.
    v_land = v_release

    # level 50 ns after FIRE: held current against the load and Cc's charge
    # until the loop closes, then the creep measured after that
    _, v_close = discharge(parameters, c_total, v_land, t_off, parameters.t_close, False)
    v_close += restored_charge(parameters, v_release) / c_total
    v_50 = v_close + parameters.creep_close

    return {
        "c_total": c_total,
        "t_cross": t_cross,
        "slope_v_per_ns": slope * 1e-9,
        "t_dm": t_dm,
        "t_mid": t_mid if crossed else math.nan,
        "window": c1_window(t_mid, parameters.t_rep) if crossed else math.nan,
        "t_trip": t_trip,
        "t_off": t_off,
        "v_land": v_land,
        "v_50": v_50,
    }


def sweep(parameters, c_loads):
    return [down_hop(parameters, c_load) for c_load in c_loads]


# ----------------------------------------------------------------------------
# command line: parameter file in, figures out
# ----------------------------------------------------------------------------

def parse_farads(text):
    units = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6}
    text = text.strip().lower()
    if len(text) > 2 and text.endswith("f") and text[-2] in units:
        text = text[:-1]
    if text and text[-1] in units:
        return float(text[:-1]) * units[text[-1]]
    return float(text)


def main(argv=None):
    parser = argparse.ArgumentParser(description="Landing level of the Autodrop down-hop")
    parser.add_argument("parameters", help="parameter file (JSON)")
    parser.add_argument("--cload", action="append", default=None,
                        help="load capacitance, for example 15p (repeatable)")
    args = parser.parse_args(argv)

    try:
        parameters = load_parameters(args.parameters)
    except ParameterError as error:
        print(f"autodrop_model: {error}", file=sys.stderr)
        return 2

    c_loads = [parse_farads(text) for text in (args.cload or ["10p", "15p", "20p", "30p", "40p"])]
    for c_load, hop in zip(c_loads, sweep(parameters, c_loads)):
        label = f"{c_load * 1e12:g}p"
        print(f"landing_v_{label} = {hop['v_land']:.5f}")
        print(f"v50_v_{label} = {hop['v_50']:.5f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
