.. =============================================================================
.. design_review.rst
.. Design review findings and their coverage
.. =============================================================================

=============================
baftank design review record
=============================

1. Findings
===========

The plan was reviewed before design work by reviewers who had no part in it,
a second set of cases came from a later reading of the plan, and the first cut
on transistors was reviewed before the pair, tail and bank were drawn (R3). The
drawn and calibrated macro was reviewed (R4), and so was the sign-off once it
was fitted to two cores, with whole-macro runs through a code step (R5). Each row
below is a failing case that held for the plan, its severity, the fix taken,
and the test or run that covers it. A row that says "not covered yet" has its
item in signoff/pending.

The table lists every finding.

.. list-table::
   :header-rows: 1
   :widths: 6 34 12 28 20

   * - Ref
     - Failing case
     - Severity
     - Fix
     - Coverage
   * - DR-1
     - At tt with the target at code 27.65 the trials are 32, 16, 24, 28, 26
       and 27, and keeping the nearer of the last two in time keeps 27, 4.7 to
       7.8 MHz off, while code 28 was counted at step 4.
     - Misses calibrated_freq
     - The search keeps the nearer of the last kept trial c and the last
       rejected trial c+1, both already counted.
     - logic_bench cases with final codes 0 and 3 modulo 4 (the 27.65 case
       among them) and both range ends; the model bench's calibrations at
       every corner and mismatch sample; the planted fault logic_later_trial,
       which keeps the later of the last two trials and fails ten cases.
   * - DR-2
     - A fixed tail current gives 1.21 to 1.28 V at ff_cold, code 0 and 0.48
       to 0.52 V at ss_hot, code 63, since R_p spreads 2.5 to 1.
     - Misses amplitude
     - The tail steps with the code in 0.1 mA slices, 2.0 to 2.7 mA on
       code[5:3] since R3-3.
     - tuning.amplitude_vpk at codes 0 and 63 and boundary.amplitude_vpk
       beside the steps, at every corner.
   * - DR-3
     - With pd asserted the reference clock keeps 20 to 30 flip-flops
       switching, about 20 to 30 uA at ff_hot.
     - Misses pd_current
     - pd gates ref_clk and div4 at the logic's input with the kit's
       clock-gate cell, the search state is switched off in power-down, and
       the pd_current deck includes the logic.
     - pd_current at ff_hot with both logic blocks' routed netlists on the
       kit's cells and ref_clk running. The logic leaked 3.14 uA as one
       block, so the search block now runs from a footer switch that opens
       in power-down (doc/failures.rst). The CI run of b711f5b gave 1.985 uA,
       of which the logic drew 0.966 uA. With the footer as two stacked
       40 um devices and the four-period window (R4-7), the CI run of
       e76f98c gave 1.975 uA, of which the logic drew 0.976 uA.
   * - DR-4
     - Half a step plus 0.2 LSB of DNL plus one count plus settling gave 6.08
       to 6.14 MHz at cap wcs.
     - Margin
     - The step is budgeted at 8.1 MHz and the DNL at 0.1 LSB.
     - bank_block prints the step and the DNL at every corner, and
       calibrated_freq and calibrated_freq_mismatch judge the error on the
       model at every corner.
   * - DR-5
     - Whole-macro transients in the model bench overran CI's 30 minutes.
     - Margin
     - The model bench uses block runs, and the agreement bench runs the
       macro once per corner and code.
     - CI wall time in the README. The model bench takes about 2.5
       CPU-minutes of block runs and Icarus, and the agreement bench three
       20 ns macro transients. CI still runs over 30 minutes, which
       signoff/pending lists.
   * - DR-6
     - The phase-noise margin at ss_hot is 5 to 6 dB, not 8, and the stretch
       row is missed without a tail filter.
     - Margin
     - Noise factor 8 in the budget; the stretch row needs a filtered tail.
     - phase_noise at every corner, with its printed stretch row.
   * - DR-7
     - No bench ran on the extracted core.
     - Blocks the extracted rows
     - Drawn blocks get their layout key, and the fixed MIM is trimmed on the
       extracted netlist.
     - Every macro bench simulates the extracted pair, tail and bank, and the
       README names the netlists behind each figure.
   * - DR-8
     - An off bank switch with its nodes at VDD peaks at 1.83 V at ff_cold
       with 1.2 V of amplitude.
     - Reliability
     - An off bit's switch nodes are biased low, so no device exceeds
       1.45 V.
     - bank_block.vmax_device_v and tuning.vmax_device_v at every corner.
   * - DR-9
     - The 50 uV seed decays to about 2 nV before the pair has gain.
     - Margin
     - The startup bench logs the tank voltage where growth takes over.
     - startup.growth_vd_uv at every corner. `make reltol` at ss_hot on the
       drawn core with the power-down pull-up gave a wake-up of 30.443 ns at
       reltol 1e-5 against 30.429 ns at 1e-4, with growth from 0.2 nV. The
       other corners were not rerun.
   * - DR-10
     - The divider ran only at code 32, never at the highest frequency.
     - Margin
     - The every-corner function row reads lo_div_ratio at codes 0 and 63.
     - tuning.lo_div_ratio at every corner.
   * - DR-11
     - The div4 counter path is about 1.4 ns against 1.43 ns.
     - Margin
     - 1.43 ns constraint at both flow corners, one-gate-deep fast path.
     - logic_flow at the slow and fast Liberty corners with a 5% derate
       (logic_slack). The div4 side is a Johnson prescaler one inverter deep
       and a counter at a quarter of div4.
   * - R2-1
     - A search interrupted by pd resumes mid-count. Without div4 for 60 ns
       it loses 37 counts, rejects code 24 and ends 31 MHz off.
     - Misses calibrated_freq
     - Only a finished code is held through pd. After release an
       interrupted search restarts from code[5], and every count window waits
       at least 8 ref_clk cycles so that div4 is running.
     - logic_bench cases pd during a search, pd after a finish, and cal_start
       with the release; every case checks that each window opened at least 8
       cycles after a code change or release.
   * - R2-2
     - The search lands near codes 27, 14 and 43, so no corner tests the tail
       steps at 15/16, 31/32 and 47/48, where 1 fF more pair capacitance makes
       a 10.1 MHz step.
     - Misses calibrated_freq
     - cal_err_mhz is the worst over capacitance offsets that place 2.44 GHz
       inside each tail step, and the step budget holds the pair's
       capacitance jump.
     - The model bench's calibrations with the target at 0.1, 0.3, 0.5, 0.7
       and 0.9 of the steps 15/16, 31/32 and 47/48 at every corner and
       mismatch sample (cal_err_mhz), with the pair's capacitance at each tail
       setting; the planted fault bank_bit_short.
   * - R2-3
     - No row holds the LO level, so a dead buffer passes with the ratio read
       from feedthrough.
     - Misses the LO function
     - The LO must swing at least 0.3 V peak differential at lo_p and lo_n
       into 100 fF per side, and lo_div_ratio is read at those ports.
     - tuning.lo_swing_vpk at codes 0 and 63 at every corner.
   * - R3-1
     - At ss_hot the tail's 2.9e-10 A/rtHz at 1 MHz, through a pushing of -6 MHz/mA, adds about -117.5 dBc/Hz, which the estimate left out, so the stretch row was printed as met.
     - Stretch row wrongly met, binding margin overstated
     - The bench measures df/dI_tail from a second steady run and adds K^2 S/(2 fm^2) and the pair's upconverted noise, each printed as a share with the mechanisms included and left out. The tail runs at gm/ID near 6 with L = 1.5 um, with no RC filter (see doc/failures.rst), for 110 to 126 pA/rtHz, and a 10 pF tail capacitor cuts the pushing to -5.8 to -10.9 MHz/mA.
     - phase_noise.pn_tail_pushing_dbc, pn_pair_flicker_dbc and the shares at every corner; phase_noise_stretch; tail_block.i_noise_1mhz_pa; test_isf.py (pushing term known answer, pushing sign in both orders, upconversion).
   * - R3-2
     - At ff_cold, code 0, the amplitude was 3.2% under 1.2 V, while the 1.25 um2 diode gave about 4.6% sigma of tail current.
     - About one die in five misses the amplitude row
     - A 6.75 um2 reference diode at gm/ID near 6, and the tail steps in 0.1 mA on code[5:3].
     - tail_mismatch (6 samples at tt, sigma/mean 1.06% on the schematic tail); amplitude and boundary_amplitude at every corner.
   * - R3-3
     - Each 0.2 mA tail step pushes the frequency a further 1.2 MHz at ss_hot, and 2.8 MHz at tt, in the direction of the capacitor step.
     - Calibration budget spent
     - 0.1 mA steps on code[5:3], and bits 3, 4 and 5 each with a trim unit 0.14, 0.29 and 0.57 of a unit short.
     - tuning.step_error_lsb (tail_step_error) at every corner, from steady runs at codes 7, 8, 15, 16, 31, 32, 47 and 48. Read 40 to 60 ns after a release it gave 0.115 LSB at ss_hot (CI run of b711f5b) and was recorded out of reach after three attempts (doc/attempts). Read settled (R4-5), it gives 0.040 to 0.094 LSB, worst at ss_hot, and is met (CI run of e76f98c); the model's steps are held to the macro's by model_steps (R4-2).
   * - R3-4
     - The tap was decoupled only by the bench's ideal 1 nF, while the tail node carries about 50 mV at twice the carrier.
     - The tap is no AC ground on die
     - 20 pF of cap_cmim between vdd and vss beside the tap, and every macro bench feeds vdd through 1 nH and 0.1 ohm of bond wire from a 100 nF board capacitor.
     - circuits/vco.sp and benches/macro_drive.sp; every macro row.
   * - R3-5
     - The reference's 2 Mohm source resistance drove 0.66 uA into the power-down clamp uncounted, and the bench ran at code 32 only.
     - pd_current judged on part of the current
     - Every pin's current is summed, the reference's source and resistance are switched off in power-down, and the bench runs at code 63. A static scan at ff_hot gave 0.42 uA at code 0 rising with each bit set to 0.51 uA at code 63.
     - pd_current at ff_hot, with i_pd_iref_ua and i_pd_logic_pins_ua printed.
   * - R3-6
     - Amplitude and stress were checked at codes 0 and 63 only, while the extremes lie beside the tail steps.
     - Margin
     - The boundary bench also prints amplitude, stress and the divider ratio beside each step.
     - boundary_amplitude and boundary_stress at every corner.
   * - R3-7
     - The coil's series resistance was 6.13 ohm against 3.83 ohm, and the header gave only the 2.44 GHz inductance.
     - Q pessimistic, the Q cap never acted
     - A 2D filament solution of the strip cross-sections; both inductances in the header. The Q cap now acts at 27 C (factor 1.54).
     - test_coil.py: round wire against the Bessel solution at 2 and 4 skin depths, strip DC limit, crowding factors, ngspice .ac against the header. A known-answer case for a strip at 2.44 GHz was not found, and stays listed in signoff/pending.
   * - R3-8
     - Each segment folded its mutuals for the differential current, so the common mode saw 1.02 nH instead of 0.23 nH.
     - Margin
     - Self inductances with 425 K couplings, checked positive definite.
     - test_coil.py: matrix positive definite, couplings rebuild the folded inductances, ngspice common-mode inductance against the header within 1%.
   * - R3-9
     - The bank header's drop and the tuning bench's stress window were described wrongly.
     - Stale comments
     - Both comments corrected.
     - circuits/bank.sp, benches/tuning.sp.
   * - R4-1
     - The tail-pushing term, 71% of the estimate at ff_cold, rests on the schematic 10 pF tail capacitor and 20 pF tap decoupling. With 0.3 nH and 0.5 ohm in series with the tail capacitor the pushing went from -11.03 to +15.27 MHz/mA and the estimate from -118.35 to -116.14 dBc/Hz.
     - Headline figure and trims rest on undrawn parts
     - Not repaired yet. The tail capacitor, the pull-up and the tap decoupling are to be drawn as leaves, the return loop's inductance computed from the drawn geometry, and the trims set again with the loop in.
     - Not covered yet (signoff/pending, return_loop).
   * - R4-2
     - The model bench placed 2.44 GHz only inside the trimmed steps, where the error is exactly the fraction of the step. On the ss_hot parameters of b711f5b, 35/36 at 0.60 gave 4.62 MHz against the 3.49 reported. The model's pushing came from the pair's capacitance alone, 0.39 to 0.69 of the macro's.
     - calibrated_freq under-reported
     - The model bench places the target on the trimmed steps at 0.1 to 0.9 and on the four largest ordinary steps, one for each tail setting, at 0.1 to 0.9 and 0.40 to 0.60 in steps of 0.02 (76 calibrations), and reports the worst. The model's swing capacitance comes from pair runs at both ends of every tail setting with the bank's and loads' common mode, the tap decoupling and the bench's supply, plus the loads' and bank's large-signal excess at each amplitude.
     - calibrated_freq at every corner and calibrated_freq_mismatch over six samples carry the worst of the 76 placements: 4.31 MHz at ss_cold and 3.89 MHz in sample 1 at tt (CI run of e76f98c), against 6 MHz. model_steps holds the model's steps at 7/8, 15/16, 31/32 and 47/48 within 0.05 LSB of the macro's settled steps; it read at most 0.013 LSB (ff_hot) in the same run. A denser sweep at ss_hot outside CI, with every ordinary step at 0.40 to 0.60, found 4.37 MHz at 53/54 and 0.57 against the bench's 4.28 MHz there; the bench's placements don't include that step, so its figure can read up to about 0.1 MHz under the worst placement.
   * - R4-3
     - The .ic that set the 50 uV seed held la and lb through the operating point, so the coil released about 6.7 uA into the tank: 466, 363 and 593 uV at tt, ss_hot and ff_cold within 0.6 ns of release. The agreement bench's 0.3 V kick started at 2.2 to 2.6 V for the same reason.
     - Wake-up measured under another start condition
     - The seed is a 25 ps current pulse across the tank, just before pd falls, whose charge is the tank's capacitance in power-down (from an .ac run in the same deck) times 50 uV. Every kick of a steady run is a charge too. Growth is logged only on half cycles at the carrier's rate.
     - seed (startup.seed_uv, 45 to 55 uV) at every corner; growth_ns and growth_vd_uv; make reltol at ss_hot. In the CI run of e76f98c seed_uv read 48.3 to 49.0 uV. The seed decays with a time constant of about 1 ns while the tail discharges the tail capacitor, and growth at the carrier's rate is first logged at 7.6 to 8.5 ns with 0.06 to 0.21 uV at tt, ff_hot and ff_cold, and at 17.5 and 18.2 ns with 34 and 10 nV at ss_cold and ss_hot. make reltol at ss_hot gave a wake-up of 30.45 ns against 30.39 ns (0.2%).
   * - R4-4
     - The steering functions treat the tail as a current source, while the 10 pF capacitor makes the tail node an RF ground, and the buffer's pushing through the shared reference is left out.
     - Shares point at the wrong mechanism
     - Not repaired yet. The steering is to take the tail node's impedance at the carrier and twice the carrier, and the buffer's pushing is to be summed with the tail's.
     - Not covered yet (signoff/pending, phase_noise_steering).
   * - R4-5
     - The boundary bench read 40 to 60 ns after a release, where at ss_hot the amplitude was 0.84 V against 0.75 V later and the frequency 2.3 MHz lower. The tuning rows' 4 ps gear steps read 0.14 to 0.28% below the agreement bench's 2 ps runs.
     - Step errors and amplitudes read before settling
     - Every steady run starts from an operating point with pd released and the reference on, kicked near its final swing, and reads the last two 4 ns windows of a 16 ns run. Every frequency figure comes from trapezoidal 4 ps steps. The tuning and boundary codes run in one bench, tuning. Device voltages are read settled there, and over the whole start-up in the start-up bench.
     - tuning_drift, agreement_drift, phase_noise_drift and model_drift (at most 50 ppm) at every corner; make step-check at ff_cold read 0.031% at code 0 (2.70 GHz) and 0.020% at code 63 against 2 ps. In the CI run of e76f98c the tuning and agreement runs drifted at most 34.8 ppm (ff_cold), the phase-noise runs 18.1 ppm (ss_hot) and the model's pair runs 11.7 ppm (ss_cold); read settled, tail_step_error gave 0.094 LSB at ss_hot and boundary_amplitude 0.748 to 1.046 V.
   * - R4-6
     - .ci/run took 324 CPU-minutes, about 2.7 hours on two cores against CI's 2 hours. pd_current alone took 43 CPU-minutes.
     - Nothing could land on a two-core machine
     - Steady runs from a settled start, 16 ns long, KLU in every macro transient, the start-up at 8 ps steps (no frequency figure, wake-up moved 0.05% at ss_hot), the tail's mismatch samples on operating points only, the phase-noise search starting from the typical running ratio, and pd_current as two short decks. .ci/run prints its CPU time.
     - .ci/run on a fresh clone of e76f98c with an empty HOME on 8 cores printed 131.7 CPU-minutes (user 130.1, system 1.5) and 1533 s of wall time. From its run folders' file times, the longest bench is tuning at about 7 minutes a corner, then pd_current (7) and agreement (3.3).
   * - R4-7
     - pd_current's one-period window moved the figure from 1.985 to 1.999 uA when shifted, against 15 nA of margin.
     - Figure below its resolution
     - pd_current runs the macro and the logic in decks of their own and adds every pin's current, integrated as charge over four whole ref_clk periods after the logic has settled. It prints the last three periods and the change when the window is shifted by eighths of a period. Settled, the figure was 2.0077 uA, so the search block's footer became a stack of two 40 um devices.
     - pd_current at ff_hot in the CI run of e76f98c: 1.9746 uA (macro 0.998, logic 0.976), periods of 1.9747, 1.9745 and 1.9743 uA, 0.28 nA at most when the window is shifted by eighths of a period, and 0.36 nA between the highest and lowest of the three periods.
   * - R4-8
     - tail_settle held the tail node with a source, 16.8 ns at ss_hot, while the model's tail-rise run gave 45.5 ns.
     - Row tests none of the macro's release conditions
     - tail_release releases the tail into the pair with the drains at VDD and the 10 pF tail capacitor precharged by the pull-up, and reads the pair's current against its final value read where two windows agree.
     - tail_settle at every corner (17.9 ns at ss_hot, 14.1 ns at tt in single-bench runs) and in signoff/tail.toml. Two of six ss_cold samples settle in 38.3 and 38.7 ns, which signoff/pending lists.
   * - R4-9
     - divider_mismatch misses only at its margin drive, 0.25 V peak per side at 2.8 GHz.
     - Pending text overstated the miss
     - The pending row says so and gives the figure at the macro's own drive.
     - divider_block with 2.6 GHz and 0.5 V peak per side at ss_cold, 6 samples: every sample divides by 4.000 (signoff sim outside CI).
   * - R4-10
     - rules.py cut non-rectangular polygons into vertical strips, so a horizontal parallel run was measured piecewise.
     - A wide-line violation could pass
     - Each wide part's edges are taken whole, and a run is the stretch over which facing edges of other shapes cover it, however the polygons are cut.
     - test_rules.py: an L-shaped wide line flat and upright, branched and stepped neighbours and a ring, each at 0.01 um under the space and at the legal space. The figures on the three GDS files are unchanged (0.160 um, Mn.e in the pair).
   * - R4-11
     - verilog_spice.py converted the routed Verilog to SPICE by hand.
     - Own converter where the flow has one
     - The routed logic's SPICE comes from OpenROAD's write_cdl on the kit's cells (Yosys's write_spice wrote pins in Liberty order with no supplies), and a short reader (baftank/logic_state.py) sets the hold block's flip-flops. verilog_spice.py is gone.
     - pd_current runs the search and hold blocks from the write_cdl netlists of make logic in every CI run (1.9746 uA at ff_hot in the run of e76f98c); test_logic_state.py covers the state reader, including the kit's flip-flops' storage nodes and garbled or missing netlists.
   * - R4-12
     - layout/core.py, tail.py and bank.py imported each other in a circle.
     - Maintenance
     - The kit helpers are in layout/kit.py, which tail.py and bank.py import alone.
     - The three GDS files were compared polygon by polygon, layer by layer, before and after, and were identical; pair, tail and bank configurations passed.
   * - R5-1
     - An off bank bit's bias line was charged through its 0.5 by 0.13 um PMOS from the shared 0.6 VDD rail, well under a microamp into bit 5's switch nodes. After a code step from 32 to 16 at ss_hot the tank ran 3.42 MHz under the steady run at code 16 at 112 to 116 ns and 1.54 MHz under it when the count window opened (make mode-changes, commit c273dda), and every release started the same recovery.
     - The calibration counts, and the LO delivers, a frequency that no bench saw
     - Each bit's bias line is the tap of its own divider, driven by an inverter from the header's gated supply whose PMOS sees the full supply, with the Thevenin resistance scaled to the bit's switch-node capacitance (4.3 kohm for bit 5's 2.2 pF at tt) and PMOS widths scaled so that every bit shares one level. The header opens in power-down and every off line falls to vss. The bank's header comment now speaks of the lines.
     - bank_recovery at every corner (release, code 0 to 63 and 63 to 0 with 1.0 V peak on the drawn bank, every bit at once, against settled runs): 59.9 ns at tt, 66.9 at ss_hot, 81.6 at ss_cold, 39.8 at ff_hot and 48.4 at ff_cold in the CI run of edae746, against 100 ns, with the settled references drifting at most 0.0054 LSB. At the crossings 39.4 to 82.0 ns (doc/crossings.rst). bank_block and the bank's configuration pass with DRC and LVS. make mode-changes on the redrawn bank (commit 162700f): 32 to 16 and 18 to 17 at ss_hot and ss_cold within +0.04 to +0.09 MHz when the count window opens and within 0.3 MHz from 17 to 37 ns after the step, the release at ss_cold within +0.086 MHz, and a re-entry at tt after 500 ns of power-down woke in 21.9 ns and read +0.072 MHz when the first window opened (doc/mode_changes.rst). In a start-up at ss_cold (signoff sim) the off bits' switch nodes sat at 0.64 to 0.66 V in the last 20 ns and dipped to -0.07 V at most, against -0.24 V still at 200 ns with the earlier bank. pd_current at ff_hot read 1.975 uA in the same run, 0.4 nA from the 1.9746 uA of e76f98c.
   * - R5-2
     - The calibration left the count's start phase against div4 to chance. On the tt parameters, step 20/21 at 0.60 with pd released 1.4 ns later gave code 20, 3.99 MHz off, against the bench's worst of 3.74 MHz at tt.
     - calibrated_freq under-reported
     - The model bench repeats the calibration with pd released 1/8 to 7/8 of a div4 period after the ref_clk edge at every placement within 1 MHz of the worst whose other code lies farther than the worst, and cal_err_mhz carries the worst of all runs.
     - calibrated_freq and calibrated_freq_mismatch: 4.30 MHz at ss_cold and 3.99 MHz in sample 3 at tt in the CI run of edae746. test_model.py covers the phase's known answers (52/53 at 0.58, 20/21 at 0.60), the choice of placements and the log lines. On tests/cases/model_tt.params the worst went from 3.74 to 3.87 MHz (52/53 at 0.58, phase 3/8), and a 64-phase scan of every placement outside CI found no more. The 20/21 case flips in about 1% of the period at a step that the bench does not place.
   * - R5-3
     - tail_release released the tail without the CML buffer's 90 by 1.5 um mirror device, which shares the reference node and adds about a third to its gate area.
     - Figure untrue as stated
     - The deck places the buffer as circuits/vco.sp connects it: mirror gate on the reference node, drain behind the buffer's power-down switch, inputs at VDD, outputs on 100 fF. The tail is unchanged.
     - tail_settle at every corner: 20.4 ns at ss_hot in the CI run of edae746 (17.9 ns at ss_hot without the buffer). tail_block's currents are unchanged to 0.1 uA.
   * - R5-4
     - post.py said that the extracted bank's inner nets can't be probed through the macro, and the macro's stress figures left out the bank's switches, which reached 1.13 V in the code step.
     - Stale comment, stress figures incomplete
     - The start-up and tuning benches save gate0 to gate5 and the switch nodes of one unit of each bit and of the three trim units by the extracted bank's names (xvco.xbank.xb0u0_na) and judge gate to na, gate to nb and na to nb. A missing net fails the figure.
     - In the CI run of edae746 device_stress read 1.368 V at ff_cold (xb0u0's switch, VGS at code 63, VDD plus the ripple on its nodes), boundary_stress 1.367 V and startup_stress 1.335 V (ff_cold). test_post.py covers the device list, the terminal voltages and a missing net.
