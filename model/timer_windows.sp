* timer_windows.sp  Timer trip instant over C1 windows of 0.1 to 2 ns
* ----------------------------------------------------------------------------
* timer_windows.sp  Timer delay beyond the mirror law, by window
* ----------------------------------------------------------------------------

* ----------------------------------------------------------------------------
* one timer per window, as in the timer ratio bench: bias lines as ad_bias
* makes them, FIRE, REP and MID through 1 kOhm with 100 ps edges, TRIP
* into 30 fF, REP at 2.5 ns and MID one window later
* ----------------------------------------------------------------------------

vdd        vdd     0       {vdd}
vhalf      half    0       {vdd/2}

* case w0p1
vfw0p1   fw0p1_src 0 pwl(0 0 1.0n 0 1.1n {vdd})
vrw0p1   rw0p1_src 0 pwl(0 0 2.5n 0 2.6n {vdd})
vmw0p1   mw0p1_src 0 pwl(0 0 2.6n 0 2.7n {vdd})
rfw0p1   fw0p1_src fw0p1 1k
rrw0p1   rw0p1_src rw0p1 1k
rmw0p1   mw0p1_src mw0p1 1k
ibnw0p1  vdd     ibnw0p1 5u
xbnw0p1  ibnw0p1 ibnw0p1 0 0 sky130_fd_pr__nfet_01v8 W=2 L=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
ibpw0p1  ibpw0p1 0     5u
xbpw0p1  ibpw0p1 ibpw0p1 vdd vdd sky130_fd_pr__pfet_01v8 W=4 L=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
cbpw0p1  ibpw0p1 vdd   300f
xw0p1    vdd 0 fw0p1 rw0p1 mw0p1 tw0p1 ibnw0p1 ibpw0p1 ad_timer
ctw0p1   tw0p1 0    30f

* case w0p2
vfw0p2   fw0p2_src 0 pwl(0 0 1.0n 0 1.1n {vdd})
vrw0p2   rw0p2_src 0 pwl(0 0 2.5n 0 2.6n {vdd})
vmw0p2   mw0p2_src 0 pwl(0 0 2.7n 0 2.8n {vdd})
rfw0p2   fw0p2_src fw0p2 1k
rrw0p2   rw0p2_src rw0p2 1k
rmw0p2   mw0p2_src mw0p2 1k
ibnw0p2  vdd     ibnw0p2 5u
xbnw0p2  ibnw0p2 ibnw0p2 0 0 sky130_fd_pr__nfet_01v8 W=2 L=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
ibpw0p2  ibpw0p2 0     5u
xbpw0p2  ibpw0p2 ibpw0p2 vdd vdd sky130_fd_pr__pfet_01v8 W=4 L=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
cbpw0p2  ibpw0p2 vdd   300f
xw0p2    vdd 0 fw0p2 rw0p2 mw0p2 tw0p2 ibnw0p2 ibpw0p2 ad_timer
ctw0p2   tw0p2 0    30f

* case w0p25
vfw0p25   fw0p25_src 0 pwl(0 0 1.0n 0 1.1n {vdd})
vrw0p25   rw0p25_src 0 pwl(0 0 2.5n 0 2.6n {vdd})
vmw0p25   mw0p25_src 0 pwl(0 0 2.75n 0 2.85n {vdd})
rfw0p25   fw0p25_src fw0p25 1k
rrw0p25   rw0p25_src rw0p25 1k
rmw0p25   mw0p25_src mw0p25 1k
ibnw0p25  vdd     ibnw0p25 5u
xbnw0p25  ibnw0p25 ibnw0p25 0 0 sky130_fd_pr__nfet_01v8 W=2 L=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
ibpw0p25  ibpw0p25 0     5u
xbpw0p25  ibpw0p25 ibpw0p25 vdd vdd sky130_fd_pr__pfet_01v8 W=4 L=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
cbpw0p25  ibpw0p25 vdd   300f
xw0p25    vdd 0 fw0p25 rw0p25 mw0p25 tw0p25 ibnw0p25 ibpw0p25 ad_timer
ctw0p25   tw0p25 0    30f

