# Autodrop

Autodrop is a linear-regulator macro on SKY130 for the DSP domain of a wearable SoC. It holds
its output VDDINT at 1.4 V or 1.1 V and hops down in a few nanoseconds. A regulator can
source current but cannot sink it, so a stopped logic domain would fall to the lower level
only as fast as its leakage drains it. Autodrop adds a quick dropper, an NMOS that discharges
the output, and a self-aligned mirror-delay timer that lets the dropper go without a second
reference. The timer measures the time the output takes to fall from the request to the
midpoint (1.25 V), repeats that interval, and subtracts a replica of the driver and comparator
delays, so a constant-current discharge lands on 1.1 V. The method is that of *V_DD-Hopping
Accelerator for On-Chip Power Supplies Achieving Nano-Second Order Transient Time* (Onizuka
and Sakurai), sections II, IV and V.

## 1. Block diagram

The leaf cells are xschem schematics in `xschem/`, the level above is `spice/autodrop.spice`
and the sequencer is `rtl/ad_seq.sv`.

```
 VREF 1.40 V -> ad_ladder ---- VSET (1.40 or 1.10 V by SEL_LO) ----+
                          ---- VMID (1.25 V, 5 pF) ----------+      |
 IBIAS 10 uA -> ad_bias -- IBN, IBP to every block           |      v
                                                              |   ad_ota --DRV/G--> ad_pass --> VDDINT
                                       VDDINT --> ad_cmp_mid <+      ^  hold and restore         |
                                                    | MID             |  followers, HOP           |
 FIRE --> ad_replica -- REP --> ad_timer <----------+                 |                           |
                                   | TRIP ------------------> phases of ad_ota and ad_pass        |
 FIRE, TRIP --> ad_driver -- G_DROP, VGD --> ad_dropper (NMOS, 1.3 mA, reference stack) ---------+
 ad_seq (SystemVerilog, 100 MHz): REQ, REQ_LO, TRIP -> SEL_LO, FIRE, READY, REJECT, ERR
```

Between hops the amplifier, the pass device and the Miller capacitor Cc (0.65 pF, with a
44 kOhm nulling resistor) form an ordinary regulator. FIRE starts the hold phase: the top
plate of Cc floats, a hold follower keeps the pass gate on a sample taken at FIRE, and the
gate of 20 of the pass device's 42 fingers is held one Vsg above the pass gate, so the held
current roughly matches what the load draws at 1.1 V. The dropper sinks a nearly constant
current, set by a stack of its own units that carries the VGD rail current, until the timer
trips. In the restore phase that follows, a follower drives the top plate of Cc back to the
gate. The loop closes a load-dependent delay after TRIP (about 4 ns at 5 mA) or when the
sequencer lowers FIRE, whichever comes first.

### 1.1 Leaf cells

The leaf cells and their ports are listed below, in port order, with figures of their block
testbenches (schematic, tt, `signoff run signoff/autodrop.toml`).

