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

3. Findings on the first circuit
================================

The first circuit was measured by source and by waveform before revision 2
of the plan. The table below holds each failing case with its severity, the
fix and the run that covers it. Figures are from the schematic netlists.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - C1
     - ENC 886 e- at tt and 934 e- at ss_cold, from the shaper, the folding
       sinks, the sink-gate filter resistors and the bias core through the
       mirrors.
     - serious
     - Degenerated folding sink, gigaohm filters on the sink gate, the NMOS
       cascode gate and vgf, an RC filter on the load gate, N = 60, and a
       quieter shaper (gain in int2, a narrower gA, an output stage of gain
       near 3.6 set by a resistor ratio). The ENC is 432 to 450 e- over the
       corners on the schematic (whole run of 81ff20c).
     - ``enc`` at every corner, ``make noise``
   * - C2
     - Cz into the termination loaded the folded cascode, the loop gain in
       band was near 6 and the charge stayed on ``in`` for 0.3 us.
     - serious
     - lvt follower between ``x`` and ``pre`` inside the loop, compensation
       at ``x``. ``pre`` is within 5% of its step 100 ns after the charge,
       and ``in`` moves 1.4 mV at 30 fC.
     - ``loop`` at every corner, a 30 fC transient of ``in`` and ``pre``
       (design notes 1.16)
   * - C3
     - The output stage's gain of 24 makes it the largest single noise
       source.
     - serious
     - int2 has a gain near four, with feedback pairs at twice the unit
       current, and the output stage a gain of 3.3 to 3.7, set by Rf over
       the degeneration of its pair (design notes 1.25). Its largest devices
       are the pair's two tails, 80 and 74 e- at tt, below Mf's 99 e-.
     - ``enc`` and its noise breakdown at every corner in the whole run of
       81ff20c (design notes section 2)
   * - C4
     - Wake-up failed at ss_cold because the input tie's replica level was
       40 mV off and the loop drove ``pz`` out of range through Mf and Cz.
     - serious
     - Preset of Cf with ``pre`` and vgf clamped, a settling current until
       the hold ends, the pole-zero cascode switched in at the end of the
       hold, and the shaper's tail bias settled within microseconds (design
       notes 1.19). The error is 0.05 to 0.27% over the corners and at most
       0.34% over ten mismatch samples (whole run of 81ff20c).
     - ``wakeup`` at every corner, own row ``wakeup_mismatch``
   * - C5
     - The peaking time rose 5% from 0 to 70 C and the slow corner used the
       last code.
     - serious
     - The codes are 7, 13 and 1 of 15 + code units, so both end codes leave
       at least 6.7% (design notes 1.26). The drift was measured by cause
       (design notes 1.24): res_high_po's temperature coefficient, the
       supply term of the bias mirrors and the integrators, and the output
       stage, whose gain is now a resistor ratio. Held over 0 and 70 C and
       1.62 and 1.98 V the peaking time is 0.954 to 1.052 us; only ff_hot at
       70 C and 1.62 V misses, and the row stays listed as out of reach
       after three recorded attempts.
     - own row ``peaking_time_held`` in the whole run of 81ff20c; the
       crossings run of 81ff20c (``make crossings``, design notes 1.27)

4. Findings on revision 2 of the plan
=====================================

