* =============================================================================
* cmlbuf.sp
* CML buffer from the tank to the LO port
* =============================================================================

.subckt cmlbuf inp inn outp outn iref pd vdd vss

* Power-down inverter
xpd_n   pdb   pd    vss    vss  sg13_lv_nmos  w=0.5u  l=0.13u  ng=1   $ static load, least leakage
xpd_p   pdb   pd    vdd    vdd  sg13_lv_pmos  w=1u    l=0.13u  ng=1   $ static load, least leakage

* Loads
xrl_p   vdd   outp  vss    rppd  w=2u  l=5u                          $ 0.68 kohm, 0.41 V at ss_hot and 2.8 GHz
xrl_n   vdd   outn  vss    rppd  w=2u  l=5u                          $ 0.68 kohm, 0.41 V at ss_hot and 2.8 GHz

* Input pair
xin_p   outn  inp   tail   vss  sg13_lv_nmos  w=8u    l=0.13u  ng=4   $ 62 uA/um at balance, gm/ID 6.9 (gm/ID table), 14 fF per input
xin_n   outp  inn   tail   vss  sg13_lv_nmos  w=8u    l=0.13u  ng=4   $ 62 uA/um at balance, gm/ID 6.9 (gm/ID table), 14 fF per input

* Tail
* The short switch sits above the mirror and takes the supply in power-down.
* The long mirror device then sees only millivolts and adds no leakage.
xsw     tail  pdb   ntail  vss  sg13_lv_nmos  w=40u   l=0.13u  ng=8   $ 30 mV drop at 1 mA, ss_hot headroom
xmir    ntail iref  vss    vss  sg13_lv_nmos  w=90u   l=1.5u   ng=20  $ 1.0 mA, twenty fingers of the tail's reference diode

* Estimated wire loads
xwire_op  outp  vss  cparasitic  c=2f
xwire_on  outn  vss  cparasitic  c=2f
xwire_tl  tail  vss  cparasitic  c=2f

.ends cmlbuf
