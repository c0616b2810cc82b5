* ----------------------------------------------------------------------------
* downhop.ctl  Down-hop figures from the saved waveforms
* ----------------------------------------------------------------------------
.control
* request edge and crossings; a crossing that never comes reads as the end
* of the 100 ns window, so a failed hop prints a failing figure
meas tran t_req when v(fire)=v(half) rise=1
let t_end = t_req + 100e-9
let after = time gt t_req
let below = (v(vddint) lt 1.115) * after
let t_115 = min(vecmin(time + (1 - below)), t_end)
let mid_high = (v(xh.xdut.mid) gt v(half)) * after
let t_mid = min(vecmin(time + (1 - mid_high)), t_end)
let rep_high = (v(xh.xdut.rep) gt v(half)) * after
let t_rep = min(vecmin(time + (1 - rep_high)), t_end)
let trip_high = (v(xh.xdut.trip_int) gt v(half)) * after
let t_trip = min(vecmin(time + (1 - trip_high)), t_end)
let t50 = t_req + 50e-9
let t_rel20 = t_trip + 20e-9
meas tran v50 find v(vddint) at=$&t50
meas tran vmin min v(vddint) from=$&t_req to=$&t_end
meas tran v_rel find v(vddint) at=$&t_trip
meas tran v_rel20 find v(vddint) at=$&t_rel20
meas tran vmid_x find v(xh.xdut.vmid) at=$&t_mid

* landing: dropper current down to 5% of its value at the trip
let i_drop = i(v.xh.vdrop)
meas tran i_trip find i_drop at=$&t_trip
let i_5 = 0.05 * i_trip
let faded = (i_drop lt i_5) * (time gt t_trip)
let t_land = min(vecmin(time + (1 - faded)), t_end)
meas tran v_land find v(vddint) at=$&t_land

* pass current before the request and at the release
let i_pass = @m.xh.xdut.xpass.xmm.msky130_fd_pr__pfet_01v8[id]
let t_pre = t_req - 5e-9
meas tran i_pre find i_pass at=$&t_pre
meas tran i_rel find i_pass at=$&t_trip

* loop closing after the release
* HOP must be seen high after TRIP before its fall is taken, so a fall ahead of
* TRIP never counts as the closing.
let hop_high = (v(xh.xdut.hop) gt v(half)) * (time gt t_trip)
let t_hop_high = min(vecmin(time + (1 - hop_high)), t_end)
let hop_low = (v(xh.xdut.hop) lt v(half)) * (time gt t_hop_high)
let t_close = min(vecmin(time + (1 - hop_low)), t_end)

* without closing, peak from TRIP; without TRIP, from the request
let closed = t_close lt t_end
let tripped = t_trip lt t_end
let t_peak_from = tripped * (closed * t_close + (1 - closed) * t_trip) + (1 - tripped) * t_req
meas tran v_peak max v(vddint) from=$&t_peak_from to=$&t_end

* figures
let t_hop_ns = (t_115 - t_req) * 1e9
let v50_err_mv = abs(v50 - 1.1) * 1e3
let vmin_v = vmin
let landing_err_mv = abs(v_land - 1.1) * 1e3
let landing_v = v_land
let c1_window_ns = (t_mid - t_rep) * 1e9
let vmid_cross_v = vmid_x
let v_release_v = v_rel
let v_release20_v = v_rel20
let ipass_pre_ua = i_pre * 1e6
let ipass_release_ua = i_rel * 1e6
let close_ns = (tripped * (t_close - t_trip) + (1 - tripped) * (t_end - t_req)) * 1e9
let peak_after_close_v = v_peak
echo "t_hop_ns = $&t_hop_ns"
echo "v50_err_mv = $&v50_err_mv"
echo "vmin_v = $&vmin_v"
echo "landing_err_mv = $&landing_err_mv"
echo "landing_v = $&landing_v"
echo "c1_window_ns = $&c1_window_ns"
echo "vmid_cross_v = $&vmid_cross_v"
echo "v_release_v = $&v_release_v"
echo "v_release20_v = $&v_release20_v"
echo "ipass_pre_ua = $&ipass_pre_ua"
echo "ipass_release_ua = $&ipass_release_ua"
echo "close_ns = $&close_ns"
echo "peak_after_close_v = $&peak_after_close_v"
.endc
