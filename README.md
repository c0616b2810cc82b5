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
                          ---- VLO (1.10 V tap) ---------------+   |
                          ---- VMID (1.25 V, 5 pF) ------+     |   v
 IBIAS 10 uA -> ad_bias -- IBN, IBP to every block       |     |  ad_ota --DRV, G--> ad_pass --> VDDINT
                                                         |     |   ^ | hold and Miller-     |  |  |
                                   VDDINT --> ad_cmp_mid <+    |   | | plate followers      |  |  |
                                                | MID          +-- | F <-- sensed hold ---+  |  |
 FIRE --> ad_replica -- REP --> ad_timer <------+              FIRE, HOP (hop phase)       |  |
                                   | TRIP                                                  |  |
 FIRE, TRIP --> ad_driver -- G_DROP, VGD --> ad_dropper (NMOS, 1.3 mA, reference stack) -----+--+
 ad_seq (SystemVerilog, 100 MHz): REQ, REQ_LO, TRIP -> SEL_LO, FIRE, READY, REJECT, ERR
```
Between hops the amplifier, the pass device and the Miller capacitor Cc (0.8 pF, with a
44 kOhm nulling resistor) form an ordinary regulator. FIRE starts the hold, which lasts
until the sequencer lowers FIRE again, two or three clock cycles after TRIP. In the hold a
sense copy of the pass device (two of its own fingers) sees the pass gate and a drain held
at the ladder's 1.1 V tap, a current copier that sampled the sense current at 1.4 V before
FIRE now sinks 11/14 of it, and a servo moves the pass gate through the hold follower
until the two agree. Because the load is resistive, the pass device then carries exactly
what the load draws at 1.1 V, at any load and corner. A second follower keeps the top
plate of Cc at the gate's voltage through the whole hop, so Cc's charge is drawn during
the discharge and nothing is left to return after the release. The dropper sinks a nearly
constant current, set by a stack of its own units, until the timer trips. A follower holds
the VGD rail where that stack carries the rail current, so the gate drive keeps its level
when down-hops follow one another at the rate that READY allows. When FIRE falls, the amplifier, the gate and the top plate of Cc
join at one voltage and the loop resumes.

### 1.1 Leaf cells

The leaf cells and their ports are listed below, in port order, with figures of their block
testbenches (schematic, tt, `signoff run signoff/autodrop.toml`).

| Leaf | Ports | Contents and figures |
|---|---|---|
| ad_bias | VDD VSS IBIAS IBN IBP | NMOS mirror 16/4 to 8/4 um on IBIAS and two 5 uA branches that make the IBN and IBP lines |
| ad_ladder | VDD VSS VREF SEL_LO VSET VMID VLO | two strings of 28 res_high_po units, a transmission-gate mux on VSET, 5 pF on VMID, the VSET string's decoupled 1.1 V tap brought out as VLO |
| ad_ota | VDD VSS INP INN G DRV FIRE IBN IADAPT HOP HOUT HFB ROUT RFB F | NMOS pair with 1:10 mirrors and a wide-swing cascode output, HOP made from FIRE, the phase switches, and two complementary followers whose outputs and inverting inputs are ports: the hold follower (input F) drives G and the Miller-plate follower drives DRV to G through the hop; both are boosted in the hop, the first also by a copy of IADAPT |
| ad_pass | VDD VSS G DRV VOUT IADAPT HOP VLO F IBN | pfet_01v8 pass device of 88 fingers of 4/0.25 um, a 1:88 adaptive-bias copy, Cc 0.8 pF with Rz 44 kOhm, the 31 kOhm minimum load, and the sensed hold: a 1:44 sense copy whose drain an equalizer holds at VOUT between hops and at VLO in the hop, a 14-unit current copier of which 3 units are cut in the hop, 1 pF of integrator on the copier node and a 0.1 pF level shift onto F |
| ad_cmp_mid | VDD VSS INP INN OUT IBN FIRE | NMOS pair 40/0.3 um, low-threshold loads 8/0.6 um, 175 uA more tail while FIRE is high; offset sigma 2.87 mV, t_dm 0.49 to 0.52 ns, 21.5 uA idle |
| ad_timer | VDD VSS FIRE REP MID TRIP IBN IBP | PMOS sources 22/1 and 23.8/1 um into C1 and C2 (four 50 fF units each), a PMOS-input comparator with a 12/0.3 um pair, a two-gate trip path, a maximum on-time ramp (12.2 ns on the schematic, 15.3 ns drawn); trip spread sigma 116 ps on the schematic, 82 ps drawn |
| ad_driver | VDD VSS VGD FIRE TRIP G IBN RD | NAND and inverter chain (12/5 um) with a low-threshold transmission gate (24 um NMOS) from the VGD rail, a TRIP pull-down, a TRIP switch that opens the gate's nfet at once, and the regulated rail: 3.9 uA (tt) into the stack's drain RD, an lvt follower (18/0.5 um, 0.5 uA) from RD onto VGD whose rest level a matched diode and a 0.42/1 um pfet set, and 18 pF; tau_ON 0.296 ns drawn at ss_cold, rail loop 70.5 deg or more |
| ad_dropper | D G S R RD | nfet_01v8, 256 fingers of 0.42 um by 0.35 um, and the reference stack (16 in series of 16 units) with its gates on R and its top drain on RD; 1.31 to 1.35 mA at 1.1 V over the corners (`dropper_sink`, drawn) |
| ad_replica | VDD VSS FIRE REP IBN | a copy of the driver on its own regulated rail and stack into a 256-unit dummy gate, a starved discharge into an nfet gate of 0.8/0.8 um and a trim gate of 2.15/2.15 um, MOS rather than MIM so that t_rep follows the transistors |

The ports differ from the first plan in three ways. The amplifier and the pass device
share no SENSE line, because the sense device, its equalizer and the copier sit in the
pass cell and hand the amplifier only the follower's input F. TRIP no longer reaches the
regulator, because the hold ends with FIRE. The midpoint comparator takes FIRE for its
hop-only tail current.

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
the typical corner (tt, 1.8 V, 27 C), its worst figure over the five corners and the
mismatch samples, and its margin. Every figure comes from `signoff run
signoff/autodrop.toml` with the dropper, driver, replica and timer extracted (capacitance
only) and the other blocks on their schematics; model_agreement compares the model with
the same netlists (section 2.1), and the flow rows come from the routed sequencer. Rows that
miss stand in `signoff/pending` with their reasons, and `doc/failures.md` keeps what was
tried. The datasheet, `doc/datasheet.md`, gives the same figures with their least, typical
and greatest values and the curves.

| Row | Limit | tt figure | Worst figure | Margin | Status |
|---|---|---|---|---|---|
| downhop | 10 ns or less, single hop from a settled 1.4 V | 3.97 ns (15 pF), 7.32 ns (30 pF) | 7.70 ns (ss_hot, 30 pF); 7.69 ns in the hop train (hoptrain_downhop) | 2.30 ns | met |
| landing_50ns | 33 mV or less, 10 mismatch samples | 13.1 mV (15 pF), 1.2 mV (30 pF), nominal | 45.2 mV (ss_hot, 15 pF, sample 7); 5 of 100 outside | -12.2 mV | missed, listed |
| undershoot | 1.067 V or more, 10 mismatch samples | 1.0935 V (15 pF), 1.0885 V (30 pF), nominal | 1.0491 V (ss_cold, 15 pF, sample 8); 13 of 100 below | -17.9 mV | missed, listed |
| landing_50ns_loads | 33 mV or less at 1 and 5 mA | 12.4, 0.6 mV (15 pF); 7.3, 3.1 mV (30 pF) | 21.3 mV (ss_hot, 30 pF, 5 mA) | 11.7 mV | met |
| undershoot_loads | 1.067 V or more at 1 and 5 mA, single hop from a settled 1.4 V | 1.091, 1.091 V (15 pF); 1.086, 1.094 V (30 pF) | 1.0764 V (ff_hot, 15 pF, 5 mA); 1.0689 V in the hop train (ss_cold, 15 pF, 5 mA, hoptrain_undershoot) | 9.4 mV | met |
| uphop | 300 ns or less | 192 ns (10 uA), 195 ns (5 mA) | 287 ns (ss_hot, 5 mA) | 13 ns | met, thin |
| phase_margin | 45 deg or more | 55.0 deg (30 pF, 10 uA, 1.1 V) | 51.4 deg (ff_hot, 30 pF, 10 uA, 1.1 V) | 6.4 deg | met |
| headroom | 1.37 V or more | (row at ss only) | 1.4002 V (ss_cold) | 30.2 mV | met |
| quiescent | 160 uA or less | 154.0 uA | (row at tt only) | 6.0 uA | met, thin |
| model_agreement | 10 mV or less | -1.2 mV (15 pF), -1.0 mV (30 pF) | (row at tt only) | 8.8 mV | met |
| function_typical | 0 errors | 0 | | | met |
| function | 0 errors | 0 | 0 at every corner | | met |
| hold_stability | 45 deg or more | 60.2 deg | 54.8 deg (ss_hot, 15 pF, 5 mA, hold servo) | 9.8 deg | met |
| startup | 1.372 to 1.428 V, level after the ramp; a down-hop meets its rows from 4 us after power-up (`make hop-after-startup`) | 1.4057 V | 1.4024 V (lowest), 1.4085 V (highest) | 19.5 mV | met |
| logic_bench | 0 failures | 0 | | | met |
| logic_reset | 0 unknown outputs | 0 | | | met |
| setup_slack | 0 ns or more | 5.545 ns (slow corner is the worse) | | 5.545 ns | met |
| hold_slack | 0 ns or more | 0.089 ns (fast corner is the worse) | | 89 ps | met, thin |
| route_violations | 0 | 0 | | | met |
| downhop_fast (stretch) | 5 ns or less | 3.97 ns (15 pF), 7.32 ns (30 pF) | | | missed at 30 pF |
| landing_tight (stretch) | 15 mV or less | 6.5 mV (15 pF), 11.5 mV (30 pF) | | 3.5 mV | met |

A row counts as thin when its margin is less than a tenth of its limit; for a row whose
limit is a level (undershoot, headroom, start-up) the margin is set against the distance of
the limit from the nominal level (33, 30 and 28 mV). Thin rows: uphop (4.4% of 300 ns,
at ss_hot and 5 mA), quiescent (3.8% of 160 uA), hoptrain_undershoot (1.9 mV of 33 mV,
at ss_cold, 15 pF and 5 mA) and hold_slack, which has no scale of its own. The mismatch rows landing_50ns and undershoot miss through the release level's
spread over the samples, which the timer, the midpoint comparator and the dropper
current's spread set (their own rows below), and at 10 uA also through the hold's slow
servo (section 1). The ten fixed-seed samples are shared by every corner, and two of them now
land low at nearly every corner; the regulated VGD rails widen the replica delay's spread from 56 to
62 ps (`doc/failures.md`, section 64). They are listed in `signoff/pending`.

The project keeps rows of its own, from reviews of the plan and of the built macro. They
are listed below in the same way.

| Row | Limit | tt figure | Worst figure | Margin | Status |
|---|---|---|---|---|---|
| heavy_landing | 33 mV or less at 5 mA | 3.0 mV | 21.9 mV (ss_hot) | 11.1 mV | met |
| heavy_undershoot | 1.067 V or more at 5 mA | 1.0944 V | 1.0851 V (ff_hot) | 18.1 mV | met |
| phase_margin_midload | 45 deg or more at 200 uA and 1 mA | 73.5 deg (30 pF, 1 mA, 1.4 V) | 53.8 deg (ss_cold, 1 mA, 30 pF) | 8.8 deg | met |
| landing_decades | 33 mV or less at 10 uA, 100 uA, 1 and 5 mA | 13.1, 7.0, 12.4, 0.6 mV (15 pF) | 21.3 mV (ss_hot, 30 pF, 5 mA) | 11.7 mV | met |
| undershoot_decades | 1.067 V or more at the same loads, single hop from a settled 1.4 V | 1.093, 1.095, 1.091, 1.091 V (15 pF) | 1.0764 V (ff_hot, 15 pF, 5 mA) | 9.4 mV | met |
| hoptrain_downhop | 10 ns or less, slowest of six hops at READY's rate, 10 uA | 3.96 ns (15 pF), 7.32 ns (30 pF) | 7.69 ns (ss_hot, 30 pF) | 2.31 ns | met |
| hoptrain_landing | 33 mV or less, worst hop, 10 uA and 5 mA | 15.2, 0.6 mV (15 pF); 1.2, 3.9 mV (30 pF) | 23.6 mV (ss_hot, 15 pF, 10 uA) | 9.4 mV | met |
| hoptrain_undershoot | 1.067 V or more, worst hop, 10 uA and 5 mA | 1.093, 1.088 V (15 pF); 1.089, 1.091 V (30 pF) | 1.0689 V (ss_cold, 15 pF, 5 mA) | 1.9 mV | met, thin |
| reset_in_hold | 28 mV or less | 5.5 mV | 7.0 mV (ff_hot) | 21.0 mV | met |
| pass_drive | 14.4 uA/um or more at ss | (row at ss only) | 20.4 uA/um (ss_cold) | 6.0 uA/um | met |
| pass_leakage | 5 uA or less at ff_hot | (row at ff_hot only) | 0.08 nA | 5 uA | met |
| held_current_heavy | within 2% at 5 mA, 20 ns after FIRE | +0.93% | +2.04% (ss_hot) | -0.04% | missed, listed |
| held_current_light | within 2 uA at 10 uA, 20 ns after FIRE | +5.7 uA | +9.7 uA (ff_hot) | -7.7 uA | missed, listed |
| midpoint_offset | sigma 3 mV or less, 20 samples | 2.87 mV | 3.22 mV (ss_cold) | -0.22 mV | missed, listed |
| midpoint_delay | 0.40 ns or less | 0.52 ns | 0.53 ns (ss_hot) | -0.13 ns | missed, listed |
| timer_spread | sigma 60 ps or less, 20 samples | 82 ps | 101 ps (ss_cold) | -41 ps | missed, listed |
| dropper_spread | sigma/mean 3% or less, 20 samples | 3.95% | 4.32% (ss_cold) | -1.32% | missed, listed |

The down-hop prints the time from TRIP to the loop's closing and the peak of VDDINT after
it (`close_ns`, `peak_after_close_v`): the loop closes 21 to 27 ns after TRIP, as the
sequencer lowers FIRE, and the peak after it is 1.115 V at tt, 15 pF and 10 uA, and
1.135 V at tt, 15 pF and 5 mA (the `func` run: 1.144 V at ss_hot, 5 mA).

The drawn blocks have configurations of their own, with rows on the block alone, simulated
on the extracted block at the five corners.

| Configuration | Row | Limit | Figure, drawn | Verdict |
|---|---|---|---|---|
| ad_dropper | sink_current, 1.1 V, 3.6 uA reference | 1.2 to 1.5 mA | 1.31 to 1.35 mA over the corners | SIGNOFF PASS |
| ad_driver | gate_rise (tau_ON); rail_phase_margin; rail_startup | 0.3 ns or less; 45 deg or more; 10 us or less | 0.296 ns at ss_cold, 4 ps margin; 70.5 deg at ff_hot; 4.02 us at ss_hot | SIGNOFF PASS |
| ad_replica | rep_delay, FIRE to REP | 1.2 to 2.7 ns | 1.47 (ff_cold) to 2.19 ns (ss_hot) | SIGNOFF PASS |
| ad_timer | timer_hold_without_mid | 0.2 V or less | 1.8 to 6.3 mV | SIGNOFF PASS |

At the crossings of process, temperature, supply and passives (`make crossings`, outside
CI, section 6 of `doc/design_review.rst`) every block keeps its function and every
down-hop at 10 uA, 1 and 5 mA lands and holds: the hop at 10 uA within 7.9 ns, the level 50 ns after the request within 22.0 mV of 1.1 V and the lowest level at 1.076 V or more. One whole-circuit down-hop
at tt, 15 pF and 10 uA takes 27 s of CPU with the four drawn blocks extracted (`signoff
sim signoff/autodrop.toml downhop`). In `.ci/run` on a clean clone with an empty HOME (8 cores) the
specification check of `signoff/autodrop.toml` took 708 s, its planted faults 40 s, and the
whole CI run 890 s, 101 minutes of CPU (787 s and 89 minutes in the run before, on the same
netlists).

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
V_50    = V(t_close) + creep after t_close
```

