v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {----------------------------------------------------------------------------
ad_driver.sch  Dropper gate driver with VGD rail
----------------------------------------------------------------------------} -420 -700 0 0 0.3 0.3 {}
C {devices/iopin.sym} -360 -600 0 0 {name=p1 lab=VDD sim_pinnumber=1}
C {devices/iopin.sym} -360 -570 0 0 {name=p2 lab=VSS sim_pinnumber=2}
C {devices/opin.sym} -360 -540 0 0 {name=p3 lab=VGD sim_pinnumber=3}
C {devices/ipin.sym} -360 -510 0 0 {name=p4 lab=FIRE sim_pinnumber=4}
C {devices/ipin.sym} -360 -480 0 0 {name=p5 lab=TRIP sim_pinnumber=5}
C {devices/opin.sym} -360 -450 0 0 {name=p6 lab=G sim_pinnumber=6}
C {devices/ipin.sym} -360 -420 0 0 {name=p7 lab=IBN sim_pinnumber=7}
C {devices/iopin.sym} -360 -390 0 0 {name=p8 lab=RD sim_pinnumber=8}
T {Gate logic
----------------------------------------} -20 -560 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 -380 0 0 {name=MP1 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 0 -240 0 0 {name=MN1 L=0.15 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N 20 -350 20 -270 {}
N -20 -380 -20 -240 {}
C {devices/lab_pin.sym} -20 -240 0 0 {name=l1 lab=TRIP}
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
C {devices/lab_pin.sym} 920 -180 0 1 {name=l10 lab=VGD}
C {devices/lab_pin.sym} 540 -380 0 0 {name=l11 lab=onb}
C {devices/lab_pin.sym} 740 -240 0 0 {name=l12 lab=on}
C {sky130_fd_pr/nfet_01v8.sym} 1100 -240 0 0 {name=MN6 L=0.15 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1260 -240 0 0 {name=MN7 L=0.15 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1080 -240 0 0 {name=l13 lab=onb}
C {devices/lab_pin.sym} 1240 -240 0 0 {name=l14 lab=TRIP}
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
VGD fully at ss_cold,
24 um NMOS for tau_ON
0.30 ns drawn} 760 -160 0 0 0.2 0.2 {}
T {TRIP pulls G down
without the logic delay} 1240 -160 0 0 0.2 0.2 {}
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
C {devices/lab_pin.sym} 140 100 0 0 {name=l50 lab=pb}
C {devices/lab_pin.sym} -20 260 0 0 {name=l51 lab=IBN}
C {devices/lab_pin.sym} -20 360 0 0 {name=l52 lab=IBN}
N 20 260 60 260 {}
C {devices/lab_pin.sym} 60 260 0 1 {name=l53 lab=VSS}
N 20 290 20 330 {}
N 20 360 20 390 {}
C {devices/lab_pin.sym} 20 390 0 1 {name=l54 lab=VSS}
N 20 100 20 70 {}
N 20 70 20 40 {}
C {devices/lab_pin.sym} 20 40 0 0 {name=l55 lab=VDD}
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
C {devices/lab_pin.sym} 180 150 0 0 {name=l56 lab=RD}
T {8/8 units, 1:6, 3.9 uA at tt;
0.2 V from VDD at ss_cold} 60 170 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 320 100 0 0 {name=MPB L=8 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 300 100 0 0 {name=l57 lab=pb}
N 340 100 340 70 {}
N 340 70 340 40 {}
N 340 130 340 200 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 320 260 0 0 {name=MB L=0.5 W=6 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
N 300 260 300 200 {}
N 300 200 340 200 {}
N 340 200 340 230 {}
N 340 260 380 260 {}
C {devices/lab_pin.sym} 380 260 0 1 {name=l58 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 480 200 0 0 {name=MRL L=1 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 460 200 0 0 {name=l59 lab=VSS}
N 500 170 500 150 {}
N 340 200 400 200 {}
N 400 200 400 250 {}
N 400 250 500 250 {}
C {devices/lab_pin.sym} 400 250 0 0 {name=l82 lab=B}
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
C {devices/lab_pin.sym} 700 190 0 1 {name=l60 lab=VSS}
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
C {devices/lab_pin.sym} 620 500 0 0 {name=l61 lab=IBN}
C {devices/lab_pin.sym} 620 600 0 0 {name=l62 lab=IBN}
N 660 500 700 500 {}
C {devices/lab_pin.sym} 700 500 0 1 {name=l63 lab=VSS}
N 660 530 660 570 {}
N 660 600 660 630 {}
C {devices/lab_pin.sym} 660 630 0 1 {name=l64 lab=VSS}
T {sink for MF and MB,
about 0.66 uA} 700 560 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 860 430 0 0 {name=C1 model=cap_mim_m3_1 W=30 L=30 MF=10 spiceprefix=X}
C {devices/lab_pin.sym} 860 460 0 1 {name=l65 lab=VSS}
C {devices/lab_pin.sym} 860 400 0 1 {name=l66 lab=VGD}
T {18 pF holds VGD while
G charges} 900 410 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1280 -470 0 1 {name=l48 lab=G}

C {sky130_fd_pr/nfet_01v8.sym} 640 -140 0 0 {name=MNT L=0.15 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 620 -140 0 0 {name=l80 lab=TRIP}
N 660 -140 660 -110 {}
C {devices/lab_pin.sym} 660 -110 0 1 {name=l81 lab=VSS}
T {TRIP opens the nfet
switch at once, so MN7
draws little charge from VGD} 560 -60 0 0 0.2 0.2 {}