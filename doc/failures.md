# Design failures

Each note gives the symptom, its cause, the fix and the run that showed it. Runs marked
"prototype" were plain ngspice transients of a SPICE draft of ad_ota and ad_pass at tt
(1.8 V, 27 C) that preceded the schematics; they are not kept in the tree.

The rows still missed are listed below with their best figure from the last
``signoff run signoff/autodrop.toml`` and the sections that record what was tried.

| Row | Best figure | Attempts recorded |
|---|---|---|
| landing_50ns, undershoot (mismatch samples) | 45.2 mV (5 of 100 samples outside); 13 of 100 samples below 1.067 V, lowest 1.0491 V | 16, 23, 34, 38, 40, 50 to 52, 59, 64 |
| held_current_light | -2.4 to +9.7 uA 20 ns after FIRE | 59 |
| held_current_heavy | +2.04% at ss_hot | 63 |
| dropper_spread | 4.32% at ss_cold | 19, 20, 21, 64 |
| timer_spread | 101 ps at ss_cold | 22, 40, 41, 50 |
| midpoint_offset | 3.22 mV at ss_cold | 16, 18, 35 |
| midpoint_delay | 0.53 ns | 12, 17, 18 |

## 1. Regulator output stuck 170 mV high

- Symptom: with VSET at 1.1 V, VDDINT sat at 1.27 V (prototype, regulate only, 30 pF, 10 uA).
- Cause: the amplifier's PMOS loads were regular-threshold devices. At light load the pass
  gate must sit within 0.3 V of VDD, and the output mirror went into triode before G got there.
- Fix: low-threshold PMOS loads and mirrors with L = 1 um.

## 2. Offset of 150 mV from a degenerated input pair

- Symptom: VDDINT 150 mV above VSET in regulate (prototype).
- Cause: the pair was degenerated to a Gm of 14 uS at 20 uA. Any mirror error of a few
  percent of 10 uA then needs a large input difference to balance.
- Fix: no degeneration. The pair runs in weak inversion and 1:10 output mirrors set Gm near
  20 uS, with a cascoded NMOS output mirror. The systematic offset is now +4 mV
  (block bench ad_ota, tt, schematic).

## 3. Up-hop overshoot of 40 mV

- Symptom: the up-hop at 30 pF, 10 uA rang at about 6 MHz and overshot by 40 mV (prototype).
- Cause: with Cc = 0.5 pF and Rz = 115 kOhm the third pole, 1/(Rz Cc C_G/(Cc + C_G)),
  fell below the unity-gain frequency.
- Fix: Cc = 0.65 pF and Rz = 44 kOhm, which cancels the light-load output pole and keeps
  the third pole above the crossover. The overshoot fell to 9 mV (prototype).

## 4. Output driven to 1.73 V when the loop closed after a hop

- Symptom: after FIRE fell, G dived 0.35 V and VDDINT rose to 1.73 V (prototype, 15 pF).
- Cause: the main amplifier was boosted for the hold. When the boost switched off, the gate
  node of its NMOS output mirror still held the boosted level and sank G hard.
- Fix: a separate hold buffer in ad_ota. The main amplifier is never boosted and follows G
  while FIRE is high, so its output already sits at G when the loop closes.

## 5. Hold buffer too slow to wake

- Symptom: G was pulled 35 mV up at FIRE and the hold buffer took 3 ns to settle (prototype).
- Cause: the buffer's tail was off when idle, so its output floated to VDD.
- Fix: a 10 uA trickle keeps the buffer biased as a follower of G.

## 6. Sample kicked by the buffer input

- Symptom: the held sample of G fell 60 mV at FIRE (prototype).
- Cause: the buffer input floated in regulate and shared its charge with the sample.
- Fix: the buffer input is joined to G in regulate, so it already sits at the sample's level.

## 7. Bias line collapsed by the boost

- Symptom: every mirror lost its current for about 3 ns after FIRE (prototype).
- Cause: the boost source was a 40 um mirror of IBN switched at its source; its gate
  capacitance kicked the IBN line.
- Fix: the boost device is gated by FIRE itself, so IBN sees no switched gate.

## 8. Loop joint open in regulate

- Symptom: VDDINT at 1.53 V with VSET at 1.4 V (prototype).
- Cause: the FIRE delay chain in ad_pass had an even number of inversions, so its complement
  had the wrong sense and the joint of DRV and G was open in regulate.
- Fix: three inverters, then one more for the true sense.

## 9. Held pass gate does not hold the pass current

- Symptom: with G held exactly, the pass current at 1.1 V came out 43% above its value at
  1.4 V at light load, 20% at 2 mA and 27% at 5 mA (prototype, DC sweep of the pass device).
- Cause: drain-induced barrier lowering of the short low-threshold pass device.
- Fix for the first cut: the auxiliary part of the pass device, switched off while FIRE is
  high, is 20 of 42 fingers rather than 3 of 14, so the held current matches the light-load
  need. At 5 mA the held current is then about 12% low (3.46 mA against 3.93 mA), and
  VDDINT settles near 0.96 V until the loop closes. A sensed hold with a matched drain is
  the intended fix and is listed as open.

## 10. Gate disturbed during the discharge

- Symptom: G fell 70 mV while VDDINT fell 0.26 V, even with the hold buffer active
  (prototype, 15 pF).
- Cause: the pass device's gate-drain capacitance is about 0.17 pF, so the disturbance
  current is about 15 uA at 90 mV/ns, beyond a buffer of a few hundred uS.
- Fix: the buffer keeps holding G through the restore phase, and restoring DRV moved to a
  follower of its own. G returns to its sample within about 2 ns of the trip.

## 11. Sample dragged by the buffer's source node

- Symptom: the sample fell 25 mV during the discharge (prototype).
- Cause: the buffer's source node followed G down and coupled into the 0.2 pF sample
  through the input device's gate-source capacitance.
- Fix: a 0.5 pF sample and input devices of 8 um by 1 um.

## 12. Comparators three times too slow for the mirror timer

- Symptom: t_dm of 0.78 ns and t_dt of 0.9 ns at tt (``ad_cmp_mid`` and ``ad_timer`` block
  testbenches), so the C1 window at tt, 15 pF was 0.09 ns and negative at ss_cold and
  ss_hot, 15 pF. Those hops tripped at MID and landed up to 80 mV high (``signoff run``,
  ``downhop``).
- Cause: each comparator charged its high-impedance node with about 15 uA, and the input
  overdrive of a 40 to 100 mV/ns ramp grows too slowly for that.
- Fix: the midpoint comparator gets 20 uA more tail while FIRE is high, switched at the
  drain of its source so IBN sees no kick, and smaller input devices; t_dm is now 0.40 ns
  at tt. The timer ramps at about 90 mV/ns instead of 55. t_dt is still 0.6 to 0.9 ns.

