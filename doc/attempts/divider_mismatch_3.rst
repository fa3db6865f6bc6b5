divider_mismatch, attempt 3
===========================

Design
  A duty-cycle loop: the squaring inverter is AC-coupled from the input
  inverter (38 fF), and its gate is biased through 1 Mohm from a NAND of the
  TSPC clock and pdb, so that the loop holds the clock's average at the
  gate's bias.

Figure
  None of the 6 samples at ss_cold divides (divider_block); the run without
  mismatch shows the loop in a slow limit cycle, the clock swinging from
  mostly low to mostly high over tens of nanoseconds.

Cause
  Three inverting stages with a small-signal gain of about 100 and one RC
  pole make an unstable loop. By estimate, a pole low enough to be stable
  would take over 100 ns to settle, and with the tank's signal present the
  limiting chain gives the loop a gain of only about 1.4.
