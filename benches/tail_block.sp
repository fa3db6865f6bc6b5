tail mirror current steps, settling and noise
* =============================================================================
* tail_block.sp
* Tail current, release settling and current noise
* =============================================================================

* Tail node held at its running level, about VDD less the pair's VGS. The
* noiseless sense gives the tail current as a voltage for .noise.
vsup   vdd     0       {vdd}
vtail  tail    0       {vdd-0.6}
hsense sense   0       vtail 1
vrad   vradio  0       {vdd}
iiref  vradio  iref    pwl(0 {iref0} 100p 50u) ac 1
riref  iref    vradio  2meg
ciref  iref    0       50f
vpd    pdsrc   0       pwl(0 {pd0} 100p 0)
rpd    pdsrc   pd      500
.param bit3=0 bit4=0 bit5=0 iref0=0 pd0={vdd}
vb3    b3      0       {vdd*bit3}
vb4    b4      0       {vdd*bit4}
vb5    b5      0       {vdd*bit5}
xdut   iref pd b3 b4 b5 tail ref vdd 0 tail

.control
set num_threads=1
save vtail#branch

* Current, settling and overshoot at each code[5:3]
* A failed measure keeps its old value, so each one is preset to -1 and a
* negative figure marks a failure.
let setting = 0
repeat 8
  let b3 = setting - 2*floor(setting/2)
  let b4 = floor(setting/2) - 2*floor(setting/4)
  let b5 = floor(setting/4)
  alterparam bit3 = $&b3
  alterparam bit4 = $&b4
  alterparam bit5 = $&b5
  reset
  tran 20p 120n
  let itail = -i(vtail)
  let settled = -1
  let rise = -1
  let peak = -1
  meas tran settled avg itail from=100n to=120n > /dev/null
  meas tran peak max itail from=0 to=120n > /dev/null
  let target = 0.9*settled
  meas tran rise when itail=target rise=1 > /dev/null
  let i_ma = settled*1e3
  let t_ns = rise*1e9
  let over = peak/settled
  if rise < 0 | settled <= 0 | peak < 0
    let t_ns = -1
    let over = -1
  end
  set which = "$&setting"
  echo "i_tail_ma = $&i_ma"
  echo "i_tail_{$which}_ma = $&i_ma"
  echo "tail_settle_ns = $&t_ns"
  echo "tail_overshoot = $&over"
  let setting = setting + 1
end

* Current noise at 1 MHz, code[5:3] = 010
alterparam bit3 = 0
alterparam bit4 = 1
alterparam bit5 = 0
alterparam iref0 = 50u
alterparam pd0 = 0
reset
noise v(sense) iiref dec 1 1meg 1meg 1
setplot
let i_noise_pa = onoise_spectrum*1e12
echo "i_noise_1mhz_pa = $&i_noise_pa"
.endc
.end
