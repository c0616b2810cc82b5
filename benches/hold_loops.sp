* hold_loops.sp  Loop gains of the hold servo and its followers
* ----------------------------------------------------------------------------

* The amplifier, pass device and bias are placed as in the core, with each
* loop of the hop opened by its own Tian probe: the hold follower at its
* feedback port, the Miller-plate follower at its feedback port and the hold
* servo between the level shift (F of the pass cell) and the follower input
* (F of the amplifier). The phase is set by a DC level on FIRE. A held node
* has no DC point, so in the hop the follower input is tied to the pre-hop
* gate (1 Ohm while the followers are measured, 1 GOhm for the servo) and the
* copier node X reaches its held gate H through 1 MH, which closes the copier
* at DC and leaves it open above a few Hz.
.param vac_h=0 iac_h=0 vac_r=0 iac_r=0 vac_s=0 iac_s=0
.param fire_on=0 hold_on=0 pin_r=1 gsmp=1.4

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
xladder    vdd 0 vref sel vset vmid vlo           ad_ladder

* ----------------------------------------------------------------------------
* phase lines
* ----------------------------------------------------------------------------

vfire      fire_src  0       {fire_on*vdd}
rfire      fire_src  fire    100

* ----------------------------------------------------------------------------
* regulator with its hop loops opened
* ----------------------------------------------------------------------------

xota       vdd 0 vddint vset g drv fire ibn iadapt hop hout hfb rout rfb fo ad_ota
xpass      vdd 0 g drv vddint iadapt hop vlo fp ibn ad_pass
cw_g       g         0       20f
cload      vddint    0       {cload}
rload      vddint    0       {1.4/iload}

* Tian probes, the only ideal elements in the loops
vph        hfb       hout    dc 0 ac {vac_h}
iph        0         hfb     dc 0 ac {iac_h}
vpr        rfb       rout    dc 0 ac {vac_r}
ipr        0         rfb     dc 0 ac {iac_r}
vps        fo        fp      dc 0 ac {vac_s}
ips        0         fo      dc 0 ac {iac_s}

* follower input and copier, held in the hop
rsmp       fo        smp_pin {hold_on > 0.5 ? pin_r : 1e12}
vsmp       smp_pin   0       {gsmp}
lcopier    xpass.x   xpass.h 1e6

.include $ROOT/benches/measure/hold_loops.ctl
.end
