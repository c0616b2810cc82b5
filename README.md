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
| ad_pass | VDD VSS G DRV VOUT IADAPT HOP TRIP | pfet_01v8_lvt pass device of 42 fingers of 4 um, 20 of them on a gate held one Vsg above G during the hop, Cc 0.65 pF with Rz 44 kOhm, the 31 kOhm minimum load and a 1:84 adaptive-bias copy |
| ad_cmp_mid | VDD VSS INP INN OUT IBN FIRE | NMOS pair 40/0.3 um, low-threshold loads 8/0.6 um, 175 uA more tail while FIRE is high; offset sigma 2.87 mV, t_dm 0.49 to 0.52 ns, 21.5 uA idle |
| ad_timer | VDD VSS FIRE REP MID TRIP IBN IBP | PMOS sources 22/1 and 23.8/1 um into C1 and C2 (four 50 fF units each), a PMOS-input comparator with a 12/0.3 um pair, a two-gate trip path, a maximum on-time ramp (12.2 ns); trip spread sigma 116 ps |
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
every whole-circuit testbench simulates the dropper, driver and replica from them
(capacitance only). The timer keeps its schematic there, because its drawn comparator path
is still slower than the schematic's. Pictures are in `doc/layout_*.png` (`make layout-png`).

## 2. Results

The table below gives every row of the specification's sign-off check, with its figure at
the typical corner (tt, 1.8 V, 27 C), its worst figure over the four corners and the
mismatch samples, and its margin. Every figure comes from `signoff run
signoff/autodrop.toml` with the dropper, driver and replica extracted (capacitance only)
and the other blocks on their schematics; none comes from the model, which is not built
yet. Rows that miss stand in `signoff/pending` with their reasons, and `doc/failures.md`
keeps what was tried.

| Row | Limit | tt figure | Worst figure | Testbench | Status |
|---|---|---|---|---|---|
| downhop | 10 ns or less | 3.76 ns (15 pF), 6.99 ns (30 pF) | 7.19 ns (ss_hot, 30 pF) | downhop | met, 2.8 ns margin |
| landing_50ns | 33 mV or less, 10 mismatch samples | 13.1 mV (15 pF), 0.8 mV (30 pF) | 59.0 mV (ss_hot, 15 pF, sample 9); 4 of 80 samples beyond | downhop | missed |
| undershoot | 1.067 V or more, 10 mismatch samples | 1.091 V (15 pF), 1.086 V (30 pF) | 1.0669 V (ff_cold, 30 pF, sample 4); 1 of 80 below | downhop | missed by 0.1 mV |
| uphop | 300 ns or less | 229 ns (10 uA), 193 ns (5 mA) | 368 ns (ss_hot, 5 mA) | uphop | missed at ss_hot, 5 mA |
| phase_margin | 45 deg or more | 49.4 deg | 45.2 deg (ff_cold, 30 pF, 10 uA, 1.1 V) | loop | met, 0.2 deg margin |
| headroom | 1.37 V or more | (row at ss only) | 1.3799 V (ss_hot) | dropout | met, 9.9 mV margin |
| quiescent | 160 uA or less | 152.3 uA | (row at tt only) | iq | met, 7.7 uA margin |
| model_agreement | 10 mV or less | not built | | model | pending |
| function_typical | 0 errors | 0 | | func | met |
| function | 0 errors | 0 | 1 (ss_hot, the 5 mA up-hop) | func | missed at ss_hot |
| hold_stability | 45 deg or more | 72.7 deg | 72.4 deg (ff_cold) | hold_loops | met, 27 deg margin |
| startup | 1.372 to 1.428 V | 1.404 V | 1.399 V (lowest), 1.405 V (highest) | startup | met, 23 mV margin |
| logic_bench | 0 failures | 0 | | logic (Icarus) | met |
| logic_reset | 0 unknown outputs | 0 | | logic (Icarus) | met |
| setup_slack, hold_slack, route_violations | 0 ns or more, 0 | not built | | flow | pending |
| downhop_fast (stretch) | 5 ns or less | 3.76 ns (15 pF), 6.99 ns (30 pF) | | downhop | missed at 30 pF |
| landing_tight (stretch) | 15 mV or less | 8.5 mV (15 pF), 13.9 mV (30 pF) | | downhop | met, 1.1 mV margin |

