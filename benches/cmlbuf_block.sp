cmlbuf_block
* =============================================================================
* cmlbuf_block.sp
* LO buffer swing, current and frequency ratio
* =============================================================================

.param fin=2.44e9 active=0

* =============================================================================
* Supplies and controls
* =============================================================================

vsup   vdd    0  dc {vdd}
vradio vradio 0  dc {vdd}
vgnd   vss    0  dc 0

* Power-down released at t = 0
vpd    pd_s   0  pulse({vdd*(1-active)} 0 0 100p 100p 1 2)
rpd    pd_s   pd 1k

* Reference current from the radio, with its output resistance and wiring
iref   vradio iref  pulse({50u*active} 50u 0 100p 100p 1 2)
rref   vradio iref  1meg
cref   iref   0     100f
xdiode iref   iref  vss  vss  sg13_lv_nmos  w=4.5u  l=1.5u  ng=1

* =============================================================================
* Tank source and LO load
* =============================================================================

* 200 ohm per side stands in for the tank at resonance
vip    tank_p 0  dc {vdd} ac 0.5     sin({vdd}  0.25 {fin})
vin    tank_n 0  dc {vdd} ac 0.5 180 sin({vdd} -0.25 {fin})
rsp    tank_p inp  200
rsn    tank_n inn  200

xdut   inp inn lo_p lo_n iref pd vdd vss  cmlbuf

cload_p  lo_p  0  100f
cload_n  lo_n  0  100f

.control
set num_threads=1
set numdgt=10
option noinit

* =============================================================================
* Input capacitance
* =============================================================================

alterparam active=1
reset
save vip#branch inp
ac lin 1 2.44e9 2.44e9
let cin = imag(-i(vip)/v(inp))/(2*pi*2.44e9)*1e15
echo "c_in_ff = $&cin"
destroy

* =============================================================================
* Swing and ratio after release
* =============================================================================

alterparam active=0
foreach freq 2.44e9 2.8e9
  alterparam fin=$freq
  reset
  save lo_p lo_n inp inn vsup#branch
  tran 2p 40n
  let lo_diff = v(lo_p) - v(lo_n)
  let in_diff = v(inp) - v(inn)

  let top = -1
  let bottom = 1
  let t_out = -1
  let t_in = -1
  let i_avg = 1
  meas tran top max lo_diff from=37n to=40n > /dev/null
  meas tran bottom min lo_diff from=37n to=40n > /dev/null
  meas tran t_out trig lo_diff val=0 rise=1 td=37n targ lo_diff val=0 rise=7 td=37n > /dev/null
  meas tran t_in trig in_diff val=0 rise=1 td=37n targ in_diff val=0 rise=7 td=37n > /dev/null
  meas tran i_avg avg vsup#branch from=37n to={37n+7/$freq} > /dev/null

  * A failed meas keeps the sentinel, so nothing is printed for it
  if (top > 0) & (bottom < 0) & (t_out > 0) & (t_in > 0) & (i_avg < 0)
    let swing = (top - bottom)/2
    let ratio = t_in/t_out
    let i_buf = -i_avg*1e3
    if $freq = 2.44e9
      echo "lo_swing_vpk = $&swing"
      echo "lo_ratio = $&ratio"
      echo "i_buf_ma = $&i_buf"
    else
      echo "lo_swing_2g8_vpk = $&swing"
    end
  else
    echo "Error: a measurement failed at $freq Hz"
  end
  destroy
end
.endc

.end
