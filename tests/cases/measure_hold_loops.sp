* measure_hold_loops.sp  Known two-pole loops for the follower margins
* ----------------------------------------------------------------------------
* hold loop    T(s) = 1000 / ((1 + s/(2 pi 1 kHz)) (1 + s/(2 pi @F2H@)))
* restore loop T(s) = @GAINR@ / ((1 + s/(2 pi 1 kHz)) (1 + s/(2 pi @F2R@)))
* servo loop   T(s) = @GAINS@ / ((1 + s/(2 pi 1 kHz)) (1 + s/(2 pi @F2S@)))
* each inverting from its feedback node; G 1.00 V, F 0.99 V, DRV 1.02 V
* ----------------------------------------------------------------------------
.param vac_h=0 iac_h=0 vac_r=0 iac_r=0 vac_s=0 iac_s=0
.param fire_on=0 hold_on=0 pin_r=1 gsmp=1.4

* hold loop
eh0        h1        0   hfb 0 -1000
rh1        h1        h2  1k
ch1        h2        0   {1/(6.283185307*1e3*1e3)}
eh1        h3        0   h2 0 1
rh2        h3        h4  1k
ch2        h4        0   {1/(6.283185307*@F2H@*1e3)}
eh2        hout      0   h4 0 1
rhfb       hfb       0   1meg
vph        hfb       hout    dc 0 ac {vac_h}
iph        0         hfb     dc 0 ac {iac_h}

* restore loop
er0        r1        0   rfb 0 {-@GAINR@}
rr1        r1        r2  1k
cr1        r2        0   {1/(6.283185307*1e3*1e3)}
er1        r3        0   r2 0 1
rr2        r3        r4  1k
cr2        r4        0   {1/(6.283185307*@F2R@*1e3)}
er2        rout      0   r4 0 1
rrfb       rfb       0   1meg
vpr        rfb       rout    dc 0 ac {vac_r}
ipr        0         rfb     dc 0 ac {iac_r}

* servo loop
es0        s1        0   fo fo_level {-@GAINS@}
rs1        s1        s2  1k
cs1        s2        0   {1/(6.283185307*1e3*1e3)}
es1        s3        0   s2 0 1
rs2        s3        s4  1k
cs2        s4        0   {1/(6.283185307*@F2S@*1e3)}
es2        fp        0   s4 0 1
rfo        fo        0   1meg
vps        fo        fp      dc 0 ac {vac_s}
ips        0         fo      dc 0 ac {iac_s}

* levels read by the offsets
vg         g         0   1.00
vf         fo_level  0   0.99
vdrv       drv       0   1.02

.include @ROOT@/benches/measure/hold_loops.ctl
.end
