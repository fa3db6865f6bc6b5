bias_loop: loop gain of the self-biased input inverter
* =============================================================================
* bias_loop.sp
* Self-bias loop gain by double injection
* =============================================================================

.param vinj = 1
.param iinj = 0

* =============================================================================
* Supply and control
* =============================================================================

vsup  vdd   0     {vdd}
vpd   pd    0     0
vpdb  pdb   0     {vdd}

* =============================================================================
* Loop under test
* =============================================================================

* The block's own input inverter, with the feedback resistor's end fb split
* from gate. The 0 V source and the current source inject at that break
* (Tian's double injection), so the DC point is the block's.
vtank tsrc  0     {vdd}
rtank tsrc  tank  300
xloop tank  gate  fb    front pd pdb vdd 0 divider_front
vinj  fb    gate  dc 0 ac {vinj}
iinj  0     gate  dc 0 ac {iinj}

* Load as in the divider
xsq1  front sq    vdd 0 divider_inv wn=1.5u wp=2.4u
xsq2  sq    clk   vdd 0 divider_inv wn=2u wp=3.2u
xd1   clk   q     pd pdb vdd 0 divider_tspc
cwq   sq    0     1f
cwc   clk   0     1f

* =============================================================================
* Input capacitance of the whole block
* =============================================================================

vcin  cinp  0     dc {vdd} ac 1
vcinn cinn  0     {vdd}
xdut  cinp  cinn  pd    div4  vdd 0 divider
cload div4  0     20f

.control
set num_threads=1
save v(fb) v(gate) i(vinj) i(vcin)

* Voltage injection
ac dec 50 1meg 100g
let vf1 = v(fb)
let vg1 = v(gate)
let cin_vec = imag(-i(vcin))/(2*pi*frequency)*1e15
meas ac cin_ac_ff find cin_vec at=2.44g

* Current injection
alterparam vinj = 0
alterparam iinj = 1
reset
ac dec 50 1meg 100g

* Return ratio from both runs
let tv = -ac1.vf1/ac1.vg1
let ti = -i(vinj)/(i(vinj) + 1)
let loop = (tv*ti - 1)/(tv + ti + 2)
let loop_db = db(loop)
let loop_ph = 180/pi*cph(loop)
let points  = length(loop_db)
let loop_dc_db = loop_db[0]
echo "loop_dc_db = $&loop_dc_db"

if loop_db[0] > 0 and loop_db[points-1] < 0
  meas ac ugf when loop_db=0 fall=1
  meas ac phase_u find loop_ph at=ugf
  let ugf_mhz = ugf/1e6
  let pm_deg  = 180 + phase_u
  echo "ugf_mhz = $&ugf_mhz"
  echo "pm_deg = $&pm_deg"
else
  echo "bias_loop: loop gain does not cross 0 dB between 1 MHz and 100 GHz"
end
.endc

.end
