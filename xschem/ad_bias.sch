v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {----------------------------------------------------------------------------
ad_bias.sch  Bias lines IBN and IBP from IBIAS
----------------------------------------------------------------------------} -260 -460 0 0 0.3 0.3 {}
C {devices/iopin.sym} -200 -290 0 0 {name=p1 lab=VDD sim_pinnumber=1}
C {devices/iopin.sym} -200 -260 0 0 {name=p2 lab=VSS sim_pinnumber=2}
C {devices/ipin.sym} -200 -230 0 0 {name=p3 lab=IBIAS sim_pinnumber=3}
C {devices/opin.sym} -200 -200 0 0 {name=p4 lab=IBN sim_pinnumber=4}
C {devices/opin.sym} -200 -170 0 0 {name=p5 lab=IBP sim_pinnumber=5}
N 0 -300 960 -300 {}
C {devices/lab_pin.sym} 0 -300 0 0 {name=l1 lab=VDD}
N 0 300 960 300 {}
C {devices/lab_pin.sym} 0 300 0 0 {name=l2 lab=VSS}
T {IBIAS mirror, 2:1 on L = 4
----------------------------------------} 40 220 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 100 150 0 0 {name=MN1 L=4 W=16 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 120 150 0 1 {name=l3 lab=VSS}
N 120 180 120 300 {}
N 120 60 120 120 {}
N 80 150 80 90 {}
N 80 90 120 90 {}
N 120 90 280 90 {}
C {devices/lab_pin.sym} 120 60 0 0 {name=l4 lab=IBIAS}
C {sky130_fd_pr/nfet_01v8.sym} 300 150 0 0 {name=MN2 L=4 W=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 320 150 0 1 {name=l5 lab=VSS}
N 280 90 280 150 {}
N 320 180 320 300 {}
N 320 -100 320 120 {}
T {16/4 and 8/4 um, large area so this
mirror adds about 1% to the dropper
current's spread (kit's coefficients)} 150 170 0 0 0.15 0.15 {}
T {IBP to IBN
----------------------------------------} 240 -400 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 300 -200 0 0 {name=MP1 L=1 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 320 -200 0 1 {name=l6 lab=VDD}
N 320 -300 320 -230 {}
N 320 -170 320 -100 {}
N 280 -200 280 -130 {}
N 280 -130 320 -130 {}
N 320 -130 480 -130 {}
C {sky130_fd_pr/pfet_01v8.sym} 500 -200 0 0 {name=MP2 L=1 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 520 -200 0 1 {name=l7 lab=VDD}
N 480 -130 480 -200 {}
N 520 -300 520 -230 {}
N 520 -170 520 120 {}
T {4/1 um pair, IBP diode at 1.25 uA/um
and its 5 uA copy into the IBN diode} 350 -370 0 0 0.15 0.15 {}
N 320 -100 200 -100 {}
C {devices/lab_pin.sym} 200 -100 0 0 {name=l8 lab=IBP}
C {sky130_fd_pr/cap_mim_m3_1.sym} 400 -240 0 0 {name=C2 model=cap_mim_m3_1 W=15 L=15 MF=1 spiceprefix=X}
N 400 -300 400 -270 {}
N 400 -210 400 -130 {}
T {0.5 pF to VDD, IBP rides on VDD} 410 -250 0 0 0.15 0.15 {}
C {devices/capa.sym} 240 -40 0 0 {name=Cw2 m=1 value=5f footprint=1206 device="ceramic capacitor"}
N 240 -70 240 -100 {}
C {devices/lab_pin.sym} 240 -10 0 0 {name=l9 lab=VSS}
T {wire load} 250 -40 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 500 150 0 0 {name=MN3 L=1 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 520 150 0 1 {name=l10 lab=VSS}
N 520 180 520 300 {}
N 480 150 480 90 {}
N 480 90 520 90 {}
N 520 90 760 90 {}
T {IBN diode 2/1 um, 2.5 uA/um} 540 160 0 0 0.15 0.15 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 640 150 0 0 {name=C1 model=cap_mim_m3_1 W=15 L=15 MF=1 spiceprefix=X}
N 640 90 640 120 {}
N 640 180 640 300 {}
T {0.5 pF, holds IBN
against switching kicks} 650 200 0 0 0.15 0.15 {}
C {devices/capa.sym} 760 150 0 0 {name=Cw1 m=1 value=5f footprint=1206 device="ceramic capacitor"}
N 760 90 760 120 {}
N 760 180 760 300 {}
T {wire load} 770 200 0 0 0.15 0.15 {}
N 760 90 880 90 {}
C {devices/lab_pin.sym} 880 90 0 1 {name=l11 lab=IBN}
