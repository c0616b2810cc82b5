# Autodrop datasheet

## 1. Description

Autodrop is a linear regulator macro on SKY130 that supplies the DSP domain of a wearable SoC
at 1.4 V or 1.1 V and hops between the two levels. The up-hop is an ordinary regulator step.
The down-hop is made by a quick dropper, an NMOS that discharges the load capacitance, and
by a self-aligned mirror-delay timer, which releases the dropper at 1.1 V without a second
reference. The timer measures the time from the request to the midpoint (1.25 V) on C1,
repeats it on C2 and shortens it by a replica of the driver and comparator delays, so a
constant-current discharge lands on 2 V_M - V_H = 1.100 V.

The macro contains the regulator (amplifier, PMOS pass device, Miller network, the sensed
hold of the pass current and its two followers), the reference ladders, the bias cell, the
midpoint comparator, the timer, the driver, the dropper and the delay replica. The hop sequencer (`rtl/ad_seq.sv`,
100 MHz) is synthesised and routed on its own and drives SEL_LO and FIRE.

## 2. Pins

The pins of the macro `autodrop` (`spice/autodrop.spice`) are listed below.

| Pin | Direction | Level | Load or drive |
|---|---|---|---|
| VDD | supply | 1.71 to 1.95 V | 154 uA quiescent at 1.8 V and 27 C, plus the load current, plus about 1.7 mA while FIRE is high (the midpoint comparator's 0.44 mA and the timer comparator's 1.25 mA at tt) and the regulator's hop boosts (about 0.3 mA at 10 uA by their tail sizes, an estimate; more under load) |
| VSS | ground | 0 V | returns the dropper current (1.3 to 1.4 mA) during a down-hop |
| VREF | input | 1.400 V | two ladder strings of about 400 kOhm each (7 uA), to be driven through 100 Ohm or less |
| IBIAS | input | 10 uA into the pin | NMOS diode of 16/4 um to VSS |
| VDDINT | output | 1.4 V or 1.1 V | C_L of 15 to 30 pF, I_load of 10 uA to 5 mA |
| SEL_LO | input | CMOS, VDD level | high selects 1.1 V; one sky130_fd_sc_hd__buf_2 input |
| FIRE | input | CMOS, VDD level | rising edge starts a down-hop, held high until TRIP is seen; one sky130_fd_sc_hd__buf_8 input |
| TRIP | output | CMOS, VDD level | high once the dropper is released; sky130_fd_sc_hd__buf_2 output |

## 3. Operating conditions

The macro is specified over the conditions below. The sign-off corners are tt (1.80 V,
27 C), ss_hot (1.71 V, 85 C), ss_cold (1.71 V, -40 C), ff_cold (1.95 V, -40 C) and ff_hot
(1.95 V, 85 C), with the kit's resistors and capacitors high at ss and low at ff.

| Condition | Min | Typ | Max | Unit |
|---|---|---|---|---|
| Supply VDD | 1.71 | 1.80 | 1.95 | V |
| Temperature | -40 | 27 | 85 | C |
| VREF | | 1.400 | | V |
| IBIAS | | 10 | | uA |
| Load capacitance C_L | 15 | | 30 | pF |
| Load current I_load | 0.01 | | 5 | mA |

## 4. Electrical characteristics

The table gives each figure at tt (typ) and its least and greatest value over the five
corners and, where a row has them, the fixed-seed mismatch samples (min, max). Unless a line
says otherwise the figures come from `signoff run signoff/autodrop.toml` on the netlists of
that run: the dropper, driver, replica and timer extracted from their layout (capacitance
only) and the other leaves on their schematics. Block figures (dropper current, delays) come
from the block testbenches that the model bench runs at each corner (`make landing`). A
figure outside its limit is marked "missed".

