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
and a second set of cases came from a later reading of the plan. Each row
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
     - Not covered yet. The logic and its bench are not built.
   * - DR-2
     - A fixed tail current gives 1.21 to 1.28 V at ff_cold, code 0 and 0.48
       to 0.52 V at ss_hot, code 63, since R_p spreads 2.5 to 1.
     - Misses amplitude
     - The tail steps with code[5:4] in 0.1 mA slices (2.0, 2.4, 2.6 and
       2.8 mA).
     - tuning.amplitude_vpk at codes 0 and 63 at every corner.
   * - DR-3
     - With pd asserted the reference clock keeps 20 to 30 flip-flops
       switching, about 20 to 30 uA at ff_hot.
     - Misses pd_current
     - pd gates ref_clk and div4 at the logic's input with the kit's
       clock-gate cell, and the pd_current deck includes the logic.
     - Not covered yet. The logic is not built, so pd_current runs on the
       analog blocks alone.
   * - DR-4
     - Half a step plus 0.2 LSB of DNL plus one count plus settling gave 6.08
       to 6.14 MHz at cap wcs.
     - Margin
     - The step is budgeted at 8.1 MHz and the DNL at 0.1 LSB.
     - bank_block prints the step and the DNL at every corner. The
       calibrated-frequency rows are not built yet.
   * - DR-5
     - Whole-macro transients in the model bench overran CI's 30 minutes.
     - Margin
     - The model bench uses block runs, and the agreement bench runs the
       macro once per corner and code.
     - CI wall time in the README. The model and agreement benches are not
       built yet.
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
     - Not covered yet. The core is not drawn.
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
     - startup.growth_vd_uv at every corner. `make reltol` at tt gave a
       wake-up of 8.674 ns at reltol 1e-5 against 8.673 ns at 1e-4. The other
       corners were not rerun.
   * - DR-10
     - The divider ran only at code 32, never at the highest frequency.
     - Margin
     - The every-corner function row reads lo_div_ratio at codes 0 and 63.
     - tuning.lo_div_ratio at every corner.
   * - DR-11
     - The div4 counter path is about 1.4 ns against 1.43 ns.
     - Margin
     - 1.43 ns constraint at both flow corners, one-gate-deep fast path.
     - Not covered yet. The logic is not built.
   * - R2-1
     - A search interrupted by pd resumes mid-count. Without div4 for 60 ns
       it loses 37 counts, rejects code 24 and ends 31 MHz off.
     - Misses calibrated_freq
     - Only a finished code is held through pd. After release an
       interrupted search restarts from code[5], and every count window waits
       at least 8 ref_clk cycles so that div4 is running.
     - Not covered yet. The logic is not built.
   * - R2-2
     - The search lands near codes 27, 14 and 43, so no corner tests the tail
       steps at 15/16, 31/32 and 47/48, where 1 fF more pair capacitance makes
       a 10.1 MHz step.
     - Misses calibrated_freq
     - cal_err_mhz is the worst over capacitance offsets that place 2.44 GHz
       inside each tail step, and the step budget holds the pair's
       capacitance jump.
     - Not covered yet. The model is not built.
   * - R2-3
     - No row holds the LO level, so a dead buffer passes with the ratio read
       from feedthrough.
     - Misses the LO function
     - The LO must swing at least 0.3 V peak differential at lo_p and lo_n
       into 100 fF per side, and lo_div_ratio is read at those ports.
     - tuning.lo_swing_vpk at codes 0 and 63 at every corner.
