* measure_downhop.sp  Known-answer waveforms for the down-hop figures
.include @ROOT@/tests/cases/fake_devices.spice

* ----------------------------------------------------------------------------
* request at 100.05 ns; VDDINT falls 31 mV/ns from 101 ns, bottoms at @VMIN1@ V
* at 111 ns and at @VMIN2@ V at 170 ns; REP 103.05 ns, MID 106.05 ns, TRIP
* 110.05 ns; the dropper gate falls from 1.5 V to 0 V between 111 and 121 ns
* The pass gate steps from 0.9 V to 0.8 V at 105 ns, so the pass current is
* 0.5 mA * 0.4^2 = 80 uA before the request and 0.5 mA * 0.3^2 = 45 uA at TRIP.
* HOP rises at 100.05 ns, drops from 106.05 ns to 108.05 ns (to @HOP_BACK@ V
* after the drop) and falls to @HOP_LOW@ V at 185.05 ns, so the loop closes
* 75 ns after TRIP. VDDINT bumps to 1.30 V at 182 ns, before the closing, to
* @PEAK1@ V at 188 ns, to @PEAK2@ V at 193 ns and to 1.35 V at 206 ns, after
* the window ends at 200.05 ns. With no fall after TRIP the closing reads
* 90 ns and the peak from TRIP is 1.30 V. With TRIP at @TRIP_AT@ instead of
* 110 ns, outside the window, the closing reads the whole 100 ns window and
* the peak is taken from the request, 1.40 V.
* ----------------------------------------------------------------------------

.subckt fake_core
vmid       mid       0   pwl(0 0 106n 0 106.1n 1.8)
vrep       rep       0   pwl(0 0 103n 0 103.1n 1.8)
vtrip      trip_int  0   pwl(0 0 @TRIP_AT@ 0 @TRIP_END@ 1.8)
vhop       hop       0   pwl(0 0 100n 0 100.1n 1.8 106n 1.8 106.1n 0 108n 0 108.1n @HOP_BACK@
+                            185n @HOP_BACK@ 185.1n @HOP_LOW@)
vvmid      vmid      0   1.249
xpass      0 gate pass_fake
.ends

.subckt dropper d g s
xm1 d g s s sky130_fd_pr__nfet_01v8
.ends

* single pass device
.subckt pass_fake vss gate
vgate      gate      vss pwl(0 0.9 105n 0.9 105.1n 0.8)
vd         d         vss 1.0
xmm        d gate    vss vss sky130_fd_pr__pfet_01v8
.ends

.subckt fake_harness
xdut fake_core
vdrain     drain     0   1.5
vdrop      drain     dd  0
vgate      gate      0   pwl(0 1.5 111n 1.5 121n 0)
xdropper   dd gate 0     dropper
.ends

vfire      fire      0   pwl(0 0 @FIRE_AT@ 0 @FIRE_END@ 1.8)
vhalf      half      0   0.9
vvddint    vddint    0   pwl(0 1.4 101n 1.4 111n @VMIN1@ 121n 1.10 160n 1.12 170n @VMIN2@ 180n 1.12
+                            181n 1.12 182n 1.30 183n 1.12 187n 1.12 188n @PEAK1@ 189n 1.12
+                            192n 1.12 193n @PEAK2@ 194n 1.12 205n 1.12 206n 1.35 207n 1.12
+                            300n 1.12)
xh fake_harness

.control
save all i(v.xh.vdrop)
save @m.xh.xdut.xpass.xmm.msky130_fd_pr__pfet_01v8[id]
tran 0.01n 260n
.endc
.include @ROOT@/benches/measure/downhop.ctl
.end
