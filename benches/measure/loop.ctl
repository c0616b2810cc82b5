* ----------------------------------------------------------------------------
* loop.ctl  Loop gain and phase margin by the Tian probe
* ----------------------------------------------------------------------------
* Two AC runs, voltage then current injection, on a probe vprobe from the
* amplifier input fb to the output and a source iprobe into fb.
.control
ac dec 40 1k 1g
let vx1 = v(fb)
let ix1 = i(vprobe)
alterparam vac=0
alterparam iac=1
reset
ac dec 40 1k 1g
let vx2 = v(fb)
let ix2 = i(vprobe)
let loopgain = -1/(1 - 1/(2*(ac1.ix1*vx2 - ac1.vx1*ix2) + ac1.vx1 + ix2))
let gain_db = db(loopgain)
let phase_deg = 180/pi*cph(loopgain)
wrdata loop.txt gain_db phase_deg
meas ac f_unity when gain_db=0 fall=1
meas ac phase_unity find phase_deg when gain_db=0 fall=1
let pm_deg = 180 + phase_unity
let dc_gain_db = gain_db[0]
let f_unity_mhz = f_unity / 1e6
echo "pm_deg = $&pm_deg"
echo "f_unity_mhz = $&f_unity_mhz"
echo "dc_gain_db = $&dc_gain_db"
.endc