Revision 2 was reviewed before it was built. The table below holds each
finding and what the built circuit shows.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - RV1
     - An nfet_01v8 follower needs ``x`` near 1.25 V at ss_cold, where the
       load runs in triode.
     - serious
     - nfet_01v8_lvt follower, degeneration on the folding sink only,
       ``pre`` 0.3 V below ``in``. ``x`` rests at 0.99 V at ss_cold.
     - ``loop`` at ss_cold, operating points in design notes 1.14
   * - RV2
     - Shorting Cf at wake-up leaves a deficit that only the leakage fills.
     - serious
     - Cf is preset to an excess and a settling current refills any
       deficit before the hold ends. The wake-up error is at most 0.27%
       (whole run of 81ff20c).
     - ``wakeup`` at every corner, own row ``wakeup_mismatch``
   * - RV3
     - Cf sized with the wrong exponent of Mf's current puts the doublet
       near the crossover at 30 fC and 0 C.
     - serious
     - Cf stays at 400 fF, and Mf is kept at 16 um2 so its
       transcapacitance does not lower Cf (design notes 1.15). The margin
       is 71.5 degrees or more (whole run of 81ff20c).
     - ``loop`` at every corner, ``preamp_phase_margin``
   * - RV4
     - A capacitor alone does not filter a degenerated 33:1 mirror.
     - serious
     - Biased pfet pseudo-resistor of about 1 Gohm into 10 pF, bypassed
       until the preset ends.
     - ``enc`` at every corner, ``make noise``
   * - RV5
     - The budget lines for the sink and the termination were below their
       physics.
     - serious
     - Lines corrected in the plan. Measured at tt: sink devices and their
       resistors about 140 e-, and the termination, now two units wide,
       about 70 e- for each side of its pair.
     - ``make noise`` at every corner

5. Findings on the preamplifier layout
======================================

The drawn preamplifier was checked against its schematic and its
extraction. The table below holds each finding; figures are from the CI run
of b7d7cec.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - LY1
     - The kit's extraction counts metal 4 over metal 3 inside every MIM as
       wiring. Across Cf that is about 18 fF of the 21 fF between ``fb``
       and ``pre``, so every extracted figure sees Cf 5% large. That is
       most of the 6.1% lower charge gain at tt and of the 5 to 6% higher
       ENC, and it turns the pole-zero tail to +0.20 to +0.37% where the
       schematic undershoots.
     - moderate
     - None in the design, which keeps the drawn 400 fF that the pole-zero
       copies match. The effect is stated with the figures and listed in
       ``signoff/pending`` (``kit_extraction``).
     - ``preamp.wiring_fF``, ``pulse.tail_pct``, design notes 1.29
   * - LY2
     - The input node carries 412 fF of wiring, 169 fF of it to ``fold``,
       nearly all inside the input array, and ``fold`` carries 700 fF
       against an estimate of 80 fF.
     - minor
     - Accepted. The gate is contacted at both ends of every 25 um finger
       to keep its resistance low, and the ENC is judged with these loads.
     - ``enc`` at every corner
   * - LY3
     - Only capacitance is extracted, so the resistance from ``vdd``
       through the header to ``src`` is not simulated beyond the header
       itself, and any part of it degenerates the input device.
     - minor
     - ``src`` runs on two 2 um bars through every source stripe, and the
       header's sources reach ``vdd`` through three via stacks. No run
       checks the resistance.
     - none; stated here

Mf is drawn beside Cf with the generator's own orientation, the one the 60
pole-zero copies must have when the pole-zero network is drawn.

6. Findings on revision 2 as built
==================================

