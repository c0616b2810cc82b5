# ----------------------------------------------------------------------------
# bench.py  Model against transistors at one corner and load
# ----------------------------------------------------------------------------

import math
import os
import re
import resource
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
from autodrop_model import Parameters, down_hop, parse_farads, save_parameters  # noqa: E402


class BenchError(Exception):
    pass


# ----------------------------------------------------------------------------
# lines added to the decks
# ----------------------------------------------------------------------------

# Lines run after a deck's own. They measure the dropper edges by
# charge rather than at half current, because the turn-off has a long tail.
DRIVER_EDGES = """
let i_5pct = 0.05*i_drop_1v1
meas tran t_fade_lo when id_lo=$&i_5pct fall=1
meas tran q_off_lo integ id_lo from=$&t_trip to=$&t_fade_lo
meas tran q_on_hi integ id_hi from=$&t_fire to=13.5n
let tau_off_q_ns = q_off_lo/i_drop_1v1*1e9
let tau_on_q_ns = (13.5e-9 - t_fire - q_on_hi/i_drop_1v4)*1e9
echo "tau_off_q_ns = $&tau_off_q_ns"
echo "tau_on_q_ns = $&tau_on_q_ns"
"""

REGULATOR_LEVELS = """
let v_high_v = v(vout)
let v_mid_v = v(vmid)
let i_pass_ua = @m.xpass.xmm.msky130_fd_pr__pfet_01v8[id]*1e6
echo "v_high_v = $&v_high_v"
echo "v_mid_v = $&v_mid_v"
echo "i_pass_ua = $&i_pass_ua"
"""

# The model does not cover the regulator's settling once the loop closes, so
# the down-hop's own creep from FIRE's fall to 50 ns stands in for it.
DOWNHOP_CLOSE = """
meas tran t_fall when v(fire)=v(half) fall=1
meas tran v_close find v(vddint) at=$&t_fall
let t_close_ns = (t_fall - t_req)*1e9
let creep_close_mv = (v50 - v_close)*1e3
let v50_v = v50
echo "t_close_ns = $&t_close_ns"
echo "creep_close_mv = $&creep_close_mv"
echo "v50_v = $&v50_v"
"""


# ----------------------------------------------------------------------------
# design values
# ----------------------------------------------------------------------------

# the drawn timer's maximum on-time (timer_block in the timer's own
# configuration, tt), which only a hop that never reaches the midpoint uses
T_MAX_ON = 15.3e-9

# VMID's decoupling in the ladder, and Cc in the pass cell
C_VMID = 5e-12
C_MILLER = 0.8e-12

# drains and wiring on VDDINT: the core's 100 fF wire load, the dropper's
# drains and the pass device's drains and gate overlap (estimate, 0.42 pF)
C_EXTRA = 0.42e-12


# ----------------------------------------------------------------------------
# decks and the figures that the model takes from each, after their own lines
# ----------------------------------------------------------------------------

# C1 windows of the timer deck, ns; the two longest set the C2/C1 ratio
TIMER_WINDOWS = {"trip_w0p1_ps": 0.1, "trip_w0p2_ps": 0.2, "trip_w0p25_ps": 0.25,
                 "trip_w0p3_ps": 0.3, "trip_w0p4_ps": 0.4, "trip_w0p5_ps": 0.5,
                 "trip_w1_ps": 1.0, "trip_w2_ps": 2.0}

DECKS = {
    "driver":     ("benches/blocks/ad_driver.sp", DRIVER_EDGES,
                   ["i_drop_1v1_ma", "i_drop_1v4_ma", "tau_on_q_ns", "tau_off_q_ns"]),
    "replica":    ("benches/blocks/ad_replica_delay.sp", "", ["t_rep_ns"]),
    "comparator": ("benches/blocks/ad_cmp_mid.sp", "",
                   ["t_dm_40_ns", "t_dm_70_ns", "t_dm_100_ns", "kick_charge_fc"]),
    "timer":      ("model/timer_windows.sp", "", list(TIMER_WINDOWS)),
    "regulator":  ("benches/blocks/ad_ota.sp", REGULATOR_LEVELS,
                   ["v_high_v", "v_mid_v", "i_pass_ua"]),
    "hold":       ("benches/blocks/ad_pass.sp", "", ["held_err_ua_10u"]),
    "downhop":    ("benches/downhop.sp", DOWNHOP_CLOSE,
                   ["landing_v", "c1_window_ns", "v50_v", "t_close_ns", "creep_close_mv"]),
}

