* =============================================================================
* vco.sp
* Top level of the VCO macro with estimated wire loads
* =============================================================================

.include $ROOT/circuits/coil.sp

.subckt baftank vdd vss iref pd b0 b1 b2 b3 b4 b5 lo_p lo_n div4

* Tank
xcoil la_coil lb_coil vdd vss coil
xpair la lb tail vss pair
xtail iref pd b3 b4 b5 tail bias vdd vss tail
xbank la lb b0 b1 b2 b3 b4 b5 pd vdd vss bank

* Tap decoupling, 20 pF beside the center tap. The pair's common source
* returns about 0.5 mA at twice the carrier through the tap, which 20 pF
* holds to about 1 mV. It also carries the release step ahead of the bond wire.
xdec0 vdd vss cap_cmim w=57.7u l=57.7u      $ 5 pF, one of four, 1.6 ohm at 4.9 GHz together
xdec1 vdd vss cap_cmim w=57.7u l=57.7u      $ as xdec0
xdec2 vdd vss cap_cmim w=57.7u l=57.7u      $ as xdec0
xdec3 vdd vss cap_cmim w=57.7u l=57.7u      $ as xdec0

* Loads on the tank
xbuf  la lb lo_p lo_n bias pd vdd vss cmlbuf
xdiv  la lb pd div4 vdd vss divider

* -----------------------------------------------------------------------------
* Estimated wire loads
* -----------------------------------------------------------------------------

* Coil feed, two 60 um TopMetal2 lines at 9 um width, 3 um apart
rfeeda  la_coil la    0.08
rfeedb  lb_coil lb    0.08
cfeeda  la      vss   6f
cfeedb  lb      vss   6f
cfeedab la      lb    4f

* Core wiring on the tank nodes, pair to bank to loads
cwirea  la      vss   8f
cwireb  lb      vss   8f

* Tail capacitor, 10 pF from the pair's common source to vss. It holds the
* tail node still at twice the carrier, which cuts the frequency pushing
* df/dI_tail from -37 to -7 MHz/mA at tt, and with it the upconverted tail noise.
xtcap0 tail vss cap_cmim w=57.7u l=57.7u    $ 5 pF, half of the tail capacitor
xtcap1 tail vss cap_cmim w=57.7u l=57.7u    $ as xtcap0

* Tail pull-up in power-down. Without it the tail capacitor charges through
* the pair's subthreshold current for microseconds, several uA at ff_hot.
xpdn  pdb  pd   vss vss sg13_lv_nmos w=0.5u l=0.13u     $ static, least leakage
xpdp  pdb  pd   vdd vdd sg13_lv_pmos w=1u   l=0.13u     $ static, twice xpdn
xtpu  tail pdb  vdd vdd sg13_lv_pmos w=2u   l=0.13u     $ lifts 10 pF to vdd within a few ns

* Tail node and mirror gate
cwtail  tail    vss   10f
cwiref  iref    vss   15f

.ends baftank
