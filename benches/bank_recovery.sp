bank_recovery
* =============================================================================
* bank_recovery.sp
* Bank capacitance through release and code steps
* =============================================================================

.param amp=1.0 fdrive=2.44e9 rsource=10
.param trel=2n tup=122n tdown=222n edge=100p
.param pd0=1 code0=0 code1=1 code2=0

* =============================================================================
* Supplies and controls
* =============================================================================

vsup  vdd  0  dc {vdd}
vgnd  vss  0  dc 0

* pd released at trel, code 0 to 63 at tup and back to 0 at tdown. Every bit
* switches at once. Each off bit reads high while its line recovers, so the
* whole bank's error bounds every bit's. The settled runs hold pd low and the
* code fixed.
vpd   pd_s   0  pwl(0 {pd0*vdd} {trel} {pd0*vdd} {trel+edge} 0)
vcode code_s 0  pwl(0 {code0*vdd} {tup} {code0*vdd} {tup+edge} {code1*vdd} {tdown} {code1*vdd} {tdown+edge} {code2*vdd})
rpd   pd_s   pd  1k
rb0   code_s b0  1k
rb1   code_s b1  1k
rb2   code_s b2  1k
rb3   code_s b3  1k
rb4   code_s b4  1k
rb5   code_s b5  1k

* =============================================================================
* Tank drive
* =============================================================================

* 1.0 V peak differential, near the macro's largest amplitude, on the tank's
* DC level through a source resistance of the coil's order. The admittance is
* read from the bank's own pins.
vla   la_s  0  dc {vdd} sin({vdd}  {amp/2} {fdrive})
vlb   lb_s  0  dc {vdd} sin({vdd} {-amp/2} {fdrive})
rla   la_s  la  {rsource}
rlb   lb_s  lb  {rsource}

xdut  la lb b0 b1 b2 b3 b4 b5 pd vdd vss  bank

* KLU as a netlist option, since each reset drops one set in .control
.options klu

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save la lb vla#branch vlb#branch pd b5 xdut.gate5 xdut.xb5u0.na xdut.xb5u0.nb

* =============================================================================
* Settled references
* =============================================================================

* From the operating point with pd low, so every line starts at its bias
foreach code 0 63
  let level = $code/63
  alterparam pd0 = 0
  alterparam code0 = $&level
  alterparam code1 = $&level
  alterparam code2 = $&level
  reset
  tran 10p 30n 0 10p
  let vd = v(la) - v(lb)
  let id = (i(vlb) - i(vla))/2
  wrdata settled_{$code}.txt vd id
  destroy
end

* =============================================================================
* Release, code on, code off
* =============================================================================

alterparam pd0 = 1
alterparam code0 = 0
alterparam code1 = 1
alterparam code2 = 0
reset
tran 10p 342n 0 10p
let vd = v(la) - v(lb)
let id = (i(vlb) - i(vla))/2
let vpd = v(pd)
let vcode = v(b5)
let gate5 = v(xdut.gate5)
let na5 = v(xdut.xb5u0.na)
let nb5 = v(xdut.xb5u0.nb)
wrdata recovery.txt vd id vpd vcode gate5 na5 nb5
.endc

.end
