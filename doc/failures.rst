.. =============================================================================
.. failures.rst
.. Design failures met, with cause and fix
.. =============================================================================

=========================
baftank design failures
=========================

1. Failures
===========

Each failure below was met in simulation while the first cut was built. The
table gives the block, what failed, its cause and the fix.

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
     - ngspice read `$code.txt` as one variable name, so both runs wrote a
       file named tuning_.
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
