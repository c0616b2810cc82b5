v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {----------------------------------------------------------------------------
ad_ota.sch  Error amplifier with hold and restore followers
----------------------------------------------------------------------------} 0 -260 0 0 0.3 0.3 {}
C {devices/iopin.sym} 20 -200 0 0 {name=p1 lab=VDD sim_pinnumber=1}
C {devices/iopin.sym} 20 -170 0 0 {name=p2 lab=VSS sim_pinnumber=2}
C {devices/ipin.sym} 20 -140 0 0 {name=p3 lab=INP sim_pinnumber=3}
C {devices/ipin.sym} 20 -110 0 0 {name=p4 lab=INN sim_pinnumber=4}
C {devices/iopin.sym} 20 -80 0 0 {name=p5 lab=G sim_pinnumber=5}
C {devices/iopin.sym} 20 -50 0 0 {name=p6 lab=DRV sim_pinnumber=6}
C {devices/ipin.sym} 20 -20 0 0 {name=p7 lab=FIRE sim_pinnumber=7}
C {devices/ipin.sym} 20 10 0 0 {name=p8 lab=TRIP sim_pinnumber=8}
C {devices/ipin.sym} 20 40 0 0 {name=p9 lab=IBN sim_pinnumber=9}
C {devices/ipin.sym} 20 70 0 0 {name=p10 lab=IADAPT sim_pinnumber=10}
C {devices/opin.sym} 20 100 0 0 {name=p11 lab=HOP sim_pinnumber=11}
C {devices/opin.sym} 20 130 0 0 {name=p12 lab=HOUT sim_pinnumber=12}
C {devices/ipin.sym} 20 160 0 0 {name=p13 lab=HFB sim_pinnumber=13}
C {devices/opin.sym} 20 190 0 0 {name=p14 lab=ROUT sim_pinnumber=14}
C {devices/ipin.sym} 20 220 0 0 {name=p15 lab=RFB sim_pinnumber=15}
T {Phase decode, join delayed from TRIP
----------------------------------------} 220 210 0 0 0.25 0.25 {}
N 220 580 5020 580 {}
N 220 740 5020 740 {}
N 5020 580 5020 740 {}
N 220 560 5040 560 {}
N 220 760 5040 760 {}
N 5040 560 5040 760 {}
C {devices/lab_pin.sym} 220 560 0 0 {name=l1 lab=FIRE}
N 220 540 4760 540 {}
C {devices/lab_pin.sym} 220 540 0 0 {name=l2 lab=VDD}
N 220 780 4980 780 {}
C {devices/lab_pin.sym} 220 780 0 0 {name=l3 lab=VSS}
N 220 520 5060 520 {}
N 220 800 5060 800 {}
N 5060 520 5060 800 {}
C {devices/lab_pin.sym} 220 520 0 0 {name=l4 lab=tdn}
N 220 500 5080 500 {}
N 220 820 5080 820 {}
N 5080 500 5080 820 {}
C {devices/lab_pin.sym} 220 500 0 0 {name=l5 lab=TRIP}
N 220 480 5100 480 {}
N 220 840 5100 840 {}
N 5100 480 5100 840 {}
N 220 460 1140 460 {}
C {devices/lab_pin.sym} 220 460 0 0 {name=l6 lab=IADAPT}
N 220 440 5120 440 {}
N 220 860 5120 860 {}
N 5120 440 5120 860 {}
N 220 420 5140 420 {}
N 220 880 5140 880 {}
N 5140 420 5140 880 {}
N 220 400 5160 400 {}
N 220 900 5160 900 {}
N 5160 400 5160 900 {}
C {devices/lab_pin.sym} 220 400 0 0 {name=l7 lab=HOP}
N 220 380 5180 380 {}
N 220 920 5180 920 {}
N 5180 380 5180 920 {}
C {devices/lab_pin.sym} 220 380 0 0 {name=l8 lab=hopb}
N 220 360 5200 360 {}
N 220 940 5200 940 {}
N 5200 360 5200 940 {}
C {devices/lab_pin.sym} 220 360 0 0 {name=l9 lab=ren}
N 220 340 5220 340 {}
N 220 960 5220 960 {}
N 5220 340 5220 960 {}
C {devices/lab_pin.sym} 220 340 0 0 {name=l10 lab=restb}
N 220 320 5240 320 {}
N 220 980 5240 980 {}
N 5240 320 5240 980 {}
N 220 300 5260 300 {}
N 220 1000 5260 1000 {}
N 5260 300 5260 1000 {}
C {devices/lab_pin.sym} 220 300 0 0 {name=l11 lab=rest}
N 320 690 320 740 {}
N 280 660 260 660 {}
N 260 660 260 760 {}
N 320 630 320 540 {}
N 320 660 360 660 {}
N 360 660 360 540 {}
N 540 630 540 580 {}
N 500 660 480 660 {}
N 480 660 480 560 {}
N 540 690 540 780 {}
N 540 660 580 660 {}
N 580 660 580 780 {}
N 760 690 760 800 {}
N 720 660 700 660 {}
N 700 660 700 820 {}
N 760 630 760 540 {}
N 760 660 800 660 {}
N 800 660 800 540 {}
N 980 630 980 520 {}
N 940 660 920 660 {}
N 920 660 920 500 {}
N 980 690 980 840 {}
N 980 660 1020 660 {}
N 1020 660 1020 780 {}
N 1200 630 1200 480 {}
N 1160 660 1140 660 {}
N 1140 660 1140 460 {}
N 1200 690 1200 780 {}
N 1200 660 1240 660 {}
N 1240 660 1240 780 {}
N 1400 630 1400 520 {}
N 1400 690 1400 780 {}
N 1640 690 1640 860 {}
N 1600 660 1580 660 {}
N 1580 660 1580 800 {}
N 1640 630 1640 540 {}
N 1640 660 1680 660 {}
N 1680 660 1680 540 {}
N 1860 630 1860 440 {}
N 1820 660 1800 660 {}
N 1800 660 1800 520 {}
N 1860 690 1860 780 {}
N 1860 660 1900 660 {}
N 1900 660 1900 780 {}
N 2080 690 2080 880 {}
N 2040 660 2020 660 {}
N 2020 660 2020 740 {}
N 2080 630 2080 540 {}
N 2080 660 2120 660 {}
N 2120 660 2120 540 {}
N 2300 690 2300 900 {}
N 2260 660 2240 660 {}
N 2240 660 2240 860 {}
N 2300 630 2300 420 {}
N 2300 660 2340 660 {}
N 2340 660 2340 540 {}
N 2520 630 2520 400 {}
N 2480 660 2460 660 {}
N 2460 660 2460 580 {}
N 2520 690 2520 780 {}
N 2520 660 2560 660 {}
N 2560 660 2560 780 {}
N 2740 630 2740 400 {}
N 2700 660 2680 660 {}
N 2680 660 2680 440 {}
N 2740 690 2740 780 {}
N 2740 660 2780 660 {}
N 2780 660 2780 780 {}
N 2960 690 2960 920 {}
N 2920 660 2900 660 {}
N 2900 660 2900 900 {}
N 2960 630 2960 540 {}
N 2960 660 3000 660 {}
N 3000 660 3000 540 {}
N 3180 630 3180 380 {}
N 3140 660 3120 660 {}
N 3120 660 3120 400 {}
N 3180 690 3180 780 {}
N 3180 660 3220 660 {}
N 3220 660 3220 780 {}
N 3400 690 3400 940 {}
N 3360 660 3340 660 {}
N 3340 660 3340 920 {}
N 3400 630 3400 540 {}
N 3400 660 3440 660 {}
N 3440 660 3440 540 {}
N 3620 630 3620 360 {}
N 3580 660 3560 660 {}
N 3560 660 3560 380 {}
N 3620 690 3620 780 {}
N 3620 660 3660 660 {}
N 3660 660 3660 780 {}
N 3840 690 3840 960 {}
N 3800 660 3780 660 {}
N 3780 660 3780 900 {}
N 3840 630 3840 540 {}
N 3840 660 3880 660 {}
N 3880 660 3880 540 {}
N 4060 690 4060 960 {}
N 4020 660 4000 660 {}
N 4000 660 4000 820 {}
N 4060 630 4060 540 {}
N 4060 660 4100 660 {}
N 4100 660 4100 540 {}
N 4280 630 4280 340 {}
N 4240 660 4220 660 {}
N 4220 660 4220 400 {}
N 4280 690 4280 980 {}
N 4280 660 4320 660 {}
N 4320 660 4320 780 {}
N 4500 630 4500 320 {}
N 4460 660 4440 660 {}
N 4440 660 4440 500 {}
N 4500 690 4500 780 {}
N 4500 660 4540 660 {}
N 4540 660 4540 780 {}
N 4720 690 4720 1000 {}
N 4680 660 4660 660 {}
N 4660 660 4660 960 {}
N 4720 630 4720 540 {}
N 4720 660 4760 660 {}
N 4760 660 4760 540 {}
N 4940 630 4940 300 {}
N 4900 660 4880 660 {}
N 4880 660 4880 340 {}
N 4940 690 4940 780 {}
N 4940 660 4980 660 {}
N 4980 660 4980 780 {}
C {sky130_fd_pr/pfet_01v8.sym} 300 660 0 0 {name=MI1P L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 520 660 0 0 {name=MI1N L=0.15 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 740 660 0 0 {name=MDLP L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 960 660 0 0 {name=MDLN L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1180 660 0 0 {name=MDLS L=1 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {join delay falls as load rises} 1225 700 1 0 0.18 0.18 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1400 660 0 0 {name=CDL model=cap_mim_m3_1 W=10 L=10 MF=1 spiceprefix=X}
T {0.2 pF, about 3 ns at 5 mA} 1445 700 1 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_01v8.sym} 1620 660 0 0 {name=MI2P L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1840 660 0 0 {name=MI2N L=0.15 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 2060 660 0 0 {name=MN1C L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 2280 660 0 0 {name=MN1D L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 2500 660 0 0 {name=MN1A L=0.15 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 2720 660 0 0 {name=MN1B L=0.15 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 2940 660 0 0 {name=MI3P L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 3160 660 0 0 {name=MI3N L=0.15 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 3380 660 0 0 {name=MI5P L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 3600 660 0 0 {name=MI5N L=0.15 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 3820 660 0 0 {name=MN2C L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 4040 660 0 0 {name=MN2D L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 4260 660 0 0 {name=MN2A L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 4480 660 0 0 {name=MN2B L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 4700 660 0 0 {name=MI4P L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 4920 660 0 0 {name=MI4N L=0.15 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {Amplifier, NMOS pair with 1:10 mirrors
----------------------------------------} 220 1070 0 0 0.25 0.25 {}
N 220 1480 4800 1480 {}
N 220 1640 4800 1640 {}
N 4800 1480 4800 1640 {}
C {devices/lab_pin.sym} 220 1480 0 0 {name=l12 lab=INP}
N 220 1460 4820 1460 {}
N 220 1660 4820 1660 {}
N 4820 1460 4820 1660 {}
C {devices/lab_pin.sym} 220 1460 0 0 {name=l13 lab=hopb}
N 220 1440 4840 1440 {}
N 220 1680 4840 1680 {}
N 4840 1440 4840 1680 {}
N 220 1700 4760 1700 {}
C {devices/lab_pin.sym} 220 1700 0 0 {name=l14 lab=VSS}
N 220 1420 4860 1420 {}
N 220 1720 4860 1720 {}
N 4860 1420 4860 1720 {}
C {devices/lab_pin.sym} 220 1420 0 0 {name=l15 lab=HOP}
N 220 1400 4540 1400 {}
C {devices/lab_pin.sym} 220 1400 0 0 {name=l16 lab=VDD}
N 220 1380 4880 1380 {}
N 220 1740 4880 1740 {}
N 4880 1380 4880 1740 {}
C {devices/lab_pin.sym} 220 1380 0 0 {name=l17 lab=INN}
N 220 1360 4900 1360 {}
N 220 1760 4900 1760 {}
N 4900 1360 4900 1760 {}
N 220 1340 4920 1340 {}
N 220 1780 4920 1780 {}
N 4920 1340 4920 1780 {}
C {devices/lab_pin.sym} 220 1340 0 0 {name=l18 lab=DRV}
N 220 1320 4940 1320 {}
N 220 1800 4940 1800 {}
N 4940 1320 4940 1800 {}
N 220 1300 4960 1300 {}
N 220 1820 4960 1820 {}
N 4960 1300 4960 1820 {}
N 220 1280 4980 1280 {}
N 220 1840 4980 1840 {}
N 4980 1280 4980 1840 {}
N 220 1260 4220 1260 {}
C {devices/lab_pin.sym} 220 1260 0 0 {name=l19 lab=IBN}
N 220 1240 2900 1240 {}
C {devices/lab_pin.sym} 220 1240 0 0 {name=l20 lab=IADAPT}
N 220 1220 5000 1220 {}
N 220 1860 5000 1860 {}
N 5000 1220 5000 1860 {}
N 220 1200 5020 1200 {}
N 220 1880 5020 1880 {}
N 5020 1200 5020 1880 {}
N 220 1180 5040 1180 {}
N 220 1900 5040 1900 {}
N 5040 1180 5040 1900 {}
N 220 1160 5060 1160 {}
N 220 1920 5060 1920 {}
N 5060 1160 5060 1920 {}
C {devices/lab_pin.sym} 220 1160 0 0 {name=l21 lab=vcp}
N 320 1530 320 1480 {}
N 280 1560 260 1560 {}
N 260 1560 260 1460 {}
N 320 1590 320 1680 {}
N 320 1560 360 1560 {}
N 360 1560 360 1700 {}
N 540 1590 540 1640 {}
N 500 1560 480 1560 {}
N 480 1560 480 1720 {}
N 540 1530 540 1440 {}
N 540 1560 580 1560 {}
N 580 1560 580 1400 {}
N 760 1530 760 1380 {}
N 720 1560 700 1560 {}
N 700 1560 700 1420 {}
N 760 1590 760 1680 {}
N 760 1560 800 1560 {}
N 800 1560 800 1700 {}
N 980 1590 980 1740 {}
N 940 1560 920 1560 {}
N 920 1560 920 1660 {}
N 980 1530 980 1440 {}
N 980 1560 1020 1560 {}
N 1020 1560 1020 1400 {}
N 1200 1590 1200 1760 {}
N 1160 1560 1140 1560 {}
N 1140 1560 1140 1760 {}
N 1200 1530 1200 1400 {}
N 1200 1560 1240 1560 {}
N 1240 1560 1240 1400 {}
N 1420 1590 1420 1780 {}
N 1380 1560 1360 1560 {}
N 1360 1560 1360 1760 {}
N 1420 1530 1420 1400 {}
N 1420 1560 1460 1560 {}
N 1460 1560 1460 1400 {}
N 1640 1590 1640 1800 {}
N 1600 1560 1580 1560 {}
N 1580 1560 1580 1800 {}
N 1640 1530 1640 1400 {}
N 1640 1560 1680 1560 {}
N 1680 1560 1680 1400 {}
N 1860 1590 1860 1820 {}
N 1820 1560 1800 1560 {}
N 1800 1560 1800 1800 {}
N 1860 1530 1860 1400 {}
N 1860 1560 1900 1560 {}
N 1900 1560 1900 1400 {}
N 2080 1530 2080 1360 {}
N 2040 1560 2020 1560 {}
N 2020 1560 2020 1440 {}
N 2080 1590 2080 1840 {}
N 2080 1560 2120 1560 {}
N 2120 1560 2120 1700 {}
N 2300 1530 2300 1320 {}
N 2260 1560 2240 1560 {}
N 2240 1560 2240 1380 {}
N 2300 1590 2300 1840 {}
N 2300 1560 2340 1560 {}
N 2340 1560 2340 1700 {}
N 2520 1530 2520 1280 {}
N 2480 1560 2460 1560 {}
N 2460 1560 2460 1260 {}
N 2520 1590 2520 1700 {}
N 2520 1560 2560 1560 {}
N 2560 1560 2560 1700 {}
N 2740 1530 2740 1240 {}
N 2700 1560 2680 1560 {}
N 2680 1560 2680 1240 {}
N 2740 1590 2740 1700 {}
N 2740 1560 2780 1560 {}
N 2780 1560 2780 1700 {}
N 2960 1530 2960 1280 {}
N 2920 1560 2900 1560 {}
N 2900 1560 2900 1240 {}
N 2960 1590 2960 1700 {}
N 2960 1560 3000 1560 {}
N 3000 1560 3000 1700 {}
N 3180 1530 3180 1300 {}
N 3140 1560 3120 1560 {}
N 3120 1560 3120 1220 {}
N 3180 1590 3180 1880 {}
N 3180 1560 3220 1560 {}
N 3220 1560 3220 1700 {}
N 3400 1530 3400 1200 {}
N 3360 1560 3340 1560 {}
N 3340 1560 3340 1300 {}
N 3400 1590 3400 1700 {}
N 3400 1560 3440 1560 {}
N 3440 1560 3440 1700 {}
N 3620 1530 3620 1340 {}
N 3580 1560 3560 1560 {}
N 3560 1560 3560 1220 {}
N 3620 1590 3620 1900 {}
N 3620 1560 3660 1560 {}
N 3660 1560 3660 1700 {}
N 3840 1530 3840 1180 {}
N 3800 1560 3780 1560 {}
N 3780 1560 3780 1300 {}
N 3840 1590 3840 1700 {}
N 3840 1560 3880 1560 {}
N 3880 1560 3880 1700 {}
N 4060 1590 4060 1920 {}
N 4020 1560 4000 1560 {}
N 4000 1560 4000 1920 {}
N 4060 1530 4060 1400 {}
N 4060 1560 4100 1560 {}
N 4100 1560 4100 1400 {}
N 4280 1530 4280 1160 {}
N 4240 1560 4220 1560 {}
N 4220 1560 4220 1260 {}
N 4280 1590 4280 1700 {}
N 4280 1560 4320 1560 {}
N 4320 1560 4320 1700 {}
N 4500 1590 4500 1860 {}
N 4460 1560 4440 1560 {}
N 4440 1560 4440 1920 {}
N 4500 1530 4500 1400 {}
N 4500 1560 4540 1560 {}
N 4540 1560 4540 1400 {}
N 4720 1530 4720 1220 {}
N 4680 1560 4660 1560 {}
N 4660 1560 4660 1220 {}
N 4720 1590 4720 1700 {}
N 4720 1560 4760 1560 {}
N 4760 1560 4760 1700 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 1560 0 0 {name=MS1N L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {pair input from FB} 345 1600 1 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_01v8.sym} 520 1560 0 0 {name=MS1P L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 740 1560 0 0 {name=MS3N L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {inputs shorted in the hop} 785 1600 1 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_01v8.sym} 960 1560 0 0 {name=MS3P L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1180 1560 0 0 {name=MP1 L=1 W=20 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1400 1560 0 0 {name=MP3 L=1 W=2.2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1620 1560 0 0 {name=MP2 L=1 W=20 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1840 1560 0 0 {name=MP4 L=1 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 2060 1560 0 0 {name=M1 L=1 W=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {pair 8/1, weak inversion} 2105 1600 1 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8.sym} 2280 1560 0 0 {name=M2 L=1 W=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 2500 1560 0 0 {name=MT L=1 W=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {tail 20 uA} 2545 1600 1 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8.sym} 2720 1560 0 0 {name=MA0 L=1 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 2940 1560 0 0 {name=MA1 L=1 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {adaptive tail, 2x IADAPT} 2985 1600 1 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8.sym} 3160 1560 0 0 {name=MC3 L=0.5 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 3380 1560 0 0 {name=MN3 L=2 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 3600 1560 0 0 {name=MC4 L=0.5 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 3820 1560 0 0 {name=MN4 L=2 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 4040 1560 0 0 {name=MBP L=1 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 4260 1560 0 0 {name=MBN L=1 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 4480 1560 0 0 {name=MBP2 L=1 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 4700 1560 0 0 {name=MBD L=6 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {Sample of G, taken when HOP rises
----------------------------------------} 220 1990 0 0 0.25 0.25 {}
N 220 2160 1280 2160 {}
N 220 2320 1280 2320 {}
N 1280 2160 1280 2320 {}
C {devices/lab_pin.sym} 220 2160 0 0 {name=l22 lab=G}
N 220 2140 1300 2140 {}
N 220 2340 1300 2340 {}
N 1300 2140 1300 2340 {}
C {devices/lab_pin.sym} 220 2140 0 0 {name=l23 lab=hopb}
N 220 2120 1320 2120 {}
N 220 2360 1320 2360 {}
N 1320 2120 1320 2360 {}
C {devices/lab_pin.sym} 220 2120 0 0 {name=l24 lab=SMP}
N 220 2380 800 2380 {}
C {devices/lab_pin.sym} 220 2380 0 0 {name=l25 lab=VSS}
N 220 2100 1340 2100 {}
N 220 2400 1340 2400 {}
N 1340 2100 1340 2400 {}
C {devices/lab_pin.sym} 220 2100 0 0 {name=l26 lab=HOP}
N 220 2080 1360 2080 {}
N 220 2420 1360 2420 {}
N 1360 2080 1360 2420 {}
C {devices/lab_pin.sym} 220 2080 0 0 {name=l27 lab=VDD}
N 320 2210 320 2160 {}
N 280 2240 260 2240 {}
N 260 2240 260 2140 {}
N 320 2270 320 2360 {}
N 320 2240 360 2240 {}
N 360 2240 360 2380 {}
N 540 2270 540 2320 {}
N 500 2240 480 2240 {}
N 480 2240 480 2400 {}
N 540 2210 540 2120 {}
N 540 2240 580 2240 {}
N 580 2240 580 2080 {}
N 760 2210 760 2120 {}
N 720 2240 700 2240 {}
N 700 2240 700 2100 {}
N 760 2270 760 2360 {}
N 760 2240 800 2240 {}
N 800 2240 800 2380 {}
N 980 2270 980 2360 {}
N 940 2240 920 2240 {}
N 920 2240 920 2340 {}
N 980 2210 980 2120 {}
N 980 2240 1020 2240 {}
N 1020 2240 1020 2080 {}
N 1180 2210 1180 2120 {}
N 1180 2270 1180 2420 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 2240 0 0 {name=MS8N L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 520 2240 0 0 {name=MS8P L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 740 2240 0 0 {name=MS9N L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {dummy, half charge} 785 2280 1 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_01v8.sym} 960 2240 0 0 {name=MS9P L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1180 2240 0 0 {name=CS model=cap_mim_m3_1 W=16 L=16 MF=1 spiceprefix=X}
T {0.5 pF sample to VDD} 1225 2280 1 0 0.18 0.18 {}
T {Hold follower, complementary inputs, 15 uA
----------------------------------------} 220 2490 0 0 0.25 0.25 {}
N 220 2780 2820 2780 {}
N 220 2940 2820 2940 {}
N 2820 2780 2820 2940 {}
N 220 2760 2780 2760 {}
C {devices/lab_pin.sym} 220 2760 0 0 {name=l28 lab=VDD}
N 220 2740 2840 2740 {}
N 220 2960 2840 2960 {}
N 2840 2740 2840 2960 {}
C {devices/lab_pin.sym} 220 2740 0 0 {name=l29 lab=HOUT}
N 220 2720 2860 2720 {}
N 220 2980 2860 2980 {}
N 2860 2720 2860 2980 {}
C {devices/lab_pin.sym} 220 2720 0 0 {name=l30 lab=SMP}
N 220 2700 2880 2700 {}
N 220 3000 2880 3000 {}
N 2880 2700 2880 3000 {}
N 220 3020 2560 3020 {}
C {devices/lab_pin.sym} 220 3020 0 0 {name=l31 lab=VSS}
N 220 2680 2900 2680 {}
N 220 3040 2900 3040 {}
N 2900 2680 2900 3040 {}
C {devices/lab_pin.sym} 220 2680 0 0 {name=l32 lab=HFB}
N 220 2660 1140 2660 {}
C {devices/lab_pin.sym} 220 2660 0 0 {name=l33 lab=IBN}
N 220 2640 2920 2640 {}
N 220 3060 2920 3060 {}
N 2920 2640 2920 3060 {}
N 220 3080 1360 3080 {}
C {devices/lab_pin.sym} 220 3080 0 0 {name=l34 lab=vcp}
N 220 2620 2940 2620 {}
N 220 3100 2940 3100 {}
N 2940 2620 2940 3100 {}
N 220 2600 2460 2600 {}
C {devices/lab_pin.sym} 220 2600 0 0 {name=l35 lab=HOP}
N 220 2580 2960 2580 {}
N 220 3120 2960 3120 {}
N 2960 2580 2960 3120 {}
C {devices/lab_pin.sym} 220 2580 0 0 {name=l36 lab=G}
N 220 3140 2680 3140 {}
C {devices/lab_pin.sym} 220 3140 0 0 {name=l37 lab=hopb}
N 320 2890 320 2940 {}
N 280 2860 260 2860 {}
N 260 2860 260 2940 {}
N 320 2830 320 2760 {}
N 320 2860 360 2860 {}
N 360 2860 360 2760 {}
N 540 2890 540 2960 {}
N 500 2860 480 2860 {}
N 480 2860 480 2940 {}
N 540 2830 540 2760 {}
N 540 2860 580 2860 {}
N 580 2860 580 2760 {}
N 760 2830 760 2780 {}
N 720 2860 700 2860 {}
N 700 2860 700 2720 {}
N 760 2890 760 3000 {}
N 760 2860 800 2860 {}
N 800 2860 800 3020 {}
N 980 2830 980 2740 {}
N 940 2860 920 2860 {}
N 920 2860 920 2680 {}
N 980 2890 980 3000 {}
N 980 2860 1020 2860 {}
N 1020 2860 1020 3020 {}
N 1200 2830 1200 2700 {}
N 1160 2860 1140 2860 {}
N 1140 2860 1140 2660 {}
N 1200 2890 1200 3020 {}
N 1200 2860 1240 2860 {}
N 1240 2860 1240 3020 {}
N 1420 2890 1420 3060 {}
N 1380 2860 1360 2860 {}
N 1360 2860 1360 3080 {}
N 1420 2830 1420 2760 {}
N 1420 2860 1460 2860 {}
N 1460 2860 1460 2760 {}
N 1640 2890 1640 3100 {}
N 1600 2860 1580 2860 {}
N 1580 2860 1580 2980 {}
N 1640 2830 1640 2640 {}
N 1640 2860 1680 2860 {}
N 1680 2860 1680 2760 {}
N 1860 2890 1860 2960 {}
N 1820 2860 1800 2860 {}
N 1800 2860 1800 3040 {}
N 1860 2830 1860 2640 {}
N 1860 2860 1900 2860 {}
N 1900 2860 1900 2760 {}
N 2080 2830 2080 2620 {}
N 2040 2860 2020 2860 {}
N 2020 2860 2020 2620 {}
N 2080 2890 2080 3020 {}
N 2080 2860 2120 2860 {}
N 2120 2860 2120 3020 {}
N 2300 2830 2300 2740 {}
N 2260 2860 2240 2860 {}
N 2240 2860 2240 2620 {}
N 2300 2890 2300 3020 {}
N 2300 2860 2340 2860 {}
N 2340 2860 2340 3020 {}
N 2520 2830 2520 2740 {}
N 2480 2860 2460 2860 {}
N 2460 2860 2460 2600 {}
N 2520 2890 2520 3120 {}
N 2520 2860 2560 2860 {}
N 2560 2860 2560 3020 {}
N 2740 2890 2740 2960 {}
N 2700 2860 2680 2860 {}
N 2680 2860 2680 3140 {}
N 2740 2830 2740 2580 {}
N 2740 2860 2780 2860 {}
N 2780 2860 2780 2760 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 300 2860 0 0 {name=MHP1 L=1 W=40 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
T {40/1, Vsd near VDD-G at light load} 345 2900 1 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 520 2860 0 0 {name=MHP2 L=1 W=40 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 740 2860 0 0 {name=MHN1 L=1 W=8.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {upper range pair 8.5/1} 785 2900 1 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8.sym} 960 2860 0 0 {name=MHN2 L=1 W=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1180 2860 0 0 {name=MHNT L=1 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {10 uA} 1225 2900 1 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1400 2860 0 0 {name=MHPT L=1 W=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
T {5 uA} 1445 2900 1 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_01v8.sym} 1620 2860 0 0 {name=MHP3 L=1 W=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {lower range pair 8/1, off above 1.1 V} 1665 2900 1 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_01v8.sym} 1840 2860 0 0 {name=MHP4 L=1 W=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 2060 2860 0 0 {name=MHN3 L=4 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {long mirror, low CLM} 2105 2900 1 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8.sym} 2280 2860 0 0 {name=MHN4 L=4 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 2500 2860 0 0 {name=MH3N L=0.15 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {to G in the hop} 2545 2900 1 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_01v8.sym} 2720 2860 0 0 {name=MH3P L=0.15 W=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {Restore follower, complementary inputs, biased through the hop
----------------------------------------} 220 3210 0 0 0.25 0.25 {}
N 220 3560 3260 3560 {}
N 220 3720 3260 3720 {}
N 3260 3560 3260 3720 {}
N 220 3540 3220 3540 {}
C {devices/lab_pin.sym} 220 3540 0 0 {name=l38 lab=VDD}
N 220 3520 3280 3520 {}
N 220 3740 3280 3740 {}
N 3280 3520 3280 3740 {}
C {devices/lab_pin.sym} 220 3520 0 0 {name=l39 lab=ROUT}
N 220 3500 3300 3500 {}
N 220 3760 3300 3760 {}
N 3300 3500 3300 3760 {}
C {devices/lab_pin.sym} 220 3500 0 0 {name=l40 lab=G}
N 220 3480 3320 3480 {}
N 220 3780 3320 3780 {}
N 3320 3480 3320 3780 {}
N 220 3800 3000 3800 {}
C {devices/lab_pin.sym} 220 3800 0 0 {name=l41 lab=VSS}
N 220 3460 3340 3460 {}
N 220 3820 3340 3820 {}
N 3340 3460 3340 3820 {}
C {devices/lab_pin.sym} 220 3460 0 0 {name=l42 lab=RFB}
N 220 3440 1140 3440 {}
C {devices/lab_pin.sym} 220 3440 0 0 {name=l43 lab=ren}
N 220 3420 3360 3420 {}
N 220 3840 3360 3840 {}
N 3360 3420 3360 3840 {}
N 220 3400 1360 3400 {}
C {devices/lab_pin.sym} 220 3400 0 0 {name=l44 lab=IBN}
N 220 3380 3380 3380 {}
N 220 3860 3380 3860 {}
N 3380 3380 3380 3860 {}
N 220 3880 1580 3880 {}
C {devices/lab_pin.sym} 220 3880 0 0 {name=l45 lab=vcp}
N 220 3360 3400 3360 {}
N 220 3900 3400 3900 {}
N 3400 3360 3400 3900 {}
N 220 3920 1800 3920 {}
C {devices/lab_pin.sym} 220 3920 0 0 {name=l46 lab=hopb}
N 220 3340 3420 3340 {}
N 220 3940 3420 3940 {}
N 3420 3340 3420 3940 {}
N 220 3320 2900 3320 {}
C {devices/lab_pin.sym} 220 3320 0 0 {name=l47 lab=rest}
N 220 3300 3440 3300 {}
N 220 3960 3440 3960 {}
N 3440 3300 3440 3960 {}
C {devices/lab_pin.sym} 220 3300 0 0 {name=l48 lab=DRV}
N 220 3980 3120 3980 {}
C {devices/lab_pin.sym} 220 3980 0 0 {name=l49 lab=restb}
N 320 3670 320 3720 {}
N 280 3640 260 3640 {}
N 260 3640 260 3720 {}
N 320 3610 320 3540 {}
N 320 3640 360 3640 {}
N 360 3640 360 3540 {}
N 540 3670 540 3740 {}
N 500 3640 480 3640 {}
N 480 3640 480 3720 {}
N 540 3610 540 3540 {}
N 540 3640 580 3640 {}
N 580 3640 580 3540 {}
N 760 3610 760 3560 {}
N 720 3640 700 3640 {}
N 700 3640 700 3500 {}
N 760 3670 760 3780 {}
N 760 3640 800 3640 {}
N 800 3640 800 3800 {}
N 980 3610 980 3520 {}
N 940 3640 920 3640 {}
N 920 3640 920 3460 {}
N 980 3670 980 3780 {}
N 980 3640 1020 3640 {}
N 1020 3640 1020 3800 {}
N 1200 3610 1200 3480 {}
N 1160 3640 1140 3640 {}
N 1140 3640 1140 3440 {}
N 1200 3670 1200 3840 {}
N 1200 3640 1240 3640 {}
N 1240 3640 1240 3800 {}
N 1420 3610 1420 3420 {}
N 1380 3640 1360 3640 {}
N 1360 3640 1360 3400 {}
N 1420 3670 1420 3800 {}
N 1420 3640 1460 3640 {}
N 1460 3640 1460 3800 {}
N 1640 3670 1640 3860 {}
N 1600 3640 1580 3640 {}
N 1580 3640 1580 3880 {}
N 1640 3610 1640 3540 {}
N 1640 3640 1680 3640 {}
N 1680 3640 1680 3540 {}
N 1860 3670 1860 3900 {}
N 1820 3640 1800 3640 {}
N 1800 3640 1800 3920 {}
N 1860 3610 1860 3380 {}
N 1860 3640 1900 3640 {}
N 1900 3640 1900 3540 {}
N 2080 3670 2080 3940 {}
N 2040 3640 2020 3640 {}
N 2020 3640 2020 3760 {}
N 2080 3610 2080 3360 {}
N 2080 3640 2120 3640 {}
N 2120 3640 2120 3540 {}
N 2300 3670 2300 3740 {}
N 2260 3640 2240 3640 {}
N 2240 3640 2240 3820 {}
N 2300 3610 2300 3360 {}
N 2300 3640 2340 3640 {}
N 2340 3640 2340 3540 {}
N 2520 3610 2520 3340 {}
N 2480 3640 2460 3640 {}
N 2460 3640 2460 3340 {}
N 2520 3670 2520 3800 {}
N 2520 3640 2560 3640 {}
N 2560 3640 2560 3800 {}
N 2740 3610 2740 3520 {}
N 2700 3640 2680 3640 {}
N 2680 3640 2680 3340 {}
N 2740 3670 2740 3800 {}
N 2740 3640 2780 3640 {}
N 2780 3640 2780 3800 {}
N 2960 3610 2960 3520 {}
N 2920 3640 2900 3640 {}
N 2900 3640 2900 3320 {}
N 2960 3670 2960 3960 {}
N 2960 3640 3000 3640 {}
N 3000 3640 3000 3800 {}
N 3180 3670 3180 3740 {}
N 3140 3640 3120 3640 {}
N 3120 3640 3120 3980 {}
N 3180 3610 3180 3300 {}
N 3180 3640 3220 3640 {}
N 3220 3640 3220 3540 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 300 3640 0 0 {name=MRP1 L=1 W=16 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 520 3640 0 0 {name=MRP2 L=1 W=16 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 740 3640 0 0 {name=MRN1 L=0.5 W=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
T {upper range pair 8/0.5} 785 3680 1 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 960 3640 0 0 {name=MRN2 L=0.5 W=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1180 3640 0 0 {name=MRNS L=0.15 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1400 3640 0 0 {name=MRNT L=1 W=24 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {60 uA in the hop} 1445 3680 1 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1620 3640 0 0 {name=MRPT L=1 W=96 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
T {60 uA in the hop} 1665 3680 1 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_01v8.sym} 1840 3640 0 0 {name=MRPS L=0.15 W=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 2060 3640 0 0 {name=MRP3 L=0.5 W=16 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {lower range pair 16/0.5} 2105 3680 1 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_01v8.sym} 2280 3640 0 0 {name=MRP4 L=0.5 W=16 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 2500 3640 0 0 {name=MRN3 L=2 W=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 2720 3640 0 0 {name=MRN4 L=2 W=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 2940 3640 0 0 {name=MR3N L=0.15 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {to DRV in restore} 2985 3680 1 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_01v8.sym} 3160 3640 0 0 {name=MR3P L=0.15 W=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {Estimated wire loads
----------------------------------------} 220 4050 0 0 0.25 0.25 {}
N 220 4220 300 4220 {}
C {devices/lab_pin.sym} 220 4220 0 0 {name=l50 lab=G}
N 220 4380 1180 4380 {}
C {devices/lab_pin.sym} 220 4380 0 0 {name=l51 lab=VSS}
N 220 4200 520 4200 {}
C {devices/lab_pin.sym} 220 4200 0 0 {name=l52 lab=DRV}
N 220 4180 740 4180 {}
C {devices/lab_pin.sym} 220 4180 0 0 {name=l53 lab=SMP}
N 220 4160 960 4160 {}
C {devices/lab_pin.sym} 220 4160 0 0 {name=l54 lab=HOUT}
N 220 4140 1180 4140 {}
C {devices/lab_pin.sym} 220 4140 0 0 {name=l55 lab=ROUT}
N 300 4270 300 4220 {}
N 300 4330 300 4380 {}
N 520 4270 520 4200 {}
N 520 4330 520 4380 {}
N 740 4270 740 4180 {}
N 740 4330 740 4380 {}
N 960 4270 960 4160 {}
N 960 4330 960 4380 {}
N 1180 4270 1180 4140 {}
N 1180 4330 1180 4380 {}
C {devices/capa.sym} 300 4300 0 0 {name=Cw1 m=1 value=5f footprint=1206 device="ceramic capacitor"}
C {devices/capa.sym} 520 4300 0 0 {name=Cw2 m=1 value=8f footprint=1206 device="ceramic capacitor"}
C {devices/capa.sym} 740 4300 0 0 {name=Cw3 m=1 value=4f footprint=1206 device="ceramic capacitor"}
C {devices/capa.sym} 960 4300 0 0 {name=Cw4 m=1 value=3f footprint=1206 device="ceramic capacitor"}
C {devices/capa.sym} 1180 4300 0 0 {name=Cw5 m=1 value=3f footprint=1206 device="ceramic capacitor"}
