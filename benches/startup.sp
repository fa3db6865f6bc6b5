startup of the whole macro at code 32
* =============================================================================
* startup.sp
* Release from power-down, wake-up and division at code 32
* =============================================================================

.include $ROOT/circuits/vco.sp
.param code=32
.param held=1
.param release=100p
.param pd_at=1
.param kick_at=75p
.param kickq=50f
.include $ROOT/benches/macro_drive.sp

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* Tank capacitance in power-down, from the slope of the differential
* susceptance at resonance (dB/dw = 2 C there). The seed's charge is C times
* 50 uV, moved across the tank in the 25 ps before pd starts to fall at 100 ps.
ac lin 801 1.6e9 3.6e9
let ytank = 1/(v(xvco.la) - v(xvco.lb))
let btank = imag(ytank)
meas ac f_pd when btank=0 cross=1
let f_lo = f_pd*0.995
let f_hi = f_pd*1.005
meas ac b_lo find btank at=f_lo
meas ac b_hi find btank at=f_hi
let c_pd = (b_hi - b_lo)/(2*pi*(f_hi - f_lo))/2
let seed_q = c_pd*50u
let c_pd_ff = c_pd*1e15
let f_pd_ghz = f_pd/1e9
echo "c_pd_ff = $&c_pd_ff"
echo "f_pd_ghz = $&f_pd_ghz"
alterparam kickq = $&seed_q
reset

* Steps of 8 ps, twice the steady benches' step. This bench gives no
* frequency figure, and at ss_hot the wake-up moved by 0.05% against 4 ps.
save v(xvco.la) v(xvco.lb) v(lo_p) v(lo_n) v(div4) i(vsup) i(viref) v(xvco.tail) v(xvco.xbuf.tail)
+ v(xvco.xdiv.gate_p) v(xvco.xdiv.front_p) v(xvco.xdiv.gate_n) v(xvco.xdiv.front_n)
option method=trap
option klu
tran 8p 200.1n 0 8p
let vd   = v(xvco.la) - v(xvco.lb)
let vlo  = v(lo_p) - v(lo_n)
let vdiv = v(div4)
let isup = -i(vsup) + i(viref)
wrdata startup.txt vd vlo vdiv isup

* Terminal voltages for the stress check, whole start-up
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
wrdata stress.txt la lb tail lo_p lo_n buf_tail div_gp div_op div_gn div_on
.endc
.end