| Parameter | Conditions | Min | Typ | Max | Unit | Limit |
|---|---|---|---|---|---|---|
| Quiescent current | dropper idle, tt only | | 154.0 | | uA | 160 max |
| Down-hop time, 15 pF | request to 1.115 V, 10 uA, single hop from a settled 1.4 V | 3.70 | 3.97 | 4.21 | ns | 10 max |
| Down-hop time, 30 pF | request to 1.115 V, 10 uA, single hop from a settled 1.4 V | 6.86 | 7.32 | 7.70 | ns | 10 max |
| Down-hop time, hop train, 15 pF | slowest of six hops at READY's rate (one each 390 ns), 10 uA | 3.69 | 3.96 | 4.19 | ns | 10 max (own row) |
| Down-hop time, hop train, 30 pF | slowest of six hops at READY's rate, 10 uA | 6.86 | 7.32 | 7.69 | ns | 10 max (own row) |
| Landing level, 15 pF | dropper current down to 5%, 10 uA | 1.0812 | 1.0935 | 1.0999 | V | |
| Landing level, 30 pF | dropper current down to 5%, 10 uA | 1.0852 | 1.0885 | 1.0895 | V | |
| Level error at 50 ns, nominal | 15 and 30 pF, 10 uA to 5 mA, every corner | 0.04 | 13.1 (15 pF, 10 uA) | 21.3 | mV | 33 max |
| Level error at 50 ns, hop train | worst of six hops at READY's rate, 10 uA and 5 mA | 0.6 | 15.2 (15 pF, 10 uA) | 23.6 | mV | 33 max (own row) |
| Lowest level, nominal | 15 and 30 pF, 10 uA to 5 mA, every corner, single hop from a settled 1.4 V | 1.0764 | 1.0935 (15 pF, 10 uA) | 1.0999 | V | 1.067 min |
| Lowest level, hop train | worst of six hops at READY's rate, 10 uA and 5 mA | 1.0689 | 1.0880 (15 pF, 5 mA) | 1.0997 | V | 1.067 min (own row) |
| Level error at 50 ns, mismatch | 15 and 30 pF, 10 uA, 100 samples | 0.1 | | 45.2 | mV | 33 max, missed in 5 samples |
| Lowest level, mismatch | 15 and 30 pF, 10 uA, 100 samples | 1.0491 | | 1.1182 | V | 1.067 min, missed in 13 samples |
| Loop closing after TRIP | FIRE's fall, `downhop` at tt, nominal and samples | 21.3 | 26.3 (15 pF) | 27.0 | ns | |
| Peak after the loop closes | tt, 15 pF, 10 uA and 5 mA | | 1.115, 1.135 | | V | |
| Up-hop settling, 10 uA | 1.1 to 1.4 V within 2%, 30 pF | 132 | 192 | 245 | ns | 300 max |
| Up-hop settling, 5 mA | 1.1 to 1.4 V within 2%, 30 pF | 138 | 195 | 287 | ns | 300 max |
| Phase margin | both levels, 10 uA and 5 mA, 15 and 30 pF | 51.4 | 55.0 | 124.8 | deg | 45 min |
| Phase margin, mid loads | 200 uA and 1 mA | 53.8 | 73.5 | 122.6 | deg | 45 min (own row) |
| Phase margin in the hop | hold follower, Miller-plate follower, hold servo; 10 uA and 5 mA | 54.8 | 60.2 | 90.1 | deg | 45 min |
| Output at 5 mA | VDD 1.71 V, ss, -40 and 85 C | 1.4002 | | 1.4039 | V | 1.37 min |
| Level after start-up | supply ramp from 0 V; a down-hop meets its rows from 4 us after the ramp (section 5) | 1.4024 | 1.4057 | 1.4085 | V | 1.372 to 1.428 |
| Model landing less transistors | tt, 15 and 30 pF | -1.15 | -1.15 (15 pF) | -0.98 | mV | 10 max |
| Held pass current error, 5 mA | 20 ns after FIRE | +0.70 | +0.93 | +2.04 | % | +-2 (own row), missed at ss_hot |
| Held pass current error, 1 mA | 20 ns after FIRE | -0.62 | +0.58 | +0.67 | % | |
| Held pass current error, 10 uA | 20 ns after FIRE | -2.4 | +5.7 | +9.7 | uA | +-2 (own row), missed |
| Pass device drive | pfet_01v8, L 0.25, gate 0.25 V, 1.4 V out, ss | 20.4 | | 27.3 | uA/um | 14.4 min (own row) |
| Pass device leakage | gate at VDD, ff, 85 C, 1.95 V | | | 0.08 | nA | 5 uA max (own row) |
| Midpoint comparator offset, sigma | FIRE high, 20 samples, tt and ss_cold | 2.87 | 2.87 | 3.22 | mV | 3 max (own row), missed at ss_cold |
| Midpoint comparator delay | worst of 40, 70 and 100 mV/ns | 0.48 | 0.52 | 0.53 | ns | 0.40 max (own row), missed |
| Timer trip spread, sigma | 0.5 and 2 ns windows, 20 samples | 82 | 82 | 101 | ps | 60 max (own row), missed |
| Dropper current spread, sigma/mean | 20 samples, tt and ss_cold | 3.95 | 3.95 | 4.32 | % | 3 max (own row), missed |
| VGD rail loop phase margin | driver and dropper drawn, `signoff/ad_driver.toml` | 70.5 | | 75.8 | deg | 45 min (own row) |
| VGD rail start-up | supply and IBN from 0 V over 1 us, VGD within 2 mV | 3.67 | | 4.02 | us | 10 max (own row) |
| Sequencer setup slack | routed, slow and fast, 5% derate | | 5.545 | | ns | 0 min |
| Sequencer hold slack | routed, slow and fast, 5% derate | | 0.089 | | ns | 0 min |
| Sequencer routing and DRC violations | routed | | 0 | | | 0 max |

The whole-circuit function run (down-hop, up-hop, a rejected overlapping request and a hop
at 5 mA, with the sequencer in d_cosim) counts no error at any corner; its 5 mA down-hop
is 0.002 to 21.9 mV off 1.1 V at 50 ns and never below 1.085 V. A reset during the hold
phase brings VDDINT back within 2.6 to 7.0 mV of 1.4 V after 300 ns.

