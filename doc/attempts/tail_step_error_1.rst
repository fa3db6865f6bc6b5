tail_step_error, attempt 1
==========================

Design
  Binary tail steps of 0.2 mA on code[5:4]; the bank bits untrimmed.

Figure
  The step at each tail step was 0.34 to 0.45 LSB too large at tt and 0.13
  to 0.16 LSB at ss_hot (boundary bench, schematic), against at most 0.1 LSB.

Cause
  Each tail step pushes the frequency by a further 2.8 MHz at tt, on top of
  the bank step, and the pushing changes by over two times across the
  corners.
