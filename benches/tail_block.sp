tail mirror current steps, release settling into the pair, and noise
* =============================================================================
* tail_block.sp
* Tail current, release settling under the macro's conditions, current noise
* =============================================================================

* Two set-ups of one tail block, chosen by .param load:
*
* load=0, held tail: the tail node held at its running level, about VDD less
*   the pair's VGS, by vtail through a noiseless 1 mohm. The pair's drains sit
*   at the same level, so the pair carries nothing and vtail takes the whole
*   tail current. The noiseless sense gives it as a voltage for .noise. The
*   currents at each code and the noise are read here.
*
* load=1, release as in the macro (circuits/vco.sp): vtail is cut off, the
*   pair is the tail's load with its drains held at VDD by a low-impedance
*   supply (no tank, so nothing oscillates), and the 10 pF tail capacitor
*   starts at VDD, where the power-down pull-up holds it. pd falls through its
*   driver's 500 ohm, the reference current starts with it, and the tail
*   current is the pair's, the current that the tank would see.

* The pair, for configurations whose library holds no pair (signoff/tail.toml);
* where the library holds it, signoff supplies its extracted netlist instead.
.include $ROOT/circuits/pair.sp

.param load=1 bit3=0 bit4=0 bit5=0 iref0=0 pd0={vdd}
.param trel=1n

vsup   vdd     0       {vdd}

* Held tail
vtail  thold   0       {vdd-0.6}
hsense sense   0       vtail 1
rhold  thold   tail    {1m + load*1e15} noisy=0

* Reference current from the radio and pd from the logic, released together
vrad   vradio  0       {vdd}
iiref  vradio  iref    pwl(0 {iref0} {trel} {iref0} {trel+100p} 50u) ac 1
riref  iref    vradio  2meg
ciref  iref    0       50f
vpd    pdsrc   0       pwl(0 {pd0} {trel} {pd0} {trel+100p} 0)
rpd    pdsrc   pd      500
vb3    b3      0       {vdd*bit3}
vb4    b4      0       {vdd*bit4}
vb5    b5      0       {vdd*bit5}
xdut   iref pd b3 b4 b5 tail ref vdd 0 tail

* Loads of the release, after the tail block, so that the mismatch samples
* draw the same values for the tail's devices as without them

* Pair, drains on the supply through zero-volt senses
vdrain dsup    0       {vdd - 0.6*(1-load)}
vla    dsup    la      0
vlb    dsup    lb      0
xpair  la lb tail 0 pair

* Tail capacitor, power-down pull-up and wire loads, as in circuits/vco.sp
xtcap0 tail    0       cap_cmim w=57.7u l=57.7u
xtcap1 tail    0       cap_cmim w=57.7u l=57.7u
xpdn   pdb     pd      0   0   sg13_lv_nmos w=0.5u l=0.13u
xpdp   pdb     pd      vdd vdd sg13_lv_pmos w=1u   l=0.13u
xtpu   tail    pdb     vdd vdd sg13_lv_pmos w=2u   l=0.13u
cwtail tail    0       10f
cwiref iref    0       15f

.control
set num_threads=1
save vtail#branch vla#branch vlb#branch pd tail

* Release into the pair at each code[5:3]. The time runs from pd crossing
* VDD/2 to the last time the pair's current rises through 90% of its final
* value, and the overshoot is its peak over the final value. When the boost
* ends, 25 to 46 ns after the release across the corners, the current steps up
* by 15 to 30% and decays over some 50 ns, so the final value is the mean over
* 130 to 150 ns, and the mean over 110 to 130 ns must agree with it within
* 0.5% (tail_final_drift), or the current has not settled and the figures are
* marked failed. A failed measure keeps its old value, so each one is preset
* to -1 and a negative figure marks a failure. The release runs first, on the
* deck's own parameters (load=1, pd0=VDD, iref0=0).
let setting = 0
repeat 8
  let b3 = setting - 2*floor(setting/2)
  let b4 = floor(setting/2) - 2*floor(setting/4)
  let b5 = floor(setting/4)
  alterparam bit3 = $&b3
  alterparam bit4 = $&b4
  alterparam bit5 = $&b5
  reset
  tran 100p 150n
  let ipair = i(vla) + i(vlb)
  let half = v(pd)[0]/2
  let released = -1
  let early = -1
  let settled = -1
  let rise = -1
  let peak = -1
  meas tran released when v(pd)=half fall=1 > /dev/null
  meas tran early avg ipair from=110n to=130n > /dev/null
  meas tran settled avg ipair from=130n to=150n > /dev/null
  meas tran peak max ipair from=0 to=150n > /dev/null
  let target = 0.9*settled
  meas tran rise when ipair=target cross=last > /dev/null
  let drift = abs(early - settled)/settled
  let t_ns = (rise - released)*1e9
  let over = peak/settled
  if rise < 0 | released < 0 | settled <= 0 | early <= 0 | peak < 0 | drift > 0.005
    let t_ns = -1
    let over = -1
  end
  echo "tail_settle_ns = $&t_ns"
  echo "tail_overshoot = $&over"
  echo "tail_final_drift = $&drift"
  let setting = setting + 1
end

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
