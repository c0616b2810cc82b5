* downhop.sp  Down-hop from 1.4 V to 1.1 V, one request
* ----------------------------------------------------------------------------
.include $ROOT/benches/harness.spice

* ----------------------------------------------------------------------------
* stimulus: reset released at 22 ns, down request sampled at 355 ns
* ----------------------------------------------------------------------------

vrst       rst_src   0   pwl(0 0 22n 0 22.1n {vdd})
vreq       req_src   0   pwl(0 0 352n 0 352.1n {vdd} 362n {vdd} 362.1n 0)
vreqlo     reqlo_src 0   pwl(0 0 350n 0 350.1n {vdd})
rrst       rst_src   rst_n   50
rreq       req_src   req     50
rreqlo     reqlo_src req_lo  50
vhalf      half      0   {vdd/2}

xh vddint req req_lo rst_n sel_lo fire trip ready reject err harness cload={cload} rload={1.4/iload}

.control
save v(vddint) v(fire) v(trip) v(half) v(xh.xdut.trip_int) v(xh.xdut.mid)
save v(xh.xdut.rep) v(xh.xdut.vmid) v(xh.xdut.hop)
save i(v.xh.vdrop)
save @m.xh.xdut.xpass.xmm.msky130_fd_pr__pfet_01v8[id]
tran 0.2n 470n
wrdata downhop.txt v(vddint) v(fire) v(trip)
.endc
.include $ROOT/benches/measure/downhop.ctl
.end