A review of main at 305a9e7 read the netlists and ran the channel's
waveforms, wake-up and operating points at every corner from the CI run's own
netlists. The channel met every binding row at the three corners but not
everywhere between them. Its findings are repaired by revision 3 and listed
below.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R3-1
     - ``peaking_time_held`` read 1.0545 us at ff, 70 C and 1.62 V. The
       held code drifted 1.3% with the supply from 1.8 to 1.62 V at 27 C
       and 4.2% with supply and temperature together (``make probe-held``
       on a8b4ff4).
     - serious
     - vpz, the shaper's common-mode level, came from a divider at 0.72 of
       vdd, and the unit pairs' gm follows their source level through the
       body effect. vpz is now a unit diode at the ibs density plus the
       core current on a res_high_po ratio, behind a gigaohm filter, near
       1.15 V at every supply. The bias core's pfet mirrors and the ibs,
       ibn and nmos-reference outputs are cascoded, so ibs moves 0.6% over
       the supply range instead of 2.0% (design notes 1.33).
     - ``spec:peaking_time_held`` at every corner, met and off the pending
       list; ``make probe-held``
   * - R3-2
     - After a wake-up at ff_hot vgf overshot its DC level by about 66 mV
       and returned over about 0.5 ms, the sink gate ``sg`` sat 52 to
       140 mV from its DC level, and a pulse 60 us after enable peaked
       0.83% low. The ``wakeup`` row samples only 20 us.
     - serious
     - Not repaired in this revision. The new row ``wakeup_held``
       judges it and stands in ``signoff/pending``. With the cascoded bias
       the preset ends before ibn settles at ff_hot and ``sg`` is held
       about 0.35 V high (design notes 1.35). The release of the filters
       at their DC levels is the open item.
     - ``spec:wakeup_held`` (own row, 30 fC at 20, 50, 100 and 200 us after
       enable in one transient) at every corner
   * - R3-3
     - The PMOS load cascode had 18 mV of vds - vdsat at ff_hot and was in
       triode 90 us after a wake-up; the folding sink had 32 mV at ss_cold
       and none after a wake-up.
     - moderate
     - ``make margins`` is committed and its results are in design
       notes 1.34. vpz now stays at its 1.62 V level at every supply, and
       836dafb lifts it 40 mV for the int2 feedback tails. The
       preamplifier's references are not re-centred; the misses stand in
       ``signoff/pending`` under ``margins``.
     - ``make margins`` (benches/probes/margins.py), results in design
       notes 1.34
   * - R3-4
     - The kit's extraction counted the metal 4 over Cf's bottom plate as
       wiring, 18 fF of the 21 fF between ``fb`` and ``pre``, and the
       pole-zero tail was +0.20 to +0.37%.
     - moderate
     - Cf is contacted by one via column under the ``fb`` rise, so metal 4
       covers 12 um2 of it instead of 193 um2, and ``fb`` to ``pre`` reads
       4.7 fF. Cz carries sixty times that as one 11.7 um MIM unit.
     - ``pulse.tail_pct`` within +-0.2% at every corner;
       ``signoff run signoff/preamp.toml`` SIGNOFF PASS; ``make probe-mim``
   * - R3-5
     - Many figures in the design notes came from probe decks that were not
       committed, and ``make crossings`` had run on the schematic of
       81ff20c.
     - minor
     - Five probes are committed (``make probe-wakeup``, ``probe-held``,
       ``probe-shaper``, ``probe-swing``, ``probe-mim``), and with
       ``make margins`` they re-measured every figure that still describes
       the circuit. The others were removed with their cause and fix kept
       in words. ``make crossings`` ran again with the preamplifier
       extracted.
     - design notes 1.27 and 3
   * - R3-6
     - ``reference_notes`` stood in ``signoff/pending`` for four errors in
       the shared notes.
     - minor
     - The shared notes now give the detector's 2qI as 64 e-, gmin and
       abstol for gigaohm nodes, the 0.4201 um pfet finger and the missing
       n-well diode model. The row is removed.
     - ``signoff/pending``

7. Findings on revision 3 of the plan
=====================================

