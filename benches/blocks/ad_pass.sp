* ad_pass.sp  Held pass current against the load at 1.1 V
* ----------------------------------------------------------------------------

* The regulator settles at 1.4 V on a resistive load. FIRE then starts the
* hold, and VDDINT is pulled to 1.1 V by a testbench source standing in for
* the dropper, so the held current is read at exactly 1.1 V.
.param iload=10u fire_t=40n

* ----------------------------------------------------------------------------
* supplies, bias and reference
* ----------------------------------------------------------------------------

vvdd       vdd_src   0         {vdd}
rvdd       vdd_src   vdd       0.2
iibias     vdd       ibias     10u
vvref      vref_src  0         1.4
rvref      vref_src  vref      100
xbias      vdd 0 ibias ibn ibp                    ad_bias
xladder    vdd 0 vref fire vset vmid vlo          ad_ladder

* ----------------------------------------------------------------------------
* phase lines, 100 ps edges
* ----------------------------------------------------------------------------

vfire      fire_src  0         pwl(0 0 {fire_t} 0 {fire_t + 0.1n} {vdd})
rfire      fire_src  fire      100

* ----------------------------------------------------------------------------
* regulator and load
* ----------------------------------------------------------------------------

xota       vdd 0 vddint vset g drv fire ibn iadapt hop hout hout rout rout fset ad_ota
xpass      vdd 0 g drv vddint iadapt hop vlo fset ibn ad_pass
cload      vddint    0         30p
rload      vddint    0         {1.4/iload}

* dropper stand-in, connected by FIRE
sforce     vddint    force_pin fire 0 force_switch
vforce     force_pin 0         pwl(0 1.4 {fire_t} 1.4 {fire_t + 5n} 1.1)
.model force_switch sw(vt={vdd/2} vh=0 ron=1 roff=1e12)

.include $ROOT/benches/measure/hold_sweep.ctl
.end
