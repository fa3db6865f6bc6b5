* =============================================================================
* tail.sp
* Tail current mirror with code steps and power-down
* =============================================================================

* -----------------------------------------------------------------------------
* One 0.1 mA slice
* -----------------------------------------------------------------------------

* The switch sits above the mirror device, so in power-down the long device is
* stacked under an off short device and its gate is pulled to vss as well.
.subckt tail_slice out gate en vss
xmirror mid gate vss vss sg13_lv_nmos w=9u l=1.5u ng=2    ; two fingers of the diode, gm/ID near 6
xswitch out en mid vss sg13_lv_nmos w=10u l=0.13u ng=2    ; about 10 mV drop at 0.1 mA
.ends tail_slice

* -----------------------------------------------------------------------------
* Static gates for the enables
* -----------------------------------------------------------------------------

.subckt tail_inv a y vdd vss
xp y a vdd vdd sg13_lv_pmos w=1u l=0.13u     ; static, twice xn for a mid-rail trip
xn y a vss vss sg13_lv_nmos w=0.5u l=0.13u   ; static, least leakage
.ends tail_inv

.subckt tail_nor2 a b y vdd vss
xpa mid a vdd vdd sg13_lv_pmos w=2u l=0.13u   ; stacked pair at twice the inverter
xpb y b mid vdd sg13_lv_pmos w=2u l=0.13u     ; as xpa
xna y a vss vss sg13_lv_nmos w=0.5u l=0.13u   ; static, least leakage
xnb y b vss vss sg13_lv_nmos w=0.5u l=0.13u   ; as xna
.ends tail_nor2

.subckt tail_slowinv a y vdd vss
xp y a vdd vdd sg13_lv_pmos w=0.5u l=2u   ; long, sets the boost length with cdl0
xn y a vss vss sg13_lv_nmos w=0.5u l=0.13u  ; discharges cdl0 at once when pd rises
.ends tail_slowinv

* -----------------------------------------------------------------------------
* Tail block
* -----------------------------------------------------------------------------

.subckt tail iref pd b3 b4 b5 tail ref vdd vss

* Reference and power-down clamp
xref   ref  ref  vss vss sg13_lv_nmos w=4.5u l=1.5u    ; 6.75 um2 and gm/ID near 6, for low flicker and about 1.2% sigma
xclamp ref  pd   vss vss sg13_lv_nmos w=1u l=0.13u     ; holds the mirror gate low in power-down

* Release boost
* For a few ns after pd falls, the reference current is steered into a small
* copy of the diode, whose fast mirror feeds 7.5 times the reference into
* the slice gates through seven diode units. The gates then charge at
* 0.375 mA while their voltage stays near the final density, and the boost ends
* with little error whatever the corner.
xdl0   pd    dl0   vdd vss tail_slowinv
xcdl0  dl0   vss   cap_cmim w=11.3u l=11.3u            ; 192 fF, about 18 ns of boost at tt
xdl1   dl0   dl1   vdd vss tail_inv
xdl2   dl1   pdlb  vdd vss tail_inv
xshot  pd    pdlb  boost  vdd vss tail_nor2
xshotb boost boostb vdd vss tail_inv

* Reference steering
xtmn   iref  boostb ref   vss sg13_lv_nmos w=2u l=0.13u    ; pin to the diode, outside the boost
xtmp   iref  boost  ref   vdd sg13_lv_pmos w=4u l=0.13u    ; as xtmn, for the upper half of the range
xtfn   iref  boost  fast  vss sg13_lv_nmos w=2u l=0.13u    ; pin to the fast copy, during the boost
xtfp   iref  boostb fast  vdd sg13_lv_pmos w=4u l=0.13u    ; as xtfn
xfast  fast  fast   vss   vss sg13_lv_nmos w=4.5u l=1.5u   ; one diode unit, 0.2 pF with xfmir
xfclmp fast  boostb vss   vss sg13_lv_nmos w=2u l=0.13u    ; cuts the fast copy off when the boost ends
xfmir  pgate fast   vss   vss sg13_lv_nmos w=9u l=1.5u ng=2  ; two units, 0.1 mA

* PMOS mirror into the slice gates, 3.75 to one
xpdio  pgate pgate  psrc1 vdd sg13_lv_pmos w=12u l=0.35u       ; 0.1 mA, low VSD for 1.08 V
xpmir  ref   pgate  psrc2 vdd sg13_lv_pmos w=45u l=0.35u ng=9 ; 0.375 mA
xpsw1  psrc1 boostb vdd   vdd sg13_lv_pmos w=10u l=0.13u      ; feeds the mirror during the boost
xpsw2  psrc2 boostb vdd   vdd sg13_lv_pmos w=40u l=0.13u      ; about 10 mV at 0.4 mA
xpup   pgate boost  vdd   vdd sg13_lv_pmos w=4u l=0.13u       ; cuts the mirror off at once when the boost ends

* Boost diode units
xbsw   ref   boost bmid  vss sg13_lv_nmos w=4u l=0.13u           ; small drop at 0.35 mA
xbdio  bmid  ref   vss   vss sg13_lv_nmos w=27u l=1.5u ng=6      ; six units, so the gates sit 7% above final density during the boost

* Step enables, 0.1 mA for each step of code[5:3]
xpdinv  pd  pdb vdd vss tail_inv
xb3inv  b3  b3n vdd vss tail_inv
xb4inv  b4  b4n vdd vss tail_inv
xb5inv  b5  b5n vdd vss tail_inv
xen3    b3n pd  en3 vdd vss tail_nor2
xen4    b4n pd  en4 vdd vss tail_nor2
xen5    b5n pd  en5 vdd vss tail_nor2

* Base, 19 slices for 1.9 mA, up to 2.6 mA at code[5:3] = 111. The amplitude
* at ff_cold peaks at the first code of each step and at ss_hot dips at the
* last, so 0.1 mA steps keep both ends about 10% inside the amplitude window.
xbase00 tail ref pdb vss tail_slice
xbase01 tail ref pdb vss tail_slice
xbase02 tail ref pdb vss tail_slice
xbase03 tail ref pdb vss tail_slice
xbase04 tail ref pdb vss tail_slice
xbase05 tail ref pdb vss tail_slice
xbase06 tail ref pdb vss tail_slice
xbase07 tail ref pdb vss tail_slice
xbase08 tail ref pdb vss tail_slice
xbase09 tail ref pdb vss tail_slice
xbase10 tail ref pdb vss tail_slice
xbase11 tail ref pdb vss tail_slice
xbase12 tail ref pdb vss tail_slice
xbase13 tail ref pdb vss tail_slice
xbase14 tail ref pdb vss tail_slice
xbase15 tail ref pdb vss tail_slice
xbase16 tail ref pdb vss tail_slice
xbase17 tail ref pdb vss tail_slice
xbase18 tail ref pdb vss tail_slice

* code[3], 0.1 mA
xstep3_0 tail ref en3 vss tail_slice

* code[4], 0.2 mA
xstep4_0 tail ref en4 vss tail_slice
xstep4_1 tail ref en4 vss tail_slice

* code[5], 0.4 mA
xstep5_0 tail ref en5 vss tail_slice
xstep5_1 tail ref en5 vss tail_slice
xstep5_2 tail ref en5 vss tail_slice
xstep5_3 tail ref en5 vss tail_slice

.ends tail
