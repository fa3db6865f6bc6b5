Negative conductance of the pair alone at 2.44 GHz
* =============================================================================
* pair_alone.sp
* Differential conductance of the pair on an ideal tail
* =============================================================================

vsup  vdd  0    {vdd}

* Tank nodes held at VDD and driven differentially, 1 V between them
vpa   pa   vdd  dc 0 ac 0.5
vpb   pb   vdd  dc 0 ac 0.5 180
xpair pa pb ptail 0 pair
itail ptail 0   2.4m

.control
set num_threads=1
ac lin 3 2.43e9 2.45e9
let ypair = (i(vpb) - i(vpa))/2
let gpair = real(ypair)
let cpair = imag(ypair)/(2*pi*frequency)
meas ac pair_g find gpair at=2.44e9 > /dev/null
meas ac pair_c find cpair at=2.44e9 > /dev/null
let g_ms = -pair_g*1e3
let c_ff = pair_c*1e15
echo "pair_gneg_ms = $&g_ms"
echo "pair_c_ff = $&c_ff"
.endc
.end
