.. =============================================================================
.. crossings.rst
.. Block benches at the crossings of the operating ranges
.. =============================================================================

===========================
baftank corner crossings
===========================

1. Runs
=======

Each block's shortest bench was run once outside CI at the crossings of the
specification's ranges, by ``make crossings`` on the tree of the commit that
added this record, with the pair, tail and bank simulated from their extracted
layouts. The four crossings are listed below.

.. list-table::
   :header-rows: 1
   :widths: 14 14 10 10 16

   * - Name
     - Devices
     - VDD (V)
     - Temp (C)
     - Passives
   * - ss_cold
     - ss
     - 1.08
     - -20
     - wcs
   * - ff_hot at 1.08 V
     - ff
     - 1.08
     - 85
     - bcs
   * - ss_bcs
     - ss
     - 1.08
     - 85
     - bcs
   * - ff_wcs
     - ff
     - 1.32
     - -20
     - wcs

The second crossing is the ff_hot corner run with ``--at vdd=1.08``. The last
two are added to a copy of the configuration in build/crossings.toml. The runs
also drew the mismatch samples of the rows that have them (6 each).

2. Results
==========

Every block works at every crossing. The table gives the figures that the
rows judge, from build/signoff/crossings and build/signoff/crossings_low.

.. list-table::
   :header-rows: 1
   :widths: 26 12 12 12 12 12

   * - Figure (row limit)
     - ss_cold
     - ff_hot, 1.08 V
     - ss_bcs
     - ff_wcs
   * - pair_block loop gain, codes 0 and 63
     - 3.95 to 4.76
     - 2.78 to 3.06
     - 2.78 to 3.12
     - 4.04 to 4.61
   * - tail_block settling, ns (at most 30)
     - 15.0 to 15.8
     - 12.6 to 13.2
     - 16.0 to 16.8
     - 9.7 to 10.1
   * - tail_block overshoot
     - 1.32
     - 1.18
     - 1.26
     - 1.22
   * - tail_block noise at 1 MHz, pA/rtHz
     - 115
     - 111
     - 110
     - 120
   * - bank_block Q with every bit on (at least 40)
     - 64.8
     - 74.1
     - 67.6
     - 91.6
   * - bank_block device stress, V (at most 1.45)
     - 1.10
     - 1.10
     - 1.10
     - 1.33
   * - bank_recovery, ns (at most 100)
     - 81.6
     - 39.4
     - 41.5
     - 82.0
   * - cmlbuf_block swing at 2.8 GHz, V (at least 0.3)
     - 0.453
     - 0.397
     - 0.400
     - 0.462
   * - divider_block ratio at 2.8 GHz (3.99 to 4.01)
     - 4.000
     - 4.000
     - 4.000
     - 4.000
   * - bias_loop phase margin, deg (at least 60)
     - 79.8
     - 82.5
     - 80.6
     - 83.2

The bank's bias drivers were redrawn after this record was made, so its two
benches were run again at the four crossings on the redrawn bank, by
``signoff sim build/crossings.toml bank_block bank_recovery`` with
``--samples 0`` (build/signoff/crossings_bank and crossings_bank_low). The
bank rows above come from those runs. The other blocks were not rerun. In
the same runs the bank's Q with every bit on and its device stress kept the
values of the first record to the digits given.

3. Misses
=========

Two cases were found under the mismatch samples, and both are listed in
signoff/pending:

- The divider divided by 5 in one of six samples at ss_cold, 2.8 GHz and
  0.25 V peak per side (divider_mismatch). Its waveforms show the cause: the
  squaring inverter's output averages 0.43 V against 0.53 V without mismatch,
  so the first TSPC's clock is high for 65% of the period and its low phase
  is too short for the precharge. In 30 mismatch seeds of the same drive at
  ss_cold (30 ns runs outside signoff), 3 fail, and the clock's duty cycle
  spreads 7.3% (sigma); the TSPC divides from about 0.37 to 0.64. The attempts
  to mend it are in doc/failures.rst.
- One of six tail samples at ss_cold settled in 38.2 ns, against 14 to 16 ns
  for the others. The likely cause is mismatch in the boost's fast copy and
  mirror, which would leave the slice gates under their final density; this was
  not traced. The tail_settle row is judged without samples.

The ss_bcs and ff_wcs cases add nothing that the five sign-off corners do not
bound, so no new corner row was added.