* case w0p3
vfw0p3   fw0p3_src 0 pwl(0 0 1.0n 0 1.1n {vdd})
vrw0p3   rw0p3_src 0 pwl(0 0 2.5n 0 2.6n {vdd})
vmw0p3   mw0p3_src 0 pwl(0 0 2.8n 0 2.9n {vdd})
rfw0p3   fw0p3_src fw0p3 1k
rrw0p3   rw0p3_src rw0p3 1k
rmw0p3   mw0p3_src mw0p3 1k
ibnw0p3  vdd     ibnw0p3 5u
xbnw0p3  ibnw0p3 ibnw0p3 0 0 sky130_fd_pr__nfet_01v8 W=2 L=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
ibpw0p3  ibpw0p3 0     5u
xbpw0p3  ibpw0p3 ibpw0p3 vdd vdd sky130_fd_pr__pfet_01v8 W=4 L=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
cbpw0p3  ibpw0p3 vdd   300f
xw0p3    vdd 0 fw0p3 rw0p3 mw0p3 tw0p3 ibnw0p3 ibpw0p3 ad_timer
ctw0p3   tw0p3 0    30f

* case w0p4
vfw0p4   fw0p4_src 0 pwl(0 0 1.0n 0 1.1n {vdd})
vrw0p4   rw0p4_src 0 pwl(0 0 2.5n 0 2.6n {vdd})
vmw0p4   mw0p4_src 0 pwl(0 0 2.9n 0 3n {vdd})
rfw0p4   fw0p4_src fw0p4 1k
rrw0p4   rw0p4_src rw0p4 1k
rmw0p4   mw0p4_src mw0p4 1k
ibnw0p4  vdd     ibnw0p4 5u
xbnw0p4  ibnw0p4 ibnw0p4 0 0 sky130_fd_pr__nfet_01v8 W=2 L=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
ibpw0p4  ibpw0p4 0     5u
xbpw0p4  ibpw0p4 ibpw0p4 vdd vdd sky130_fd_pr__pfet_01v8 W=4 L=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
cbpw0p4  ibpw0p4 vdd   300f
xw0p4    vdd 0 fw0p4 rw0p4 mw0p4 tw0p4 ibnw0p4 ibpw0p4 ad_timer
ctw0p4   tw0p4 0    30f

* case w0p5
vfw0p5   fw0p5_src 0 pwl(0 0 1.0n 0 1.1n {vdd})
vrw0p5   rw0p5_src 0 pwl(0 0 2.5n 0 2.6n {vdd})
vmw0p5   mw0p5_src 0 pwl(0 0 3n 0 3.1n {vdd})
rfw0p5   fw0p5_src fw0p5 1k
rrw0p5   rw0p5_src rw0p5 1k
rmw0p5   mw0p5_src mw0p5 1k
ibnw0p5  vdd     ibnw0p5 5u
xbnw0p5  ibnw0p5 ibnw0p5 0 0 sky130_fd_pr__nfet_01v8 W=2 L=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
ibpw0p5  ibpw0p5 0     5u
xbpw0p5  ibpw0p5 ibpw0p5 vdd vdd sky130_fd_pr__pfet_01v8 W=4 L=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
cbpw0p5  ibpw0p5 vdd   300f
xw0p5    vdd 0 fw0p5 rw0p5 mw0p5 tw0p5 ibnw0p5 ibpw0p5 ad_timer
ctw0p5   tw0p5 0    30f

* case w1
vfw1   fw1_src 0 pwl(0 0 1.0n 0 1.1n {vdd})
vrw1   rw1_src 0 pwl(0 0 2.5n 0 2.6n {vdd})
vmw1   mw1_src 0 pwl(0 0 3.5n 0 3.6n {vdd})
rfw1   fw1_src fw1 1k
rrw1   rw1_src rw1 1k
rmw1   mw1_src mw1 1k
ibnw1  vdd     ibnw1 5u
xbnw1  ibnw1 ibnw1 0 0 sky130_fd_pr__nfet_01v8 W=2 L=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
ibpw1  ibpw1 0     5u
xbpw1  ibpw1 ibpw1 vdd vdd sky130_fd_pr__pfet_01v8 W=4 L=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
cbpw1  ibpw1 vdd   300f
xw1    vdd 0 fw1 rw1 mw1 tw1 ibnw1 ibpw1 ad_timer
ctw1   tw1 0    30f

