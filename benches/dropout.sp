* dropout.sp  Output at 5 mA from the corner's supply, high level
* ----------------------------------------------------------------------------
.include $ROOT/benches/harness.spice

* sequencer held in reset, so the macro holds 1.4 V
vrst       rst_src   0   0
vreq       req_src   0   0
vreqlo     reqlo_src 0   0
rrst       rst_src   rst_n   50
rreq       req_src   req     50
rreqlo     reqlo_src req_lo  50

xh vddint req req_lo rst_n sel_lo fire trip ready reject err harness cload={cload} rload={1.4/iload}

.control
save v(vddint) v(xh.xdut.g)
tran 100p 300n
.endc
.include $ROOT/benches/measure/dropout.ctl
.end