With t_REP = tau_ON + tau_OFF + 2 t_dm + t_dt, r = 1 and a constant t_dt, a constant
current lands on 2 V_M - V_H = 1.100 V, a resistive discharge from 1.4 V lands on
V_M^2/V_H = 1.116 V, and an offset V_os of the midpoint comparator moves the landing by
-2 V_os (`tests/test_model.py`). The bench sets V_os to zero, because t_dm is measured from
the crossing itself and so holds the comparator's own systematic offset. Cc's top plate
follows G through the hop, so Cc is discharged with VDDINT (it counts in C) and returns no
charge after the release. The level 50 ns after the request adds the held current against
the load until the loop closes at FIRE's fall. The regulator's settling after that is not
modelled, and its creep is taken from the `downhop` testbench of the same run.

The command bench `model` (`model/bench.py`) runs the block testbenches below at signoff's
corner, writes `parameters.json` into its run folder, runs the whole-circuit `downhop` at
the same corner and C_L, and prints `landing_diff_mv`, the model's landing less the
transistors'. The parameters and their sources are listed below, with their values at tt.

| Parameter | Testbench (deck) | tt |
|---|---|---|
| V_H, V_M before the request, R_L | `ota_block` (`ad_ota.sp`), with VDDINT, VMID and the pass current printed | 1.4057 V, 1.2493 V, 24.2 kOhm |
| Q_kick | `cmp_block` (`ad_cmp_mid.sp`) | 16.4 fC |
| I_D at 1.1 and 1.4 V, after the VGD sag | `driver_block` (`ad_driver.sp`) | 1.296, 1.364 mA |
| tau_ON, tau_OFF, charge-equivalent | `driver_block`, with the charge after FIRE and after TRIP integrated | 0.246, 0.120 ns |
| t_REP | `replica_delay` (`ad_replica_delay.sp`) | 1.809 ns |
| t_dm at 40, 70, 100 mV/ns | `cmp_block` | 0.523, 0.507, 0.493 ns |
| r, t_dt(W) | `model/timer_windows.sp`, the timer alone at eight windows from 0.1 to 2 ns, r from the 1 and 2 ns windows | 1.040; t_dt 0.32 to 0.49 ns |
| I_held | `hold_sweep` (`ad_pass.sp`), the load's need at 1.1 V plus the held error at 10 uA, 20 ns after FIRE | 51.0 uA |
| t_close, creep after it | `downhop`, not modelled | 30.0 ns, -0.8 mV (15 pF) |
| C_VMID, C_c, drains on VDDINT, maximum on-time | design values (the last from the drawn timer's `timer_block`); the drains' 0.42 pF is an estimate | 5 pF, 0.8 pF, 0.42 pF, 15.3 ns |

The agreement at typical is given below (`make landing`, which runs `signoff sim
signoff/autodrop.toml model --corner CORNER --at cload=10p,15p,30p -j 1`, with the dropper,
driver, replica and timer extracted, no mismatch). One run at tt, 15 pF takes 88 s of CPU,
27 s of it in the down-hop (both timed on `signoff sim`). The row `model_agreement` gave the
same figures at 15 and 30 pF in `signoff run`.

| C_L | Model | Transistors | Difference | C1 window, model and transistors |
|---|---|---|---|---|
| 10 pF | 1.1030 V | 1.1010 V | +2.0 mV | 0.254, 0.202 ns |
| 15 pF | 1.0923 V | 1.0935 V | -1.2 mV | 0.854, 0.833 ns |
| 30 pF | 1.0875 V | 1.0885 V | -1.0 mV | 2.647, 2.687 ns |

The other corners are listed below (`make landing`, plotted in `doc/landing_vs_cl.png`).

| Corner | 10 pF | 15 pF | 30 pF |
|---|---|---|---|
| ss_hot | +16.4 mV | +2.8 mV | -1.4 mV |
| ss_cold | +15.3 mV | +8.6 mV | -0.2 mV |
| ff_cold | -6.2 mV | -2.4 mV | +0.4 mV |
| ff_hot | -3.3 mV | -1.8 mV | -0.1 mV |

Within the specified range of C_L the model agrees within 2.8 mV at every corner but
ss_cold, where it lies 8.6 mV above the transistors at 15 pF. At 10 pF the transistors'
window nearly closes at ss (0.05 ns, MID comes about with REP), and they land at 1.074 V
(ss_hot) and 1.060 V (ss_cold), below the model. The model's level 50 ns after the request
lies 12 mV (15 pF) and 5 mV (30 pF) below the transistors' at tt, because the model takes the
held current 20 ns after FIRE as constant from the start, while at 10 uA the hold's servo
starts from a larger error and is still settling (Design failures, section 59). The model
takes the drawn timer's maximum on-time, 15.3 ns at tt, at every corner. It matters only
when MID never comes.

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
operating ranges (`benches/crossings/crossings.toml`, outside CI), and `make
hop-after-startup` requests a down-hop 3, 4 and 8 us after power-up at every corner
(`benches/startup/startup.toml`, outside CI).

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
