.. =============================================================================
.. mode_changes.rst
.. Whole-macro frequency through code steps and releases
.. =============================================================================

======================
baftank mode changes
======================

1. Runs
=======

The band-select logic opens its count window 469 ns after every code step and
every release (WINDOW_ON, 15 ref_clk cycles) and counts div4 for 4 us. The
calibration budget allows 0.3 MHz of settling error in that count. The steady
figures of the datasheet come from a settled start, which shows the state that
the macro reaches and nothing about how it gets there, so these runs follow
the whole macro through each change instead. They are made outside CI with
``make mode-changes CASE=NAME CORNER=NAME``, which runs the mode_changes bench
through the sign-off command on a copy of the configuration in build/. The
pair, tail and bank are therefore simulated from their extracted layouts, and
the buffer, divider and coil from their netlists, exactly as in the sign-off.

Every run uses the netlist, drive and options of the steady runs, which are
the radio-side sources and loads of the drive deck, the 1 Tohm node shunt and
trapezoidal steps of at most 4 ps. The cases differ only in how they start and
what changes.

- A code step starts from the operating point with pd released and a charge
  kick, as a steady run does, and runs 16 ns at the first code. The pins whose
  bits change are then driven to their new levels with 100 ps edges, through
  the drive deck's 500 ohm source resistance.
- A release starts from the power-down operating point. A seed of 50 uV on
  the tank's capacitance in power-down is set as charge 25 ps before pd starts
  to fall at 100 ps, as in the startup bench.
- A re-entry starts as a code step does and asserts pd after 16 ns, with the
  reference current gated off. After the hold, pd and the reference are
  released with the same seed and the code held on the pins.

The frequency is read from the rising zero crossings of the differential tank
voltage, over the whole periods inside each 4 ns window. The windows are placed
so that one starts exactly 469 ns after the change, and after a release they
begin with the first window after the wake-up. The reference is the steady run
at the final code at the same corner, with the same step and method, so the
step's own bias of about 0.03% cancels. It is read in its last window (12 to
16 ns), and its drift is the change from the window before. The release and
re-entry cases take the code nearest 2.44 GHz from steady runs, starting at
codes 15 to 17 and aiming along 1/f^2 until both neighbours of the nearest code
have been read.

Each run prints the figures listed below and writes the error of every window
to mode_change.csv in its run folder
(build/signoff/mode_changes_CASE_CORNER/spec/mode_changes/CORNER).

.. list-table::
   :header-rows: 1
   :widths: 26 74

   * - Figure
     - Read in
   * - error_469ns_mhz
     - The window from 469 to 473 ns after the change, the first of the
       count. This is the figure judged against 0.3 MHz.
   * - worst_after_469ns_mhz
     - The window of largest error from 469 ns to the end of the run
   * - error_end_mhz
     - The last whole window (993 to 997 ns after a 1 us step)
   * - error_116ns_mhz
     - The window from 112 to 116 ns after the change
   * - reference_drift_ppm
     - The steady run at the final code, 12 to 16 ns against 8 to 12 ns
   * - wakeup_ns
     - Release to the first half cycle at 80% of the amplitude settled from
       150 to 200 ns after release, as in the startup bench
   * - cpu_minutes
     - User and system time of the ngspice run through the change. The steady
       runs print their own.

Every error is the run's frequency less the reference, so a negative error is
a tank that runs low.

2. Code steps while running
===========================

The step from 32 to 16 is the search's first rejected trial at both ss corners.
It turns bit 5 off and bit 4 on, and lowers the tail current by 0.2 mA. The
step from 18 to 17 turns bit 1 off and bit 0 on at the same tail setting. Each
case reads 1 us after the step.

The results of the extracted core are listed below. Each figure was made by
the run named in its row.

