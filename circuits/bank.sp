* =============================================================================
* bank.sp
* Six-bit binary MIM bank with NMOS switches
* =============================================================================

.subckt bank la lb b0 b1 b2 b3 b4 b5 pd vdd vss

* Fixed MIM, trimmed at integration
.param cfix = 0.380p

* =============================================================================
* Fixed capacitance
* =============================================================================

* Split into two antiparallel halves so that each tank side carries one bottom plate
xfix_a  la  lb  cap_cmim  w={sqrt(cfix/3e-3)}  l={sqrt(cfix/3e-3)}  $ half of cfix at 1.5 fF/um2
xfix_b  lb  la  cap_cmim  w={sqrt(cfix/3e-3)}  l={sqrt(cfix/3e-3)}  $ half of cfix at 1.5 fF/um2

* =============================================================================
* Switch-node bias
* =============================================================================

* Off switch nodes sit at 0.6 VDD. The MIM couples about 0.4 V of a 1.2 V tank
* onto them, so at ff_cold they stay between 0.4 and 1.2 V, VGS stays negative
* and the junctions stay reverse biased.
*
* Each bit's bias line is the tap of its own divider, driven from the gated
* supply nt0 by an inverter whose PMOS sees the full supply. A PMOS passing a
* shared 0.6 VDD rail was nearly off at ss, and bit 5's switch nodes then took
* about a microsecond to recover after the bit turned off or pd fell. The
* divider's Thevenin resistance falls with the bit's node capacitance (2.2 pF
* for bit 5), so the lines settle in about 20 ns, the units' own 320 kohm
* being the floor. Every PMOS drops about a tenth of its upper resistor's
* voltage, so the bits share one level at every corner.
xhead_a  nt0    pd    vdd   vdd  sg13_lv_pmos  w=4u    l=0.13u  ng=1  $ half of the header, 42 mV drop at code 0 at ss_hot
xhead_b  nt0    pd    vdd   vdd  sg13_lv_pmos  w=4u    l=0.13u  ng=1  $ half of the header, 42 mV drop at code 0 at ss_hot

* In pd the header opens and every off bit's line falls to vss through its
* lower resistor, so the off switch nodes start low at release and no device
* sees VDD plus the coupled swing. A rail held at VDD took about 100 ns to
* come back and left 1.5 V on the off switches at tt.

* =============================================================================
* Bit drivers
* =============================================================================

* Per bit: inverted input, buffered switch gate, and a bias line that is vss
* when the bit is on and 0.6 nt0 when it is off. The bank holds its code in pd.
xb0_in_n   nbit0  b0     vss   vss  sg13_lv_nmos  w=0.3u  l=0.13u  ng=1  $ static load, least leakage
xb0_in_p   nbit0  b0     vdd   vdd  sg13_lv_pmos  w=0.5u  l=0.13u  ng=1  $ static load, least leakage
xb0_gt_n   gate0  nbit0  vss   vss  sg13_lv_nmos  w=0.3u  l=0.13u  ng=1  $ static load, least leakage
xb0_gt_p   gate0  nbit0  vdd   vdd  sg13_lv_pmos  w=0.5u  l=0.13u  ng=1  $ static load, least leakage
xb0_bs_n   drive0 b0     vss   vss  sg13_lv_nmos  w=0.3u  l=0.13u  ng=1  $ line to vss through the divider, bit on
xb0_bs_p   drive0 b0     nt0   vdd  sg13_lv_pmos  w=0.5u  l=0.13u  ng=1  $ least width, a tenth of the upper drop
xb0_rt     drive0 bias0  vss   rhigh  w=0.5u  l=16.8u  $ 54.7 kohm at tt, 34 kohm Thevenin for two nodes
xb0_rb     bias0  vss    vss   rhigh  w=0.5u  l=28u    $ 91 kohm, 0.6 of nt0

xb1_in_n   nbit1  b1     vss   vss  sg13_lv_nmos  w=0.3u  l=0.13u  ng=1  $ static load, least leakage
xb1_in_p   nbit1  b1     vdd   vdd  sg13_lv_pmos  w=0.5u  l=0.13u  ng=1  $ static load, least leakage
xb1_gt_n   gate1  nbit1  vss   vss  sg13_lv_nmos  w=0.3u  l=0.13u  ng=1  $ static load, least leakage
xb1_gt_p   gate1  nbit1  vdd   vdd  sg13_lv_pmos  w=0.5u  l=0.13u  ng=1  $ static load, least leakage
xb1_bs_n   drive1 b1     vss   vss  sg13_lv_nmos  w=0.3u  l=0.13u  ng=1  $ line to vss through the divider, bit on
xb1_bs_p   drive1 b1     nt0   vdd  sg13_lv_pmos  w=0.5u  l=0.13u  ng=1  $ least width, a tenth of the upper drop
xb1_rt     drive1 bias1  vss   rhigh  w=0.5u  l=16.8u  $ as bit 0
xb1_rb     bias1  vss    vss   rhigh  w=0.5u  l=28u    $ as bit 0

