* ad_replica.sp  Replica delay against the delays it stands for
* ----------------------------------------------------------------------------
* ad_replica.sp  Replica tracking bench
* ----------------------------------------------------------------------------
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice

* ----------------------------------------------------------------------------
* supplies, bias, FIRE at 2 ns and TRIP at 12 ns through kit buffers
* ----------------------------------------------------------------------------

vdd        vdd     0       {vdd}
vsup       vsup    0       {vdd}
vhalf      half    0       {vdd/2}
iibias     vdd     ibias   10u
xbias      vdd 0 ibias ibn ibp                 ad_bias

vfa        fire_a  0       pwl(0 0 2n 0 2.1n {vdd} 22n {vdd} 22.1n 0)
vta        trip_a  0       pwl(0 0 12n 0 12.1n {vdd} 24n {vdd} 24.1n 0)
xbf        fire_a 0 0 vdd vdd fire             sky130_fd_sc_hd__buf_2
xbt        trip_a 0 0 vdd vdd trip             sky130_fd_sc_hd__buf_2

* ----------------------------------------------------------------------------
* replica into the timer's REP input and 20 fF of wiring
* ----------------------------------------------------------------------------

xrep       vsup 0 fire rep ibn                 ad_replica
crep       rep     0       20f
xrp        repb rep vdd vdd sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xrn        repb rep 0 0 sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42

* ----------------------------------------------------------------------------
* tau_ON and tau_OFF: driver and dropper, drain at 1.25 V
* ----------------------------------------------------------------------------

xdrv       vdd 0 vgd fire trip g ibn rd        ad_driver
xdrp       d g 0 vgd rd                        ad_dropper
vd         d       0       1.25

* ----------------------------------------------------------------------------
* t_dm: midpoint comparator as in its own testbench, on a 70 mV/ns fall
* through 1.25 V with VMID behind 45 kOhm and 5 pF, FIRE 0.8 ns ahead
* ----------------------------------------------------------------------------

ibnc       vdd     ibnc    5u
xbnc       ibnc ibnc 0 0 sky130_fd_pr__nfet_01v8 W=2 L=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
vfc        firec_src 0     pwl(0 0 3.2n 0 3.3n {vdd} 22n {vdd} 22.1n 0)
rfc        firec_src firec 1k
vref       ref     0       1.25
rth        ref     vmid    45k
cmid       vmid    0       5p
vmove      vmove   0       pwl(0 1.4 4n 1.4 8.2857n 1.1)
rmove      vmove   vddint  10
xcmp       vdd 0 vmid vddint mid ibnc firec    ad_cmp_mid
cmidw      mid     0       20f
xmlp       midb mid vdd vdd sky130_fd_pr__pfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmln       midb mid 0 0 sky130_fd_pr__nfet_01v8 W=0.5 L=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58

* ----------------------------------------------------------------------------
* t_dt: timer with a 1.5 ns window, REP at 4 ns and MID at 5.5 ns
* ----------------------------------------------------------------------------

vrt        rt_src  0       pwl(0 0 4n 0 4.1n {vdd})
vmt        mt_src  0       pwl(0 0 5.5n 0 5.6n {vdd})
rrt        rt_src  rep_t   1k
rmt        mt_src  mid_t   1k
xtim       vdd 0 fire rep_t mid_t trip_t ibn ibp ad_timer
ctrip      trip_t  0       30f

.control
save v(half) v(fire) v(trip) v(rep) i(vd) v(vmid) v(vddint) v(mid) v(mid_t) v(trip_t) i(vsup)
tran 2p 26n 0 5p
let id = -i(vd)

meas tran t_fire when v(fire)=v(half) rise=1
meas tran t_rep when v(rep)=v(half) rise=1
meas tran i_on avg id from=10n to=11.5n
let ih = i_on/2
meas tran t_on when id=$&ih rise=1
meas tran t_trip when v(trip)=v(half) rise=1
meas tran t_off when id=$&ih fall=1
meas tran t_cross when v(vddint)=v(vmid) fall=1
meas tran t_mid when v(mid)=v(half) rise=1
meas tran t_mid_t when v(mid_t)=v(half) rise=1
meas tran t_trip_t when v(trip_t)=v(half) rise=1
meas tran i_idle avg i(vsup) from=0.5n to=1.5n

let t_rep_ns    = (t_rep - t_fire)*1e9
let tau_on_ns   = (t_on - t_fire)*1e9
let tau_off_ns  = (t_off - t_trip)*1e9
let t_dm_ns     = (t_mid - t_cross)*1e9
let t_dt_ns     = (t_trip_t - t_mid_t)*1e9 - 1.5
let t_target_ns = tau_on_ns + tau_off_ns + 2*t_dm_ns + t_dt_ns
let t_track_ps  = (t_rep_ns - t_target_ns)*1e3
let i_idle_ua   = -i_idle*1e6
echo "t_rep_ns = $&t_rep_ns"
echo "tau_on_ns = $&tau_on_ns"
echo "tau_off_ns = $&tau_off_ns"
echo "t_dm_ns = $&t_dm_ns"
echo "t_dt_ns = $&t_dt_ns"
echo "t_target_ns = $&t_target_ns"
echo "t_track_ps = $&t_track_ps"
echo "i_idle_ua = $&i_idle_ua"
.endc
.end
