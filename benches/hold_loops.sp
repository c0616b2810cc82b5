* hold_loops.sp  Follower loop gains in the hold and restore phases
* ----------------------------------------------------------------------------

* The amplifier, pass device and bias are placed as in the core, with each
* follower closed through its own Tian probe. The phases are set by DC levels
* on FIRE and TRIP. The sample node and the join delay node are pinned from
* the testbench, because a held sample and a pending join have no DC point.
.param vac_h=0 iac_h=0 vac_r=0 iac_r=0
.param fire_on=0 trip_on=0 hold_on=0 gsmp=1.4

* ----------------------------------------------------------------------------
* supplies, bias and reference
* ----------------------------------------------------------------------------

vvdd       vdd_src   0       {vdd}
rvdd       vdd_src   vdd     0.2
iibias     vdd       ibias   10u
vvref      vref_src  0       1.4
rvref      vref_src  vref    100
vsel       sel       0       {fire_on*vdd}
xbias      vdd 0 ibias ibn ibp                    ad_bias
xladder    vdd 0 vref sel vset vmid               ad_ladder

* ----------------------------------------------------------------------------
* phase lines
* ----------------------------------------------------------------------------

vfire      fire_src  0       {fire_on*vdd}
rfire      fire_src  fire    100
vtrip      trip_src  0       {trip_on*vdd}
rtrip      trip_src  trip    100

* ----------------------------------------------------------------------------
* regulator with both followers opened
* ----------------------------------------------------------------------------

xota       vdd 0 vddint vset g drv fire trip ibn iadapt hop hout hfb rout rfb ad_ota
xpass      vdd 0 g drv vddint iadapt hop trip ad_pass
cw_g       g         0       20f
cload      vddint    0       {cload}
rload      vddint    0       {1.4/iload}

* Tian probes, the only ideal elements in the loops
vph        hfb       hout    dc 0 ac {vac_h}
iph        0         hfb     dc 0 ac {iac_h}
vpr        rfb       rout    dc 0 ac {vac_r}
ipr        0         rfb     dc 0 ac {iac_r}

* held sample and pending join, open until the hold phase is set
rsmp       xota.smp  smp_pin {hold_on > 0.5 ? 1 : 1e12}
vsmp       smp_pin   0       {gsmp}
rjoin      xota.tdn  join_pin {hold_on > 0.5 ? 1 : 1e12}
vjoin      join_pin  0       {vdd}

.include $ROOT/benches/measure/hold_loops.ctl
.end
