startup of the whole macro at code 32
* =============================================================================
* startup.sp
* Release from power-down, wake-up and division at code 32
* =============================================================================

.include $ROOT/circuits/vco.sp
.param code=32
.param pd_at=1
.include $ROOT/benches/macro_drive.sp

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(xvco.la) v(xvco.lb) v(lo_p) v(lo_n) v(div4) i(vsup) i(viref)
tran 4p 220n
let vd   = v(xvco.la) - v(xvco.lb)
let vlo  = v(lo_p) - v(lo_n)
let vdiv = v(div4)
let isup = -i(vsup) + i(viref)
wrdata startup.txt vd vlo vdiv isup
.endc
.end
