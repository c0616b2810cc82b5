.. --------------------------------------------------------------------------
.. design_review.rst  Review findings and the runs that cover them
.. --------------------------------------------------------------------------

==========================
Autodrop design review
==========================

1. Findings on the plan
=======================

The plan was reviewed before design work by reviewers who had no part in it. Each finding
below gives its failing case in a line, its severity, the fix as built in the first cut, and
the testbench or figure that covers it. "tt" figures come from ``signoff sim`` or
``signoff run`` of ``signoff/autodrop.toml`` at the typical corner (1.8 V, 27 C) on the
schematic netlists. Runs at the other corners and with mismatch are summarised in the last
column where they were made.

.. list-table::
   :header-rows: 1
   :widths: 5 25 9 30 31

   * - No.
     - Failing case
     - Severity
     - Fix as built
     - Covered by, and what the first cut shows
   * - R1
     - The amplifier cannot hold G against Cc dV/dt during the discharge, so the pass device
       fights the dropper and 1.115 V comes after about 60 ns.
     - blocks downhop
     - Three phases decoded from FIRE and TRIP. In hold and restore the top plate of Cc
       floats, and a hold buffer in ``ad_ota`` keeps G on a 0.5 pF sample taken at FIRE.
       Cc is 0.65 pF.
     - ``downhop`` prints ``ipass_pre_ua`` and ``ipass_release_ua``: 57.9 uA and 42.5 uA at
       tt, 30 pF (43.4 uA is the load at 1.1 V), 46.8 uA at 15 pF. Hop 7.26 ns (30 pF) and
       3.99 ns (15 pF).
   * - R2
     - After release the gate is parked high and the load drains the output to about 1.03 V
       by 50 ns.
     - blocks landing_50ns, undershoot
     - The pass current is held through hold and restore at the share of its sample that
       the load needs at 1.1 V, and the loop closes when FIRE falls with G and DRV at one
       voltage.
     - ``downhop`` ``v50_err_mv``: 11.6 mV (15 pF) and 0.3 mV (30 pF) at tt. With mismatch
       the landing spreads far beyond the limit (section 4).
   * - R3
     - Reconnecting the loop moves Cc times 0.3 V into VDDINT after the release.
     - blocks landing_50ns
     - Cc kept at 0.65 pF. A restore follower in ``ad_ota`` drives DRV back to G after the
       trip, with Rz shorted in restore.
     - ``downhop`` ``v_release_v`` (at the trip) and ``v_release20_v``: 1.1185 V and
       1.1100 V (15 pF), 1.0996 V and 1.0970 V (30 pF) at tt. After FIRE falls the output
       rises about 18 mV over 90 ns before it settles (``func`` waveform at tt).
   * - R4
     - With both capacitors at 0 V the timer trips at once.
     - blocks downhop, function
     - TRIP is set only while MID is asserted, or by the maximum on-time of the C1 ramp.
     - ``func`` case with VDDINT at 1.04 V at the request: TRIP 2.23 ns after FIRE, before
       REP at 2.35 ns (tt). Guards printed by the ``ad_timer`` block testbench.
   * - R5
     - The up-hop cannot settle to 2% in 300 ns with the light-load output pole below the
       crossover.
     - blocks uphop
     - Cc 0.65 pF with Rz of 44 kOhm, whose zero cancels the light-load output pole.
     - ``uphop`` 224 ns (10 uA) and 192 ns (5 mA) at tt. It misses at ss_hot, 5 mA
       (365 ns), listed in ``signoff/pending``.
   * - R6
     - The quiescent budget left consumers out.
     - blocks quiescent
     - Timer sources and comparator tail switched by FIRE. Every consumer is counted.
     - ``iq`` 156.5 uA at tt against 160 uA. The amplifier (45 uA against 20 uA) and the two
       VGD rails (16 uA against 8 uA) exceed their budgets.
   * - R7
     - Cc and parasitics were left out of the hop budget, and VGD sags when the dropper gate
       is charged.
     - threatens downhop
     - Cc carries no current during the discharge. VGD rails decoupled by 18 pF each.
     - ``ad_driver`` block testbench: sag 6.8 mV, dropper 1.42 mA at 1.4 V and 1.32 mA at
       1.1 V at tt. ``downhop`` at ss_hot, 30 pF: 7.61 ns against a budget of 7.5 ns.
   * - R8
     - Switching VSET kicks VMID through a shared string.
     - blocks landing_50ns
     - VMID has a string of its own and 5 pF.
     - ``downhop`` ``vmid_cross_v`` 1.2492 V at tt. The midpoint comparator kicks 0.86 fC into
       VMID (``ad_cmp_mid`` block testbench) against 1 fC.
   * - R9
     - Fixed landing terms were root-sum-squared.
     - threatens landing_50ns
     - Fixed terms add at each corner and C_L.
     - ``downhop`` at every corner with ten fixed-seed mismatch samples (section 3).
   * - R10
     - At the steepest slope C1 gets almost no time.
     - threatens landing_50ns
     - Needs tau_OFF + t_dm + t_dt of 1.0 ns or less.
     - Not met. The midpoint comparator was made faster (t_dm 0.40 ns at tt), but t_dt is
       0.6 to 0.9 ns, so ``c1_window_ns`` is 0.50 ns at tt, 15 pF, 0.48 ns at ff_cold and
       0.07 ns at ss_cold, where the hop stays above 1.115 V. Listed in ``signoff/pending``.
   * - R11
     - The pass device's gate-drain capacitance moves a held gate.
     - blocks landing_50ns
     - The hold buffer holds G through restore, so G returns to its sample within about
       2 ns of the trip. The disturbance during the discharge is not absorbed.
     - ``downhop`` ``ipass_release_ua`` (R1).
   * - R12
     - With Cc close to C_G the light-load output pole falls below the crossover.
     - blocks uphop, phase_margin
     - Rz of 44 kOhm places the zero on that pole.
     - ``loop``: 50.2 deg worst at tt (30 pF, 10 uA, 1.1 V). 46.1 deg worst over the four
       corners (ff_cold).
   * - R13
     - At 5 mA the pass device is in triode and the loop slows.
     - blocks uphop
     - A 1:84 copy of the pass current, doubled, adds to the amplifier's tail.
     - ``uphop`` at 5 mA: 192 ns at tt, 365 ns at ss_hot (listed).
   * - R14
     - Holding G does not hold the pass current, because the held device's current rises as
       VDDINT falls.
     - blocks function
     - First cut: the auxiliary part of the pass device switched off in hold is 20 of 42
       fingers, which matches the rise at light load. A sensed hold is not built.
     - ``func`` prints ``heavy_vmin_v``: 0.897 V at tt on the 5 mA down-hop. Still open,
       listed under ``heavy_landing`` and ``heavy_undershoot``.
   * - R15
     - The boost at FIRE pulls charge from the sample.
     - blocks landing_50ns
     - No boost. The hold buffer runs at a constant 10 uA, because a boost step coupled
       6 mV into the sample through the buffer's gate-source capacitance.
     - ``downhop`` ``ipass_release_ua`` (R1).
   * - R16
     - Centring on all fixed terms left 3.5 mV above the undershoot limit.
     - threatens undershoot
     - The C2/C1 ratio is set by the source widths (18.8 um against 18 um), and the
       replica delay is trimmed to centre the release.
     - ``downhop`` ``vmin_v`` at tt: 1.098 V (15 pF), 1.090 V (30 pF). Without mismatch the
       lowest is 1.072 V (ss_hot, 30 pF).

