* =============================================================================
* pair.sp
* NMOS cross-coupled negative-resistance pair
* =============================================================================

.subckt pair la lb tail vss

* Each device carries 1.05 to 1.4 mA. At ss 85 C the gm/ID table gives 11.3 S/A
* at 14 uA/um for l=0.13u, so 96 um gives gm of about 15.8 mS at 1.4 mA. That is
* a start-up loop gain gm*Rp/2 of 2.5 against the 320 ohm tank at code 63.
xm1 la lb tail vss sg13_lv_nmos w=96u l=0.13u ng=12   ; 8 um fingers, gm/ID 11 at ss_hot
xm2 lb la tail vss sg13_lv_nmos w=96u l=0.13u ng=12   ; mirror image of xm1

.ends pair