.. list-table::
   :header-rows: 1
   :widths: 10 10 10 10 10 10 10 30

   * - Step
     - Corner
     - At 116 ns (MHz)
     - At 469 ns (MHz)
     - Worst after 469 ns (MHz)
     - At the end (MHz)
     - Reference drift (ppm)
     - Run
   * - 32 to 16
     - ss_hot
     - -3.42
     - -1.54
     - -1.54
     - -0.116
     - 17.2
     - Commit c273dda (earlier bank), ``make mode-changes CASE=step_32_16 CORNER=ss_hot``,
       28.4 CPU-minutes
   * - 32 to 16
     - ss_hot
     - +0.083
     - +0.084
     - +0.106
     - +0.062
     - 17.8
     - Commit 162700f (redrawn bank), ``make mode-changes CASE=step_32_16 CORNER=ss_hot``, 30.5 CPU-minutes
   * - 32 to 16
     - ss_cold
     - +0.037
     - +0.038
     - +0.088
     - +0.087
     - 13.7
     - Commit 162700f, ``make mode-changes CASE=step_32_16 CORNER=ss_cold``, 32.9 CPU-minutes
   * - 18 to 17
     - ss_hot
     - +0.085
     - +0.085
     - +0.104
     - +0.104
     - 17.0
     - Commit 162700f, ``make mode-changes CASE=step_18_17 CORNER=ss_hot``, 31.3 CPU-minutes
   * - 18 to 17
     - ss_cold
     - +0.066
     - +0.087
     - +0.088
     - +0.058
     - 14.4
     - Commit 162700f, ``make mode-changes CASE=step_18_17 CORNER=ss_cold``, 31.9 CPU-minutes

The first row is the bank whose off bits took their bias through a 0.5 um
PMOS from a shared 0.6 VDD rail. It failed the budget fivefold at ss_hot. The
tank overshot to 2.55 GHz in the first 10 ns, fell to 3.9 MHz under the steady
run at code 16 by 40 ns, and then recovered at 7 kHz/ns at 116 ns and 3.8
kHz/ns at 469 ns, first coming within 0.3 MHz in the window from 889 ns. That
was the slow charge of bit 5's bias line through its driver after the bit
turned off.

The other rows are the redrawn bank, whose bits each drive their line from a
divider of their own. Every step is within 0.3 MHz of its steady run from the
window that starts at 21 ns (32 to 16) and 17 ns (18 to 17) at ss_hot, and at
37 and 29 ns at ss_cold, and stays there to the end of the run. The error
when the count opens is +0.04 to +0.09 MHz, against the 0.3 MHz budget. The
errors that remain, below 0.11 MHz, are of the size of the steady runs' own
drift (14 to 18 ppm, 34 to 43 kHz) and have the same sign at every code.

3. Release from power-down
==========================

The release at ss_cold is read for 1.5 us after pd starts to fall, at the code
nearest 2.44 GHz at that corner. Its results are listed below.

.. list-table::
   :header-rows: 1
   :widths: 10 8 10 10 10 10 10 32

   * - Corner
     - Code
     - Wake-up (ns)
     - At 469 ns (MHz)
     - Worst after 469 ns (MHz)
     - At the end (MHz)
     - Reference drift (ppm)
     - Run
   * - ss_cold
     - 17
     - 26.3
     - +0.086
     - +0.087
     - +0.065
     - 14.4
     - Commit 162700f (redrawn bank), ``make mode-changes CASE=release CORNER=ss_cold``, 47.7 CPU-minutes

The frequency after the release is within 0.3 MHz of the steady run at code 17
from the window that starts 81 ns after pd starts to fall, and it reads
-0.0002 MHz at 116 ns. The tank's capacitance settles while the oscillation
grows, so the first count sees the steady frequency.

4. Power-down re-entry
======================

At tt the macro runs at the code nearest 2.44 GHz, pd is asserted for the hold
and then released, and the frequency is read for 1 us after the release. The
hold must leave the macro in its power-down state, since that is the state that
the release follows after every power-down of a real radio. The tail's 10 pF
capacitor reaches vdd through its pull-up within about 100 ns (the tail node
was 6 mV short of it after the 50 ns hold of the trial in section 5), and the
mirror gate is clamped at once. The default hold of 500 ns leaves the tail five
times that. The bank's off bit lines discharge only through their drivers, so
the time they take depends on the bank, and the check below decides it.

The bench therefore checks the hold before it runs the re-entry. From the
running operating point at the same code, a run in steps of up to 1 ns holds
pd for the same time, and every node of the bank and every net of the macro's
own (the tail node, the mirror gate and the tank) must then be within 1 mV of
the power-down operating point. Nodes inside the tail's gates are left out,
because one between two off devices of a stack sits wherever leakage puts it.
The bank's gated supply nt0 and its bias drivers' outputs are left out for the
same reason: in power-down they float, held by leakage, and the header drives
them back within a nanosecond of the release. The hold is 500 ns unless HOLD
sets it, and the case stops when the check fails. KEEP_GOING=1 runs the
re-entry after a failed check for a trial, and the bench still fails.

