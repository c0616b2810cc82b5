v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {----------------------------------------------------------------------------
ad_ota.sch  Error amplifier with hold and Miller-plate followers
----------------------------------------------------------------------------} 0 -260 0 0 0.3 0.3 {}
C {devices/iopin.sym} 20 -200 0 0 {name=p1 lab=VDD sim_pinnumber=1}
C {devices/iopin.sym} 20 -170 0 0 {name=p2 lab=VSS sim_pinnumber=2}
C {devices/ipin.sym} 20 -140 0 0 {name=p3 lab=INP sim_pinnumber=3}
C {devices/ipin.sym} 20 -110 0 0 {name=p4 lab=INN sim_pinnumber=4}
C {devices/iopin.sym} 20 -80 0 0 {name=p5 lab=G sim_pinnumber=5}
C {devices/iopin.sym} 20 -50 0 0 {name=p6 lab=DRV sim_pinnumber=6}
C {devices/ipin.sym} 20 -20 0 0 {name=p7 lab=FIRE sim_pinnumber=7}
C {devices/ipin.sym} 20 10 0 0 {name=p8 lab=IBN sim_pinnumber=8}
C {devices/ipin.sym} 20 40 0 0 {name=p9 lab=IADAPT sim_pinnumber=9}
C {devices/opin.sym} 20 70 0 0 {name=p10 lab=HOP sim_pinnumber=10}
C {devices/opin.sym} 20 100 0 0 {name=p11 lab=HOUT sim_pinnumber=11}
C {devices/ipin.sym} 20 130 0 0 {name=p12 lab=HFB sim_pinnumber=12}
C {devices/opin.sym} 20 160 0 0 {name=p13 lab=ROUT sim_pinnumber=13}
C {devices/ipin.sym} 20 190 0 0 {name=p14 lab=RFB sim_pinnumber=14}
C {devices/ipin.sym} 20 220 0 0 {name=p15 lab=F sim_pinnumber=15}
T {Phase decode, HOP follows FIRE
----------------------------------------} 220 210 0 0 0.25 0.25 {}
N 220 400 1940 400 {}
N 220 560 1940 560 {}
N 1940 400 1940 560 {}
N 220 380 1960 380 {}
N 220 580 1960 580 {}
N 1960 380 1960 580 {}
C {devices/lab_pin.sym} 220 380 0 0 {name=l1 lab=FIRE}
N 220 360 1680 360 {}
C {devices/lab_pin.sym} 220 360 0 0 {name=l2 lab=VDD}
N 220 600 1900 600 {}
C {devices/lab_pin.sym} 220 600 0 0 {name=l3 lab=VSS}
N 220 340 1980 340 {}
N 220 620 1980 620 {}
N 1980 340 1980 620 {}
C {devices/lab_pin.sym} 220 340 0 0 {name=l4 lab=HOP}
N 220 320 2000 320 {}
N 220 640 2000 640 {}
N 2000 320 2000 640 {}
C {devices/lab_pin.sym} 220 320 0 0 {name=l5 lab=hopb}
N 220 300 2020 300 {}
N 220 660 2020 660 {}
N 2020 300 2020 660 {}
C {devices/lab_pin.sym} 220 300 0 0 {name=l6 lab=ren}
N 320 510 320 560 {}
N 280 480 260 480 {}
N 260 480 260 580 {}
N 320 450 320 360 {}
N 320 480 360 480 {}
N 360 480 360 360 {}
N 540 450 540 400 {}
N 500 480 480 480 {}
N 480 480 480 380 {}
N 540 510 540 600 {}
N 540 480 580 480 {}
N 580 480 580 600 {}
N 760 510 760 620 {}
N 720 480 700 480 {}
N 700 480 700 560 {}
N 760 450 760 360 {}
N 760 480 800 480 {}
N 800 480 800 360 {}
N 980 450 980 340 {}
N 940 480 920 480 {}
N 920 480 920 400 {}
N 980 510 980 600 {}
N 980 480 1020 480 {}
N 1020 480 1020 600 {}
N 1200 510 1200 640 {}
N 1160 480 1140 480 {}
N 1140 480 1140 620 {}
N 1200 450 1200 360 {}
N 1200 480 1240 480 {}
N 1240 480 1240 360 {}
N 1420 450 1420 320 {}
N 1380 480 1360 480 {}
N 1360 480 1360 340 {}
N 1420 510 1420 600 {}
N 1420 480 1460 480 {}
N 1460 480 1460 600 {}
N 1640 510 1640 660 {}
N 1600 480 1580 480 {}
N 1580 480 1580 640 {}
N 1640 450 1640 360 {}
N 1640 480 1680 480 {}
N 1680 480 1680 360 {}
N 1860 450 1860 300 {}
N 1820 480 1800 480 {}
N 1800 480 1800 320 {}
N 1860 510 1860 600 {}
N 1860 480 1900 480 {}
N 1900 480 1900 600 {}
C {sky130_fd_pr/pfet_01v8.sym} 300 480 0 0 {name=MI1P L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 520 480 0 0 {name=MI1N L=0.15 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 740 480 0 0 {name=MN1C L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {every hop ends as FIRE falls} 785 520 1 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8.sym} 960 480 0 0 {name=MN1A L=0.15 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 1180 480 0 0 {name=MI3P L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1400 480 0 0 {name=MI3N L=0.15 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 1620 480 0 0 {name=MI5P L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1840 480 0 0 {name=MI5N L=0.15 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {Amplifier, NMOS pair with 1:10 mirrors
----------------------------------------} 220 730 0 0 0.25 0.25 {}
N 220 1140 4800 1140 {}
N 220 1300 4800 1300 {}
N 4800 1140 4800 1300 {}
C {devices/lab_pin.sym} 220 1140 0 0 {name=l7 lab=INP}
N 220 1120 4820 1120 {}
N 220 1320 4820 1320 {}
N 4820 1120 4820 1320 {}
C {devices/lab_pin.sym} 220 1120 0 0 {name=l8 lab=hopb}
N 220 1100 4840 1100 {}
N 220 1340 4840 1340 {}
N 4840 1100 4840 1340 {}
N 220 1360 4760 1360 {}
C {devices/lab_pin.sym} 220 1360 0 0 {name=l9 lab=VSS}
N 220 1080 4860 1080 {}
N 220 1380 4860 1380 {}
N 4860 1080 4860 1380 {}
C {devices/lab_pin.sym} 220 1080 0 0 {name=l10 lab=HOP}
N 220 1060 4540 1060 {}
C {devices/lab_pin.sym} 220 1060 0 0 {name=l11 lab=VDD}
N 220 1040 4880 1040 {}
N 220 1400 4880 1400 {}
N 4880 1040 4880 1400 {}
C {devices/lab_pin.sym} 220 1040 0 0 {name=l12 lab=INN}
N 220 1020 4900 1020 {}
N 220 1420 4900 1420 {}
N 4900 1020 4900 1420 {}
N 220 1000 4920 1000 {}
N 220 1440 4920 1440 {}
N 4920 1000 4920 1440 {}
C {devices/lab_pin.sym} 220 1000 0 0 {name=l13 lab=DRV}
N 220 980 4940 980 {}
N 220 1460 4940 1460 {}
N 4940 980 4940 1460 {}
N 220 960 4960 960 {}
N 220 1480 4960 1480 {}
N 4960 960 4960 1480 {}
N 220 940 4980 940 {}
N 220 1500 4980 1500 {}
N 4980 940 4980 1500 {}
N 220 920 4220 920 {}
C {devices/lab_pin.sym} 220 920 0 0 {name=l14 lab=IBN}
N 220 900 2900 900 {}
C {devices/lab_pin.sym} 220 900 0 0 {name=l15 lab=IADAPT}
N 220 880 5000 880 {}
N 220 1520 5000 1520 {}
N 5000 880 5000 1520 {}
N 220 860 5020 860 {}
N 220 1540 5020 1540 {}
N 5020 860 5020 1540 {}
N 220 840 5040 840 {}
N 220 1560 5040 1560 {}
N 5040 840 5040 1560 {}
N 220 820 5060 820 {}
N 220 1580 5060 1580 {}
N 5060 820 5060 1580 {}
C {devices/lab_pin.sym} 220 820 0 0 {name=l16 lab=vcp}
N 320 1190 320 1140 {}
N 280 1220 260 1220 {}
N 260 1220 260 1120 {}
N 320 1250 320 1340 {}
N 320 1220 360 1220 {}
N 360 1220 360 1360 {}
N 540 1250 540 1300 {}
N 500 1220 480 1220 {}
N 480 1220 480 1380 {}
N 540 1190 540 1100 {}
N 540 1220 580 1220 {}
N 580 1220 580 1060 {}
N 760 1190 760 1040 {}
N 720 1220 700 1220 {}
N 700 1220 700 1080 {}
N 760 1250 760 1340 {}
N 760 1220 800 1220 {}
N 800 1220 800 1360 {}
N 980 1250 980 1400 {}
N 940 1220 920 1220 {}
N 920 1220 920 1320 {}
N 980 1190 980 1100 {}
N 980 1220 1020 1220 {}
N 1020 1220 1020 1060 {}
N 1200 1250 1200 1420 {}
N 1160 1220 1140 1220 {}
N 1140 1220 1140 1420 {}
N 1200 1190 1200 1060 {}
N 1200 1220 1240 1220 {}
N 1240 1220 1240 1060 {}
N 1420 1250 1420 1440 {}
N 1380 1220 1360 1220 {}
N 1360 1220 1360 1420 {}
N 1420 1190 1420 1060 {}
N 1420 1220 1460 1220 {}
N 1460 1220 1460 1060 {}
N 1640 1250 1640 1460 {}
N 1600 1220 1580 1220 {}
N 1580 1220 1580 1460 {}
N 1640 1190 1640 1060 {}
N 1640 1220 1680 1220 {}
N 1680 1220 1680 1060 {}
N 1860 1250 1860 1480 {}
N 1820 1220 1800 1220 {}
N 1800 1220 1800 1460 {}
N 1860 1190 1860 1060 {}
N 1860 1220 1900 1220 {}
N 1900 1220 1900 1060 {}
N 2080 1190 2080 1020 {}
N 2040 1220 2020 1220 {}
N 2020 1220 2020 1100 {}
N 2080 1250 2080 1500 {}
N 2080 1220 2120 1220 {}
N 2120 1220 2120 1360 {}
N 2300 1190 2300 980 {}
N 2260 1220 2240 1220 {}
N 2240 1220 2240 1040 {}
N 2300 1250 2300 1500 {}
N 2300 1220 2340 1220 {}
N 2340 1220 2340 1360 {}
N 2520 1190 2520 940 {}
N 2480 1220 2460 1220 {}
N 2460 1220 2460 920 {}
N 2520 1250 2520 1360 {}
N 2520 1220 2560 1220 {}
N 2560 1220 2560 1360 {}
N 2740 1190 2740 900 {}
N 2700 1220 2680 1220 {}
N 2680 1220 2680 900 {}
N 2740 1250 2740 1360 {}
N 2740 1220 2780 1220 {}
N 2780 1220 2780 1360 {}
N 2960 1190 2960 940 {}
N 2920 1220 2900 1220 {}
N 2900 1220 2900 900 {}
N 2960 1250 2960 1360 {}
N 2960 1220 3000 1220 {}
N 3000 1220 3000 1360 {}
N 3180 1190 3180 960 {}
N 3140 1220 3120 1220 {}
N 3120 1220 3120 880 {}
N 3180 1250 3180 1540 {}
N 3180 1220 3220 1220 {}
N 3220 1220 3220 1360 {}
N 3400 1190 3400 860 {}
N 3360 1220 3340 1220 {}
N 3340 1220 3340 960 {}
N 3400 1250 3400 1360 {}
N 3400 1220 3440 1220 {}
N 3440 1220 3440 1360 {}
N 3620 1190 3620 1000 {}
N 3580 1220 3560 1220 {}
N 3560 1220 3560 880 {}
N 3620 1250 3620 1560 {}
N 3620 1220 3660 1220 {}
N 3660 1220 3660 1360 {}
N 3840 1190 3840 840 {}
N 3800 1220 3780 1220 {}
N 3780 1220 3780 960 {}
N 3840 1250 3840 1360 {}
N 3840 1220 3880 1220 {}
N 3880 1220 3880 1360 {}
N 4060 1250 4060 1580 {}
N 4020 1220 4000 1220 {}
N 4000 1220 4000 1580 {}
N 4060 1190 4060 1060 {}
N 4060 1220 4100 1220 {}
N 4100 1220 4100 1060 {}
N 4280 1190 4280 820 {}
N 4240 1220 4220 1220 {}
N 4220 1220 4220 920 {}
N 4280 1250 4280 1360 {}
N 4280 1220 4320 1220 {}
N 4320 1220 4320 1360 {}
N 4500 1250 4500 1520 {}
N 4460 1220 4440 1220 {}
N 4440 1220 4440 1580 {}
N 4500 1190 4500 1060 {}
N 4500 1220 4540 1220 {}
N 4540 1220 4540 1060 {}
N 4720 1190 4720 880 {}
N 4680 1220 4660 1220 {}
N 4660 1220 4660 880 {}
N 4720 1250 4720 1360 {}
N 4720 1220 4760 1220 {}
N 4760 1220 4760 1360 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 1220 0 0 {name=MS1N L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {pair input from FB} 345 1260 1 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_01v8.sym} 520 1220 0 0 {name=MS1P L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 740 1220 0 0 {name=MS3N L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {inputs shorted in the hop} 785 1260 1 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_01v8.sym} 960 1220 0 0 {name=MS3P L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1180 1220 0 0 {name=MP1 L=1 W=20 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1400 1220 0 0 {name=MP3 L=1 W=1.9 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
T {1.9/1 vs MP4 2/1, offset holds 1.40 V at 5 mA from 1.71 V} 1445 1260 1 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1620 1220 0 0 {name=MP2 L=1 W=20 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1840 1220 0 0 {name=MP4 L=1 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 2060 1220 0 0 {name=M1 L=1 W=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {pair 8/1, weak inversion} 2105 1260 1 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8.sym} 2280 1220 0 0 {name=M2 L=1 W=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 2500 1220 0 0 {name=MT L=1 W=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {tail 20 uA} 2545 1260 1 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8.sym} 2720 1220 0 0 {name=MA0 L=1 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 2940 1220 0 0 {name=MA1 L=1 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {adaptive tail 1x, phase margin at 1 mA} 2985 1260 1 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8.sym} 3160 1220 0 0 {name=MC3 L=0.5 W=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {8/0.5 on 8/2, saturated at DRV 0.3 V (5 mA, ss, -40 C)} 3205 1260 1 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8.sym} 3380 1220 0 0 {name=MN3 L=2 W=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 3600 1220 0 0 {name=MC4 L=0.5 W=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 3820 1220 0 0 {name=MN4 L=2 W=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 4040 1220 0 0 {name=MBP L=1 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 4260 1220 0 0 {name=MBN L=1 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 4480 1220 0 0 {name=MBP2 L=1 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 4700 1220 0 0 {name=MBD L=6 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {Hold follower, lvt complementary inputs, 10 uA idle
----------------------------------------} 220 1650 0 0 0.25 0.25 {}
N 220 2040 4580 2040 {}
N 220 2200 4580 2200 {}
N 4580 2040 4580 2200 {}
N 220 2020 4540 2020 {}
C {devices/lab_pin.sym} 220 2020 0 0 {name=l17 lab=VDD}
N 220 2000 4600 2000 {}
N 220 2220 4600 2220 {}
N 4600 2000 4600 2220 {}
C {devices/lab_pin.sym} 220 2000 0 0 {name=l18 lab=HOUT}
N 220 1980 4620 1980 {}
N 220 2240 4620 2240 {}
N 4620 1980 4620 2240 {}
C {devices/lab_pin.sym} 220 1980 0 0 {name=l19 lab=F}
N 220 1960 4640 1960 {}
N 220 2260 4640 2260 {}
N 4640 1960 4640 2260 {}
N 220 2280 4320 2280 {}
C {devices/lab_pin.sym} 220 2280 0 0 {name=l20 lab=VSS}
N 220 1940 4660 1940 {}
N 220 2300 4660 2300 {}
N 4660 1940 4660 2300 {}
C {devices/lab_pin.sym} 220 1940 0 0 {name=l21 lab=HFB}
N 220 1920 1140 1920 {}
C {devices/lab_pin.sym} 220 1920 0 0 {name=l22 lab=IBN}
N 220 1900 4220 1900 {}
C {devices/lab_pin.sym} 220 1900 0 0 {name=l23 lab=HOP}
N 220 1880 4680 1880 {}
N 220 2320 4680 2320 {}
N 4680 1880 4680 2320 {}
C {devices/lab_pin.sym} 220 1880 0 0 {name=l24 lab=nha}
N 220 1860 4700 1860 {}
N 220 2340 4700 2340 {}
N 4700 1860 4700 2340 {}
C {devices/lab_pin.sym} 220 1860 0 0 {name=l25 lab=pq}
N 220 1840 4720 1840 {}
N 220 2360 4720 2360 {}
N 4720 1840 4720 2360 {}
C {devices/lab_pin.sym} 220 1840 0 0 {name=l26 lab=nhq}
N 220 1820 2020 1820 {}
C {devices/lab_pin.sym} 220 1820 0 0 {name=l27 lab=ibh}
N 220 1800 2460 1800 {}
C {devices/lab_pin.sym} 220 1800 0 0 {name=l28 lab=IADAPT}
N 220 1780 4740 1780 {}
N 220 2380 4740 2380 {}
N 4740 1780 4740 2380 {}
N 220 2400 3120 2400 {}
C {devices/lab_pin.sym} 220 2400 0 0 {name=l29 lab=vcp}
N 220 1760 4760 1760 {}
N 220 2420 4760 2420 {}
N 4760 1760 4760 2420 {}
N 220 1740 4780 1740 {}
N 220 2440 4780 2440 {}
N 4780 1740 4780 2440 {}
C {devices/lab_pin.sym} 220 1740 0 0 {name=l30 lab=G}
N 220 2460 4440 2460 {}
C {devices/lab_pin.sym} 220 2460 0 0 {name=l31 lab=hopb}
N 320 2150 320 2200 {}
N 280 2120 260 2120 {}
N 260 2120 260 2200 {}
N 320 2090 320 2020 {}
N 320 2120 360 2120 {}
N 360 2120 360 2020 {}
N 540 2150 540 2220 {}
N 500 2120 480 2120 {}
N 480 2120 480 2200 {}
N 540 2090 540 2020 {}
N 540 2120 580 2120 {}
N 580 2120 580 2020 {}
N 760 2090 760 2040 {}
N 720 2120 700 2120 {}
N 700 2120 700 1980 {}
N 760 2150 760 2260 {}
N 760 2120 800 2120 {}
N 800 2120 800 2280 {}
N 980 2090 980 2000 {}
N 940 2120 920 2120 {}
N 920 2120 920 1940 {}
N 980 2150 980 2260 {}
N 980 2120 1020 2120 {}
N 1020 2120 1020 2280 {}
N 1200 2090 1200 1960 {}
N 1160 2120 1140 2120 {}
N 1140 2120 1140 1920 {}
N 1200 2150 1200 2280 {}
N 1200 2120 1240 2120 {}
N 1240 2120 1240 2280 {}
N 1420 2090 1420 1960 {}
N 1380 2120 1360 2120 {}
N 1360 2120 1360 1900 {}
N 1420 2150 1420 2320 {}
N 1420 2120 1460 2120 {}
N 1460 2120 1460 2280 {}
N 1640 2090 1640 1860 {}
N 1600 2120 1580 2120 {}
N 1580 2120 1580 1900 {}
N 1640 2150 1640 2360 {}
N 1640 2120 1680 2120 {}
N 1680 2120 1680 2280 {}
N 1860 2090 1860 1880 {}
N 1820 2120 1800 2120 {}
N 1800 2120 1800 1820 {}
N 1860 2150 1860 2280 {}
N 1860 2120 1900 2120 {}
N 1900 2120 1900 2280 {}
N 2080 2090 2080 1840 {}
N 2040 2120 2020 2120 {}
N 2020 2120 2020 1820 {}
N 2080 2150 2080 2280 {}
N 2080 2120 2120 2120 {}
N 2120 2120 2120 2280 {}
N 2300 2090 2300 1880 {}
N 2260 2120 2240 2120 {}
N 2240 2120 2240 1800 {}
N 2300 2150 2300 2280 {}
N 2300 2120 2340 2120 {}
N 2340 2120 2340 2280 {}
N 2520 2090 2520 1840 {}
N 2480 2120 2460 2120 {}
N 2460 2120 2460 1800 {}
N 2520 2150 2520 2280 {}
N 2520 2120 2560 2120 {}
N 2560 2120 2560 2280 {}
N 2740 2150 2740 2340 {}
N 2700 2120 2680 2120 {}
N 2680 2120 2680 2340 {}
N 2740 2090 2740 2020 {}
N 2740 2120 2780 2120 {}
N 2780 2120 2780 2020 {}
N 2960 2150 2960 2380 {}
N 2920 2120 2900 2120 {}
N 2900 2120 2900 2340 {}
N 2960 2090 2960 2020 {}
N 2960 2120 3000 2120 {}
N 3000 2120 3000 2020 {}
N 3180 2150 3180 2380 {}
N 3140 2120 3120 2120 {}
N 3120 2120 3120 2400 {}
N 3180 2090 3180 2020 {}
N 3180 2120 3220 2120 {}
N 3220 2120 3220 2020 {}
N 3400 2150 3400 2420 {}
N 3360 2120 3340 2120 {}
N 3340 2120 3340 2240 {}
N 3400 2090 3400 1780 {}
N 3400 2120 3440 2120 {}
N 3440 2120 3440 2020 {}
N 3620 2150 3620 2220 {}
N 3580 2120 3560 2120 {}
N 3560 2120 3560 2300 {}
N 3620 2090 3620 1780 {}
N 3620 2120 3660 2120 {}
N 3660 2120 3660 2020 {}
N 3840 2090 3840 1760 {}
N 3800 2120 3780 2120 {}
N 3780 2120 3780 1760 {}
N 3840 2150 3840 2280 {}
N 3840 2120 3880 2120 {}
N 3880 2120 3880 2280 {}
N 4060 2090 4060 2000 {}
N 4020 2120 4000 2120 {}
N 4000 2120 4000 1760 {}
N 4060 2150 4060 2280 {}
N 4060 2120 4100 2120 {}
N 4100 2120 4100 2280 {}
N 4280 2090 4280 2000 {}
N 4240 2120 4220 2120 {}
N 4220 2120 4220 1900 {}
N 4280 2150 4280 2440 {}
N 4280 2120 4320 2120 {}
N 4320 2120 4320 2280 {}
N 4500 2150 4500 2220 {}
N 4460 2120 4440 2120 {}
N 4440 2120 4440 2460 {}
N 4500 2090 4500 1740 {}
N 4500 2120 4540 2120 {}
N 4540 2120 4540 2020 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 300 2120 0 0 {name=MHP1 L=0.5 W=16 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
T {16/0.5 mirror, carries the boosted tail} 345 2160 1 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 520 2120 0 0 {name=MHP2 L=0.5 W=16 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 740 2120 0 0 {name=MHN1 L=0.5 W=8.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
T {upper pair 8.5/0.5, G to 1.29 V (ff, 85 C, 10 uA)} 785 2160 1 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 960 2120 0 0 {name=MHN2 L=0.5 W=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1180 2120 0 0 {name=MHNT L=1 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {2/1, 5 uA idle; the hop adds the boosts} 1225 2160 1 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8.sym} 1400 2120 0 0 {name=MHNS L=0.15 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {tail boost switches on HOP} 1445 2160 1 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8.sym} 1620 2120 0 0 {name=MHQS L=0.15 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1840 2120 0 0 {name=MHNB L=1 W=16 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {16/1 from ibh, about 38 uA more per half in the hop} 1885 2160 1 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8.sym} 2060 2120 0 0 {name=MHQB L=1 W=16 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 2280 2120 0 0 {name=MHNA L=1 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {2/1 from IADAPT, hold servo bandwidth at 5 mA} 2325 2160 1 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8.sym} 2500 2120 0 0 {name=MHQA L=1 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2720 2120 0 0 {name=MHQD L=1 W=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
T {lvt 8/1, boost mirrored into the PMOS tail} 2765 2160 1 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2940 2120 0 0 {name=MHQM L=1 W=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 3160 2120 0 0 {name=MHPT L=1 W=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
T {5 uA} 3205 2160 1 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 3380 2120 0 0 {name=MHP3 L=0.5 W=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
T {lower pair 8/0.5, G to 0.34 V (ss, -40 C, 5 mA)} 3425 2160 1 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 3600 2120 0 0 {name=MHP4 L=0.5 W=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 3820 2120 0 0 {name=MHN3 L=0.5 W=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {8/0.5 mirror, carries the boosted tail} 3865 2160 1 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8.sym} 4040 2120 0 0 {name=MHN4 L=0.5 W=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 4260 2120 0 0 {name=MH3N L=0.15 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {to G in the hop} 4305 2160 1 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_01v8.sym} 4480 2120 0 0 {name=MH3P L=0.15 W=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {Miller-plate follower, drives DRV to G through the hop
----------------------------------------} 220 2530 0 0 0.25 0.25 {}
N 220 2880 3260 2880 {}
N 220 3040 3260 3040 {}
N 3260 2880 3260 3040 {}
N 220 2860 3220 2860 {}
C {devices/lab_pin.sym} 220 2860 0 0 {name=l32 lab=VDD}
N 220 2840 3280 2840 {}
N 220 3060 3280 3060 {}
N 3280 2840 3280 3060 {}
C {devices/lab_pin.sym} 220 2840 0 0 {name=l33 lab=ROUT}
N 220 2820 3300 2820 {}
N 220 3080 3300 3080 {}
N 3300 2820 3300 3080 {}
C {devices/lab_pin.sym} 220 2820 0 0 {name=l34 lab=G}
N 220 2800 3320 2800 {}
N 220 3100 3320 3100 {}
N 3320 2800 3320 3100 {}
N 220 3120 3000 3120 {}
C {devices/lab_pin.sym} 220 3120 0 0 {name=l35 lab=VSS}
N 220 2780 3340 2780 {}
N 220 3140 3340 3140 {}
N 3340 2780 3340 3140 {}
C {devices/lab_pin.sym} 220 2780 0 0 {name=l36 lab=RFB}
N 220 2760 1140 2760 {}
C {devices/lab_pin.sym} 220 2760 0 0 {name=l37 lab=ren}
N 220 2740 3360 2740 {}
N 220 3160 3360 3160 {}
N 3360 2740 3360 3160 {}
N 220 2720 1360 2720 {}
C {devices/lab_pin.sym} 220 2720 0 0 {name=l38 lab=ibh}
N 220 2700 3380 2700 {}
N 220 3180 3380 3180 {}
N 3380 2700 3380 3180 {}
N 220 3200 1580 3200 {}
C {devices/lab_pin.sym} 220 3200 0 0 {name=l39 lab=vcp}
N 220 2680 3400 2680 {}
N 220 3220 3400 3220 {}
N 3400 2680 3400 3220 {}
N 220 3240 3120 3240 {}
C {devices/lab_pin.sym} 220 3240 0 0 {name=l40 lab=hopb}
N 220 2660 3420 2660 {}
N 220 3260 3420 3260 {}
N 3420 2660 3420 3260 {}
N 220 2640 2900 2640 {}
C {devices/lab_pin.sym} 220 2640 0 0 {name=l41 lab=HOP}
N 220 2620 3440 2620 {}
N 220 3280 3440 3280 {}
N 3440 2620 3440 3280 {}
C {devices/lab_pin.sym} 220 2620 0 0 {name=l42 lab=DRV}
N 320 2990 320 3040 {}
N 280 2960 260 2960 {}
N 260 2960 260 3040 {}
N 320 2930 320 2860 {}
N 320 2960 360 2960 {}
N 360 2960 360 2860 {}
N 540 2990 540 3060 {}
N 500 2960 480 2960 {}
N 480 2960 480 3040 {}
N 540 2930 540 2860 {}
N 540 2960 580 2960 {}
N 580 2960 580 2860 {}
N 760 2930 760 2880 {}
N 720 2960 700 2960 {}
N 700 2960 700 2820 {}
N 760 2990 760 3100 {}
N 760 2960 800 2960 {}
N 800 2960 800 3120 {}
N 980 2930 980 2840 {}
N 940 2960 920 2960 {}
N 920 2960 920 2780 {}
N 980 2990 980 3100 {}
N 980 2960 1020 2960 {}
N 1020 2960 1020 3120 {}
N 1200 2930 1200 2800 {}
N 1160 2960 1140 2960 {}
N 1140 2960 1140 2760 {}
N 1200 2990 1200 3160 {}
N 1200 2960 1240 2960 {}
N 1240 2960 1240 3120 {}
N 1420 2930 1420 2740 {}
N 1380 2960 1360 2960 {}
N 1360 2960 1360 2720 {}
N 1420 2990 1420 3120 {}
N 1420 2960 1460 2960 {}
N 1460 2960 1460 3120 {}
N 1640 2990 1640 3180 {}
N 1600 2960 1580 2960 {}
N 1580 2960 1580 3200 {}
N 1640 2930 1640 2860 {}
N 1640 2960 1680 2960 {}
N 1680 2960 1680 2860 {}
N 1860 2990 1860 3220 {}
N 1820 2960 1800 2960 {}
N 1800 2960 1800 3240 {}
N 1860 2930 1860 2700 {}
N 1860 2960 1900 2960 {}
N 1900 2960 1900 2860 {}
N 2080 2990 2080 3260 {}
N 2040 2960 2020 2960 {}
N 2020 2960 2020 3080 {}
N 2080 2930 2080 2680 {}
N 2080 2960 2120 2960 {}
N 2120 2960 2120 2860 {}
N 2300 2990 2300 3060 {}
N 2260 2960 2240 2960 {}
N 2240 2960 2240 3140 {}
N 2300 2930 2300 2680 {}
N 2300 2960 2340 2960 {}
N 2340 2960 2340 2860 {}
N 2520 2930 2520 2660 {}
N 2480 2960 2460 2960 {}
N 2460 2960 2460 2660 {}
N 2520 2990 2520 3120 {}
N 2520 2960 2560 2960 {}
N 2560 2960 2560 3120 {}
N 2740 2930 2740 2840 {}
N 2700 2960 2680 2960 {}
N 2680 2960 2680 2660 {}
N 2740 2990 2740 3120 {}
N 2740 2960 2780 2960 {}
N 2780 2960 2780 3120 {}
N 2960 2930 2960 2840 {}
N 2920 2960 2900 2960 {}
N 2900 2960 2900 2640 {}
N 2960 2990 2960 3280 {}
N 2960 2960 3000 2960 {}
N 3000 2960 3000 3120 {}
N 3180 2990 3180 3060 {}
N 3140 2960 3120 2960 {}
N 3120 2960 3120 3240 {}
N 3180 2930 3180 2620 {}
N 3180 2960 3220 2960 {}
N 3220 2960 3220 2860 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 300 2960 0 0 {name=MRP1 L=1 W=32 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
T {32/1, DRV stays at G as VDDINT falls} 345 3000 1 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 520 2960 0 0 {name=MRP2 L=1 W=32 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 740 2960 0 0 {name=MRN1 L=0.5 W=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
T {upper range pair 8/0.5} 785 3000 1 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 960 2960 0 0 {name=MRN2 L=0.5 W=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1180 2960 0 0 {name=MRNS L=0.15 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1400 2960 0 0 {name=MRNT L=1 W=72 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {72/1 from ibh, sources Cc dV/dt (80 uA at 100 mV/ns)} 1445 3000 1 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1620 2960 0 0 {name=MRPT L=1 W=96 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
T {60 uA in the hop} 1665 3000 1 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_01v8.sym} 1840 2960 0 0 {name=MRPS L=0.15 W=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 2060 2960 0 0 {name=MRP3 L=0.5 W=16 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {lower range pair 16/0.5} 2105 3000 1 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_01v8.sym} 2280 2960 0 0 {name=MRP4 L=0.5 W=16 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 2500 2960 0 0 {name=MRN3 L=2 W=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 2720 2960 0 0 {name=MRN4 L=2 W=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 2940 2960 0 0 {name=MR3N L=0.15 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {on HOP, no Cc charge left after release} 2985 3000 1 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_01v8.sym} 3160 2960 0 0 {name=MR3P L=0.15 W=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {Hop bias line, apart from IBN
----------------------------------------} 220 3350 0 0 0.25 0.25 {}
N 220 3460 840 3460 {}
N 220 3620 840 3620 {}
N 840 3460 840 3620 {}
C {devices/lab_pin.sym} 220 3460 0 0 {name=l43 lab=ibh}
N 220 3640 260 3640 {}
C {devices/lab_pin.sym} 220 3640 0 0 {name=l44 lab=vcp}
N 220 3440 360 3440 {}
C {devices/lab_pin.sym} 220 3440 0 0 {name=l45 lab=VDD}
N 220 3660 740 3660 {}
C {devices/lab_pin.sym} 220 3660 0 0 {name=l46 lab=VSS}
N 320 3570 320 3620 {}
N 280 3540 260 3540 {}
N 260 3540 260 3640 {}
N 320 3510 320 3440 {}
N 320 3540 360 3540 {}
N 360 3540 360 3440 {}
N 540 3510 540 3460 {}
N 500 3540 480 3540 {}
N 480 3540 480 3460 {}
N 540 3570 540 3660 {}
N 540 3540 580 3540 {}
N 580 3540 580 3660 {}
N 740 3510 740 3460 {}
N 740 3570 740 3660 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 300 3540 0 0 {name=MBH1 L=1 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
T {copy of vcp, 2.5 uA} 345 3580 1 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8.sym} 520 3540 0 0 {name=MBH2 L=1 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {1/1 diode, line of the hop boosts} 565 3580 1 0 0.18 0.18 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 740 3540 0 0 {name=CBH model=cap_mim_m3_1 W=22 L=22 MF=1 spiceprefix=X}
T {1 pF, takes the kick of the boosts switching, so IBN stays still for the timer, replica and comparator} 785 3580 1 0 0.18 0.18 {}
T {Estimated wire loads
----------------------------------------} 220 3730 0 0 0.25 0.25 {}
N 220 3900 300 3900 {}
C {devices/lab_pin.sym} 220 3900 0 0 {name=l47 lab=G}
N 220 4060 1180 4060 {}
C {devices/lab_pin.sym} 220 4060 0 0 {name=l48 lab=VSS}
N 220 3880 520 3880 {}
C {devices/lab_pin.sym} 220 3880 0 0 {name=l49 lab=DRV}
N 220 3860 740 3860 {}
C {devices/lab_pin.sym} 220 3860 0 0 {name=l50 lab=F}
N 220 3840 960 3840 {}
C {devices/lab_pin.sym} 220 3840 0 0 {name=l51 lab=HOUT}
N 220 3820 1180 3820 {}
C {devices/lab_pin.sym} 220 3820 0 0 {name=l52 lab=ROUT}
N 300 3950 300 3900 {}
N 300 4010 300 4060 {}
N 520 3950 520 3880 {}
N 520 4010 520 4060 {}
N 740 3950 740 3860 {}
N 740 4010 740 4060 {}
N 960 3950 960 3840 {}
N 960 4010 960 4060 {}
N 1180 3950 1180 3820 {}
N 1180 4010 1180 4060 {}
C {devices/capa.sym} 300 3980 0 0 {name=Cw1 m=1 value=5f footprint=1206 device="ceramic capacitor"}
C {devices/capa.sym} 520 3980 0 0 {name=Cw2 m=1 value=8f footprint=1206 device="ceramic capacitor"}
C {devices/capa.sym} 740 3980 0 0 {name=Cw3 m=1 value=4f footprint=1206 device="ceramic capacitor"}
C {devices/capa.sym} 960 3980 0 0 {name=Cw4 m=1 value=3f footprint=1206 device="ceramic capacitor"}
C {devices/capa.sym} 1180 3980 0 0 {name=Cw5 m=1 value=3f footprint=1206 device="ceramic capacitor"}