## 13. Timer kicked its own bias line

- Symptom: C2 charged about 10% slower than C1 (``ad_timer`` block testbench).
- Cause: the current sources were switched on at REP and at MID, and each start kicked IBP
  by about 10 mV.
- Fix: both sources start at FIRE and NMOS switches at their drains steer the current into
  C1 or C2 or dump it.

## 14. Input buffers shorted by the level above

- Symptom: no TRIP vector in the first whole-circuit run, and VDDINT fell to 0 V.
- Cause: ngspice names are not case-sensitive, so the buffered internal nets fire, trip and
  sel_lo were the ports FIRE, TRIP and SEL_LO themselves, and every kit buffer drove its own
  input.
- Fix: internal nets fire_int, trip_int and sel_int.

## 15. Testbench checks that never failed

- Symptom: five function checks failed with the figures inside their limits.
- Cause: in an ngspice control section, ``>`` and ``<`` redirect output to a file, so
  ``let e = a > b`` wrote a file and left e equal to a.
- Fix: the comparisons use ``gt`` and ``lt``.

## 16. Midpoint comparator offset of tens of millivolts

- Symptom: sigma of the input offset 36 mV and mean -23 mV over 20 seeds at tt (block
  testbench ``cmp_block``); the landing at 50 ns spread 2 to 162 mV over the locked samples.
- Cause: a 4/0.15 um pair, 1.5/0.15 um loads and a 0.6/0.15 um NMOS mirror, whose threshold
  spread the kit multiplies by up to three at such small sizes.
- Fix: pair 40/0.3 um, low-threshold PMOS loads and mirrors 8/0.6 um, NMOS mirror 3/0.7 um.
  Sigma is 2.87 mV at tt and 3.22 mV at ss_cold (``cmp_block``, 20 samples), against 3 mV.

## 17. Comparator pair pushed into triode by its loads

- Symptom: D1 at 0.71 V and the pair in triode at tt (prototype runs of the comparator deck).
- Cause: regular-threshold PMOS loads need 1.37 V of Vsg at 20 uA, 1.45 V at ss_cold.
- Fix: low-threshold PMOS loads.

## 18. Comparator stages that matched well but were slow

- Symptom: a three-stage comparator with a low-threshold preamplifier reached sigma 2.3 mV
  and a systematic offset of -0.75 mV, but t_dm 0.91 to 0.98 ns at tt; a ratio-matched second
  stage gave 0.2 to 0.7 mV of systematic offset but a spread over slopes of 157 to 178 ps
  (prototype runs of the comparator deck at four corners).
- Cause: the first stage lags its load gates by 0.23 to 0.4 ns, and without the leading
  offset of the first cut the output slews from the rail as one over the square root of slope.
- Fix: the first cut's topology was kept with larger devices. t_dm is 0.44 to 0.53 ns and the
  spread 16 to 46 ps, both beyond their limits and listed.

## 19. Reference stack 40% strong

- Symptom: a stack of 16 in series of 16 dropper units at 5 uA set VGD 34 mV above one unit,
  giving 2.15 mA of dropper current instead of 1.54 mA (prototype deck, tt).
- Cause: the stacked units see almost no drain-induced barrier lowering, and body effect
  raises their threshold.
- Fix: the stack runs at about 3.6 uA.

## 20. Dropper current spread over corners

- Symptom: 1.28 to 1.67 mA over the four corners (``dropper_block``).
- Cause: drain-induced barrier lowering at ff_cold, and an IBN copy whose ratio moved with the
  corner when it was short or narrow.
- Fix: dropper units of 0.42/0.35 um and a 4.2/14 um IBN copy. The current is 1.29 to 1.37 mA
  at 1.1 V after the VGD sag at every corner (``driver_block``).

## 21. Dropper current spread from the bias cell

- Symptom: sigma/mean of the dropper current 5.9% at tt from IBIAS through the bias cell,
  against 1.8% on a fixed IBN line (``dropper_block``, 20 samples).
- Cause: the 2/1 and 4/1 um mirrors of ad_bias. Scaling them to 6/3 and 12/3 um brought the
  spread to 3.2% but moved every block's bias by up to 35%, because the other blocks mirror
  those diodes with 1 um devices (the dropper current fell from 1.42 to 0.94 mA and ``iq``
  from 151 to 124 uA).
- Fix, in part: the IBIAS mirror inside the bias cell (MN1 and MN2, which no other block
  copies) at 16/4 and 8/4 um. The spread fell from 4.5% to 3.6% at tt and from 4.9% to 3.85%
  at ss_cold (``dropper_block``, 20 samples, driver and dropper drawn). The IBP diode and its
  copy stay at 4/1 um, because every block mirrors that line with 1 um devices, and they
  give most of the rest. The row ``dropper_spread`` stays listed.

## 22. Timer tripped before C2 crossed C1

- Symptom: t_dt at a 1 ns window of -0.52 ns at ss_cold, and a release at 1.157 V in the
  whole circuit (``timer_block``, ``downhop`` at ss_cold, 15 pF).
- Cause: tail-kick pedestals on C1 and C2 and an 18 mV step of C1 at MID, with too little
  comparator margin.
- Fix: a 2.6/2 pull-up mirror in the comparator, which keeps t_dt flat over windows.

## 23. Replica tracked the wrong way over corners

- Symptom: the bias-timed discharge of the replica took 1.56 ns at ss_hot against 1.61 ns at
  tt, while the delays it stands for grow by 32% at ss (``replica_block``).
- Fix: a loaded inverter behind the discharge, which follows the logic corners.

## 24. Early loop closure at a fixed 3.3 ns

- Symptom: light-load error 76 mV at 50 ns (``downhop`` at tt, 30 pF).
- Cause: the restore follower, switched on at TRIP with 20 uA tails, had brought DRV only from
  1.22 to 1.31 V against G at 1.44 V when the loop closed, and Rz Cc of 29 ns then dragged G.
- Fix: the restore follower is biased through the whole hop with 60 uA tails, and the join
  delay is starved by the adaptive-bias copy, so the loop closes about 4 ns after TRIP at
  5 mA and when FIRE falls at light load. The error fell to 7.7 mV.

## 25. Hold follower out of headroom

- Symptom: G 136 mV below its sample and the held current 253 uA high at 10 uA (``hold_loops``,
  ``hold_sweep``).
- Cause: a boosted 45 uA follower with a 4/2 um mirror, whose output device ran out of
  headroom with G at 1.48 V.
- Fix: a 10 uA upper half with a 40/1 um mirror, giving 1.2 uA of error.

## 26. Charge-offset capacitor at the join

