* pass_device.sp  Pass-device flavours: drive and leakage per width
* ----------------------------------------------------------------------------

* One 4 um finger of each PMOS flavour and length, source and body on VDD and
* drain at 1.4 V. Drive is taken with the gate at 0.25 V, the lowest level the
* amplifier gives; leakage with the gate at VDD. The pass cell itself is then
* held off (gate and Miller plate at VDD, between hops, no bias): its pass
* device's current into VOUT and the current that its gate net draws.
.param vgate=0.25

vdd        vdd       0         {vdd}
vg         g         0         {vgate}
vd         d         0         1.4

* ----------------------------------------------------------------------------
* fingers under test, drain currents read from their own 0 V probes
* ----------------------------------------------------------------------------

vsvt015    d  dsvt015  0
vsvt025    d  dsvt025  0
vsvt035    d  dsvt035  0
vsvt050    d  dsvt050  0
vsvt100    d  dsvt100  0
vlvt035    d  dlvt035  0
vlvt050    d  dlvt050  0
vlvt100    d  dlvt100  0
vhvt015    d  dhvt015  0
vhvt025    d  dhvt025  0
vhvt035    d  dhvt035  0
vhvt050    d  dhvt050  0
vhvt100    d  dhvt100  0

xmsvt015   dsvt015 g vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=4 nf=1
+          ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 mult=1 m=1
xmsvt025   dsvt025 g vdd vdd sky130_fd_pr__pfet_01v8 L=0.25 W=4 nf=1
+          ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 mult=1 m=1
xmsvt035   dsvt035 g vdd vdd sky130_fd_pr__pfet_01v8 L=0.35 W=4 nf=1
+          ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 mult=1 m=1
xmsvt050   dsvt050 g vdd vdd sky130_fd_pr__pfet_01v8 L=0.5 W=4 nf=1
+          ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 mult=1 m=1
xmsvt100   dsvt100 g vdd vdd sky130_fd_pr__pfet_01v8 L=1 W=4 nf=1
+          ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 mult=1 m=1
xmlvt035   dlvt035 g vdd vdd sky130_fd_pr__pfet_01v8_lvt L=0.35 W=4 nf=1
+          ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 mult=1 m=1
xmlvt050   dlvt050 g vdd vdd sky130_fd_pr__pfet_01v8_lvt L=0.5 W=4 nf=1
+          ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 mult=1 m=1
xmlvt100   dlvt100 g vdd vdd sky130_fd_pr__pfet_01v8_lvt L=1 W=4 nf=1
+          ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 mult=1 m=1
xmhvt015   dhvt015 g vdd vdd sky130_fd_pr__pfet_01v8_hvt L=0.15 W=4 nf=1
+          ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 mult=1 m=1
xmhvt025   dhvt025 g vdd vdd sky130_fd_pr__pfet_01v8_hvt L=0.25 W=4 nf=1
+          ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 mult=1 m=1
xmhvt035   dhvt035 g vdd vdd sky130_fd_pr__pfet_01v8_hvt L=0.35 W=4 nf=1
+          ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 mult=1 m=1
xmhvt050   dhvt050 g vdd vdd sky130_fd_pr__pfet_01v8_hvt L=0.5 W=4 nf=1
+          ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 mult=1 m=1
xmhvt100   dhvt100 g vdd vdd sky130_fd_pr__pfet_01v8_hvt L=1 W=4 nf=1
+          ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 mult=1 m=1

* ----------------------------------------------------------------------------
* pass cell held off
* ----------------------------------------------------------------------------

vcgate     vdd       cell_g    0
vcout      cell_out  0         1.4
vclo       cell_lo   0         1.1
vcad       cell_ad   0         0
xcell      vdd 0 cell_g cell_g cell_out cell_ad 0 cell_lo cell_f 0 ad_pass

.control
* drive at the lowest gate level, then leakage with the gate at VDD; both in
* current per um of width, drive in uA/um and leakage in nA/um
op
foreach dev svt015 svt025 svt035 svt050 svt100 lvt035 lvt050 lvt100 hvt015 hvt025 hvt035 hvt050 hvt100
  let figure = -i(v$dev) / 4 * 1e6
  echo "drive_{$dev}_ua_um = $&figure"
end
let vdd_now = v(vdd)
alter vg dc = $&vdd_now
op
foreach dev svt015 svt025 svt035 svt050 svt100 lvt035 lvt050 lvt100 hvt015 hvt025 hvt035 hvt050 hvt100
  let figure = -i(v$dev) / 4 * 1e9
  echo "leak_{$dev}_na_um = $&figure"
end
let pass_leak_ua = @m.xcell.xmm.msky130_fd_pr__pfet_01v8[id] * 1e6
let gate_leak_na = i(vcgate) * 1e9
echo "pass_leak_ua = $&pass_leak_ua"
echo "gate_leak_na = $&gate_leak_na"
.endc
.end
