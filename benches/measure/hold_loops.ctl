* ----------------------------------------------------------------------------
* hold_loops.ctl  Loop margins of the hop: followers and hold servo
* ----------------------------------------------------------------------------
* Each loop is opened by its own Tian probe (vph, vpr or vps, with iph, ipr or
* ips). A margin is read where the gain first falls through 0 dB. A loop with
* no gain at the sweep's start, a wrong sign there or no crossing below 10 GHz
* reads 0 deg. The servo's sweep starts at 100 kHz, because its level shift
* blocks DC and the pins of the testbench hold it below a few kHz, and its
* sign is read from the phase there, which an integrating loop puts near -90
* deg.
.control

* ---------------------------------------------------------------- pre-hop gate
op
let g_pre = v(g)
alterparam gsmp = $&g_pre

* ---------------------------------------------------------------- hop, hold follower
alterparam fire_on = 1
alterparam hold_on = 1
alterparam vac_h = 1
reset
op
let hold_offset_mv = (v(g) - v(fo))*1e3
let restore_offset_mv = (v(drv) - v(g))*1e3
set plot_hop_op = $curplot
ac dec 40 1k 10g
let vx1 = v(hfb)
let ix1 = i(vph)
set plot_v = $curplot
alterparam vac_h = 0
alterparam iac_h = 1
reset
ac dec 40 1k 10g
let vx2 = v(hfb)
let ix2 = i(vph)
let t = -1/(1 - 1/(2*({$plot_v}.ix1*vx2 - {$plot_v}.vx1*ix2) + {$plot_v}.vx1 + ix2))
let f = real(frequency)
let gdb = db(t)
let ph = 180/pi*cph(t)
let fx = vecmin(f + (gdb ge 0)*1e30)
let fp = vecmax(f*(f lt fx))
let ok = (fx lt 1e29)*(gdb[0] gt 0)*(real(t[0]) gt 0)
let gx = mean(gdb*(f eq fx))*length(f)
let gp = mean(gdb*(f eq fp))*length(f)
let px = mean(ph*(f eq fx))*length(f)
let pp = mean(ph*(f eq fp))*length(f)
let k = gp/(gp - gx + 1 - ok)
let pm_hold_deg = ok*(180 + pp + k*(px - pp))
let f_hold_mhz = ok*(fp*exp(k*ln(fx/(fp + 1 - ok))))/1e6
set plot_hold = $curplot

* ---------------------------------------------------------------- hop, Miller-plate follower
alterparam iac_h = 0
alterparam vac_r = 1
reset
ac dec 40 1k 10g
let vx1 = v(rfb)
let ix1 = i(vpr)
set plot_v = $curplot
alterparam vac_r = 0
alterparam iac_r = 1
reset
ac dec 40 1k 10g
let vx2 = v(rfb)
let ix2 = i(vpr)
let t = -1/(1 - 1/(2*({$plot_v}.ix1*vx2 - {$plot_v}.vx1*ix2) + {$plot_v}.vx1 + ix2))
let f = real(frequency)
let gdb = db(t)
let ph = 180/pi*cph(t)
let fx = vecmin(f + (gdb ge 0)*1e30)
let fp = vecmax(f*(f lt fx))
let ok = (fx lt 1e29)*(gdb[0] gt 0)*(real(t[0]) gt 0)
let gx = mean(gdb*(f eq fx))*length(f)
let gp = mean(gdb*(f eq fp))*length(f)
let px = mean(ph*(f eq fx))*length(f)
let pp = mean(ph*(f eq fp))*length(f)
let k = gp/(gp - gx + 1 - ok)
let pm_restore_deg = ok*(180 + pp + k*(px - pp))
let f_restore_mhz = ok*(fp*exp(k*ln(fx/(fp + 1 - ok))))/1e6
set plot_restore = $curplot

* ---------------------------------------------------------------- hop, hold servo
alterparam iac_r = 0
alterparam pin_r = 1e9
alterparam vac_s = 1
reset
ac dec 40 100k 10g
let vx1 = v(fo)
let ix1 = i(vps)
set plot_v = $curplot
alterparam vac_s = 0
alterparam iac_s = 1
reset
ac dec 40 100k 10g
let vx2 = v(fo)
let ix2 = i(vps)
let t = -1/(1 - 1/(2*({$plot_v}.ix1*vx2 - {$plot_v}.vx1*ix2) + {$plot_v}.vx1 + ix2))
let f = real(frequency)
let gdb = db(t)
let ph = 180/pi*cph(t)
let fx = vecmin(f + (gdb ge 0)*1e30)
let fp = vecmax(f*(f lt fx))
let ok = (fx lt 1e29)*(gdb[0] gt 0)*(ph[0] gt -135)*(ph[0] lt 45)
let gx = mean(gdb*(f eq fx))*length(f)
let gp = mean(gdb*(f eq fp))*length(f)
let px = mean(ph*(f eq fx))*length(f)
let pp = mean(ph*(f eq fp))*length(f)
let k = gp/(gp - gx + 1 - ok)
let pm_servo_deg = ok*(180 + pp + k*(px - pp))
let f_servo_mhz = ok*(fp*exp(k*ln(fx/(fp + 1 - ok))))/1e6

* ---------------------------------------------------------------- figures
let pm_hold_deg = {$plot_hold}.pm_hold_deg
let pm_restore_deg = {$plot_restore}.pm_restore_deg
let pm_pair = (pm_hold_deg + pm_restore_deg - abs(pm_hold_deg - pm_restore_deg))/2
let pm_min_deg = (pm_pair + pm_servo_deg - abs(pm_pair - pm_servo_deg))/2
let f_hold_mhz = {$plot_hold}.f_hold_mhz
let f_restore_mhz = {$plot_restore}.f_restore_mhz
let hold_offset_mv = {$plot_hop_op}.hold_offset_mv
let restore_offset_mv = {$plot_hop_op}.restore_offset_mv
echo "pm_hold_deg = $&pm_hold_deg"
echo "pm_restore_deg = $&pm_restore_deg"
echo "pm_servo_deg = $&pm_servo_deg"
echo "f_hold_mhz = $&f_hold_mhz"
echo "f_restore_mhz = $&f_restore_mhz"
echo "f_servo_mhz = $&f_servo_mhz"
echo "hold_offset_mv = $&hold_offset_mv"
echo "restore_offset_mv = $&restore_offset_mv"
echo "pm_min_deg = $&pm_min_deg"
.endc