2. Weaker concerns
==================

The weaker concerns below were left to the designers.

.. list-table::
   :header-rows: 1
   :widths: 5 35 60

   * - No.
     - Concern
     - Disposition and coverage
   * - W1
     - A missing TRIP lets the dropper take VDDINT to 0 V.
     - A ramp of its own trips the timer at its maximum on-time, 14.5 ns at tt
       (``ad_timer`` block testbench, not run at other corners). The watchdog lowers FIRE
       after 8 cycles (logic testbench).
   * - W2
     - A 5 mA down-hop with the pass device off would dip to 0.5 V.
     - Superseded by R14.
   * - W3
     - An NMOS pull-up from VGD loses a threshold at ss_cold.
     - The driver's final stage is a low-threshold transmission gate. tau_ON is 0.295 ns at
       ss_cold (``ad_driver`` block testbench).
   * - W4
     - The replica cannot follow the comparator delay as it changes with slope.
     - The midpoint comparator's output mirror leads the crossing slightly, which flattens
       t_dm to a 22 ps spread over 40 to 100 mV/ns at tt (34 ps at ss_hot).
   * - W5
     - Charge injection on C1 at the shortest window.
     - Matched switches on both capacitors and a dummy on C2 (``ad_timer``).
   * - W6
     - The CPU time of the sign-off run.
     - One whole-circuit down-hop takes 18 s of CPU and the function run 50 s at tt.
   * - W7
     - The amplifier's input pair has little headroom at 1.4 V at ss_cold.
     - V_DS minus V_DSAT of the input devices is 264 mV at ss_cold (``ad_ota`` block
       testbench).
   * - W8
     - READY after an up-hop is a fixed 32 cycles.
     - Kept. The up-hop settles in 224 ns at tt.
   * - W9
     - A watchdog exit joined DRV to G without a restore.
     - Still open: FIRE falling without TRIP goes straight to regulate. ``reset_hold``
       shows VDDINT back within 2.3 mV of 1.4 V 300 ns after a reset in hold at tt.
   * - W10
     - The model left out the Cc charge.
     - The model is not built yet.
   * - W11
     - A tail boost alone cannot take a pair to 1 mS.
     - No boosted pair is used. The hold buffer and the restore follower are separate
       followers.

