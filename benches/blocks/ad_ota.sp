* ad_ota.sp  Error amplifier in regulate: headroom, idle current, offset
* ----------------------------------------------------------------------------

* The amplifier closes the loop on the pass device at 10 uA and 30 pF, with
* FIRE low. Its own supply is taken through a zero-volt source so
* that its idle current reads apart from the load.

* ----------------------------------------------------------------------------
* supplies, bias and reference
* ----------------------------------------------------------------------------

vvdd       vdd_src   0         {vdd}
rvdd       vdd_src   vdd       0.2
vota       vdd       vdd_ota   0
iibias     vdd       ibias     10u
vvref      vref_src  0         1.4
rvref      vref_src  vref      100
vlow       low       0         0
rfire      low       fire      100
xbias      vdd 0 ibias ibn ibp                    ad_bias
xladder    vdd 0 vref fire vset vmid vlo          ad_ladder

* ----------------------------------------------------------------------------
* closed loop
* ----------------------------------------------------------------------------

xdut       vdd_ota 0 vout vset g drv fire ibn iadapt hop hout hout rout rout fset ad_ota
xpass      vdd 0 g drv vout iadapt hop vlo fset ibn ad_pass
cload      vout      0         30p
rload      vout      0         140k

.control
op
let vds_margin_m1_mv = (@m.xdut.xm1.msky130_fd_pr__nfet_01v8[vds] - @m.xdut.xm1.msky130_fd_pr__nfet_01v8[vdsat])*1e3
let vds_margin_m2_mv = (@m.xdut.xm2.msky130_fd_pr__nfet_01v8[vds] - @m.xdut.xm2.msky130_fd_pr__nfet_01v8[vdsat])*1e3
let idle_idd_ua = i(vota)*1e6
let iadapt_ua = @m.xpass.xmad.msky130_fd_pr__pfet_01v8[id]*1e6
let offset_mv = (v(vout) - v(vset))*1e3
let track_offset_mv = (v(hout) - v(g))*1e3
let gate_v = v(g)
let gate_below_vdd_mv = (v(vdd) - v(g))*1e3
echo "vds_margin_m1_mv = $&vds_margin_m1_mv"
echo "vds_margin_m2_mv = $&vds_margin_m2_mv"
echo "idle_idd_ua = $&idle_idd_ua"
echo "iadapt_ua = $&iadapt_ua"
echo "offset_mv = $&offset_mv"
echo "track_offset_mv = $&track_offset_mv"
echo "gate_v = $&gate_v"
echo "gate_below_vdd_mv = $&gate_below_vdd_mv"
.endc
.end