Revision 3's plan (a supply-independent vpz, cascoded bias mirrors, the trim
target centred on the drift, gigaohm filters released at their DC levels,
re-centred cascode references and the row ``wakeup_held``) was given to a
reviewer with the specification and the plan only, to break it before it was
built. Its findings are listed below with what was done.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - BR1
     - A vpz reference fed by a pfet copy of the core current carries the
       core's noise current across its resistor, and the 20 pF filter does
       little at 160 kHz. The reviewer estimated 150 to 450 e- at the
       output, since pz follows vpz only through Cz/gA.
     - serious
     - The reference feeds vpz through a gigaohm gate filter, bypassed
       until the wake-up hold ends. vpz draws no current, so the filter
       costs nothing at DC. The bias block gives 106.5 e- at tt in the
       ``enc`` breakdown of the CI run of a04e0e1, against 111.2 e- with
       the divider (CI run of b7d7cec, design notes section 2).
     - ``enc`` at every corner; ``make noise``
   * - BR2
     - 3.4 uA into 20 pF and a 180 kohm string would leave vpz about 12 mV
       low and rising at 20 us after enable.
     - serious
     - The reference runs at 17.6 core branches (about 14 uA) into 128
       unit diodes and 14 kohm, so it charges the filter within a few
       microseconds and its time constant is under 1 us. The filter is
       bypassed until the hold ends.
     - ``wakeup`` and ``wakeup_held`` at every corner
   * - BR3
     - A cascode gate fed by a copy of the core current carries nothing
       while the core is off, so the core could stay off or start slowly.
     - serious
     - The start-up pulls the cascode gate low together with vp, and pd
       pulls it to the supply.
     - ``spec:bias_startup`` at every corner; ``spec:powerdown_current``
   * - BR4
     - Releases planned from analog timers run late at ss, and a release
       within a few microseconds of the first pulse steps the sinks.
     - moderate
     - Open with R3-2. The sink gate filter is released at the end of
       the preset, which the cascoded bias brings forward at ff_hot.
     - ``wakeup`` at every corner; ``make probe-wakeup``
   * - BR5
     - The supply terms of vpz and ibs do not add up to the measured 2.3%,
       so a term from the output amplifier's reference at a third of vdd
       would remain.
     - moderate
     - Confirmed: with vpz and ibs fixed the held code still moves 0.1 to
       1.2% over 1.62 to 1.98 V (``make probe-held`` on ef096d6), against
       the 0.5% aimed at. The reference at a third of vdd is kept; the
       held row is met and the residual is recorded in design notes 1.33.
     - ``spec:peaking_time_held``; ``make probe-held``
   * - BR6
     - The linear 15 + code trim keeps a step of 3.6 to 4.4% at the fast
       end, above the plan's 3%; scaling every time constant with the code
       would make it larger, and the budget added a one-sided drift to a
       centred target.
     - moderate
     - The trim is kept. The budget is now half a step plus half the
       drift envelope plus mismatch, and one target (0.994 us) serves
       every corner and sample. The held row is met at every corner with
       the fast corner at code 2.
     - ``spec:peaking_time_held``, ``spec:peaking_time_mismatch``
   * - BR7
     - If wakeup_held took its reference from the same transient, a slow
       drift would move every pulse alike and pass.
     - moderate
     - The settled peak comes from a separate run that starts from the
       operating point with pd low. Pulses later than 200 us are not in
       the row; ``make probe-wakeup`` follows the nodes further.
     - ``spec:wakeup_held``
   * - BR8
     - A vpz that rises with temperature costs the pfet loads headroom at
       ss, 70 C and 1.62 V.
     - moderate
     - Confirmed by ``make margins``: vpz rises 74 mV from 0 to 70 C at tt
       and 1.62 V. The loads and tails at ss, 70 C and 1.62 V stay under
       0.1 V (design notes 1.34), and at ss with R and C low the peaking
       time falls 14% there (``make crossings``, 1.27).
     - ``make margins``; ``make crossings`` (ss_hot_low)
   * - BR9
     - At ss_cold and 1.62 V the folding node has a window of 0.11 to
       0.16 V for both the sink's and the cascode's margin, and the
       follower sink keeps 0.1 V only with a vdsat under 0.14 V.
     - moderate
     - Open with R3-3. The proposed cut of ``in`` - ``pre`` from
       0.3 V to about 0.2 V is not tried.
     - ``make margins``
   * - BR10
     - The model scales the peaking time as 1/(k0 + code) and its wake-up
       has none of the release sequence.
     - minor
     - The model bench refits k0 from the end codes at each corner, and
       ``model_agreement`` judges it at the trimmed code. The wake-up
       sequence is not modelled; the datasheet says so.
     - ``spec:model_agreement``

8. Findings on revision 4 of the plan
=====================================

