divider_mismatch, attempt 2
===========================

Design
  An AC-coupled, self-biased restoring stage (24 fF coupling cap, 40 kohm
  feedback, 2/4 um inverter with a power-down header and a clamp) between the
  input and squaring inverters, so that each stage biases at its own trip
  point.

Figure
  The ss_cold run without mismatch divides by 8 (divider_block).

Cause
  The stage gains less than one at 2.8 GHz at 1.08 V and -20 C, and its
  coupling cap passes about 0.75, so the squaring inverter got a smaller
  swing than before against the same random offset.
