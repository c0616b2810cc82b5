v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {----------------------------------------------------------------------------
ad_cmp_mid.sch  Midpoint comparator, VDDINT against VMID
----------------------------------------------------------------------------} -420 -480 0 0 0.3 0.3 {}
C {devices/iopin.sym} -380 -260 0 0 {name=p1 lab=VDD sim_pinnumber=1}
C {devices/iopin.sym} -380 -230 0 0 {name=p2 lab=VSS sim_pinnumber=2}
C {devices/ipin.sym} -380 -200 0 0 {name=p3 lab=INP sim_pinnumber=3}
C {devices/ipin.sym} -380 -170 0 0 {name=p4 lab=INN sim_pinnumber=4}
C {devices/opin.sym} -380 -140 0 0 {name=p5 lab=OUT sim_pinnumber=5}
C {devices/ipin.sym} -380 -110 0 0 {name=p6 lab=IBN sim_pinnumber=6}
C {devices/ipin.sym} -380 -80 0 0 {name=p7 lab=FIRE sim_pinnumber=7}
N 0 -300 1400 -300 {}
C {devices/lab_pin.sym} 0 -300 0 0 {name=l1 sig_type=std_logic lab=VDD}
N 0 320 1400 320 {}
C {devices/lab_pin.sym} 0 320 0 0 {name=l2 sig_type=std_logic lab=VSS}
T {input pair 40/0.3, 8 fingers each
adds about 1.5 mV to sigma(Vos)} -160 40 0 0 0.15 0.15 {}
T {diode loads lvt 8/0.6, low threshold
keeps the pair out of triode at ss_cold} 280 -260 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 -200 0 0 {name=MP1 L=0.6 W=8 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 20 -200 0 1 {name=l3 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 0 0 0 0 {name=M1 L=0.3 W=40 nf=8 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 0 0 1 {name=l4 sig_type=std_logic lab=VSS}
N 20 -230 20 -300 {}
N 20 -170 20 -120 {}
N 20 -120 20 -30 {}
N -20 -200 -20 -120 {}
N -20 -120 20 -120 {}
C {devices/lab_pin.sym} -20 -120 0 0 {name=l5 sig_type=std_logic lab=D1}
C {devices/lab_pin.sym} -20 0 0 0 {name=l6 sig_type=std_logic lab=INP}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 240 -200 0 0 {name=MP2 L=0.6 W=8 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 260 -200 0 1 {name=l7 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 240 0 0 0 {name=M2 L=0.3 W=40 nf=8 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 260 0 0 1 {name=l8 sig_type=std_logic lab=VSS}
N 260 -230 260 -300 {}
N 260 -170 260 -120 {}
N 260 -120 260 -30 {}
N 220 -200 220 -120 {}
N 220 -120 260 -120 {}
C {devices/lab_pin.sym} 220 -120 0 0 {name=l9 sig_type=std_logic lab=D2}
C {devices/lab_pin.sym} 220 0 0 0 {name=l10 sig_type=std_logic lab=INN}
T {tail 3.8/1, 9.5 uA} 20 250 0 0 0.15 0.15 {}
T {boost 70/1, 175 uA more
while FIRE is high} 430 190 0 0 0.15 0.15 {}
T {switch at the drain keeps
MTB on, so FIRE does not
kick the IBN line} 430 60 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 120 200 0 0 {name=MT L=1 W=3.8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 140 200 0 1 {name=l11 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 380 110 0 0 {name=MSW L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 400 110 0 1 {name=l12 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 380 200 0 0 {name=MTB L=1 W=70 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 400 200 0 1 {name=l13 sig_type=std_logic lab=VSS}
N 20 30 20 60 {}
N 20 60 140 60 {}
N 140 60 260 60 {}
N 260 60 400 60 {}
N 260 30 260 60 {}
N 140 60 140 170 {}
C {devices/lab_pin.sym} 400 60 0 1 {name=l14 sig_type=std_logic lab=TAIL}
N 400 60 400 80 {}
N 400 140 400 170 {}
N 140 230 140 320 {}
N 400 230 400 320 {}
C {devices/lab_pin.sym} 100 200 0 0 {name=l15 sig_type=std_logic lab=IBN}
C {devices/lab_pin.sym} 360 200 0 0 {name=l16 sig_type=std_logic lab=IBN}
C {devices/lab_pin.sym} 360 110 0 0 {name=l17 sig_type=std_logic lab=FIRE}
T {mirrors lvt 8/0.6 and 3/0.7, each pair
adds about 1.2 mV to sigma(Vos)} 640 -420 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 600 -200 0 0 {name=MP4 L=0.6 W=8 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 620 -200 0 1 {name=l18 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 600 200 0 0 {name=MN5 L=0.7 W=3 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 620 200 0 1 {name=l19 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 840 -200 0 0 {name=MP3 L=0.6 W=8 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 860 -200 0 1 {name=l20 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 840 200 0 0 {name=MN6 L=0.7 W=3 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 860 200 0 1 {name=l21 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 580 -200 0 0 {name=l22 sig_type=std_logic lab=D2}
C {devices/lab_pin.sym} 820 -200 0 0 {name=l23 sig_type=std_logic lab=D1}
N 620 -230 620 -300 {}
N 860 -230 860 -300 {}
N 620 230 620 320 {}
N 860 230 860 320 {}
N 620 -170 620 140 {}
N 620 140 620 170 {}
N 580 200 580 140 {}
N 580 140 620 140 {}
N 620 140 780 140 {}
N 780 140 780 200 {}
N 780 200 820 200 {}
N 860 -170 860 0 {}
N 860 0 860 170 {}
C {devices/lab_pin.sym} 860 0 0 1 {name=l24 sig_type=std_logic lab=X}
T {X rests at a rail, and the Vds error
of MP3 makes OUT lead the crossing
by about 4 mV, which flattens t_dm} 880 -160 0 0 0.15 0.15 {}
T {estimated wire load} 960 120 0 0 0.15 0.15 {}
C {devices/capa.sym} 940 60 0 0 {name=Cw1 m=1 value=1f footprint=1206 device="ceramic capacitor"}
N 860 0 940 0 {}
N 940 0 1000 0 {}
N 940 0 940 30 {}
N 940 90 940 320 {}
T {small first inverter
keeps X light} 1080 -60 0 0 0.15 0.15 {}
T {drives the MID line} 1300 -60 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 1040 -100 0 0 {name=MPI1 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1060 -100 0 1 {name=l25 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1040 100 0 0 {name=MNI1 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1060 100 0 1 {name=l26 sig_type=std_logic lab=VSS}
N 1000 -100 1000 0 {}
N 1000 0 1000 100 {}
N 1000 -100 1020 -100 {}
N 1000 100 1020 100 {}
N 1060 -130 1060 -300 {}
N 1060 130 1060 320 {}
N 1060 -70 1060 0 {}
N 1060 0 1060 70 {}
C {sky130_fd_pr/pfet_01v8.sym} 1240 -100 0 0 {name=MPI2 L=0.15 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1260 -100 0 1 {name=l27 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1240 100 0 0 {name=MNI2 L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1260 100 0 1 {name=l28 sig_type=std_logic lab=VSS}
N 1200 -100 1200 0 {}
N 1200 0 1200 100 {}
N 1200 -100 1220 -100 {}
N 1200 100 1220 100 {}
N 1260 -130 1260 -300 {}
N 1260 130 1260 320 {}
N 1260 -70 1260 0 {}
N 1260 0 1260 70 {}
N 1060 0 1200 0 {}
N 1260 0 1320 0 {}
C {devices/lab_pin.sym} 1320 0 0 1 {name=l29 sig_type=std_logic lab=OUT}