- Symptom: the light-load error at 50 ns rose from 11 to 56 mV and the function run had one
  error (``func`` at tt).
- Cause: a 40 fF capacitor on DRV meant to cancel the join kick over-corrected it.
- Fix: removed.

## 27. Overshoot after an early join at 5 mA

- Symptom: 40.8 mV at 50 ns (``func`` at tt).
- Cause: the Miller plate is restored to the held G, but with all 42 fingers back the loop
  needs G about 0.13 V higher, and Rz then slowly dragged G down.
- Fix: Rz stays shorted while TRIP is high, giving 31.9 mV.

## 28. Held current at 5 mA spread over corners

- Symptom: the held pass current at 5 mA runs from 21% low to 16% high over the corners
  (``hold_sweep``).
- Cause: the depth of triode at 5 mA moves with corner and supply, and neither the finger
  split nor the Vsg offset of the switched fingers can follow it.
- Fix: not made. A sensed hold, a sense copy servoed to 1.1/1.4 of its sample, is the known
  remedy. Rows ``held_current_heavy``, ``heavy_landing`` and ``heavy_undershoot`` stay listed.

## 29. Drawn vias with no cut

- Symptom: Magic's own extraction of the drawn dropper matched the schematic, but the GDS
  extraction left every drain finger on a net of its own.
- Cause: a via1 of 0.15 um in Magic is smaller than the cut and its border, so the GDS writer
  drew no cut there.
- Fix: via1 drawn 0.26 um and via2 0.28 um, the cut plus its border.

## 30. Wires painted over contacts

- Symptom: contacts missing from the drawn cells wherever a wire was painted after them.
- Cause: painting a wire layer over a contact in Magic replaces the contact.
- Fix: the layout script collects every contact and via and paints them last, lowest first.

## 31. Zero-length gates

- Symptom: PMOS devices of 1 um length vanished from the drawn driver, which shorted VDD to
  VGD.
- Cause: a gate length of 1 was halved in Tcl integer arithmetic to 0.
- Fix: every halving in the script is done in floating point.

## 32. Drawn driver slower than its schematic

