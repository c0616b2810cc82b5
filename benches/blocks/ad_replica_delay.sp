* ad_replica_delay.sp  Delay of the drawn replica
* ----------------------------------------------------------------------------
* ad_replica_delay.sp  Replica delay on drawn cells only
* ----------------------------------------------------------------------------
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice

* ----------------------------------------------------------------------------
* supplies, IBN as the bias cell's 2/1 diode makes it, FIRE at 2 ns through
* the core's FIRE buffer
* ----------------------------------------------------------------------------

vdd        vdd     0       {vdd}
vsup       vsup    0       {vdd}
vhalf      half    0       {vdd/2}
iibn       vdd     ibn     5u
xbn        ibn ibn 0 0 sky130_fd_pr__nfet_01v8 L=1 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

vfa        fire_a  0       pwl(0 0 2n 0 2.1n {vdd} 22n {vdd} 22.1n 0)
xbf        fire_a 0 0 vdd vdd fire             sky130_fd_sc_hd__buf_8

* ----------------------------------------------------------------------------
* replica into the timer's REP input and 20 fF of wiring
* ----------------------------------------------------------------------------

xrep       vsup 0 fire rep ibn                 ad_replica
crep       rep     0       20f
xrp        repb rep vdd vdd sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xrn        repb rep 0 0 sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42

* ----------------------------------------------------------------------------
* the driver and dropper that share FIRE with the replica, drain at 1.25 V
* ----------------------------------------------------------------------------

xdrv       vdd 0 vgd fire 0 g ibn rd           ad_driver
xdrp       d g 0 vgd rd                        ad_dropper
vd         d       0       1.25

.control
save v(half) v(fire) v(rep)
tran 2p 8n 0 5p
meas tran t_fire when v(fire)=v(half) rise=1
meas tran t_rep when v(rep)=v(half) rise=1
let t_rep_ns = (t_rep - t_fire)*1e9
echo "t_rep_ns = $&t_rep_ns"
.endc
.end
