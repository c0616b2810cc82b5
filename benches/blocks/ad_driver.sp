* ad_driver.sp  Driver and dropper timing, VGD sag and idle current
* ----------------------------------------------------------------------------
* ad_driver.sp  Driver and dropper timing bench
* ----------------------------------------------------------------------------
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice

* ----------------------------------------------------------------------------
* supplies and bias
* ----------------------------------------------------------------------------

vdd        vdd     0       {vdd}
vlogic     vlogic  0       {vdd}
vdrv       vdrv    0       {vdd}
vhalf      half    0       {vdd/2}

* IBN line as the bias cell makes it: 5 uA into a 2/1 diode
iibn       vdd     ibn     5u
xbn        ibn ibn 0 0 sky130_fd_pr__nfet_01v8 L=1 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* ----------------------------------------------------------------------------
* FIRE at 6 ns through the core's FIRE buffer, TRIP at 14 ns, both low by 19 ns
* ----------------------------------------------------------------------------

vfa        fire_a  0       pwl(0 0 6n 0 6.1n {vdd} 18n {vdd} 18.1n 0)
vta        trip_a  0       pwl(0 0 14n 0 14.1n {vdd} 19n {vdd} 19.1n 0)
xbf        fire_a 0 0 vlogic vlogic fire       sky130_fd_sc_hd__buf_8
xbt        trip_a 0 0 vlogic vlogic trip       sky130_fd_sc_hd__buf_2

* ----------------------------------------------------------------------------
* driver and dropper with the drain at 1.4 V and at 1.1 V
* ----------------------------------------------------------------------------

xdrv_hi    vdrv 0 vgd_hi fire trip g_hi ibn rd_hi ad_driver
xdrp_hi    d_hi g_hi 0 vgd_hi rd_hi            ad_dropper
vd_hi      d_hi    0       1.4

xdrv_lo    vdd 0 vgd_lo fire trip g_lo ibn rd_lo ad_driver
xdrp_lo    d_lo g_lo 0 vgd_lo rd_lo            ad_dropper
vd_lo      d_lo    0       1.1

.control
save v(half) v(fire) v(trip) v(g_hi) v(g_lo) v(vgd_hi) v(vgd_lo) i(vd_hi) i(vd_lo) i(vdrv)
tran 2p 20n 0 5p
let id_hi = -i(vd_hi)
let id_lo = -i(vd_lo)

* currents after the sag, then the edges at half current
meas tran i_drop_1v4 avg id_hi from=12n to=13.5n
meas tran i_drop_1v1 avg id_lo from=12n to=13.5n
let ih = i_drop_1v4/2
let il = i_drop_1v1/2
meas tran t_fire when v(fire)=v(half) rise=1
meas tran t_on_hi when id_hi=$&ih rise=1
meas tran t_on_lo when id_lo=$&il rise=1
meas tran t_trip when v(trip)=v(half) rise=1
meas tran t_off_hi when id_hi=$&ih fall=1
meas tran t_off_lo when id_lo=$&il fall=1
meas tran vgd_idle find v(vgd_hi) at=5.5n
meas tran vgd_low min v(vgd_hi) from=6n to=13.5n
meas tran i_idle avg i(vdrv) from=1n to=5.5n

let tau_on_1v4_ns  = (t_on_hi - t_fire)*1e9
let tau_on_1v1_ns  = (t_on_lo - t_fire)*1e9
let tau_off_1v4_ns = (t_off_hi - t_trip)*1e9
let tau_off_1v1_ns = (t_off_lo - t_trip)*1e9
let vgd_sag_mv     = (vgd_idle - vgd_low)*1e3
let vgd_v          = vgd_idle
let i_drop_1v4_ma  = i_drop_1v4*1e3
let i_drop_1v1_ma  = i_drop_1v1*1e3
let i_idle_ua      = -i_idle*1e6
echo "tau_on_1v4_ns = $&tau_on_1v4_ns"
echo "tau_on_1v1_ns = $&tau_on_1v1_ns"
echo "tau_off_1v4_ns = $&tau_off_1v4_ns"
echo "tau_off_1v1_ns = $&tau_off_1v1_ns"
echo "vgd_v = $&vgd_v"
echo "vgd_sag_mv = $&vgd_sag_mv"
echo "i_drop_1v4_ma = $&i_drop_1v4_ma"
echo "i_drop_1v1_ma = $&i_drop_1v1_ma"
echo "i_idle_ua = $&i_idle_ua"
.endc
.end
