tail mirror current steps and settling
* =============================================================================
* tail_block.sp
* Tail current at each code[5:4] and after release
* =============================================================================

* Tail node held at its running level, about VDD less the pair's VGS
vsup   vdd     0       {vdd}
vtail  tailsrc 0       {vdd-0.6}
rtail  tailsrc tail    1
vrad   vradio  0       {vdd}
iiref  vradio  iref    pwl(0 0 100p 50u)
riref  iref    vradio  2meg
ciref  iref    0       50f
vpd    pdsrc   0       pwl(0 {vdd} 100p 0)
rpd    pdsrc   pd      500
.param bit4=0 bit5=0
vb4    b4      0       {vdd*bit4}
vb5    b5      0       {vdd*bit5}
xdut   iref pd b4 b5 tail vdd 0 tail

.control
set num_threads=1
let setting = 0
repeat 4
  let b4 = setting - 2*floor(setting/2)
  let b5 = floor(setting/2)
  alterparam bit4 = $&b4
  alterparam bit5 = $&b5
  reset
  tran 20p 60n
  let itail = -i(vtail)
  meas tran settled avg itail from=50n to=60n > /dev/null
  let target = 0.9*settled
  meas tran rise when itail=target rise=1 > /dev/null
  let i_ma = settled*1e3
  let t_ns = rise*1e9
  let code54 = 10*b5 + b4
  echo "code54 $&code54"
  echo "i_tail_ma = $&i_ma"
  echo "tail_settle_ns = $&t_ns"
  let setting = setting + 1
end
.endc
.end
