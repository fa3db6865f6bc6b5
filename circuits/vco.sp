* =============================================================================
* vco.sp
* Top level of the VCO macro with estimated wire loads
* =============================================================================

.include $ROOT/circuits/coil.sp

.subckt baftank vdd vss iref pd b0 b1 b2 b3 b4 b5 lo_p lo_n div4

* Tank
xcoil la_coil lb_coil vdd vss coil
xpair la lb tail vss pair
xtail iref pd b4 b5 tail vdd vss tail
xbank la lb b0 b1 b2 b3 b4 b5 pd vdd vss bank

* Loads on the tank
xbuf  la lb lo_p lo_n iref pd vdd vss cmlbuf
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

* Tail node and mirror gate
cwtail  tail    vss   10f
cwiref  iref    vss   15f

.ends baftank
