v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {----------------------------------------------------------------------------
ad_pass.sch  Pass device, Miller network and minimum load
----------------------------------------------------------------------------} 0 -260 0 0 0.3 0.3 {}
C {devices/iopin.sym} 20 -200 0 0 {name=p1 lab=VDD sim_pinnumber=1}
C {devices/iopin.sym} 20 -170 0 0 {name=p2 lab=VSS sim_pinnumber=2}
C {devices/iopin.sym} 20 -140 0 0 {name=p3 lab=G sim_pinnumber=3}
C {devices/ipin.sym} 20 -110 0 0 {name=p4 lab=DRV sim_pinnumber=4}
C {devices/iopin.sym} 20 -80 0 0 {name=p5 lab=VOUT sim_pinnumber=5}
C {devices/opin.sym} 20 -50 0 0 {name=p6 lab=IADAPT sim_pinnumber=6}
C {devices/ipin.sym} 20 -20 0 0 {name=p7 lab=HOP sim_pinnumber=7}
C {devices/ipin.sym} 20 10 0 0 {name=p8 lab=TRIP sim_pinnumber=8}
T {Phase decode
----------------------------------------} 220 210 0 0 0.25 0.25 {}
N 220 460 2820 460 {}
N 220 620 2820 620 {}
N 2820 460 2820 620 {}
N 220 440 2840 440 {}
N 220 640 2840 640 {}
N 2840 440 2840 640 {}
C {devices/lab_pin.sym} 220 440 0 0 {name=l1 lab=HOP}
N 220 420 2560 420 {}
C {devices/lab_pin.sym} 220 420 0 0 {name=l2 lab=VDD}
N 220 660 2780 660 {}
C {devices/lab_pin.sym} 220 660 0 0 {name=l3 lab=VSS}
N 220 400 2860 400 {}
N 220 680 2860 680 {}
N 2860 400 2860 680 {}
N 220 380 2880 380 {}
N 220 700 2880 700 {}
N 2880 380 2880 700 {}
C {devices/lab_pin.sym} 220 380 0 0 {name=l4 lab=hopb}
N 220 360 2900 360 {}
N 220 720 2900 720 {}
N 2900 360 2900 720 {}
C {devices/lab_pin.sym} 220 360 0 0 {name=l5 lab=hopd}
N 220 340 2920 340 {}
N 220 740 2920 740 {}
N 2920 340 2920 740 {}
C {devices/lab_pin.sym} 220 340 0 0 {name=l6 lab=restb}
N 220 320 2940 320 {}
N 220 760 2940 760 {}
N 2940 320 2940 760 {}
C {devices/lab_pin.sym} 220 320 0 0 {name=l7 lab=TRIP}
N 220 300 2960 300 {}
N 220 780 2960 780 {}
N 2960 300 2960 780 {}
C {devices/lab_pin.sym} 220 300 0 0 {name=l8 lab=rest}
N 320 570 320 620 {}
N 280 540 260 540 {}
N 260 540 260 640 {}
N 320 510 320 420 {}
N 320 540 360 540 {}
N 360 540 360 420 {}
N 540 510 540 460 {}
N 500 540 480 540 {}
N 480 540 480 440 {}
N 540 570 540 660 {}
N 540 540 580 540 {}
N 580 540 580 660 {}
N 760 570 760 680 {}
N 720 540 700 540 {}
N 700 540 700 620 {}
N 760 510 760 420 {}
N 760 540 800 540 {}
N 800 540 800 420 {}
N 980 510 980 400 {}
N 940 540 920 540 {}
N 920 540 920 460 {}
N 980 570 980 660 {}
N 980 540 1020 540 {}
N 1020 540 1020 660 {}
N 1200 570 1200 700 {}
N 1160 540 1140 540 {}
N 1140 540 1140 680 {}
N 1200 510 1200 420 {}
N 1200 540 1240 540 {}
N 1240 540 1240 420 {}
N 1420 510 1420 380 {}
N 1380 540 1360 540 {}
N 1360 540 1360 400 {}
N 1420 570 1420 660 {}
N 1420 540 1460 540 {}
N 1460 540 1460 660 {}
N 1640 570 1640 720 {}
N 1600 540 1580 540 {}
N 1580 540 1580 700 {}
N 1640 510 1640 420 {}
N 1640 540 1680 540 {}
N 1680 540 1680 420 {}
N 1860 510 1860 360 {}
N 1820 540 1800 540 {}
N 1800 540 1800 380 {}
N 1860 570 1860 660 {}
N 1860 540 1900 540 {}
N 1900 540 1900 660 {}
N 2080 570 2080 740 {}
N 2040 540 2020 540 {}
N 2020 540 2020 760 {}
N 2080 510 2080 420 {}
N 2080 540 2120 540 {}
N 2120 540 2120 420 {}
N 2300 510 2300 340 {}
N 2260 540 2240 540 {}
N 2240 540 2240 320 {}
N 2300 570 2300 660 {}
N 2300 540 2340 540 {}
N 2340 540 2340 660 {}
N 2520 570 2520 780 {}
N 2480 540 2460 540 {}
N 2460 540 2460 740 {}
N 2520 510 2520 420 {}
N 2520 540 2560 540 {}
N 2560 540 2560 420 {}
N 2740 510 2740 300 {}
N 2700 540 2680 540 {}
N 2680 540 2680 340 {}
N 2740 570 2740 660 {}
N 2740 540 2780 540 {}
N 2780 540 2780 660 {}
C {sky130_fd_pr/pfet_01v8.sym} 300 540 0 0 {name=MD1P L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 520 540 0 0 {name=MD1N L=0.15 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 740 540 0 0 {name=MD2P L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 960 540 0 0 {name=MD2N L=0.15 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 1180 540 0 0 {name=MD3P L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1400 540 0 0 {name=MD3N L=0.15 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 1620 540 0 0 {name=MI0P L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1840 540 0 0 {name=MI0N L=0.15 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 2060 540 0 0 {name=MN2P L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 2280 540 0 0 {name=MN2N L=0.15 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 2500 540 0 0 {name=MI4P L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 2720 540 0 0 {name=MI4N L=0.15 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {Pass device, 20 of 42 fingers on GA
----------------------------------------} 220 850 0 0 0.25 0.25 {}
N 220 1160 540 1160 {}
C {devices/lab_pin.sym} 220 1160 0 0 {name=l9 lab=VOUT}
N 220 1000 1720 1000 {}
N 220 1180 1720 1180 {}
N 1720 1000 1720 1180 {}
C {devices/lab_pin.sym} 220 1000 0 0 {name=l10 lab=G}
N 220 980 1680 980 {}
C {devices/lab_pin.sym} 220 980 0 0 {name=l11 lab=VDD}
N 220 960 1740 960 {}
N 220 1200 1740 1200 {}
N 1740 960 1740 1200 {}
C {devices/lab_pin.sym} 220 960 0 0 {name=l12 lab=GA}
N 220 940 1760 940 {}
N 220 1220 1760 1220 {}
N 1760 940 1760 1220 {}
C {devices/lab_pin.sym} 220 940 0 0 {name=l13 lab=hopb}
N 220 1240 1420 1240 {}
C {devices/lab_pin.sym} 220 1240 0 0 {name=l14 lab=VSS}
N 220 1260 920 1260 {}
C {devices/lab_pin.sym} 220 1260 0 0 {name=l15 lab=hopd}
N 220 1280 1640 1280 {}
C {devices/lab_pin.sym} 220 1280 0 0 {name=l16 lab=IADAPT}
N 320 1110 320 1160 {}
N 280 1080 260 1080 {}
N 260 1080 260 1180 {}
N 320 1050 320 980 {}
N 320 1080 360 1080 {}
N 360 1080 360 980 {}
N 540 1110 540 1160 {}
N 500 1080 480 1080 {}
N 480 1080 480 1200 {}
N 540 1050 540 980 {}
N 540 1080 580 1080 {}
N 580 1080 580 980 {}
N 760 1050 760 1000 {}
N 720 1080 700 1080 {}
N 700 1080 700 940 {}
N 760 1110 760 1200 {}
N 760 1080 800 1080 {}
N 800 1080 800 1240 {}
N 980 1110 980 1180 {}
N 940 1080 920 1080 {}
N 920 1080 920 1260 {}
N 980 1050 980 960 {}
N 980 1080 1020 1080 {}
N 1020 1080 1020 980 {}
N 1200 1110 1200 1200 {}
N 1160 1080 1140 1080 {}
N 1140 1080 1140 1220 {}
N 1200 1050 1200 980 {}
N 1200 1080 1240 1080 {}
N 1240 1080 1240 980 {}
N 1420 1110 1420 1240 {}
N 1380 1080 1360 1080 {}
N 1360 1080 1360 1180 {}
N 1420 1050 1420 960 {}
N 1420 1080 1460 1080 {}
N 1460 1080 1460 980 {}
N 1640 1110 1640 1280 {}
N 1600 1080 1580 1080 {}
N 1580 1080 1580 1180 {}
N 1640 1050 1640 980 {}
N 1640 1080 1680 1080 {}
N 1680 1080 1680 980 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 300 1080 0 0 {name=MM L=0.35 W=88 nf=22 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
T {22 fingers 4/0.35, always on} 345 1120 1 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 520 1080 0 0 {name=MA L=0.35 W=80 nf=20 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
T {20 fingers, cut back in the hop} 565 1120 1 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8.sym} 740 1080 0 0 {name=MSAN L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 960 1080 0 0 {name=MSAP L=0.15 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 1180 1080 0 0 {name=MPA L=0.5 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {pull-up of GA in the hop} 1225 1120 1 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1400 1080 0 0 {name=MGF L=0.35 W=32 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
T {32/0.35, GA one Vsg above G in the hop} 1445 1120 1 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1620 1080 0 0 {name=MAD L=0.35 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
T {1:84 copy for the adaptive tail} 1665 1120 1 0 0.18 0.18 {}
T {Drain sensor, on in the hop
----------------------------------------} 1900 850 0 0 0.25 0.25 {}
N 1900 960 2420 960 {}
C {devices/lab_pin.sym} 1900 960 0 0 {name=l31 lab=G}
N 1900 980 2060 980 {}
C {devices/lab_pin.sym} 1900 980 0 0 {name=l32 lab=VDD}
N 1900 1040 1980 1040 {}
C {devices/lab_pin.sym} 1900 1040 0 0 {name=l33 lab=hopb}
N 1900 1140 1980 1140 {}
C {devices/lab_pin.sym} 1900 1140 0 0 {name=l34 lab=VOUT}
N 1900 1300 2460 1300 {}
C {devices/lab_pin.sym} 1900 1300 0 0 {name=l35 lab=VSS}
N 2020 1010 2020 980 {}
N 2020 1040 2060 1040 {}
N 2060 1040 2060 980 {}
N 2020 1070 2020 1110 {}
N 2020 1140 2060 1140 {}
N 2060 1140 2060 1040 {}
N 2020 1170 2020 1200 {}
N 2020 1200 2340 1200 {}
N 2220 1210 2220 1200 {}
N 2180 1240 2160 1240 {}
N 2160 1240 2160 1200 {}
N 2220 1270 2220 1300 {}
N 2220 1240 2260 1240 {}
N 2260 1240 2260 1300 {}
N 2380 1240 2340 1240 {}
N 2340 1240 2340 1200 {}
N 2420 1210 2420 960 {}
N 2420 1270 2420 1300 {}
N 2420 1240 2460 1240 {}
N 2460 1240 2460 1300 {}
C {sky130_fd_pr/pfet_01v8.sym} 2000 1040 0 0 {name=MSS L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {1/0.15, sensor off outside the hop} 2080 1015 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2000 1140 0 0 {name=MSE L=1 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
T {2/1, Vsg = VDD - VOUT, the
pass device's Vsd; 8.2 uA at ff_cold,
3.5 at tt, 0.4 at ss_hot, none at ss_cold} 2080 1095 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8.sym} 2200 1240 0 0 {name=MSD L=1 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {4/1 diode} 2190 1310 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8.sym} 2400 1240 0 0 {name=MSK L=2.5 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {0.42/2.5, 0.6 uA off G at ff_cold,
0.24 uA at tt: held G 4.6 mV lower
at 1.95 V, where the drain step
adds least current} 2480 1220 0 0 0.18 0.18 {}
T {Loop joint and Miller network
----------------------------------------} 220 1350 0 0 0.25 0.25 {}
N 220 1560 1720 1560 {}
N 220 1720 1720 1720 {}
N 1720 1560 1720 1720 {}
C {devices/lab_pin.sym} 220 1560 0 0 {name=l17 lab=DRV}
N 220 1540 260 1540 {}
C {devices/lab_pin.sym} 220 1540 0 0 {name=l18 lab=hopb}
N 220 1520 1740 1520 {}
N 220 1740 1740 1740 {}
N 1740 1520 1740 1740 {}
C {devices/lab_pin.sym} 220 1520 0 0 {name=l19 lab=G}
N 220 1500 1760 1500 {}
N 220 1760 1760 1760 {}
N 1760 1500 1760 1760 {}
C {devices/lab_pin.sym} 220 1500 0 0 {name=l20 lab=VSS}
N 220 1780 480 1780 {}
C {devices/lab_pin.sym} 220 1780 0 0 {name=l21 lab=hopd}
N 220 1480 1240 1480 {}
C {devices/lab_pin.sym} 220 1480 0 0 {name=l22 lab=VDD}
N 220 1460 1780 1460 {}
N 220 1800 1780 1800 {}
N 1780 1460 1780 1800 {}
N 220 1440 920 1440 {}
C {devices/lab_pin.sym} 220 1440 0 0 {name=l23 lab=rest}
N 220 1820 1140 1820 {}
C {devices/lab_pin.sym} 220 1820 0 0 {name=l24 lab=restb}
N 220 1840 1620 1840 {}
C {devices/lab_pin.sym} 220 1840 0 0 {name=l25 lab=VOUT}
N 320 1610 320 1560 {}
N 280 1640 260 1640 {}
N 260 1640 260 1540 {}
N 320 1670 320 1740 {}
N 320 1640 360 1640 {}
N 360 1640 360 1760 {}
N 540 1670 540 1720 {}
N 500 1640 480 1640 {}
N 480 1640 480 1780 {}
N 540 1610 540 1520 {}
N 540 1640 580 1640 {}
N 580 1640 580 1480 {}
N 740 1610 740 1460 {}
N 740 1670 740 1720 {}
N 720 1640 700 1640 {}
N 700 1640 700 1500 {}
N 980 1610 980 1560 {}
N 940 1640 920 1640 {}
N 920 1640 920 1440 {}
N 980 1670 980 1800 {}
N 980 1640 1020 1640 {}
N 1020 1640 1020 1760 {}
N 1200 1670 1200 1720 {}
N 1160 1640 1140 1640 {}
N 1140 1640 1140 1820 {}
N 1200 1610 1200 1460 {}
N 1200 1640 1240 1640 {}
N 1240 1640 1240 1480 {}
N 1400 1610 1400 1460 {}
N 1400 1670 1400 1840 {}
N 1620 1610 1620 1500 {}
N 1620 1670 1620 1840 {}
N 1600 1640 1580 1640 {}
N 1580 1640 1580 1500 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 1640 0 0 {name=MSJN L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 520 1640 0 0 {name=MSJP L=0.15 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/res_high_po_0p35.sym} 740 1640 0 0 {name=RZ L=40 model=res_high_po_0p35 spiceprefix=X mult=1}
T {Rz 44 kOhm} 785 1680 1 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8.sym} 960 1640 0 0 {name=MSZN L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 1180 1640 0 0 {name=MSZP L=0.15 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1400 1640 0 0 {name=CC model=cap_mim_m3_1 W=18 L=18 MF=1 spiceprefix=X}
T {Cc 0.65 pF} 1445 1680 1 0 0.18 0.18 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 1620 1640 0 0 {name=RL L=28.5 model=res_high_po_0p35 spiceprefix=X mult=1}
T {31 kOhm minimum load} 1665 1680 1 0 0.18 0.18 {}
T {Estimated wire loads
----------------------------------------} 220 1910 0 0 0.25 0.25 {}
N 220 2060 300 2060 {}
C {devices/lab_pin.sym} 220 2060 0 0 {name=l26 lab=G}
N 220 2220 960 2220 {}
C {devices/lab_pin.sym} 220 2220 0 0 {name=l27 lab=VSS}
N 220 2040 520 2040 {}
C {devices/lab_pin.sym} 220 2040 0 0 {name=l28 lab=GA}
N 220 2020 740 2020 {}
C {devices/lab_pin.sym} 220 2020 0 0 {name=l29 lab=DRV}
N 220 2000 960 2000 {}
C {devices/lab_pin.sym} 220 2000 0 0 {name=l30 lab=VOUT}
N 300 2110 300 2060 {}
N 300 2170 300 2220 {}
N 520 2110 520 2040 {}
N 520 2170 520 2220 {}
N 740 2110 740 2020 {}
N 740 2170 740 2220 {}
N 960 2110 960 2000 {}
N 960 2170 960 2220 {}
C {devices/capa.sym} 300 2140 0 0 {name=Cw1 m=1 value=20f footprint=1206 device="ceramic capacitor"}
C {devices/capa.sym} 520 2140 0 0 {name=Cw2 m=1 value=20f footprint=1206 device="ceramic capacitor"}
C {devices/capa.sym} 740 2140 0 0 {name=Cw3 m=1 value=5f footprint=1206 device="ceramic capacitor"}
C {devices/capa.sym} 960 2140 0 0 {name=Cw4 m=1 value=20f footprint=1206 device="ceramic capacitor"}
