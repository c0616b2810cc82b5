* ad_dropper_sink.sp  Dropper sink current from its own reference stack
* ----------------------------------------------------------------------------
* ad_dropper_sink.sp  Dropper sink bench
* ----------------------------------------------------------------------------

* ----------------------------------------------------------------------------
* fixed reference current into the stack, its top drain joined to its gates
* as a diode, dropper gate held at the stack's gate
* ----------------------------------------------------------------------------

vdd        vdd     0       {vdd}
iref       vdd     r       3.6u
cref       r       0       18p
xdut       d r 0 r r                           ad_dropper
vd         d       0       1.4

.control
dc vd 1.1 1.4 0.15
let id = -i(vd)*1e3
let i_drop_1v1_ma  = id[0]
let i_drop_1v25_ma = id[1]
let i_drop_1v4_ma  = id[2]
let vref_v         = v(r)[0]
echo "i_drop_1v1_ma = $&i_drop_1v1_ma"
echo "i_drop_1v25_ma = $&i_drop_1v25_ma"
echo "i_drop_1v4_ma = $&i_drop_1v4_ma"
echo "vref_v = $&vref_v"
.endc
.end
