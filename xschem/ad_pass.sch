v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {----------------------------------------------------------------------------
ad_pass.sch  Pass device, hold copier and Miller network
----------------------------------------------------------------------------} -460 -1000 0 0 0.3 0.3 {}
C {devices/iopin.sym} -400 -880 0 0 {name=p1 lab=VDD sim_pinnumber=1}
C {devices/iopin.sym} -400 -850 0 0 {name=p2 lab=VSS sim_pinnumber=2}
C {devices/iopin.sym} -400 -820 0 0 {name=p3 lab=G sim_pinnumber=3}
C {devices/ipin.sym} -400 -790 0 0 {name=p4 lab=DRV sim_pinnumber=4}
C {devices/iopin.sym} -400 -760 0 0 {name=p5 lab=VOUT sim_pinnumber=5}
C {devices/opin.sym} -400 -730 0 0 {name=p6 lab=IADAPT sim_pinnumber=6}
C {devices/ipin.sym} -400 -700 0 0 {name=p7 lab=HOP sim_pinnumber=7}
C {devices/ipin.sym} -400 -670 0 0 {name=p8 lab=VLO sim_pinnumber=8}
C {devices/iopin.sym} -400 -640 0 0 {name=p9 lab=F sim_pinnumber=9}
C {devices/ipin.sym} -400 -610 0 0 {name=p10 lab=IBN sim_pinnumber=10}
T {Phase decode
----------------------------------------} 0 -640 0 0 0.25 0.25 {}
N 0 -460 760 -460 {}
C {devices/lab_pin.sym} 0 -460 0 0 {name=l1 lab=VDD}
N 0 -200 760 -200 {}
C {devices/lab_pin.sym} 0 -200 0 0 {name=l2 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 100 -400 0 0 {name=MD1P L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 100 -260 0 0 {name=MD1N L=0.15 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N 120 -430 120 -460 {}
N 120 -400 160 -400 {}
N 160 -400 160 -460 {}
N 120 -370 120 -290 {}
N 80 -400 80 -260 {}
N 120 -230 120 -200 {}
N 120 -260 160 -260 {}
N 160 -260 160 -200 {}
C {sky130_fd_pr/pfet_01v8.sym} 300 -400 0 0 {name=MD2P L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 300 -260 0 0 {name=MD2N L=0.15 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N 320 -430 320 -460 {}
N 320 -400 360 -400 {}
N 360 -400 360 -460 {}
N 320 -370 320 -290 {}
N 280 -400 280 -260 {}
N 320 -230 320 -200 {}
N 320 -260 360 -260 {}
N 360 -260 360 -200 {}
C {sky130_fd_pr/pfet_01v8.sym} 500 -400 0 0 {name=MD3P L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 500 -260 0 0 {name=MD3N L=0.15 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N 520 -430 520 -460 {}
N 520 -400 560 -400 {}
N 560 -400 560 -460 {}
N 520 -370 520 -290 {}
N 480 -400 480 -260 {}
N 520 -230 520 -200 {}
N 520 -260 560 -260 {}
N 560 -260 560 -200 {}
C {sky130_fd_pr/pfet_01v8.sym} 700 -400 0 0 {name=MI0P L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 700 -260 0 0 {name=MI0N L=0.15 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N 720 -430 720 -460 {}
N 720 -400 760 -400 {}
N 760 -400 760 -460 {}
N 720 -370 720 -290 {}
N 680 -400 680 -260 {}
N 720 -230 720 -200 {}
N 720 -260 760 -260 {}
N 760 -260 760 -200 {}
N 20 -330 80 -330 {}
C {devices/lab_pin.sym} 20 -330 0 0 {name=l3 lab=HOP}
N 120 -330 280 -330 {}
N 320 -330 480 -330 {}
N 520 -330 600 -330 {}
C {devices/lab_pin.sym} 600 -330 0 0 {name=l4 lab=hopb}
N 600 -330 680 -330 {}
N 720 -330 800 -330 {}
C {devices/lab_pin.sym} 800 -330 0 1 {name=l5 lab=hopd}
T {hopb and hopd from HOP} 100 -170 0 0 0.18 0.18 {}
T {Pass device and its copies
----------------------------------------} 1000 -640 0 0 0.25 0.25 {}
N 1000 -460 1760 -460 {}
C {devices/lab_pin.sym} 1000 -460 0 0 {name=l6 lab=VDD}
N 1000 -300 1680 -300 {}
C {devices/lab_pin.sym} 1000 -300 0 0 {name=l7 lab=G}
C {sky130_fd_pr/pfet_01v8.sym} 1100 -400 0 0 {name=MM L=0.25 W=352 nf=88 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
N 1120 -430 1120 -460 {}
N 1120 -400 1160 -400 {}
N 1160 -400 1160 -460 {}
N 1080 -400 1080 -300 {}
N 1120 -370 1120 -340 {}
C {devices/lab_pin.sym} 1120 -340 0 1 {name=l8 lab=VOUT}
T {88 fingers 4/0.25, 5 mA with G at 0.34 V
from 1.71 V at ss, -40 C, and under 1 nA
of leakage at ff, 85 C, 1.95 V} 1080 -280 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_01v8.sym} 1400 -400 0 0 {name=MAD L=0.25 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
N 1420 -430 1420 -460 {}
N 1420 -400 1460 -400 {}
N 1460 -400 1460 -460 {}
N 1380 -400 1380 -300 {}
N 1420 -370 1420 -340 {}
C {devices/lab_pin.sym} 1420 -340 0 1 {name=l9 lab=IADAPT}
T {one finger, 1:88 copy
for the adaptive tail} 1380 -280 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_01v8.sym} 1700 -400 0 0 {name=MS L=0.25 W=8 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
N 1720 -430 1720 -460 {}
N 1720 -400 1760 -400 {}
N 1760 -400 1760 -460 {}
N 1680 -400 1680 -300 {}
N 1720 -370 1720 -340 {}
C {devices/lab_pin.sym} 1720 -340 0 1 {name=l10 lab=D}
T {two fingers, 1:44 sense copy on the
same gate, drain held at VOUT between
hops and at VLO in the hop} 1680 -280 0 0 0.18 0.18 {}
T {Equalizer target
----------------------------------------} 1900 -640 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 2000 -330 0 0 {name=TA1N L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 2300 -330 2 1 {name=TA1P L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
N 1980 -330 1940 -330 {}
C {devices/lab_pin.sym} 1940 -330 0 0 {name=l11 lab=hopb}
N 2020 -330 2050 -330 {}
C {devices/lab_pin.sym} 2050 -330 0 1 {name=l12 lab=VSS}
N 2280 -330 2240 -330 {}
C {devices/lab_pin.sym} 2240 -330 0 0 {name=l13 lab=HOP}
N 2320 -330 2350 -330 {}
C {devices/lab_pin.sym} 2350 -330 0 1 {name=l14 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 2600 -330 0 0 {name=TA2N L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 2900 -330 2 1 {name=TA2P L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
N 2580 -330 2540 -330 {}
C {devices/lab_pin.sym} 2540 -330 0 0 {name=l15 lab=HOP}
N 2620 -330 2650 -330 {}
C {devices/lab_pin.sym} 2650 -330 0 1 {name=l16 lab=VSS}
N 2880 -330 2840 -330 {}
C {devices/lab_pin.sym} 2840 -330 0 0 {name=l17 lab=hopb}
N 2920 -330 2950 -330 {}
C {devices/lab_pin.sym} 2950 -330 0 1 {name=l18 lab=VDD}
N 2020 -300 2320 -300 {}
N 2170 -300 2170 -260 {}
C {devices/lab_pin.sym} 2170 -260 0 0 {name=l19 lab=VOUT}
N 2620 -300 2920 -300 {}
N 2770 -300 2770 -260 {}
C {devices/lab_pin.sym} 2770 -260 0 0 {name=l20 lab=VLO}
N 2020 -360 2320 -360 {}
N 2320 -360 2620 -360 {}
N 2620 -360 2920 -360 {}
N 2920 -360 3060 -360 {}
C {devices/lab_pin.sym} 3060 -360 0 1 {name=l21 lab=T}
T {T is VOUT between hops
and VLO in the hop} 2100 -220 0 0 0.18 0.18 {}
T {Equalizer and cascode
----------------------------------------} 60 0 0 0 0.25 0.25 {}
N 60 100 1180 100 {}
C {devices/lab_pin.sym} 60 100 0 0 {name=l22 lab=VDD}
N 60 880 800 880 {}
C {devices/lab_pin.sym} 60 880 0 0 {name=l23 lab=VSS}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 200 200 0 1 {name=E6 L=2 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 300 200 0 0 {name=E3 L=2 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 600 200 0 1 {name=E4 L=2 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 700 200 0 0 {name=E5 L=2 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
N 180 170 180 100 {}
N 180 200 140 200 {}
N 140 200 140 100 {}
N 320 170 320 100 {}
N 320 200 360 200 {}
N 360 200 360 100 {}
N 580 170 580 100 {}
N 580 200 540 200 {}
N 540 200 540 100 {}
N 720 170 720 100 {}
N 720 200 760 200 {}
N 760 200 760 100 {}
N 220 200 280 200 {}
N 620 200 680 200 {}
N 320 230 320 330 {}
N 320 270 260 270 {}
N 260 270 260 200 {}
N 580 230 580 330 {}
N 580 270 640 270 {}
N 640 270 640 200 {}
T {E3 to E8 2/2 and 1/2, gain
for a few mV on D in both phases} 400 40 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 300 360 0 0 {name=E1 L=0.5 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 600 360 0 1 {name=E2 L=0.5 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
N 280 360 240 360 {}
C {devices/lab_pin.sym} 240 360 0 0 {name=l24 lab=D}
N 620 360 660 360 {}
C {devices/lab_pin.sym} 660 360 0 1 {name=l25 lab=T}
N 320 360 350 360 {}
C {devices/lab_pin.sym} 350 360 0 1 {name=l26 lab=VSS}
N 580 360 550 360 {}
C {devices/lab_pin.sym} 550 360 0 0 {name=l27 lab=VSS}
N 320 390 320 420 {}
N 580 390 580 420 {}
N 320 420 580 420 {}
T {E1, E2 4/0.5 lvt
D against T} 195 440 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8.sym} 440 600 0 1 {name=EB L=1 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 560 500 0 0 {name=EBH L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 560 600 0 0 {name=EB2 L=1 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N 420 570 420 420 {}
N 580 470 580 420 {}
N 580 530 580 570 {}
N 540 500 500 500 {}
C {devices/lab_pin.sym} 500 500 0 0 {name=l28 lab=HOP}
N 580 500 620 500 {}
N 620 500 620 600 {}
N 580 600 620 600 {}
N 620 600 620 700 {}
N 420 600 380 600 {}
N 380 600 380 700 {}
N 420 630 420 700 {}
N 580 630 580 700 {}
N 460 600 540 600 {}
N 500 600 500 650 {}
C {devices/lab_pin.sym} 500 650 0 0 {name=l29 lab=IBN}
N 380 700 640 700 {}
C {devices/lab_pin.sym} 640 700 0 1 {name=l30 lab=VSS}
T {EB 0.5/1 from IBN, 1.2 uA idle
EB2 4/1 with EBH, 9 uA more in the hop} 330 715 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 800 0 1 {name=E7 L=2 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 700 800 0 0 {name=E8 L=2 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N 180 230 180 770 {}
N 180 740 240 740 {}
N 240 740 240 800 {}
N 220 800 680 800 {}
N 180 830 180 880 {}
N 180 800 140 800 {}
N 140 800 140 880 {}
N 720 830 720 880 {}
N 720 800 760 800 {}
N 760 800 760 880 {}
N 720 230 720 500 {}
N 720 500 720 770 {}
N 720 500 1060 500 {}
C {devices/lab_pin.sym} 1060 500 0 1 {name=l31 lab=Y}
C {sky130_fd_pr/cap_mim_m3_1.sym} 800 560 0 0 {name=CYP model=cap_mim_m3_1 W=14 L=14 MF=1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1000 560 0 0 {name=CKY model=cap_mim_m3_1 W=7.4 L=7.4 MF=1 spiceprefix=X}
N 800 500 800 530 {}
N 800 590 800 880 {}
N 1000 500 1000 530 {}
N 1000 590 1000 620 {}
C {devices/lab_pin.sym} 1000 620 0 0 {name=l32 lab=hopb}
T {CYP 14x14 MIM (0.4 pF), dominant
pole of the equalizer} 820 680 0 0 0.18 0.18 {}
T {CKY 7.4x7.4 MIM (110 fF) from hopb
steps Y down with D at the hop} 820 740 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1120 400 0 0 {name=MC L=0.35 W=24 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
N 1060 500 1060 400 {}
N 1060 400 1100 400 {}
N 1140 370 1140 320 {}
C {devices/lab_pin.sym} 1140 320 0 1 {name=l33 lab=D}
N 1140 400 1180 400 {}
N 1180 400 1180 100 {}
N 1140 430 1140 480 {}
C {devices/lab_pin.sym} 1140 480 0 1 {name=l34 lab=X}
T {MC 24/0.35 lvt cascode, carries
the sense current from D into X} 1200 420 0 0 0.18 0.18 {}
T {Copier and hold
----------------------------------------} 1400 0 0 0 0.25 0.25 {}
N 1400 200 3040 200 {}
C {devices/lab_pin.sym} 1400 200 0 0 {name=l35 lab=X}
N 1400 900 2840 900 {}
C {devices/lab_pin.sym} 1400 900 0 0 {name=l36 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1500 600 0 1 {name=CB L=1 W=4 nf=1 mult=3 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N 1480 570 1480 200 {}
N 1480 630 1480 900 {}
N 1480 600 1440 600 {}
N 1440 600 1440 900 {}
C {sky130_fd_pr/nfet_01v8.sym} 1680 480 0 0 {name=SHB L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1680 720 0 0 {name=SBO L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N 1700 450 1700 360 {}
N 1700 510 1700 690 {}
N 1660 480 1620 480 {}
C {devices/lab_pin.sym} 1620 480 0 0 {name=l37 lab=hopb}
N 1700 480 1740 480 {}
N 1740 480 1740 720 {}
N 1520 600 1600 600 {}
C {devices/lab_pin.sym} 1600 600 0 0 {name=l38 lab=HB}
N 1600 600 1700 600 {}
N 1660 720 1620 720 {}
C {devices/lab_pin.sym} 1620 720 0 0 {name=l39 lab=hopd}
N 1700 750 1700 900 {}
N 1700 720 1740 720 {}
N 1740 720 1740 900 {}
C {sky130_fd_pr/nfet_01v8.sym} 1940 480 0 0 {name=SHBD L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N 1960 450 1960 360 {}
N 1960 510 1960 540 {}
N 1960 540 1790 540 {}
N 1790 540 1790 360 {}
N 1920 480 1880 480 {}
C {devices/lab_pin.sym} 1880 480 0 0 {name=l40 lab=HOP}
N 1960 480 2000 480 {}
N 2000 480 2000 900 {}
C {sky130_fd_pr/nfet_01v8.sym} 2120 280 0 0 {name=SH L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N 2140 250 2140 200 {}
N 2140 310 2140 360 {}
N 2100 280 2060 280 {}
C {devices/lab_pin.sym} 2060 280 0 0 {name=l41 lab=hopb}
N 2140 280 2170 280 {}
C {devices/lab_pin.sym} 2170 280 0 1 {name=l42 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 2200 480 0 0 {name=SHD L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N 2220 450 2220 360 {}
N 2220 510 2220 540 {}
N 2220 540 2050 540 {}
N 2050 540 2050 360 {}
N 2180 480 2140 480 {}
C {devices/lab_pin.sym} 2140 480 0 0 {name=l43 lab=HOP}
N 2220 480 2260 480 {}
N 2260 480 2260 900 {}
N 1700 360 2540 360 {}
C {devices/lab_pin.sym} 2540 360 0 1 {name=l44 lab=H}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2440 480 0 0 {name=CHP model=cap_mim_m3_1 W=22 L=22 MF=1 spiceprefix=X}
N 2440 360 2440 450 {}
N 2440 510 2440 900 {}
C {sky130_fd_pr/nfet_01v8.sym} 2600 480 0 0 {name=CA L=1 W=4 nf=1 mult=11 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N 2540 360 2540 480 {}
N 2540 480 2580 480 {}
N 2620 450 2620 200 {}
N 2620 510 2620 900 {}
N 2620 480 2660 480 {}
N 2660 480 2660 900 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2840 480 0 0 {name=CXP model=cap_mim_m3_1 W=22 L=22 MF=1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 3040 480 0 0 {name=CKX model=cap_mim_m3_1 W=2.6 L=2.6 MF=1 spiceprefix=X}
N 2840 200 2840 450 {}
N 2840 510 2840 900 {}
N 3040 200 3040 450 {}
N 3040 510 3040 560 {}
C {devices/lab_pin.sym} 3040 560 0 0 {name=l45 lab=hopd}
T {SHB with dummy SHBD, gate switch of the
B units, SBO ties the B gates to VSS
only after hopb has fallen} 1440 70 0 0 0.18 0.18 {}
T {SH 0.84 with half-size dummy SHD
diode switch of the copier} 1900 70 0 0 0.18 0.18 {}
T {CA 11 units 4/1 on H, CB 3 units 4/1 on HB
HB is cut to VSS in the hop, so the units
left sink 11/14 = 1.1/1.4 of the sampled
sense current} 2400 60 0 0 0.18 0.18 {}
T {CHP 22x22 MIM (1 pF)
holds the sample} 2460 600 0 0 0.18 0.18 {}
T {CXP 22x22 MIM (1 pF), integrator of
the hold servo, sized for the servo's
stability at 5 mA} 2860 600 0 0 0.18 0.18 {}
T {CKX 2.6x2.6 MIM (13 fF)
from hopd, lifts X at the hop} 3080 600 0 0 0.18 0.18 {}
T {Level shift onto F
----------------------------------------} 0 1060 0 0 0.25 0.25 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 100 1260 0 0 {name=CLS model=cap_mim_m3_1 W=7 L=7 MF=1 spiceprefix=X}
N 100 1230 100 1190 {}
C {devices/lab_pin.sym} 100 1190 0 0 {name=l46 lab=X}
N 100 1290 100 1340 {}
N 100 1340 320 1340 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 1400 0 0 {name=SFN L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 600 1400 2 1 {name=SFP L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
N 280 1400 240 1400 {}
C {devices/lab_pin.sym} 240 1400 0 0 {name=l47 lab=hopb}
N 320 1400 350 1400 {}
C {devices/lab_pin.sym} 350 1400 0 1 {name=l48 lab=VSS}
N 580 1400 540 1400 {}
C {devices/lab_pin.sym} 540 1400 0 0 {name=l49 lab=HOP}
N 620 1400 650 1400 {}
C {devices/lab_pin.sym} 650 1400 0 1 {name=l50 lab=VDD}
N 320 1340 320 1370 {}
N 320 1340 620 1340 {}
N 620 1340 620 1370 {}
N 620 1340 700 1340 {}
C {devices/lab_pin.sym} 700 1340 0 1 {name=l51 lab=F}
N 320 1430 320 1460 {}
N 320 1460 620 1460 {}
N 620 1430 620 1460 {}
N 620 1460 700 1460 {}
C {devices/lab_pin.sym} 700 1460 0 1 {name=l52 lab=G}
T {CLS 7x7 MIM (0.1 pF), level shift onto
the follower input, small so that it
hardly loads G between hops} 130 1180 0 0 0.18 0.18 {}
T {SFN and SFP, F follows G between hops} 250 1500 0 0 0.18 0.18 {}
T {Loop joint and Miller network
----------------------------------------} 900 1060 0 0 0.25 0.25 {}
N 900 1250 2120 1250 {}
C {devices/lab_pin.sym} 900 1250 0 0 {name=l53 lab=DRV}
C {sky130_fd_pr/nfet_01v8.sym} 1000 1340 0 0 {name=MSJN L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 1300 1340 2 1 {name=MSJP L=0.15 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
N 980 1340 940 1340 {}
C {devices/lab_pin.sym} 940 1340 0 0 {name=l54 lab=hopb}
N 1020 1340 1050 1340 {}
C {devices/lab_pin.sym} 1050 1340 0 1 {name=l55 lab=VSS}
N 1280 1340 1240 1340 {}
C {devices/lab_pin.sym} 1240 1340 0 0 {name=l56 lab=hopd}
N 1320 1340 1350 1340 {}
C {devices/lab_pin.sym} 1350 1340 0 1 {name=l57 lab=VDD}
N 1020 1250 1020 1310 {}
N 1320 1250 1320 1310 {}
N 1020 1370 1020 1410 {}
N 1020 1410 1320 1410 {}
N 1320 1370 1320 1410 {}
N 1170 1410 1170 1450 {}
C {devices/lab_pin.sym} 1170 1450 0 0 {name=l58 lab=G}
T {MSJN and MSJP join
DRV to G between hops} 980 1490 0 0 0.18 0.18 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 1500 1340 2 1 {name=RZ L=40 model=res_high_po_0p35 spiceprefix=X mult=1}
N 1500 1250 1500 1310 {}
N 1500 1370 1500 1420 {}
N 1480 1340 1450 1340 {}
C {devices/lab_pin.sym} 1450 1340 0 0 {name=l59 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1800 1340 0 0 {name=MSZN L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 2100 1340 2 1 {name=MSZP L=0.15 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
N 1780 1340 1740 1340 {}
C {devices/lab_pin.sym} 1740 1340 0 0 {name=l60 lab=HOP}
N 1820 1340 1850 1340 {}
C {devices/lab_pin.sym} 1850 1340 0 1 {name=l61 lab=VSS}
N 2080 1340 2040 1340 {}
C {devices/lab_pin.sym} 2040 1340 0 0 {name=l62 lab=hopb}
N 2120 1340 2150 1340 {}
C {devices/lab_pin.sym} 2150 1340 0 1 {name=l63 lab=VDD}
N 1820 1250 1820 1310 {}
N 2120 1250 2120 1310 {}
N 1500 1420 2120 1420 {}
N 1820 1370 1820 1420 {}
N 2120 1370 2120 1420 {}
T {Rz, res_high_po 0.35 x 40
(44 kOhm)} 1420 1490 0 0 0.18 0.18 {}
T {MSZN and MSZP short Rz in the hop, while
the Miller-plate follower drives DRV} 1780 1490 0 0 0.18 0.18 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2280 1500 0 0 {name=CC model=cap_mim_m3_1 W=20 L=20 MF=1 spiceprefix=X}
N 2120 1420 2280 1420 {}
N 2280 1420 2280 1470 {}
N 2280 1530 2280 1600 {}
N 2280 1600 2440 1600 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 2440 1660 2 1 {name=RL L=28.5 model=res_high_po_0p35 spiceprefix=X mult=1}
N 2440 1600 2440 1630 {}
N 2440 1600 2520 1600 {}
C {devices/lab_pin.sym} 2520 1600 0 1 {name=l64 lab=VOUT}
N 2440 1690 2440 1740 {}
N 2420 1660 2390 1660 {}
N 2390 1660 2390 1740 {}
N 2350 1740 2440 1740 {}
C {devices/lab_pin.sym} 2350 1740 0 0 {name=l65 lab=VSS}
T {Cc, 20x20 MIM (0.8 pF)} 2300 1545 0 0 0.18 0.18 {}
T {31 kOhm minimum load
(0.35 x 28.5)} 2580 1650 0 0 0.18 0.18 {}
T {Estimated wire loads
----------------------------------------} 2700 1060 0 0 0.25 0.25 {}
N 2700 1480 3320 1480 {}
C {devices/lab_pin.sym} 2700 1480 0 0 {name=l66 lab=VSS}
C {devices/capa.sym} 2840 1400 0 0 {name=Cw1 m=1 value=20f footprint=1206 device="ceramic capacitor"}
N 2840 1370 2840 1320 {}
C {devices/lab_pin.sym} 2840 1320 0 0 {name=l67 lab=G}
N 2840 1430 2840 1480 {}
C {devices/capa.sym} 2960 1400 0 0 {name=Cw3 m=1 value=5f footprint=1206 device="ceramic capacitor"}
N 2960 1370 2960 1320 {}
C {devices/lab_pin.sym} 2960 1320 0 0 {name=l68 lab=DRV}
N 2960 1430 2960 1480 {}
C {devices/capa.sym} 3080 1400 0 0 {name=Cw4 m=1 value=20f footprint=1206 device="ceramic capacitor"}
N 3080 1370 3080 1320 {}
C {devices/lab_pin.sym} 3080 1320 0 0 {name=l69 lab=VOUT}
N 3080 1430 3080 1480 {}
C {devices/capa.sym} 3200 1400 0 0 {name=Cw5 m=1 value=5f footprint=1206 device="ceramic capacitor"}
N 3200 1370 3200 1320 {}
C {devices/lab_pin.sym} 3200 1320 0 0 {name=l70 lab=X}
N 3200 1430 3200 1480 {}
C {devices/capa.sym} 3320 1400 0 0 {name=Cw6 m=1 value=5f footprint=1206 device="ceramic capacitor"}
N 3320 1370 3320 1320 {}
C {devices/lab_pin.sym} 3320 1320 0 0 {name=l71 lab=D}
N 3320 1430 3320 1480 {}