| Leaf | Ports | Contents and figures |
|---|---|---|
| ad_bias | VDD VSS IBIAS IBN IBP | NMOS mirror 16/4 to 8/4 um on IBIAS and two 5 uA branches that make the IBN and IBP lines |
| ad_ladder | VDD VSS VREF SEL_LO VSET VMID | two strings of 28 res_high_po units, a transmission-gate mux on VSET, 5 pF on VMID |
| ad_ota | VDD VSS INP INN G DRV FIRE TRIP IBN IADAPT HOP HOUT HFB ROUT RFB | NMOS pair with 1:10 mirrors, the phase switches, the 0.5 pF sample of G, complementary hold and restore followers whose outputs and inverting inputs are ports, and the join delay that makes HOP; 42 uA idle |
| ad_pass | VDD VSS G DRV VOUT IADAPT HOP TRIP | pfet_01v8_lvt pass device of 42 fingers of 4 um, 20 of them on a gate held one Vsg above G during the hop, Cc 0.65 pF with Rz 44 kOhm, the 31 kOhm minimum load, a 1:84 adaptive-bias copy and a drain sensor (2/1 um low-threshold PMOS on VOUT, on in the hop) that lowers the held G by 4.6 mV at 1.95 V |
| ad_cmp_mid | VDD VSS INP INN OUT IBN FIRE | NMOS pair 40/0.3 um, low-threshold loads 8/0.6 um, 175 uA more tail while FIRE is high; offset sigma 2.87 mV, t_dm 0.49 to 0.52 ns, 21.5 uA idle |
| ad_timer | VDD VSS FIRE REP MID TRIP IBN IBP | PMOS sources 22/1 and 23.8/1 um into C1 and C2 (four 50 fF units each), a PMOS-input comparator with a 12/0.3 um pair, a two-gate trip path, a maximum on-time ramp (12.2 ns on the schematic, 15.3 ns drawn); trip spread sigma 116 ps on the schematic, 82 ps drawn |
| ad_driver | VDD VSS VGD FIRE TRIP G IBN | NAND and inverter chain (12/5 um) with a low-threshold transmission gate (24 um NMOS) from the VGD rail, a TRIP pull-down, and the rail's 3.6 uA source with 18 pF; tau_ON 0.29 ns drawn at ss_cold |
| ad_dropper | D G S R | nfet_01v8, 256 fingers of 0.42 um by 0.35 um, and the reference stack on R (16 in series of 16 units); 1.30 mA at 1.1 V |
| ad_replica | VDD VSS FIRE REP IBN | a copy of the driver on its own rail and stack into a 256-unit dummy gate, a starved discharge into an nfet gate of 0.8/0.8 um and a trim gate of 2.15/2.15 um, MOS rather than MIM so that t_rep follows the transistors |

Two ports differ from the first plan. The amplifier and the pass device share no SENSE line,
because the hold holds the pass gate on its sample rather than a sensed current, and the
midpoint comparator takes FIRE for its hop-only tail current.

### 1.2 Drawn core

`layout/draw.tcl` (Magic) draws ad_dropper, ad_driver, ad_replica and ad_timer, and each
signs off in a configuration of its own (`signoff/ad_*.toml`, zero DRC errors, LVS match, one
row on the block). The dropper's 256 fingers and its 256 reference units are one array of
identical fingers with taps in every row and a guard ring. The driver, the replica's delay
row and the timer each stand in one row of devices over a channel of metal2 tracks. The
replica places the drawn driver and dropper array whole, so its copies carry the same
wiring. The timer's C1 and C2 units form one common-centroid row with dummies at its ends.
`make extract` writes Magic netlists of the drawn cells with parallel fingers merged, and
every whole-circuit testbench simulates the four drawn blocks from them (capacitance only).
The timer's channel tracks are packed, so that each net takes the highest track free over
its own span, and its comparator and steering gates are sized for the drawn wiring.
Pictures are in `doc/layout_*.png` (`make layout-png`).

## 2. Results

The table below gives every row of the specification's sign-off check, with its figure at
the typical corner (tt, 1.8 V, 27 C), its worst figure over the four corners and the
mismatch samples, and its margin. Every figure comes from `signoff run
signoff/autodrop.toml` with the dropper, driver, replica and timer extracted (capacitance
only) and the other blocks on their schematics; model_agreement compares the model with
the same netlists (section 2.1), and the flow rows come from the routed sequencer. Rows that
miss stand in `signoff/pending` with their reasons, and `doc/failures.md` keeps what was
tried. The datasheet, `doc/datasheet.md`, gives the same figures with their least, typical
and greatest values and the curves.

