* ad_timer.sp  Timer trip delay, maximum on-time, guards and idle current
* ----------------------------------------------------------------------------
* ad_timer.sp  Timer trip delay bench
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

* case w1
vfw1   firew1_src 0 pwl(0 0 1.0n 0 1.1n {vdd} 21.0n {vdd} 21.1n 0)
vrw1   repw1_src  0 pwl(0 0 2.5n 0 2.6n {vdd} 21.2n {vdd} 21.3n 0)
vmw1   midw1_src  0 pwl(0 0 3.5n 0 3.6n {vdd} 21.5n {vdd} 21.6n 0)
rfw1   firew1_src firew1 1k
rrw1   repw1_src  repw1  1k
rmw1   midw1_src  midw1  1k
vsw1   vdd     vddw1 0
ibnw1  vdd     ibnw1 5u
xbnw1  ibnw1 ibnw1 0 0 sky130_fd_pr__nfet_01v8 W=2 L=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
ibpw1  ibpw1 0     5u
xbpw1  ibpw1 ibpw1 vdd vdd sky130_fd_pr__pfet_01v8 W=4 L=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
cbpw1  ibpw1 vdd   300f
xw1    vddw1 0 firew1 repw1 midw1 tripw1 ibnw1 ibpw1 ad_timer
ctw1   tripw1 0    30f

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

* case w5
vfw5   firew5_src 0 pwl(0 0 1.0n 0 1.1n {vdd} 21.0n {vdd} 21.1n 0)
vrw5   repw5_src  0 pwl(0 0 2.5n 0 2.6n {vdd} 21.2n {vdd} 21.3n 0)
vmw5   midw5_src  0 pwl(0 0 7.5n 0 7.6n {vdd} 21.5n {vdd} 21.6n 0)
rfw5   firew5_src firew5 1k
rrw5   repw5_src  repw5  1k
rmw5   midw5_src  midw5  1k
vsw5   vdd     vddw5 0
ibnw5  vdd     ibnw5 5u
xbnw5  ibnw5 ibnw5 0 0 sky130_fd_pr__nfet_01v8 W=2 L=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
ibpw5  ibpw5 0     5u
xbpw5  ibpw5 ibpw5 vdd vdd sky130_fd_pr__pfet_01v8 W=4 L=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
cbpw5  ibpw5 vdd   300f
xw5    vddw5 0 firew5 repw5 midw5 tripw5 ibnw5 ibpw5 ad_timer
ctw5   tripw5 0    30f

* case nomid
vfnomid   firenomid_src 0 pwl(0 0 1.0n 0 1.1n {vdd} 46.0n {vdd} 46.1n 0)
vrnomid   repnomid_src  0 pwl(0 0 2.5n 0 2.6n {vdd} 38.2n {vdd} 38.3n 0)
vmnomid   midnomid_src  0 0
rfnomid   firenomid_src firenomid 1k
rrnomid   repnomid_src  repnomid  1k
rmnomid   midnomid_src  midnomid  1k
vsnomid   vdd     vddnomid 0
ibnnomid  vdd     ibnnomid 5u
xbnnomid  ibnnomid ibnnomid 0 0 sky130_fd_pr__nfet_01v8 W=2 L=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
ibpnomid  ibpnomid 0     5u
xbpnomid  ibpnomid ibpnomid vdd vdd sky130_fd_pr__pfet_01v8 W=4 L=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
cbpnomid  ibpnomid vdd   300f
xnomid    vddnomid 0 firenomid repnomid midnomid tripnomid ibnnomid ibpnomid ad_timer
ctnomid   tripnomid 0    30f

* case early
vfearly   fireearly_src 0 pwl(0 0 1.0n 0 1.1n {vdd} 21.0n {vdd} 21.1n 0)
vrearly   repearly_src  0 pwl(0 0 2.5n 0 2.6n {vdd} 21.2n {vdd} 21.3n 0)
vmearly   midearly_src  0 pwl(0 0 0.2n 0 0.3n {vdd} 21.5n {vdd} 21.6n 0)
rfearly   fireearly_src fireearly 1k
rrearly   repearly_src  repearly  1k
rmearly   midearly_src  midearly  1k
vsearly   vdd     vddearly 0
ibnearly  vdd     ibnearly 5u
xbnearly  ibnearly ibnearly 0 0 sky130_fd_pr__nfet_01v8 W=2 L=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
ibpearly  ibpearly 0     5u
xbpearly  ibpearly ibpearly vdd vdd sky130_fd_pr__pfet_01v8 W=4 L=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
cbpearly  ibpearly vdd   300f
xearly    vddearly 0 fireearly repearly midearly tripearly ibnearly ibpearly ad_timer
ctearly   tripearly 0    30f

* case idle
vfidle   fireidle_src 0 0
vridle   repidle_src  0 pwl(0 0 3.0n 0 3.1n {vdd})
vmidle   mididle_src  0 pwl(0 0 3.0n 0 3.1n {vdd})
rfidle   fireidle_src fireidle 1k
rridle   repidle_src  repidle  1k
rmidle   mididle_src  mididle  1k
vsidle   vdd     vddidle 0
ibnidle  vdd     ibnidle 5u
xbnidle  ibnidle ibnidle 0 0 sky130_fd_pr__nfet_01v8 W=2 L=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
ibpidle  ibpidle 0     5u
xbpidle  ibpidle ibpidle vdd vdd sky130_fd_pr__pfet_01v8 W=4 L=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
cbpidle  ibpidle vdd   300f
xidle    vddidle 0 fireidle repidle mididle tripidle ibnidle ibpidle ad_timer
ctidle   tripidle 0    30f

