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
xmirror mid gate vss vss sg13_lv_nmos w=9.4u l=0.25u ng=2  ; 0.1 mA at 0.6 V, where 10u gave 6.7% more than the diode's 10 uA/um
xswitch out en mid vss sg13_lv_nmos w=10u l=0.13u ng=2   ; about 10 mV drop at 0.1 mA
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

* -----------------------------------------------------------------------------
* Tail block
* -----------------------------------------------------------------------------

.subckt tail iref pd b4 b5 tail vdd vss

* Reference and power-down clamp
xref   iref iref vss vss sg13_lv_nmos w=5u l=0.25u     ; 50 uA at 10 uA/um, VGS 0.42 V at tt
xclamp iref pd   vss vss sg13_lv_nmos w=1u l=0.13u     ; holds the mirror gate low in power-down

* Step enables
* code[5:4]  00     01     10     11
* tail (mA)  2.0    2.2    2.4    2.6
xpdinv  pd  pdb vdd vss tail_inv
xb4inv  b4  b4n vdd vss tail_inv
xb5inv  b5  b5n vdd vss tail_inv
xen4    b4n pd  en4 vdd vss tail_nor2
xen5    b5n pd  en5 vdd vss tail_nor2

* Base, 20 slices for 2.0 mA. The amplitude at ff_cold peaks at the first code
* of each step (0, 16, 32, 48) and at ss_hot dips at the last, so even 0.2 mA
* steps hold both ends between 0.6 and 1.16 V.
xbase00 tail iref pdb vss tail_slice
xbase01 tail iref pdb vss tail_slice
xbase02 tail iref pdb vss tail_slice
xbase03 tail iref pdb vss tail_slice
xbase04 tail iref pdb vss tail_slice
xbase05 tail iref pdb vss tail_slice
xbase06 tail iref pdb vss tail_slice
xbase07 tail iref pdb vss tail_slice
xbase08 tail iref pdb vss tail_slice
xbase09 tail iref pdb vss tail_slice
xbase10 tail iref pdb vss tail_slice
xbase11 tail iref pdb vss tail_slice
xbase12 tail iref pdb vss tail_slice
xbase13 tail iref pdb vss tail_slice
xbase14 tail iref pdb vss tail_slice
xbase15 tail iref pdb vss tail_slice
xbase16 tail iref pdb vss tail_slice
xbase17 tail iref pdb vss tail_slice
xbase18 tail iref pdb vss tail_slice
xbase19 tail iref pdb vss tail_slice

* code[4], 0.2 mA
xstep4_0 tail iref en4 vss tail_slice
xstep4_1 tail iref en4 vss tail_slice

* code[5], 0.4 mA
xstep5_0 tail iref en5 vss tail_slice
xstep5_1 tail iref en5 vss tail_slice
xstep5_2 tail iref en5 vss tail_slice
xstep5_3 tail iref en5 vss tail_slice

.ends tail
