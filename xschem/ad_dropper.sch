v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {----------------------------------------------------------------------------
ad_dropper.sch  Quick-dropper NMOS sink
----------------------------------------------------------------------------} -420 -700 0 0 0.3 0.3 {}
C {devices/iopin.sym} -360 -600 0 0 {name=p1 lab=D sim_pinnumber=1}
C {devices/ipin.sym} -360 -570 0 0 {name=p2 lab=G sim_pinnumber=2}
C {devices/iopin.sym} -360 -540 0 0 {name=p3 lab=S sim_pinnumber=3}
C {devices/iopin.sym} -360 -510 0 0 {name=p4 lab=R sim_pinnumber=4}
C {devices/iopin.sym} -360 -480 0 0 {name=p5 lab=RD sim_pinnumber=5}
C {sky130_fd_pr/nfet_01v8.sym} 0 -300 0 0 {name=M1 L=0.35 W=0.42 nf=1 mult=256 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N 20 -300 20 -270 {}
N 20 -330 20 -380 {}
C {devices/lab_pin.sym} 20 -380 0 1 {name=l1 lab=D}
N -20 -300 -80 -300 {}
C {devices/lab_pin.sym} -80 -300 0 0 {name=l2 lab=G}
N 20 -270 20 -220 {}
C {devices/lab_pin.sym} 20 -220 0 1 {name=l3 lab=S}
T {256 fingers of the reference unit,
0.42/0.35, each near 5 uA. L=0.35 keeps
DIBL low, so 1.2 to 1.5 mA from 1.1 to 1.4 V} 80 -330 0 0 0.2 0.2 {}
T {Reference stack
----------------------------------------} 340 -1130 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 -1000 0 0 {name=MU1 L=0.35 W=0.42 nf=1 mult=16 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N 380 -1000 360 -1000 {}
C {devices/lab_pin.sym} 420 -1000 0 1 {name=l20 lab=S}
C {sky130_fd_pr/nfet_01v8.sym} 400 -920 0 0 {name=MU2 L=0.35 W=0.42 nf=1 mult=16 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N 380 -920 360 -920 {}
C {devices/lab_pin.sym} 420 -920 0 1 {name=l21 lab=S}
N 420 -970 420 -950 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 -840 0 0 {name=MU3 L=0.35 W=0.42 nf=1 mult=16 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N 380 -840 360 -840 {}
C {devices/lab_pin.sym} 420 -840 0 1 {name=l22 lab=S}
N 420 -890 420 -870 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 -760 0 0 {name=MU4 L=0.35 W=0.42 nf=1 mult=16 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N 380 -760 360 -760 {}
C {devices/lab_pin.sym} 420 -760 0 1 {name=l23 lab=S}
N 420 -810 420 -790 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 -680 0 0 {name=MU5 L=0.35 W=0.42 nf=1 mult=16 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N 380 -680 360 -680 {}
C {devices/lab_pin.sym} 420 -680 0 1 {name=l24 lab=S}
N 420 -730 420 -710 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 -600 0 0 {name=MU6 L=0.35 W=0.42 nf=1 mult=16 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N 380 -600 360 -600 {}
C {devices/lab_pin.sym} 420 -600 0 1 {name=l25 lab=S}
N 420 -650 420 -630 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 -520 0 0 {name=MU7 L=0.35 W=0.42 nf=1 mult=16 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N 380 -520 360 -520 {}
C {devices/lab_pin.sym} 420 -520 0 1 {name=l26 lab=S}
N 420 -570 420 -550 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 -440 0 0 {name=MU8 L=0.35 W=0.42 nf=1 mult=16 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N 380 -440 360 -440 {}
C {devices/lab_pin.sym} 420 -440 0 1 {name=l27 lab=S}
N 420 -490 420 -470 {}
C {sky130_fd_pr/nfet_01v8.sym} 640 -1000 0 0 {name=MU9 L=0.35 W=0.42 nf=1 mult=16 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N 620 -1000 600 -1000 {}
C {devices/lab_pin.sym} 660 -1000 0 1 {name=l28 lab=S}
C {sky130_fd_pr/nfet_01v8.sym} 640 -920 0 0 {name=MU10 L=0.35 W=0.42 nf=1 mult=16 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N 620 -920 600 -920 {}
C {devices/lab_pin.sym} 660 -920 0 1 {name=l29 lab=S}
N 660 -970 660 -950 {}
C {sky130_fd_pr/nfet_01v8.sym} 640 -840 0 0 {name=MU11 L=0.35 W=0.42 nf=1 mult=16 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N 620 -840 600 -840 {}
C {devices/lab_pin.sym} 660 -840 0 1 {name=l30 lab=S}
N 660 -890 660 -870 {}
C {sky130_fd_pr/nfet_01v8.sym} 640 -760 0 0 {name=MU12 L=0.35 W=0.42 nf=1 mult=16 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N 620 -760 600 -760 {}
C {devices/lab_pin.sym} 660 -760 0 1 {name=l31 lab=S}
N 660 -810 660 -790 {}
C {sky130_fd_pr/nfet_01v8.sym} 640 -680 0 0 {name=MU13 L=0.35 W=0.42 nf=1 mult=16 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N 620 -680 600 -680 {}
C {devices/lab_pin.sym} 660 -680 0 1 {name=l32 lab=S}
N 660 -730 660 -710 {}
C {sky130_fd_pr/nfet_01v8.sym} 640 -600 0 0 {name=MU14 L=0.35 W=0.42 nf=1 mult=16 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N 620 -600 600 -600 {}
C {devices/lab_pin.sym} 660 -600 0 1 {name=l33 lab=S}
N 660 -650 660 -630 {}
C {sky130_fd_pr/nfet_01v8.sym} 640 -520 0 0 {name=MU15 L=0.35 W=0.42 nf=1 mult=16 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N 620 -520 600 -520 {}
C {devices/lab_pin.sym} 660 -520 0 1 {name=l34 lab=S}
N 660 -570 660 -550 {}
C {sky130_fd_pr/nfet_01v8.sym} 640 -440 0 0 {name=MU16 L=0.35 W=0.42 nf=1 mult=16 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N 620 -440 600 -440 {}
C {devices/lab_pin.sym} 660 -440 0 1 {name=l35 lab=S}
N 660 -490 660 -470 {}
N 360 -1060 360 -440 {}
N 600 -1060 600 -440 {}
N 420 -1030 420 -1045 {}
N 420 -1045 480 -1045 {}
C {devices/lab_pin.sym} 480 -1045 0 1 {name=l41 lab=RD}
N 360 -1060 600 -1060 {}
N 420 -410 420 -380 {}
N 420 -380 700 -380 {}
N 700 -380 700 -1080 {}
N 700 -1080 660 -1080 {}
N 660 -1080 660 -1030 {}
C {devices/lab_pin.sym} 660 -410 0 1 {name=l36 lab=S}
C {devices/lab_pin.sym} 360 -1060 0 0 {name=l40 lab=R}
T {16 in series of 16 in parallel, units of the
dropper finger, 3.9 uA at tt; gates on R,
top drain on RD, sigma(Vt) 1.4 mV} 400 -360 0 0 0.2 0.2 {}
