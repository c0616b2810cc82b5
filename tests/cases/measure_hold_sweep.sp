* measure_hold_sweep.sp  Known held currents for the hold sweep figures
.include @ROOT@/tests/cases/fake_devices.spice

* ----------------------------------------------------------------------------
* VDDINT 1.4 V until 40 ns, 1.1 V from 45 ns. Each of the two pass parts
* carries iload/2 until 40 ns and @K@*iload/2 from 41 ns, so the held current
* is @K@ times the current before the request at every load.
* ----------------------------------------------------------------------------
.param iload=10u

vout       vddint    0   pwl(0 1.4 40n 1.4 45n 1.1)
xpass      0 pass_fake

.subckt pass_fake vss
vgate      g         vss pwl(0 {0.5 + sqrt(1000*iload)} 40n {0.5 + sqrt(1000*iload)}
+                            41n {0.5 + sqrt(1000*@K@*iload)})
vd         d         vss 5.0
xmm        d g vss vss sky130_fd_pr__pfet_01v8_lvt
@AUX@
.ends

.include @ROOT@/benches/measure/hold_sweep.ctl
.end
