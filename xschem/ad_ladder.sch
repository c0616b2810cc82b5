v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {----------------------------------------------------------------------------
ad_ladder.sch  VSET and VMID reference ladders
----------------------------------------------------------------------------} -460 -1260 0 0 0.3 0.3 {}
C {devices/iopin.sym} -400 -1190 0 0 {name=p1 lab=VDD sim_pinnumber=1}
C {devices/iopin.sym} -400 -1160 0 0 {name=p2 lab=VSS sim_pinnumber=2}
C {devices/ipin.sym} -400 -1130 0 0 {name=p3 lab=VREF sim_pinnumber=3}
C {devices/ipin.sym} -400 -1100 0 0 {name=p4 lab=SEL_LO sim_pinnumber=4}
C {devices/opin.sym} -400 -1070 0 0 {name=p5 lab=VSET sim_pinnumber=5}
C {devices/opin.sym} -400 -1040 0 0 {name=p6 lab=VMID sim_pinnumber=6}
C {devices/opin.sym} -400 -1010 0 0 {name=p7 lab=VLO sim_pinnumber=7}
N 0 -960 800 -960 {}
C {devices/lab_pin.sym} 0 -960 0 0 {name=l1 lab=VREF}
N 0 1400 860 1400 {}
C {devices/lab_pin.sym} 0 1400 0 0 {name=l2 lab=VSS}
N 200 -960 200 -930 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 200 -900 0 0 {name=RS1 L=12.5 model=res_high_po_0p35 spiceprefix=X mult=1}
N 200 -870 200 -850 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 200 -820 0 0 {name=RS2 L=12.5 model=res_high_po_0p35 spiceprefix=X mult=1}
N 200 -790 200 -770 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 200 -740 0 0 {name=RS3 L=12.5 model=res_high_po_0p35 spiceprefix=X mult=1}
N 200 -710 200 -690 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 200 -660 0 0 {name=RS4 L=12.5 model=res_high_po_0p35 spiceprefix=X mult=1}
N 200 -630 200 -610 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 200 -580 0 0 {name=RS5 L=12.5 model=res_high_po_0p35 spiceprefix=X mult=1}
N 200 -550 200 -530 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 200 -500 0 0 {name=RS6 L=12.5 model=res_high_po_0p35 spiceprefix=X mult=1}
N 200 -470 200 -450 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 200 -420 0 0 {name=RS7 L=12.5 model=res_high_po_0p35 spiceprefix=X mult=1}
N 200 -390 200 -370 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 200 -340 0 0 {name=RS8 L=12.5 model=res_high_po_0p35 spiceprefix=X mult=1}
N 200 -310 200 -290 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 200 -260 0 0 {name=RS9 L=12.5 model=res_high_po_0p35 spiceprefix=X mult=1}
N 200 -230 200 -210 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 200 -180 0 0 {name=RS10 L=12.5 model=res_high_po_0p35 spiceprefix=X mult=1}
N 200 -150 200 -130 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 200 -100 0 0 {name=RS11 L=12.5 model=res_high_po_0p35 spiceprefix=X mult=1}
N 200 -70 200 -50 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 200 -20 0 0 {name=RS12 L=12.5 model=res_high_po_0p35 spiceprefix=X mult=1}
N 200 10 200 30 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 200 60 0 0 {name=RS13 L=12.5 model=res_high_po_0p35 spiceprefix=X mult=1}
N 200 90 200 110 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 200 140 0 0 {name=RS14 L=12.5 model=res_high_po_0p35 spiceprefix=X mult=1}
N 200 170 200 190 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 200 220 0 0 {name=RS15 L=12.5 model=res_high_po_0p35 spiceprefix=X mult=1}
N 200 250 200 270 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 200 300 0 0 {name=RS16 L=12.5 model=res_high_po_0p35 spiceprefix=X mult=1}
N 200 330 200 350 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 200 380 0 0 {name=RS17 L=12.5 model=res_high_po_0p35 spiceprefix=X mult=1}
N 200 410 200 430 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 200 460 0 0 {name=RS18 L=12.5 model=res_high_po_0p35 spiceprefix=X mult=1}
N 200 490 200 510 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 200 540 0 0 {name=RS19 L=12.5 model=res_high_po_0p35 spiceprefix=X mult=1}
N 200 570 200 590 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 200 620 0 0 {name=RS20 L=12.5 model=res_high_po_0p35 spiceprefix=X mult=1}
N 200 650 200 670 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 200 700 0 0 {name=RS21 L=12.5 model=res_high_po_0p35 spiceprefix=X mult=1}
N 200 730 200 750 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 200 780 0 0 {name=RS22 L=12.5 model=res_high_po_0p35 spiceprefix=X mult=1}
N 200 810 200 830 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 200 860 0 0 {name=RS23 L=12.5 model=res_high_po_0p35 spiceprefix=X mult=1}
N 200 890 200 910 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 200 940 0 0 {name=RS24 L=12.5 model=res_high_po_0p35 spiceprefix=X mult=1}
N 200 970 200 990 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 200 1020 0 0 {name=RS25 L=12.5 model=res_high_po_0p35 spiceprefix=X mult=1}
N 200 1050 200 1070 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 200 1100 0 0 {name=RS26 L=12.5 model=res_high_po_0p35 spiceprefix=X mult=1}
N 200 1130 200 1150 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 200 1180 0 0 {name=RS27 L=12.5 model=res_high_po_0p35 spiceprefix=X mult=1}
N 200 1210 200 1230 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 200 1260 0 0 {name=RS28 L=12.5 model=res_high_po_0p35 spiceprefix=X mult=1}
N 200 1290 200 1400 {}
N 180 -900 180 1400 {}
N 800 -960 800 -930 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 800 -900 0 0 {name=RM1 L=12.5 model=res_high_po_0p35 spiceprefix=X mult=1}
N 800 -870 800 -850 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 800 -820 0 0 {name=RM2 L=12.5 model=res_high_po_0p35 spiceprefix=X mult=1}
N 800 -790 800 -770 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 800 -740 0 0 {name=RM3 L=12.5 model=res_high_po_0p35 spiceprefix=X mult=1}
N 800 -710 800 -690 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 800 -660 0 0 {name=RM4 L=12.5 model=res_high_po_0p35 spiceprefix=X mult=1}
N 800 -630 800 -610 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 800 -580 0 0 {name=RM5 L=12.5 model=res_high_po_0p35 spiceprefix=X mult=1}
N 800 -550 800 -530 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 800 -500 0 0 {name=RM6 L=12.5 model=res_high_po_0p35 spiceprefix=X mult=1}
N 800 -470 800 -450 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 800 -420 0 0 {name=RM7 L=12.5 model=res_high_po_0p35 spiceprefix=X mult=1}
N 800 -390 800 -370 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 800 -340 0 0 {name=RM8 L=12.5 model=res_high_po_0p35 spiceprefix=X mult=1}
N 800 -310 800 -290 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 800 -260 0 0 {name=RM9 L=12.5 model=res_high_po_0p35 spiceprefix=X mult=1}
N 800 -230 800 -210 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 800 -180 0 0 {name=RM10 L=12.5 model=res_high_po_0p35 spiceprefix=X mult=1}
N 800 -150 800 -130 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 800 -100 0 0 {name=RM11 L=12.5 model=res_high_po_0p35 spiceprefix=X mult=1}
N 800 -70 800 -50 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 800 -20 0 0 {name=RM12 L=12.5 model=res_high_po_0p35 spiceprefix=X mult=1}
N 800 10 800 30 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 800 60 0 0 {name=RM13 L=12.5 model=res_high_po_0p35 spiceprefix=X mult=1}
N 800 90 800 110 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 800 140 0 0 {name=RM14 L=12.5 model=res_high_po_0p35 spiceprefix=X mult=1}
N 800 170 800 190 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 800 220 0 0 {name=RM15 L=12.5 model=res_high_po_0p35 spiceprefix=X mult=1}
N 800 250 800 270 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 800 300 0 0 {name=RM16 L=12.5 model=res_high_po_0p35 spiceprefix=X mult=1}
N 800 330 800 350 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 800 380 0 0 {name=RM17 L=12.5 model=res_high_po_0p35 spiceprefix=X mult=1}
N 800 410 800 430 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 800 460 0 0 {name=RM18 L=12.5 model=res_high_po_0p35 spiceprefix=X mult=1}
N 800 490 800 510 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 800 540 0 0 {name=RM19 L=12.5 model=res_high_po_0p35 spiceprefix=X mult=1}
N 800 570 800 590 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 800 620 0 0 {name=RM20 L=12.5 model=res_high_po_0p35 spiceprefix=X mult=1}
N 800 650 800 670 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 800 700 0 0 {name=RM21 L=12.5 model=res_high_po_0p35 spiceprefix=X mult=1}
N 800 730 800 750 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 800 780 0 0 {name=RM22 L=12.5 model=res_high_po_0p35 spiceprefix=X mult=1}
N 800 810 800 830 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 800 860 0 0 {name=RM23 L=12.5 model=res_high_po_0p35 spiceprefix=X mult=1}
N 800 890 800 910 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 800 940 0 0 {name=RM24 L=12.5 model=res_high_po_0p35 spiceprefix=X mult=1}
N 800 970 800 990 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 800 1020 0 0 {name=RM25 L=12.5 model=res_high_po_0p35 spiceprefix=X mult=1}
N 800 1050 800 1070 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 800 1100 0 0 {name=RM26 L=12.5 model=res_high_po_0p35 spiceprefix=X mult=1}
N 800 1130 800 1150 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 800 1180 0 0 {name=RM27 L=12.5 model=res_high_po_0p35 spiceprefix=X mult=1}
N 800 1210 800 1230 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 800 1260 0 0 {name=RM28 L=12.5 model=res_high_po_0p35 spiceprefix=X mult=1}
N 800 1290 800 1400 {}
N 780 -900 780 1400 {}
T {VSET string
----------------------------------------} 60 -1060 0 0 0.25 0.25 {}
T {28 equal units of 50 mV, about
14.3 kOhm and 3.5 uA each string} 230 -920 0 0 0.2 0.2 {}
T {VMID string
----------------------------------------} 660 -1060 0 0 0.25 0.25 {}
T {a string of its own, so the
mux never kicks VMID} 830 -920 0 0 0.2 0.2 {}
N 200 -460 500 -460 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 400 -400 0 0 {name=C1 model=cap_mim_m3_1 W=30 L=30 MF=3 spiceprefix=X}
N 400 -460 400 -430 {}
C {devices/lab_pin.sym} 400 -370 0 1 {name=l3 lab=VSS}
C {devices/capa.sym} 500 -400 0 0 {name=Cw2 m=1 value=3f footprint=1206 device="ceramic capacitor"}
N 500 -460 500 -430 {}
C {devices/lab_pin.sym} 500 -370 0 1 {name=l4 lab=VSS}
N 500 -460 560 -460 {}
C {devices/lab_pin.sym} 560 -460 0 1 {name=l5 lab=VLO}
T {5.5 pF on the 1.10 V tap, so the
mux charge moves it under 1 mV} 300 -350 0 0 0.2 0.2 {}
T {wire load} 510 -410 0 0 0.15 0.15 {}
N 800 -700 1100 -700 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1000 -640 0 0 {name=C2 model=cap_mim_m3_1 W=29 L=29 MF=3 spiceprefix=X}
N 1000 -700 1000 -670 {}
C {devices/lab_pin.sym} 1000 -610 0 1 {name=l6 lab=VSS}
C {devices/lab_pin.sym} 1100 -700 0 1 {name=l7 lab=VMID}
T {about 5 pF on VMID} 1010 -590 0 0 0.2 0.2 {}
T {Mux
----------------------------------------} 1040 -80 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 1100 100 0 0 {name=MP1 L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1120 70 0 1 {name=l8 lab=VDD}
C {devices/lab_pin.sym} 1120 100 0 1 {name=l9 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1100 220 0 0 {name=MN1 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1120 250 0 1 {name=l10 lab=VSS}
C {devices/lab_pin.sym} 1120 220 0 1 {name=l11 lab=VSS}
N 1120 130 1120 190 {}
N 1080 100 1080 220 {}
N 1040 160 1080 160 {}
C {devices/lab_pin.sym} 1040 160 0 0 {name=l12 lab=SEL_LO}
N 1120 160 1200 160 {}
T {local complement of SEL_LO,
2:1, one small load} 1020 270 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1400 100 0 0 {name=MN2 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1420 100 0 1 {name=l13 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1500 100 0 0 {name=MP2 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1520 100 0 1 {name=l14 lab=VDD}
N 1420 70 1520 70 {}
N 1420 130 1520 130 {}
N 1340 130 1420 130 {}
C {devices/lab_pin.sym} 1340 130 0 0 {name=l15 lab=VREF}
N 1200 160 1200 100 {}
N 1200 100 1380 100 {}
N 1480 100 1480 20 {}
C {devices/lab_pin.sym} 1480 20 0 0 {name=l16 lab=SEL_LO}
T {1.40 V switch} 1400 -20 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1400 300 0 0 {name=MN3 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1420 300 0 1 {name=l17 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1500 300 0 0 {name=MP3 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1520 300 0 1 {name=l18 lab=VDD}
N 1420 270 1520 270 {}
N 1420 330 1520 330 {}
N 1340 330 1420 330 {}
C {devices/lab_pin.sym} 1340 330 0 0 {name=l19 lab=VLO}
N 1200 160 1200 400 {}
N 1200 400 1480 400 {}
N 1480 400 1480 300 {}
N 1380 300 1300 300 {}
C {devices/lab_pin.sym} 1300 300 0 0 {name=l20 lab=SEL_LO}
T {1.10 V switch, minimum NMOS} 1400 420 0 0 0.15 0.15 {}
T {small switches, little charge to
inject. The PMOS passes 1.1 to 1.4 V} 1400 470 0 0 0.15 0.15 {}
N 1520 70 1600 70 {}
N 1520 270 1600 270 {}
N 1600 70 1600 270 {}
N 1600 170 1700 170 {}
C {devices/capa.sym} 1700 230 0 0 {name=Cw1 m=1 value=3f footprint=1206 device="ceramic capacitor"}
N 1700 170 1700 200 {}
C {devices/lab_pin.sym} 1700 260 0 1 {name=l21 lab=VSS}
N 1700 170 1800 170 {}
C {devices/lab_pin.sym} 1800 170 0 1 {name=l22 lab=VSET}
T {wire load} 1710 230 0 0 0.15 0.15 {}
