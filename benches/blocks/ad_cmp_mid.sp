* ad_cmp_mid block testbench
* ----------------------------------------------------------------------------
* ad_cmp_mid.sp  Midpoint comparator offset, delay, kick and current
* ----------------------------------------------------------------------------

.param slope=70
.option method=gear

* ----------------------------------------------------------------------------
* supply, bias line and references
* ----------------------------------------------------------------------------

vdd      vdd     0      {vdd}
vhalf    half    0      {vdd/2}
ibn      vdd     ibn    5u
xbias    ibn     ibn    0    0    sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* next stage on MID: 20 fF of wiring, one gate
.subckt midload in vdd
cw   in   0    20f
xp   out  in   vdd  vdd  sky130_fd_pr__pfet_01v8 w=1   l=0.15 ad=0.29  as=0.29  pd=2.58 ps=2.58
xn   out  in   0    0    sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
.ends

* ----------------------------------------------------------------------------
* down-hop copy: VMID behind 45 kOhm and 5 pF, VDDINT ramped at {slope} mV/ns
* ----------------------------------------------------------------------------

vref     ref     0      1.25
rth      ref     inp    45k
cmid     inp     0      5p
vkick    inp     pin    0
vsup     vdd     vddc   0
vfire    firesrc 0      pwl(0 0 1.2n 0 1.3n {vdd} 11.5n {vdd} 11.6n 0)
rfire    firesrc fire   1k
vmove    src     0      pwl(0 1.4 2n 1.4 {2n + 0.3/slope*1u} 1.1)
rsrc     src     inn    10
xc       vddc    0      pin  inn  out  ibn  fire  ad_cmp_mid
xlc      out     vdd    midload

* ----------------------------------------------------------------------------
* static copies: offset and input range, FIRE low and high
* ----------------------------------------------------------------------------

vsweep   frac    0      0
esweep   inns    0      frac 0   {vdd}
vfine    innf    0      1.25
vinps    inps    0      1.25
xsl      vdd     0      inps inns outl  ibn  0     ad_cmp_mid
xll      outl    vdd    midload
xsh      vdd     0      inps inns outh  ibn  vdd   ad_cmp_mid
xlh      outh    vdd    midload
xso      vdd     0      inps innf outo  ibn  vdd   ad_cmp_mid
xlo      outo    vdd    midload

.control
set num_threads=1
save v(inp) v(inn) v(out) v(half) i(vkick) i(vsup)

* ----------------------------------------------------------------------------
* delay at each slope, one instance
* ----------------------------------------------------------------------------

let t_dm = vector(3)
let kick = 0
let idle = 0
let hop = 0
let index = 0
foreach rate 40 70 100
  alterparam slope = $rate
  reset
  tran 2p 14n
  meas tran tcross when v(inn)=v(inp) fall=1
  meas tran tout when v(out)=v(half) rise=1
  let t_dm[index] = (tout - tcross)*1e9
  if $rate eq 70
    * kick counts from before FIRE rises to the crossing
    meas tran qkick integ i(vkick) from=1n to=$&tcross
    meas tran ihigh avg i(vsup) from=0.4n to=1.1n
    meas tran ihop avg i(vsup) from=1.6n to=1.95n
    meas tran ilow avg i(vsup) from=12.5n to=13.9n
    let kick[0] = abs(qkick)*1e15
    let idle[0] = ihigh*1e6
    let hop[0] = ihop*1e6
    if ilow gt ihigh
      let idle[0] = ilow*1e6
    end
  end
  let index = index + 1
end

let t_dm_40 = t_dm[0]
let t_dm_70 = t_dm[1]
let t_dm_100 = t_dm[2]
let t_dm_worst = vecmax(t_dm)
let spread = (vecmax(t_dm) - vecmin(t_dm))*1e3
echo "t_dm_40_ns = $&t_dm_40"
echo "t_dm_70_ns = $&t_dm_70"
echo "t_dm_100_ns = $&t_dm_100"
echo "t_dm_worst_ns = $&t_dm_worst"
echo "t_dm_spread_ps = $&spread"
echo "kick_charge_fc = $&kick"
echo "idle_ua = $&idle"
echo "hop_ua = $&hop"

* ----------------------------------------------------------------------------
* offset with FIRE high
* ----------------------------------------------------------------------------

dc vfine 1.1 1.4 0.5m
meas dc vtrip when v(outo)=v(half) cross=1
let offset = (1.25 - vtrip)*1e3
echo "offset_mv = $&offset"

* ----------------------------------------------------------------------------
* output over the whole input range
* ----------------------------------------------------------------------------

dc vsweep 0 1 0.02
meas dc low_below  min v(outl) from=0 to=0.6
meas dc low_above  max v(outl) from=0.8 to=1
meas dc high_below min v(outh) from=0 to=0.6
meas dc high_above max v(outh) from=0.8 to=1
let range_errors = 0
if low_below lt 0.9*v(half)[0]*2
  let range_errors = range_errors + 1
end
if high_below lt 0.9*v(half)[0]*2
  let range_errors = range_errors + 1
end
if low_above gt 0.1*v(half)[0]*2
  let range_errors = range_errors + 1
end
if high_above gt 0.1*v(half)[0]*2
  let range_errors = range_errors + 1
end
echo "out_min_below_v = $&low_below"
echo "out_max_above_v = $&low_above"
echo "out_min_below_fire_v = $&high_below"
echo "out_max_above_fire_v = $&high_above"
echo "range_errors = $&range_errors"
.endc
.end
