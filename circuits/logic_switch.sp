* =============================================================================
* logic_switch.sp
* Footer switch of the band-select search block
* =============================================================================

* The search block's ground opens in power-down. Its 318 cells would leak
* about 3 uA at ff_hot. A single 20 um footer leaked about 0.05 uA, and the
* stack of two cut the logic's power-down current by 33 nA at ff_hot. The search
* block's nodes then float towards vdd, and bandsel_hold isolates its inputs
* from them with AND gates held by awake.
.subckt logic_switch pd vgnd vdd vss
xinv_n  pdb   pd    vss   vss  sg13_lv_nmos  w=0.5u  l=0.13u  ng=1   $ static, least leakage
xinv_p  pdb   pd    vdd   vdd  sg13_lv_pmos  w=1u    l=0.13u  ng=1   $ static, twice xinv_n
xfoot1  vgnd  pdb   nfoot vss  sg13_lv_nmos  w=40u   l=0.13u  ng=8   $ two in series, about 25 ohm together
xfoot2  nfoot pdb   vss   vss  sg13_lv_nmos  w=40u   l=0.13u  ng=8   $ the stack cuts the off leakage
.ends logic_switch
