* ----------------------------------------------------------------------------
* dropout.ctl  Output level at 5 mA
* ----------------------------------------------------------------------------
.control
let t_stop = vecmax(time)
let t_final = t_stop - 50e-9
meas tran vout avg v(vddint) from=$&t_final to=$&t_stop
meas tran vgate avg v(xh.xdut.g) from=$&t_final to=$&t_stop
let vout_v = vout
let gate_v = vgate
echo "vout_v = $&vout_v"
echo "gate_v = $&gate_v"
.endc
