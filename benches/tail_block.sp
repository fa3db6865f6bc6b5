tail mirror current steps and current noise, held tail
* =============================================================================
* tail_block.sp
* Tail current at each code[5:3] and current noise, held tail
* =============================================================================

.include $ROOT/benches/tail_drive.sp

.control
set num_threads=1
save vtail#branch

* Tail current at each code[5:3], held tail, at the operating point: the
* settled current itself (a transient read at 100 to 120 ns still carried
* 0.35% of the boost's end at ss_hot)
alterparam load = 0
alterparam iref0 = 50u
alterparam pd0 = 0
let setting = 0
repeat 8
  let b3 = setting - 2*floor(setting/2)
  let b4 = floor(setting/2) - 2*floor(setting/4)
  let b5 = floor(setting/4)
  alterparam bit3 = $&b3
  alterparam bit4 = $&b4
  alterparam bit5 = $&b5
  reset
  op
  let i_ma = -i(vtail)*1e3
  set which = "$&setting"
  echo "i_tail_ma = $&i_ma"
  echo "i_tail_{$which}_ma = $&i_ma"
  let setting = setting + 1
end

* Current noise at 1 MHz, code[5:3] = 010, held tail
alterparam load = 0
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