- Symptom: tau_ON 0.454 ns at ss_cold with the drawn driver and dropper against 0.264 ns on
  the schematic (``driver_block`` in the driver's own configuration).
- Cause: FIRE's rise at the driver input slows from about 0.25 to 0.6 ns, because the drawn
  driver's metal2 tracks run the width of the cell, NMOS on one side and PMOS on the other,
  and the kit's buffer is simulated extracted there.
- Fix, in three steps (``driver_block`` drawn at ss_cold): FIRE driven by a buf_8, the
  buffer that now drives FIRE inside the core, 0.354 ns; the gate logic redrawn with the
  NAND's PMOS and NMOS side by side and the signal pins on their own tracks, so FIRE falls
  from 19 to 3 fF and G from 33 to 19 fF, 0.313 ns; the inverter raised to 12/5 um and the
  switch NMOS to 24 um, 0.286 ns (0.270 ns at ss_hot). The replica's driver copy got the
  same sizes.

## 33. Merged extraction with picofarads between the dropper's ports

- Symptom: with the project's own extraction of the dropper, the whole-circuit down-hop never
  reached the midpoint, while the dropper alone sank its current.
- Cause: the extraction script began with ``extract no all``, which in Magic also turns off
  the adjustment of overlap capacitance, so G, D and S got several picofarads each.
- Fix: the script sets only ``extract do local`` and ``extract no resistance``, as a plain
  extraction does. The merged dropper then lands within 0.1 mV of the flat extraction at tt
  and simulates in a third of the time.

## 34. Replica delay set by the MIM corner

- Symptom: at the crossing of fast transistors and high passives (ff, 85 C, 1.71 V) the
  replica ran 290 ps slower than with low passives, while the delays it stands for did not
  move (``replica_block`` at the crossings); at the four corners the whole-circuit landing at
  15 and 30 pF spread from 1.070 to 1.100 V (``downhop``, schematic).
- Cause: the starved discharge node and the trim node were loaded by MIM capacitors, whose
  corner adds to the transistors' at ss and ff instead of following them.
- Fix: both loads are nfet gates (1.3/1.3 and 2.7/2.7 um), so the replica follows only the
  transistors. With the replica still on its schematic, the landing then spread from 1.082
  to 1.091 V over the four corners at 15 and 30 pF, and the replica's delay no longer
  depends on the passives' corner.

## 35. Midpoint offset traded against its delay

- Symptom: sigma of the offset 3.22 mV at ss_cold against 3 mV (``cmp_block``, 20 samples).
- Cause: the low-threshold PMOS loads and mirrors (8/0.6 um) carry the kit's largest
  mismatch coefficient and give about two thirds of the offset.
- Tried: all four at 12/0.9 um, the same W/L with 2.25 times the area. Sigma fell to 2.67 mV
  at ss_cold, but t_dm rose from 0.53 to 0.70 ns there, which the replica would have to
  absorb twice and which shrinks the C1 window. Not kept; the row ``midpoint_offset`` stays
  listed with 3.22 mV. Offset storage while the output regulates is the remedy left.

## 36. Light-load regulation lost at fast and hot

- Symptom: at the crossings ff, 85 C (1.71 and 1.95 V) the output at 10 uA sits 219 and
  439 mV above its 1.4 V setting (``ota_block``), the held current at 10 uA is 98 uA high
  (``hold_sweep``), and the down-hop lands at 0.88 V or never reaches the midpoint
  (``downhop``, 15 and 30 pF). Every block passes at the four corners of the specification.
- Cause: the low-threshold pass device and the 32 um low-threshold GA follower leak at
  85 C on the fast corner. The amplifier's pull-up on DRV is a 1:9 copy of its input branch
  (about 3 uA), which the follower's 2.5 uA of leakage from G outweighs, and the pass device
  needs G within about 0.1 V of VDD at 10 uA, where that pull-up leaves saturation.
- Tried, on netlist copies at ff_hot: a switch that opens the follower's drain outside the
  hop (offset 38 and 52 mV at 1.4 V); with it, a bleeder on VOUT that mirrors the leakage of
  a 1/16 copy of the pass device 24 times (34 to 39 uA at ff_hot, 0.25 uA at tt; offset 27
  and 36 mV at 1.4 V); the same bleeder at 96 times (134 and 156 uA at ff_hot, 1 uA at tt;
  offset 14 and 19 mV, landing 1.07 to 1.09 V). In every case the held gate, sampled at
  1.4 V, passes more than the load at 1.1 V once the drain sees 0.3 V more, so the output
  creeps 45 mV during the hold and rises to about 1.2 V after the loop closes (``downhop``
  50 ns error 91 to 100 mV at 15 pF). None was kept. An amplifier output
  that reaches VDD (a pull-up that stays saturated within 0.1 V of the rail) is the remedy
  left; the crossing stands in ``signoff/pending``.

## 37. Replica's gate net joined to its delay row

- Symptom: LVS found 29 nets in the drawn replica against 30 in the schematic, with grep
  merged into the delay row's nets.
- Cause: grep's metal3 drop to the delay row ran through the via stacks of the C2 and C3
  top plates.
- Fix: grep's track above the x and net19 tracks, and the delay loads placed under their
  own nets (now nfet gates in the row).

## 38. Drawn replica 0.5 to 0.7 ns slow

- Symptom: with the replica drawn, the down-hop at 15 pF released 0.5 ns late at ss_hot and
  ss_cold, with a C1 window of 0.17 ns (``downhop``, driver, replica and dropper extracted).
- Cause: about 10 fF of wiring on x and 8 fF on net19, which the schematic's loads had been
  trimmed without.
- Fix: the delay loads cut to nfet gates of 0.8/0.8 and 2.2/2.2 um. A gate of 0.75 um
  shorted VDD to VSS in the drawn row, so 0.8 um was taken.

## 39. Metal3 spacing beside the driver's MIM bank and the dropper's D spine

- Symptom: Magic and KLayout reported capm.2b, capm.11 and m3.2 errors in the drawn replica.
- Cause: the FIRE run passed 0.96 um from the bank's bottom plate, and the VSS drop of the
  delay row sat 0.2 um from the D spine once the row had shrunk.
- Fix: the FIRE run moved to x = 63.9 um and the VSS drop into the gap left of the first
  PMOS of the output inverter.

## 40. Timer trip spread of 158 ps

- Symptom: sigma of the trip instant 158 ps at tt and 178 ps at ss_cold against 60 ps
  (``timer_ratio``, 20 samples).
- Cause: the comparator's pair has its tail switched to VDD and its inputs near 0 V, so it
  works in triode, and its gain per unit current is no better than its loads'. Every device
  then moves the trip point about one for one, 9 to 15 ps for each mV at 100 mV/ns. Shifting
  each gate by 5 mV in a run without mismatch and scaling by the kit's sigma(Vt) gave, at the
  0.5 ns window, 77 ps from MLA, 59 from MOA and MPX, 58 from MLB, 49 from MPD and 39 to 43
  from MOB, MA and MB; their root-sum-square is the measured 158 ps.
- Tried, at tt (t_dt of 0.36 to 0.69 ns before): a tail limited to 2/0.5 um with a 30/0.3 um
  pair and longer loads and mirrors, 107 ps but t_dt 1.32 to 1.80 ns; a five-transistor
  stage and a gain stage, 55.5 ps at 2 ns but false trips at the 0.5 and 1 ns windows; a
  saturated pair with 1:1 mirrors, 106 ps and t_dt 0.83 to 1.29 ns; the whole comparator
  doubled in W and L, 109 ps and t_dt 1.07 to 1.78 ns; sources 1.3 times wider with a
  doubled output inverter, 137 ps at tt with t_dt 26 to 47 ps longer, but 156 ps and a false
  trip at ss_cold. None was kept, and the row ``timer_spread`` stays listed. An
  offset-cancelled preamplifier is the remedy left.

## 41. False trips at short windows

- Symptom: the higher-gain comparator variants of note 40 tripped at the 0.5 and 1 ns windows
  before C2 reached C1 (``timer_block``).
- Cause: at REP both C1 and C2 start at 0 V, so the comparator starts balanced, and a stage
  biased early reads that as a crossing and cannot recover before MIDD. The 1.3:1 mirror
  ratio of the kept design holds X high there.
- Fix: those variants were not kept.

## 42. Drawn timer slower than its schematic

- Symptom: the first drawing gave t_dt of 1 to 3 ns, growing with the window; after a
  second placement t_dt is 0.34 to 1.01 ns at tt and 0.96 to 1.39 ns at ss_cold, against
  0.35 to 0.68 and 0.56 to 1.01 ns on the schematic, and the maximum on-time is 17.6 ns at tt against
  12.2 ns (``timer_block``, extracted capacitance). With it in the whole circuit the
  landing at 15 pF rose to 1.106 V and at 30 pF fell to 1.075 V at tt, and the C1 window at
  ss_cold fell to 0.46 ns (``downhop``).
- Cause: C1 and C2 first ran on neighbouring tracks with 20 fF between them while C1 floats
  after MID; then the minimum-size input inverters and the weak MAXB pull-up drive 20 to
  70 fF of wiring along a 180 um row.
- Fix, in part: C1 and C2 tracks placed between the rails and cut to length (2.2 fF between
  them, a stub evening them to 49.5 and 49.9 fF), and the blocks reordered so REPB falls
  from 49 to 21 fF, MAXB from 26 to 4.6 fF and RAMP from 51 to 13 fF. Larger input
  inverters and a two-row placement are still to come, so the macro's testbenches keep the
  timer's schematic.

## 43. Up-hop at ss_hot and 5 mA settles in 369 ns

- Symptom: 369 ns against 300 ns at ss_hot, 5 mA, 30 pF (``uphop``); the function run at
  ss_hot counts the same up-hop as its one error.
- Cause: not slewing, which ends about 20 ns after the request, but the loop's settling, one
  exponential of about 107 ns. With the pass device in triode (gm 4.6 mS against gds
  6.3 mS) its stage gain is 0.57, the gate carries about 2.6 pF, and the loop's crossover is
  1.4 MHz with 27 dB of DC gain (``loop`` at ss_hot, 5 mA, 1.4 V). The adaptive tail cannot
  add Gm there, because the 8/1 um pair already runs in strong inversion, and HOP is low
  during an up-hop, so no hop-only boost acts.
- Tried, on netlist copies at ss_hot: MA1 2 to 6 um (crossover 2.0 MHz, but VDDINT fell to
  1.344 V and the phase margin at ff_cold to 43.9 deg); a wider NMOS output mirror and
  cascode (DC gain +3.4 dB, crossover unchanged); a pair of 16/0.5 um on a 12.5 uA tail with
  Rz of 59 kOhm, which met the up-hop at every corner (262 ns at ss_hot, 5 mA) but dropped
  ``phase_margin_midload`` at ss_cold to 26.9 deg, because the added Gm also lands at 1 mA.
  None was kept. A tail boost that only a pass device in triode switches on (a 2/0.35 um
  low-threshold PMOS from VDDINT with its gate on G) gave a 2.54 MHz crossover and 55 deg at
  the ss_cold midload point in AC runs, and is the remedy left.
- Tried next, on a netlist copy: that detector (2/0.35 um low-threshold PMOS, source on
  VDDINT, gate on G) feeding IADAPT. At ss_hot, 5 mA, 1.4 V it carries 2.8 uA beside the
  53 uA that the adaptive copy already gives, because G sits at 0.50 V and the IADAPT diode
  at 1.40 V, so the adaptive tail is already at its limit. The crossover stayed at 1.40 MHz
  and the up-hop at 370.7 ns (``loop`` and ``uphop`` at ss_hot, 5 mA). Not kept. The pass
  device spends the settling deep in triode (V_SG 1.2 V), so what is left is a larger pass
  device or a lower drop at 5 mA, both of which cost gate charge at light load.

## 44. Sequencer slack read as zero

- Symptom: the first run of `flow/run.sh` printed a worst setup and hold slack of 0.0000 ns
  at both corners, while `report_checks` in the same log gave 5.545 ns of setup slack at the
  slow corner.
- Cause: the slack was read with OpenSTA's internal `worst_slack_cmd`, which is not one of
  its documented commands and returned zero without an error.
- Fix: `sta::worst_slack -max` and `-min`, which agree with `report_worst_slack` (6.972 and
  0.089 ns at the fast corner with the 5% derate, 7.009 and 0.106 ns without it). The
  figures script rejects a slack log that lacks either figure or prints one that is not a
  number.

## 45. Model landing 22 mV high at 15 pF

- Symptom: the first cut of the model, with the delays at half current from the block
  benches, put the landing at 1.1135 V at tt, 15 pF, against 1.0915 V from the transistors,
  and 13 mV high at 30 pF (model bench, tt, no mismatch).
- Cause: two terms were missing. The comparator's hop-only boost takes 16.4 fC from VMID at
  FIRE (``cmp_block``), which lowers the midpoint by 3.3 mV on its 5 pF for the whole hop and
  the landing by twice that. The dropper's turn-off also has a long tail: the current takes
  0.40 ns from half to 5%, and VDDINT falls another 7.4 mV in that time at 15 pF (a copy of
  the ``downhop`` deck with more measurements, tt, 15 pF).
- Fix: the model lowers VMID by the kick charge over 5 pF, and takes tau_ON and tau_OFF as
  charge-equivalent delays (tau_OFF up to the 5% point) from the driver's block bench. The
  landing then agrees within 2.8 mV at 15 pF and 0.3 mV at 30 pF.

## 46. Model bench lines run before the down-hop's measurements

- Symptom: the model bench stopped with ngspice errors on its added lines for the down-hop
  (``t_fall - t_req`` undefined), and the bench exited non-zero.
- Cause: the lines went into the deck's last ``.endc`` of its own text, but the down-hop's
  measurements come from an included file whose control block runs after it.
- Fix: the added lines form a control block of their own just before ``.end``.

## 47. Same down-hop deck, landing 2.5 mV apart

- Symptom: a copy of the ``downhop`` run deck run by hand landed at 1.09399 V, while
  signoff's run of the same deck gave 1.09146 V (tt, 15 pF).
- Cause: signoff starts ngspice with a start-up file of its own (one thread, ``ngbehavior=hsa``
  among others); the copy ran without it.
- Fix: the model bench writes the same start-up lines into its run folder and points
  ngspice at them, and its own down-hop then gives signoff's figure to the microvolt.

## 48. Model bench too slow with the full timer bench

- Symptom: one model bench run took 258 s of CPU, 210 s of them in ``timer_block``
  (seven timers over 47 ns at 2 ps steps).
- Fix: the model takes the timer law from a deck of its own with eight timers over 7.5 ns
  (note 49) and the maximum on-time as a constant. A run now takes 64 to 122 s of CPU over
  the corners, about 40 s of it in the down-hop.

## 49. Model landing 29 mV low at 10 pF

- Symptom: with the timer law taken as a line through the 0.5 and 2 ns windows of
  ``timer_ratio``, the model landed at 1.1021 V at tt, 10 pF, against 1.1315 V from the
  transistors (model bench, tt, 10 pF), while 15 and 30 pF agreed within 3 mV.
- Cause: the timer's delay beyond the mirror law is far from constant at short windows. At
  tt it is 0.32 to 0.33 ns from 0.5 to 2 ns, but 0.31 ns at 0.4 ns, 0.22 ns at 0.3 ns,
  0.06 to 0.07 ns at 0.2 to 0.25 ns and 0.17 ns at 0.1 ns (``model/timer_windows.sp``, tt). At 10 pF the C1 window
  is about 0.19 ns, so the timer trips about 0.25 ns sooner than the line gives.
- Fix: the model interpolates t_dt in a table of eight windows from 0.1 to 2 ns, and takes
  the C2/C1 ratio from the 1 and 2 ns windows. The difference at tt, 10 pF, fell to
  -10.4 mV. It stays that large because t_dt changes by 0.1 ns between the model's window
  (0.10 ns) and the transistors' (0.19 ns) there.

## 50. Drawn timer's channel loading its fast nets

- Symptom: with the second placement of note 42 the drawn timer gave t_dt of 0.34 to
  1.01 ns at tt and 0.96 to 1.39 ns at ss_cold and a maximum on-time of 17.6 ns
  (``timer_block``, flat extraction), and REP took 0.48 ns to reach K1 against 0.13 ns on
  the schematic.
- Cause: every net had a channel track of its own across the 180 um row, so each metal1
  drop crossed up to 37 tracks. QB carried 17 fF, K1, REPB and MIDD 21 to 31 fF, and the
  minimum-size logic and comparator devices drove them. Clearing the wiring of CMP, QB, QN
  and SN alone in a copy of the extraction took t_dt at tt to 0.20 to 0.78 ns, and clearing
  that of DA, DB, PD and X took the 5 ns window from 1.01 to 0.87 ns.
- Fix: a packed channel (``pack_tracks``), where each net takes the highest track free over
  its own extent, so the row needs 17 tracks above the rails and C1 and C2; the comparator,
  latch and steering nets go first. The comparator was doubled in width (pair 12/0.3 um),
  the set stack and the input logic were raised, and MS2 went from 23.5 to 23.8 um, because
  the larger pair's gate load slowed C2's ramp against C1's on the schematic. With notes 51
  and 52, t_dt is 0.44 to 0.62 ns at tt, 0.65 to 0.96 ns at ss_cold and 0.26 to 0.51 ns at
  ff_cold (``timer_block`` in the timer's own configuration, flat extraction), below the
  first schematic's 0.68 and 1.01 ns at its worst window. The wider comparator also cut the
  trip spread to 116 and 126 ps on the schematic and 82 and 101 ps on the merged extraction
  (``timer_ratio``, 20 samples, tt and ss_cold). It draws 1.25 mA during a hop at tt,
  against 0.58 mA, and nothing while FIRE is low.
- Left: the maximum on-time is 15.3 ns at tt and 20.2 ns at ss_cold against 12.2 and
  16.4 ns on the schematic. The ramp's MIM unit brings 6.5 fF of its own to RAMP in the
  extraction, and RAMP and MAX carry 10 and 35 fF, so the ramp runs 13% slower. MPU and
  MND doubled together gave 0.5 ns back. A ramp unit of 4.3 um brought the drawn timer to
  13.2 ns at tt, but the schematic to 10.4 ns at tt and 9.7 ns at ff, -40 C, under the 10 ns
  that a 5 ns window needs, so it was not kept.

## 51. Drawn timer tripping before the crossing at 15 pF

- Symptom: with the drawn timer in the whole circuit, the down-hop at 15 pF landed at
  1.118 V at ss_cold and 1.122 V at ss_hot and never reached 1.115 V at ss_hot
  (``downhop``, samples 0).
- Cause: with a 0.5 ns window, C1 held 8 mV at MID, because K1 rose 0.25 ns after REP. The
  comparator then stood near balance with CMP high, and the faster MIDD inverter of the
  first resizing opened the set stack before C2 crossed C1 (C2 at 32 mV at TRIP against
  38 mV on C1).
- Fix: REPB 3/1.5 um, K gates 5/1.26 um and J inverters 2.5/1.26 um, so REP reaches K1 in
  0.20 ns at tt, and the MIDD inverter kept at 0.84/0.42 um. The ss corners at 15 pF then
  landed at 1.095 and 1.097 V.

## 52. C1 window and 30 pF landing with the drawn timer

- Symptom: after note 51 the C1 window at ss_cold, 15 pF, was 0.494 ns against 0.5 ns, and
  the landing at 30 pF was 1.083 to 1.084 V at tt, ss_cold and ff_cold, 3 to 5 mV below the
  15 pF landing (``downhop``, samples 0).
- Cause: the timer's REP input with its track loaded the replica's output, and in the
  drawing C2 ramps about 4% slower than C1 against 2% faster on the schematic, which delays
  the crossing in proportion to the window.
- Fix: REP's track moved next to the devices (14 to 10 fF) and the replica's trim gate
  eased from 2.2/2.2 to 2.15/2.15 um (2.0/2.0 um moved REP by 0.1 ns and the 15 pF landing
  down to 1.078 V), which gave a window of 0.52 ns; then C1's stub widened to 0.8 um on
  both free ends of its track (C1 wiring 56 to 65 fF), which raised the 30 pF landings to
  1.086 V or more.
## 53. Held current at 10 uA short at 1.95 V

- Symptom: -4.6 uA at ff_cold against 2 uA, with -1.3, +1.2 and +0.8 uA at tt, ss_hot and
  ss_cold (``hold_sweep``, schematic, no mismatch).
- Cause: the supply, not the temperature or the hold follower. The 20 cut-back fingers carry
  less than 0.1 uA at ff_cold in the hold, so the held current is that of the 22 fingers on G,
  and at ff_cold G stays within 0.4 mV of its sample. What those fingers gain from the 0.3 V
  drain step falls as their drain-source voltage at 1.4 V grows: 1.50 times at 1.71 V and
  1.36 times at 1.95 V. The same ff_cold run gives +0.2 uA at 1.71 V and -2.0 uA at 1.8 V,
  and tt at 1.95 V gives -3.3 uA, about -20 uA per volt of supply in both
  (``hold_sweep --at vdd``). The minimum load is resistive like the rest of the load, so its
  temperature coefficient drops out of the need.
- Tried, on netlist copies over the four corners: an NMOS sink on GA switched on by HOP
  (0.42 um wide, 2 to 8 um long), alone and with 9 kOhm in the GA pull-up, so that the 20
  fingers keep a few uA at high supply. Those fingers answer exponentially to GA, and
  ff_cold went from -4.0 uA (8 um) through +0.6 uA (4 um) to +408 uA (2 um), with ss_hot at
  +3.0 uA at 4 um. A weaker GA pull-up (1/1 to 1/4 um) raised ss_hot to +11 uA and left
  ff_cold at -3.8 uA, because at -40 C the low-threshold fingers stay off. A shorter NMOS
  mirror in the hold follower changed nothing, because that half of the follower is off
  with G near VDD. None was kept.
- Fix: a drain sensor in ad_pass, biased only during the hop. A 2/1 um low-threshold PMOS
  with its gate on VOUT sees the pass device's own drain-source voltage at 1.1 V and carries
  8.2 uA at ff_cold, 3.5 uA at tt, 0.4 uA at ss_hot and none at ss_cold. A 4/1 um diode and a
  0.42/2.5 um copy pull 0.60 uA from G at ff_cold (0.24 uA at tt), and the hold follower
  gives way by 4.6 mV. ``held_current_light`` is now -1.13, +0.74, +0.82 and -1.18 uA at tt,
  ss_hot, ss_cold and ff_cold, and ``held_current_heavy`` runs from -20.4% (ff_cold) to
  +15.5% (ss_hot) (``hold_sweep``, schematic, no mismatch). With a 0.42/2 um copy ff_cold
  came to -0.2 uA, but the 15 pF landing at 50 ns rose further.
- Cost: the 15 pF down-hop's error at 50 ns rose from 13.1 to 15.9 mV at tt and from 6.1 to
  12.8 mV at ff_cold, while at 30 pF it fell from 5.4 to 1.1 mV at ff_cold (``downhop``, no
  mismatch). After the loop closes, VDDINT creeps up by about 12 mV in 15 ns at 15 pF.
  At ff_cold the output used to sag 3 mV during the hold and now rises 3 mV, so the creep
  starts higher. The hop time moved by 14 ps at most, and the landing and lowest level by
  0.2 mV at most, none of them lower. With ten mismatch samples at 15 pF the worst error
  at 50 ns is 22.1 mV and the lowest level 1.0688 V (tt), against 41.7 mV and 1.0642 V
  before. The added instances change the draws of every other device, so these samples
  are not pairs, and the means rose from 11.7 to 13.3 mV at tt and from 7.1 to 10.1 mV at
  ff_cold.
- Crossings (``hold_sweep``, no mismatch): at ff and 85 C the held current at 10 uA is
  100.5 uA high at 1.71 V and 136.2 uA at 1.95 V (97.5 and 124.3 uA before), since the
  sensor adds to the leakage of note 36. The slow, cold crossing at 1.95 V stays at -4.4 uA,
  because the sensor barely conducts at ss and -40 C, and ff at -40 C with high passives
  moved from -2.9 to -0.1 uA.


## 54. Light-load regulation lost at ff, 85 C (locked corner ff_hot)

- Symptom: with ff_hot in the lock, VDDINT stood at 1.84 V before any request at 10 uA,
  the down-hop landed at 0.75 V or never reached 1.115 V, and every row at ff_hot failed
  (first ``signoff run signoff/autodrop.toml --only spec`` against the five-corner lock).
- Cause: as note 36. The bench ``pass_device`` puts the old device, pfet_01v8_lvt at
  L 0.35, at 97 nA per um at ff_hot with the gate at VDD.
- Fix: the pass device is pfet_01v8 at L 0.25, 88 fingers of 4 um (352 um). It leaks
  0.0007 nA per um at ff_hot and drives 20.5 uA per um at ss_cold with the gate at
  0.25 V (``pass_device``), so 5 mA needs the gate at 0.34 V there. Its drain gain k
  (current at 1.1 V out over 1.4 V out at a fixed gate) is 1.07 to 1.24 over loads and
  corners, against 1.4 to 2.7 at L 0.15 and 1.35 to 1.55 for the lvt device. The GA
  finger split, its follower and the drain sensor are gone. At 10 uA the gate now sits
  0.66 to 1.02 V below VDD (``ota_block``, ``gate_below_vdd_mv``, at the crossings of
  ``make crossings``, ff and 85 C among them).

## 55. Sense fingers narrower than the pass fingers

- Symptom: the sensed hold settled 4% off the load's need at 1 mA (prototype copy of the
  netlists, ``hold_sweep`` at tt).
- Cause: 1 um sense units against 4 um pass fingers. The narrow-width shift of the
  threshold changes the sense-to-pass ratio between the gate at 1.4 V out and the gate at
  1.1 V out: 0.8115 against 0.7787 in a DC run of both at the 1 mA gates, where 2 fingers
  of 4 um give 0.7787 exactly.
- Fix: the sense device is two fingers of the pass device's own 4/0.25 um, and the
  ratio 11/14 is taken on the copier side.

## 56. Held gate discharged when copier units were cut

- Symptom: the copier's held gate H fell 15 to 20 mV at the hop's start and the held
  current came out 10 to 18% low at 1 and 5 mA (prototype, ``hold_sweep``).
- Cause: first, three of the fourteen units had their drains opened, so they dropped into
  triode and took gate charge from H. Then, with the three units cut at their gates
  instead, the switch that grounds their gate node (HB) turned on from HOP while the
  switch from H to HB was still closed, which shorted H to VSS for about 100 ps.
- Fix: the three units keep their drains on X, their gate node HB is opened from H by
  hopb and grounded by hopd, which rises only after hopb has fallen; both switches on H
  have half-size dummies, and H carries 1 pF of MIM.

## 57. Hold follower that could not follow

- Symptom: G ran 0.1 to 0.5 V above the follower's input F at 1 and 5 mA, so the hold
  servo had no actuator (prototype, ``hold_sweep`` at tt and ss_cold).
- Cause: the boosted tails (up to 0.5 mA) flowed into mirrors sized for 10 uA (40/1 and
  4/2 um), which left saturation. The regular-threshold pairs also lost their input range
  at ss_cold between G of 0.5 and 0.75 V (review finding P1).
- Fix: low-threshold pairs of 8/0.5 um, mirrors of 16/0.5 and 8/0.5 um, HOP-gated boosts
  of about 38 uA a half from IBN and a copy of IADAPT (2/1 um) for the heavy loads.

## 58. Equalizer too slow and with a phase-dependent offset

- Symptom: the sense drain D took 5 to 7 ns to step from 1.4 to 1.1 V at the hop, and in
  steady state sat 9 mV below VOUT between hops and 10 mV above VLO in the hop, which
  moved the held current by 3 to 6% at 1 and 5 mA (prototype, ``hold_sweep``).
- Cause: the equalizer's mirrors of 0.5 um gave a gain near 17, and its output Y must move
  0.3 V between the two phases, because the cascode's source is D. Longer mirrors alone
  made it too slow to follow the step.
- Fix: mirrors of L 2 um (gain about 150, D within 3 mV of its target in both phases), a
  4/1 um tail boost in the hop, 0.4 pF on Y for its stability, and 110 fF from hopb onto
  Y, which steps Y with D at the hop so that the equalizer only trims.

## 59. Light-load hold slower than the hand-back

- Symptom: at 10 uA the held current was still 4 to 16 uA off the load's need 10 ns after
  the hop's start and took 50 to 80 ns to settle (``hold_sweep``, ss_hot and ss_cold).
- Cause: the servo integrates on X with 1 pF, which the loop needs at 5 mA, where the
  follower's bandwidth (about 1 GHz) sets its limit; at 10 uA the sense current is only
  1.2 to 1.4 uA, so the loop's crossover falls to 2.5 to 3 MHz (``hold_loops``,
  ``f_servo_mhz``). The sense gm spans about 20 times from 10 uA to 5 mA.