3. Cases from a second review
=============================

A second reading of the plan found the cases below. Each is kept as a row of the project's
own configuration. Figures come from ``signoff run signoff/autodrop.toml`` on the schematic
netlists with the dropper extracted.

.. list-table::
   :header-rows: 1
   :widths: 5 35 25 35

   * - No.
     - Case
     - Row
     - Status
   * - S1
     - A 10% hold error at 5 mA lets the output fall towards 0.99 V after the trip.
     - ``heavy_landing``, ``heavy_undershoot``
     - Open. The loop now closes about 4 ns after TRIP at 5 mA, so tt holds (29.5 mV at
       50 ns, lowest 1.075 V), but the held current runs -21% to +16% over the corners
       (``hold_sweep``), so ss_hot misses landing (89 mV) and ff_cold and ss_cold miss
       undershoot (1.016 and 1.041 V).
   * - S2
     - An NMOS follower cannot restore DRV when G is near 0.3 V at heavy load.
     - ``hold_stability`` at 5 mA
     - Closed. Both followers have complementary input pairs; ``hold_loops`` opens each at
       10 uA and 5 mA, 72.4 deg worst (ff_cold).
   * - S3
     - The phase margin may dip between the end loads.
     - ``phase_margin_midload``
     - Closed. 47.3 deg worst (ss_cold, 1 mA, 30 pF, 1.1 V), from the smaller restore pair
       and switched-finger follower on G.
   * - S4
     - FIRE falling without TRIP skips the restore phase.
     - ``reset_in_hold``
     - Open in the circuit, but the output recovers: 2.0 mV from 1.4 V at 300 ns at tt,
       4.7 mV at worst (ff_cold).

4. Review of the first cut
==========================

A review of the first cut found the faults below. Each gives its severity, the fix as built
and the run that now covers it. Figures come from ``signoff run signoff/autodrop.toml``
with the dropper, driver, replica and timer extracted and the other blocks on their
schematics.