# start-up lines that signoff gives its own runs
SPICEINIT = ["set num_threads=1", "set ng_nomodcheck", "set norefvalue", "set numdgt=10",
             "set ngbehavior=hsa"]

NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
FIGURE = re.compile(rf"^\s*([a-z_][a-z0-9_]*)\s*=\s*({NUMBER})\s*$", re.I)
ERROR = re.compile(r"^\s*(error\b|fatal\b)|\bmeas(ure)?\b.*\bfailed!|simulation\(s\) aborted|timestep too small|"
                   r"no such command|unable to open|undefined parameter|"
                   r"too (few|many) parameters for subcircuit", re.I)


# ----------------------------------------------------------------------------
# ngspice logs
# ----------------------------------------------------------------------------

def parse_figures(text, wanted):
    """Figures printed as 'name = number'; the last of each name counts."""
    figures = {}
    for line in text.splitlines():
        match = FIGURE.match(line)
        if match:
            figures[match[1].lower()] = float(match[2])
    errors = [line.strip() for line in text.splitlines() if ERROR.search(line)]
    if errors:
        raise BenchError(f"ngspice reported: {errors[0]}")
    missing = [name for name in wanted if name not in figures or not math.isfinite(figures[name])]
    if missing:
        raise BenchError(f"no figure {', '.join(missing)} in the log")
    return {name: figures[name] for name in wanted}


def compose(deck_path, extra, header, netlist, params):
    """A deck with signoff's header and cells after its title line, and the
    extra lines in a control block of their own, which runs last."""
    lines = Path(deck_path).read_text().splitlines()
    title, body = lines[0], lines[1:]
    if extra:
        end = max(index for index, line in enumerate(body) if line.strip().lower() == ".end")
        body = body[:end] + [".control"] + extra.strip("\n").splitlines() + [".endc"] + body[end:]
    head = [title, f'.include "{header}"', f'.include "{netlist}"']
    head += [f".param {name}={value}" for name, value in params.items()]
    return "\n".join(head + body) + "\n"


def simulate(name, root, folder, header, netlist, params):
    deck_path, extra, wanted = DECKS[name]
    deck = folder / f"{name}.sp"
    log = folder / f"{name}.log"
    deck.write_text(compose(root / deck_path, extra, header, netlist, params))
    environment = dict(os.environ, ROOT=str(root), SPICE_USERINIT_DIR=str(folder))
    with open(log, "w") as handle:
        done = subprocess.run(["ngspice", "-b", str(deck)], cwd=folder, env=environment,
                              stdout=handle, stderr=subprocess.STDOUT)
    text = log.read_text(errors="replace")
    if done.returncode != 0:
        raise BenchError(f"{name}: ngspice exit code {done.returncode}, see {log}")
    try:
        return parse_figures(text, wanted)
    except BenchError as error:
        raise BenchError(f"{name}: {error}, see {log}") from None


# ----------------------------------------------------------------------------
# parameters from the block figures
# ----------------------------------------------------------------------------

def timer_law(figures):
    """TRIP - MID = r W + t_dt(W): r from the two longest windows, and t_dt
    at every window, because it is far from constant below 0.5 ns."""
    (name_a, window_a), (name_b, window_b) = list(TIMER_WINDOWS.items())[-2:]
    delay_a = window_a + figures[name_a] * 1e-3
    delay_b = window_b + figures[name_b] * 1e-3
    ratio = (delay_b - delay_a) / (window_b - window_a)
    windows = list(TIMER_WINDOWS.values())
    t_dt = [window + figures[name] * 1e-3 - ratio * window for name, window in TIMER_WINDOWS.items()]
    return ratio, windows, t_dt


