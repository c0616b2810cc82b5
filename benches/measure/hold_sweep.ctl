* ----------------------------------------------------------------------------
* hold_sweep.ctl  Held pass current against the load's need at 1.1 V
* ----------------------------------------------------------------------------
* FIRE at 40 ns and TRIP at 48 ns, as set by the testbench. The load,
* minimum load included, is resistive, so it needs i_pre*v_held/v_pre.
.control
foreach load 10u 100u 1m 5m
  alterparam iload = $load
  reset
  save v(vddint) @m.xpass.xmm.msky130_fd_pr__pfet_01v8_lvt[id] @m.xpass.xma.msky130_fd_pr__pfet_01v8_lvt[id]
  tran 0.05n 50n

  * pass current before the request and just before TRIP
  let i_pass = @m.xpass.xmm.msky130_fd_pr__pfet_01v8_lvt[id] + @m.xpass.xma.msky130_fd_pr__pfet_01v8_lvt[id]
  meas tran i_pre find i_pass at=39n
  meas tran v_pre find v(vddint) at=39n
  meas tran i_held find i_pass at=47.5n
  meas tran v_held find v(vddint) at=47.5n

  * the load's need at the held level
  let i_need = i_pre*v_held/v_pre
  let err_ua = (i_held - i_need)*1e6
  let err_pct = 100*(i_held - i_need)/i_need
  echo "held_err_ua_$load = $&err_ua"
  echo "held_err_pct_$load = $&err_pct"
end
.endc
