.. Attempt 2 of 3 at the own row peaking_time_held (design notes 1.24)

Attempt 2: gA and int1 loads degenerated on res_high_po
=======================================================

Design
  The lvt 0.42/16 loads of gA and int1, whose mirror pole near 0.8 MHz
  added about 0.11 us to the peaking time of out1, replaced by short lvt
  devices (0.42/1 a unit) over res_high_po dropping 0.25 V, one resistor a
  trim group and side, so that the resistor sets the noise and the short
  device the pole. Everything else as in attempt 1.

Figure
  At a fixed code 14 at ss_cold the peaking time moved +4.7% (70 C,
  1.62 V) and -3.0% (0 C, 1.98 V) from its value at 27 C and 1.8 V,
  against +5.4% and -3.3% before (probe outside CI, not committed). The
  ENC rose to 469, 487 and 491 e- at tt, ss_cold and ff_hot (``enc``
  through ``signoff sim``).

Outcome
  Missed, and the ENC moved away from the 450 e- that revision 2 aims at.
  Not kept.
