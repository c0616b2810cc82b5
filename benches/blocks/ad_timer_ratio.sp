* ad_timer_ratio.sp  Timer trip instant against the mirror law, with mismatch
* ----------------------------------------------------------------------------
* ad_timer_ratio.sp  Timer ratio bench
* ----------------------------------------------------------------------------

* ----------------------------------------------------------------------------
* supply, and per case the bias lines as ad_bias makes them, FIRE, REP and
* MID through 1 kOhm with 100 ps edges, TRIP into 30 fF
* ----------------------------------------------------------------------------

vdd        vdd     0       {vdd}
vhalf      half    0       {vdd/2}

* case w0p5
vfw0p5   firew0p5_src 0 pwl(0 0 1.0n 0 1.1n {vdd} 21.0n {vdd} 21.1n 0)
vrw0p5   repw0p5_src  0 pwl(0 0 2.5n 0 2.6n {vdd} 21.2n {vdd} 21.3n 0)
vmw0p5   midw0p5_src  0 pwl(0 0 3.0n 0 3.1n {vdd} 21.5n {vdd} 21.6n 0)
rfw0p5   firew0p5_src firew0p5 1k
rrw0p5   repw0p5_src  repw0p5  1k
rmw0p5   midw0p5_src  midw0p5  1k
vsw0p5   vdd     vddw0p5 0
ibnw0p5  vdd     ibnw0p5 5u
xbnw0p5  ibnw0p5 ibnw0p5 0 0 sky130_fd_pr__nfet_01v8 W=2 L=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
ibpw0p5  ibpw0p5 0     5u
xbpw0p5  ibpw0p5 ibpw0p5 vdd vdd sky130_fd_pr__pfet_01v8 W=4 L=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
cbpw0p5  ibpw0p5 vdd   300f
xw0p5    vddw0p5 0 firew0p5 repw0p5 midw0p5 tripw0p5 ibnw0p5 ibpw0p5 ad_timer
ctw0p5   tripw0p5 0    30f

* case w2
vfw2   firew2_src 0 pwl(0 0 1.0n 0 1.1n {vdd} 21.0n {vdd} 21.1n 0)
vrw2   repw2_src  0 pwl(0 0 2.5n 0 2.6n {vdd} 21.2n {vdd} 21.3n 0)
vmw2   midw2_src  0 pwl(0 0 4.5n 0 4.6n {vdd} 21.5n {vdd} 21.6n 0)
rfw2   firew2_src firew2 1k
rrw2   repw2_src  repw2  1k
rmw2   midw2_src  midw2  1k
vsw2   vdd     vddw2 0
ibnw2  vdd     ibnw2 5u
xbnw2  ibnw2 ibnw2 0 0 sky130_fd_pr__nfet_01v8 W=2 L=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
ibpw2  ibpw2 0     5u
xbpw2  ibpw2 ibpw2 vdd vdd sky130_fd_pr__pfet_01v8 W=4 L=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
cbpw2  ibpw2 vdd   300f
xw2    vddw2 0 firew2 repw2 midw2 tripw2 ibnw2 ibpw2 ad_timer
ctw2   tripw2 0    30f

.control
save v(half) v(repw0p5) v(midw0p5) v(tripw0p5) v(repw2) v(midw2) v(tripw2)
tran 4p 9n
meas tran tr_w0p5 when v(repw0p5)=v(half) rise=1
meas tran tm_w0p5 when v(midw0p5)=v(half) rise=1
meas tran tt_w0p5 when v(tripw0p5)=v(half) rise=1
let trip_w0p5_ps = (tt_w0p5 - 2*tm_w0p5 + tr_w0p5)*1e12
echo "trip_w0p5_ps = $&trip_w0p5_ps"
meas tran tr_w2 when v(repw2)=v(half) rise=1
meas tran tm_w2 when v(midw2)=v(half) rise=1
meas tran tt_w2 when v(tripw2)=v(half) rise=1
let trip_w2_ps = (tt_w2 - 2*tm_w2 + tr_w2)*1e12
echo "trip_w2_ps = $&trip_w2_ps"

* worst window, signed, for the spread row
let trip_worst_ps = trip_w0p5_ps
if abs(trip_w2_ps) gt abs(trip_w0p5_ps)
  let trip_worst_ps = trip_w2_ps
end
echo "trip_worst_ps = $&trip_worst_ps"
.endc
.end
