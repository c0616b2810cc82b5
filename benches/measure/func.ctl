* ----------------------------------------------------------------------------
* func.ctl  Function checks and their error count
* ----------------------------------------------------------------------------
.control
* ---------------------------------------------------------------------------
* down-hop at 10 uA, with an overlapping request
* ---------------------------------------------------------------------------
meas tran t_down when v(fire)=v(half) rise=1
meas tran t_trip when v(trip)=v(half) rise=1
meas tran t_ready when v(ready)=v(half) rise=2
let t_down50 = t_down + 50e-9
let t_down_end = t_down + 190e-9
meas tran v_down50 find v(vddint) at=$&t_down50
meas tran v_down_min min v(vddint) from=$&t_down to=$&t_down_end
meas tran reject_max max v(reject) from=360n to=385n
meas tran sel_min min v(sel_lo) from=365n to=550n
meas tran ready_at_reject max v(ready) from=365n to=372n

* loop closing after the release
* A closing that never comes reads as the end of the window. HOP must be seen
* high after TRIP before its fall is taken, so a fall ahead of TRIP never counts.
let t_down100 = t_down + 100e-9
let trip_high = (v(xh.xdut.trip_int) gt v(half)) * (time gt t_down)
let t_release = min(vecmin(time + (1 - trip_high)), t_down100)
let hop_high = (v(xh.xdut.hop) gt v(half)) * (time gt t_release)
let t_hop_high = min(vecmin(time + (1 - hop_high)), t_down100)
let hop_low = (v(xh.xdut.hop) lt v(half)) * (time gt t_hop_high)
let t_close = min(vecmin(time + (1 - hop_low)), t_down100)

* without closing, peak from TRIP
let closed = t_close lt t_down100
let t_peak_from = closed * t_close + (1 - closed) * t_release
meas tran v_close_peak max v(vddint) from=$&t_peak_from to=$&t_down100

* ---------------------------------------------------------------------------
* up-hop at 10 uA
* ---------------------------------------------------------------------------
meas tran t_up when v(sel_lo)=v(half) fall=1
let t_up300 = t_up + 300e-9
meas tran v_up300 find v(vddint) at=$&t_up300

* ---------------------------------------------------------------------------
* request with VDDINT already below VMID
* ---------------------------------------------------------------------------
meas tran t_low when v(fire)=v(half) rise=2
meas tran t_low_trip when v(trip)=v(half) rise=2
meas tran t_low_rep when v(xh.xdut.rep)=v(half) rise=2
meas tran v_low_request find v(vddint) at=$&t_low

* ---------------------------------------------------------------------------
* up-hop and down-hop at 5 mA
* ---------------------------------------------------------------------------
meas tran t_heavy_up when v(sel_lo)=v(half) fall=2
let t_heavy_up300 = t_heavy_up + 300e-9
meas tran v_heavy_up300 find v(vddint) at=$&t_heavy_up300
meas tran t_heavy_down when v(fire)=v(half) rise=3
let t_heavy_down50 = t_heavy_down + 50e-9
let t_heavy_down300 = t_heavy_down + 300e-9
meas tran v_heavy_down50 find v(vddint) at=$&t_heavy_down50
meas tran v_heavy_down300 find v(vddint) at=$&t_heavy_down300
meas tran v_heavy_down_min min v(vddint) from=$&t_heavy_down to=$&t_heavy_down300

* loop closing after the 5 mA release
let t_heavy_down100 = t_heavy_down + 100e-9
let trip_high = (v(xh.xdut.trip_int) gt v(half)) * (time gt t_heavy_down)
let t_heavy_release = min(vecmin(time + (1 - trip_high)), t_heavy_down100)
let hop_high = (v(xh.xdut.hop) gt v(half)) * (time gt t_heavy_release)
let t_heavy_hop_high = min(vecmin(time + (1 - hop_high)), t_heavy_down100)
let hop_low = (v(xh.xdut.hop) lt v(half)) * (time gt t_heavy_hop_high)
let t_heavy_close = min(vecmin(time + (1 - hop_low)), t_heavy_down100)

