* measure_hold_sweep.sp  Known held currents for the hold sweep figures
.include @ROOT@/tests/cases/fake_devices.spice

* ----------------------------------------------------------------------------
* VDDINT 1.4 V until 40 ns, 1.1 V from 45 ns. The pass device carries iload
* until 40 ns, @K1@*iload from 41 ns and @K2@*iload from 55 ns, so the held
* current read at 60 ns is @K2@ times the current before the request at
* every load.
* ----------------------------------------------------------------------------
.param iload=10u

vout       vddint    0   pwl(0 1.4 40n 1.4 45n 1.1)
xpass      0 pass_fake

.subckt pass_fake vss
vgate      g         vss pwl(0 {0.5 + sqrt(2000*iload)} 40n {0.5 + sqrt(2000*iload)}
+                            41n {0.5 + sqrt(2000*@K1@*iload)} 55n {0.5 + sqrt(2000*@K1@*iload)}
+                            55.1n {0.5 + sqrt(2000*@K2@*iload)})
vd         d         vss 5.0
@PASS@
.ends

.include @ROOT@/benches/measure/hold_sweep.ctl
.end