| Row | Limit | tt figure | Worst figure | Testbench | Status |
|---|---|---|---|---|---|
| downhop | 10 ns or less | 3.81 ns (15 pF), 7.12 ns (30 pF) | 7.26 ns (ss_hot, 30 pF) | downhop | met, 2.7 ns margin |
| landing_50ns | 33 mV or less, 10 mismatch samples | 13.0 mV (15 pF), 0.6 mV (30 pF) | 32.9 mV (ss_hot, 15 pF, sample 8) | downhop | met, 0.1 mV margin |
| undershoot | 1.067 V or more, 10 mismatch samples | 1.088 V (15 pF), 1.086 V (30 pF) | 1.0665 V (ss_cold, 15 pF, sample 4); 1 of 80 below | downhop | missed by 0.5 mV |
| uphop | 300 ns or less | 229 ns (10 uA), 193 ns (5 mA) | 368 ns (ss_hot, 5 mA) | uphop | missed at ss_hot, 5 mA |
| phase_margin | 45 deg or more | 49.4 deg | 45.2 deg (ff_cold, 30 pF, 10 uA, 1.1 V) | loop | met, 0.2 deg margin |
| headroom | 1.37 V or more | (row at ss only) | 1.3799 V (ss_hot) | dropout | met, 9.9 mV margin |
| quiescent | 160 uA or less | 152.3 uA | (row at tt only) | iq | met, 7.7 uA margin |
| model_agreement | 10 mV or less | -0.9 mV (15 pF), -1.0 mV (30 pF) | (row at tt only) | model | met, 9.0 mV margin |
| function_typical | 0 errors | 0 | | func | met |
| function | 0 errors | 0 | 1 (ss_hot, the 5 mA up-hop) | func | missed at ss_hot |
| hold_stability | 45 deg or more | 72.8 deg | 72.7 deg (ff_cold) | hold_loops | met, 27.7 deg margin |
| startup | 1.372 to 1.428 V | 1.404 V | 1.399 V (lowest), 1.405 V (highest) | startup | met, 23 mV margin |
| logic_bench | 0 failures | 0 | | logic (Icarus) | met |
| logic_reset | 0 unknown outputs | 0 | | logic (Icarus) | met |
| setup_slack | 0 ns or more | 5.545 ns (slow corner is the worse) | | flow | met |
| hold_slack | 0 ns or more | 0.089 ns (fast corner is the worse) | | flow | met, 89 ps margin |
| route_violations | 0 | 0 | | flow | met |
| downhop_fast (stretch) | 5 ns or less | 3.81 ns (15 pF), 7.12 ns (30 pF) | | downhop | missed at 30 pF |
| landing_tight (stretch) | 15 mV or less | 12.3 mV (15 pF), 13.7 mV (30 pF) | | downhop | met, 1.3 mV margin |

The project keeps rows of its own, from a second review of the plan and from the review of
the first cut. They are listed below in the same way.

| Row | Limit | tt figure | Worst figure | Testbench | Status |
|---|---|---|---|---|---|
| heavy_landing | 33 mV or less at 5 mA | 29.6 mV | 88.8 mV (ss_hot) | func | missed at ss_hot |
| heavy_undershoot | 1.067 V or more at 5 mA | 1.079 V | 1.030 V (ff_cold) | func | missed at ff_cold and ss_cold |
| phase_margin_midload | 45 deg or more at 200 uA and 1 mA | 74.4 deg | 45.9 deg (ss_cold, 1 mA, 30 pF) | loop | met, 0.9 deg margin |
| reset_in_hold | 28 mV or less | 1.9 mV | 4.8 mV (ff_cold) | reset_hold | met, 23 mV margin |
| midpoint_offset | sigma 3 mV or less, 20 samples | 2.87 mV | 3.22 mV (ss_cold) | cmp_block | missed at ss_cold |
| midpoint_delay | 0.40 ns or less | 0.52 ns | 0.53 ns (ss_hot) | cmp_block | missed |
| timer_spread | sigma 60 ps or less, 20 samples | 82 ps | 101 ps (ss_cold) | timer_ratio, drawn timer | missed |
| dropper_spread | sigma/mean 3% or less, 20 samples | 3.70% | 3.94% (ss_cold) | dropper_block | missed |
| held_current_heavy | within 2% at 5 mA | -7.5% | -20.4% (ff_cold) | hold_sweep | missed |
| held_current_light | within 2 uA at 10 uA | -1.13 uA | -1.18 uA (ff_cold) | hold_sweep | met, 0.8 uA margin |

The drawn blocks have configurations of their own, each with one row on the block alone,
simulated on the extracted block.

