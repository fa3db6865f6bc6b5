* =============================================================================
* macro_drive.sp
* Radio-side sources and loads around the macro
* =============================================================================

* The including deck sets these parameters:
*   code     bank and tail code
*   held     1 to start in power-down, 0 to start running
*   release  time at which pd starts to fall, when held
*   pd_at    time at which pd is asserted again, or a time past the run
*   kickq    charge moved from lb to la by a 20 ps current pulse
*   kick_at  start of that pulse

* Supply from the board's regulator and decoupling, then the package and
* bond wire into the vdd pin. The ground return is ideal.
vsup   vsupply 0       {vdd}
rsup   vsupply vboard  0.05
cboard vboard  nesr    100n
rbesr  nesr    0       0.02
lbond  vboard  npkg    1n
rbond  npkg    vdd     0.1

* Reference current from the radio. Its source and output resistance are
* switched off together in power-down, as the radio gates it.
vrad   vradio  0       {vdd}
iiref  vradio  irefsrc pwl(0 {50u*(1-held)} {release} {50u*(1-held)} {release+100p} 50u
+      {pd_at} 50u {pd_at+100p} 0)
riref  irefsrc rgate   2meg
sref   rgate   vradio  0 pdsrc refgate
.model refgate sw vt={-vdd/2} vh=0.05 ron=1 roff=1e15
ciref  irefsrc 0       50f
viref  irefsrc iref    0

* Power-down and code from the logic, through their drivers
vpd    pdsrc   0       pwl(0 {vdd*held} {release} {vdd*held} {release+100p} 0
+      {pd_at} 0 {pd_at+100p} {vdd})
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

* Seed or kick across the tank, set as charge. An .ic on la and lb would hold
* them through the operating point, and the coil's DC current would then be
* released into the tank.
ikick  xvco.lb xvco.la dc 0 ac 1 pwl(0 0 {kick_at} 0 {kick_at+5p} {kickq/20p}
+      {kick_at+20p} {kickq/20p} {kick_at+25p} 0)
