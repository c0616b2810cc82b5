* ad_dropper.sp  Dropper sink current from the driver's VGD rail
* ----------------------------------------------------------------------------
* ad_dropper.sp  Dropper static current bench
* ----------------------------------------------------------------------------

* ----------------------------------------------------------------------------
* driver held on into the dropper, IBN line from a 400-finger copy of the
* bias cell's diode at its own current density, so that only the driver
* and dropper mismatch
* ----------------------------------------------------------------------------

vdd        vdd     0       {vdd}
vdrv       vdrv    0       {vdd}
vfire      fire    0       {vdd}
vtrip      trip    0       0
iibn       vdd     ibn     2m
xbn        ibn ibn 0 0 sky130_fd_pr__nfet_01v8 L=1 W=2 nf=1 mult=400 m=400
+ ad=0.58 as=0.58 pd=4.58 ps=4.58

xdriver    vdrv 0 vgd fire trip g ibn rd       ad_driver
xdropper   d g 0 vgd rd                        ad_dropper
vd         d       0       1.25

* ----------------------------------------------------------------------------
* the same from the bias cell, whose own mismatch comes on top
* ----------------------------------------------------------------------------

iibias     vdd     ibias   10u
xbias      vdd 0 ibias ibn_chain ibp           ad_bias
xdrv_chain vdd 0 vgd_chain fire trip g_chain ibn_chain rd_chain ad_driver
xdrp_chain d_chain g_chain 0 vgd_chain rd_chain ad_dropper
vd_chain   d_chain 0       1.25

.control
dc vd 1.1 1.4 0.15 vd_chain 1.25 1.25 1
let id = -i(vd)*1e3
let i_drop_chain_ma = -i(vd_chain)[1]*1e3
let i_drop_1v1_ma  = id[0]
let i_drop_ma      = id[1]
let i_drop_1v4_ma  = id[2]
let vgd_v          = v(vgd)[1]
let rout_kohm      = 0.3/(id[2] - id[0])
echo "vgd_v = $&vgd_v"
echo "i_drop_1v1_ma = $&i_drop_1v1_ma"
echo "i_drop_ma = $&i_drop_ma"
echo "i_drop_chain_ma = $&i_drop_chain_ma"
echo "i_drop_1v4_ma = $&i_drop_1v4_ma"
echo "rout_kohm = $&rout_kohm"
let i_rail_ua = -i(vdrv)[1]*1e6
echo "i_rail_ua = $&i_rail_ua"
.endc
.end
