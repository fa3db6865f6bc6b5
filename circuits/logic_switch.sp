* =============================================================================
* logic_switch.sp
* Footer switch of the band-select search block
* =============================================================================

* The search block's ground opens in power-down. Its 318 cells would leak
* about 3 uA at ff_hot, while the open footer leaks about 0.05 uA. The search
* block's nodes then float towards vdd, and bandsel_hold isolates its inputs
* from them with AND gates held by awake.
.subckt logic_switch pd vgnd vdd vss
xinv_n  pdb   pd    vss   vss  sg13_lv_nmos  w=0.5u  l=0.13u  ng=1   $ static, least leakage
xinv_p  pdb   pd    vdd   vdd  sg13_lv_pmos  w=1u    l=0.13u  ng=1   $ static, twice xinv_n
xfoot   vgnd  pdb   vss   vss  sg13_lv_nmos  w=20u   l=0.13u  ng=4   $ about 25 ohm, 0.05 uA off at ff_hot
.ends logic_switch
