v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {----------------------------------------------------------------------------
ad_timer.sch  Self-aligned mirror-delay timer
----------------------------------------------------------------------------} -260 -320 0 0 0.3 0.3 {}
C {devices/iopin.sym} -200 -200 0 0 {name=p1 lab=VDD sim_pinnumber=1}
C {devices/iopin.sym} -200 -170 0 0 {name=p2 lab=VSS sim_pinnumber=2}
C {devices/ipin.sym} -200 -140 0 0 {name=p3 lab=FIRE sim_pinnumber=3}
C {devices/ipin.sym} -200 -110 0 0 {name=p4 lab=REP sim_pinnumber=4}
C {devices/ipin.sym} -200 -80 0 0 {name=p5 lab=MID sim_pinnumber=5}
C {devices/opin.sym} -200 -50 0 0 {name=p6 lab=TRIP sim_pinnumber=6}
C {devices/ipin.sym} -200 -20 0 0 {name=p7 lab=IBN sim_pinnumber=7}
C {devices/ipin.sym} -200 10 0 0 {name=p8 lab=IBP sim_pinnumber=8}
C {sky130_fd_pr/pfet_01v8.sym} 200 0 0 0 {name=MPFB L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 220 30 0 1 {name=l1 lab=FIREB}
C {devices/lab_pin.sym} 180 0 0 0 {name=l2 lab=FIRE}
C {devices/lab_pin.sym} 220 -30 0 1 {name=l3 lab=VDD}
C {devices/lab_pin.sym} 220 0 0 1 {name=l4 lab=VDD}
T {FIRE complement} 260 -60 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 520 0 0 0 {name=MNFB L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 540 -30 0 1 {name=l5 lab=FIREB}
C {devices/lab_pin.sym} 500 0 0 0 {name=l6 lab=FIRE}
C {devices/lab_pin.sym} 540 30 0 1 {name=l7 lab=VSS}
C {devices/lab_pin.sym} 540 0 0 1 {name=l8 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 840 0 0 0 {name=MPRB L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 860 30 0 1 {name=l9 lab=REPB}
C {devices/lab_pin.sym} 820 0 0 0 {name=l10 lab=REP}
C {devices/lab_pin.sym} 860 -30 0 1 {name=l11 lab=VDD}
C {devices/lab_pin.sym} 860 0 0 1 {name=l12 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1160 0 0 0 {name=MNRB L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1180 -30 0 1 {name=l13 lab=REPB}
C {devices/lab_pin.sym} 1140 0 0 0 {name=l14 lab=REP}
C {devices/lab_pin.sym} 1180 30 0 1 {name=l15 lab=VSS}
C {devices/lab_pin.sym} 1180 0 0 1 {name=l16 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1480 0 0 0 {name=MPMB L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1500 30 0 1 {name=l17 lab=MIDB}
C {devices/lab_pin.sym} 1460 0 0 0 {name=l18 lab=MID}
C {devices/lab_pin.sym} 1500 -30 0 1 {name=l19 lab=VDD}
C {devices/lab_pin.sym} 1500 0 0 1 {name=l20 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1800 0 0 0 {name=MNMB L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1820 -30 0 1 {name=l21 lab=MIDB}
C {devices/lab_pin.sym} 1780 0 0 0 {name=l22 lab=MID}
C {devices/lab_pin.sym} 1820 30 0 1 {name=l23 lab=VSS}
C {devices/lab_pin.sym} 1820 0 0 1 {name=l24 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 2120 0 0 0 {name=MPMD L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2140 30 0 1 {name=l25 lab=MIDD}
C {devices/lab_pin.sym} 2100 0 0 0 {name=l26 lab=MIDB}
C {devices/lab_pin.sym} 2140 -30 0 1 {name=l27 lab=VDD}
C {devices/lab_pin.sym} 2140 0 0 1 {name=l28 lab=VDD}
T {MID buffer for the set gate} 2180 -60 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 2440 0 0 0 {name=MNMD L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2460 -30 0 1 {name=l29 lab=MIDD}
C {devices/lab_pin.sym} 2420 0 0 0 {name=l30 lab=MIDB}
C {devices/lab_pin.sym} 2460 30 0 1 {name=l31 lab=VSS}
C {devices/lab_pin.sym} 2460 0 0 1 {name=l32 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 200 260 0 0 {name=MPK11 L=0.15 W=1.68 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 220 290 0 1 {name=l33 lab=k1_p}
C {devices/lab_pin.sym} 180 260 0 0 {name=l34 lab=REPB}
C {devices/lab_pin.sym} 220 230 0 1 {name=l35 lab=VDD}
C {devices/lab_pin.sym} 220 260 0 1 {name=l36 lab=VDD}
T {C1 takes its source from\nREP until MID} 260 200 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 520 260 0 0 {name=MPK12 L=0.15 W=1.68 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 540 290 0 1 {name=l37 lab=K1}
C {devices/lab_pin.sym} 500 260 0 0 {name=l38 lab=MID}
C {devices/lab_pin.sym} 540 230 0 1 {name=l39 lab=k1_p}
C {devices/lab_pin.sym} 540 260 0 1 {name=l40 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 840 260 0 0 {name=MNK11 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 860 230 0 1 {name=l41 lab=K1}
C {devices/lab_pin.sym} 820 260 0 0 {name=l42 lab=REPB}
C {devices/lab_pin.sym} 860 290 0 1 {name=l43 lab=VSS}
C {devices/lab_pin.sym} 860 260 0 1 {name=l44 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1160 260 0 0 {name=MNK12 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1180 230 0 1 {name=l45 lab=K1}
C {devices/lab_pin.sym} 1140 260 0 0 {name=l46 lab=MID}
C {devices/lab_pin.sym} 1180 290 0 1 {name=l47 lab=VSS}
C {devices/lab_pin.sym} 1180 260 0 1 {name=l48 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1480 260 0 0 {name=MPK21 L=0.15 W=1.68 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1500 290 0 1 {name=l49 lab=k2_p}
C {devices/lab_pin.sym} 1460 260 0 0 {name=l50 lab=MIDB}
C {devices/lab_pin.sym} 1500 230 0 1 {name=l51 lab=VDD}
C {devices/lab_pin.sym} 1500 260 0 1 {name=l52 lab=VDD}
T {C2 takes its source from MID,\nsame gate as the C1 side} 1540 200 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 1800 260 0 0 {name=MPK22 L=0.15 W=1.68 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1820 290 0 1 {name=l53 lab=K2}
C {devices/lab_pin.sym} 1780 260 0 0 {name=l54 lab=FIREB}
C {devices/lab_pin.sym} 1820 230 0 1 {name=l55 lab=k2_p}
C {devices/lab_pin.sym} 1820 260 0 1 {name=l56 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 2120 260 0 0 {name=MNK21 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2140 230 0 1 {name=l57 lab=K2}
C {devices/lab_pin.sym} 2100 260 0 0 {name=l58 lab=MIDB}
C {devices/lab_pin.sym} 2140 290 0 1 {name=l59 lab=VSS}
C {devices/lab_pin.sym} 2140 260 0 1 {name=l60 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 2440 260 0 0 {name=MNK22 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2460 230 0 1 {name=l61 lab=K2}
C {devices/lab_pin.sym} 2420 260 0 0 {name=l62 lab=FIREB}
C {devices/lab_pin.sym} 2460 290 0 1 {name=l63 lab=VSS}
C {devices/lab_pin.sym} 2460 260 0 1 {name=l64 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 200 520 0 0 {name=MPJ1 L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 220 550 0 1 {name=l65 lab=J1}
C {devices/lab_pin.sym} 180 520 0 0 {name=l66 lab=K1}
C {devices/lab_pin.sym} 220 490 0 1 {name=l67 lab=VDD}
C {devices/lab_pin.sym} 220 520 0 1 {name=l68 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 520 520 0 0 {name=MNJ1 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 540 490 0 1 {name=l69 lab=J1}
C {devices/lab_pin.sym} 500 520 0 0 {name=l70 lab=K1}
C {devices/lab_pin.sym} 540 550 0 1 {name=l71 lab=VSS}
C {devices/lab_pin.sym} 540 520 0 1 {name=l72 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 840 520 0 0 {name=MPJ2 L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 860 550 0 1 {name=l73 lab=J2}
C {devices/lab_pin.sym} 820 520 0 0 {name=l74 lab=K2}
C {devices/lab_pin.sym} 860 490 0 1 {name=l75 lab=VDD}
C {devices/lab_pin.sym} 860 520 0 1 {name=l76 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1160 520 0 0 {name=MNJ2 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1180 490 0 1 {name=l77 lab=J2}
C {devices/lab_pin.sym} 1140 520 0 0 {name=l78 lab=K2}
C {devices/lab_pin.sym} 1180 550 0 1 {name=l79 lab=VSS}
C {devices/lab_pin.sym} 1180 520 0 1 {name=l80 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1480 520 0 0 {name=MW1 L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1500 550 0 1 {name=l81 lab=S1}
C {devices/lab_pin.sym} 1460 520 0 0 {name=l82 lab=FIREB}
C {devices/lab_pin.sym} 1500 490 0 1 {name=l83 lab=VDD}
C {devices/lab_pin.sym} 1500 520 0 1 {name=l84 lab=VDD}
T {source switch; both sources\nstart at FIRE, so REP and MID\nnever kick the IBP line} 1540 460 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 1800 520 0 0 {name=MS1 L=1 W=18 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1820 550 0 1 {name=l85 lab=Y1}
C {devices/lab_pin.sym} 1780 520 0 0 {name=l86 lab=IBP}
C {devices/lab_pin.sym} 1820 490 0 1 {name=l87 lab=S1}
C {devices/lab_pin.sym} 1820 520 0 1 {name=l88 lab=VDD}
T {22 uA from IBP, about 90 mV/ns\nwith the switch parasitics, so C1 is\n0.45 V at a 5 ns window; the width\nof MS2 trims C2/C1} 1860 460 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 2120 520 0 0 {name=MK1 L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2140 490 0 1 {name=l89 lab=C1}
C {devices/lab_pin.sym} 2100 520 0 0 {name=l90 lab=K1}
C {devices/lab_pin.sym} 2140 550 0 1 {name=l91 lab=Y1}
C {devices/lab_pin.sym} 2140 520 0 1 {name=l92 lab=VSS}
T {steering to the capacitor} 2180 460 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 2440 520 0 0 {name=MJ1 L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2460 490 0 1 {name=l93 lab=VSS}
C {devices/lab_pin.sym} 2420 520 0 0 {name=l94 lab=J1}
C {devices/lab_pin.sym} 2460 550 0 1 {name=l95 lab=Y1}
C {devices/lab_pin.sym} 2460 520 0 1 {name=l96 lab=VSS}
T {steering to VSS} 2500 460 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 780 0 0 {name=MR1 L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 220 750 0 1 {name=l97 lab=C1}
C {devices/lab_pin.sym} 180 780 0 0 {name=l98 lab=FIREB}
C {devices/lab_pin.sym} 220 810 0 1 {name=l99 lab=VSS}
C {devices/lab_pin.sym} 220 780 0 1 {name=l100 lab=VSS}
T {reset while FIRE is low} 260 720 0 0 0.15 0.15 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 520 780 0 0 {name=C1A model=cap_mim_m3_1 W=4.8 L=4.8 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 520 750 0 1 {name=l101 lab=C1}
C {devices/lab_pin.sym} 520 810 0 1 {name=l102 lab=VSS}
T {50 fF unit} 580 720 0 0 0.15 0.15 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 840 780 0 0 {name=C1B model=cap_mim_m3_1 W=4.8 L=4.8 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 840 750 0 1 {name=l103 lab=C1}
C {devices/lab_pin.sym} 840 810 0 1 {name=l104 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1160 780 0 0 {name=MW2 L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1180 810 0 1 {name=l105 lab=S2}
C {devices/lab_pin.sym} 1140 780 0 0 {name=l106 lab=FIREB}
C {devices/lab_pin.sym} 1180 750 0 1 {name=l107 lab=VDD}
C {devices/lab_pin.sym} 1180 780 0 1 {name=l108 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 1480 780 0 0 {name=MS2 L=1 W=18.8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1500 810 0 1 {name=l109 lab=Y2}
C {devices/lab_pin.sym} 1460 780 0 0 {name=l110 lab=IBP}
C {devices/lab_pin.sym} 1500 750 0 1 {name=l111 lab=S2}
C {devices/lab_pin.sym} 1500 780 0 1 {name=l112 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1800 780 0 0 {name=MK2 L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1820 750 0 1 {name=l113 lab=C2}
C {devices/lab_pin.sym} 1780 780 0 0 {name=l114 lab=K2}
C {devices/lab_pin.sym} 1820 810 0 1 {name=l115 lab=Y2}
C {devices/lab_pin.sym} 1820 780 0 1 {name=l116 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 2120 780 0 0 {name=MJ2 L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2140 750 0 1 {name=l117 lab=VSS}
C {devices/lab_pin.sym} 2100 780 0 0 {name=l118 lab=J2}
C {devices/lab_pin.sym} 2140 810 0 1 {name=l119 lab=Y2}
C {devices/lab_pin.sym} 2140 780 0 1 {name=l120 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 2440 780 0 0 {name=MR2 L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2460 750 0 1 {name=l121 lab=C2}
C {devices/lab_pin.sym} 2420 780 0 0 {name=l122 lab=FIREB}
C {devices/lab_pin.sym} 2460 810 0 1 {name=l123 lab=VSS}
C {devices/lab_pin.sym} 2460 780 0 1 {name=l124 lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 200 1040 0 0 {name=C2A model=cap_mim_m3_1 W=4.8 L=4.8 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 200 1010 0 1 {name=l125 lab=C2}
C {devices/lab_pin.sym} 200 1070 0 1 {name=l126 lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 520 1040 0 0 {name=C2B model=cap_mim_m3_1 W=4.8 L=4.8 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 520 1010 0 1 {name=l127 lab=C2}
C {devices/lab_pin.sym} 520 1070 0 1 {name=l128 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 840 1040 0 0 {name=MKD2 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 860 1010 0 1 {name=l129 lab=C2}
C {devices/lab_pin.sym} 820 1040 0 0 {name=l130 lab=K1}
C {devices/lab_pin.sym} 860 1070 0 1 {name=l131 lab=C2}
C {devices/lab_pin.sym} 860 1040 0 1 {name=l132 lab=VSS}
T {dummy: C2 gets the charge\nthat MK1 leaves on C1 at MID} 900 980 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 520 1300 0 0 {name=MPMX L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 540 1330 0 1 {name=l157 lab=MAX}
C {devices/lab_pin.sym} 500 1300 0 0 {name=l158 lab=MAXB}
C {devices/lab_pin.sym} 540 1270 0 1 {name=l159 lab=VDD}
C {devices/lab_pin.sym} 540 1300 0 1 {name=l160 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 840 1300 0 0 {name=MNMX L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 860 1270 0 1 {name=l161 lab=MAX}
C {devices/lab_pin.sym} 820 1300 0 0 {name=l162 lab=MAXB}
C {devices/lab_pin.sym} 860 1330 0 1 {name=l163 lab=VSS}
C {devices/lab_pin.sym} 860 1300 0 1 {name=l164 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1160 1300 0 0 {name=MCT L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1180 1330 0 1 {name=l165 lab=TAIL}
C {devices/lab_pin.sym} 1140 1300 0 0 {name=l166 lab=FIREB}
C {devices/lab_pin.sym} 1180 1270 0 1 {name=l167 lab=VDD}
C {devices/lab_pin.sym} 1180 1300 0 1 {name=l168 lab=VDD}
T {tail driven from FIREB, about\n20 uA during the hop only;\nkeeps switching kicks off IBP} 1220 1240 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 1480 1300 0 0 {name=MA L=0.3 W=3 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1500 1330 0 1 {name=l169 lab=DA}
C {devices/lab_pin.sym} 1460 1300 0 0 {name=l170 lab=C1}
C {devices/lab_pin.sym} 1500 1270 0 1 {name=l171 lab=TAIL}
C {devices/lab_pin.sym} 1500 1300 0 1 {name=l172 lab=TAIL}
T {PMOS pair for 0 to 0.8 V} 1540 1240 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 1800 1300 0 0 {name=MB L=0.3 W=3 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1820 1330 0 1 {name=l173 lab=DB}
C {devices/lab_pin.sym} 1780 1300 0 0 {name=l174 lab=C2}
C {devices/lab_pin.sym} 1820 1270 0 1 {name=l175 lab=TAIL}
C {devices/lab_pin.sym} 1820 1300 0 1 {name=l176 lab=TAIL}
C {sky130_fd_pr/nfet_01v8.sym} 2120 1300 0 0 {name=MLA L=0.3 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2140 1270 0 1 {name=l177 lab=DA}
C {devices/lab_pin.sym} 2100 1300 0 0 {name=l178 lab=DA}
C {devices/lab_pin.sym} 2140 1330 0 1 {name=l179 lab=VSS}
C {devices/lab_pin.sym} 2140 1300 0 1 {name=l180 lab=VSS}
T {diode loads} 2180 1240 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 2440 1300 0 0 {name=MLB L=0.3 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2460 1270 0 1 {name=l181 lab=DB}
C {devices/lab_pin.sym} 2420 1300 0 0 {name=l182 lab=DB}
C {devices/lab_pin.sym} 2460 1330 0 1 {name=l183 lab=VSS}
C {devices/lab_pin.sym} 2460 1300 0 1 {name=l184 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 200 1560 0 0 {name=MOA L=0.3 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 220 1530 0 1 {name=l185 lab=X}
C {devices/lab_pin.sym} 180 1560 0 0 {name=l186 lab=DA}
C {devices/lab_pin.sym} 220 1590 0 1 {name=l187 lab=VSS}
C {devices/lab_pin.sym} 220 1560 0 1 {name=l188 lab=VSS}
T {direct path pulls X low\nwhen C2 passes C1} 260 1500 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 520 1560 0 0 {name=MOB L=0.3 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 540 1530 0 1 {name=l189 lab=PD}
C {devices/lab_pin.sym} 500 1560 0 0 {name=l190 lab=DB}
C {devices/lab_pin.sym} 540 1590 0 1 {name=l191 lab=VSS}
C {devices/lab_pin.sym} 540 1560 0 1 {name=l192 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 840 1560 0 0 {name=MPD L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 860 1590 0 1 {name=l193 lab=PD}
C {devices/lab_pin.sym} 820 1560 0 0 {name=l194 lab=PD}
C {devices/lab_pin.sym} 860 1530 0 1 {name=l195 lab=VDD}
C {devices/lab_pin.sym} 860 1560 0 1 {name=l196 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 1160 1560 0 0 {name=MPX L=0.15 W=2.6 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1180 1590 0 1 {name=l197 lab=X}
C {devices/lab_pin.sym} 1140 1560 0 0 {name=l198 lab=PD}
C {devices/lab_pin.sym} 1180 1530 0 1 {name=l199 lab=VDD}
C {devices/lab_pin.sym} 1180 1560 0 1 {name=l200 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 1480 1560 0 0 {name=MXR L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1500 1590 0 1 {name=l201 lab=X}
C {devices/lab_pin.sym} 1460 1560 0 0 {name=l202 lab=FIRE}
C {devices/lab_pin.sym} 1500 1530 0 1 {name=l203 lab=VDD}
C {devices/lab_pin.sym} 1500 1560 0 1 {name=l204 lab=VDD}
T {holds X high while idle} 1540 1500 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 1800 1560 0 0 {name=MPCP L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1820 1590 0 1 {name=l205 lab=CMP}
C {devices/lab_pin.sym} 1780 1560 0 0 {name=l206 lab=X}
C {devices/lab_pin.sym} 1820 1530 0 1 {name=l207 lab=VDD}
C {devices/lab_pin.sym} 1820 1560 0 1 {name=l208 lab=VDD}
T {threshold high, X falls\nfrom VDD} 1860 1500 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 2120 1560 0 0 {name=MNCP L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2140 1530 0 1 {name=l209 lab=CMP}
C {devices/lab_pin.sym} 2100 1560 0 0 {name=l210 lab=X}
C {devices/lab_pin.sym} 2140 1590 0 1 {name=l211 lab=VSS}
C {devices/lab_pin.sym} 2140 1560 0 1 {name=l212 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 2440 1560 0 0 {name=MPS1 L=0.15 W=1.68 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2460 1590 0 1 {name=l213 lab=SP}
C {devices/lab_pin.sym} 2420 1560 0 0 {name=l214 lab=CMP}
C {devices/lab_pin.sym} 2460 1530 0 1 {name=l215 lab=VDD}
C {devices/lab_pin.sym} 2460 1560 0 1 {name=l216 lab=VDD}
T {SB = not(CMP and MID or MAX)} 2500 1500 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 200 1820 0 0 {name=MPS2 L=0.15 W=1.68 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 220 1850 0 1 {name=l217 lab=SP}
C {devices/lab_pin.sym} 180 1820 0 0 {name=l218 lab=MIDD}
C {devices/lab_pin.sym} 220 1790 0 1 {name=l219 lab=VDD}
C {devices/lab_pin.sym} 220 1820 0 1 {name=l220 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 520 1820 0 0 {name=MPS3 L=0.15 W=1.68 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 540 1850 0 1 {name=l221 lab=SB}
C {devices/lab_pin.sym} 500 1820 0 0 {name=l222 lab=MAX}
C {devices/lab_pin.sym} 540 1790 0 1 {name=l223 lab=SP}
C {devices/lab_pin.sym} 540 1820 0 1 {name=l224 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 840 1820 0 0 {name=MNS1 L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 860 1790 0 1 {name=l225 lab=SB}
C {devices/lab_pin.sym} 820 1820 0 0 {name=l226 lab=CMP}
C {devices/lab_pin.sym} 860 1850 0 1 {name=l227 lab=SN}
C {devices/lab_pin.sym} 860 1820 0 1 {name=l228 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1160 1820 0 0 {name=MNS2 L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1180 1790 0 1 {name=l229 lab=SN}
C {devices/lab_pin.sym} 1140 1820 0 0 {name=l230 lab=MIDD}
C {devices/lab_pin.sym} 1180 1850 0 1 {name=l231 lab=VSS}
C {devices/lab_pin.sym} 1180 1820 0 1 {name=l232 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1480 1820 0 0 {name=MNS3 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1500 1790 0 1 {name=l233 lab=SB}
C {devices/lab_pin.sym} 1460 1820 0 0 {name=l234 lab=MAX}
C {devices/lab_pin.sym} 1500 1850 0 1 {name=l235 lab=VSS}
C {devices/lab_pin.sym} 1500 1820 0 1 {name=l236 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1800 1820 0 0 {name=MPQ1 L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1820 1850 0 1 {name=l237 lab=Q}
C {devices/lab_pin.sym} 1780 1820 0 0 {name=l238 lab=SB}
C {devices/lab_pin.sym} 1820 1790 0 1 {name=l239 lab=VDD}
C {devices/lab_pin.sym} 1820 1820 0 1 {name=l240 lab=VDD}
T {latch, set by SB} 1860 1760 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 2120 1820 0 0 {name=MPQ2 L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2140 1850 0 1 {name=l241 lab=Q}
C {devices/lab_pin.sym} 2100 1820 0 0 {name=l242 lab=QB}
C {devices/lab_pin.sym} 2140 1790 0 1 {name=l243 lab=VDD}
C {devices/lab_pin.sym} 2140 1820 0 1 {name=l244 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 2440 1820 0 0 {name=MNQ1 L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2460 1790 0 1 {name=l245 lab=Q}
C {devices/lab_pin.sym} 2420 1820 0 0 {name=l246 lab=SB}
C {devices/lab_pin.sym} 2460 1850 0 1 {name=l247 lab=q_n1}
C {devices/lab_pin.sym} 2460 1820 0 1 {name=l248 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 200 2080 0 0 {name=MNQ2 L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 220 2050 0 1 {name=l249 lab=q_n1}
C {devices/lab_pin.sym} 180 2080 0 0 {name=l250 lab=QB}
C {devices/lab_pin.sym} 220 2110 0 1 {name=l251 lab=VSS}
C {devices/lab_pin.sym} 220 2080 0 1 {name=l252 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 520 2080 0 0 {name=MPR1 L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 540 2110 0 1 {name=l253 lab=QB}
C {devices/lab_pin.sym} 500 2080 0 0 {name=l254 lab=FIRE}
C {devices/lab_pin.sym} 540 2050 0 1 {name=l255 lab=VDD}
C {devices/lab_pin.sym} 540 2080 0 1 {name=l256 lab=VDD}
T {cleared while FIRE is low} 580 2020 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 840 2080 0 0 {name=MPR2 L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 860 2110 0 1 {name=l257 lab=QB}
C {devices/lab_pin.sym} 820 2080 0 0 {name=l258 lab=Q}
C {devices/lab_pin.sym} 860 2050 0 1 {name=l259 lab=VDD}
C {devices/lab_pin.sym} 860 2080 0 1 {name=l260 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1160 2080 0 0 {name=MNR1 L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1180 2050 0 1 {name=l261 lab=QB}
C {devices/lab_pin.sym} 1140 2080 0 0 {name=l262 lab=FIRE}
C {devices/lab_pin.sym} 1180 2110 0 1 {name=l263 lab=r_n1}
C {devices/lab_pin.sym} 1180 2080 0 1 {name=l264 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1480 2080 0 0 {name=MNR2 L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1500 2050 0 1 {name=l265 lab=r_n1}
C {devices/lab_pin.sym} 1460 2080 0 0 {name=l266 lab=Q}
C {devices/lab_pin.sym} 1500 2110 0 1 {name=l267 lab=VSS}
C {devices/lab_pin.sym} 1500 2080 0 1 {name=l268 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1800 2080 0 0 {name=MPTR L=0.15 W=3 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1820 2110 0 1 {name=l269 lab=TRIP}
C {devices/lab_pin.sym} 1780 2080 0 0 {name=l270 lab=QB}
C {devices/lab_pin.sym} 1820 2050 0 1 {name=l271 lab=VDD}
C {devices/lab_pin.sym} 1820 2080 0 1 {name=l272 lab=VDD}
T {drives 30 fF} 1860 2020 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 2120 2080 0 0 {name=MNTR L=0.15 W=1.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2140 2050 0 1 {name=l273 lab=TRIP}
C {devices/lab_pin.sym} 2100 2080 0 0 {name=l274 lab=QB}
C {devices/lab_pin.sym} 2140 2110 0 1 {name=l275 lab=VSS}
C {devices/lab_pin.sym} 2140 2080 0 1 {name=l276 lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2440 2080 0 0 {name=CB model=cap_mim_m3_1 W=22 L=22 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 2440 2050 0 1 {name=l277 lab=IBP}
C {devices/lab_pin.sym} 2440 2110 0 1 {name=l278 lab=VDD}
T {holds the source gates\nagainst switching kicks} 2500 2020 0 0 0.15 0.15 {}
C {devices/capa.sym} 200 2340 0 0 {name=Cw1 m=1 value=2f footprint=1206 device="ceramic capacitor"}
C {devices/lab_pin.sym} 200 2310 0 1 {name=l279 lab=C1}
C {devices/lab_pin.sym} 200 2370 0 1 {name=l280 lab=VSS}
T {estimated wire load} 260 2280 0 0 0.15 0.15 {}
C {devices/capa.sym} 520 2340 0 0 {name=Cw2 m=1 value=2f footprint=1206 device="ceramic capacitor"}
C {devices/lab_pin.sym} 520 2310 0 1 {name=l281 lab=C2}
C {devices/lab_pin.sym} 520 2370 0 1 {name=l282 lab=VSS}
T {estimated wire load} 580 2280 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 200 2600 0 0 {name=MW3 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 220 2570 0 1 {name=l300 lab=VDD}
C {devices/lab_pin.sym} 180 2600 0 0 {name=l301 lab=FIREB}
C {devices/lab_pin.sym} 220 2630 0 1 {name=l302 lab=S3}
C {devices/lab_pin.sym} 220 2600 0 1 {name=l303 lab=VDD}
T {ramp for the maximum on-time,\nswitched at its source like MW1} 260 2540 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 520 2600 0 0 {name=MS3 L=1 W=9 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 540 2570 0 1 {name=l304 lab=S3}
C {devices/lab_pin.sym} 500 2600 0 0 {name=l305 lab=IBP}
C {devices/lab_pin.sym} 540 2630 0 1 {name=l306 lab=RAMP}
C {devices/lab_pin.sym} 540 2600 0 1 {name=l307 lab=VDD}
T {8 uA into C3 sets the\nmaximum on-time} 580 2540 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 840 2600 0 0 {name=MR3 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 860 2570 0 1 {name=l308 lab=RAMP}
C {devices/lab_pin.sym} 820 2600 0 0 {name=l309 lab=REPB}
C {devices/lab_pin.sym} 860 2630 0 1 {name=l310 lab=VSS}
C {devices/lab_pin.sym} 860 2600 0 1 {name=l311 lab=VSS}
T {held at 0 V until REP} 900 2540 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1160 2600 0 0 {name=MR4 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1180 2570 0 1 {name=l312 lab=RAMP}
C {devices/lab_pin.sym} 1140 2600 0 0 {name=l313 lab=FIREB}
C {devices/lab_pin.sym} 1180 2630 0 1 {name=l314 lab=VSS}
C {devices/lab_pin.sym} 1180 2600 0 1 {name=l315 lab=VSS}
T {and while FIRE is low} 1220 2540 0 0 0.15 0.15 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1480 2600 0 0 {name=C3 model=cap_mim_m3_1 W=4.8 L=4.8 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1480 2570 0 1 {name=l316 lab=RAMP}
C {devices/lab_pin.sym} 1480 2630 0 1 {name=l317 lab=VSS}
T {one 50 fF unit} 1540 2540 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 1800 2600 0 0 {name=MPU L=1 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1820 2570 0 1 {name=l318 lab=VDD}
C {devices/lab_pin.sym} 1780 2600 0 0 {name=l319 lab=IBP}
C {devices/lab_pin.sym} 1820 2630 0 1 {name=l320 lab=MAXB}
C {devices/lab_pin.sym} 1820 2600 0 1 {name=l321 lab=VDD}
T {1.25 uA pull-up, no current\nuntil MND turns on} 1860 2540 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 2120 2600 0 0 {name=MND L=1 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2140 2570 0 1 {name=l322 lab=MAXB}
C {devices/lab_pin.sym} 2100 2600 0 0 {name=l323 lab=RAMP}
C {devices/lab_pin.sym} 2140 2630 0 1 {name=l324 lab=VSS}
C {devices/lab_pin.sym} 2140 2600 0 1 {name=l325 lab=VSS}
T {long L: threshold near\n0.6 V, away from VDD} 2180 2540 0 0 0.15 0.15 {}
