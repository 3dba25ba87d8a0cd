.. ----------------------------------------------------------------------------
.. design_review.rst   review findings of the channel plan
.. ----------------------------------------------------------------------------

=============================
Channel design review record
=============================

1. Findings on the plan
=======================

The plan was reviewed by reading and by small numeric models before any
circuit was drawn. The table below holds every finding with its failing case,
its severity, the fix taken into the design and the bench or row that covers
it. Rows of ``signoff/channel.toml`` are named as ``bench.figure`` and
``spec:row``.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - DR1
     - With Cf of 200 fF a 30 fC charge lifts Mf to about 330 nA, its
       feedback zero passes the 4 MHz crossover and the preamplifier margin
       falls to 10 to 18 degrees. Nothing loaded ``pre`` for the planned
       crossover.
     - serious
     - Cf is 400 fF (75 mV for 30 fC) and a 3.6 pF MIM load Cl sits at
       ``pre``. The margin is judged with Mf at 1 nA exp(Q/(Cf Ut)) for 0,
       10, 20 and 30 fC.
     - ``loop.phase_margin_deg``, ``spec:preamp_phase_margin`` at every
       corner
   * - DR2
     - An integrator gain of 16 puts the whole output swing on int2's
       feedback pair, so the pair switches and the INL reaches 9 to 10%.
     - serious
     - Integrator gains near one, every pair's input at 30 fC under 0.4 of
       its overdrive, the gain made in the output stage with a res_high_po
       feedback ratio.
     - ``linearity.inl_pct``, ``spec:inl`` at every corner
   * - DR3
     - With ``pz`` at the input-device level no pair type fits its common
       mode at both process ends.
     - serious
     - Common-gate Mc between the Mz drains and ``pz``, its gate from an
       input replica. ``pz`` sits at vpz, which the bias places above
       ``in`` + 0.1 V.
     - ``pulse`` and ``linearity`` at ss_cold and ff_hot
   * - DR4
     - A tail-current DAC in strong inversion spans only 1.35 in gm against
       the 1.74 that the R and C corners need.
     - serious
     - Identical unit pairs at one current density. The code switches whole
       units, so gm goes as k0 + code with k0 = 20.
     - ``peaking.tp_us``, ``spec:peaking_time`` and
       ``spec:peaking_time_mismatch``
   * - DR5
     - At the fast corner a code that rounds slow at 27 C ends 5.2% slow at
       70 C.
     - serious
     - The code is chosen against 0.994 us, the centre of the drift over
       0 to 70 C.
     - ``peaking.tp_us`` and ``peaking.tp_held_us``
       (``spec:peaking_time_held``)
   * - DR6
     - In a long power-down the leakage has no path, charges ``in`` past vdd
       and leaves through Mf for 100 to 200 us after enable.
     - serious
     - A keep-alive holds the input replica and vgf. ``pre`` is tied to its
       rest level and ``in`` to a level a little above its own in
       power-down, so the leakage has a path and the first edge finds
       excess charge on ``in``, which Mf removes fast.
     - ``wakeup.wakeup_error_pct`` from the state of a long power-down,
       ``power.powerdown_ua``
   * - DR7
     - A vgf replica fed by a few nA takes 27 to 55 us to recharge its gate
       at ss_cold.
     - serious
     - The vgf replica runs at ten times Mf's current density and stays
       alive on the keep-alive.
     - ``wakeup.wakeup_error_pct``
   * - DR8
     - A start-up device that only turns off once the loop conducts draws
       4 to 5 uA in power-down at ff_hot.
     - serious
     - pd disables the start-up and opens its sensing branch.
     - ``power.powerdown_ua`` at ff_hot, ``startup.startup_us``
   * - DR9
     - A 16-code trim search in every pulse bench needs about 710 channel
       transients, an hour on 2 cores.
     - serious
     - The code is computed from the two end codes and confirmed by a third
       transient, inside one ngspice session per corner and sample.
     - CI run time printed by ``.ci/run``
   * - DR10
     - The input device runs at an inversion coefficient of 0.3 to 0.4, so
       its gm is near 7.4 mS, not 9 mS.
     - minor
     - The noise budget uses the lower gm.
     - ``enc.enc_e``
   * - DR11
     - int1's noise adds at ``pz``, where one electron is 1/Cf, and is not
       referred by 1/N.
     - minor
     - Integrator noise is sized as a voltage at ``pz``.
     - ``enc.enc_e``

2. Cases from the second review
===============================

Three further cases were raised against the plan. Each was checked by the
shortest simulation that shows it. The figures below are from the whole run
of ``signoff run signoff/channel.toml`` of 2026-12-23 on the schematic
netlists.

.. list-table::
   :header-rows: 1
   :widths: 6 40 54

   * - Case
     - Failing case
     - Outcome
   * - 1
     - Two unity-gain 0.5 us integrators leave 2/e^2 of the ``pz`` step at
       their output, so one electron is 0.108 uV there and 4 pF integrators
       alone give about 530 e-.
     - Held for the plan. The integrators were scaled to units of 2 and 4
       pairs with 9.6 pF and 19 pF, and the output stage is inside the same
       .noise run. The channel gives 889 e- at tt and 934 e- at
       ss_cold (``enc``). The noise is now spread over the folding sinks,
       gA, the integrators and the output stage. Still open and listed.
   * - 2
     - After enable the folding node falls by over 1 V and takes about
       0.6 pC from ``in`` through the input device's overlap, which only the
       1 nA leakage can return.
     - Held for the plan, and seen in simulation in another form: with the
       input released at enable, Mf drained ``in`` below its rest level
       while vgf was still starting. The folding node is now held low in
       power-down, ``in`` is tied a little above its rest level and the tie
       is held until an enable timer runs out. The wake-up error is 1.05% at
       tt and 0.53% at ff_hot, at ss_cold the output has not recovered by
       the pulse, and the wake-up run with mismatch (own row
       ``spec:wakeup_mismatch``) reaches 2.5%. Still open
       and listed.
   * - 3
     - The peaking-time rows test each end of the trim range only at the
       temperature where the drift hides a shortfall.
     - Held. The peaking bench holds the chosen code and reports the
       peaking time at 0 and 70 C at every process corner, judged by the own
       row ``spec:peaking_time_held``. With the shaper current raised so
       that both process ends fall inside the code range, the trimmed rows
       hold at every corner (0.986 to 1.034 us), but the held row shows
       1.101 us at ss_cold and 70 C, where the slow corner already uses the
       last code. That row is listed.
