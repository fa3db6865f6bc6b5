tail_step_error, attempt 2
==========================

Design
  Tail steps of 0.1 mA on code[5:3], half the pushing per step, and bank bits
  3, 4 and 5 each with a trim unit 0.14, 0.29 and 0.57 of a unit short, so
  that the bank step offsets the pushing.

Figure
  The fixed trim did not hold every corner; the per-corner figures of this
  run were not kept.

Cause
  The pushing changes by over two times across the corners, so no fixed trim
  cancels it at all of them.