On the earlier bank no hold that a transient at 4 ps steps can afford passed
the check, because bit 5 is off at code 26 and its switch nodes discharged
through a device in subthreshold. They were 615 mV above their power-down
level after a 50 ns hold and still 352 mV above it after 20 us (hold_state_mv
of the trial in section 5, and of commit cb3ee40 with ``make mode-changes
CASE=reentry HOLD=20000``, which stopped after the search and the check at
5.3 CPU-minutes). On the redrawn bank every off line falls through its lower
resistor, and after the 500 ns hold the furthest node (a switch node of bit 0)
was 0.14 mV from the power-down operating point.

The results are listed below. The code is held on the pins through the hold,
as the band-select logic holds a finished code (its hold block stays powered,
which logic_bench and pd_current check), so the release comes back to code 26.

.. list-table::
   :header-rows: 1
   :widths: 10 8 8 10 10 10 10 34

   * - Corner
     - Code
     - Hold (ns)
     - Wake-up (ns)
     - At 469 ns (MHz)
     - Worst after 469 ns (MHz)
     - At the end (MHz)
     - Run
   * - tt
     - 26
     - 500
     - 21.9
     - +0.072
     - +0.098
     - +0.053
     - Commit 67aebfe (redrawn bank), ``make mode-changes CASE=reentry CORNER=tt``, 44.1 CPU-minutes

Before pd was asserted the macro ran at 2.440027 GHz, the steady run's
frequency. After the release it woke in 21.9 ns, against the wakeup row's
100 ns and the 21.7 ns of the startup bench from a cold start at code 32, and
read +0.036 MHz at 116 ns. The first count therefore sees the frequency that
the search chose.

5. Trial runs
=============

The bench was tried at tt with short runs, which give no figure at the count
window. They were made from commit 7b9534c on the extracted core with the
earlier bank, and their
figures are listed below. The re-entry trial held pd for 50 ns and failed its
hold check, so its figures show a return from a short power-down only, with
the bank's off bits still near their running bias. The release from the
power-down operating point at tt was still 1.57 MHz low 200 ns after release,
so the off bits' slow recovery follows a release as it follows a step.

.. list-table::
   :header-rows: 1
   :widths: 22 10 8 10 12 12 12 14

   * - Command (at tt)
     - Read after the change (ns)
     - Code
     - Wake-up (ns)
     - At 116 ns (MHz)
     - Last window (MHz)
     - Reference drift (ppm)
     - CPU-minutes
   * - ``make mode-changes CASE=step_32_16 SPAN=40``
     - 40
     - 32 to 16
     - No release
     - Past the run
     - -3.55 (33 to 37 ns)
     - -2.45
     - 1.89
   * - ``make mode-changes CASE=step_18_17 SPAN=40``
     - 40
     - 18 to 17
     - No release
     - Past the run
     - -0.145 (33 to 37 ns)
     - -2.15
     - 2.06
   * - ``make mode-changes CASE=release SPAN=200``
     - 200
     - 26
     - 21.9
     - -2.41
     - -1.57 (193 to 197 ns)
     - 5.19
     - 6.45
   * - ``make mode-changes CASE=reentry SPAN=200 HOLD=50 KEEP_GOING=1``
     - 200
     - 26
     - 21.9
     - -0.038
     - +0.022 (193 to 197 ns)
     - 5.19
     - 8.57

6. Cost
=======

The 1 us step at ss_hot took 28.4 CPU-minutes for the transient and 0.6 for
the steady reference (29.2 CPU-minutes and 29.2 minutes of wall time for the
whole command), on one core of a machine shared with other runs. On the
redrawn bank the 1 us steps took 30.5 to 32.9 CPU-minutes, the 1.5 us release
47.7 and the re-entry 44.1, six runs at once on an eight-core machine. The release
and re-entry cases add six steady runs for the code search (3.9 CPU-minutes at
tt), and the re-entry adds its hold check (1.6 CPU-minutes for a 20 us hold).
The bench is given 240 minutes before the sign-off command stops it. No row of
the sign-off and no step of CI runs it.