| Configuration | Row | Limit | Figure, drawn | Verdict |
|---|---|---|---|---|
| ad_dropper | sink_current, 1.1 V, 3.6 uA reference | 1.2 to 1.5 mA | 1.31 to 1.33 mA over the corners | SIGNOFF PASS |
| ad_driver | gate_rise (tau_ON) | 0.3 ns or less | 0.287 ns at ss_cold, 13 ps margin | SIGNOFF PASS |
| ad_replica | rep_delay, FIRE to REP | 1.2 to 2.7 ns | 1.46 (ff_cold) to 2.15 ns (ss_hot) | SIGNOFF PASS |
| ad_timer | timer_hold_without_mid | 0.2 V or less | 1.8 to 6.3 mV | SIGNOFF PASS |

At the crossings of process, temperature, supply and passives (`make crossings`, outside
CI) every block keeps its function and the down-hop lands within 1.080 to 1.100 V, except at
ff and 85 C, where the regulator loses its light-load level (`crossing_ff_hot` in
`signoff/pending`). One whole-circuit down-hop at tt, 15 pF, takes 19 s of CPU on the
schematic and 26 s with the four drawn blocks extracted and merged (`signoff sim ...
downhop`, with and without `--schematic`). In `.ci/run` on a clean clone with an empty HOME
(8 cores) the specification check of `signoff/autodrop.toml` took 646 s, its planted faults
42 s, and the whole CI run 960 s.

### 2.1 Landing model

`model/autodrop_model.py` (numpy, scipy) predicts the level at which the down-hop lands.
Time counts from FIRE. The dropper conducts from tau_ON, and VDDINT follows its own
discharge with the dropper's I-V, the resistive load and the held pass current until the
midpoint comparator sees it cross VMID, which the comparator's boost has lowered by its kick
charge on the ladder's 5 pF. MID follows t_dm later, at the t_dm of the slope at the
crossing. C1 charges from REP to MID and C2 from MID for the timer ratio r times that
window, and TRIP follows after a delay t_dt that depends on the window. With MID ahead of
REP, C1 stays at zero and TRIP follows MID by t_dt. The dropper current is down to 5%
tau_OFF after TRIP, and the level at that instant is the landing level, as the `downhop`
testbench reads it.

```
C dV/dt = -I_D(V) - V/R_L + I_held          tau_ON <= t < t_TRIP + tau_OFF
V(t_x)  = V_M - Q_kick/C_VMID - V_os        midpoint crossing
t_MID   = t_x + t_dm(dV/dt at t_x)
W       = max(t_MID - t_REP, 0)             C1 window
t_TRIP  = t_MID + r W + t_dt(W)
V_land  = V(t_TRIP + tau_OFF)
V_50    = V(t_close) + C_c (V_H - V_land)/C + creep after t_close
```

With t_REP = tau_ON + tau_OFF + 2 t_dm + t_dt, r = 1 and a constant t_dt, a constant
current lands on 2 V_M - V_H = 1.100 V, a resistive discharge from 1.4 V lands on
V_M^2/V_H = 1.116 V, and an offset V_os of the midpoint comparator moves the landing by
-2 V_os (`tests/test_model.py`). The bench sets V_os to zero, because t_dm is measured from
the crossing itself and so holds the comparator's own systematic offset. The level 50 ns
after the request adds the held current against the load and the charge of Cc, whose top
plate floated during the hop, until the loop closes at FIRE's fall. The regulator's
settling after that is not modelled, and its creep is taken from the `downhop` testbench of
the same run.

The command bench `model` (`model/bench.py`) runs the block testbenches below at signoff's
corner, writes `parameters.json` into its run folder, runs the whole-circuit `downhop` at
the same corner and C_L, and prints `landing_diff_mv`, the model's landing less the
transistors'. The parameters and their sources are listed below, with their values at tt.

