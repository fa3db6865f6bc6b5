frequency and amplitude of the whole macro at the code ends
* =============================================================================
* tuning.sp
* Steady oscillation and device stress at codes 0 and 63
* =============================================================================

.include $ROOT/circuits/vco.sp
.param code=0
.param pd_at=1
.include $ROOT/benches/macro_drive.sp

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(xvco.la) v(xvco.lb) v(lo_p) v(lo_n) v(div4) v(xvco.tail) v(xvco.xbuf.tail)
+ v(xvco.xdiv.gate_p) v(xvco.xdiv.front_p) v(xvco.xdiv.gate_n) v(xvco.xdiv.front_n)
foreach code 0 63
  alterparam code=$code
  reset
  tran 4p 100n
  let vd   = v(xvco.la) - v(xvco.lb)
  let vlo  = v(lo_p) - v(lo_n)
  let vdiv = v(div4)
  wrdata tuning_{$code}.txt vd vlo vdiv

  * Terminal voltages for the stress check, whole run
  let la        = v(xvco.la)
  let lb        = v(xvco.lb)
  let tail      = v(xvco.tail)
  let lo_p      = v(lo_p)
  let lo_n      = v(lo_n)
  let buf_tail  = v(xvco.xbuf.tail)
  let div_gp    = v(xvco.xdiv.gate_p)
  let div_op    = v(xvco.xdiv.front_p)
  let div_gn    = v(xvco.xdiv.gate_n)
  let div_on    = v(xvco.xdiv.front_n)
  wrdata stress_{$code}.txt la lb tail lo_p lo_n buf_tail div_gp div_op div_gn div_on
end
.endc
.end