.. list-table::
   :header-rows: 1
   :widths: 5 25 10 30 30

   * - No.
     - Failing case
     - Severity
     - Fix as built
     - Covered by, and what it shows
   * - C1
     - The midpoint comparator's offset, tens of millivolts, sets the landing.
     - blocks landing_50ns
     - Pair 40/0.3 um, low-threshold loads and mirrors 8/0.6 um, NMOS mirror 3/0.7 um, 175 uA
       more tail while FIRE is high. It stays continuous-time.
     - Row ``midpoint_offset`` (``cmp_block``, 20 samples): 2.87 mV at tt, 3.22 mV at
       ss_cold, against 3 mV; listed after three attempts (Design failures, sections 16, 18
       and 35). Row ``midpoint_delay``: 0.48 to 0.53 ns against 0.40 ns; listed. The kick
       into VMID is 16 fC against 1 fC.
   * - C2
     - The dropper's gate level comes from one small diode, so the 30 pF discharge runs
       24.7 to 69.9 mV/ns over the samples.
     - blocks downhop at 30 pF
     - The reference is a stack of 16 in series of 16 dropper units, drawn in the
       dropper's own array; the dropper has 256 units of 0.42/0.35 um; the bias cell's
       IBIAS mirror is 16/4 and 8/4 um.
     - Row ``dropper_spread`` (``dropper_block``, 20 samples): 3.70% at tt, 3.94% at
       ss_cold from IBIAS; listed, the rest is the IBP line's 4/1 um mirror. ``downhop``:
       every nominal 30 pF hop within 7.26 ns.
   * - C3
     - Fixed delays eat the fall to the midpoint: the C1 window is 0.07 ns at ss_cold.
     - blocks downhop
     - Timer with four 50 fF units for each capacitor, a 12/0.3 um comparator pair and a
       two-gate trip path; driver with a TRIP pull-down and a 24 um switch; replica loaded
       by nfet gates, so it follows the transistors and not the MIM corner.
     - ``downhop`` ``c1_window_ns`` at 15 pF: 0.52 ns or more at the nominal corners. The
       drawn timer's t_dt is 0.26 to 0.96 ns over corners and windows of 0.5 to 5 ns
       (``timer_block``, flat extraction), so tau_OFF + t_dm + t_dt stays above 1.0 ns at
       ss_cold and ss_hot. Row ``timer_spread``: 82 and 101 ps against 60 ps; listed
       (Design failures, sections 40 and 50). Landing over the nominal corners 1.086 to
       1.095 V, at 15 and 30 pF.
   * - C4
     - The held pass current is trimmed for light load and is 12% low at 5 mA.
     - blocks heavy_landing, heavy_undershoot
     - First cut: 20 switched fingers one Vsg above G during the hop. Replaced by the
       sensed hold of section 8 (D1).
     - ``hold_sweep`` at 10 uA, 100 uA, 1 mA and 5 mA at every corner, now read 20 ns
       after FIRE; rows ``held_current_heavy`` (met) and ``held_current_light`` (listed),
       see D1.
   * - C5
     - At the join the pass gate jumps about +0.10 V and the output creeps 18 mV.
     - degrades landing_50ns
     - The join now comes at FIRE's fall with DRV already at G, because the Miller-plate
       follower drives DRV through the whole hop (section 8, D2).
     - ``downhop`` and ``func`` print ``peak_after_close_v``; ``landing_decades`` and the
       locked landing rows, see D1 and D2.
   * - C6
     - The sequencer's outputs reach the macro from ideal bridge edges.
     - test gap
     - Each output goes through ``sky130_fd_sc_hd__buf_4``, the flow's port buffer
       (``spice/ad_seq_io.spice``), and FIRE is distributed in the core by a buf_8.
     - Every whole-circuit testbench.
   * - C7
     - The lock's header named its source by file name and used a word that the project's
       files do not use.
     - document
     - The locked limits are copied again, with the row ``hold_stability``.
     - ``signoff lock`` in every run.

The hold follower, the Miller-plate follower and the hold servo are each opened by a Tian
probe of their own in ``hold_loops`` (section 9 gives how its held nodes are pinned). ``hold_sweep`` pulls VDDINT to
1.1 V through a switch model in place of the dropper, which is a testbench stimulus and not
part of the macro.

5. Drawn core
=============

``layout/draw.tcl`` draws the four leaves that the specification names. Each signs off in
a configuration of its own, with one row on the block alone, zero DRC errors in KLayout and
Magic and an LVS match. The table gives what each run showed.

.. list-table::
   :header-rows: 1
   :widths: 14 40 30 16

   * - Leaf
     - Drawing
     - Row, drawn
     - Verdict
   * - ad_dropper
     - 256 fingers and the 16 by 16 reference stack as one array of identical units, one
       stage of the stack in the middle of each row, taps in every row, guard ring on S
     - ``sink_current`` 1.31 to 1.33 mA against 1.2 to 1.5 mA
     - SIGNOFF PASS
   * - ad_driver
     - one row over a metal2 channel, gate logic at the left with the NAND's PMOS and NMOS
       side by side, the switch pair last, 18 pF of MIM below
     - ``gate_rise`` 0.287 ns at ss_cold against 0.3 ns
     - SIGNOFF PASS
   * - ad_replica
     - the drawn driver and dropper array placed whole, and a delay row whose loads are
       nfet gates
     - ``rep_delay`` 1.46 to 2.15 ns against 1.2 to 2.7 ns
     - SIGNOFF PASS
   * - ad_timer
     - sources interleaved ABBAABBA, comparator centre-symmetric, C1 and C2 in one
       common-centroid row DABBAABBAD with dummies
     - ``timer_hold_without_mid`` 1.8 to 6.3 mV against 0.2 V
     - SIGNOFF PASS

