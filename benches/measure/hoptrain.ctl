* ----------------------------------------------------------------------------
* hoptrain.ctl  Down-hop time and levels of each hop in the train, and the
*               worst of each
* ----------------------------------------------------------------------------
* Down request k (k = 0 to 5) is sampled on the clock edge at 355 + 390 k ns.
* Its FIRE is looked for from 10 ns before that edge for 30 ns; a hop whose
* FIRE never comes reads a 60 ns hop time and its levels at the window's end.
* The hop time runs from FIRE at VDD/2 to VDDINT's first fall through
* 1.115 V, within 60 ns (the up request's edge); the lowest level is taken
* over those 60 ns, the level at 50 ns after FIRE, and VGD 1 ns before FIRE.
.control
let hops = 6
let k = 0
let t_hop_worst = 0
let v50_err_worst = 0
let vmin_least = 10
meas tran reject_max max v(reject) from=30n to=2400n
meas tran err_max max v(err) from=30n to=2400n
while k lt hops
  let n = k + 1
  let w0 = 345e-9 + 390e-9 * k
  let w_fire = w0 + 30e-9
  let fire_high = (v(fire) gt v(half)) * (time gt w0)
  let t_req = min(vecmin(time + (1 - fire_high)), w_fire)
  let fired = t_req lt w_fire
  let t_end = t_req + 60e-9
  let below = (v(vddint) lt 1.115) * (time gt t_req)
  let t_115 = min(vecmin(time + (1 - below)), t_end)
  let t_hop = fired * (t_115 - t_req) + (1 - fired) * 60e-9
  let t50 = t_req + 50e-9
  let t_pre = t_req - 1e-9
  meas tran v50 find v(vddint) at=$&t50
  meas tran vmin min v(vddint) from=$&t_req to=$&t_end
  meas tran vgd_pre find v(xh.xdut.vgd) at=$&t_pre
  let t_hop_ns = t_hop * 1e9
  let v50_err_mv = abs(v50 - 1.1) * 1e3
  let vmin_v = vmin
  let vgd_v = vgd_pre
  echo "hop{$&n}_t_ns = $&t_hop_ns"
  echo "hop{$&n}_v50_err_mv = $&v50_err_mv"
  echo "hop{$&n}_vmin_v = $&vmin_v"
  echo "hop{$&n}_vgd_v = $&vgd_v"
  let t_hop_worst = (t_hop_ns gt t_hop_worst) * t_hop_ns + (1 - (t_hop_ns gt t_hop_worst)) * t_hop_worst
  let v50_err_worst = (v50_err_mv gt v50_err_worst) * v50_err_mv + (1 - (v50_err_mv gt v50_err_worst)) * v50_err_worst
  let vmin_least = (vmin_v lt vmin_least) * vmin_v + (1 - (vmin_v lt vmin_least)) * vmin_least
  let k = k + 1
end

* figures
let t_hop_worst_ns = t_hop_worst
let v50_err_worst_mv = v50_err_worst
let vmin_worst_v = vmin_least
let rejected = reject_max gt v(half)[0]
let errored = err_max gt v(half)[0]
echo "t_hop_worst_ns = $&t_hop_worst_ns"
echo "v50_err_worst_mv = $&v50_err_worst_mv"
echo "vmin_worst_v = $&vmin_worst_v"
echo "rejected = $&rejected"
echo "errored = $&errored"
.endc