## 5. Down-hop sequence

A down-hop starts when the sequencer raises SEL_LO and FIRE on one clock edge. FIRE puts the
regulator in its hold phase, turns the dropper on through the driver and starts the replica.
In the hold the pass current is servoed to what the load draws at 1.1 V: a sense copy of
the pass device, its drain held at the ladder's 1.1 V tap, is compared with 11/14 of its own
current sampled at 1.4 V before FIRE, and the hold follower moves the pass gate until the
two agree. A second follower keeps the top plate of Cc at the gate's voltage. The midpoint
comparator asserts MID when VDDINT crosses VMID, and the timer raises TRIP when C2 reaches
C1, which turns the dropper off. The dropper's gate is driven to the VGD rail, which a
follower holds where the dropper's reference stack carries the rail current, so the gate
drive and the dropper current keep their level when down-hops follow one another at the
rate that READY allows. The sequencer sees TRIP through two flip-flops, lowers FIRE
and raises READY, and the regulator's loop closes as FIRE falls. A request while READY is low is rejected. After power-up, a down-hop meets its rows from 4 us after VDD, VREF and IBIAS reach their levels, once the VGD rails and the bias lines have settled (`make hop-after-startup`: all three ramped from 0 V over 100 ns, 15 pF, 10 uA, drawn blocks extracted, every corner: 4.41 ns, 18.3 mV at 50 ns and 1.0801 V lowest at worst). READY, which the sequencer raises 32 clock cycles after reset, does not show this, and a down-hop requested earlier fails: one requested 3 us after the ramp never reached 1.115 V at tt, ss_hot and ss_cold. If TRIP does not come within 8
cycles, FIRE falls and ERR is set until reset. The up-hop lowers SEL_LO, and the regulator
slews VDDINT to 1.4 V.

Below 15 pF the fall to the midpoint approaches the replica delay, the C1 window nearly
closes (0.05 ns at ss and 10 pF), and the timer trips about a comparator delay after MID.
The landing then falls to 1.060 V at ss_cold and 1.074 V at ss_hot at 10 pF (`make
landing`, transistors, no mismatch), the first below the 1.067 V that the specification
asks for within its range of C_L.

## 6. Typical curves

The curves below were drawn by `make plots` from `signoff sim` runs at tt with the
dropper, driver, replica and timer extracted and the other leaves on their schematics.

The down-hop at 15 and 30 pF and 10 uA:

![Down-hop](downhop_tt.png)

The up-hop at 30 pF, 10 uA and 5 mA:

![Up-hop](uphop_tt.png)

The regulator's loop gain at 30 pF, 10 uA and 5 mA, at both levels:

![Loop gain](loop_tt.png)

The landing level against C_L from the model at the five corners, with the transistor
figures at 10, 15 and 30 pF (`make landing`):

![Landing against C_L](landing_vs_cl.png)

## 7. Layout

The dropper, driver, replica and timer are drawn in Magic (`layout/draw.tcl`), with C1 and C2
as a common-centroid row with dummies and the dropper's units interleaved with its reference
stack. Each signs off in a configuration of its own with zero DRC errors and an LVS match.
The bounding boxes of the drawn cells (`make layout`) are listed below. The driver is one
row of devices over a bank of ten MIM units (18 pF on its VGD rail), five to a row, and the
replica holds a copy of the driver and of the dropper array.

| Cell | Width (um) | Height (um) | Area (um2) |
|---|---|---|---|
| ad_dropper | 33.5 | 61.5 | 2056 |
| ad_driver | 193.0 | 83.4 | 16089 |
| ad_replica | 196.8 | 92.1 | 18127 |
| ad_timer | 189.4 | 46.5 | 8817 |

The amplifier, pass device, ladders, bias cell and midpoint comparator are not drawn. The
routed sequencer holds 75 cells (12 flip-flops) in 799.5 um2 of cell area on a 70 by 70 um
die (`flow/run.sh`).

![Dropper](layout_ad_dropper.png)
![Driver](layout_ad_driver.png)
![Replica](layout_ad_replica.png)
![Timer](layout_ad_timer.png)
![Sequencer](seq_layout.png)

## 8. Limitations

The rows that the sign-off run still misses are listed in `signoff/pending` with their
reasons, and `doc/failures.md` records what was tried for each. At 10 uA the hold's servo
crosses at 2.5 to 3 MHz, because its integrator is sized for the loop at 5 mA, so the held
current at light load is still settling when the loop closes (LIGHT_HELD 20 ns after FIRE).
A request made while the loop is still recovering from a load step holds the recovery
current, and the level after such a hop is not checked by the testbenches. The timer's
maximum on-time, which ends a hop whose midpoint never comes, is 15.3 ns at tt drawn
against 12.2 ns on the schematic.
