v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {----------------------------------------------------------------------------
ad_bias.sch  Bias lines IBN and IBP from IBIAS
----------------------------------------------------------------------------} -260 -420 0 0 0.3 0.3 {}
C {devices/iopin.sym} -200 -290 0 0 {name=p1 lab=VDD sim_pinnumber=1}
C {devices/iopin.sym} -200 -260 0 0 {name=p2 lab=VSS sim_pinnumber=2}
C {devices/ipin.sym} -200 -230 0 0 {name=p3 lab=IBIAS sim_pinnumber=3}
C {devices/opin.sym} -200 -200 0 0 {name=p4 lab=IBN sim_pinnumber=4}
C {devices/opin.sym} -200 -170 0 0 {name=p5 lab=IBP sim_pinnumber=5}
T {NMOS reference
----------------------------------------} 140 -220 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 -100 0 0 {name=MN1 L=4 W=16 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 220 -130 0 1 {name=l1 lab=IBIAS}
C {devices/lab_pin.sym} 180 -100 0 0 {name=l2 lab=IBIAS}
C {devices/lab_pin.sym} 220 -70 0 1 {name=l3 lab=VSS}
C {devices/lab_pin.sym} 220 -100 0 1 {name=l4 lab=VSS}
T {16/4 and 8/4, 2:1 on 4 um so the
IBIAS mirror adds about 1% to the
dropper current's spread} 140 -55 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 540 -100 0 0 {name=MN2 L=4 W=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 560 -130 0 1 {name=l5 lab=IBP}
C {devices/lab_pin.sym} 520 -100 0 0 {name=l6 lab=IBIAS}
C {devices/lab_pin.sym} 560 -70 0 1 {name=l7 lab=VSS}
C {devices/lab_pin.sym} 560 -100 0 1 {name=l8 lab=VSS}
T {5 uA branch into the IBP diode} 480 -55 0 0 0.2 0.2 {}
T {Line diodes
----------------------------------------} 140 80 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 200 200 0 0 {name=MP1 L=1 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 220 170 0 1 {name=l9 lab=VDD}
C {devices/lab_pin.sym} 220 230 0 1 {name=l10 lab=IBP}
C {devices/lab_pin.sym} 180 200 0 0 {name=l11 lab=IBP}
C {devices/lab_pin.sym} 220 200 0 1 {name=l12 lab=VDD}
T {IBP line diode, 1.25 uA/um} 140 245 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 540 200 0 0 {name=MP2 L=1 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 560 170 0 1 {name=l13 lab=VDD}
C {devices/lab_pin.sym} 560 230 0 1 {name=l14 lab=IBN}
C {devices/lab_pin.sym} 520 200 0 0 {name=l15 lab=IBP}
C {devices/lab_pin.sym} 560 200 0 1 {name=l16 lab=VDD}
T {5 uA from IBP into the IBN diode} 480 245 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 880 200 0 0 {name=MN3 L=1 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 900 170 0 1 {name=l17 lab=IBN}
C {devices/lab_pin.sym} 860 200 0 0 {name=l18 lab=IBN}
C {devices/lab_pin.sym} 900 230 0 1 {name=l19 lab=VSS}
C {devices/lab_pin.sym} 900 200 0 1 {name=l20 lab=VSS}
T {IBN line diode, 2.5 uA/um} 820 245 0 0 0.2 0.2 {}
T {Decoupling
----------------------------------------} 140 380 0 0 0.25 0.25 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 200 500 0 0 {name=C1 model=cap_mim_m3_1 W=15 L=15 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 200 470 0 1 {name=l21 lab=IBN}
C {devices/lab_pin.sym} 200 530 0 1 {name=l22 lab=VSS}
T {about 0.5 pF, holds IBN against
switching kicks} 140 545 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 540 500 0 0 {name=C2 model=cap_mim_m3_1 W=15 L=15 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 540 470 0 1 {name=l23 lab=VDD}
C {devices/lab_pin.sym} 540 530 0 1 {name=l24 lab=IBP}
T {IBP rides on VDD, so its
decoupling goes to VDD} 480 545 0 0 0.2 0.2 {}
C {devices/capa.sym} 880 500 0 0 {name=Cw1 m=1 value=5f footprint=1206 device="ceramic capacitor"}
C {devices/lab_pin.sym} 880 470 0 1 {name=l25 lab=IBN}
C {devices/lab_pin.sym} 880 530 0 1 {name=l26 lab=VSS}
T {estimated wire load} 820 545 0 0 0.2 0.2 {}
C {devices/capa.sym} 1220 500 0 0 {name=Cw2 m=1 value=5f footprint=1206 device="ceramic capacitor"}
C {devices/lab_pin.sym} 1220 470 0 1 {name=l27 lab=IBP}
C {devices/lab_pin.sym} 1220 530 0 1 {name=l28 lab=VSS}
T {estimated wire load} 1160 545 0 0 0.2 0.2 {}
