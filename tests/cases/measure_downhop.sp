* measure_downhop.sp  Known-answer waveforms for the down-hop figures
.include @ROOT@/tests/cases/fake_devices.spice

* ----------------------------------------------------------------------------
* request at 100.05 ns; VDDINT falls 31 mV/ns from 101 ns, bottoms at @VMIN1@ V
* at 111 ns and at @VMIN2@ V at 170 ns; REP 103.05 ns, MID 106.05 ns, TRIP
* 110.05 ns; the dropper gate falls from 1.5 V to 0 V between 111 and 121 ns
* ----------------------------------------------------------------------------

.subckt fake_core
vmid       mid       0   pwl(0 0 106n 0 106.1n 1.8)
vrep       rep       0   pwl(0 0 103n 0 103.1n 1.8)
vtrip      trip_int  0   pwl(0 0 110n 0 110.1n 1.8)
vvmid      vmid      0   1.249
xpass      0 gate_main pass_fake
.ends

.subckt dropper d g s
xm1 d g s s sky130_fd_pr__nfet_01v8
.ends

* pass current 45 uA in the main part, 20 uA in the auxiliary part until 105 ns
.subckt pass_fake vss gate_main
vmain      gate_main vss 0.8
vaux       gate_aux  vss pwl(0 0.7 105n 0.7 105.1n 0)
vd         d         vss 1.0
xmm        d gate_main vss vss sky130_fd_pr__pfet_01v8_lvt
xma        d gate_aux  vss vss sky130_fd_pr__pfet_01v8_lvt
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
vvddint    vddint    0   pwl(0 1.4 101n 1.4 111n @VMIN1@ 121n 1.10 160n 1.12 170n @VMIN2@ 180n 1.12 300n 1.12)
xh fake_harness

.control
save all i(v.xh.vdrop)
save @m.xh.xdut.xpass.xmm.msky130_fd_pr__pfet_01v8_lvt[id]
save @m.xh.xdut.xpass.xma.msky130_fd_pr__pfet_01v8_lvt[id]
tran 0.01n 260n
.endc
.include @ROOT@/benches/measure/downhop.ctl
.end
