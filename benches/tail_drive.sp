* =============================================================================
* tail_drive.sp
* Tail block with its release loads and radio-side sources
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
*
* In both, the CML buffer hangs on the reference node as in the macro.

* The pair and the buffer, for configurations whose library holds neither
* (signoff/tail.toml); where the library holds them, signoff supplies its own
* netlists instead.
.include $ROOT/circuits/pair.sp
.include $ROOT/circuits/cmlbuf.sp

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

* CML buffer, inputs at the tank's DC level and outputs on the LO loads. Its
* 90 by 1.5 um mirror device shares the reference node, a third more gate area
* than the tail's own, and its drain waits behind the buffer's power-down
* switch until pd falls. The inputs sit on vdd, outside the pair's senses.
xbuf   vdd     vdd     lo_p    lo_n    ref     pd      vdd     0       cmlbuf
clop   lo_p    0       100f
clon   lo_n    0       100f