| Parameter | Testbench (deck) | tt |
|---|---|---|
| V_H, V_M before the request, R_L | `ota_block` (`ad_ota.sp`), with VDDINT, VMID and the pass current printed | 1.4045 V, 1.2493 V, 24.2 kOhm |
| Q_kick | `cmp_block` (`ad_cmp_mid.sp`) | 16.4 fC |
| I_D at 1.1 and 1.4 V, after the VGD sag | `driver_block` (`ad_driver.sp`) | 1.320, 1.389 mA |
| tau_ON, tau_OFF, charge-equivalent | `driver_block`, with the charge after FIRE and after TRIP integrated | 0.232, 0.191 ns |
| t_REP | `replica_delay` (`ad_replica_delay.sp`) | 1.783 ns |
| t_dm at 40, 70, 100 mV/ns | `cmp_block` | 0.523, 0.507, 0.493 ns |
| r, t_dt(W) | `model/timer_windows.sp`, the timer alone at eight windows from 0.1 to 2 ns, r from the 1 and 2 ns windows | 1.040; t_dt 0.32 to 0.49 ns |
| I_held | `hold_sweep` (`ad_pass.sp`), the load's need at 1.1 V plus the held error at 10 uA | 44.2 uA |
| t_close, creep after it | `downhop`, not modelled | 30.0 ns, 15.1 mV (15 pF) |
| C_VMID, C_c, drains on VDDINT, maximum on-time | design values (the last from the drawn timer's `timer_block`) | 5 pF, 0.65 pF, 0.3 pF, 15.3 ns |

The agreement at typical is given below (`make landing`, which runs `signoff sim
signoff/autodrop.toml model --corner CORNER --at cload=10p,15p,30p -j 1`, with the dropper,
driver, replica and timer extracted, no mismatch). One run at tt, 15 pF takes 60 s of CPU, about
26 s of it in the down-hop (both timed on `signoff sim`). The row `model_agreement` gave the same figures
at 15 and 30 pF in `signoff run`.

| C_L | Model | Transistors | Difference | C1 window, model and transistors |
|---|---|---|---|---|
| 10 pF | 1.0800 V | 1.0871 V | -7.1 mV | 0.121, 0.159 ns |
| 15 pF | 1.0868 V | 1.0877 V | -0.9 mV | 0.700, 0.774 ns |
| 30 pF | 1.0853 V | 1.0863 V | -1.0 mV | 2.442, 2.524 ns |

The other corners are listed below (`make landing`, plotted in `doc/landing_vs_cl.png`).

| Corner | 10 pF | 15 pF | 30 pF |
|---|---|---|---|
| ss_hot | +6.1 mV | -0.7 mV | -4.1 mV |
| ss_cold | +5.2 mV | +13.3 mV | +1.0 mV |
| ff_cold | -3.0 mV | -1.0 mV | -0.4 mV |

The model's C1 window is 0.04 to 0.16 ns shorter than the transistors', because the block
testbenches load FIRE, MID and TRIP otherwise than the core does. In a copy of the
`downhop` deck with more measurements (tt, 15 pF, before the drawn timer was placed in the
macro) the crossing came 74 ps later than in the model, because the dropper carried 1.25 mA
at TRIP against 1.32 mA in `driver_block`, the replica delay was 1.733 ns against 1.802 ns,
and t_dm 0.458 ns against 0.498 ns. At ss_cold, 15 pF, the model's window is 0.40 ns against the
transistors' 0.52 ns, near a dip of t_dt (0.52 ns at a 0.4 ns window, 0.61 ns at 0.5 ns), and
its landing is 13.3 mV high. With the schematic
timer t_dt collapsed to 0.1 ns or less below windows of 0.25 to 0.5 ns (Design failures,
section 49); the drawn timer's wider comparator keeps t_dt between 0.19 and 0.74 ns at every
window and corner. At 10 pF the transistors' window closes at ss (MID comes before REP),
and they land at 1.054 V (ss_cold) and 1.058 V (ss_hot). The model's level 50 ns after the
request lies 1.4 mV (15 pF) and 0.3 mV (30 pF) above the transistors' at tt. The model takes
the drawn timer's maximum on-time, 15.3 ns at tt, at every corner. It matters only when MID
never comes.

## 3. Running it

Two commands serve a fresh machine, from the project's root:

```
make hop     # one down-hop and one up-hop at typical, plot in doc/hop_tt.png
make test    # what CI runs: measurement tests, signoff run on every configuration, signoff/pending
```

`make all` netlists the schematics into `build/netlists/`, compiles the sequencer for
ngspice's d_cosim into `build/rtl/` and draws the core into `build/layout/`. The figures of the
whole-circuit testbenches are computed by the measurement files in `benches/measure/`, which
the pytest cases in `tests/` feed with known-answer waveforms from `tests/cases/`. Block
testbenches run one at a time with `make bench BENCH=timer_block CORNER=tt`; the plain decks
of the bias cell, ladder and sequencer with `make block BENCH=ad_ladder CORNER=tt`.
`make extract` writes the merged netlists of the drawn cells into `build/merged/`,
`make landing` runs the model bench at every corner and plots `doc/landing_vs_cl.png`, and
`make crossings` runs the block testbenches and the down-hop at the crossings of the
operating ranges (`benches/crossings/crossings.toml`, outside CI).

## 4. Tools

The project needs the tools below. `.ci/run` checks them and installs the Python packages.

| Tool | Use |
|---|---|
| `signoff` | the project's sign-off: judges every row, corner and mismatch sample |
| ngspice 45 with d_cosim | every testbench |
| xschem | netlists of the leaf cells |
| Magic | the drawn core (`layout/draw.tcl`); signoff also runs it, KLayout and netgen for DRC, LVS and extraction |
| Icarus Verilog | the sequencer in ngspice and its self-checking testbench |
| Python 3 with pytest, numpy, scipy, matplotlib | measurement tests, the landing model and plots |
| SKY130 (sky130A) under `$PDK_ROOT` | devices, kit buffers and corners |

`signoff run` ends with one verdict line on each configuration in `signoff/`. Only SIGNOFF
PASS is signed off. Today the four drawn blocks end SIGNOFF PASS in their own
configurations, and `signoff/autodrop.toml` ends SIGNOFF OPEN, because every item that fails
is listed in `signoff/pending`.

### 4.1 Sequencer flow

The sequencer is synthesised, placed and routed on sky130hd by the stock flow of
OpenROAD-flow-scripts, through `flow/run.sh` (`make flow`). It needs the flow at `$FLOW_HOME`
with OpenROAD, Yosys (whose built-in `read_slang` reads the SystemVerilog) and KLayout. The CI
machine has them installed, and `.ci/run` stops when any of them or `$FLOW_HOME` is missing.
`signoff run` calls the same script as the command bench `flow`, whose figures feed the rows
setup_slack, hold_slack and route_violations.

The design settings are in `flow/config.mk` and the constraints in `flow/ad_seq.sdc`. The die
is 70 by 70 um, the detailed router's seed is fixed, and `NUM_CORES` defaults to 2. The flow
repairs timing at the slow (ss, 100 C, 1.60 V) and fast (ff, -40 C, 1.95 V) Liberty corners.
TRIP is asynchronous and reaches only the two-stage synchroniser, so its input path is not
timed. After routing, OpenSTA reads the final database with the OpenRCX parasitics, one corner
at a time, and derates every delay by 5% (early 0.95, late 1.05). Violations are those left by
the detailed router, those of the platform's KLayout DRC deck (run on one thread) and those of
the antenna check on the final database. The flow's LVS target fails as installed and is not
run. The work folder is `build/flow`, or the bench's own folder under `signoff run`.

The figures below come from `flow/run.sh` with NUM_CORES=2 on the routed layout. The same
figures came from the bench `flow` under `signoff run`.

| Figure | Value |
|---|---|
| Worst setup slack, slow corner | 5.545 ns |
| Worst setup slack, fast corner | 6.972 ns |
| Worst hold slack, slow corner | 0.803 ns |
| Worst hold slack, fast corner | 0.089 ns |
| Routing violations (detailed router) | 0 |
| DRC violations (KLayout) | 0 |
| Antenna violations | 0 |
| Logic cells, of them flip-flops | 75, 12 |
| Cell area, taps and fill excluded | 799.5 um² |
| Run time, flow and timing | 153 to 187 s in three runs |

The hold figure at the fast corner is the sel_lo register's own feedback through its
multiplexer, and it already carries the 0.25 ns clock uncertainty. `make flow-png` draws the
routed sequencer into `doc/seq_layout.png` from the flow's GDS.

## 5. Documents

- `doc/datasheet.md` gives the pins, operating conditions, electrical characteristics and
  curves of the macro (`make plots`, `make landing`).
- `doc/design_review.rst` keeps the review findings, their fixes and the runs that cover them.
- `doc/failures.md` keeps each design failure met, with its cause and fix.
