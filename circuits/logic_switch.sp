* =============================================================================
* logic_switch.sp
* Footer switch of the band-select search block
* =============================================================================

* The search block's ground opens in power-down. Its 318 cells would leak
* about 3 uA at ff_hot. Two footers in series leak about 0.02 uA there
* against 0.11 uA for one, since the middle node rises and turns the lower
* device further off. The search block's nodes then float towards vdd, and
* bandsel_hold isolates its inputs from them with AND gates held by awake.
.subckt logic_switch pd vgnd vdd vss
xinv_n  pdb   pd    vss   vss  sg13_lv_nmos  w=0.5u  l=0.13u  ng=1   $ static, least leakage
xinv_p  pdb   pd    vdd   vdd  sg13_lv_pmos  w=1u    l=0.13u  ng=1   $ static, twice xinv_n
xfoot_a vgnd  pdb   mid   vss  sg13_lv_nmos  w=40u   l=0.13u  ng=8   $ about 12 ohm each, 25 ohm in series
xfoot_b mid   pdb   vss   vss  sg13_lv_nmos  w=40u   l=0.13u  ng=8   $ as xfoot_a
.ends logic_switch
