bank_block
* =============================================================================
* bank_block.sp
* Bank capacitance, Q, step errors and device stress
* =============================================================================

.param c0=0 c1=0 c2=0 c3=0 c4=0 c5=0
.param amp=1.2 ftran=2.6e9

* =============================================================================
* Supplies and controls
* =============================================================================

vsup  vdd  0  dc {vdd}
vgnd  vss  0  dc 0

vpd   pd_s  0  dc 0
rpd   pd_s  pd  1k

vb0   b0_s  0  dc {vdd*c0}
vb1   b1_s  0  dc {vdd*c1}
vb2   b2_s  0  dc {vdd*c2}
vb3   b3_s  0  dc {vdd*c3}
vb4   b4_s  0  dc {vdd*c4}
vb5   b5_s  0  dc {vdd*c5}
rb0   b0_s  b0  1k
rb1   b1_s  b1  1k
rb2   b2_s  b2  1k
rb3   b3_s  b3  1k
rb4   b4_s  b4  1k
rb5   b5_s  b5  1k

* =============================================================================
* Differential probe
* =============================================================================

* Ideal sources at the tank nodes are the measurement itself
vla  la  0  dc {vdd} ac 0.5     sin({vdd}  {amp/2}  {ftran})
vlb  lb  0  dc {vdd} ac 0.5 180 sin({vdd} {-amp/2}  {ftran})

xdut  la lb b0 b1 b2 b3 b4 b5 pd vdd vss  bank

.control
set num_threads=1
set numdgt=10
option noinit
let omega = 2*pi*2.44e9

* =============================================================================
* Capacitance by code
* =============================================================================

foreach code 0 1 2 4 7 8 16 32 15 31 47 48 63
  let cv = $code
  let bit0 = cv - 2*floor(cv/2)
  let bit1 = floor(cv/2) - 2*floor(cv/4)
  let bit2 = floor(cv/4) - 2*floor(cv/8)
  let bit3 = floor(cv/8) - 2*floor(cv/16)
  let bit4 = floor(cv/16) - 2*floor(cv/32)
  let bit5 = floor(cv/32) - 2*floor(cv/64)
  alterparam c0 = $&bit0
  alterparam c1 = $&bit1
  alterparam c2 = $&bit2
  alterparam c3 = $&bit3
  alterparam c4 = $&bit4
  alterparam c5 = $&bit5
  reset
  save vla#branch vlb#branch
  ac lin 1 2.44e9 2.44e9
  let ydiff = -(i(vla) - i(vlb))/2
  let cff = imag(ydiff)/omega*1e15
  let qval = imag(ydiff)/real(ydiff)
  set cap_{$code} = "$&cff"
  set q_{$code} = "$&qval"
  destroy
end

let c_code0  = $cap_0
let c_code63 = $cap_63
let lsb      = $cap_1 - $cap_0
echo "c_code0_ff = $&c_code0"
echo "c_code63_ff = $&c_code63"
echo "lsb_ff = $&lsb"
echo "q_all_on = $q_63"
echo "q_all_off = $q_0"

* Bit steps against 2^k LSB
let step_1  = $cap_1  - $cap_0
let step_2  = $cap_2  - $cap_0
let step_4  = $cap_4  - $cap_0
let step_8  = $cap_8  - $cap_0
let step_16 = $cap_16 - $cap_0
let step_32 = $cap_32 - $cap_0
let errors = vector(6)*0
let errors[0] = abs(step_1/lsb  - 1)
let errors[1] = abs(step_2/lsb  - 2)
let errors[2] = abs(step_4/lsb  - 4)
let errors[3] = abs(step_8/lsb  - 8)
let errors[4] = abs(step_16/lsb - 16)
let errors[5] = abs(step_32/lsb - 32)
let dnl_max = maximum(errors)
echo "step_1_ff = $&step_1"
echo "step_2_ff = $&step_2"
echo "step_4_ff = $&step_4"
echo "step_8_ff = $&step_8"
echo "step_16_ff = $&step_16"
echo "step_32_ff = $&step_32"
echo "dnl_max_lsb = $&dnl_max"

let step_15_16 = $cap_16 - $cap_15
let step_31_32 = $cap_32 - $cap_31
let step_47_48 = $cap_48 - $cap_47
echo "step_15_16_ff = $&step_15_16"
echo "step_31_32_ff = $&step_31_32"
echo "step_47_48_ff = $&step_47_48"

