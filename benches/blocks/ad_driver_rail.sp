* ad_driver_rail.sp  VGD rail loop gain and start-up
* ----------------------------------------------------------------------------
* ad_driver_rail.sp  VGD rail loop and start-up bench
* ----------------------------------------------------------------------------

* ----------------------------------------------------------------------------
* supplies and bias: DC levels for the loop gain, ramps from 0 V over 1 us
* for the start-up; IBN line as the bias cell makes it, 5 uA into a 2/1 diode
* ----------------------------------------------------------------------------

vdd        vdd     0       dc {vdd} pwl(0 0 1u {vdd})
iibn       vdd     ibn     dc 5u pwl(0 0 1u 5u)
xbn        ibn ibn 0 0 sky130_fd_pr__nfet_01v8 L=1 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* ----------------------------------------------------------------------------
* driver idle, dropper drain at 1.4 V; the loop is broken at the stack's
* gates, which take VGD's DC level through 1 GH and the test signal through 1 F
* ----------------------------------------------------------------------------

vfire      fire    0       0
vtrip      trip    0       0
xdrv       vdd 0 vgd fire trip g ibn rd        ad_driver
xdrp       d g 0 rg rd                         ad_dropper
vd         d       0       1.4
crd        rd      0       20f
lbreak     vgd     rg      1G
cinject    rg      inject  1
vinject    inject  0       dc 0 ac 1

.control
* loop gain at the stack's gates
ac dec 40 1k 1G
let loop = -v(vgd)/v(rg)
let loop_db = db(loop)
let loop_deg = 180/pi*cph(loop)
meas ac f_unity when loop_db=0 fall=1
meas ac deg_unity find loop_deg at=$&f_unity
meas ac gain_low find loop_db at=1e3
let rail_pm_deg = 180 + deg_unity
let rail_ugf_mhz = f_unity/1e6
let rail_gain_db = gain_low
echo "rail_pm_deg = $&rail_pm_deg"
echo "rail_ugf_mhz = $&rail_ugf_mhz"
echo "rail_gain_db = $&rail_gain_db"

* start-up from the ramps, loop closed: last time VGD is 2 mV or more from
* its level at 40 us
alter lbreak = 1p
alter cinject = 1e-18
tran 10n 40u
meas tran vgd_end find v(vgd) at=40u
let far = abs(v(vgd) - vgd_end) gt 2e-3
let rail_start_us = vecmax(time * far) * 1e6
let vgd_v = vgd_end
echo "rail_start_us = $&rail_start_us"
echo "vgd_v = $&vgd_v"
.endc
.end
