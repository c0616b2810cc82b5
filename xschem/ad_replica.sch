v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {----------------------------------------------------------------------------
ad_replica.sch  Replica of the driver and comparator delays
----------------------------------------------------------------------------} -420 -700 0 0 0.3 0.3 {}
C {devices/iopin.sym} -360 -600 0 0 {name=p1 lab=VDD sim_pinnumber=1}
C {devices/iopin.sym} -360 -570 0 0 {name=p2 lab=VSS sim_pinnumber=2}
C {devices/ipin.sym} -360 -540 0 0 {name=p3 lab=FIRE sim_pinnumber=3}
C {devices/opin.sym} -360 -510 0 0 {name=p4 lab=REP sim_pinnumber=4}
C {devices/ipin.sym} -360 -480 0 0 {name=p5 lab=IBN sim_pinnumber=5}
T {Gate logic
----------------------------------------} -20 -560 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 -380 0 0 {name=MP1 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 0 -240 0 0 {name=MN1 L=0.15 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N 20 -350 20 -270 {}
N -20 -380 -20 -240 {}
C {devices/lab_pin.sym} -20 -240 0 0 {name=l1 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 240 -380 0 0 {name=MP2 L=0.15 W=3 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 400 -380 0 0 {name=MP3 L=0.15 W=3 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 400 -240 0 0 {name=MN2 L=0.15 W=5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 400 -140 0 0 {name=MN3 L=0.15 W=5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N 260 -350 420 -350 {}
N 420 -350 420 -270 {}
N 420 -210 420 -170 {}
N 20 -310 340 -310 {}
N 340 -310 340 -380 {}
N 340 -380 380 -380 {}
N 340 -310 340 -140 {}
N 340 -140 380 -140 {}
C {devices/lab_pin.sym} 220 -380 0 0 {name=l2 lab=FIRE}
C {devices/lab_pin.sym} 380 -240 0 0 {name=l3 lab=FIRE}
C {devices/lab_pin.sym} 420 -240 0 1 {name=l4 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 560 -380 0 0 {name=MP4 L=0.15 W=12 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 560 -240 0 0 {name=MN4 L=0.15 W=5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N 580 -350 580 -270 {}
N 540 -380 540 -240 {}
N 420 -310 540 -310 {}
N 20 -380 20 -410 {}
N 20 -410 20 -440 {}
N 260 -380 260 -410 {}
N 260 -410 260 -440 {}
N 420 -380 420 -410 {}
N 420 -410 420 -440 {}
N 580 -380 580 -410 {}
N 580 -410 580 -440 {}
N 20 -440 580 -440 {}
C {devices/lab_pin.sym} 20 -440 0 0 {name=l5 lab=VDD}
N 20 -240 20 -210 {}
N 20 -210 20 -80 {}
N 420 -140 420 -110 {}
N 420 -110 420 -80 {}
N 580 -240 580 -210 {}
N 580 -210 580 -80 {}
N 20 -80 580 -80 {}
C {devices/lab_pin.sym} 20 -80 0 0 {name=l6 lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 760 -240 0 0 {name=MN5 L=0.15 W=24 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 900 -380 0 0 {name=MP5 L=0.35 W=24 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
N 580 -300 660 -300 {}
N 660 -300 700 -300 {}
N 660 -300 660 -170 {}
N 700 -300 700 -240 {}
N 700 -240 740 -240 {}
C {devices/lab_pin.sym} 880 -380 0 0 {name=l7 lab=onb}
C {devices/lab_pin.sym} 920 -380 0 1 {name=l8 lab=VDD}
C {devices/lab_pin.sym} 780 -240 0 1 {name=l9 lab=VSS}
N 780 -210 780 -180 {}
N 780 -180 920 -180 {}
N 920 -350 920 -180 {}
C {devices/lab_pin.sym} 920 -180 0 1 {name=l10 lab=vgdr}
C {devices/lab_pin.sym} 540 -380 0 0 {name=l11 lab=onb}
C {devices/lab_pin.sym} 740 -240 0 0 {name=l12 lab=on}
C {sky130_fd_pr/nfet_01v8.sym} 1100 -240 0 0 {name=MN6 L=0.15 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1260 -240 0 0 {name=MN7 L=0.15 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1080 -240 0 0 {name=l13 lab=onb}
C {devices/lab_pin.sym} 1240 -240 0 0 {name=l14 lab=VSS}
N 1120 -240 1120 -210 {}
N 1120 -210 1120 -180 {}
N 1280 -240 1280 -210 {}
N 1280 -210 1280 -180 {}
N 1120 -180 1280 -180 {}
C {devices/lab_pin.sym} 1280 -180 0 1 {name=l15 lab=VSS}
N 780 -270 780 -470 {}
N 780 -470 1280 -470 {}
N 1280 -470 1280 -270 {}
N 920 -410 920 -470 {}
N 1120 -270 1120 -470 {}
T {LVT switch pair passes
VGD fully at ss_cold} 760 -160 0 0 0.2 0.2 {}
T {held off, loads G as the
TRIP pulldown does} 1240 -160 0 0 0.2 0.2 {}
T {Regulated VGD rail
----------------------------------------} -20 -20 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 100 0 0 {name=MP6 L=8 W=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 0 260 0 0 {name=MN8A L=14 W=4.4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 0 360 0 0 {name=MN8B L=14 W=4.4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N 20 130 20 230 {}
N -20 100 -20 160 {}
N -20 160 20 160 {}
N 140 100 100 100 {}
N 100 100 100 160 {}
N 100 160 20 160 {}
C {devices/lab_pin.sym} 140 100 0 0 {name=l201 lab=pb}
C {devices/lab_pin.sym} -20 260 0 0 {name=l202 lab=IBN}
C {devices/lab_pin.sym} -20 360 0 0 {name=l203 lab=IBN}
N 20 260 60 260 {}
C {devices/lab_pin.sym} 60 260 0 1 {name=l204 lab=VSS}
N 20 290 20 330 {}
N 20 360 20 390 {}
C {devices/lab_pin.sym} 20 390 0 1 {name=l205 lab=VSS}
N 20 100 20 70 {}
N 20 70 20 40 {}
C {devices/lab_pin.sym} 20 40 0 0 {name=l206 lab=VDD}
N 20 40 180 40 {}
N 180 40 340 40 {}
N 340 40 660 40 {}
T {two 4.4/14 in series, about 0.66 uA;
wide devices, so the copy of IBN
holds its ratio over corners} -160 420 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 160 100 0 0 {name=MP7 L=8 W=8 nf=1 mult=6 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
N 180 100 180 70 {}
N 180 70 180 40 {}
N 180 130 180 150 {}
N 180 150 500 150 {}
N 500 150 600 150 {}
C {devices/lab_pin.sym} 180 150 0 0 {name=l207 lab=rdr}
T {8/8 units, 1:6, 3.9 uA at tt;
0.2 V from VDD at ss_cold} 60 170 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 320 100 0 0 {name=MPB L=8 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 300 100 0 0 {name=l208 lab=pb}
N 340 100 340 70 {}
N 340 70 340 40 {}
N 340 130 340 200 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 320 260 0 0 {name=MB L=0.5 W=6 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
N 300 260 300 200 {}
N 300 200 340 200 {}
N 340 200 340 230 {}
N 340 260 380 260 {}
C {devices/lab_pin.sym} 380 260 0 1 {name=l209 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 480 200 0 0 {name=MRL L=1 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 460 200 0 0 {name=l210 lab=VSS}
N 500 170 500 150 {}
N 340 200 400 200 {}
N 400 200 400 250 {}
N 400 250 500 250 {}
C {devices/lab_pin.sym} 400 250 0 0 {name=l302 lab=br}
N 500 250 500 230 {}
N 500 200 500 230 {}
T {MB at MF's density sets B one
Vgs above VGD; MRL, 60 to 100 kOhm
in a well of its own, turns the
stack's error into MF's drive} 240 300 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 640 190 0 0 {name=MF L=0.5 W=18 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
N 600 150 600 190 {}
N 600 190 620 190 {}
N 660 160 660 40 {}
N 660 190 700 190 {}
C {devices/lab_pin.sym} 700 190 0 1 {name=l211 lab=VSS}
T {MF holds VGD where the stack
carries MP7's current, 0.5 uA
at rest} 720 140 0 0 0.2 0.2 {}
N 340 290 340 400 {}
N 340 400 660 400 {}
N 660 400 860 400 {}
N 660 220 660 400 {}
N 660 400 660 470 {}
C {sky130_fd_pr/nfet_01v8.sym} 640 500 0 0 {name=MKA L=14 W=4.4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 640 600 0 0 {name=MKB L=14 W=4.4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 620 500 0 0 {name=l212 lab=IBN}
C {devices/lab_pin.sym} 620 600 0 0 {name=l213 lab=IBN}
N 660 500 700 500 {}
C {devices/lab_pin.sym} 700 500 0 1 {name=l214 lab=VSS}
N 660 530 660 570 {}
N 660 600 660 630 {}
C {devices/lab_pin.sym} 660 630 0 1 {name=l215 lab=VSS}
T {sink for MF and MB,
about 0.66 uA} 700 560 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 860 430 0 0 {name=C1 model=cap_mim_m3_1 W=30 L=30 MF=10 spiceprefix=X}
C {devices/lab_pin.sym} 860 460 0 1 {name=l216 lab=VSS}
C {devices/lab_pin.sym} 860 400 0 1 {name=l217 lab=vgdr}
T {18 pF holds VGD while
G charges} 900 410 0 0 0.2 0.2 {}
T {Reference stack
----------------------------------------} 1140 -40 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 100 0 0 {name=MU1 L=0.35 W=0.42 nf=1 mult=16 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N 1180 100 1160 100 {}
C {devices/lab_pin.sym} 1220 100 0 1 {name=l20 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1200 180 0 0 {name=MU2 L=0.35 W=0.42 nf=1 mult=16 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N 1180 180 1160 180 {}
C {devices/lab_pin.sym} 1220 180 0 1 {name=l21 lab=VSS}
N 1220 130 1220 150 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 260 0 0 {name=MU3 L=0.35 W=0.42 nf=1 mult=16 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N 1180 260 1160 260 {}
C {devices/lab_pin.sym} 1220 260 0 1 {name=l22 lab=VSS}
N 1220 210 1220 230 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 340 0 0 {name=MU4 L=0.35 W=0.42 nf=1 mult=16 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N 1180 340 1160 340 {}
C {devices/lab_pin.sym} 1220 340 0 1 {name=l23 lab=VSS}
N 1220 290 1220 310 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 420 0 0 {name=MU5 L=0.35 W=0.42 nf=1 mult=16 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N 1180 420 1160 420 {}
C {devices/lab_pin.sym} 1220 420 0 1 {name=l24 lab=VSS}
N 1220 370 1220 390 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 500 0 0 {name=MU6 L=0.35 W=0.42 nf=1 mult=16 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N 1180 500 1160 500 {}
C {devices/lab_pin.sym} 1220 500 0 1 {name=l25 lab=VSS}
N 1220 450 1220 470 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 580 0 0 {name=MU7 L=0.35 W=0.42 nf=1 mult=16 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N 1180 580 1160 580 {}
C {devices/lab_pin.sym} 1220 580 0 1 {name=l26 lab=VSS}
N 1220 530 1220 550 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 660 0 0 {name=MU8 L=0.35 W=0.42 nf=1 mult=16 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N 1180 660 1160 660 {}
C {devices/lab_pin.sym} 1220 660 0 1 {name=l27 lab=VSS}
N 1220 610 1220 630 {}
C {sky130_fd_pr/nfet_01v8.sym} 1440 100 0 0 {name=MU9 L=0.35 W=0.42 nf=1 mult=16 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N 1420 100 1400 100 {}
C {devices/lab_pin.sym} 1460 100 0 1 {name=l28 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1440 180 0 0 {name=MU10 L=0.35 W=0.42 nf=1 mult=16 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N 1420 180 1400 180 {}
C {devices/lab_pin.sym} 1460 180 0 1 {name=l29 lab=VSS}
N 1460 130 1460 150 {}
C {sky130_fd_pr/nfet_01v8.sym} 1440 260 0 0 {name=MU11 L=0.35 W=0.42 nf=1 mult=16 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N 1420 260 1400 260 {}
C {devices/lab_pin.sym} 1460 260 0 1 {name=l30 lab=VSS}
N 1460 210 1460 230 {}
C {sky130_fd_pr/nfet_01v8.sym} 1440 340 0 0 {name=MU12 L=0.35 W=0.42 nf=1 mult=16 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N 1420 340 1400 340 {}
C {devices/lab_pin.sym} 1460 340 0 1 {name=l31 lab=VSS}
N 1460 290 1460 310 {}
C {sky130_fd_pr/nfet_01v8.sym} 1440 420 0 0 {name=MU13 L=0.35 W=0.42 nf=1 mult=16 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N 1420 420 1400 420 {}
C {devices/lab_pin.sym} 1460 420 0 1 {name=l32 lab=VSS}
N 1460 370 1460 390 {}
C {sky130_fd_pr/nfet_01v8.sym} 1440 500 0 0 {name=MU14 L=0.35 W=0.42 nf=1 mult=16 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N 1420 500 1400 500 {}
C {devices/lab_pin.sym} 1460 500 0 1 {name=l33 lab=VSS}
N 1460 450 1460 470 {}
C {sky130_fd_pr/nfet_01v8.sym} 1440 580 0 0 {name=MU15 L=0.35 W=0.42 nf=1 mult=16 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N 1420 580 1400 580 {}
C {devices/lab_pin.sym} 1460 580 0 1 {name=l34 lab=VSS}
N 1460 530 1460 550 {}
C {sky130_fd_pr/nfet_01v8.sym} 1440 660 0 0 {name=MU16 L=0.35 W=0.42 nf=1 mult=16 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N 1420 660 1400 660 {}
C {devices/lab_pin.sym} 1460 660 0 1 {name=l35 lab=VSS}
N 1460 610 1460 630 {}
N 1160 40 1160 660 {}
N 1400 40 1400 660 {}
N 1160 40 1400 40 {}
N 1220 690 1220 720 {}
N 1220 720 1500 720 {}
N 1500 720 1500 20 {}
N 1500 20 1460 20 {}
N 1460 20 1460 70 {}
C {devices/lab_pin.sym} 1460 690 0 1 {name=l36 lab=VSS}
T {16 in series of 16 in parallel, units of the
dropper finger, 3.9 uA at tt; gates on vgdr,
top drain on rdr, sigma(Vt) 1.4 mV} 1200 740 0 0 0.2 0.2 {}
N 1220 70 1220 55 {}
N 1220 55 1260 55 {}
C {devices/lab_pin.sym} 1260 55 0 1 {name=l290 lab=rdr}
C {devices/lab_pin.sym} 1160 40 0 0 {name=l291 lab=vgdr}
C {devices/lab_pin.sym} 1280 -470 0 1 {name=l48 lab=grep}
T {Dummy dropper and starved delay
----------------------------------------} 1500 -560 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 1500 -240 0 0 {name=MN9 L=0.35 W=0.42 nf=1 mult=256 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N 1480 -240 1440 -240 {}
N 1440 -240 1440 -470 {}
N 1440 -470 1280 -470 {}
N 1520 -240 1520 -210 {}
C {devices/lab_pin.sym} 1520 -210 0 1 {name=l50 lab=VSS}
C {devices/lab_pin.sym} 1520 -270 0 1 {name=l51 lab=VDD}
T {256 dropper units,
drain at VDD} 1540 -170 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1700 -380 0 0 {name=MP8 L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
N 1720 -380 1720 -410 {}
C {devices/lab_pin.sym} 1720 -410 0 1 {name=l52 lab=VDD}
C {devices/lab_pin.sym} 1680 -380 0 0 {name=l53 lab=FIRE}
C {sky130_fd_pr/nfet_01v8.sym} 1860 -240 0 0 {name=MX1 L=0.35 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N 1880 -270 1880 -310 {}
N 1880 -240 1880 -210 {}
C {devices/lab_pin.sym} 1880 -210 0 1 {name=l54 lab=VSS}
C {devices/lab_pin.sym} 1840 -240 0 0 {name=l55 lab=grep}
C {sky130_fd_pr/nfet_01v8.sym} 2000 -240 0 0 {name=MX2 L=0.35 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N 2020 -270 2020 -310 {}
N 2020 -240 2020 -210 {}
C {devices/lab_pin.sym} 2020 -210 0 1 {name=l56 lab=VSS}
C {devices/lab_pin.sym} 1980 -240 0 0 {name=l57 lab=grep}
C {sky130_fd_pr/nfet_01v8.sym} 2140 -240 0 0 {name=MX3 L=0.35 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N 2160 -270 2160 -310 {}
N 2160 -240 2160 -210 {}
C {devices/lab_pin.sym} 2160 -210 0 1 {name=l58 lab=VSS}
C {devices/lab_pin.sym} 2120 -240 0 0 {name=l59 lab=grep}
C {sky130_fd_pr/nfet_01v8.sym} 2280 -240 0 0 {name=MX4 L=0.35 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N 2300 -270 2300 -310 {}
N 2300 -240 2300 -210 {}
C {devices/lab_pin.sym} 2300 -210 0 1 {name=l60 lab=VSS}
C {devices/lab_pin.sym} 2260 -240 0 0 {name=l61 lab=grep}
C {sky130_fd_pr/nfet_01v8.sym} 2420 -240 0 0 {name=MX5 L=0.35 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N 2440 -270 2440 -310 {}
N 2440 -240 2440 -210 {}
C {devices/lab_pin.sym} 2440 -210 0 1 {name=l62 lab=VSS}
C {devices/lab_pin.sym} 2400 -240 0 0 {name=l63 lab=grep}
C {sky130_fd_pr/nfet_01v8.sym} 2560 -240 0 0 {name=MX6 L=0.35 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N 2580 -270 2580 -310 {}
N 2580 -240 2580 -210 {}
C {devices/lab_pin.sym} 2580 -210 0 1 {name=l64 lab=VSS}
C {devices/lab_pin.sym} 2540 -240 0 0 {name=l65 lab=grep}
C {sky130_fd_pr/nfet_01v8.sym} 2700 -240 0 0 {name=MX7 L=0.35 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N 2720 -270 2720 -310 {}
N 2720 -240 2720 -210 {}
C {devices/lab_pin.sym} 2720 -210 0 1 {name=l66 lab=VSS}
C {devices/lab_pin.sym} 2680 -240 0 0 {name=l67 lab=grep}
C {sky130_fd_pr/nfet_01v8.sym} 2840 -240 0 0 {name=MX8 L=0.35 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N 2860 -270 2860 -310 {}
N 2860 -240 2860 -210 {}
C {devices/lab_pin.sym} 2860 -210 0 1 {name=l68 lab=VSS}
C {devices/lab_pin.sym} 2820 -240 0 0 {name=l69 lab=grep}
N 1720 -350 1720 -310 {}
N 1720 -310 2860 -310 {}
T {8 dropper units discharge x
at the dropper's current density} 1840 -170 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 3040 -230 0 0 {name=C2 L=0.8 W=0.8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N 3020 -230 3020 -310 {}
N 3020 -310 2860 -310 {}
N 3060 -260 3060 -230 {}
N 3060 -230 3060 -200 {}
C {devices/lab_pin.sym} 3060 -200 0 1 {name=l70 lab=VSS}
T {gate 0.8/0.8 um and about
10 fF of wiring; MOS, not MIM,
so it follows the transistors} 3050 -160 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 3220 -380 0 0 {name=MP9 L=0.15 W=2.0 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 3220 -240 0 0 {name=MN10 L=0.15 W=1.0 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N 3240 -350 3240 -270 {}
N 3200 -380 3200 -240 {}
N 3200 -310 3020 -310 {}
N 3240 -380 3240 -410 {}
N 3240 -240 3240 -210 {}
C {devices/lab_pin.sym} 3240 -410 0 1 {name=l71 lab=VDD}
C {devices/lab_pin.sym} 3240 -210 0 1 {name=l72 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 3420 -380 0 0 {name=MP10 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 3420 -240 0 0 {name=MN11 L=1 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N 3440 -350 3440 -270 {}
N 3400 -380 3400 -240 {}
N 3400 -310 3240 -310 {}
C {sky130_fd_pr/nfet_01v8.sym} 3600 -230 0 0 {name=C3 L=2.15 W=2.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N 3580 -230 3580 -310 {}
N 3580 -310 3440 -310 {}
N 3620 -260 3620 -230 {}
N 3620 -230 3620 -200 {}
C {devices/lab_pin.sym} 3620 -200 0 1 {name=l73 lab=VSS}
T {trim: gate 2.15/2.15 um sets t_rep
with the drawn wiring and timer} 3650 -250 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 3780 -380 0 0 {name=MP11 L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 3780 -240 0 0 {name=MN12 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N 3800 -350 3800 -270 {}
N 3760 -380 3760 -240 {}
N 3760 -310 3580 -310 {}
N 3440 -380 3440 -410 {}
N 3440 -240 3440 -210 {}
N 3800 -380 3800 -410 {}
N 3800 -240 3800 -210 {}
C {devices/lab_pin.sym} 3440 -410 0 1 {name=l74 lab=VDD}
C {devices/lab_pin.sym} 3800 -410 0 1 {name=l75 lab=VDD}
C {devices/lab_pin.sym} 3440 -210 0 1 {name=l76 lab=VSS}
C {devices/lab_pin.sym} 3800 -210 0 1 {name=l77 lab=VSS}
N 3800 -310 3880 -310 {}
C {devices/lab_pin.sym} 3880 -310 0 1 {name=l78 lab=REP}
T {long NMOS into C3, a delay
that follows the logic corners} 3380 -170 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1720 -310 0 1 {name=l81 lab=x}

C {sky130_fd_pr/nfet_01v8.sym} 640 -140 0 0 {name=MNT L=0.15 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 620 -140 0 0 {name=l300 lab=VSS}
N 660 -140 660 -110 {}
C {devices/lab_pin.sym} 660 -110 0 1 {name=l301 lab=VSS}
T {held off, loads on as
the TRIP switch does} 560 -60 0 0 0.2 0.2 {}