xb2_in_n   nbit2  b2     vss   vss  sg13_lv_nmos  w=0.3u  l=0.13u  ng=1  $ static load, least leakage
xb2_in_p   nbit2  b2     vdd   vdd  sg13_lv_pmos  w=0.5u  l=0.13u  ng=1  $ static load, least leakage
xb2_gt_n   gate2  nbit2  vss   vss  sg13_lv_nmos  w=0.3u  l=0.13u  ng=1  $ static load, least leakage
xb2_gt_p   gate2  nbit2  vdd   vdd  sg13_lv_pmos  w=0.5u  l=0.13u  ng=1  $ static load, least leakage
xb2_bs_n   drive2 b2     vss   vss  sg13_lv_nmos  w=0.3u  l=0.13u  ng=1  $ line to vss through the divider, bit on
xb2_bs_p   drive2 b2     nt0   vdd  sg13_lv_pmos  w=0.5u  l=0.13u  ng=1  $ least width, a tenth of the upper drop
xb2_rt     drive2 bias2  vss   rhigh  w=0.5u  l=16.8u  $ as bit 0, 0.28 pF of nodes
xb2_rb     bias2  vss    vss   rhigh  w=0.5u  l=28u    $ as bit 0

xb3_in_n   nbit3  b3     vss   vss  sg13_lv_nmos  w=0.3u  l=0.13u  ng=1  $ static load, least leakage
xb3_in_p   nbit3  b3     vdd   vdd  sg13_lv_pmos  w=0.5u  l=0.13u  ng=1  $ static load, least leakage
xb3_gt_n   gate3  nbit3  vss   vss  sg13_lv_nmos  w=0.3u  l=0.13u  ng=1  $ static load, least leakage
xb3_gt_p   gate3  nbit3  vdd   vdd  sg13_lv_pmos  w=0.5u  l=0.13u  ng=1  $ static load, least leakage
xb3_bs_n   drive3 b3     vss   vss  sg13_lv_nmos  w=0.3u  l=0.13u  ng=1  $ line to vss through the divider, bit on
xb3_bs_p   drive3 b3     nt0   vdd  sg13_lv_pmos  w=1u    l=0.13u  ng=1  $ twice bit 0, half the upper resistor
xb3_rt     drive3 bias3  vss   rhigh  w=0.5u  l=8.4u   $ 27.5 kohm, 17 kohm Thevenin for 0.55 pF
xb3_rb     bias3  vss    vss   rhigh  w=0.5u  l=14u    $ 45.7 kohm, 0.6 of nt0

xb4_in_n   nbit4  b4     vss   vss  sg13_lv_nmos  w=0.3u  l=0.13u  ng=1  $ static load, least leakage
xb4_in_p   nbit4  b4     vdd   vdd  sg13_lv_pmos  w=0.5u  l=0.13u  ng=1  $ static load, least leakage
xb4_gt_n   gate4  nbit4  vss   vss  sg13_lv_nmos  w=0.3u  l=0.13u  ng=1  $ static load, least leakage
xb4_gt_p   gate4  nbit4  vdd   vdd  sg13_lv_pmos  w=0.5u  l=0.13u  ng=1  $ static load, least leakage
xb4_bs_n   drive4 b4     vss   vss  sg13_lv_nmos  w=0.3u  l=0.13u  ng=1  $ line to vss through the divider, bit on
xb4_bs_p   drive4 b4     nt0   vdd  sg13_lv_pmos  w=2u    l=0.13u  ng=1  $ twice bit 3, half the upper resistor
xb4_rt     drive4 bias4  vss   rhigh  w=0.5u  l=4.2u   $ 13.9 kohm, 8.7 kohm Thevenin for 1.1 pF
xb4_rb     bias4  vss    vss   rhigh  w=0.5u  l=7u     $ 23.0 kohm, 0.6 of nt0