* case w2
vfw2   fw2_src 0 pwl(0 0 1.0n 0 1.1n {vdd})
vrw2   rw2_src 0 pwl(0 0 2.5n 0 2.6n {vdd})
vmw2   mw2_src 0 pwl(0 0 4.5n 0 4.6n {vdd})
rfw2   fw2_src fw2 1k
rrw2   rw2_src rw2 1k
rmw2   mw2_src mw2 1k
ibnw2  vdd     ibnw2 5u
xbnw2  ibnw2 ibnw2 0 0 sky130_fd_pr__nfet_01v8 W=2 L=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
ibpw2  ibpw2 0     5u
xbpw2  ibpw2 ibpw2 vdd vdd sky130_fd_pr__pfet_01v8 W=4 L=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
cbpw2  ibpw2 vdd   300f
xw2    vdd 0 fw2 rw2 mw2 tw2 ibnw2 ibpw2 ad_timer
ctw2   tw2 0    30f

.control
save v(half) v(rw0p1) v(mw0p1) v(tw0p1) v(rw0p2) v(mw0p2) v(tw0p2) v(rw0p25) v(mw0p25) v(tw0p25) v(rw0p3) v(mw0p3) v(tw0p3) v(rw0p4) v(mw0p4) v(tw0p4) v(rw0p5) v(mw0p5) v(tw0p5) v(rw1) v(mw1) v(tw1) v(rw2) v(mw2) v(tw2)
tran 4p 7.5n

* TRIP - MID - W: the timer's delay beyond the mirror law
meas tran tr_w0p1 when v(rw0p1)=v(half) rise=1
meas tran tm_w0p1 when v(mw0p1)=v(half) rise=1
meas tran tt_w0p1 when v(tw0p1)=v(half) rise=1
let trip_w0p1_ps = (tt_w0p1 - 2*tm_w0p1 + tr_w0p1)*1e12
echo "trip_w0p1_ps = $&trip_w0p1_ps"
meas tran tr_w0p2 when v(rw0p2)=v(half) rise=1
meas tran tm_w0p2 when v(mw0p2)=v(half) rise=1
meas tran tt_w0p2 when v(tw0p2)=v(half) rise=1
let trip_w0p2_ps = (tt_w0p2 - 2*tm_w0p2 + tr_w0p2)*1e12
echo "trip_w0p2_ps = $&trip_w0p2_ps"
meas tran tr_w0p25 when v(rw0p25)=v(half) rise=1
meas tran tm_w0p25 when v(mw0p25)=v(half) rise=1
meas tran tt_w0p25 when v(tw0p25)=v(half) rise=1
let trip_w0p25_ps = (tt_w0p25 - 2*tm_w0p25 + tr_w0p25)*1e12
echo "trip_w0p25_ps = $&trip_w0p25_ps"
meas tran tr_w0p3 when v(rw0p3)=v(half) rise=1
meas tran tm_w0p3 when v(mw0p3)=v(half) rise=1
meas tran tt_w0p3 when v(tw0p3)=v(half) rise=1
let trip_w0p3_ps = (tt_w0p3 - 2*tm_w0p3 + tr_w0p3)*1e12
echo "trip_w0p3_ps = $&trip_w0p3_ps"
meas tran tr_w0p4 when v(rw0p4)=v(half) rise=1
meas tran tm_w0p4 when v(mw0p4)=v(half) rise=1
meas tran tt_w0p4 when v(tw0p4)=v(half) rise=1
let trip_w0p4_ps = (tt_w0p4 - 2*tm_w0p4 + tr_w0p4)*1e12
echo "trip_w0p4_ps = $&trip_w0p4_ps"
meas tran tr_w0p5 when v(rw0p5)=v(half) rise=1
meas tran tm_w0p5 when v(mw0p5)=v(half) rise=1
meas tran tt_w0p5 when v(tw0p5)=v(half) rise=1
let trip_w0p5_ps = (tt_w0p5 - 2*tm_w0p5 + tr_w0p5)*1e12
echo "trip_w0p5_ps = $&trip_w0p5_ps"
meas tran tr_w1 when v(rw1)=v(half) rise=1
meas tran tm_w1 when v(mw1)=v(half) rise=1
meas tran tt_w1 when v(tw1)=v(half) rise=1
let trip_w1_ps = (tt_w1 - 2*tm_w1 + tr_w1)*1e12
echo "trip_w1_ps = $&trip_w1_ps"
meas tran tr_w2 when v(rw2)=v(half) rise=1
meas tran tm_w2 when v(mw2)=v(half) rise=1
meas tran tt_w2 when v(tw2)=v(half) rise=1
let trip_w2_ps = (tt_w2 - 2*tm_w2 + tr_w2)*1e12
echo "trip_w2_ps = $&trip_w2_ps"
.endc
.end
