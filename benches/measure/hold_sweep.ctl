* ----------------------------------------------------------------------------
* hold_sweep.ctl  Held pass current against the load's need at 1.1 V
* ----------------------------------------------------------------------------
* FIRE at 40 ns, as set by the testbench, and VDDINT at 1.1 V from 45 ns. The
* held current is read 20 ns after FIRE, where the sequencer lowers FIRE and
* the loop closes. The load, minimum load included, is resistive, so it needs
* i_pre*v_held/v_pre.
.control
foreach load 10u 100u 1m 5m
  alterparam iload = $load
  reset
  save v(vddint) @m.xpass.xmm.msky130_fd_pr__pfet_01v8[id]
  tran 0.05n 62n

  * pass current before the request and at the loop's closing
  let i_pass = @m.xpass.xmm.msky130_fd_pr__pfet_01v8[id]
  meas tran i_pre find i_pass at=39n
  meas tran v_pre find v(vddint) at=39n
  meas tran i_held find i_pass at=60n
  meas tran v_held find v(vddint) at=60n

  * the load's need at the held level
  let i_need = i_pre*v_held/v_pre
  let err_ua = (i_held - i_need)*1e6
  let err_pct = 100*(i_held - i_need)/i_need
  echo "held_err_ua_$load = $&err_ua"
  echo "held_err_pct_$load = $&err_pct"
end
.endc