Every whole-circuit testbench of ``signoff/autodrop.toml`` simulates the dropper, the driver,
the replica and the timer extracted (capacitance only). ``make extract`` writes those netlists with
Magic, with parallel fingers merged and ``mult`` set to the finger count so that the kit
still scales each device's mismatch by its whole area; signoff checks each against the
schematic. The drawn timer first ran slower than its schematic and shrank the C1 window at
ss_cold below 0.5 ns (Design failures, sections 42 and 50 to 52); with its channel packed
and its comparator and steering gates sized for the wiring, the window there is 0.52 ns at
15 pF. The planted layout fault, a row of drain vias left out of the
dropper, is caught by LVS; the planted circuit fault, the comparator's boost switch tied
on, by the row ``quiescent``.

6. Crossings
============

Each block's testbench and the whole-circuit down-hop were run once, outside CI, at eight
crossings of the operating ranges beside the typical corner, on the macro as it now stands:
``make crossings``, with the dropper, driver, replica and timer extracted as in the macro's
configuration, the block testbenches including ``pass_device`` and ``hold_sweep``, and the
down-hop at 15 and 30 pF and at 10 uA, 1 and 5 mA. The table gives the process, supply,
temperature and passives of each crossing and its main figures.

.. list-table::
   :header-rows: 1
   :widths: 16 9 8 8 9 9 10 11 20

   * - Crossing
     - Dropper at 1.1 V (mA)
     - tau_ON (ns)
     - t_dm (ns)
     - Amplifier offset (mV)
     - Gate below VDD at 10 uA (mV)
     - Held error 10 uA (uA), 5 mA (%)
     - 50 ns error, worst (mV)
     - Lowest level 15 / 30 pF, worst of 10 uA to 5 mA (V)
   * - tt, 1.80 V, 27 C
     - 1.44
     - 0.20
     - 0.52
     - 6.4
     - 825
     - +5.7, +0.9
     - 13.1
     - 1.091 / 1.087
   * - ss, 1.95 V, 85 C, high
     - 1.43
     - 0.21
     - 0.56
     - 9.5
     - 712
     - +7.6, +1.2
     - 22.0
     - 1.079 / 1.081
   * - ss, 1.95 V, -40 C, high
     - 1.59
     - 0.19
     - 0.52
     - 5.3
     - 998
     - +0.6, +0.9
     - 13.2
     - 1.080 / 1.081
   * - ff, 1.71 V, 85 C, low
     - 1.36
     - 0.20
     - 0.49
     - 7.3
     - 672
     - +9.1, +1.5
     - 21.0
     - 1.076 / 1.082
   * - ff, 1.71 V, -40 C, low
     - 1.50
     - 0.17
     - 0.48
     - 3.5
     - 959
     - +0.1, +0.4
     - 6.2
     - 1.083 / 1.090
   * - ff, 1.95 V, 85 C, low
     - 1.37
     - 0.16
     - 0.52
     - 9.4
     - 665
     - +9.7, +1.0
     - 15.5
     - 1.076 / 1.085
   * - ss, 1.71 V, -40 C, low
     - 1.56
     - 0.29
     - 0.53
     - 2.9
     - 1016
     - +0.3, +0.6
     - 18.6
     - 1.083 / 1.085
   * - ff, 1.95 V, -40 C, high
     - 1.53
     - 0.13
     - 0.48
     - 5.8
     - 940
     - -1.2, +0.7
     - 10.2
     - 1.076 / 1.084
   * - ff, 1.71 V, 85 C, high
     - 1.36
     - 0.20
     - 0.49
     - 7.5
     - 656
     - +5.3, +1.5
     - 17.4
     - 1.085 / 1.086

Every block keeps its function and every down-hop holds at every crossing: the hop at
10 uA takes 7.9 ns at most, the level 50 ns after the request is 22.0 mV from 1.1 V at
most, and the lowest level is 1.076 V or more, at every load (rerun with the regulated
VGD rails). The fast, hot crossings,
which failed in the earlier run of this section (made before the drawn timer, the drain
sensor and the new pass device were in the macro, the regulator 219 to 440 mV high at
10 uA), now hold: the pass device leaks 0.08 nA or less with its gate at VDD, and at
10 uA the gate sits 0.66 V or more below VDD, well inside the amplifier's range. The
held current at 10 uA, 20 ns after FIRE, spreads from -1.2 to +9.7 uA over the crossings,
as at the sign-off corners (``held_current_light`` in ``signoff/pending``). No crossing
needed a row of its own.

7. Model, sequencer flow and planted faults
===========================================

The landing model, the sequencer's flow and the last two planted faults were checked as
below. Each line gives the case that was worked through, its severity, what was built, and
the run that covers it.

