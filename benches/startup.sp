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
+ v(xvco.xbank.gate0) v(xvco.xbank.gate1) v(xvco.xbank.gate2) v(xvco.xbank.gate3) v(xvco.xbank.gate4) v(xvco.xbank.gate5)
+ v(xvco.xbank.xb0u0_na) v(xvco.xbank.xb0u0_nb) v(xvco.xbank.xb1u0_na) v(xvco.xbank.xb1u0_nb) v(xvco.xbank.xb2u0_na) v(xvco.xbank.xb2u0_nb)
+ v(xvco.xbank.xb3u0_na) v(xvco.xbank.xb3u0_nb) v(xvco.xbank.xb4u0_na) v(xvco.xbank.xb4u0_nb) v(xvco.xbank.xb5u0_na) v(xvco.xbank.xb5u0_nb)
+ v(xvco.xbank.xb3u7_na) v(xvco.xbank.xb3u7_nb) v(xvco.xbank.xb4u15_na) v(xvco.xbank.xb4u15_nb) v(xvco.xbank.xb5u31_na) v(xvco.xbank.xb5u31_nb)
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

* Bank switches, by the extracted bank's net names
let gate0     = v(xvco.xbank.gate0)
let gate1     = v(xvco.xbank.gate1)
let gate2     = v(xvco.xbank.gate2)
let gate3     = v(xvco.xbank.gate3)
let gate4     = v(xvco.xbank.gate4)
let gate5     = v(xvco.xbank.gate5)
let xb0u0_na  = v(xvco.xbank.xb0u0_na)
let xb0u0_nb  = v(xvco.xbank.xb0u0_nb)
let xb1u0_na  = v(xvco.xbank.xb1u0_na)
let xb1u0_nb  = v(xvco.xbank.xb1u0_nb)
let xb2u0_na  = v(xvco.xbank.xb2u0_na)
let xb2u0_nb  = v(xvco.xbank.xb2u0_nb)
let xb3u0_na  = v(xvco.xbank.xb3u0_na)
let xb3u0_nb  = v(xvco.xbank.xb3u0_nb)
let xb4u0_na  = v(xvco.xbank.xb4u0_na)
let xb4u0_nb  = v(xvco.xbank.xb4u0_nb)
let xb5u0_na  = v(xvco.xbank.xb5u0_na)
let xb5u0_nb  = v(xvco.xbank.xb5u0_nb)
let xb3u7_na  = v(xvco.xbank.xb3u7_na)
let xb3u7_nb  = v(xvco.xbank.xb3u7_nb)
let xb4u15_na = v(xvco.xbank.xb4u15_na)
let xb4u15_nb = v(xvco.xbank.xb4u15_nb)
let xb5u31_na = v(xvco.xbank.xb5u31_na)
let xb5u31_nb = v(xvco.xbank.xb5u31_nb)
wrdata stress.txt la lb tail lo_p lo_n buf_tail div_gp div_op div_gn div_on
+ gate0 gate1 gate2 gate3 gate4 gate5
+ xb0u0_na xb0u0_nb xb1u0_na xb1u0_nb xb2u0_na xb2u0_nb xb3u0_na xb3u0_nb xb4u0_na xb4u0_nb xb5u0_na xb5u0_nb xb3u7_na xb3u7_nb xb4u15_na xb4u15_nb xb5u31_na xb5u31_nb
.endc
.end
