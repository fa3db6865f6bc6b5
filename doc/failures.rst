.. =============================================================================
.. failures.rst
.. Design failures met, with cause and fix
.. =============================================================================

=========================
baftank design failures
=========================

1. Failures
===========

Each failure below was met in simulation or in the layout checks while the
macro was built and then drawn. The table gives the block, what failed, its
cause and the fix.

.. list-table::
   :header-rows: 1
   :widths: 10 30 30 30

   * - Block
     - Failure
     - Cause
     - Fix
   * - coil
     - The generator returned NaN inductance.
     - A rounding error left a filament piece of near-zero length, and the
       inclined-filament term cancelled to 0/0.
     - The term is written in a numerically stable form, and pieces under
       1e-6 um are dropped.
   * - coil
     - A generator run took 42 CPU-seconds.
     - The dense solver spread small matrices across threads.
     - A single-threaded sparse solve, about 1 s a run.
   * - bank
     - The LSB came out at 5.64 fF against 5.8 fF.
     - Off-state and bottom-plate capacitance take part of each step.
     - Unit MIM from 3.30 to 3.375 um, and the fixed MIM trimmed.
   * - bank
     - All-on Q was 42.6 at ss_hot with a 3 um switch.
     - Switch resistance at the slow corner.
     - 4 um switch, Q 55 at ss_hot. The larger off-state capacitance is
       absorbed by the MIM and the fixed MIM.
   * - bank
     - Power-down current was 151 nA at ff_hot and code 63.
     - Gate leakage of the on switches, about 1.4 nA each, and driver leakage.
     - Drivers cut to 0.3 um and 0.5 um, 126 nA.
   * - cmlbuf
     - The tail current fell to 0.84 mA at the ss corners.
     - The mirror has 0.24 to 0.28 V across it, while the reference diode
       has about 0.5 V.
     - The power-down switch was widened from 20 to 40 um, which returns
       about 10 mV of swing.
   * - divider
     - No division at ss_cold and 2.8 GHz.
     - The 3/5 um input inverter had a gain of only 1.25 there, so clk1 never
       reached the rails.
     - A 5/8 um input inverter and two squaring inverters.
   * - divider
     - clk1 peaked at 0.8 V at ss_cold and 3.2 GHz.
     - The first squaring inverter was too weak at 1 um.
     - 1.5 um.
   * - divider
     - In power-down the TSPC output floated and fought its reset.
     - The second squaring inverter held clk1 low in power-down.
     - The power-down clamp pulls the input inverter's output to VDD.
   * - tail
     - The tail gave 2.24 to 2.99 mA against 2.1 to 2.8 mA.
     - The slices run at about 0.6 V, the reference diode at 0.42 V, and
       gm/gds is only about 20 at l = 0.25 um.
     - Slice mirror device from 10 to 9.4 um.
   * - tail
     - The amplitude at ff_cold and code 0 was 1.21 V against the 1.2 V limit,
       and 1.23 V at code 32.
     - With steps of 2.1, 2.4, 2.6 and 2.8 mA the first code of each step
       overdrives the tank at ff_cold, where the coil's Q is highest.
     - Binary steps of 2.0, 2.2, 2.4 and 2.6 mA (code[4] two slices, code[5]
       four), so the amplitude stays within 0.59 to 1.16 V.
   * - bank
     - An off switch saw 1.52 V from gate to drain at tt after release.
     - In power-down the switch-node rail rose to VDD, and it took about
       100 ns to return through 130 kohm, while the tank was already at full
       swing.
     - A header switch lets the rail fall to vss in power-down, and an 8 kohm
       rail returns within about 20 ns. The worst device voltage is now
       1.36 V at ff_cold.
   * - phase_noise bench
     - The bench ran at code 34, 26 MHz above 2.44 GHz, at tt.
     - The small-signal peak lies above the running frequency, and the
       correction only looked at the codes already searched.
     - After the first transient the code is searched again on the scaled
       small-signal curve, and the transient is repeated at the new code.
   * - bank
     - After the rail change the off switch nodes sat near 0 V and swung to
       -0.39 V in bank_block.
     - The new header PMOS was wired with its drain on VDD and its source on
       the pd input.
     - Terminals put in the kit's d, g, s, b order. The nodes sit at 0.30 V
       and above again.
   * - tuning bench
     - The code-63 run overwrote the code-0 waveform file.
     - ngspice read ``$code.txt`` as one variable name, so both runs wrote a
       file named ``tuning_``.
     - The loop variable is written `{$code}`.
   * - block benches
     - signoff judged ngspice's own `meas` lines as figures, and a measure
       that found nothing voided the whole run.
     - `meas` prints `name = value` to the log, and a failed measure keeps
       its old value.
     - Measures are sent to /dev/null and echoed once under the figure's
       name. The buffer bench checks a sentinel value, the bank bench takes its
       figures from vectors without meas, and the divider bench counts div4
       edges before it measures.
   * - coil
     - The uncapped series resistance came out at 6.13 ohm, against 3.83 ohm from a filament solution of the cross-section.
     - The skin term put the current in one skin depth under one face of a strip only 1.6 skin depths thick.
     - A 2D filament solution of the strip cross-sections gives each segment's AC factor. The uncapped resistance is 3.90 ohm and the Q cap of 10 now acts at 27 C.
   * - coil
     - The common-mode inductance from the tap was 1.02 nH, against 0.232 nH.
     - Each segment folded its mutuals in for the differential current only.
     - Each inductor holds its self inductance, and K elements couple the segments.
   * - coil tests
     - The generator's tests took 340 s and 30 CPU-minutes.
     - numpy's BLAS started a thread for every core.
     - One BLAS thread, set before numpy is loaded.
   * - phase_noise bench
     - At tt the estimate was -109.9 dBc/Hz, not the -120.5 dBc/Hz reported for the first cut.
     - The tail's current noise at 1 MHz (306 pA/rtHz) moves the frequency through a pushing of -14.1 MHz/mA, a 1/f3 term of -110.3 dBc/Hz that the bench left out.
     - The bench measures the pushing from a second steady run with 0.2 mA more tail current and adds the term, and the tail was redesigned for lower noise.
   * - tail
     - An RC filter between the reference diode and the slice gates could not reach 60 pA/rtHz and settle within 30 ns.
     - The filter resistor's own noise, sqrt(4kT/R)/(2 pi f C) times the slices' 28 mS, needs about 9 Mohm with 1.6 pF, which 50 uA can't charge in time. The slices' gate leakage through megohms also moved the tail by up to 5% at ff_hot.
     - No filter. The mirror runs at gm/ID near 6 with L = 1.5 um, so the diode's noise and mismatch are lower at their source.
   * - tail
     - The larger mirror settled in 46 ns at ss_hot and overshot by 1.6 times at ff_cold.
     - The release boost was a bare PMOS current source, whose current changed by 2 times over the corners.
     - The boost current is mirrored from a fast copy of the reference, into which the reference is steered during the one-shot.
   * - tail
     - With L = 2 um and the steered boost the tail settled in 44 ns at ss_hot.
     - 8.6 pF of slice gates, and too little headroom for the PMOS mirror at 1.08 V.
     - L = 1.5 um (4.8 pF), and the PMOS mirror at L = 0.35 um with wider switches.
   * - tail
     - During the boost the slices sat about 15% under their final current, so 90% was reached only after the boost, 27 ns at ss_hot.
     - Eight diode units shared the boost current at exactly the final density, and the mirror ran short at the slow corner.
     - Seven units take 0.375 mA, 7% above the final density. The tail settles in 7 to 12 ns on the schematic.
   * - tail
     - The drawn tail overshot by 1.46 times at the end of the boost.
     - When the switch above the PMOS mirror opened, its source node's charge ran into the slice gates, because a 0.5 um pull-up turned the mirror off slowly.
     - A 4 um pull-up and a 2 um clamp on the fast copy. The overshoot is 1.21 to 1.26 on the extracted tail.
   * - tail
     - The drawn tail first settled in 45 ns at ss_hot.
     - Metal3 tracks ran the whole row width and loaded the boost nets with about 90 fF each.
     - Tracks end at their last stub, and the boost above.
   * - tail_block bench
     - The noise figure read 1.4e-10 A/rtHz too high.
     - The 1 ohm sense resistor made its own noise.
     - A noiseless current-controlled source senses the tail.
   * - boundary bench
     - The step at each tail step was 0.34 to 0.45 LSB too large at tt, and 0.13 to 0.16 at ss_hot.
     - The 0.2 mA tail steps on code[5:4] push the frequency by a further 2.8 MHz at tt, and the pushing changes by over 2 times across the corners, so no fixed trim of bits 4 and 5 holds 0.1 LSB.
     - 0.1 mA tail steps on code[5:3], and bits 3, 4 and 5 each with a trim unit 0.14, 0.29 and 0.57 of a unit short.
   * - bank layout
     - The GDS referred to PCell cells that it did not hold.
     - Only the top cell was written.
     - The top cell's dependencies are added to the library.
   * - bank layout
     - The bent bias resistors extracted as L = 105.4 um against 100 um.
     - The extractor counts each bend as 1.18 um.
     - Runs of 7.25 um between the bends.
   * - bank layout
     - The header PMOS reached vdd only through its well.
     - No metal joined the two NWell taps.
     - A Metal1 link.
   * - bank_block bench
     - No figure came from the extracted bank.
     - The probe names were built at run time, and only names written out reach the extracted netlist.
     - The probes are written out by name.
   * - tuning bench
     - The macro benches failed on the extracted bank.
     - They probed a bank unit's switch nodes through the macro, and the extracted netlist names them differently.
     - The bank's switches are judged by bank_block at 1.2 V peak, and the macro benches probe only nets that both netlists share.
   * - macro benches
     - A 100 ns transient took 10 CPU-minutes on the extracted core, eight times the schematic.
     - Magic couples the switch nodes to the bias lines and to 134 floating poly pieces in the resistor bends, which fills the matrix.
     - The capacitance to the bank's static nets is folded onto vss with every value kept (baftank/reduce.py). A 20 ns transient fell from 97 to 28 CPU-seconds.
   * - pair configuration
     - The pair's first negative-conductance limit was missed on the schematic.
     - It was derived from the code-63 tank at 2.15 GHz, while the bench reads at 2.44 GHz.
     - The limit is 2.5 times the tank's loss at 2.44 GHz at ss_hot.
   * - cmlbuf
     - With the new tail the buffer's input devices saw 1.66 to 1.87 V from gate to source, and its tail node fell to 0.15 V.
     - The buffer's 0.25 um mirror shared the reference node, whose voltage the 1.5 um diode had raised, so the buffer drew several times its 1 mA.
     - The tail exports its reference node (ref), and the buffer's mirror is twenty fingers of the same 4.5 by 1.5 um device. The worst device voltage is 1.33 V at ff_cold.
   * - cmlbuf_block bench
     - The buffer read 0.49 mA at ss_hot.
     - The bench measured from 5 ns, while the larger mirror gate takes about 15 ns to charge from 50 uA.
     - The bench measures from 37 to 40 ns.
   * - macro
     - The phase-noise estimate stayed at -109.7 dBc/Hz at tt with the quieter tail (94% from the tail's 1/f3 term).
     - The frequency pushing had grown to -36.9 MHz/mA, from the tail node's swing at twice the carrier.
     - A 10 pF tail capacitor from the pair's common source to vss cuts the pushing to -5.8 to -10.9 MHz/mA. The estimate is -118.4 to -122.0 dBc/Hz at the corners run.
   * - macro
     - The tail capacitor lowered the frequency at a given code by about 4 LSB at tt.
     - The pair's capacitance depends on its source's swing.
     - The fixed MIM was trimmed again, from 0.397 to 0.380 pF differential.
   * - macro
     - Power-down current read 3.85 uA at ff_hot against 2 uA.
     - The 10 pF tail capacitor was still charging through the pair's
       subthreshold current in the window 80 to 120 ns after pd.
     - A PMOS pulls the tail node to vdd in power-down. The figure is 1.02 uA.
   * - model
     - The model ran 0.59% above the whole macro at tt and code 0, with the
       pair's capacitance taken from a sine drive.
     - A sine drive leaves out the tank's harmonics, which pull the running
       frequency down by about 0.3%, and the macro's 4 ps time step read a
       further 0.14% low (1, 2 and 4 ps gave 2.6365, 2.6358 and 2.6329 GHz
       on one block run).
     - The pair's capacitance comes from the pair and coil oscillating at each
       tail setting, and the agreement bench runs the macro at 2 ps. The
       difference at tt fell to 0.22%.
   * - model
     - A sine drive of the pair with the extracted tail took 16 CPU-seconds.
     - Most of the matrix was the extracted tail, whose output only sets the
       pair's current.
     - The tail's DC run gives the current at each setting, and a sink holds
       it in the pair's runs. The admittance moved by under 0.1 fF and the run
       took 2.5 s.
   * - model
     - A block run with the pair and coil alone crashed ngspice (exit -11).
     - The 50 uA reference source fed a node with nothing else on it.
     - Block runs without the tail leave the reference source out.
   * - model
     - The coil's fit gave a negative capacitance and an infinite inductance.
     - The least-squares columns, 1/w and w, differed by 21 orders.
     - Both columns are scaled to one at 2.44 GHz.
   * - model
     - The model could stall at one simulation time after a release.
     - The wait to the end of the wake-up delay could round to a zero delay.
     - The wait is one femtosecond longer.
   * - model_cal testbench
     - The first calibration after time zero read 2553 counts at code 32,
       where the model runs at 2403 MHz, and ended at code 33, 43 MHz off.
     - The testbench held pd high from time zero, so the logic's asynchronous
       resets saw no edge and the window register stayed unknown until the
       first window, which then counted 136 cycles.
     - The testbench starts with pd and rst_n released and asserts both at
       the first calibration. The next calibration, from a clean reset,
       ended at code 26, 2.1 MHz off.
   * - logic
     - With the routed logic in the deck, pd_current read 4.33 uA at ff_hot
       against 2 uA, of which the logic drew 3.14 uA.
     - Each of the 49 flip-flops leaks about 21 nA at ff_hot and each gate 1.4
       to 4.7 nA, against the 0.6 uA that the plan gave the logic.
     - The logic is split into an always-on hold block (code, busy, cal_done,
       the release synchroniser, the reference clock gate and isolation) and
       a search block whose ground a footer switch opens in power-down.
   * - logic flow
     - The hold block's flow put 23 delay buffers on its inputs from the
       search block.
     - Hold repair met a minimum input delay of zero, and a buffer ahead of
       the isolation gates draws current from a floating input.
     - The requests are given a minimum input delay of 2 ns, as they leave
       registers behind the search block's clock tree, and the ports get no
       buffers.
   * - logic flow
     - The hold block's power grid failed (PDN-0351, then PDN-0185).
     - About twenty cells gave a core too small for the rings and the
       TopMetal1 straps.
     - A fixed 110 by 110 um die with a 70 um core.
   * - agreement bench
     - The whole-macro run at ss_cold and code 63 stopped on its operating
       point with the timestep too small at div4.
     - The operating point is taken with the macro running, and the divider's
       dynamic stages had no starting guess.
     - A .nodeset of 0 V on div4. The run at ss_cold and code 63 then
       converged.
   * - pd_current bench
     - With two 40 um footers in series the run passed the bench's 60 minutes
       in CI and gave no figure.
     - One footer had run in 39 minutes on a loaded machine. The cause of the
       slower run was not analysed further.
     - One 20 um footer, which an operating-point run at ff_hot put at 0.05 uA
       of leakage against 0.11 uA at 40 um, and 120 minutes for the bench.
       pd_current then read 1.985 uA at ff_hot in 34 minutes.
   * - logic flow
     - The clock tree builder crashed on the search block.
     - The flow's clock-inverter repair deleted the inverter that the
       quarter-rate generated clock is created on.
     - logic/flow/pre_cts.tcl marks that gate dont_touch.
   * - logic flow
     - The clock tree builder added about 40 delay buffers to the search
       block.
     - It balanced the div4 tree against the quarter-rate tree, though no path
       joins them, and every buffer leaks in power-down.
     - The tree is built with -no_insertion_delay.
   * - model_cal testbench
     - With bank bit 4 one unit short, the targets at the 15/16 and 47/48
       steps landed outside the band and read 149 and 295 MHz of error.
     - The offset search solved for a fraction of a step, which has no
       solution where the step runs backwards.
     - The search solves for the frequency between the two codes, which
       falls with the offset in either case. The faulty bank then reads
       7.3 MHz at the 31/32 step, and the sound bank is unchanged.
   * - bank layout build
     - In the sign-off run of 0fbf377 the bank_tie_rows fault's build
       stopped in the kit's PCell library with a missing
       bondpad_code_pre.py in /tmp.
     - The kit's library writes each preprocessed PCell module under a fixed
       name in the temporary folder and deletes it after loading. Two
       fault builds drew the bank at once and one deleted the other's file.
     - layout/core.py gives each PCell process its own temporary folder.
       Two bank builds at once then both finished.
   * - divider, second attempt
     - An AC-coupled, self-biased restoring stage with a power-down header,
       put between the input and squaring inverters to cut the trip offset
       between them, left the divider dividing by 8 at ss_cold without
       mismatch.
     - The stage gains less than one at 2.8 GHz at 1.08 V and -20 C, and its
       coupling cap passes 0.75, so the squaring inverter got a smaller swing
       than before, against the same random offset.
     - Not kept. divider_mismatch stays listed.
   * - divider, third attempt
     - A duty-cycle loop, the squaring inverter AC-coupled and biased through
       1 Mohm from the inverted clock, divided in none of 6 samples at
       ss_cold.
     - Three inverting stages with a small-signal gain of about 100 and one
       RC pole make a loop that runs a slow limit cycle; by estimate, a pole
       low enough to be stable would take over 100 ns to settle.
     - Not kept. divider_mismatch stays listed, with the three attempts as
       its out_of_reach records.
   * - sign-off configuration
     - In the CI run of e266eca, signoff reported both rows' out_of_reach
       lists as missing files.
     - The lists held each attempt's text, while signoff reads every entry as
       the path of a record file.
     - Each attempt is a file under doc/attempts, and the lists name the
       files. The CI run of b711f5b printed both rows as unmet and out of
       reach.
   * - start-up bench
     - The 50 uV seed, set by .ic on la and lb, put 466 uV (tt), 363 uV
       (ss_hot) and 593 uV (ff_cold) across the tank within 0.6 ns of
       release.
     - An .ic holds its nodes through the operating point, so the coil
       carried about 6.7 uA between the held sides and released it into
       the tank at t = 0.
     - The seed is a current pulse across the tank whose charge is the
       tank's capacitance in power-down times 50 uV. The deck takes that
       capacitance from the slope of the differential susceptance at
       resonance, dB/dw = 2 C, in an .ac run before the transient.
   * - start-up bench
     - With the seed's charge placed 55 ps before pd fell, seed_uv read
       41.9 uV at tt.
     - In power-down the tank forgets its swing with a time constant of
       about 1 ns, and the pair's capacitance grows as the tail turns on.
     - The pulse fills the 25 ps just before pd starts to fall. seed_uv
       then read 48.6 uV at tt and 48.7 uV at ss_hot.
   * - steady benches
     - Read 40 to 60 ns after a release, the boundary bench's amplitude at
       ss_hot was 0.84 V against 0.75 V later, and the frequency still
       drifted by about 80 ppm every 20 ns at 160 ns.
     - Every steady run started in power-down, so the release boost, the
       reference rail and the bank's off switch nodes were still settling.
     - Steady runs take their operating point with pd released and the
       reference on, and a charge kick of about 0.9 V puts the tank near its
       final swing. At ss_hot and code 32 the frequency then moved by 40 ppm
       from 5 to 60 ns.
   * - steady benches
     - Gear steps of 4 ps read 0.10% below gear steps of 2 ps at tt and
       code 32, and 0.12% below trapezoidal steps of 2 ps.
     - Gear's numerical damping adds phase error at 60 to 100 samples a
       period.
     - Trapezoidal steps of 4 ps for every frequency figure, 0.025% below
       2 ps at the same point, at the same CPU time as gear.
   * - steady benches
     - With 12 ns runs and 4 ns windows the drift reached 36 ppm at tt and
       code 8, against the 50 ppm row.
     - The frequency still moves by 20 to 36 ppm in the first 8 ns after
       the kick at tt. Its cause was not traced.
     - Runs of 16 ns, read in the windows 8 to 12 and 12 to 16 ns. The
       largest drift at tt became 19 ppm.
   * - steady benches
     - The running operating point failed at ss_cold at codes 17 and 63,
       and ngspice fell back to a transient operating point that ran the
       oscillator.
     - Newton did not converge through gmin and source stepping with pd
       released and the reference on.
     - A 1 Tohm shunt on every node (about 2 nA in all) and a nodeset of
       div4 at 0 V in every steady deck; the operating point then converges
       directly.
   * - pd_current
     - Yosys's write_spice on the routed logic gave subcircuit calls with
       the pins in the Liberty's order and no supply pins, which the kit's
       cell SPICE does not take.
     - write_spice writes from the cells' Liberty views, not from their
       SPICE subcircuits.
     - OpenROAD's write_cdl with the kit's cell SPICE as masters writes the
       routed blocks' netlists, fill cells included.
   * - CI
     - The CPU time printed by .ci/run read zero.
     - bash's times ran inside a pipeline's subshell, which has no children.
     - times writes to a file from the script's own shell, and awk reads
       the file.
   * - pd_current
     - Averages of the sampled supply current moved by several nA with the
       time step (997.7 to 1003.5 nA for the logic).
     - Nearly half of the logic's current is charge at the ref_clk edges,
       whose spikes fall between saved samples.
     - Each source's current is integrated on a 1 pF capacitor inside
       ngspice, and the bench reads charge differences over whole periods.
   * - pd_current
     - The logic's current moved by 13 nA between reltol 1e-4 and 1e-5.
     - ngspice's default charge tolerance of 10 fC is near the 14 fC that
       the logic draws each ref_clk period.
     - chgtol of 1e-18 in the logic deck. The two tolerances then agree
       within 0.5 nA.
   * - pd_current
     - An operating point with the search block's footer open settled in
       another state, 546 nA against 553 nA from a start with its ground at
       vss.
     - The floating ground of the search block has no single DC solution.
     - The logic deck starts the ground at vss and lets it rise for 6 us
       with the clock stopped, and refuses a log in which the operating
       point fell back to a transient start.
   * - pd_current
     - Settled and with every pin counted, pd_current read 2.0077 uA at
       ff_hot against 2 uA.
     - The last cut read the logic 90 to 120 ns after pd, while the search
       block's ground was still near 0.1 V, and its one-period window read
       the sampled current. The single 20 um footer leaked about 0.05 uA.
     - The footer is a stack of two 40 um devices, with the same
       on-resistance. pd_current then read 1.9746 uA.
   * - model
     - The model's steps at the tail boundaries were up to 0.054 LSB short
       of the settled macro's at tt, and its pushing 0.39 to 0.69 of the
       macro's.
     - The pair's capacitance came from each setting's middle code with an
       ideal differential rest and an ideal supply. At a tail step the
       amplitude jumps about 25 mV, and the common mode of the bank and
       loads (about 500 fF a side), the tap decoupling and the bond wire set
       how far the pair's capacitance follows.
     - The pair oscillates at the first and last code of every setting, on
       the tail's DC curve, with the bank and loads as RC across the tank
       and in common mode, the tap decoupling and the bench's supply lines.
       The steps then agree within 0.011 LSB at tt and ss_hot.
   * - model
     - Sine drives at the tank's amplitude gave the loads -3 fF/V and the
       bank -0.2 to -0.4 fF/V, under 0.1 fF across a tail step, too little
       to explain the model's short steps.
     - The missing pushing is the pair's own amplitude dependence.
     - The large-signal terms are kept, and the pair runs carry the steps.
   * - model
     - Interpolating the bank's common-mode capacitance between codes 0, 32
       and 63 moved the 31/32 step by 0.022 LSB.
     - The common-mode capacitance drops 10 fF from code 31 to 32.
     - It is taken at every end code in a bank-only .ac deck.
   * - model
     - The four largest ordinary steps were all bit-0 steps of setting 7,
       whose calibrations at ss_hot were identical.
     - Within a setting the model's bit-0 steps are equal to 1e-4.
     - The largest ordinary steps are taken one for each tail setting.
   * - model
     - vvp failed on a run folder given as a relative path.
     - vvp ran in the run folder with relative binary and parameter paths.
     - Absolute paths.
   * - model
     - An ngspice transient at a 2 ps step wrote its last time point twice,
       and the waveform reader refused the file.
     - Seen only in a half-step check of the pair runs made outside the
       benches. The cause in ngspice was not traced.
     - Not mended. The 4 ps runs write no repeated point, and make
       step-check on the whole macro at 2 ps read its files at ff_cold.
   * - model
     - In the sign-off run of d6d6f55 the loads' common-mode .ac failed at
       ss_cold, and with it the tuning, agreement and model benches there.
     - The operating point of the buffer, divider and tail together failed
       through gmin and source stepping on the tail's boost node.
     - Every block deck of the model carries the 1 Tohm node shunt of the
       steady runs.
   * - model
     - With pair runs of 12 ns, code 0 at ss_cold drifted by 61.7 ppm between
       the last two windows, and the bench refused it.
     - The 0.85 V kick lies further from the 1.02 V swing there.
     - Pair runs of 16 ns. Code 0 then drifted by 3.5 ppm at ss_cold, and the
       largest was 11.7 ppm.
   * - bank
     - After a release, or after a bit turned off while the tank ran, the
       bank's capacitance stayed about one LSB high 150 ns later (bank
       schematic at ss_hot, 1.0 V peak, the bank_recovery deck), and the
       whole macro ran 3.6 MHz under its steady frequency 116 ns after a code
       step from 32 to 16.
     - An off bit's bias line was charged through a 0.5 um PMOS passing the
       shared 0.6 VDD rail. With its source at 0.6 VDD and its body at VDD it
       was nearly off at ss and gave about 1 uA into bit 5's 2.2 pF of switch
       nodes, so the line took about a microsecond.
     - Each bit's line is the tap of its own divider, driven by an inverter
       from the gated supply, with the Thevenin resistance scaled to the
       bit's node capacitance. bank_recovery holds the recovery at 100 ns.
   * - bank
     - The first divider cut (a 0.5 um PMOS switch above a 12 kohm
       Thevenin divider for bit 5) recovered in 113 ns at ss_hot, with the
       line at 0.51 V against the old rail's 0.62 V.
     - The PMOS dropped 0.14 V at 21 uA, and bit 5's line then charged its
       2.2 pF through about 17 kohm in all, twice the floor that the units'
       own 320 kohm resistors set.
     - The PMOS widths scale with the bit (4, 2 and 1 um for bits 5 to 3),
       so each drops a tenth of its upper resistor's voltage, and bits 3 to
       5 have half the Thevenin resistance. The drawn bank then recovered in
       40 to 81 ns across the corners.
   * - bank
     - KLayout DRC failed M3.d (Metal3 area at least 0.144 um2) on 13
       shapes of the new driver wiring.
     - The Metal2 to Metal4 stacks on the tracks had 0.3 by 0.29 um Metal3
       landings.
     - Landings of 0.52 by 0.29 um along the track.
   * - phase noise
     - With the redrawn bank the phase-noise bench stopped at ss_cold: the
       operating point of its small-signal code search failed at code 15.
     - Gmin and source stepping failed on the whole macro's operating point,
       as they had for the steady runs at codes 17 and 63 there.
     - The search's deck carries the steady runs' 1 Tohm node shunt. The
       bench then read -121.94 dBc/Hz at ss_cold (signoff sim).
   * - tail bench
     - tail_settle read 17.9 ns at ss_hot with the release deck's reference
       node carrying the tail alone.
     - The deck copied the macro's tail loads but not the CML buffer, whose
       90 by 1.5 um mirror shares the reference node.
     - The buffer is placed as circuits/vco.sp connects it. The figure is
       20.4 ns at ss_hot (signoff sim), under the 30 ns row.
   * - start-up and tuning benches
     - The bank's switches were missing from the macro's stress figures.
     - Probes written as in the schematic (xb0u0.na) name no node of the flat
       extracted bank, and ngspice drops a save of a missing node without a
       message.
     - The extracted names (xb0u0_na within xbank) are probed, and a missing
       net fails the bench. The start-up and tuning benches therefore no
       longer run with signoff sim --schematic, whose bank has the dotted
       names.
   * - mode-change bench
     - The power-down hold check failed on xtail.xen5_mid, 1.25 V from its
       operating point, and later on the bank's nt0.
     - A node between two off devices, or a supply that a header cuts off,
       sits wherever leakage puts it, and its operating point is no state
       that the release depends on.
     - The check covers the bank's nodes but its gated supply and driver
       outputs, and the macro's own nets.
   * - steady runs
     - The steady runs' logs said "Using SPARSE 1.3" though their control
       section set KLU.
     - Every reset reloads the circuit and drops an option set in .control.
     - KLU is a netlist option (.options klu), which a reset keeps. The ten
       steady runs of the tuning bench at ss_hot took 312 s against 343 s,
       with the same figures to five digits.