.. list-table::
   :header-rows: 1
   :widths: 5 25 10 30 30

   * - No.
     - Failing case
     - Severity
     - Fix as built
     - Covered by, and what it shows
   * - M1
     - A model fed from block testbenches alone can agree with the transistors by
       cancellation, because each block is loaded otherwise than in the core.
     - model only
     - The command bench ``model`` runs the parameter decks and the whole-circuit
       ``downhop`` at the same corner and C_L, and prints every parameter beside
       ``landing_diff_mv``.
     - Row ``model_agreement`` at tt, 15 and 30 pF: -1.2 mV (15 pF) and -1.0 mV (30 pF). ``make landing`` at
       the other corners: -2.4 to +8.6 mV at 15 and 30 pF, the largest at ss_cold, 15 pF (Design
       failures, sections 45 to 49).
   * - M2
     - The timer trips early when the C1 window is short (t_dt falls to 0.1 ns or less
       below 0.25 to 0.5 ns of window), so a hop whose window lies near that edge lands
       high.
     - degrades landing_50ns
     - The drawn timer's comparator pair doubled to 12/0.3 um, its channel packed so that the
       latch and steering nets run on short tracks (Design failures, sections 50 to 52).
     - ``model/timer_windows.sp`` inside the model bench (t_dt at eight windows from 0.1 to
       2 ns) and ``downhop`` ``c1_window_ns``: t_dt 0.19 to 0.74 ns at every window and corner, no collapse (``make landing``); C1
       window at 15 pF 0.52 ns (ss_cold) to 0.90 ns (ff_cold) in ``signoff run``.
   * - M3
     - A circuit slip in the joining of the blocks, such as the timer's REP pin on FIRE,
       moves the transistors but not the block testbenches.
     - test gap
     - Planted fault ``fault_circuit_model`` (``tests/faults/timer_rep_on_fire.patch``).
     - Caught by ``model_agreement`` in every ``signoff run``.
   * - L1
     - TRIP is asynchronous to the 100 MHz clock; a hop that ends on the synchroniser's
       first stage lowers FIRE a cycle early and can go metastable.
     - blocks function
     - Two-flop synchroniser in ``rtl/ad_seq.sv``; TRIP is a false path into its first
       stage in ``flow/ad_seq.sdc``. Planted fault ``fault_logic``
       (``tests/faults/trip_one_stage.patch``) ends the hop on the first stage.
     - Caught by ``logic_bench`` (the self-checking testbench counts 5629 failures).
   * - L2
     - The sequencer must route without violation and keep positive slack at the slow and
       fast corners with a 5% derate.
     - blocks release
     - ``flow/run.sh``: the stock flow on sky130hd with CORNERS = slow fast, then
       ``flow/report.tcl`` with one Liberty loaded at a time and ``set_timing_derate``
       0.95 and 1.05 on the routed parasitics.
     - Rows ``setup_slack``, ``hold_slack`` and ``route_violations``: 5.545 ns, 0.089 ns and 0 (75 cells, 799.5 um2).

8. Review of the drawn core: the regulator
==========================================

A review of the drawn core, the model and the flow found the faults below in the
regulator around the hop (D1 to D4) and in the project's records (D5 to D7). Figures come
from ``signoff run signoff/autodrop.toml`` on the macro as it now stands, with the
dropper, driver, replica and timer extracted and the other blocks on their schematics,
unless a line names another run. The first run against the five-corner lock, before any
change, passed 10 of 29 items.

