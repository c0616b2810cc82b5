* ----------------------------------------------------------------------------
* harness.spice  Whole-circuit testbench harness
* ----------------------------------------------------------------------------

.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
.include $ROOT/spice/autodrop.spice
.include $ROOT/spice/ad_seq_io.spice

* ----------------------------------------------------------------------------
* macro, sequencer, supplies and load
*   REQ, REQ_LO and RST_N are driven by the testbench; VDDINT carries the load
* ----------------------------------------------------------------------------

.subckt harness VDDINT REQ REQ_LO RST_N SEL_LO FIRE TRIP READY REJECT ERR
+ cload=30p rload=140k ramp=0

* supplies and references, each through its source impedance
* a nonzero ramp starts every source at 0 V and raises it over that time
vvdd       vdd_src   0       pwl(0 {ramp > 0 ? 0 : vdd} {max(ramp, 1n)} {vdd})
rvdd       vdd_src   vdd     0.2
vvref      vref_src  0       pwl(0 {ramp > 0 ? 0 : 1.4} {max(ramp, 1n)} 1.4)
rvref      vref_src  vref    100
iibias     vdd       ibias   pwl(0 {ramp > 0 ? 0 : 10u} {max(ramp, 1n)} 10u)

* 100 MHz clock, 100 ps edges
vclk       clk_src   0       pulse(0 {vdd} 5n 100p 100p 4.9n 10n)
rclk       clk_src   clk     50

* sequencer and macro
xseq       vdd 0 clk RST_N REQ REQ_LO TRIP SEL_LO FIRE READY REJECT ERR ad_seq_io
* The dropper's drain reaches VDDINT through a 0 V probe, because its drawn
* fingers carry no device names that a current probe could use.
xdut       vdd 0 vref ibias VDDINT VDDINT drop SEL_LO FIRE TRIP autodrop_core
vdrop      VDDINT    drop    0

* stopped logic block
cload      VDDINT    0       {cload}
rload      VDDINT    0       {rload}

.ends harness
