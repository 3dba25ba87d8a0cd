.. Attempt 1 of 3 at the own row peaking_time_held (design notes 1.24)

Attempt 1: shaper of design note 1.23, held over temperature only
==================================================================

Design
  The shaper of design note 1.23 (commit 6b2a11e): output stage pair 3.5/8
  of gain near 5.6, int2 of gain three, gA and int1 loads lvt 0.42/16,
  15 + code units. The row then held the code over 0 and 70 C only.

Figure
  1.0504 us at ss_cold and 70 C (code 14), 0.972 to 1.022 us at tt,
  0.982 us at ff_hot (whole run of 6b2a11e). Over the four ends of 0 and
  70 C and 1.62 and 1.98 V a probe at the same code gave 0.964 to 1.050 us
  at ss_cold (outside CI, not committed).

Cause
  res_high_po's tc1 of 0.514e-3 moves the constant-gm bias 3.7% from 0 to
  70 C; ibs and the integrators add a supply term near 3% from 1.62 to
  1.98 V; the output stage's tail sat in triode at 1.62 V.

Outcome
  Missed. The output stage and the supply term were taken up in attempts 2
  and 3.
