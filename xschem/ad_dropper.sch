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
C {sky130_fd_pr/nfet_01v8.sym} 0 -300 0 0 {name=M1 L=0.35 W=0.42 nf=1 mult=270 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N 20 -300 20 -270 {}
N 20 -330 20 -380 {}
C {devices/lab_pin.sym} 20 -380 0 1 {name=l1 lab=D}
N -20 -300 -80 -300 {}
C {devices/lab_pin.sym} -80 -300 0 0 {name=l2 lab=G}
N 20 -270 20 -220 {}
C {devices/lab_pin.sym} 20 -220 0 1 {name=l3 lab=S}
T {270 fingers of the VGD stack unit,
0.42/0.35, each near 5 uA. L=0.35 keeps
DIBL low, so 1.2 to 1.5 mA from 1.1 to 1.4 V} 80 -330 0 0 0.2 0.2 {}