INL at 70 C and 1.62 V and at ff, 0 C and 1.98 V, and the channel at ss with
R and C low, 70 C and 1.62 V, failed after revision 3 (H1 below), and the datasheet left the power-up
with ``pd`` low undefined (H2). Revision 4's
plan (the ibs line at a quarter of the unit density, a lower vpz, wider
loads, lvt int2 feedback pairs at four times the unit density, a common tail
in the output transconductor and the output amplifier's reference at 0.4 of
vdd) was given to a reviewer with the specification and the plan only, to
break it before it was built. The findings are listed below with what was
done.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - H1
     - INL up to 1.88% at 70 C, 1.62 V and 1.03% at ff, 0 C, 1.98 V; 19 mV
       full scale at ss, R and C low, 70 C, 1.62 V.
     - serious
     - Revision 4, design notes 1.36.
     - ``signoff/headroom.toml``
   * - H2
     - With ``pd`` low through a 100 us supply ramp, ``in`` is released
       before the supply settles and 30 fC pulses read about 50% low.
     - moderate
     - The datasheet asks for ``pd`` high until ``vdd`` has settled.
     - ``startup`` bench, case A
   * - H3
     - Trim step 3 left the neighbour's prediction open; the end-code fit,
       2% long mid-range, lets a mismatch sample keep code 8 and hold under
       0.95 us at 0 C, 1.98 V (issue 25).
     - moderate
     - Datasheet states the scaled prediction.
     - ``spec:peaking_time_mismatch``
   * - RV4-1
     - INL at ss with R and C low, 70 C, 1.62 V is about 5%, and the plan
       neither mends nor lists it. The reviewer proposed a vpz drop of
       18.6 um and four load fingers, since its model gave the tails 0.1 to
       0.27 V of room.
     - serious
     - Confirmed at 4.95% (``make crossings``) and listed under
       ``corner_crossings``. The reviewer's tail room left out the int2
       feedback pairs at four times the unit density, whose tails keep
       0.05 V at ss, 70 C, 1.62 V. Four load fingers with a 21 um drop gave
       2.92% there, put those tails in triode and raised the undershoot to
       0.54% (design notes 1.36).
     - ``make crossings``; ``make probe-ends``
   * - RV4-2
     - The integrators' gate loads move the time constants, so the trim
       would land on codes near 6 at tt and 1 at ff, and the plan's figures
       were taken at the old codes.
     - moderate
     - Not confirmed. The benches trim at 27 C and 1.8 V and land on codes
       7, 13 and 2, as before, with the peaking time 0.987 to 1.023 us after
       trim (CI run of 19db928).
     - ``spec:peaking_time``, ``spec:peaking_time_mismatch``
   * - RV4-3
     - pz sits at vpz, now 0.08 V lower, while ``in`` rises with the supply,
       so the pole-zero cascode Mc leaves saturation at 70 C and 1.98 V.
     - moderate
     - Confirmed: Mc has -0.03 V of vds - vdsat at rest at ff_hot and
       -0.06 V over the 30 fC pulse (``make margins``). The pole-zero tail
       stays within +-0.2% and no undershoot appears. The cascode reference
       is not re-centred; it stands under ``margins`` in
       ``signoff/pending``.
     - ``pulse.tail_pct``, ``spec:undershoot``; ``make margins``
   * - RV4-4
     - lvt feedback pairs at four times the unit density do not follow the
       constant-gm core, so int2's pole drifts about 1% more over 0 to
       70 C and spends a third of the held peaking time's budget.
     - moderate
     - Confirmed in part: the held peaking time spans 0.975 to 1.036 us in
       the CI run of 19db928 (0.968 to 1.014 us in the CI run of a04e0e1).
       The row is met at every corner, and the lvt pairs are kept for their
       linear range.
     - ``spec:peaking_time_held``
   * - RV4-5
     - Concerns without a failing case: power-down leakage of the wider
       int2 loads, the amplifier's input pair at 0.4 of vdd at ss_cold, and
       the noise of the 7 kohm mirror resistors.
     - minor
     - Measured: 0.64 uA of power-down current at ff_hot, the amplifier's
       lvt pair and tail saturated at ss_cold (``make margins``), and the
       ENC 440.0 to 455.3 e- (CI run of 19db928).
     - ``spec:powerdown_current``, ``spec:enc``; ``make margins``
