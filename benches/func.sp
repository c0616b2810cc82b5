* func.sp  Whole-circuit function with the sequencer in the loop
* ----------------------------------------------------------------------------
.include $ROOT/benches/harness.spice

* ----------------------------------------------------------------------------
* stimulus (requests are sampled on the rising clock edges at 5 ns + 10 ns k)
*   355 ns   down request at 10 uA
*   365 ns   overlapping up request, to be rejected
*   555 ns   up request
*   895 ns   load step drags VDDINT below VMID
*   905 ns   down request with VDDINT already below VMID, to trip before REP
*   1000 ns  load raised to 5 mA
*   1105 ns  up request at 5 mA
*   1455 ns  down request at 5 mA
* ----------------------------------------------------------------------------

vrst       rst_src   0   pwl(0 0 22n 0 22.1n {vdd})
vreq       req_src   0   pwl(0 0 352n 0 352.1n {vdd} 372n {vdd} 372.1n 0
+                            552n 0 552.1n {vdd} 562n {vdd} 562.1n 0
+                            902n 0 902.1n {vdd} 912n {vdd} 912.1n 0
+                            1102n 0 1102.1n {vdd} 1112n {vdd} 1112.1n 0
+                            1452n 0 1452.1n {vdd} 1462n {vdd} 1462.1n 0)
vreqlo     reqlo_src 0   pwl(0 0 350n 0 350.1n {vdd} 362n {vdd} 362.1n 0
+                            900n 0 900.1n {vdd} 912n {vdd} 912.1n 0
+                            1450n 0 1450.1n {vdd} 1462n {vdd} 1462.1n 0)
rrst       rst_src   rst_n   50
rreq       req_src   req     50
rreqlo     reqlo_src req_lo  50
vhalf      half      0   {vdd/2}

xh vddint req req_lo rst_n sel_lo fire trip ready reject err harness cload=30p rload=140k

* load step of 2.5 mA for 5 ns, then the 5 mA load switched in
iload_step vddint    0   pwl(0 0 895n 0 895.1n 2.5m 900n 2.5m 900.1n 0)
vheavy     heavy     0   pwl(0 0 1000n 0 1000.1n {vdd})
sheavy     vddint    heavy_load heavy 0 load_switch
rheavy     heavy_load 0  {1.4/(5m - 10u)}
.model load_switch sw(vt={vdd/2} vh=0 ron=0.1 roff=1e12)

.control
save v(vddint) v(half) v(sel_lo) v(fire) v(trip) v(ready) v(reject) v(err) v(xh.xdut.rep)
save v(xh.xdut.trip_int) v(xh.xdut.hop)
tran 0.2n 1780n
wrdata func.txt v(vddint) v(fire) v(trip) v(ready)
.endc
.include $ROOT/benches/measure/func.ctl
.end