.control
save v(half) v(midw0p5) v(tripw0p5) v(xw0p5.c1) v(xw0p5.c2) v(midw1) v(tripw1) v(xw1.c1) v(xw1.c2) v(midw2) v(tripw2) v(xw2.c1) v(xw2.c2) v(midw5) v(tripw5) v(xw5.c1) v(xw5.c2)
+ v(repnomid) v(tripnomid) v(tripearly) v(fireearly) v(tripidle) i(vsidle) i(vsw2)
tran 2p 47n

* trip delay beyond MID plus the window, and beyond the crossing of C2 and C1
meas tran tm_w0p5 when v(midw0p5)=v(half) rise=1
meas tran tt_w0p5 when v(tripw0p5)=v(half) rise=1
meas tran tx_w0p5 when v(xw0p5.c2)=v(xw0p5.c1) rise=1 td=3.0n
let t_dt_w0p5_ns = (tt_w0p5 - tm_w0p5)*1e9 - 0.5
let t_cmp_w0p5_ns = (tt_w0p5 - tx_w0p5)*1e9
echo "t_dt_w0p5_ns = $&t_dt_w0p5_ns"
echo "t_cmp_w0p5_ns = $&t_cmp_w0p5_ns"
meas tran tm_w1 when v(midw1)=v(half) rise=1
meas tran tt_w1 when v(tripw1)=v(half) rise=1
meas tran tx_w1 when v(xw1.c2)=v(xw1.c1) rise=1 td=3.5n
let t_dt_w1_ns = (tt_w1 - tm_w1)*1e9 - 1
let t_cmp_w1_ns = (tt_w1 - tx_w1)*1e9
echo "t_dt_w1_ns = $&t_dt_w1_ns"
echo "t_cmp_w1_ns = $&t_cmp_w1_ns"
meas tran tm_w2 when v(midw2)=v(half) rise=1
meas tran tt_w2 when v(tripw2)=v(half) rise=1
meas tran tx_w2 when v(xw2.c2)=v(xw2.c1) rise=1 td=4.5n
let t_dt_w2_ns = (tt_w2 - tm_w2)*1e9 - 2
let t_cmp_w2_ns = (tt_w2 - tx_w2)*1e9
echo "t_dt_w2_ns = $&t_dt_w2_ns"
echo "t_cmp_w2_ns = $&t_cmp_w2_ns"
meas tran tm_w5 when v(midw5)=v(half) rise=1
meas tran tt_w5 when v(tripw5)=v(half) rise=1
meas tran tx_w5 when v(xw5.c2)=v(xw5.c1) rise=1 td=7.5n
let t_dt_w5_ns = (tt_w5 - tm_w5)*1e9 - 5
let t_cmp_w5_ns = (tt_w5 - tx_w5)*1e9
echo "t_dt_w5_ns = $&t_dt_w5_ns"
echo "t_cmp_w5_ns = $&t_cmp_w5_ns"
let dts = vector(4)
let dts[0] = t_dt_w0p5_ns
let dts[1] = t_dt_w1_ns
let dts[2] = t_dt_w2_ns
let dts[3] = t_dt_w5_ns
let t_dt_spread_ps = (maximum(dts) - minimum(dts))*1e3
echo "t_dt_spread_ps = $&t_dt_spread_ps"
let t_dt_max_ns = maximum(dts)
echo "t_dt_max_ns = $&t_dt_max_ns"
meas tran c1_w5 max v(xw5.c1) from=2n to=8n
echo "c1_max_w5_v = $&c1_w5"

* maximum on-time with MID never rising
meas tran tr_nomid when v(repnomid)=v(half) rise=1
meas tran tt_nomid when v(tripnomid)=v(half) rise=1
let t_max_on_ns = (tt_nomid - tr_nomid)*1e9
echo "t_max_on_ns = $&t_max_on_ns"
meas tran trip_before_max max v(tripnomid) from=0 to=10n
echo "trip_max_without_mid_v = $&trip_before_max"

* MID already high at the request
meas tran tf_early when v(fireearly)=v(half) rise=1
meas tran tt_early when v(tripearly)=v(half) rise=1
let t_trip_mid_early_ns = (tt_early - tf_early)*1e9
echo "t_trip_mid_early_ns = $&t_trip_mid_early_ns"

* FIRE low: TRIP held low with REP and MID high, and after the hop
meas tran trip_idle max v(tripidle) from=0 to=30n
echo "trip_max_fire_low_v = $&trip_idle"
meas tran trip_after max v(tripw2) from=22.5n to=30n
echo "trip_max_after_fire_v = $&trip_after"

* idle and hop currents
meas tran iidle avg i(vsidle) from=0.2n to=0.9n
meas tran ihop avg i(vsw2) from=3n to=5n
let idle_ua = iidle*1e6
let hop_ua = ihop*1e6
echo "idle_ua = $&idle_ua"
echo "hop_ua = $&hop_ua"
.endc
.end
