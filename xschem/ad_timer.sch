v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {----------------------------------------------------------------------------
ad_timer.sch  Self-aligned mirror-delay timer
----------------------------------------------------------------------------} -200 -420 0 0 0.3 0.3 {}
T {Input buffers and steering} -40 -200 0 0 0.4 0.4 {}
T {K1 = REP and not MID, K2 = MID and FIRE} 1000 -200 0 0 0.15 0.15 {}
T {REPB 3/1.5, MIDB 2/1, FIREB 3/1.5, K gates 5/1.26
and J 2.5/1.26: each drives 10 to 50 fF of drawn
wiring, so C1 starts charging within 0.3 ns of REP
and a 0.5 ns window still leaves C1 above C2 at MID.
MIDD stays 0.84/0.42, so the set stack opens only
once the comparator has settled on that difference} 40 160 0 0 0.15 0.15 {}
T {Ramps C1 and C2} -40 300 0 0 0.4 0.4 {}
T {MW1 8/0.15 keeps the source
drop below 10 mV} 60 440 0 0 0.15 0.15 {}
T {MS1 22/1 from IBP, C1 ramps
at about 100 mV/ns} 60 520 0 0 0.15 0.15 {}
T {C1: four 50 fF units, drawn with C2 as one
common-centroid group with dummies} -40 830 0 0 0.15 0.15 {}
T {MR1B holds C1 at VSS
until REP} 460 830 0 0 0.15 0.15 {}
T {MS2 23.8/1 trims C2 against C1, so the trip
moves 40 ps against 2 t_mid - t_rep from 0.5
to 2 ns windows (drawn, tt) and the replica
takes the rest; the pair's gate load sets
the 1.3% over 23.5} 1060 520 0 0 0.15 0.15 {}
T {MR2B holds C2 at VSS until MID, so kicks
from the comparator tail cannot build a
false difference before MID} 1460 830 0 0 0.15 0.15 {}
T {MKD2 returns the charge that
MK1 leaves on C1 at MID} 2700 580 0 0 0.15 0.15 {}
T {CK cancels the charge the source
switches throw onto IBP at FIRE} 2840 400 0 0 0.15 0.15 {}
T {Comparator} -40 1000 0 0 0.4 0.4 {}
T {tail switch 4/0.15, FIRE high only} 60 1060 0 0 0.15 0.15 {}
T {pair 12/0.3 with body on the tail,
inputs work down to VSS; pair, loads 4/0.3,
mirrors 8/0.3 and MPX, MPD at twice the
first sizes, so the drawn 6 to 9 fF on DA,
DB, PD and X add about 0.1 ns} 60 1420 0 0 0.15 0.15 {}
T {MXR holds X high while idle} 440 1060 0 0 0.15 0.15 {}
T {MPCP 4/0.15 against 0.84 keeps CMP low
while X idles near 1 V at low input levels} 940 1380 0 0 0.15 0.15 {}
T {Set stack, latch and output} 1260 1000 0 0 0.4 0.4 {}
T {QB is set by CMP while MIDD or by MAX,
the keeper holds it and FIRE low clears it.
MNQF cuts every pull-down of QB while FIRE
is low, because MAX falls only ns after FIRE} 1260 1420 0 0 0.15 0.15 {}
T {drives 30 fF; stack 3/0.15, MNS3 1.5
and MNQF 4 pull QB through its wiring} 1820 1380 0 0 0.15 0.15 {}
T {Maximum on-time} 2260 1000 0 0 0.4 0.4 {}
T {MS3 5/1 into one 50 fF unit C3
sets the maximum on-time} 2260 1420 0 0 0.15 0.15 {}
T {MND L = 1 puts the threshold
near 0.6 V; MPU 2/1 against MND 0.84/1
keeps that threshold and moves MAXB
twice as fast through its drawn wiring} 2780 1380 0 0 0.15 0.15 {}
N 20 30 20 70 {}
N 260 30 260 70 {}
N 500 30 500 70 {}
N 740 30 740 70 {}
N 980 -70 980 -30 {}
N 980 30 980 70 {}
N 1364 -70 1364 -30 {}
N 1364 30 1364 70 {}
N 1748 30 1748 70 {}
N 1988 30 1988 70 {}
N 20 430 20 470 {}
N 20 530 20 570 {}
N 1020 430 1020 470 {}
N 1020 530 1020 570 {}
N 120 1230 120 1310 {}
N 320 1230 320 1310 {}
N 780 1230 780 1310 {}
N 580 1230 580 1310 {}
N 1020 1230 1020 1270 {}
N 1320 1130 1320 1210 {}
N 1480 1130 1480 1210 {}
N 1320 1270 1320 1310 {}
N 1640 1270 1640 1310 {}
N 1880 1230 1880 1270 {}
N 2320 1130 2320 1170 {}
N 2840 1230 2840 1270 {}
N 3080 1230 3080 1270 {}
N -20 0 -20 100 {}
N 220 0 220 100 {}
N 460 0 460 100 {}
N 700 0 700 100 {}
N 1708 0 1708 100 {}
N 1948 0 1948 100 {}
N 980 70 1100 70 {}
N 1364 70 1484 70 {}
N 20 570 180 570 {}
N 1020 570 1180 570 {}
N 980 1200 980 1300 {}
N 1840 1200 1840 1300 {}
N 3040 1200 3040 1300 {}
N 1020 1230 1020 1270 {}
N 1880 1230 1880 1270 {}
N 3080 1230 3080 1270 {}
N 2840 1230 2840 1270 {}
N 120 1170 320 1170 {}
N 220 1130 120 1130 {}
N 120 1130 120 1170 {}
N 80 1340 80 1290 {}
N 80 1290 120 1290 {}
N 120 1290 120 1310 {}
N 280 1340 280 1290 {}
N 280 1290 320 1290 {}
N 320 1290 320 1310 {}
N 740 1200 740 1250 {}
N 740 1250 780 1250 {}
N 780 1250 780 1230 {}
N 1320 1130 1480 1130 {}
N 1320 1130 1320 1210 {}
N 1320 1210 1480 1210 {}
N 1480 1210 1640 1210 {}
N 2320 1230 2480 1230 {}
N 2480 1230 2480 1310 {}
N 2480 1310 2620 1310 {}
N 2320 1230 2260 1230 {}
N 2260 1230 2260 1310 {}
N 2480 1310 2800 1310 {}
N 2800 1310 2800 1300 {}
N -40 730 -40 700 {}
N 80 730 80 700 {}
N 200 730 200 700 {}
N 320 730 320 700 {}
N 500 730 500 700 {}
N 620 730 620 700 {}
N -40 700 80 700 {}
N 80 700 200 700 {}
N 200 700 320 700 {}
N 320 700 500 700 {}
N 500 700 620 700 {}
N 20 630 20 700 {}
N 960 730 960 700 {}
N 1080 730 1080 700 {}
N 1200 730 1200 700 {}
N 1320 730 1320 700 {}
N 1500 730 1500 700 {}
N 1620 730 1620 700 {}
N 960 700 1080 700 {}
N 1080 700 1200 700 {}
N 1200 700 1320 700 {}
N 1320 700 1500 700 {}
N 1500 700 1620 700 {}
N 1020 630 1020 700 {}
C {devices/iopin.sym} -200 -300 0 0 {name=p1 lab=VDD sim_pinnumber=1}
C {devices/iopin.sym} -200 -270 0 0 {name=p2 lab=VSS sim_pinnumber=2}
C {devices/ipin.sym} -200 -240 0 0 {name=p3 lab=FIRE sim_pinnumber=3}
C {devices/ipin.sym} -200 -210 0 0 {name=p4 lab=REP sim_pinnumber=4}
C {devices/ipin.sym} -200 -180 0 0 {name=p5 lab=MID sim_pinnumber=5}
C {devices/opin.sym} -200 -150 0 0 {name=p6 lab=TRIP sim_pinnumber=6}
C {devices/ipin.sym} -200 -120 0 0 {name=p7 lab=IBN sim_pinnumber=7}
C {devices/ipin.sym} -200 -90 0 0 {name=p8 lab=IBP sim_pinnumber=8}
C {sky130_fd_pr/pfet_01v8.sym} 0 0 0 0 {name=MPFB L=0.15 W=3 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 0 100 0 0 {name=MNFB L=0.15 W=1.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 240 0 0 0 {name=MPRB L=0.15 W=3 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 240 100 0 0 {name=MNRB L=0.15 W=1.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 480 0 0 0 {name=MPMB L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 480 100 0 0 {name=MNMB L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 720 0 0 0 {name=MPMD L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 720 100 0 0 {name=MNMD L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 960 -100 0 0 {name=MPK11 L=0.15 W=5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 960 0 0 0 {name=MPK12 L=0.15 W=5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 960 100 0 0 {name=MNK11 L=0.15 W=1.26 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1080 100 0 0 {name=MNK12 L=0.15 W=1.26 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 1344 -100 0 0 {name=MPK21 L=0.15 W=5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 1344 0 0 0 {name=MPK22 L=0.15 W=5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1344 100 0 0 {name=MNK21 L=0.15 W=1.26 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1464 100 0 0 {name=MNK22 L=0.15 W=1.26 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 1728 0 0 0 {name=MPJ1 L=0.15 W=2.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1728 100 0 0 {name=MNJ1 L=0.15 W=1.26 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 1968 0 0 0 {name=MPJ2 L=0.15 W=2.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1968 100 0 0 {name=MNJ2 L=0.15 W=1.26 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 0 400 0 0 {name=MW1 L=0.15 W=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 0 500 0 0 {name=MS1 L=1 W=22 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 0 600 0 0 {name=MK1 L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 160 600 0 0 {name=MJ1 L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} -40 760 0 0 {name=C1A model=cap_mim_m3_1 W=4.8 L=4.8 MF=1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 80 760 0 0 {name=C1B model=cap_mim_m3_1 W=4.8 L=4.8 MF=1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 200 760 0 0 {name=C1C model=cap_mim_m3_1 W=4.8 L=4.8 MF=1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 320 760 0 0 {name=C1D model=cap_mim_m3_1 W=4.8 L=4.8 MF=1 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 480 760 0 0 {name=MR1 L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 600 760 0 0 {name=MR1B L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 1000 400 0 0 {name=MW2 L=0.15 W=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 1000 500 0 0 {name=MS2 L=1 W=23.8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1000 600 0 0 {name=MK2 L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1160 600 0 0 {name=MJ2 L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 960 760 0 0 {name=C2A model=cap_mim_m3_1 W=4.8 L=4.8 MF=1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1080 760 0 0 {name=C2B model=cap_mim_m3_1 W=4.8 L=4.8 MF=1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1200 760 0 0 {name=C2C model=cap_mim_m3_1 W=4.8 L=4.8 MF=1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1320 760 0 0 {name=C2D model=cap_mim_m3_1 W=4.8 L=4.8 MF=1 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1480 760 0 0 {name=MR2 L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1600 760 0 0 {name=MR2B L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 2760 600 0 0 {name=MKD2 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2880 500 0 0 {name=CK model=cap_mim_m3_1 W=4.8 L=4.8 MF=1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 3000 500 0 0 {name=CB model=cap_mim_m3_1 W=22 L=22 MF=1 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 200 1100 0 0 {name=MCT L=0.15 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 100 1200 0 0 {name=MA L=0.3 W=12 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 300 1200 0 0 {name=MB L=0.3 W=12 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 100 1340 0 0 {name=MLA L=0.3 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 300 1340 0 0 {name=MLB L=0.3 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 560 1340 0 0 {name=MOA L=0.3 W=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 760 1340 0 0 {name=MOB L=0.3 W=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 760 1200 0 0 {name=MPD L=0.15 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 560 1200 0 0 {name=MPX L=0.15 W=5.2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 400 1100 0 0 {name=MXR L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 1000 1200 0 0 {name=MPCP L=0.15 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1000 1300 0 0 {name=MNCP L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 1300 1100 0 0 {name=MPQR L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 1460 1100 0 0 {name=MPQK L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1300 1240 0 0 {name=MNS1 L=0.15 W=3 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1300 1340 0 0 {name=MNS2 L=0.15 W=3 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1460 1240 0 0 {name=MNS3 L=0.15 W=1.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1620 1240 0 0 {name=MNQK L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1620 1340 0 0 {name=MNQF L=0.15 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 1860 1200 0 0 {name=MPTR L=0.15 W=3 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1860 1300 0 0 {name=MNTR L=0.15 W=1.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 2300 1100 0 0 {name=MW3 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 2300 1200 0 0 {name=MS3 L=1 W=5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 2460 1340 0 0 {name=MR3 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 2600 1340 0 0 {name=MR4 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2260 1340 0 0 {name=C3 model=cap_mim_m3_1 W=4.8 L=4.8 MF=1 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 2820 1200 0 0 {name=MPU L=1 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 2820 1300 0 0 {name=MND L=1 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 3060 1200 0 0 {name=MPMX L=0.15 W=1.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 3060 1300 0 0 {name=MNMX L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -20 0 0 0 {name=l1 lab=FIRE}
C {devices/lab_pin.sym} 220 0 0 0 {name=l2 lab=REP}
C {devices/lab_pin.sym} 460 0 0 0 {name=l3 lab=MID}
C {devices/lab_pin.sym} 700 0 0 0 {name=l4 lab=MIDB}
C {devices/lab_pin.sym} 1708 0 0 0 {name=l5 lab=K1}
C {devices/lab_pin.sym} 1948 0 0 0 {name=l6 lab=K2}
C {devices/lab_pin.sym} 980 1200 0 0 {name=l7 lab=X}
C {devices/lab_pin.sym} 1840 1200 0 0 {name=l8 lab=QB}
C {devices/lab_pin.sym} 3040 1200 0 0 {name=l9 lab=MAXB}
C {devices/lab_pin.sym} -40 700 0 0 {name=l10 lab=C1}
C {devices/lab_pin.sym} 960 700 0 0 {name=l11 lab=C2}
C {devices/lab_pin.sym} 20 30 0 1 {name=l12 lab=FIREB}
C {devices/lab_pin.sym} 260 30 0 1 {name=l13 lab=REPB}
C {devices/lab_pin.sym} 500 30 0 1 {name=l14 lab=MIDB}
C {devices/lab_pin.sym} 740 30 0 1 {name=l15 lab=MIDD}
C {devices/lab_pin.sym} 980 -70 0 1 {name=l16 lab=k1_p}
C {devices/lab_pin.sym} 980 30 0 1 {name=l17 lab=K1}
C {devices/lab_pin.sym} 1364 -70 0 1 {name=l18 lab=k2_p}
C {devices/lab_pin.sym} 1364 30 0 1 {name=l19 lab=K2}
C {devices/lab_pin.sym} 1748 30 0 1 {name=l20 lab=J1}
C {devices/lab_pin.sym} 1748 70 0 1 {name=l21 lab=J1}
C {devices/lab_pin.sym} 1708 100 0 0 {name=l22 lab=K1}
C {devices/lab_pin.sym} 1988 30 0 1 {name=l23 lab=J2}
C {devices/lab_pin.sym} 1988 70 0 1 {name=l24 lab=J2}
C {devices/lab_pin.sym} 1948 100 0 0 {name=l25 lab=K2}
C {devices/lab_pin.sym} 20 430 0 1 {name=l26 lab=S1}
C {devices/lab_pin.sym} 20 530 0 1 {name=l27 lab=Y1}
C {devices/lab_pin.sym} 20 630 0 1 {name=l28 lab=C1}
C {devices/lab_pin.sym} 1020 430 0 1 {name=l29 lab=S2}
C {devices/lab_pin.sym} 1020 530 0 1 {name=l30 lab=Y2}
C {devices/lab_pin.sym} 1020 630 0 1 {name=l31 lab=C2}
C {devices/lab_pin.sym} 220 1130 0 1 {name=l32 lab=TAIL}
C {devices/lab_pin.sym} 120 1230 0 1 {name=l33 lab=DA}
C {devices/lab_pin.sym} 320 1230 0 1 {name=l34 lab=DB}
C {devices/lab_pin.sym} 580 1310 0 1 {name=l35 lab=X}
C {devices/lab_pin.sym} 780 1310 0 1 {name=l36 lab=PD}
C {devices/lab_pin.sym} 1020 1230 0 1 {name=l37 lab=CMP}
C {devices/lab_pin.sym} 1320 1130 0 1 {name=l38 lab=QB}
C {devices/lab_pin.sym} 1320 1270 0 1 {name=l39 lab=SN}
C {devices/lab_pin.sym} 1640 1270 0 1 {name=l40 lab=QN}
C {devices/lab_pin.sym} 1880 1230 0 1 {name=l41 lab=TRIP}
C {devices/lab_pin.sym} 2320 1130 0 1 {name=l42 lab=S3}
C {devices/lab_pin.sym} 2320 1230 0 1 {name=l43 lab=RAMP}
C {devices/lab_pin.sym} 2840 1230 0 1 {name=l44 lab=MAXB}
C {devices/lab_pin.sym} 3080 1230 0 1 {name=l45 lab=MAX}
C {devices/lab_pin.sym} 20 -30 0 1 {name=l46 lab=VDD}
C {devices/lab_pin.sym} 20 0 0 1 {name=l47 lab=VDD}
C {devices/lab_pin.sym} 20 130 0 1 {name=l48 lab=VSS}
C {devices/lab_pin.sym} 20 100 0 1 {name=l49 lab=VSS}
C {devices/lab_pin.sym} 260 -30 0 1 {name=l50 lab=VDD}
C {devices/lab_pin.sym} 260 0 0 1 {name=l51 lab=VDD}
C {devices/lab_pin.sym} 260 130 0 1 {name=l52 lab=VSS}
C {devices/lab_pin.sym} 260 100 0 1 {name=l53 lab=VSS}
C {devices/lab_pin.sym} 500 -30 0 1 {name=l54 lab=VDD}
C {devices/lab_pin.sym} 500 0 0 1 {name=l55 lab=VDD}
C {devices/lab_pin.sym} 500 130 0 1 {name=l56 lab=VSS}
C {devices/lab_pin.sym} 500 100 0 1 {name=l57 lab=VSS}
C {devices/lab_pin.sym} 740 -30 0 1 {name=l58 lab=VDD}
C {devices/lab_pin.sym} 740 0 0 1 {name=l59 lab=VDD}
C {devices/lab_pin.sym} 740 130 0 1 {name=l60 lab=VSS}
C {devices/lab_pin.sym} 740 100 0 1 {name=l61 lab=VSS}
C {devices/lab_pin.sym} 980 -130 0 1 {name=l62 lab=VDD}
C {devices/lab_pin.sym} 940 -100 0 0 {name=l63 lab=REPB}
C {devices/lab_pin.sym} 980 -100 0 1 {name=l64 lab=VDD}
C {devices/lab_pin.sym} 940 0 0 0 {name=l65 lab=MID}
C {devices/lab_pin.sym} 980 0 0 1 {name=l66 lab=VDD}
C {devices/lab_pin.sym} 980 130 0 1 {name=l67 lab=VSS}
C {devices/lab_pin.sym} 940 100 0 0 {name=l68 lab=REPB}
C {devices/lab_pin.sym} 980 100 0 1 {name=l69 lab=VSS}
C {devices/lab_pin.sym} 1100 130 0 1 {name=l70 lab=VSS}
C {devices/lab_pin.sym} 1060 100 0 0 {name=l71 lab=MID}
C {devices/lab_pin.sym} 1100 100 0 1 {name=l72 lab=VSS}
C {devices/lab_pin.sym} 1364 -130 0 1 {name=l73 lab=VDD}
C {devices/lab_pin.sym} 1324 -100 0 0 {name=l74 lab=MIDB}
C {devices/lab_pin.sym} 1364 -100 0 1 {name=l75 lab=VDD}
C {devices/lab_pin.sym} 1324 0 0 0 {name=l76 lab=FIREB}
C {devices/lab_pin.sym} 1364 0 0 1 {name=l77 lab=VDD}
C {devices/lab_pin.sym} 1364 130 0 1 {name=l78 lab=VSS}
C {devices/lab_pin.sym} 1324 100 0 0 {name=l79 lab=MIDB}
C {devices/lab_pin.sym} 1364 100 0 1 {name=l80 lab=VSS}
C {devices/lab_pin.sym} 1484 130 0 1 {name=l81 lab=VSS}
C {devices/lab_pin.sym} 1444 100 0 0 {name=l82 lab=FIREB}
C {devices/lab_pin.sym} 1484 100 0 1 {name=l83 lab=VSS}
C {devices/lab_pin.sym} 1748 -30 0 1 {name=l84 lab=VDD}
C {devices/lab_pin.sym} 1748 0 0 1 {name=l85 lab=VDD}
C {devices/lab_pin.sym} 1748 130 0 1 {name=l86 lab=VSS}
C {devices/lab_pin.sym} 1748 100 0 1 {name=l87 lab=VSS}
C {devices/lab_pin.sym} 1988 -30 0 1 {name=l88 lab=VDD}
C {devices/lab_pin.sym} 1988 0 0 1 {name=l89 lab=VDD}
C {devices/lab_pin.sym} 1988 130 0 1 {name=l90 lab=VSS}
C {devices/lab_pin.sym} 1988 100 0 1 {name=l91 lab=VSS}
C {devices/lab_pin.sym} 20 370 0 1 {name=l92 lab=VDD}
C {devices/lab_pin.sym} -20 400 0 0 {name=l93 lab=FIREB}
C {devices/lab_pin.sym} 20 400 0 1 {name=l94 lab=VDD}
C {devices/lab_pin.sym} -20 500 0 0 {name=l95 lab=IBP}
C {devices/lab_pin.sym} 20 500 0 1 {name=l96 lab=VDD}
C {devices/lab_pin.sym} -20 600 0 0 {name=l97 lab=K1}
C {devices/lab_pin.sym} 20 600 0 1 {name=l98 lab=VSS}
C {devices/lab_pin.sym} 180 630 0 1 {name=l99 lab=VSS}
C {devices/lab_pin.sym} 140 600 0 0 {name=l100 lab=J1}
C {devices/lab_pin.sym} 180 600 0 1 {name=l101 lab=VSS}
C {devices/lab_pin.sym} -40 790 0 1 {name=l102 lab=VSS}
C {devices/lab_pin.sym} 80 790 0 1 {name=l103 lab=VSS}
C {devices/lab_pin.sym} 200 790 0 1 {name=l104 lab=VSS}
C {devices/lab_pin.sym} 320 790 0 1 {name=l105 lab=VSS}
C {devices/lab_pin.sym} 500 790 0 1 {name=l106 lab=VSS}
C {devices/lab_pin.sym} 460 760 0 0 {name=l107 lab=FIREB}
C {devices/lab_pin.sym} 500 760 0 1 {name=l108 lab=VSS}
C {devices/lab_pin.sym} 620 790 0 1 {name=l109 lab=VSS}
C {devices/lab_pin.sym} 580 760 0 0 {name=l110 lab=REPB}
C {devices/lab_pin.sym} 620 760 0 1 {name=l111 lab=VSS}
C {devices/lab_pin.sym} 1020 370 0 1 {name=l113 lab=VDD}
C {devices/lab_pin.sym} 980 400 0 0 {name=l114 lab=FIREB}
C {devices/lab_pin.sym} 1020 400 0 1 {name=l115 lab=VDD}
C {devices/lab_pin.sym} 980 500 0 0 {name=l116 lab=IBP}
C {devices/lab_pin.sym} 1020 500 0 1 {name=l117 lab=VDD}
C {devices/lab_pin.sym} 980 600 0 0 {name=l118 lab=K2}
C {devices/lab_pin.sym} 1020 600 0 1 {name=l119 lab=VSS}
C {devices/lab_pin.sym} 1180 630 0 1 {name=l120 lab=VSS}
C {devices/lab_pin.sym} 1140 600 0 0 {name=l121 lab=J2}
C {devices/lab_pin.sym} 1180 600 0 1 {name=l122 lab=VSS}
C {devices/lab_pin.sym} 960 790 0 1 {name=l123 lab=VSS}
C {devices/lab_pin.sym} 1080 790 0 1 {name=l124 lab=VSS}
C {devices/lab_pin.sym} 1200 790 0 1 {name=l125 lab=VSS}
C {devices/lab_pin.sym} 1320 790 0 1 {name=l126 lab=VSS}
C {devices/lab_pin.sym} 1500 790 0 1 {name=l127 lab=VSS}
C {devices/lab_pin.sym} 1460 760 0 0 {name=l128 lab=FIREB}
C {devices/lab_pin.sym} 1500 760 0 1 {name=l129 lab=VSS}
C {devices/lab_pin.sym} 1620 790 0 1 {name=l130 lab=VSS}
C {devices/lab_pin.sym} 1580 760 0 0 {name=l131 lab=MIDB}
C {devices/lab_pin.sym} 1620 760 0 1 {name=l132 lab=VSS}
C {devices/lab_pin.sym} 2780 570 0 1 {name=l134 lab=C2}
C {devices/lab_pin.sym} 2780 630 0 1 {name=l135 lab=C2}
C {devices/lab_pin.sym} 2740 600 0 0 {name=l136 lab=K1}
C {devices/lab_pin.sym} 2780 600 0 1 {name=l137 lab=VSS}
C {devices/lab_pin.sym} 2880 470 0 1 {name=l138 lab=IBP}
C {devices/lab_pin.sym} 2880 530 0 1 {name=l139 lab=FIREB}
C {devices/lab_pin.sym} 3000 470 0 1 {name=l140 lab=IBP}
C {devices/lab_pin.sym} 3000 530 0 1 {name=l141 lab=VDD}
C {devices/lab_pin.sym} 220 1070 0 1 {name=l142 lab=VDD}
C {devices/lab_pin.sym} 180 1100 0 0 {name=l143 lab=FIREB}
C {devices/lab_pin.sym} 220 1100 0 1 {name=l144 lab=VDD}
C {devices/lab_pin.sym} 80 1200 0 0 {name=l145 lab=C1}
C {devices/lab_pin.sym} 120 1200 0 1 {name=l146 lab=TAIL}
C {devices/lab_pin.sym} 280 1200 0 0 {name=l147 lab=C2}
C {devices/lab_pin.sym} 320 1200 0 1 {name=l148 lab=TAIL}
C {devices/lab_pin.sym} 120 1370 0 1 {name=l149 lab=VSS}
C {devices/lab_pin.sym} 120 1340 0 1 {name=l150 lab=VSS}
C {devices/lab_pin.sym} 320 1370 0 1 {name=l151 lab=VSS}
C {devices/lab_pin.sym} 320 1340 0 1 {name=l152 lab=VSS}
C {devices/lab_pin.sym} 580 1370 0 1 {name=l153 lab=VSS}
C {devices/lab_pin.sym} 540 1340 0 0 {name=l154 lab=DA}
C {devices/lab_pin.sym} 580 1340 0 1 {name=l155 lab=VSS}
C {devices/lab_pin.sym} 780 1370 0 1 {name=l156 lab=VSS}
C {devices/lab_pin.sym} 740 1340 0 0 {name=l157 lab=DB}
C {devices/lab_pin.sym} 780 1340 0 1 {name=l158 lab=VSS}
C {devices/lab_pin.sym} 780 1170 0 1 {name=l159 lab=VDD}
C {devices/lab_pin.sym} 780 1200 0 1 {name=l160 lab=VDD}
C {devices/lab_pin.sym} 580 1170 0 1 {name=l161 lab=VDD}
C {devices/lab_pin.sym} 540 1200 0 0 {name=l162 lab=PD}
C {devices/lab_pin.sym} 580 1200 0 1 {name=l163 lab=VDD}
C {devices/lab_pin.sym} 420 1070 0 1 {name=l164 lab=VDD}
C {devices/lab_pin.sym} 420 1130 0 1 {name=l165 lab=X}
C {devices/lab_pin.sym} 380 1100 0 0 {name=l166 lab=FIRE}
C {devices/lab_pin.sym} 420 1100 0 1 {name=l167 lab=VDD}
C {devices/lab_pin.sym} 1020 1170 0 1 {name=l170 lab=VDD}
C {devices/lab_pin.sym} 1020 1200 0 1 {name=l171 lab=VDD}
C {devices/lab_pin.sym} 1020 1330 0 1 {name=l172 lab=VSS}
C {devices/lab_pin.sym} 1020 1300 0 1 {name=l173 lab=VSS}
C {devices/lab_pin.sym} 1320 1070 0 1 {name=l174 lab=VDD}
C {devices/lab_pin.sym} 1280 1100 0 0 {name=l175 lab=FIRE}
C {devices/lab_pin.sym} 1320 1100 0 1 {name=l176 lab=VDD}
C {devices/lab_pin.sym} 1480 1070 0 1 {name=l177 lab=VDD}
C {devices/lab_pin.sym} 1440 1100 0 0 {name=l178 lab=TRIP}
C {devices/lab_pin.sym} 1480 1100 0 1 {name=l179 lab=VDD}
C {devices/lab_pin.sym} 1280 1240 0 0 {name=l180 lab=CMP}
C {devices/lab_pin.sym} 1320 1240 0 1 {name=l181 lab=VSS}
C {devices/lab_pin.sym} 1320 1370 0 1 {name=l182 lab=QN}
C {devices/lab_pin.sym} 1280 1340 0 0 {name=l183 lab=MIDD}
C {devices/lab_pin.sym} 1320 1340 0 1 {name=l184 lab=VSS}
C {devices/lab_pin.sym} 1480 1270 0 1 {name=l185 lab=QN}
C {devices/lab_pin.sym} 1440 1240 0 0 {name=l186 lab=MAX}
C {devices/lab_pin.sym} 1480 1240 0 1 {name=l187 lab=VSS}
C {devices/lab_pin.sym} 1600 1240 0 0 {name=l188 lab=TRIP}
C {devices/lab_pin.sym} 1640 1240 0 1 {name=l189 lab=VSS}
C {devices/lab_pin.sym} 1640 1370 0 1 {name=l190 lab=VSS}
C {devices/lab_pin.sym} 1600 1340 0 0 {name=l191 lab=FIRE}
C {devices/lab_pin.sym} 1640 1340 0 1 {name=l192 lab=VSS}
C {devices/lab_pin.sym} 1880 1170 0 1 {name=l193 lab=VDD}
C {devices/lab_pin.sym} 1880 1200 0 1 {name=l194 lab=VDD}
C {devices/lab_pin.sym} 1880 1330 0 1 {name=l195 lab=VSS}
C {devices/lab_pin.sym} 1880 1300 0 1 {name=l196 lab=VSS}
C {devices/lab_pin.sym} 2320 1070 0 1 {name=l197 lab=VDD}
C {devices/lab_pin.sym} 2280 1100 0 0 {name=l198 lab=FIREB}
C {devices/lab_pin.sym} 2320 1100 0 1 {name=l199 lab=VDD}
C {devices/lab_pin.sym} 2280 1200 0 0 {name=l200 lab=IBP}
C {devices/lab_pin.sym} 2320 1200 0 1 {name=l201 lab=VDD}
C {devices/lab_pin.sym} 2480 1370 0 1 {name=l202 lab=VSS}
C {devices/lab_pin.sym} 2440 1340 0 0 {name=l203 lab=REPB}
C {devices/lab_pin.sym} 2480 1340 0 1 {name=l204 lab=VSS}
C {devices/lab_pin.sym} 2620 1370 0 1 {name=l205 lab=VSS}
C {devices/lab_pin.sym} 2580 1340 0 0 {name=l206 lab=FIREB}
C {devices/lab_pin.sym} 2620 1340 0 1 {name=l207 lab=VSS}
C {devices/lab_pin.sym} 2260 1370 0 1 {name=l208 lab=VSS}
C {devices/lab_pin.sym} 2840 1170 0 1 {name=l209 lab=VDD}
C {devices/lab_pin.sym} 2800 1200 0 0 {name=l210 lab=IBP}
C {devices/lab_pin.sym} 2840 1200 0 1 {name=l211 lab=VDD}
C {devices/lab_pin.sym} 2840 1330 0 1 {name=l212 lab=VSS}
C {devices/lab_pin.sym} 2840 1300 0 1 {name=l213 lab=VSS}
C {devices/lab_pin.sym} 3080 1170 0 1 {name=l214 lab=VDD}
C {devices/lab_pin.sym} 3080 1200 0 1 {name=l215 lab=VDD}
C {devices/lab_pin.sym} 3080 1330 0 1 {name=l216 lab=VSS}
C {devices/lab_pin.sym} 3080 1300 0 1 {name=l217 lab=VSS}