- Tried, on copies of the netlists: 0.25 and 0.4 pF on X (the fixed kicks at the hop's
  start then overshot by 30 to 40% at the cold corners); 1 pF behind an NMOS switch driven
  from IADAPT, so that it joined only under load (the switch still passed it on the
  servo's slow time scale at 10 uA, error 4 to 8 uA after 20 ns); a PMOS capacitor on F
  of the pass device's own type, so that the level shift's gain falls with the load
  (the heavy-load hold lost its accuracy, 5 mA error up to 44 mV at 50 ns); larger kick
  capacitors (the spread of the needed gate step, 20 mV at ff_cold to 29 mV at ss_hot,
  turned into 30% errors at the cold corners). None was kept.
- Fix: 1 pF on X and 13 fF from hopd onto X, which with the sense drain's own step lifts
  G by about 10 to 20 mV at once; the held current at 10 uA 20 ns after FIRE stays
  within the figures of ``hold_sweep`` in ``signoff/pending``. A faster servo at 10 uA
  needs a follower of about 6 mS at 5 mA, so that X can carry 0.15 pF.

## 60. Load regulation from a deliberate mirror offset

- Symptom: with the new pass device VDDINT fell 12 to 18 mV from 10 uA to 5 mA, and at
  ss, 1.71 V, 5 mA it stood at 1.376 V (``dropout`` at every corner, prototype).
- Cause: the amplifier's pull-up mirror was 2.2/1 against 2/1 um on the pull-down side,
  an offset meant for the old device. Its input-referred value grows with the adaptive
  tail, from a few mV at 10 uA to about 13 mV at 5 mA.
- Fix: 1.9/1 against 2/1 um, an offset of the other sign, so the output rises slightly
  under load and offsets the finite gain; the output cascode mirror widened to 8/2 and
  8/0.5 um so that it stays in saturation at G of 0.34 V. VDDINT is 1.4014 V (ss_cold)
  and 1.4055 V (ss_hot) at 5 mA from 1.71 V, 1.403 to 1.409 V at 10 uA.

## 61. Nulling resistor against the 1 mA margin

- Symptom: with Rz raised for the light-load margin, the phase margin at 1 mA, 30 pF,
  ss_cold fell to 26 to 36 deg; with Rz lowered, 10 uA at ff_hot fell to 42 deg
  (``loop``, prototype scans of Rz from 30 to 60 kOhm).
- Cause: above the output pole the loop gain follows Gm Rz gm_pass/(s C_L), so at 1 mA
  the Rz path sets the crossover near 20 MHz, where the gate's own pole sits.
- Fix: Cc raised from 0.65 to 0.8 pF with Rz at 44 kOhm and the adaptive tail halved
  (1/1 um): 51.4 deg worst (ff_hot, 30 pF, 10 uA, 1.1 V), 53.9 deg at the 1 mA points
  (``loop`` at all five corners). A larger Cc of 1 pF gave 57 deg but raised the charge
  that Cc returns to VDDINT after the release by a quarter.

## 62. Loop closing that kicked the output at 5 mA

- Symptom: VDDINT rose 35 to 100 mV a few ns after the loop closed at 5 mA (``downhop``
  at ss_hot and ss_cold, prototype), as in finding D2.
- Cause: the Miller plate DRV, left floating through the discharge, had fallen 0.3 V and
  the restore follower brought it back only slowly after TRIP, so the early join (about
  4 ns after TRIP) pulled G down by up to 0.1 V.
- Fix: the hold now lasts until the sequencer lowers FIRE, HOP follows FIRE alone, and
  the Miller-plate follower (72/1 um tail, 32/1 um mirror) drives DRV to G through the
  whole hop, with Rz shorted, so the charge of Cc is drawn during the discharge and
  nothing is left to return after the release. The join delay from TRIP is gone, and
  every exit from the hop, with or without TRIP, joins DRV and G at one voltage.

## 63. Held current at 5 mA just over 2% at ss_hot

- Symptom: ``held_current_heavy`` +2.04% at ss_hot (+0.70 to +1.04% at the other corners),
  20 ns after FIRE (``signoff run``).
- Cause: the servo's integrator node X is also the drain of the copier units; it rests
  above the held gate H by the gate step that the hold needs, 87 mV at ss_hot and 5 mA,
  and the 4/1 um units' channel-length modulation turns that into about 1.5% more sink
  current, so the servo holds that much more pass current.
- Tried: copier units of 8/2 um (+1.90%, but the larger capacitance on X slowed the hold:
  50 ns error 33.6 mV at ss_hot, 30 pF, 5 mA, and 36.2 mV at 100 uA, 15 pF, prototype
  ``downhop``); the hop boosts fed from IBN, as first built (+2.00%, but their kick on IBN
  moved the model's agreement to -10.4 mV, section 9 of the design review). Not kept.
- Left: a cascode under X that holds the copier units' drains at H would remove the term;
  the row stays listed.

## 64. Down-hops at READY's rate ran the gate rail down

- Symptom: with one down-hop every 390 ns (each at the first READY after an up-hop), the
  down-hop at 30 pF and 10 uA slowed from 7.1 to 7.5 ns on the first hop to 10.5 to
  11.3 ns on the sixth at every corner, and VGD fell from 0.803 to 0.762 V at tt
  (``hoptrain``, drawn blocks extracted).
- Cause: each hop took 0.5 to 0.7 pC from the 18 pF VGD rail, about 8 mV when FIRE joined
  G to the rail and 20 mV more at TRIP, while MN7 already pulled G down and the
  transmission gate had not yet opened. The diode-connected stack restored the rail with
  about 260 ns (C1 over the stack's 70 uS), so at 390 ns the deficit added up, and at the
  stack's inversion level 1 mV of VGD is about 2% of dropper current. The replica's rail
  was built the same way.
- Tried: an integrating loop (RD to VSS through R and C) wound up and left VGD 5 to 18 mV
  high, which only the sink could bring down; source degeneration of the follower made that
  worse; a narrow IBN copy (1.85/14 um) moved the rail current with corner by up to 8% and
  the replica delay by 32 ps (block prototype, five corners).
- Fix: both rails are regulated. The stack's top drain is split from its gates onto RD,
  which the rail current feeds; an lvt follower from VDD (18/0.5 um, 0.5 uA) drives VGD
  from RD, and a matched diode (6/0.5 um on 0.17 uA) with a 0.42/1 um pfet in a well of
  its own sets its rest level, so at rest the stack carries exactly the rail current and
  the loop is first order on C1 (phase margin 70.5 deg or more, ``rail_phase_margin``).
  IBN is copied by two 4.4/14 um devices in series into 8/8 um mirrors (1:6), and a
  4/0.15 um nfet on ``on``, driven by TRIP, opens the switch's nfet at once, which takes
  the sag at TRIP from about 20 to 3 mV (block prototype, tt).
- Result (``signoff run signoff/autodrop.toml``, drawn blocks extracted): the slowest hop of
  the train is 7.69 ns (ss_hot, 30 pF, 10 uA), VGD stays within 0.6 mV from hop to hop at
  every corner, the level at 50 ns is 23.6 mV from 1.1 V at worst and the lowest level
  1.0689 V. With IBN copies of 4.5/14 um the rail took 0.08 uA more than before and the
  quiescent current read 154.25 uA; at 4.4/14 um the rail runs 2% lower, the dropper
  current with it, and the quiescent current is 153.99 uA against 154.10 uA before. The
  driver's tau_ON at ss_cold rose from 0.287 to 0.296 ns (``gate_rise``, 0.3 ns limit).
- Left open: the mismatch rows moved. ``landing_50ns`` went from 47.5 mV (3 of 100 samples
  outside) to 45.2 mV (5 of 100), ``undershoot`` from 1.0665 V (1 of 100) to 1.0491 V
  (13 of 100; sample 4 at every corner, sample 8 at every corner but tt), and ``dropper_spread`` from 3.94 to 4.32%
  at ss_cold. The ten fixed-seed samples are shared by every corner, and ngspice draws the
  devices in netlist order, so the replica's new devices redraw the replica, timer, driver
  and dropper of every sample; two of the ten draws now land low at nearly every corner. At
  ss_cold, 15 pF the lowest level over the ten samples has a mean of 1.0747 V and a sigma
  of 14.2 mV, against 1.0801 V and 13.6 mV before (``downhop``, extracted). The regulated
  rail itself widens the replica delay's spread from 56 to 62 ps (70 seeds, ss_cold, the
  same draws with the replica's rail put back to a diode, extracted replica), and the
  follower's level offset adds about 1.4% to the dropper current's spread. A loop
  resistor four times longer left the replica delay's spread unchanged.
