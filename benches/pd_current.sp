power-down current of the whole macro after running
* =============================================================================
* pd_current.sp
* Current of every pin with pd asserted after 40 ns of oscillation
* =============================================================================

* Code 63 leaks most: every bank switch is on and every tail step enabled
.include $ROOT/circuits/vco.sp
.param code=63
.param pd_at=40n
.include $ROOT/benches/macro_drive.sp

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(xvco.la) v(xvco.lb) i(vsup) i(viref) i(vpd) i(vb0) i(vb1) i(vb2) i(vb3) i(vb4) i(vb5)
tran 4p 160n

* Net current into the macro from every source, vss being the return
let ipins = -i(vb0) - i(vb1) - i(vb2) - i(vb3) - i(vb4) - i(vb5) - i(vpd)
let isup  = -i(vsup) + i(viref) + ipins
let iref  = i(viref)
let vd    = v(xvco.la) - v(xvco.lb)
wrdata pd_current.txt isup iref ipins vd
.endc
.end
