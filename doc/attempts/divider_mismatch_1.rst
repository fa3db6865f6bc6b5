divider_mismatch, attempt 1
===========================

Design
  The first cut: the self-biased input inverter drives a 1.5/2.4 um squaring
  inverter straight, and a second inverter drives the TSPC clock.

Figure
  Sample 5 of 6 divides by 5 at ss_cold, 2.8 GHz and 0.25 V peak per side
  (divider_block). In 30 mismatch seeds of the same drive at ss_cold (30 ns
  runs outside signoff), 3 fail and the TSPC clock's duty cycle spreads 7.3%
  (sigma). The squaring inverter at twice its width gave 1 of 30 and 6.4%,
  with sample 5 still failing; it was not kept.

Cause
  At 1.08 V and -20 C the inverters bias near threshold and gain 1.2 to 1.8
  at 2.8 GHz. The junction between the input and squaring inverters swings
  about 0.3 V peak, and the trip offset between them shifts the clock's duty
  cycle through the squaring chain's DC gain. In sample 5 the squaring
  inverter's output averages 0.43 V against 0.53 V without mismatch, the
  clock is high for 65% of the period, and the TSPC's precharge phase is too
  short. The TSPC divides from about 0.37 to 0.64 duty cycle.