.. list-table::
   :header-rows: 1
   :widths: 5 25 10 30 30

   * - No.
     - Failing case
     - Severity
     - Fix as built
     - Covered by, and what it shows
   * - D1
     - At 1 mA the held pass current is about 10% short of the load's need at 1.1 V, so
       VDDINT falls about 5 mV/ns after TRIP, then the loop overshoots (50 ns error up to
       109 mV, lowest level 0.962 V over the corners at 1 and 5 mA).
     - blocks landing_50ns_loads, undershoot_loads
     - A sensed hold in ``ad_pass``: a sense copy of two pass fingers, its drain held at
       VOUT between hops and at the ladder's 1.1 V tap (VLO) in the hop by an equalizer, a
       14-unit copier that sinks 11/14 of the sampled sense current in the hop, and a servo
       that moves G through the hold follower (input F) until the sense device carries
       that current. The hold lasts until FIRE falls.
     - Locked rows ``landing_50ns_loads`` (21.6 mV worst, ss_hot, 30 pF, 5 mA) and ``undershoot_loads``
       (1.0755 V lowest, ff_hot, 15 pF, 5 mA); project rows ``landing_decades`` and ``undershoot_decades`` print the
       landing and lowest level at 10 uA, 100 uA, 1 mA and 5 mA at every corner
       (21.6 mV or less, 1.0755 V or more); ``hold_sweep`` reads the held current 20 ns after FIRE: 1 and
       +0.70 to +2.04% at 5 mA and -0.62 to +0.67% at 1 mA; ``held_current_light`` is listed (-2.4 to +9.7 uA at 10 uA).
   * - D2
     - At 5 mA the loop's closing overshoots to 1.17 to 1.28 V.
     - blocks heavy_landing
     - The Miller-plate follower drives DRV to G through the whole hop with Rz shorted,
       so Cc's charge is drawn during the discharge and none returns after the release;
       the join comes with FIRE's fall, when G already carries the load's need at
       1.1 V. The TRIP-driven join delay is gone (Design failures, section 62).
     - ``downhop`` and ``func`` print ``close_ns`` (TRIP to the loop's closing) and
       ``peak_after_close_v``; rows ``heavy_landing`` (22.2 mV worst) and ``heavy_undershoot``
       (1.090 V lowest) are met.
   * - D3
     - At ff, 85 C the low-threshold pass device and the GA follower leak more than the
       minimum load takes, so VDDINT stands at 1.62 to 1.84 V at 10 uA.
     - blocks every row at ff_hot
     - ``pass_device`` prints drive and leakage per um for pfet_01v8, its lvt and hvt
       flavours at every length (Design failures, section 54). The pass device is
       pfet_01v8 at L 0.25, 88 fingers of 4 um; the GA split and its follower are gone.
       At 10 uA the gate sits 0.66 to 1.02 V below VDD at the crossings (``ota_block``),
       so the amplifier's pull-up stays in saturation.
     - Project rows ``pass_drive`` (20.4 uA/um at ss_cold against 14.4) and ``pass_leakage`` (0.08 nA with the
       pass cell held off at ff_hot); every locked row at ff_hot is met but for the
       mismatch rows listed in ``signoff/pending``.
   * - D4
     - At ss_hot and 5 mA the regulator stands in dropout at 1.38 V, so the up-hop settles
       in 368 ns.
     - blocks uphop, function
     - The larger pass device keeps G at 0.34 V or more at 5 mA from 1.71 V; the output
       cascode mirror is 8/2 and 8/0.5 um so that it stays saturated there, and the
       pull-up mirror (1.9/1 against 2/1 um) gives an offset that grows with the adaptive
       tail and offsets the finite gain (Design failures, section 60).
     - Row ``headroom``: 1.4002 V (ss_cold); ``uphop``: 287 ns worst (ss_hot, 5 mA); ``function``: 0 errors at every
       corner.
   * - D5
     - Met rows stand on thin margins (phase margin 45.2 deg, headroom 9.9 mV), and the
       release level spreads with sigma 10 to 17 mV over seeds beyond the locked ones.
     - threatens landing_50ns, undershoot
     - Phase margin: Cc 0.8 pF with Rz 44 kOhm and a halved adaptive tail (Design
       failures, section 61). The release level's spread is left to the next piece of work,
       which takes the timer, the midpoint comparator and the dropper current's spread.
     - ``phase_margin`` 51.4 deg, ``phase_margin_midload`` 53.8 deg, ``hold_stability``
       54.8 deg, each at least 3 deg above 45 deg at every point; ``headroom`` 30 mV above
       1.37 V. README section 2 gives every row's margin and names the thin ones. The
       spread over extra seeds is not rerun here.
   * - D6
     - The crossings were run before the drawn timer and the drain sensor were placed.
     - test gap
     - ``make crossings`` now includes the drawn timer, the pass device's bench and the
       down-hop at 10 uA, 1 and 5 mA.
     - Section 6, rerun on the macro as it now stands.
   * - D7
     - ``layout/draw.tcl`` is a one-row generator, and matched groups other than C1 and
       C2 are placed by its row order.
     - drawing rule
     - Not changed. The driver, dropper and replica were redrawn for the regulated VGD
       rails in the same row procedure, with the rail's mirror units on one well between
       the halves of the 1:6 copy and the follower beside its level diode.
     - The four drawn blocks still end SIGNOFF PASS in their own configurations.
   * - D8
     - Down-hops at READY's rate ran VGD down, 11.3 ns by the sixth hop.
     - blocks downhop
     - Regulated VGD rails; TRIP opens the switch's nfet (Design failures, section 64).
     - ``hoptrain_*`` rows: 7.69 ns worst; ``rail_phase_margin``, ``rail_startup``.

9. Review of the sensed hold
============================

The planned change (pass device, sensed hold, followers) was reviewed before it was built,
by reading and hand calculation, against the specification and the architecture. The
review worked the normal down-hop at 10 uA, 1 mA and 5 mA at each corner, the up-hop, the
hold's own stability, headroom at ss_cold and ff_hot, charge injection and the quiescent
budget, and stopped at five serious faults. Each is listed with the fix as built and the
run that covers it.

.. list-table::
   :header-rows: 1
   :widths: 5 25 10 30 30

   * - No.
     - Failing case
     - Severity
     - Fix as built
     - Covered by, and what it shows
   * - P1
     - With the new pass device G in the hold sits at 0.34 to 0.74 V at ss_cold; the hold
       follower's regular-threshold halves then leave a gap (0.51 to 0.75 V) in which
       neither tail is saturated.
     - blocks hold_stability, landing_50ns_loads
     - Both halves of the hold follower have low-threshold 8/0.5 um pairs, with mirrors
       sized for the boosted tails (Design failures, section 57).
     - ``hold_loops``: hold follower margin 101 deg or more at every corner, 10 uA and 5 mA.
   * - P2
     - The hold loop as planned crosses at 300 to 400 MHz at 5 mA, faster than its
       follower can follow, leaving 5 to 10 deg.
     - blocks hold_stability
     - 1 pF on the copier node X, a 0.1 pF level shift, and follower tails that grow with
       IADAPT in the hop.
     - ``hold_loops`` opens the servo between the level shift and the follower input:
       54.8 deg or more at 5 mA (crossing 40 to 69 MHz), 89 deg or more at 10 uA (crossing 1.9 to 4.1 MHz).
   * - P3
     - Opening three copier drains pulls charge off the held gate H, so the held current
       comes out 10 to 18% low at 1 and 5 mA.
     - blocks undershoot_loads
     - The three units keep their drains on X; their gate node is opened from H by hopb
       and grounded by hopd only after hopb has fallen, with half-size dummies on H and
       1 pF of MIM there (Design failures, section 56).
     - ``hold_sweep`` at 1 and 5 mA, 20 ns after FIRE: -0.62 to +0.67% and +0.70 to +2.04%.
   * - P4
     - A 1 pF level shift from G to X between hops adds about 1.8 pF to G and takes the
       main loop's margin to 25 to 30 deg.
     - blocks phase_margin
     - The level shift is 0.1 pF (7x7 um MIM).
     - ``loop`` at every corner and load: 51.4 deg worst.
   * - P5
     - The equalizer cannot step the sense drain from 1.4 to 1.1 V in time, so the held
       current is up to 16% high at 5 mA.
     - threatens landing_50ns_loads
     - A 4/1 um tail boost in the hop, mirrors of L 2 um, 0.4 pF on Y and 110 fF from
       hopb onto Y, which steps Y with the drain (Design failures, section 58).
     - ``hold_sweep`` (D within 3 mV of its target in both phases on the prototype);
       ``landing_50ns_loads`` 21.6 mV worst.

The review also noted three weaker concerns. The hold samples whatever current flows at
FIRE, so a request made while the loop is still recovering from a load step (``func`` at
905 ns) holds a recovery current; ``func`` checks only that this hop trips before REP, and
the level after it is not checked; this is left open. A FIRE that falls without TRIP
joined DRV to G with no restore; the Miller-plate follower now drives DRV to G through the
whole hop, so every exit joins at one voltage (``reset_hold``: 7.0 mV worst). ``hold_loops``
needs the held nodes pinned to have a DC point; the follower input is tied to the pre-hop
gate (1 Ohm for the followers, 1 GOhm for the servo) and the copier closes through 1 MH,
so its DC point is the sample phase's and its loop is open above a few Hz.

Two more faults came up while the hold was built. The boosts that switch on at the hop
were first mirrored from IBN and kicked it by about 6 mV more than before, which moved the
timer, replica and comparator and raised the landing by about 5 mV at tt, so that the
model's agreement fell to -10.4 mV; the boosts now come from a line of their own (ibh,
a vcp copy into a 1/1 diode with 1 pF). The
sense fingers were first 1 um wide, whose narrow-width threshold shift made the sense
ratio differ by 4% between the two gates (Design failures, section 55).