The project keeps rows of its own, from a second review of the plan and from the review of
the first cut. They are listed below in the same way.

| Row | Limit | tt figure | Worst figure | Testbench | Status |
|---|---|---|---|---|---|
| heavy_landing | 33 mV or less at 5 mA | 29.2 mV | 88.3 mV (ss_hot) | func | missed at ss_hot |
| heavy_undershoot | 1.067 V or more at 5 mA | 1.079 V | 1.025 V (ff_cold) | func | missed at ff_cold and ss_cold |
| phase_margin_midload | 45 deg or more at 200 uA and 1 mA | 74.4 deg | 45.9 deg (ss_cold, 1 mA, 30 pF) | loop | met, 0.9 deg margin |
| reset_in_hold | 28 mV or less | 1.9 mV | 4.8 mV (ff_cold) | reset_hold | met, 23 mV margin |
| midpoint_offset | sigma 3 mV or less, 20 samples | 2.87 mV | 3.22 mV (ss_cold) | cmp_block | missed at ss_cold |
| midpoint_delay | 0.40 ns or less | 0.52 ns | 0.53 ns (ss_hot) | cmp_block | missed |
| timer_spread | sigma 60 ps or less, 20 samples | 157 ps | 176 ps (ss_cold) | timer_ratio | missed |
| dropper_spread | sigma/mean 3% or less, 20 samples | 3.6% | 3.85% (ss_cold) | dropper_block | missed |
| held_current_heavy | within 2% at 5 mA | -7.4% | -21.4% (ff_cold) | hold_sweep | missed |
| held_current_light | within 2 uA at 10 uA | -1.3 uA | -4.6 uA (ff_cold) | hold_sweep | missed at ff_cold |

The drawn blocks have configurations of their own, each with one row on the block alone,
simulated on the extracted block.

| Configuration | Row | Limit | Figure, drawn | Verdict |
|---|---|---|---|---|
| ad_dropper | sink_current, 1.1 V, 3.6 uA reference | 1.2 to 1.5 mA | 1.31 to 1.33 mA over the corners | SIGNOFF PASS |
| ad_driver | gate_rise (tau_ON) | 0.3 ns or less | 0.286 ns at ss_cold, 14 ps margin | SIGNOFF PASS |
| ad_replica | rep_delay, FIRE to REP | 1.2 to 2.7 ns | 1.46 (ff_cold) to 2.15 ns (ss_hot) | SIGNOFF PASS |
| ad_timer | timer_hold_without_mid | 0.2 V or less | 2 to 6 mV | SIGNOFF PASS |

At the crossings of process, temperature, supply and passives (`make crossings`, outside
CI) every block keeps its function and the down-hop lands within 1.080 to 1.100 V, except at
ff and 85 C, where the regulator loses its light-load level (`crossing_ff_hot` in
`signoff/pending`). One whole-circuit down-hop at tt, 15 pF, takes 27 s of CPU on the
schematic and 34 s with the dropper extracted and merged (103 s with Magic's flat
extraction of its 512 fingers). In `.ci/run` on 8 cores the `signoff run` of
`signoff/autodrop.toml` took 878 s and the whole CI run 1363 s.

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
`make extract` writes the merged netlists of the drawn cells into `build/merged/`, and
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
| Python 3 with pytest, numpy, scipy, matplotlib | measurement tests and plots (the model is not built yet) |
| SKY130 (sky130A) under `$PDK_ROOT` | devices, kit buffers and corners |

`signoff run` ends with one verdict line on each configuration in `signoff/`. Only SIGNOFF
PASS is signed off. Today the four drawn blocks end SIGNOFF PASS in their own
configurations, and `signoff/autodrop.toml` ends SIGNOFF OPEN, because every item that fails
is listed in `signoff/pending`.

## 5. Documents

- `doc/design_review.rst` keeps the review findings, their fixes and the runs that cover them.
- `doc/failures.md` keeps each design failure met, with its cause and fix.