def parameters_from(blocks):
    driver, replica = blocks["driver"], blocks["replica"]
    comparator, timer, regulator = blocks["comparator"], blocks["timer"], blocks["regulator"]
    hold, downhop = blocks["hold"], blocks["downhop"]
    ratio, windows, t_dt = timer_law(timer)
    v_high = regulator["v_high_v"]
    r_load = v_high / (regulator["i_pass_ua"] * 1e-6)
    return Parameters(
        v_high=v_high,
        v_mid=regulator["v_mid_v"],
        q_kick=comparator["kick_charge_fc"] * 1e-15,
        c_vmid=C_VMID,
        mid_offset=0.0,
        dropper_v=[1.1, 1.4],
        dropper_i=[driver["i_drop_1v1_ma"] * 1e-3, driver["i_drop_1v4_ma"] * 1e-3],
        # Cc's top plate follows G through the hop, so Cc is discharged with
        # VDDINT and returns no charge after the release
        c_extra=C_EXTRA + C_MILLER,
        r_load=r_load,
        i_held=1.1 / r_load + hold["held_err_ua_10u"] * 1e-6,
        tau_on=driver["tau_on_q_ns"] * 1e-9,
        tau_off=driver["tau_off_q_ns"] * 1e-9,
        t_rep=replica["t_rep_ns"] * 1e-9,
        t_dm_slope=[40e6, 70e6, 100e6],
        t_dm=[comparator[f"t_dm_{rate}_ns"] * 1e-9 for rate in (40, 70, 100)],
        timer_ratio=ratio,
        t_dt_window=[window * 1e-9 for window in windows],
        t_dt=[delay * 1e-9 for delay in t_dt],
        t_max_on=T_MAX_ON,
        c_miller=0.0,
        t_close=downhop["t_close_ns"] * 1e-9,
        creep_close=downhop["creep_close_mv"] * 1e-3,
    )


def shown(parameters):
    """Parameters under names that carry their units."""
    p = parameters
    rows = [("v_high_v", p.v_high), ("v_mid_v", p.v_mid), ("q_kick_fc", p.q_kick * 1e15),
            ("i_drop_1v1_ma", p.dropper_i[0] * 1e3), ("i_drop_1v4_ma", p.dropper_i[1] * 1e3),
            ("r_load_kohm", p.r_load * 1e-3), ("i_held_ua", p.i_held * 1e6),
            ("tau_on_ns", p.tau_on * 1e9), ("tau_off_ns", p.tau_off * 1e9),
            ("t_rep_ns", p.t_rep * 1e9)]
    rows += [(f"t_dm_{rate * 1e-6:.0f}_ns", delay * 1e9) for rate, delay in zip(p.t_dm_slope, p.t_dm)]
    rows += [("timer_ratio", p.timer_ratio)]
    rows += [(f"t_dt_w{window * 1e9:g}_ns".replace(".", "p"), delay * 1e9)
             for window, delay in zip(p.t_dt_window, p.t_dt)]
    rows += [("t_close_ns", p.t_close * 1e9), ("creep_close_mv", p.creep_close * 1e3)]
    return rows


# ----------------------------------------------------------------------------
# run
# ----------------------------------------------------------------------------

def main():
    try:
        root = Path.cwd()
        folder = Path(os.environ["SIGNOFF_DIR"])
        header = os.environ["SIGNOFF_HEADER"]
        netlist = os.environ["SIGNOFF_NETLIST"]
        c_load_text = os.environ.get("SIGNOFF_CLOAD") or "30p"
    except KeyError as error:
        print(f"bench.py: {error.args[0]} is not set; run it through signoff sim", file=sys.stderr)
        return 2
    c_load = parse_farads(c_load_text)
    (folder / ".spiceinit").write_text("\n".join(SPICEINIT) + "\n")

    order = ["downhop", "hold", "timer", "comparator", "driver", "replica", "regulator"]
    # the landing rows' load
    params = {"downhop": {"iload": "10u"}}
    try:
        with ThreadPoolExecutor(max_workers=2) as pool:
            jobs = {name: pool.submit(simulate, name, root, folder, header, netlist,
                                      params.get(name, {})) for name in order}
            results = {name: job.result() for name, job in jobs.items()}
    except BenchError as error:
        print(f"bench.py: {error}", file=sys.stderr)
        return 1

    parameters = parameters_from(results)
    save_parameters(parameters, folder / "parameters.json")
    hop = down_hop(parameters, c_load)
    transistor = results["downhop"]["landing_v"]

    cpu = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"landing_diff_mv = {(hop['v_land'] - transistor) * 1e3:.3f}")
    print(f"model_landing_v = {hop['v_land']:.5f}")
    print(f"transistor_landing_v = {transistor:.5f}")
    print(f"model_c1_window_ns = {hop['window'] * 1e9:.4f}")
    print(f"transistor_c1_window_ns = {results['downhop']['c1_window_ns']:.4f}")
    print(f"model_v50_v = {hop['v_50']:.5f}")
    print(f"transistor_v50_v = {results['downhop']['v50_v']:.5f}")
    for name, value in shown(parameters):
        print(f"{name} = {value:.6g}")
    print(f"cpu_s = {cpu.ru_utime + cpu.ru_stime:.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
