power-down current of the whole macro after running
* =============================================================================
* pd_current.sp
* Current of every pin with pd asserted after 40 ns of oscillation
* =============================================================================

* Code 63 leaks most: every bank switch is on and every tail step enabled
.include $ROOT/circuits/vco.sp
.param code=63
.param held=1
.param release=100p
.param pd_at=40n
.param kick_at=75p
.param kickq=50f
.include $ROOT/benches/macro_drive.sp

* =============================================================================
* Band-select logic
* =============================================================================

* Gate-level netlists of the routed logic from make logic, on the kit's cells.
* The hold block starts as a calibration that ended at code 63 leaves it, and
* its code outputs drive b0 to b5 in place of the code sources, which are
* opened in the control section. The search block runs from the footer switch.
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
.include $ROOT/build/logic/bandsel_search.spice
.include $ROOT/build/logic/bandsel_hold.spice
.include $ROOT/build/logic/bandsel_hold_state.spice
.include $ROOT/circuits/logic_switch.sp

vlogic  vdd     vlogic_dd  0
xhold   vlogic_dd 0 rst_n ref_clk pd begin_search load value0 value1 value2 value3 value4 value5 finish
+       ref_gated awake busy b0 b1 b2 b3 b4 b5 cal_done bandsel_hold
xsearch vlogic_dd vgnd ref_gated div4 pd cal_start awake busy b0 b1 b2 b3 b4 b5
+       begin_search load value0 value1 value2 value3 value4 value5 finish bandsel_search
xswitch pd vgnd vlogic_dd 0 logic_switch

* Reference clock from the radio, 32 MHz with 100 ps edges through 200 ohm.
* The current is averaged over the last whole period, 128.75 to 160 ns, which
* holds one rising and one falling edge.
vref    refsrc  0          pulse(0 {vdd} 27n 100p 100p 15.525n 31.25n)
rref    refsrc  ref_clk    200

* Reset released, no calibration request
vrst    rstsrc  0          {vdd}
rrst    rstsrc  rst_n      500
vcal    calsrc  0          0
rcal    calsrc  cal_start  500
cdone   cal_done 0         20f

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
alter rb0 = 1e15
alter rb1 = 1e15
alter rb2 = 1e15
alter rb3 = 1e15
alter rb4 = 1e15
alter rb5 = 1e15
save v(xvco.la) v(xvco.lb) v(b0) v(b5) i(vsup) i(viref) i(vpd) i(vref) i(vrst) i(vcal) i(vlogic)

* The largest step is 20 ps rather than the 4 ps step, which the error control
* still shortens while the tank swings. With the logic's 3,300 transistors,
* the run at 4 ps ran past 30 minutes.
tran 4p 160n 0 20p

* Net current into the macro and the logic from every source, vss being the return
let ipins = -i(vpd) - i(vref) - i(vrst) - i(vcal)
let isup  = -i(vsup) + i(viref) + ipins
let iref  = i(viref)
let vd    = v(xvco.la) - v(xvco.lb)
wrdata pd_current.txt isup iref ipins vd

* Logic's own supply current over one whole ref_clk period, and the code it holds
meas tran i_logic avg i(vlogic) from=128.75n to=160n
meas tran code_b0 find v(b0) at=159n
meas tran code_b5 find v(b5) at=159n
let i_logic_ua = i_logic * 1e6
print i_logic_ua
.endc
.end
