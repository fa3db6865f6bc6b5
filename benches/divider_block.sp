divider_block: divide-by-four from a tank-like differential drive
* =============================================================================
* divider_block.sp
* Ratio, start, current and input load of the divider
* =============================================================================

.param fin     = 2.8g
.param amp     = 0.25
.param rtank   = 300
.param pdhold  = 0

* =============================================================================
* Supply, tank drive and power-down
* =============================================================================

vsup  vdd   0     {vdd}

* Each side swings about VDD, as the tank does about its center tap
vtp   tankp 0     sin({vdd} {amp} {fin})
vtn   tankn 0     sin({vdd} {-amp} {fin})
rtp   tankp sensp {rtank}
rtn   tankn sensn {rtank}
vsnp  sensp inp   0
vsnn  sensn inn   0

vpd   pdsrc 0     pwl(0 {vdd} 100p {vdd*pdhold})
rpd   pdsrc pd    1k

* =============================================================================
* Device under test
* =============================================================================

xdut  inp   inn   pd    div4  vdd   0     divider
cload div4  0     20f

.control
set num_threads=1
save v(div4) v(inp) v(inn) v(vdd) i(vsup) i(vsnp) i(vsnn)

* Running transient
tran 2p 80n 0 5p

let vth      = 0.5*v(vdd)[0]
let vin_diff = v(inp) - v(inn)

* Rising edges of div4, counted on the samples first, because a measure that
* finds nothing voids the run
let high       = v(div4) gt vth
let points     = length(high)
let rising     = (high[1,points-1] - high[0,points-2]) gt 0.5
let late       = time[1,points-1] gt 50n
let edges      = mean(rising)*(points-1)
let edges_late = mean(rising*late)*(points-1)

* Ratio over 32 input periods late in the run
meas tran t_in_a when vin_diff=0 rise=1  from=50n
meas tran t_in_b when vin_diff=0 rise=33 from=50n
let period_in = (t_in_b - t_in_a)/32
if edges_late < 11
  echo "divider_block: $&edges_late div4 edges after 50 ns"
  let div_ratio = 0
else
  meas tran t_div_a when v(div4)=$&vth rise=1 from=50n
  meas tran t_div_b when v(div4)=$&vth rise=9 from=50n
  let div_ratio = (t_div_b - t_div_a)/8/period_in
end
echo "div_ratio = $&div_ratio"

* Start: the rising edge of div4 after which every period is four input
* periods within 2%
let period_nom = 4*period_in
let edge_prev  = 0
let steady     = -1
let k = 1
while k <= edges - 1 and k <= 400
  meas tran div4_edge when v(div4)=$&vth rise=$&k
  if k > 1
    let error = abs((div4_edge - edge_prev)/period_nom - 1)
    if error > 0.02
      let steady = -1
    else
      if steady < 0
        let steady = edge_prev
      end
    end
  end
  let edge_prev = div4_edge
  let k = k + 1
end

* Fewer than 20 steady periods before the end counts as no start
let steady_periods = (edge_prev - steady)/period_nom
if steady < 0 or steady_periods < 20
  echo "divider_block: div4 not steady, $&edges edges"
  let div_start_ns = 1000
else
  let div_start_ns = steady*1e9
end
echo "div_start_ns = $&div_start_ns"

* Supply current late in the run
meas tran i_sup avg i(vsup) from=50n to=80n
let i_div_ma = -i_sup*1e3
echo "i_div_ma = $&i_div_ma"

meas tran div4_high max v(div4) from=50n to=80n
meas tran div4_low  min v(div4) from=50n to=80n
let div4_swing_v = div4_high - div4_low
echo "div4_swing_v = $&div4_swing_v"

* Input capacitance per side from the fundamental of the input current, over
* the 32 input periods used above
set window_start = "$&t_in_a"
set window_stop  = "$&t_in_b"
set period       = "$&period_in"
linearize v(inp) v(inn) i(vsnp) i(vsnn)
let omega  = 2*pi/$period
let window = (time ge $window_start)*(time lt $window_stop)
let carrier = exp(-1*j(omega*time))*window
let admittance_p = mean(i(vsnp)*carrier)/mean((v(inp) - mean(v(inp)*window)/mean(window))*carrier)
let admittance_n = mean(i(vsnn)*carrier)/mean((v(inn) - mean(v(inn)*window)/mean(window))*carrier)
let cin_p_ff = imag(admittance_p)/omega*1e15
let cin_n_ff = imag(admittance_n)/omega*1e15
echo "cin_p_ff = $&cin_p_ff"
echo "cin_n_ff = $&cin_n_ff"

* Power-down transient, tank at rest
alterparam pdhold = 1
alterparam amp    = 0
reset
tran 10p 20n 0 100p
meas tran i_pd avg i(vsup) from=10n to=20n
let i_div_pd_ua = -i_pd*1e6
echo "i_div_pd_ua = $&i_div_pd_ua"
.endc

.end
