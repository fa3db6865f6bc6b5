* =============================================================================
* pair.sp
* NMOS cross-coupled negative-resistance pair
* =============================================================================

.subckt pair la lb tail vss

* Each device carries 1.0 to 1.3 mA. At ss 85 C the gm/ID table gives 10.9 S/A
* at 13.5 uA/um for l=0.13u, so 96 um gives about 14 mS at 1.3 mA. Against the
* 362 ohm tank at ss_hot and code 63 that is a loop gain of 2.2 (pair_block).
* A wider pair adds capacitance faster than gm: with the earlier 2.8 mA tail at
* code 63, 120 um gave 2.47 against 2.42 for 96 um.
xm1 la lb tail vss sg13_lv_nmos w=96u l=0.13u ng=12   ; 8 um fingers, 13.5 uA/um at ss_hot
xm2 lb la tail vss sg13_lv_nmos w=96u l=0.13u ng=12   ; mirror image of xm1

.ends pair
