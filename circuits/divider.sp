* =============================================================================
* divider.sp
* Self-biased input inverters and TSPC divide-by-four
* =============================================================================

* =============================================================================
* Logic inverter
* =============================================================================

.subckt divider_inv in out vdd vss wn=1u wp=2u
xmn out in vss vss sg13_lv_nmos w={wn} l=0.13u ng=1
xmp out in vdd vdd sg13_lv_pmos w={wp} l=0.13u ng=1
.ends divider_inv

* =============================================================================
* Self-biased input inverter
* =============================================================================

* The feedback resistor ends on its own port fb, which the divider ties to gate.
* A bench can then break the bias loop there without a test element in the block.
* The clamp pulls out, and through the feedback resistor also gate, to vdd in
* power-down. The coupling cap then holds no charge, and the clock of the first
* TSPC stage is held high as its reset needs.
.subckt divider_front tank gate fb out pd pdb vdd vss
xcc   tank  gate  cap_cmim w=5.6u l=5.6u                   $ 48 fF, passes 0.55 (tt) to 0.7 (ss) of the swing
xrf   out   fb    vss   rppd w=0.5u l=77u                  $ 40 kohm, loop crossover 220 to 380 MHz, PM 80 deg
xmn   out   gate  nfoot vss sg13_lv_nmos w=5u l=0.13u ng=2   $ gain 1.5 at 2.8 GHz at ss -20 C, 3 um gave 1.25
xmp   out   gate  phead vdd sg13_lv_pmos w=8u l=0.13u ng=2   $ Wp/Wn 1.6 from 13 against 21 uA/um at 0.6 V
xmnf  nfoot pdb   vss   vss sg13_lv_nmos w=10u l=0.13u ng=4  $ footer twice xmn, costs little gain
xmpf  phead pd    vdd   vdd sg13_lv_pmos w=16u l=0.13u ng=4  $ header twice xmp, costs little gain
xmcl  out   pdb   vdd   vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 $ clamp, only leakage to hold
cbp   gate  vss   1f                                       $ wire load, bottom plate and route
.ends divider_front

* =============================================================================
* TSPC divide-by-two
* =============================================================================

* In power-down the clock is held high, a is pulled low and b high, so q is
* driven low and every node is static.
.subckt divider_tspc clk q pd pdb vdd vss
xm1   n1    q     vdd   vdd sg13_lv_pmos w=2u l=0.13u ng=1  $ two in series, four times xm3
xm2   a     clk   n1    vdd sg13_lv_pmos w=2u l=0.13u ng=1  $ as xm1
xm3   a     q     vss   vss sg13_lv_nmos w=0.5u l=0.13u ng=1 $ minimum useful, keeps q lightly loaded
xm4   b     clk   vdd   vdd sg13_lv_pmos w=1u l=0.13u ng=1  $ toggles to 4.8 GHz at ss -20 C, 1.08 V (delay table)
xm5   b     a     n2    vss sg13_lv_nmos w=1u l=0.13u ng=1  $ evaluate stack, 375 uA/um full on
xm6   n2    clk   vss   vss sg13_lv_nmos w=1u l=0.13u ng=1  $ evaluate stack, as xm5
xm7   q     b     vdd   vdd sg13_lv_pmos w=2u l=0.13u ng=1  $ 170 against 375 uA/um full on, so twice xm8
xm8   q     clk   n3    vss sg13_lv_nmos w=1u l=0.13u ng=1  $ output stack
xm9   n3    b     vss   vss sg13_lv_nmos w=1u l=0.13u ng=1  $ output stack
xmra  a     pd    vss   vss sg13_lv_nmos w=0.3u l=0.13u ng=1 $ reset, only leakage to hold
xmrb  b     pdb   vdd   vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 $ reset, only leakage to hold
.ends divider_tspc

* =============================================================================
* Divider
* =============================================================================

.subckt divider inp inn pd div4 vdd vss

* Power-down
xpdb  pd    pdb   vdd vss divider_inv wn=0.5u wp=1u       $ drives four gates, speed is no concern

* Input inverters
xfp   inp   gate_p gate_p front_p pd pdb vdd vss divider_front
xfn   inn   gate_n gate_n front_n pd pdb vdd vss divider_front
cwp   inp   vss   2f                                      $ wire load, tank to coupling cap
cwn   inn   vss   2f                                      $ wire load, tank to coupling cap

* Squaring inverters
xsqp  front_p sq    vdd vss divider_inv wn=1.5u wp=2.4u    $ fan-out 1.4, 1 um left clk1 at 0.8 V at ss -20 C
xsq2  sq    clk1  vdd vss divider_inv wn=2u wp=3.2u        $ drives 5 um of TSPC gate
xsqn  front_n dummy vdd vss divider_inv wn=1.5u wp=2.4u    $ matched load on the inn side
xdgn  vss   dummy vss vss sg13_lv_nmos w=2u l=0.13u ng=1   $ gate of xsq2 copied, draws no current
xdgp  vdd   dummy vdd vdd sg13_lv_pmos w=3.2u l=0.13u ng=1 $ gate of xsq2 copied, draws no current
cwq   sq    vss   1f                                       $ wire load
cwd   dummy vss   1f                                       $ wire load, matches cwq
cwc   clk1  vss   1f                                       $ wire load, clock route

* Divide by four
xd1   clk1  q1    pd pdb vdd vss divider_tspc
xck2  q1    clk2  vdd vss divider_inv wn=1u wp=2u         $ holds clk2 high in power-down
xd2   clk2  q2    pd pdb vdd vss divider_tspc

* Output buffer
xob1  q2    q2b   vdd vss divider_inv wn=0.5u wp=1u       $ light load on the dynamic q2
xob2  q2b   div4  vdd vss divider_inv wn=1.5u wp=3u       $ 20 fF is about ten of its own gates
.ends divider
