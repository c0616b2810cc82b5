* hoptrain.sp  Six down-hops at the fastest rate that READY allows
* ----------------------------------------------------------------------------
.include $ROOT/benches/harness.spice

* ----------------------------------------------------------------------------
* stimulus: reset released at 22 ns; a down request sampled at 355 ns and
* every 390 ns after it, each with an up request sampled 60 ns later.
* READY rises 32 cycles after the up request's edge, so the next down request,
* on the edge after that, is the first that the sequencer takes.
* ----------------------------------------------------------------------------

vrst       rst_src   0   pwl(0 0 22n 0 22.1n {vdd})
* REQ pulses around the down (355 ns) and up (415 ns) edges, in series
vreqd      req_src   req_up  pulse(0 {vdd} 352.1n 0.1n 0.1n 9.8n 390n 6)
vrequ      req_up    0       pulse(0 {vdd} 412.1n 0.1n 0.1n 9.8n 390n 6)
vreqlo     reqlo_src 0   pulse(0 {vdd} 350.1n 0.1n 0.1n 11.8n 390n 6)
rrst       rst_src   rst_n   50
rreq       req_src   req     50
rreqlo     reqlo_src req_lo  50
vhalf      half      0   {vdd/2}

xh vddint req req_lo rst_n sel_lo fire trip ready reject err harness cload={cload} rload={1.4/iload}

.control
save v(vddint) v(fire) v(half) v(reject) v(err) v(xh.xdut.vgd)
tran 0.2n 2420n
.endc
.include $ROOT/benches/measure/hoptrain.ctl
.end
