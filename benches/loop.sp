* loop.sp  Regulator loop gain by a Tian probe at the amplifier input
* ----------------------------------------------------------------------------
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
.include $ROOT/spice/autodrop.spice

* The sequencer does not act in a small-signal run, so FIRE is held low and
* SEL_LO is set from the level under test.
.param vac=1 iac=0

vvdd       vdd_src   0       {vdd}
rvdd       vdd_src   vdd     0.2
vvref      vref_src  0       1.4
rvref      vref_src  vref    100
iibias     vdd       ibias   10u
vsel       sel_lo    0       {level < 1.25 ? vdd : 0}
vfire      fire      0       0

xcore vdd 0 vref ibias vddint fb vddint sel_lo fire trip autodrop_core
cload      vddint    0       {cload}
rload      vddint    0       {1.4/iload}

* Tian probe: the only ideal element, between VDDINT and the amplifier input
vprobe     fb        vddint  dc 0 ac {vac}
iprobe     0         fb      dc 0 ac {iac}

.include $ROOT/benches/measure/loop.ctl
.end