* without closing, peak from TRIP
let closed = t_heavy_close lt t_heavy_down100
let t_heavy_peak_from = closed * t_heavy_close + (1 - closed) * t_heavy_release
meas tran v_heavy_close_peak max v(vddint) from=$&t_heavy_peak_from to=$&t_heavy_down100

meas tran err_max max v(err) from=30n to=1780n

* ---------------------------------------------------------------------------
* outputs parked at the bridges' unknown level (mid-rail) for 1 ns or more
* ---------------------------------------------------------------------------
let unknown_outputs = 0
foreach out sel_lo fire ready reject err
  let parked = abs(v($out) - v(half)) lt 0.1 * v(half)
  let parked_time = integ(parked)
  if parked_time[length(parked_time) - 1] gt 1e-9
    let unknown_outputs = unknown_outputs + 1
    echo "unknown output: $out"
  end
end

* ---------------------------------------------------------------------------
* error count
* ---------------------------------------------------------------------------
let vdd_half = v(half)[0]
let errors = 0
let e_down50 = abs(v_down50 - 1.1) gt 0.033
let e_down_min = v_down_min lt 1.067
let e_ready = t_ready lt t_trip
let e_reject = reject_max lt vdd_half
let e_reject_level = sel_min lt vdd_half
let e_reject_ready = ready_at_reject gt vdd_half
let e_up = abs(v_up300 - 1.4) gt 0.02 * 1.4
let e_low_trip = t_low_trip gt t_low_rep
let e_heavy_up = abs(v_heavy_up300 - 1.4) gt 0.02 * 1.4
let e_heavy_down = abs(v_heavy_down300 - 1.1) gt 0.02 * 1.1
let e_err = err_max gt vdd_half
let e_unknown = unknown_outputs gt 0
foreach check e_down50 e_down_min e_ready e_reject e_reject_level e_reject_ready e_up e_low_trip e_heavy_up e_heavy_down e_err e_unknown
  if $check
    let errors = errors + 1
    echo "failed check: $check"
  end
end

let down_v50_v = v_down50
let down_vmin_v = v_down_min
let up_v300_v = v_up300
let low_request_v = v_low_request
let low_trip_ns = (t_low_trip - t_low) * 1e9
let heavy_up_v300_v = v_heavy_up300
let heavy_down_v300_v = v_heavy_down300
let heavy_v50_err_mv = abs(v_heavy_down50 - 1.1) * 1e3
let heavy_vmin_v = v_heavy_down_min
let close_ns = (t_close - t_release) * 1e9
let peak_after_close_v = v_close_peak
let heavy_close_ns = (t_heavy_close - t_heavy_release) * 1e9
let heavy_peak_after_close_v = v_heavy_close_peak
echo "errors = $&errors"
echo "down_v50_v = $&down_v50_v"
echo "down_vmin_v = $&down_vmin_v"
echo "up_v300_v = $&up_v300_v"
echo "low_request_v = $&low_request_v"
echo "low_trip_ns = $&low_trip_ns"
let low_rep_ns = (t_low_rep - t_low) * 1e9
echo "low_rep_ns = $&low_rep_ns"
echo "heavy_up_v300_v = $&heavy_up_v300_v"
echo "heavy_down_v300_v = $&heavy_down_v300_v"
echo "heavy_v50_err_mv = $&heavy_v50_err_mv"
echo "heavy_vmin_v = $&heavy_vmin_v"
echo "close_ns = $&close_ns"
echo "peak_after_close_v = $&peak_after_close_v"
echo "heavy_close_ns = $&heavy_close_ns"
echo "heavy_peak_after_close_v = $&heavy_peak_after_close_v"
echo "unknown_outputs = $&unknown_outputs"
.endc