xb5_in_n   nbit5  b5     vss   vss  sg13_lv_nmos  w=0.3u  l=0.13u  ng=1  $ static load, least leakage
xb5_in_p   nbit5  b5     vdd   vdd  sg13_lv_pmos  w=0.5u  l=0.13u  ng=1  $ static load, least leakage
xb5_gt_n   gate5  nbit5  vss   vss  sg13_lv_nmos  w=0.3u  l=0.13u  ng=1  $ static load, least leakage
xb5_gt_p   gate5  nbit5  vdd   vdd  sg13_lv_pmos  w=0.5u  l=0.13u  ng=1  $ static load, least leakage
xb5_bs_n   drive5 b5     vss   vss  sg13_lv_nmos  w=0.3u  l=0.13u  ng=1  $ line to vss through the divider, bit on
xb5_bs_p   drive5 b5     nt0   vdd  sg13_lv_pmos  w=4u    l=0.13u  ng=1  $ twice bit 4, half the upper resistor
xb5_rt_a   drive5 bias5  vss   rhigh  w=0.5u  l=4.2u   $ two in parallel, 4.3 kohm Thevenin for 2.2 pF
xb5_rt_b   drive5 bias5  vss   rhigh  w=0.5u  l=4.2u   $ two in parallel, 4.3 kohm Thevenin for 2.2 pF
xb5_rb_a   bias5  vss    vss   rhigh  w=0.5u  l=7u     $ two in parallel, 0.6 of nt0
xb5_rb_b   bias5  vss    vss   rhigh  w=0.5u  l=7u     $ two in parallel, 0.6 of nt0

* =============================================================================
* Bit 0
* =============================================================================

xb0u0   la  lb  gate0  bias0  vss  bank_unit

* =============================================================================
* Bit 1
* =============================================================================

xb1u0   la  lb  gate1  bias1  vss  bank_unit
xb1u1   la  lb  gate1  bias1  vss  bank_unit

* =============================================================================
* Bit 2
* =============================================================================

xb2u0   la  lb  gate2  bias2  vss  bank_unit
xb2u1   la  lb  gate2  bias2  vss  bank_unit
xb2u2   la  lb  gate2  bias2  vss  bank_unit
xb2u3   la  lb  gate2  bias2  vss  bank_unit

* =============================================================================
* Bit 3
* =============================================================================

xb3u0   la  lb  gate3  bias3  vss  bank_unit
xb3u1   la  lb  gate3  bias3  vss  bank_unit
xb3u2   la  lb  gate3  bias3  vss  bank_unit
xb3u3   la  lb  gate3  bias3  vss  bank_unit
xb3u4   la  lb  gate3  bias3  vss  bank_unit
xb3u5   la  lb  gate3  bias3  vss  bank_unit
xb3u6   la  lb  gate3  bias3  vss  bank_unit
xb3u7   la  lb  gate3  bias3  vss  bank_trim3

* =============================================================================
* Bit 4
* =============================================================================

xb4u0   la  lb  gate4  bias4  vss  bank_unit
xb4u1   la  lb  gate4  bias4  vss  bank_unit
xb4u2   la  lb  gate4  bias4  vss  bank_unit
xb4u3   la  lb  gate4  bias4  vss  bank_unit
xb4u4   la  lb  gate4  bias4  vss  bank_unit
xb4u5   la  lb  gate4  bias4  vss  bank_unit
xb4u6   la  lb  gate4  bias4  vss  bank_unit
xb4u7   la  lb  gate4  bias4  vss  bank_unit
xb4u8   la  lb  gate4  bias4  vss  bank_unit
xb4u9   la  lb  gate4  bias4  vss  bank_unit
xb4u10  la  lb  gate4  bias4  vss  bank_unit
xb4u11  la  lb  gate4  bias4  vss  bank_unit
xb4u12  la  lb  gate4  bias4  vss  bank_unit
xb4u13  la  lb  gate4  bias4  vss  bank_unit
xb4u14  la  lb  gate4  bias4  vss  bank_unit
xb4u15  la  lb  gate4  bias4  vss  bank_trim4

* =============================================================================
* Bit 5
* =============================================================================

