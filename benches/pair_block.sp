start-up loop gain of the pair against the tank
* =============================================================================
* pair_block.sp
* Small-signal loop gain and capacitance of the pair at codes 0 and 63
* =============================================================================

.include $ROOT/circuits/coil.sp

.param code=0
.param bit={floor(code/63)}

vsup  vdd  0    {vdd}
iiref vdd  iref 50u
vbits bits 0    {vdd*bit}

* Pair on its own tail, tank nodes held at VDD and driven differentially
vpa   pa   vdd  dc 0 ac 0.5
vpb   pb   vdd  dc 0 ac 0.5 180
xpair pa pb ptail 0 pair
xtail iref 0 bits bits bits ptail bias vdd 0 tail

* Tank with its loads at the same code, wire loads left out
xcoil ta tb vdd 0 coil
xbank ta tb bits bits bits bits bits bits 0 vdd 0 bank
xbuf  ta tb lop lon bias 0 vdd 0 cmlbuf
xdiv  ta tb 0 div4 vdd 0 divider
clop  lop  0    100f
clon  lon  0    100f
cdiv  div4 0    20f
iinj  tb   ta   dc 0 ac 1

.control
set num_threads=1
foreach code 0 63
  alterparam code=$code
  reset
  ac lin 701 1.8e9 3.2e9
  let ypair = (i(vpb) - i(vpa))/2
  let ytank = 1/(v(ta) - v(tb))
  let btotal = imag(ypair + ytank)
  meas ac f0 when btotal=0 cross=1 > /dev/null
  let gpair = real(ypair)
  let gtank = real(ytank)
  let cpair = imag(ypair)/(2*pi*frequency)
  meas ac pair_g find gpair at=f0 > /dev/null
  meas ac tank_g find gtank at=f0 > /dev/null
  meas ac pair_c find cpair at=f0 > /dev/null
  let loop = -pair_g/tank_g
  let f_ghz = f0/1e9
  let c_ff = pair_c*1e15
  let rp = 1/tank_g
  echo "loop_gain = $&loop"
  echo "f_small_ghz = $&f_ghz"
  echo "c_pair_ff = $&c_ff"
  echo "rp_tank_ohm = $&rp"
end
.endc
.end