* Steps the search counts on, in mean LSB over the whole range. The trims set
* the tail-step ones near 0.86; a step under half an LSB would leave a code
* that calibration can't reach.
let mean_lsb = ($cap_63 - $cap_0)/63
let steps = vector(5)
let steps[0] = ($cap_1 - $cap_0)/mean_lsb
let steps[1] = ($cap_8 - $cap_7)/mean_lsb
let steps[2] = step_15_16/mean_lsb
let steps[3] = step_31_32/mean_lsb
let steps[4] = step_47_48/mean_lsb
let min_step = minimum(steps)
let max_step = maximum(steps)
echo "min_step_lsb = $&min_step"
echo "max_step_lsb = $&max_step"

* =============================================================================
* Device stress in transient
* =============================================================================

foreach code 0 63
  let on = $code/63
  alterparam c0 = $&on
  alterparam c1 = $&on
  alterparam c2 = $&on
  alterparam c3 = $&on
  alterparam c4 = $&on
  alterparam c5 = $&on
  reset
  * One unit of each bit and the three trim units, since every unit of a bit
  * shares its gate and bias lines. Probes are written out by name, because
  * names built at run time do not reach the extracted netlist.
  save vdd pd b0 b1 b2 b3 b4 b5 xdut.nt0 xdut.drive0 xdut.drive1 xdut.drive2 xdut.drive3 xdut.drive4 xdut.drive5
  save xdut.nbit0 xdut.gate0 xdut.bias0 xdut.nbit1 xdut.gate1 xdut.bias1 xdut.nbit2 xdut.gate2 xdut.bias2 xdut.nbit3 xdut.gate3 xdut.bias3 xdut.nbit4 xdut.gate4 xdut.bias4 xdut.nbit5 xdut.gate5 xdut.bias5
  save xdut.xb0u0.na xdut.xb0u0.nb xdut.xb1u0.na xdut.xb1u0.nb xdut.xb2u0.na xdut.xb2u0.nb xdut.xb3u0.na xdut.xb3u0.nb xdut.xb4u0.na xdut.xb4u0.nb xdut.xb5u0.na xdut.xb5u0.nb xdut.xb3u7.na xdut.xb3u7.nb xdut.xb4u15.na xdut.xb4u15.nb xdut.xb5u31.na xdut.xb5u31.nb
  tran 2p 4n

  * Drivers, the gated supply and bias nodes all lie inside this span
  let top = max(maximum(v(vdd)), maximum(v(xdut.nt0)))
  let bottom = minimum(v(xdut.nt0))
  let top = max(top, max(max(maximum(v(b0)), maximum(v(xdut.nbit0))), max(maximum(v(xdut.gate0)), max(maximum(v(xdut.bias0)), maximum(v(xdut.drive0))))))
  let bottom = min(bottom, min(min(minimum(v(b0)), minimum(v(xdut.nbit0))), min(minimum(v(xdut.gate0)), min(minimum(v(xdut.bias0)), minimum(v(xdut.drive0))))))
  let top = max(top, max(max(maximum(v(b1)), maximum(v(xdut.nbit1))), max(maximum(v(xdut.gate1)), max(maximum(v(xdut.bias1)), maximum(v(xdut.drive1))))))
  let bottom = min(bottom, min(min(minimum(v(b1)), minimum(v(xdut.nbit1))), min(minimum(v(xdut.gate1)), min(minimum(v(xdut.bias1)), minimum(v(xdut.drive1))))))
  let top = max(top, max(max(maximum(v(b2)), maximum(v(xdut.nbit2))), max(maximum(v(xdut.gate2)), max(maximum(v(xdut.bias2)), maximum(v(xdut.drive2))))))
  let bottom = min(bottom, min(min(minimum(v(b2)), minimum(v(xdut.nbit2))), min(minimum(v(xdut.gate2)), min(minimum(v(xdut.bias2)), minimum(v(xdut.drive2))))))
  let top = max(top, max(max(maximum(v(b3)), maximum(v(xdut.nbit3))), max(maximum(v(xdut.gate3)), max(maximum(v(xdut.bias3)), maximum(v(xdut.drive3))))))
  let bottom = min(bottom, min(min(minimum(v(b3)), minimum(v(xdut.nbit3))), min(minimum(v(xdut.gate3)), min(minimum(v(xdut.bias3)), minimum(v(xdut.drive3))))))
  let top = max(top, max(max(maximum(v(b4)), maximum(v(xdut.nbit4))), max(maximum(v(xdut.gate4)), max(maximum(v(xdut.bias4)), maximum(v(xdut.drive4))))))
  let bottom = min(bottom, min(min(minimum(v(b4)), minimum(v(xdut.nbit4))), min(minimum(v(xdut.gate4)), min(minimum(v(xdut.bias4)), minimum(v(xdut.drive4))))))
  let top = max(top, max(max(maximum(v(b5)), maximum(v(xdut.nbit5))), max(maximum(v(xdut.gate5)), max(maximum(v(xdut.bias5)), maximum(v(xdut.drive5))))))
  let bottom = min(bottom, min(min(minimum(v(b5)), minimum(v(xdut.nbit5))), min(minimum(v(xdut.gate5)), min(minimum(v(xdut.bias5)), minimum(v(xdut.drive5))))))
  let vmax = max(0, top - bottom)

  * Unit switches
  let node_low = 10
  let vmax = max(vmax, max(maximum(abs(v(xdut.gate0) - v(xdut.xb0u0.na))), max(maximum(abs(v(xdut.gate0) - v(xdut.xb0u0.nb))), maximum(abs(v(xdut.xb0u0.na) - v(xdut.xb0u0.nb))))))
  let node_low = min(node_low, min(minimum(v(xdut.xb0u0.na)), minimum(v(xdut.xb0u0.nb))))
  let vmax = max(vmax, max(maximum(abs(v(xdut.gate1) - v(xdut.xb1u0.na))), max(maximum(abs(v(xdut.gate1) - v(xdut.xb1u0.nb))), maximum(abs(v(xdut.xb1u0.na) - v(xdut.xb1u0.nb))))))
  let node_low = min(node_low, min(minimum(v(xdut.xb1u0.na)), minimum(v(xdut.xb1u0.nb))))
  let vmax = max(vmax, max(maximum(abs(v(xdut.gate2) - v(xdut.xb2u0.na))), max(maximum(abs(v(xdut.gate2) - v(xdut.xb2u0.nb))), maximum(abs(v(xdut.xb2u0.na) - v(xdut.xb2u0.nb))))))
  let node_low = min(node_low, min(minimum(v(xdut.xb2u0.na)), minimum(v(xdut.xb2u0.nb))))
  let vmax = max(vmax, max(maximum(abs(v(xdut.gate3) - v(xdut.xb3u0.na))), max(maximum(abs(v(xdut.gate3) - v(xdut.xb3u0.nb))), maximum(abs(v(xdut.xb3u0.na) - v(xdut.xb3u0.nb))))))
  let node_low = min(node_low, min(minimum(v(xdut.xb3u0.na)), minimum(v(xdut.xb3u0.nb))))
  let vmax = max(vmax, max(maximum(abs(v(xdut.gate4) - v(xdut.xb4u0.na))), max(maximum(abs(v(xdut.gate4) - v(xdut.xb4u0.nb))), maximum(abs(v(xdut.xb4u0.na) - v(xdut.xb4u0.nb))))))
  let node_low = min(node_low, min(minimum(v(xdut.xb4u0.na)), minimum(v(xdut.xb4u0.nb))))
  let vmax = max(vmax, max(maximum(abs(v(xdut.gate5) - v(xdut.xb5u0.na))), max(maximum(abs(v(xdut.gate5) - v(xdut.xb5u0.nb))), maximum(abs(v(xdut.xb5u0.na) - v(xdut.xb5u0.nb))))))
  let node_low = min(node_low, min(minimum(v(xdut.xb5u0.na)), minimum(v(xdut.xb5u0.nb))))
  let vmax = max(vmax, max(maximum(abs(v(xdut.gate3) - v(xdut.xb3u7.na))), max(maximum(abs(v(xdut.gate3) - v(xdut.xb3u7.nb))), maximum(abs(v(xdut.xb3u7.na) - v(xdut.xb3u7.nb))))))
  let node_low = min(node_low, min(minimum(v(xdut.xb3u7.na)), minimum(v(xdut.xb3u7.nb))))
  let vmax = max(vmax, max(maximum(abs(v(xdut.gate4) - v(xdut.xb4u15.na))), max(maximum(abs(v(xdut.gate4) - v(xdut.xb4u15.nb))), maximum(abs(v(xdut.xb4u15.na) - v(xdut.xb4u15.nb))))))
  let node_low = min(node_low, min(minimum(v(xdut.xb4u15.na)), minimum(v(xdut.xb4u15.nb))))
  let vmax = max(vmax, max(maximum(abs(v(xdut.gate5) - v(xdut.xb5u31.na))), max(maximum(abs(v(xdut.gate5) - v(xdut.xb5u31.nb))), maximum(abs(v(xdut.xb5u31.na) - v(xdut.xb5u31.nb))))))
  let node_low = min(node_low, min(minimum(v(xdut.xb5u31.na)), minimum(v(xdut.xb5u31.nb))))
  echo "vmax_code{$code}_v = $&vmax"
  set vmax_{$code} = "$&vmax"

  * Off switch nodes must stay above vss to keep the junctions reverse biased
  if $code = 0
    echo "vnode_min_code0_v = $&node_low"
  end
  destroy
end
let vmax_device = max($vmax_0, $vmax_63)
echo "vmax_device_v = $&vmax_device"
.endc

.end