xb5u0   la  lb  gate5  bias5  vss  bank_unit
xb5u1   la  lb  gate5  bias5  vss  bank_unit
xb5u2   la  lb  gate5  bias5  vss  bank_unit
xb5u3   la  lb  gate5  bias5  vss  bank_unit
xb5u4   la  lb  gate5  bias5  vss  bank_unit
xb5u5   la  lb  gate5  bias5  vss  bank_unit
xb5u6   la  lb  gate5  bias5  vss  bank_unit
xb5u7   la  lb  gate5  bias5  vss  bank_unit
xb5u8   la  lb  gate5  bias5  vss  bank_unit
xb5u9   la  lb  gate5  bias5  vss  bank_unit
xb5u10  la  lb  gate5  bias5  vss  bank_unit
xb5u11  la  lb  gate5  bias5  vss  bank_unit
xb5u12  la  lb  gate5  bias5  vss  bank_unit
xb5u13  la  lb  gate5  bias5  vss  bank_unit
xb5u14  la  lb  gate5  bias5  vss  bank_unit
xb5u15  la  lb  gate5  bias5  vss  bank_unit
xb5u16  la  lb  gate5  bias5  vss  bank_unit
xb5u17  la  lb  gate5  bias5  vss  bank_unit
xb5u18  la  lb  gate5  bias5  vss  bank_unit
xb5u19  la  lb  gate5  bias5  vss  bank_unit
xb5u20  la  lb  gate5  bias5  vss  bank_unit
xb5u21  la  lb  gate5  bias5  vss  bank_unit
xb5u22  la  lb  gate5  bias5  vss  bank_unit
xb5u23  la  lb  gate5  bias5  vss  bank_unit
xb5u24  la  lb  gate5  bias5  vss  bank_unit
xb5u25  la  lb  gate5  bias5  vss  bank_unit
xb5u26  la  lb  gate5  bias5  vss  bank_unit
xb5u27  la  lb  gate5  bias5  vss  bank_unit
xb5u28  la  lb  gate5  bias5  vss  bank_unit
xb5u29  la  lb  gate5  bias5  vss  bank_unit
xb5u30  la  lb  gate5  bias5  vss  bank_unit
xb5u31  la  lb  gate5  bias5  vss  bank_trim5

.ends bank

* =============================================================================
* Unit cell
* =============================================================================

.subckt bank_unit la lb gate bias vss

* Bottom plates face the switch nodes, which are AC ground when the bit is on
xmim_a  la  na    cap_cmim     w=3.375u  l=3.375u      $ 17.6 fF, gives the 5.8 fF LSB
xmim_b  lb  nb    cap_cmim     w=3.375u  l=3.375u      $ 17.6 fF, gives the 5.8 fF LSB
xsw     na  gate  nb    vss    sg13_lv_nmos  w=4u  l=0.13u  ng=1  $ bank Q 84 at tt and 55 at ss_hot, all on
xrb_a   na  bias  vss   rhigh  w=0.5u    l=100u        $ 320 kohm, about 1 uS of loss per off unit
xrb_b   nb  bias  vss   rhigh  w=0.5u    l=100u        $ 320 kohm, about 1 uS of loss per off unit

.ends bank_unit

* =============================================================================
* Trim units
* =============================================================================

* Same structure as bank_unit with the MIM side and switch width scaled. Each
* step of code[5:3] also adds 0.1 mA of tail current, whose frequency pushing
* adds about 0.14 LSB to the capacitor step there, so bits 3, 4 and 5 are short
* by 0.14, 0.29 and 0.57 of a unit. The layout reads these sizes from this file.
.subckt bank_trim3 la lb gate bias vss
xmim_a  la  na    cap_cmim     w=3.125u  l=3.125u      $ 0.86 of the unit MIM area
xmim_b  lb  nb    cap_cmim     w=3.125u  l=3.125u      $ 0.86 of the unit MIM area
xsw     na  gate  nb    vss    sg13_lv_nmos  w=3.43u  l=0.13u  ng=1  $ 0.86 of the unit switch, same Q
xrb_a   na  bias  vss   rhigh  w=0.5u    l=100u        $ same bias loss as the unit
xrb_b   nb  bias  vss   rhigh  w=0.5u    l=100u        $ same bias loss as the unit
.ends bank_trim3

.subckt bank_trim4 la lb gate bias vss
xmim_a  la  na    cap_cmim     w=2.85u   l=2.85u       $ 0.71 of the unit MIM area
xmim_b  lb  nb    cap_cmim     w=2.85u   l=2.85u       $ 0.71 of the unit MIM area
xsw     na  gate  nb    vss    sg13_lv_nmos  w=2.86u  l=0.13u  ng=1  $ 0.71 of the unit switch, same Q
xrb_a   na  bias  vss   rhigh  w=0.5u    l=100u        $ same bias loss as the unit
xrb_b   nb  bias  vss   rhigh  w=0.5u    l=100u        $ same bias loss as the unit
.ends bank_trim4

.subckt bank_trim5 la lb gate bias vss
xmim_a  la  na    cap_cmim     w=2.21u   l=2.21u       $ 0.43 of the unit MIM area
xmim_b  lb  nb    cap_cmim     w=2.21u   l=2.21u       $ 0.43 of the unit MIM area
xsw     na  gate  nb    vss    sg13_lv_nmos  w=1.71u  l=0.13u  ng=1  $ 0.43 of the unit switch, same Q
xrb_a   na  bias  vss   rhigh  w=0.5u    l=100u        $ same bias loss as the unit
xrb_b   nb  bias  vss   rhigh  w=0.5u    l=100u        $ same bias loss as the unit
.ends bank_trim5
