power-down current of the whole macro after running
* =============================================================================
* pd_current.sp
* Supply current with pd asserted after 60 ns of oscillation
* =============================================================================

.include $ROOT/circuits/vco.sp
.param code=32
.param pd_at=60n
.include $ROOT/benches/macro_drive.sp

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(xvco.la) v(xvco.lb) i(vsup)
tran 4p 200n
let isup = -i(vsup)
let vd   = v(xvco.la) - v(xvco.lb)
wrdata pd_current.txt isup vd
.endc
.end
