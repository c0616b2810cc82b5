* hop_after_startup.sp  Down-hop requested a set time after power-up
* ----------------------------------------------------------------------------
.include $ROOT/benches/harness.spice

* ----------------------------------------------------------------------------
* VDD, VREF and IBIAS rise from 0 V over 100 ns, reset is released at 150 ns,
* and one down request is sampled on the clock edge at {hopat}
* ----------------------------------------------------------------------------

vrst       rst_src   0   pwl(0 0 150n 0 150.1n {vdd})
vreq       req_src   0   pwl(0 0 {hopat - 2.9n} 0 {hopat - 2.8n} {vdd} {hopat + 7n} {vdd} {hopat + 7.1n} 0)
vreqlo     reqlo_src 0   pwl(0 0 {hopat - 4.9n} 0 {hopat - 4.8n} {vdd})
rrst       rst_src   rst_n   50
rreq       req_src   req     50
rreqlo     reqlo_src req_lo  50
vhalf      half      0   {vdd/2}

xh vddint req req_lo rst_n sel_lo fire trip ready reject err harness cload={cload} rload={1.4/iload} ramp=100n
.csparam hopstop = {hopat + 140n}

.control
save v(vddint) v(fire) v(trip) v(half) v(xh.xdut.trip_int) v(xh.xdut.mid)
save v(xh.xdut.rep) v(xh.xdut.vmid) v(xh.xdut.hop) v(xh.xdut.vgd)
save i(v.xh.vdrop)
save @m.xh.xdut.xpass.xmm.msky130_fd_pr__pfet_01v8[id]
tran 0.2n $&hopstop uic
.endc
.include $ROOT/benches/measure/downhop.ctl
.end
