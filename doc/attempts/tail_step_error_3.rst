tail_step_error, attempt 3
==========================

Design
  Attempt 2 with a 10 pF capacitor on the tail node, which lowers the
  pushing by shunting the tail's second-harmonic swing.

Figure
  0.031 to 0.072 LSB at tt, ss_cold, ff_hot and ff_cold, but 0.115 LSB at
  ss_hot (boundary bench, extracted core, sign-off runs of 6b1f16f and
  0fbf377).

Cause
  At ss_hot the pushing is still the largest, and the trim set for the
  middle of the corners falls short there. The model bench's calibration
  with the target inside these steps stays within 3.5 MHz of 2.44 GHz.
