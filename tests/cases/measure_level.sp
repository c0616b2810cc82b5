* measure_level.sp  Known-answer waveforms for the end-of-run averages
* ----------------------------------------------------------------------------
* VDDINT ramps to 1.38 V and then alternates 1.37 V and 1.39 V over the last
* 400 ns; the pass gate sits at 0.75 V; the run ends at 4000 ns
* ----------------------------------------------------------------------------
.subckt fake_core
vg         g         0   0.75
.ends
.subckt fake_harness
xdut fake_core
.ends
xh fake_harness
vvddint    vddint    0   pwl(0 0 1000n 1.38 3600n 1.38 3600.1n 1.37 3700n 1.37 3700.1n 1.39
+                            3800n 1.39 3800.1n 1.37 3900n 1.37 3900.1n 1.39 4000n 1.39)
.control
tran 1n 4000n
.endc
.include @ROOT@/benches/measure/@LEVEL@.ctl
.end
