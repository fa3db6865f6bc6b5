* =============================================================================
* macro_drive.sp
* Radio-side sources and loads around the macro
* =============================================================================

* The including deck sets .param code and .param pd_at (the time pd is asserted,
* or a time past the run to leave it released).

* Supply, through the package
vsup   vsupply 0       {vdd}
rsup   vsupply vdd     0.2
csup   vdd     0       1n

* Reference current from the radio, gated with pd
vrad   vradio  0       {vdd}
iiref  vradio  irefsrc pwl(0 0 100p 50u {pd_at} 50u {pd_at+100p} 0)
riref  irefsrc vradio  2meg
ciref  irefsrc 0       50f
viref  irefsrc iref    0

* Power-down and code from the logic, through their drivers
vpd    pdsrc   0       pwl(0 {vdd} 100p 0 {pd_at} 0 {pd_at+100p} {vdd})
rpd    pdsrc   pd      500
.param bit0={floor(code/1)  - 2*floor(code/2)}
.param bit1={floor(code/2)  - 2*floor(code/4)}
.param bit2={floor(code/4)  - 2*floor(code/8)}
.param bit3={floor(code/8)  - 2*floor(code/16)}
.param bit4={floor(code/16) - 2*floor(code/32)}
.param bit5={floor(code/32) - 2*floor(code/64)}
vb0    b0src   0       {vdd*bit0}
vb1    b1src   0       {vdd*bit1}
vb2    b2src   0       {vdd*bit2}
vb3    b3src   0       {vdd*bit3}
vb4    b4src   0       {vdd*bit4}
vb5    b5src   0       {vdd*bit5}
rb0    b0src   b0      500
rb1    b1src   b1      500
rb2    b2src   b2      500
rb3    b3src   b3      500
rb4    b4src   b4      500
rb5    b5src   b5      500

* Macro and its loads (mixer LO port, counter input)
xvco   vdd 0 iref pd b0 b1 b2 b3 b4 b5 lo_p lo_n div4 baftank
clop   lo_p    0       100f
clon   lo_n    0       100f
cdiv   div4    0       20f

* Start-up imbalance of 50 uV across the tank
.ic v(xvco.la)={vdd+25u} v(xvco.lb)={vdd-25u}
