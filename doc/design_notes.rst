.. ----------------------------------------------------------------------------
.. design_notes.rst   design failures met and their fixes
.. ----------------------------------------------------------------------------

=====================
Channel design notes
=====================

1. Failures and fixes
=====================

Each failure met while the channel was brought up is kept here with its cause
and fix. Figures name the deck or bench that produced them. Items 1.1 to
1.27 are from the schematic netlists. From item 1.28 on, the preamplifier is
simulated as extracted from its layout (capacitance only) and the other
blocks as schematic. Items 1.30 to 1.32 add the behavioural model, and
every figure from the model says so. Whole runs of
``signoff run signoff/channel.toml`` are named by the commit they ran on. The
README gives the figures of the CI run of c5bd9f3.
Figures from ``signoff sim`` or from decks run outside CI were taken on the
design as it stood at that step. Items 1.1 to 1.13 are from the first
circuit.

1.1 PMOS cascode reference out of range
---------------------------------------

The first preamplifier fed its PMOS cascode gate from a pfet_01v8 diode of W/L
1/4 at 10 uA. That device needs far more than the supply to carry its current,
so the cascode gate sat near ground and the load cascode ran in triode. The
diode was made W/L 2.5/2, which lifted the gate and left the load room to
saturate. The present preamplifier feeds the cascode gate from a long pfet
diode (W/L 10/8) on a copy of ibn instead. There the load keeps 0.23, 0.32 and
0.41 V and its cascode 0.39, 0.29 and 0.21 V at ss_cold, tt and ff_hot (``make
probe-swing`` on a8b4ff4, preamplifier extracted).

1.2 Loop-gain bench settled in a latched state
----------------------------------------------

The preamplifier loop has a second DC solution in which ``in`` sits far above
vdd, the input device is off and ``pre`` rests at vdd. The two-copy
Middlebrook bench found that solution and printed meaningless margins. The
bench now sets ``.nodeset`` on both copies of ``in``, and each copy keeps its
own bias, so the operating point is the one the chip reaches.

1.3 Crossover lower than planned
--------------------------------

The plan set the preamplifier crossover near 4 MHz with Cz taken as no load on
``pre``. Above 330 kHz Cz passes ``pre`` to the 60 kohm termination gA, so
``pre`` sees a resistive load and the crossover fell well below the plan,
with a wide margin. With the whole channel the whole run of 741be11 gave 97
to 117 degrees over the three corners. ``pre`` therefore settled more slowly
than planned, which the shaper's trim absorbed.

1.4 Shared supply in the loop-gain bench
----------------------------------------

With both copies of the channel on one supply through 0.5 ohm, the current
injected into one copy reached the other through the supply and the bench
printed a loop gain near 2 dB at 1 kHz. Each copy now has its own supply and
the margin at tt is 102 to 115 degrees over 0 to 30 fC (``signoff sim``
loop bench at tt).

1.5 No ss operating point for the 0.42/20 unit
----------------------------------------------

A single nfet_01v8 of W/L 0.42/20 has no operating point in the kit's ss
corner, even at zero bias, so every shaper and bias run failed at ss_cold. The
shaper and constant-gm unit is 0.45/20 in both generators.

1.6 Kit bins and multi-finger loads
-----------------------------------

Merging the shaper's unit pairs into multi-finger devices (one group for the
20 fixed units and one for each trim bit) made a whole-channel transient
many times faster with the same pulse (section 3 gives the present time).
The pfet_01v8_lvt loads then failed to find a model,
because w/nf rounds just below the 0.42 um bin edge. The load finger is drawn
at 0.4201 um.

1.7 vpz kicked by the shaper pairs
----------------------------------

The first channel run showed an undershoot far above that of the shaper
alone. ``pz`` swings at 30 fC and the gA pairs couple that swing through
their gates into vpz, which came from a 180 kohm divider with a few pF. The
divider handed the charge back as a slow tail at ``pz``. A 20 pF MIM on vpz
and a divider at 4 uA hold the kick small, and the whole run of 741be11 gave
0.60% at tt and 0.88% at ff_hot (``undershoot``). On the present circuit vpz
moves 3.2, 3.2 and 3.0 mV at tt, ss_cold and ff_hot for 30 fC, above the
2 mV that the comment of ``cells/bias.spice`` gives (``make probe-swing``
on a8b4ff4).

1.8 Temperature lost at every reset
-----------------------------------

The bench scripts set the temperature with ``option temp`` and then issued
``reset`` for the next code. ``reset`` restores the deck's ``.temp``, so the
peaking times at 0 and 70 C were those at 27 C. The temperature is now set
after every reset, and the held code shows a drift of -1.8% at 0 C and +3.4%
at 70 C at tt (``signoff sim`` peaking bench, ibs at one core branch).

1.9 Bias current noise in the folding sink
------------------------------------------

The first ENC run, on an enc deck that was not committed, gave many times
the limit. The folding sink mirrors the bias current 33 times, so the
constant-gm core's noise appeared at the input device's drain, referred to
the gate, far above the input device's own. The sink gates were put behind
about 1 Mohm and 20 pF, and the ENC from the devices alone fell to 890 e- at
tt (``signoff sim`` enc bench). A breakdown by device of that run, made
outside CI, still put a large share of the noise power in the folding sinks
themselves and the rest in the input device, gA, the integrators, the output
stage and the bias lines.
An enable timer shorts the filter for the first microseconds after enable,
so the sinks still settle with the bias.

1.10 The noise analysis and its input source
---------------------------------------------

``.noise`` aborted with no useful message until the input source named in
the analysis, the leakage source, carried an AC value. That source is ideal
and silent, so the bench adds the detector's 2qI through the transfer that
the same run gives (input-referred against output noise). It raises the ENC
from 890 to 892 e- at tt (``signoff sim`` enc bench). The whole run of
741be11 gave 889 e- at tt and 934 e- at ss_cold.

1.11 Wake-up: `in` drained below its rest level
-----------------------------------------------

With the input tie released at pd falling, Mf drained ``in`` while the bias
and vgf were still starting (vgf overshot its rest level at tt), and ``in``
ended below its rest level with ``pre`` pinned high. Only the
1 nA leakage could refill it, which is the failure of case 2 of the second
review (34% at tt, ``signoff sim`` wakeup bench). The attempts since then
are listed below with the wakeup bench's error at tt, ss_cold and ff_hot,
from ``signoff sim`` unless a whole run is named. The attempts described in
words were judged on a wake-up deck at tt and ss_cold run outside CI.

.. list-table::
   :header-rows: 1
   :widths: 60 40

   * - Attempt
     - Wake-up error
   * - Tie held until an enable timer runs out, timer charged by a pfet
       with its gate on pd
     - 2.6%, 47.5%, 0.02% (whole run of 78c0a8e)
   * - Input stage and both cascodes also held off until the timer
     - worse at tt: ``pre`` fell to ground at turn-on and Mf overshot
   * - Mc's gate cut off until the timer, so the Mz copies cannot pull pz
     - no change at ss_cold: ``pre`` itself couples the drop into pz
       through Cz
   * - Tie made weak (about 2 Mohm) so the loop draws little through it
     - worse: the tie can no longer hold ``in`` while vgf starts
   * - Strong tie held until a timer charged from the load reference, tie
       level from an input replica at three times the keep-alive current
     - 1.4%, 48%, 0.16% (kept); 1.05%, no peak found at ss_cold, 0.53% in
       the whole run of 741be11, after ibs was raised

At ss_cold the tie sat above the rest level of ``in``. While it held, the
loop sank the tie's current through Mf by lowering ``pre``, Cz coupled that
drop into pz, and pz fell below the input range of the gA pairs, which then
could not pull it back before the pulse at 20 us. The tie level had to track
the rest level of ``in`` more closely, or ``pre`` had to be held near its
rest level until the loop took over. The preset of 1.19 does the latter, and
the row left ``signoff/pending`` with the whole run of 6b2a11e.

1.12 Linearity at the fast corner
---------------------------------

The INL was 1.02% at tt and 1.42% at ff_hot in the whole run of 741be11. At
ff_hot ``pz`` swings furthest and the gA pairs compressed, so the gain per fC
rose with the charge at ``pz`` and again at int1 (a linearity deck at ff_hot
that was not committed). A unit of twice the length would double the overdrive
at the same gm. The kit has no nfet_01v8 bin at W/L 0.45/40, and two 0.45/20
devices in series moved the constant-gm point into moderate inversion, where
the shaper slowed to 1.39 us at code 8 and the output at ff_hot collapsed
(``signoff sim`` peaking at tt and linearity at ff_hot). That attempt was
reverted, and the row stayed in ``signoff/pending`` until the shaper of 1.23
(whole run of 6b2a11e).

1.13 Trim range at the slow corner
----------------------------------

With ibs at one core branch the slow corner needed more than code 15 and
peaked at 1.072 us at ss_cold (whole run of 78c0a8e). The output stage and
the preamplifier's rise add a delay that the code does not scale, so the
20 + code units spanned less than their ratio of 1.75 in peaking time. ibs
was raised to 1.2 core branches. The trimmed peaking time was 0.986 us at tt
(code 8), 1.034 us at ss_cold (code 15) and 1.019 us at ff_hot (code 0) in
the whole run of 741be11, so both ends of the code range were in use and
nothing was left for a wider spread.

1.14 Revision 2 of the preamplifier: headroom
---------------------------------------------

The first cut of revision 2 kept the level shift of the first circuit, so
``pre`` rested too close to ``in``. With the lvt follower between the
high-impedance node ``x`` and ``pre``, ``x`` then sat so close to the load
node at tt and ff_hot that the PMOS cascode ran in triode, and the folding
node sat so low that the sink degeneration left the sinks little headroom
(an operating-point deck that was not committed). The level shift to ``pre``
is now a res_high_po drop in the vgf reference, and the NMOS cascode
reference carries 15 kohm under its diode. The table below gives the rest
levels at the trimmed code (``make probe-swing`` on the working tree of
a8b4ff4, preamplifier extracted).

.. list-table::
   :header-rows: 1
   :widths: 40 20 20 20

   * - Level
     - ss_cold
     - tt
     - ff_hot
   * - Level shift, res_high_po drop
     - 0.44 V
     - 0.49 V
     - 0.59 V
   * - ``pre`` below ``in``
     - 0.29 V
     - 0.34 V
     - 0.43 V
   * - ``x``
     - 0.99 V
     - 1.19 V
     - 1.37 V
   * - Load node above ``x`` (PMOS cascode)
     - 0.39 V
     - 0.29 V
     - 0.21 V
   * - Folding node
     - 0.40 V
     - 0.48 V
     - 0.61 V

1.15 Drain-source transcapacitance of Mf
----------------------------------------

With the follower in place a 30 fC charge moved ``pre`` much further at tt
than 400 fF allows, although Cf alone had its value in the kit's model. An
AC run of the transimpedance from ``in`` to ``pre`` (transient and AC decks
that were not committed) showed a smaller effective feedback capacitance.
The model of the saturated Mf of 100 um2 has a drain-source
transcapacitance that takes a share of Cf, and it grows with Mf's current
over the pulse. A device of the same W/L and a small area did not show it.
Mf, its replica and the 60 pole-zero copies are now 2/8 (16 um2). On the
extracted preamplifier a 30 fC charge now steps ``pre`` by 62, 70 and 79 mV
at ss_cold, tt and ff_hot, and the largest step across Cf gives an effective
feedback capacitance of 480, 427 and 379 fF, with Cf's own corners and the
21 fF that the extraction adds across it (1.29). ``pre`` is within 0.6% of
its step 100 ns after the charge at every corner (``make probe-swing`` on
a8b4ff4). The threshold mismatch against the copies
rises with the smaller area, and the undershoot with mismatch is 0.92% at
worst (whole run of 563bacb).

1.16 Crossover of the revised preamplifier
------------------------------------------

The first value of the compensation at ``x``, 5 pF, gave a crossover of 1.5 to
2.3 MHz with 86 to 92 degrees, and ``pre`` settled slowly at ss_cold. At
2 pF the crossover is 3.8 to 6.2 MHz with 75 to 78 degrees over the corners
and 0 to 30 fC (``loop`` bench through ``signoff sim``). ``pre`` is within
0.6% of its step 100 ns after the charge on the extracted preamplifier
(1.15).

1.17 Bias noise through the load mirror
---------------------------------------

With the degenerated sink and the follower, the ENC at tt rose, and the
breakdown put most of it in the bias core. Placing a large capacitor on one
bias net at a time, in decks that were not committed, showed the path through
``ibp``. The PMOS load is a 3:1 copy of ``ibp``, which is a 13:1 copy of a
0.77 uA diode. The sink gate, the NMOS cascode gate and vgf now sit behind a
biased pfet pseudo-resistor of about 1 Gohm with a bypass for wake-up
(``cells/gate_filter.spice``), and the load gate, which rests too low for that
filter, behind 1.2 Mohm of res_high_po into 10 pF. The ENC at tt fell (``make
noise`` on a design between 51e21f9 and 563bacb that was not committed in that
form), and the shaper then held most of it (1.18).

1.18 Shaper signal after the revision
-------------------------------------

The revision expected the shaper's share of the noise to fall because ``pz``
now takes the whole step of ``pre``. It did not. ``pz`` steps further at tt
than before, but it also decays faster, and the charge that the integrators
see is N Q / gA, which the threefold Cz and gA leave unchanged. int1 and
int2 swung at 30 fC as in the first circuit, and the shaper's share stayed
where it was. Only the termination's share fell. The shaper's own revision
(1.23) had to bring its share down.

1.19 Wake-up with a preset Cf
-----------------------------

Each attempt below was judged on a wake-up deck at tt, ss_cold and ff_hot
that was not committed, with enable at 1 us and a 30 fC pulse at 21 us. Its
figures are not kept. ``make probe-wakeup`` measures the present circuit in
the same way, and its figures follow the table.

.. list-table::
   :header-rows: 1
   :widths: 50 50

   * - Attempt
     - Result and cause
   * - ``in`` tied to its low-current replica and ``pre`` to an Mf replica
       at ten times Mf's density, both until a timer runs out
     - While the sinks started, the load pulled ``x`` to the supply and the
       follower lifted ``pre`` and ``pz`` far above their rest. ``x`` is now
       clamped for the whole preset.
   * - The same with ``pz`` held at vpz until a second timer runs out
     - Cz dragged the weakly tied ``pre`` far up at tt, which left a deficit
       on Cf.
   * - ``pre`` and vgf clamped to ground during the preset, so Mf and its
       copies are off and the clamp sinks whatever Cz brings
     - At release the loop stayed saturated low while Mf drained the excess
       with several uA, and ``in`` undershot its rest before the loop
       recovered. A 300 nA settling current into ``in`` until the second
       timer ends now refills any deficit.
   * - Mc's source cut off until the second timer
     - With ``zs`` floating the copies sat in triode, their gate capacitance
       coupled ``pre`` into vgf, and vgf ran away once its filter opened.
       The vgf filter now opens after a delay that follows the hold.
   * - The copies' drains taken to the supply during the hold instead
     - The copies then sourced more current into ``pre`` than the
       follower's sink carries. Reverted.
   * - ibs boosted during the preset, with three times the current and
       three times the diode units (twice since 6b2a11e, with ibs itself at
       four times its current), and vgf's filter bypass made a
       transmission gate
     - ibs carries about 48 pF of shaper tail gates and would otherwise take
       tens of microseconds. The pfet bypass alone did not conduct from
       vgf's power-down level at ss_cold.

   * - The shaper of 1.23 with the boost cut at the preset end
     - 0.65%, 0.80% and 0.45% at tt, ss_cold and ff_hot, and 1.10% in one
       of ten mismatch samples (whole run of 047e818). ibs had not settled
       by 20 us, because the 48 pF of tail gates settle slowly on the gm of
       8 diode units.
   * - Boost units cut at their sources
     - Units left on ibs with a floating source kept drawing a decaying
       current. They are now cut at their drains by a wide switch, since a
       2 um switch dropped enough at ss_cold to lift ibs during the boost.
   * - ibs at four times its current into 32 reference units
     - The tail gate level is unchanged and the node settles faster (see
       below). The wake-up error is 0.06%, 0.38% and 0.33% at tt, ss_cold
       and ff_hot, and at most 0.31% over ten mismatch samples at tt
       (``wakeup`` through ``signoff sim``).

The wake-up of the present circuit is listed below at the trimmed codes,
with times after enable (``make probe-wakeup`` on the working tree of
a8b4ff4, preamplifier extracted). Levels are given against the operating
point with ``pd`` low. The peak error is that of the absolute peak, which the
``wakeup`` row judges, and the height error that of the pulse above the same
run without charge.

.. list-table::
   :header-rows: 1
   :widths: 46 18 18 18

   * - Figure
     - tt
     - ss_cold
     - ff_hot
   * - Preset ends
     - 4.7 us
     - 6.4 us
     - 3.2 us
   * - Hold ends
     - 9.2 us
     - 12.0 us
     - 6.7 us
   * - vgf filter opens
     - 11.8 us
     - 15.2 us
     - 8.8 us
   * - ibs time constant after the preset
     - 1.4 us
     - 2.8 us
     - 0.9 us
   * - ibs within 1 mV
     - 10.2 us
     - 18.7 us
     - 7.4 us
   * - ``in`` within 1 mV of its level at 45 us
     - 5.9 us
     - 8.8 us
     - 4.2 us
   * - Output baseline within 1 mV
     - 34.4 us
     - 18.8 us
     - 40.4 us
   * - Sink gate ``sg`` at 20 us and 45 us
     - +77, +77 mV
     - +52, +52 mV
     - +143, +142 mV
   * - ``in`` at 20 us and 45 us
     - -12.8, -12.8 mV
     - -8.9, -9.0 mV
     - -22.0, -22.0 mV
   * - vgf at 20 us and 45 us
     - +22.5, +48.2 mV
     - +2.5, +3.9 mV
     - +45.9, +72.4 mV
   * - Output baseline at 20 us and 30 us
     - +4.0, +1.3 mV
     - -0.2, +0.1 mV
     - +10.4, +4.1 mV
   * - 30 fC peak error at 15, 20 and 30 us
     - +0.77, -0.18, -0.31%
     - -0.01, -0.31, -0.22%
     - +0.81, +0.16, -0.27%
   * - 30 fC height error at 15, 20 and 30 us
     - -1.02, -1.01, -0.91%
     - -0.75, -0.54, -0.52%
     - -1.10, -1.13, -1.15%

The peak errors at 20 us have the size of the ``wakeup`` row's figures in the
CI run of c5bd9f3. The gigaohm gate filters hold for milliseconds what their
bypass left on them. The preset ends before ibn has settled (ibn is 12 to 63
mV high then), and ``sg`` rises further once its filter is open, so the sink
gate stays 52 to 143 mV above its operating point and ``in`` settles 9 to 22
mV below its rest to carry the larger sink current. vgf, whose filter opens
later, drifts up by up to 72 mV within 45 us. The pulse height above the
baseline stays 0.5 to 1.2% low from 15 us on. The row judges the absolute
peak, and there the still falling baseline offsets the low height, so the row
meets 1% while the height error exceeds 1% at tt and ff_hot. At 10 us the
output is still far from its baseline at every corner, and at ss_cold the
pulse comes out 73% low.

1.20 Start-up bench load on ibs
-------------------------------

The start-up bench loaded ibs with the shaper's diode units only. In the
channel ibs also drives about 8100 um2 of shaper tail gates. The bench now
adds 48 pF and the 32 reference units, and drives the preset and the hold as
the preamplifier's timers give them. The figures are in the results table.

1.21 Power-down current of the old vgf hold
-------------------------------------------

The lvt diode that held vgf near its on level in power-down moved to the
buffer side of the new filter. With vgf clamped to ground in power-down it
sat across the whole supply and drew 3.8 uA at ff_hot (whole run of
563bacb). The preset clamp makes the hold unnecessary, and it was removed.

1.22 Trim span with the faster preamplifier
-------------------------------------------

The faster preamplifier no longer adds its own rise to the peaking time, so
the code no longer spanned the process spread: with 20 + code units the
fast corner needed about 3.5 codes below 0 (0.932 us at ff_hot in the whole
run of 563bacb). With 12 + code units and ibs raised to 1.6 core branches the
codes fell in range, but the output stage's baseline dropped to 0.06 V at
ff_hot, small pulses clipped and the INL reached 9.5% (whole run of
4dbc1d2). With 16 + code units and ibs back at 1.1 core branches the codes
were 7, 14 and 1 at tt, ss_cold and ff_hot (whole run of 4e777a0). The
shaper of 1.23 has 15 + code units.

1.23 Shaper noise
-----------------

With the preamplifier and bias quieted, the shaper's share held the ENC
above the 600 e- limit. The changes below brought the shaper's share down
(noise decks at the trimmed codes that were not committed) and the channel
to 439, 462 and 452 e- (``enc`` through ``signoff sim``). Section 2 gives
the shaper's share on the present circuit.

* gA is two units wide instead of three. Cz/gA, near 0.55 us, is now the
  longest time constant, so int1 integrates a larger charge N Q / gA, and
  gA's own noise falls with the square root of its gm. One unit would quiet
  the shaper further but raise the noise of the rest of the channel by
  more.
* int1 stays a unity-gain transconductor, four units wide with twice the
  capacitor. Splitting it into input and feedback transconductors would
  cost (1 + 1/G) squared in its own noise for the same current.
* int2 has a gain of three (six input units against two feedback units)
  and inverts. Without the inversion the pairs kicked vpz harder and the
  undershoot grew. With out2 rising the kicks partly cancel.
* The output stage pair was one untrimmed 3.5/8 pair instead of 128 units,
  with 96 tail units and a gain near 5.6, whose overdrive carried the swing
  of out2 at 30 fC. 1.25 replaced it.
* The loads of gA and int1 are lvt 0.42/16 in strong inversion. int2's
  loads stay 0.42/4, because longer ones raised the INL at ss_cold past
  its limit.
* The trim has 15 + code units. With ibs at four times its current into
  four times the reference units (1.19), the codes are 8, 14 and 2 at tt,
  ss_cold and ff_hot (whole run of 6b2a11e).

The input swing of each pair at 30 fC was set against the unit pair's
saturation voltage, in transients that were not committed. int2's
feedback pair took more of its overdrive at ss_cold than the 0.4 that the
first review set, which 1.25 answers. The INL was 0.51% at ss_cold and
under 0.1% elsewhere (``linearity`` through ``signoff sim``). The present
swings are in 1.25.

The shaper loop bench still biased the shaper at 0.62 uA and loaded ``pz``
with 8 pF. It was set to the channel's 0.85 uA and 24 pF, and since 6b2a11e
it drives ibs with 3.4 uA, as the channel's four-fold ibs does.

1.24 Peaking time held over temperature and supply
--------------------------------------------------

The own row ``peaking_time_held`` now holds the code chosen at 27 C and
1.8 V at the four ends of 0 to 70 C and 1.62 to 1.98 V. The causes below
were first found on the shaper of 1.23 with decks that were not committed.
Their figures are those of the present circuit at the trimmed code of each
corner, held fixed (``make probe-held`` and ``make probe-shaper`` on the
working tree of a8b4ff4, preamplifier extracted).

* res_high_po has a tc1 of 0.514e-3. From 0 to 70 C at 1.8 V and tt the
  core resistor rises from 113.9 to 118.1 kohm (+3.7%), the gm of int1's
  units falls 4.2% with it and the peaking time rises 4.3% (0.967 to
  1.008 us). The specification asks for res_high_po, and the kit's
  res_xhigh_po loses its temperature coefficient in ngspice, so no mix of
  the two was tried.
* From 1.62 to 1.98 V at ss_cold the first integrator's group delay at
  200 kHz falls from 212 to 201 ns (-5.2%, the shaper fed at ``pz``) and
  that of the whole shaper 1.7%, while the gm of int1's units rises only
  2.1%: ibs rises 2.0% through the channel-length modulation of its mirror
  on the core's 10/2 diode, and the core branch 1.4%. The peaking time
  falls 3.1% over the same span at 27 C.
* The lvt 0.42/16 loads of gA and int1 put a mirror pole at 0.77 to
  1.10 MHz over the corners and supplies (the diodes' gm over the gate
  capacitance of both sides at the operating point, an estimate). Shorter
  0.42/4 loads shortened the peaking time of out1 at tt, in decks that were
  not committed.
* The output pair of 1.23 left its tail in triode at ss_cold and 1.62 V, so
  the stage's gain and delay moved with supply and temperature. The pair of
  1.25 keeps its tails at 0.53 V at ss_cold (1.25).

The attempts are listed below. Figures of the held row are the lowest and
highest of the four ends at the three corners.

.. list-table::
   :header-rows: 1
   :widths: 30 70

   * - Attempt
     - Result
   * - 1. Shaper of 1.23, held over temperature only
     - 1.0504 us at ss_cold and 70 C (whole run of 6b2a11e).
   * - 2. gA and int1 loads degenerated: short lvt devices over res_high_po
       at 0.25 V, so the resistor sets their noise and the short device the
       mirror pole
     - Drift at ss_cold +4.7% and -3.0% from the 27 C value (from +5.4% and
       -3.3%). The ENC rose to 469, 487 and 491 e- (``enc`` through
       ``signoff sim``). Not kept.
   * - 3. Output stage with a resistor-ratio gain and int2 feedback pairs
       at twice the unit current (1.25)
     - 0.954 to 1.026 us at tt, 0.955 to 1.032 us at ss_cold, 0.987 to
       1.052 us at ff_hot (``peaking`` through ``signoff sim``, and the
       whole run of 81ff20c). Only the fast corner at 70 C and 1.62 V
       misses. Kept.
   * - 4. Attempt 3 with the bias core's pfet mirrors at 20/4 instead of
       10/2, against the supply term
     - Start-up 11.8 us (limit 10 us) and a wake-up error of 29.5% at
       ff_hot. Not kept.

Analysis. At ff_hot the trimmed code is 1, 16 units. One code there moves
the peaking time by 4.4% toward code 0 and 3.9% toward code 2, not the
6.25% of one unit pair in 16, because the untrimmed poles dilute the trim
(1.32), so the value at 27 C and 1.8 V may lie about 2% from the target. It
lies at 1.0116 us, which leaves 3.8% for the drift to 70 C and 1.62 V. The
temperature alone takes 2.7% (27 to 70 C at 1.8 V, the core resistor
+2.4%), the supply alone 1.3% (1.8 to 1.62 V at 27 C), and both together
4.2%, to 1.0545 us, the figure of the CI run of c5bd9f3 (``make
probe-held`` on a8b4ff4). Elsewhere one code moves the
peaking time by 2.1 to 2.9%.
A smaller step at the fast end would need a larger k0, and the span then no
longer covers the process spread with 3% at both ends (1.26). The row stood
on the pending list with ``out_of_reach`` naming these attempts, which stay
in ``doc/attempts`` as its history. Revision 3 meets it by removing the
supply term at its source (1.33).

1.25 Output stage with a resistor-ratio gain
--------------------------------------------

The output stage's gain near 5.6 made its pair, mirrors and amplifier the
largest shaper contributors and moved with temperature and supply (1.24).
The steps below were run with ``linearity``, ``enc`` and ``peaking``
through ``signoff sim``, and with 3, 15 and 30 fC transients of ``out1``,
``out2`` and ``out`` for the compression of each stage, first in decks that
were not committed. ``make probe-swing`` repeats those transients on the
present circuit (on a8b4ff4, preamplifier extracted),
and the figures of the present circuit below are its own.

* int2 with eight input units against two gave a gain near four, and the
  output stage a gain near 4.2 with Rf at 0.75 of its length and Cf
  enlarged to hold Rf Cf. The ENC fell to 409, 425 and 427 e-, but out2
  expanded at 30 fC as its feedback pairs compressed, the output stage
  compressed, and the INL reached 1.02% at ss_cold.
* int2's feedback is now one unit pair at twice the unit current (four
  tail units), with six input units: gain near four and linear range about
  1.4 times a unit's. The gain per fC of out2 at 30 fC lies +0.9%, -0.4%
  and +1.3% from that at 3 fC at tt, ss_cold and ff_hot, and that of
  ``out`` +0.5%, -1.0% and +0.9%.
* The output pair is an lvt 20/1 pair degenerated by Rg of about 48 kohm
  between its sources, each source with its own 96-unit tail. Its gain is
  Rf/(Rg/2 + 1/gm), mostly a ratio of two res_high_po resistors; the pair's
  own 1/gm beside Rg/2 gives the rest of the spread. The ratio of the out
  and out2 peaks at 30 fC is 3.4, 3.6 and 3.8 at ss_cold, tt and ff_hot.
  Its tails keep 0.53 V at ss_cold.
* The degenerated pair first compressed strongly at ss_cold: its 6/4 pfet
  diode loads needed most of the supply, and the pair's drains sat too
  close to its sources. The mirrors are now short devices over source
  resistors (pfet 24/1 on 10 kohm, nfet 12/2 on 24 kohm), the amplifier's
  reference is a third of the supply instead of a quarter, and the pair's
  drains sit 0.30 V above its sources at ss_cold.
* The amplifier's nfet mirror is 2/6 instead of 2/2, which
  lowered the ENC by 3 to 4 e-.
* int1 has 14 capacitors instead of 16 and int2 six instead of eight, so
  that the codes lie at 7, 13 and 1 (1.26).
* The termination stays gA of unit pairs, whose two always-on sides give
  76.5 and 73.9 e- at tt, 72.6 and 69.8 e- of it thermal (``make noise
  CORNER=tt`` on a8b4ff4). A res_high_po termination
  would not scale with the trim code, so the CR pole would leave the
  integrators' poles over the trim span; with the ENC at 432 to 450 e-
  (whole run of 81ff20c) it is left to the stretch goal.

The input swing of each pair at 30 fC is listed below in mV at tt, ss_cold
and ff_hot, at the trimmed code, against the saturation voltage of the
pair's devices at the operating point (``make probe-swing`` on the working
tree of a8b4ff4).

.. list-table::
   :header-rows: 1
   :widths: 30 35 35

   * - Pair
     - Swing
     - Saturation voltage
   * - gA (vpz - pz)
     - 55, 47, 63
     - 0.21, 0.19, 0.24 V
   * - int1 (pz - out1)
     - 49, 42, 57
     - 0.21, 0.19, 0.24 V
   * - int2 input (out1 - vpz)
     - 40, 34, 45
     - 0.21, 0.19, 0.24 V
   * - int2 feedback (out2 - vpz)
     - 145, 121, 170
     - 0.28, 0.26, 0.32 V at twice the unit current
   * - output pair (out2 - vpz)
     - 145, 121, 170
     - degenerated by Rg, the devices' own 0.08, 0.07, 0.09 V

``vpz`` moves 3.0 to 3.2 mV at 30 fC. The extraction lowers the charge gain
by about 5% (1.29), and the swings with it.

1.26 Trim span
--------------

With 15 + code units and the shaper of 1.25 the codes are 7, 13 and 1 at tt,
ss_cold and ff_hot (CI run of c5bd9f3). The end codes leave 30/28, 7%, at the
slow corner and 16/15, 6.7%, at the fast corner for mismatch and drift. The
code is chosen against 0.994 us, near the centre of the drift of 1.24.

1.27 Crossings of the ranges
----------------------------

``make crossings`` ran once on 81ff20c, outside CI, with the corners of
``benches/crossings.toml``: ss at 70 C and 1.62 V (ss_hot_low), ff at 0 C
and 1.62 V (ff_cold_low), ff at 70 C and 1.62 V (ff_hot_low), ss at 0 C
and 1.62 V with R and C low (ss_rc_low) and ff at 70 C and 1.98 V with R
and C high (ff_rc_high). The preamplifier's shortest bench is ``loop``, the
shaper's ``shaper_loop`` and the bias generator's ``startup``; the
pole-zero network has none, so the channel's ``pulse``, ``enc`` and
``peaking`` ran too. The worst figure of each is listed below.

.. list-table::
   :header-rows: 1
   :widths: 28 42 30

   * - Bench and row
     - Worst figure
     - Result
   * - ``loop``, preamp_phase_margin
     - 72.2 deg at ss_hot_low
     - met
   * - ``shaper_loop``, shaper_phase_margin
     - 69.0 deg at ff_rc_high
     - met
   * - ``startup``, bias_startup
     - 8.35 us at ff_rc_high
     - met
   * - ``pulse``, function and undershoot
     - 0.406 V at ss_hot_low; 0.24% at ff_rc_high
     - met
   * - ``enc``, enc
     - 501 e- at ss_hot_low (398 to 491 e- elsewhere)
     - met against 600 e-, above the 450 e- that revision 2 aims at
   * - ``peaking``, peaking_time
     - 1.0585 us at ff_rc_high, at code 15
     - missed
   * - ``peaking``, peaking_time_held
     - 0.926 to 1.089 us at ss_rc_low, at code 0; 1.031 to 1.078 us at
       ff_rc_high
     - missed

With the resistors and capacitors against the transistors, the peaking
time at code 8 spans 0.762 us (ss_rc_low) to 1.245 us (ff_rc_high), 1.63
times, against 1.36 times over the locked corners. The trim would need
31.7 units at ff_rc_high and 14.7 at ss_rc_low, a span of 2.16, and a
linear 4-bit code with that span (k0 = 13) steps 7.7% at its fast end, more
than the 5% either side of 1 us that the row allows. The misses are listed
in ``signoff/pending`` under ``corner_crossings``; no block stopped working.

Revision 3 ran ``make crossings`` again on ef096d6, with the preamplifier
extracted (10 min 49 s wall time on 8 cores). The worst figures are listed
below beside those of 81ff20c.

.. list-table::
   :header-rows: 1
   :widths: 28 42 30

   * - Bench and row
     - Worst figure on ef096d6
     - Result
   * - ``loop``, preamp_phase_margin
     - 73.2 deg at ss_hot_low
     - met
   * - ``shaper_loop``, shaper_phase_margin
     - 69.0 deg at ff_rc_high
     - met
   * - ``startup``, bias_startup
     - 8.44 us at ff_rc_high
     - met
   * - ``pulse``, function and undershoot
     - 0.322 V at ss_rc_low; 0.07% at ff_rc_high; tail +0.72% at
       ss_rc_low
     - met
   * - ``enc``, enc
     - 527 e- at ss_hot_low (411 to 505 e- elsewhere)
     - met against 600 e-
   * - ``peaking``, peaking_time
     - 1.088 us at ff_rc_high, at code 15
     - missed
   * - ``peaking``, peaking_time_held
     - 0.834 to 0.988 us at ss_rc_low, at code 0 (0.834 us at 70 C and
       1.62 V); 1.066 to 1.095 us at ff_rc_high, at code 15
     - missed

The locked crossings of process with passives stay inside the trim, and
ss_hot_low and both ff crossings at 1.62 V now hold the peaking time within
0.972 to 1.024 us. With the passives against the transistors the code runs
out at both ends, as before. At ss with R and C low, 70 C and 1.62 V, the
shaper's pairs and loads run out of headroom (1.34), its gain falls and the
peaking time shortens by 14%. The vpz of revision 3 rises 74 mV (tt, 1.62 V) from
0 to 70 C, which takes that much from the loads there. The ENC at
ss_hot_low rose from 501 to 527 e- for the same reason.

Revision 4 (1.36) ran ``make crossings`` on the netlists of e8b31e3, with
linearity added and with ss with R and C low at 70 C and 1.62 V
(ss_rc_low_hot) as a sixth crossing (40 min wall time on 8 cores beside
other runs). The worst figures are listed below.

.. list-table::
   :header-rows: 1
   :widths: 28 42 30

   * - Bench and row
     - Worst figure on e8b31e3
     - Result
   * - ``loop``, preamp_phase_margin
     - 73.5 deg at ss_hot_low
     - met
   * - ``shaper_loop``, shaper_phase_margin
     - 67.8 deg at ff_rc_high
     - met
   * - ``startup``, bias_startup
     - 8.49 us at ff_rc_high
     - met
   * - ``pulse``, function and undershoot
     - 0.330 V at ss_rc_low_hot; 0.09% at ff_rc_high
     - met
   * - ``linearity``, inl
     - 4.95% at ss_rc_low_hot and 1.07% at ss_rc_low, both at code 0;
       0.08 to 0.39% elsewhere
     - missed at ss with R and C low
   * - ``enc``, enc
     - 526 e- at ss_rc_low_hot, 497 e- at ss_hot_low (409 to 493 e-
       elsewhere)
     - met
   * - ``peaking``, peaking_time
     - 1.093 us at ff_rc_high, at code 15
     - missed
   * - ``peaking``, peaking_time_held
     - 0.931 to 0.992 us at ss with R and C low, at code 0; 1.060 to
       1.102 us at ff_rc_high, at code 15
     - missed

At ss with R and C low the channel now works at 70 C and 1.62 V, with the
peaking time 0.99 us there, but the output pair leaves saturation at the
30 fC peak and the gA and int1 loads keep about 0.03 V, so its INL stays
above 1% (1.36). With the passives against the transistors the trim still
runs out at both ends.

1.28 Preamplifier layout
------------------------

The preamplifier is drawn by ``layout/preamp.tcl`` with the kit's device
generators. One routing channel runs left to right with the nets on metal 2
tracks. The pfets (power-down header, input array, load, cascode and bias
diodes), the load filter's eleven 100 um resistors and its eight 25 um MIM
units sit above it. The nfets, the two gate filters, the wake-up cell, Cf
with Mf beside it, and the sink units over their resistors sit below it.
The filter capacitors of ``sg`` and ``vbncf`` hang under the sinks, and the
compensation capacitor under the NMOS cascode and the follower. The input device is one array of 146 fingers
of 25 um, with a dummy finger at each end tied to ``src``, its gate
contacted at both ends of every finger. ``src`` runs on two 2 um bars
through the header's drains and the array's sources. The gate filter
(``layout/gate_filter.tcl``) and the wake-up and clamp cell
(``layout/wake.tcl``) are cells of their own with their ports along their
top edge. The bounding box is 76,855 um2, of which about 14,800 um2 is MIM.
The extraction in the CI run of b7d7cec holds 3,881 fF of wiring.

The drawing met these failures.

* The kit's ``sky130::via1_draw`` and its kin read the box in internal units,
  so under ``units microns`` they refused every via and the fingers stayed
  apart (174 pfets in the layout against 8 in the schematic at the first
  LVS). The script paints its vias with the same enclosures.
* The kit's MIM generator stops at 30 um a side. The 50 um, 32 um and
  larger capacitors of the schematic are now equal units as drawn: 2 pF of
  compensation as four 16 um units, the ``sg`` and ``vbncf`` filters as six
  and three 28.9 um units (0.2% over their old area), the load filter as
  eight 25 um units.
* Stacked MIM units 0.4 um apart broke the 0.84 um MIM spacing, and via
  landings within 1.34 um of a MIM broke capm.11. The MIM layers of stacked
  units now sit 0.9 um apart with the bottom plates joined on metal 3, every top-plate stub
  rises 1.6 um clear of its MIM before its via, and the gate filter and
  wake-up pads rise on metal 2 before theirs.
* The header's and the input array's n-wells sat 1.0 um apart (1.27 um
  needed); they are 1.3 um apart.
* Magic leaves a failed script at its prompt and exits 0, so ``make layout``
  removes the GDS first and fails when the script did not write it again.
* The kit's generator covers the whole top plate of a MIM with via3 and
  metal 4, and the kit's extraction counts that metal 4 against the bottom
  plate (1.29). Revision 3 regenerates Cf after its placement with the
  smallest contact, one column of via3 under the ``fb`` rise, so metal 4
  covers 12 um2 of Cf instead of 193 um2. ``fb`` to ``pre`` fell from
  21.1 fF to 4.7 fF and the loop margin rose from 71.96 to 72.54 degrees
  (``signoff run signoff/preamp.toml`` on 246983b and on its parent). The
  regeneration keeps the placement line that the planted ``cf_short`` fault
  edits.

``signoff run signoff/preamp.toml`` in the CI run of b7d7cec passed DRC
(kit deck and Magic) and LVS (136 devices, 15 ports) on the preamplifier,
and on the gate filter alone, and the loop margin with the preamplifier
extracted, 71.96 to 75.42 degrees.

1.29 The channel on the extracted preamplifier
-----------------------------------------------

The table below sets every row of the whole run of 81ff20c (schematic, with
estimated wire loads) beside the CI run of b7d7cec (preamplifier extracted,
the other blocks schematic). The worst corner is given.

.. list-table::
   :header-rows: 1
   :widths: 34 22 22 22

   * - Row
     - Schematic (81ff20c)
     - Extracted (b7d7cec)
     - Change
   * - ``enc``
     - 432, 450, 442 e-
     - 456.9, 473.5, 468.4 e-
     - +5 to +6%
   * - ``function`` (tt, ss_cold, ff_hot)
     - 0.547, 0.429, 0.682 V
     - 0.514, 0.406, 0.636 V
     - -5 to -7%
   * - ``peaking_time``
     - 0.980 to 1.028 us
     - 0.982 to 1.031 us
     - about +0.3%
   * - ``peaking_time_mismatch``
     - 0.981 to 1.007 us
     - 0.982 to 1.000 us
     - 
   * - ``peaking_time_held``
     - 0.954 to 1.0517 us
     - 0.956 to 1.0545 us
     - still missed at ff_hot, 70 C, 1.62 V
   * - ``undershoot`` and ``undershoot_mismatch``
     - 0.18% and 0.31%
     - 0% and 0%
     - the tail turned positive
   * - ``inl``
     - 0.25%
     - 0.21%
     - 
   * - ``active_power``
     - 1.056 mW
     - 1.056 mW
     - 
   * - ``powerdown_current``
     - 0.42 uA
     - 0.43 uA
     - 
   * - ``wakeup`` and ``wakeup_mismatch``
     - 0.27% and 0.34%
     - 0.31% and 0.45%
     - 
   * - ``preamp_phase_margin``
     - 71.5 deg
     - 71.96 deg
     - 
   * - ``shaper_phase_margin``
     - 60.0 deg
     - 59.96 deg
     - 
   * - ``bias_startup``
     - 8.17 us
     - 8.17 us
     - 

The charge gain fell by 6.1% at tt (2.907 to 2.731 uV per electron), and the
ENC rose with it. Of the 21 fF that the extraction puts between ``fb`` and
``pre``, about 18 fF is the kit's extraction counting the metal 4 over the
bottom plate inside Cf as wiring, as if the MIM's top plate did not shield it:
a lone 14 um MIM, drawn by the kit's generator as Cf is, extracts with 18.0 fF
between its plates beside the device (``make probe-mim`` on the working tree
of a8b4ff4). Cf reads 5% large, so the gain reads about 5% low and the ENC
about 5% high; the pole-zero network, still schematic, keeps the 60 copies of
the 400 fF Cf, so the cancellation is off by the same 5%. The ``pulse``
bench's ``tail_pct``, the largest excursion from five peaking times after the
peak to the end, is -0.13% (tt), -0.15% (ss_cold) and -0.12% (ff_hot) on the
preamplifier's schematic of b7d7cec, which carries no wire loads (``signoff
sim`` of the pulse bench outside CI), and +0.24%, +0.20% and +0.37% on the
extracted preamplifier in the CI run, +0.15 to +0.51% over the mismatch
samples. The undershoot rows see no excursion below the baseline, so they
read 0. The extraction effect is listed in ``signoff/pending`` under
``kit_extraction``.

The input node carries 412 fF of wiring, 169 fF of it to ``src`` and 169 fF
to ``fold``, nearly all inside the input array. Against the 10 pF strip and the input device's
gate of about the same size it adds about 2% to the input capacitance. The
folding node carries 700 fF, 404 fF of it to ``src``, against the 80 fF that
the schematic estimated. The NMOS cascode's share rose from 70 to 93 e- at
tt (its two extracted fingers, 66 e- each, mostly flicker). Its gate noise
moves ``fold``, and ``fold`` now reaches the input through 169 fF of wiring
beside the input device's own drain capacitance; that path is the likely
one, but no run separated it. With the loop margin and the shaper's rows
nearly unchanged, no row moved across its limit. The ENC now lies 7 to 24
e- above the 450 e- that revision 2 aimed at and 126 e- under the limit.

1.30 Behavioural model and its bench
------------------------------------

``model/channel.sv`` is a real-number model of the channel: the charge moves
onto Cf with ``tau_rise``, Mf empties Cf with a current exponential in its
charge, the pole-zero network passes ``ratio_cap`` times the input charge at
once and ``ratio_dc - ratio_cap`` times Mf's current after it, a chain of
equal shaper poles follows the trim as 1/(k0 + code), and a polynomial
compresses the output. The ``model`` bench takes every parameter from block runs of the
channel on transistors at the corner. The top level splits the shaper input
into ``pz`` and ``pzs``, so the bench reads the pole-zero current through a
0 V probe and can drive the shaper at ``pzs`` with a current pulse, as the
pole-zero network does. The bench met these failures.

* The pole-zero current at rest, over the 1 nA of the detector, gave a copy
  ratio of 95 at ff_hot and a fast ratio of 30, and the model peaked 41% low
  there (``signoff sim`` of the bench's first version, outside CI). Mf's
  rest current also carries the junction leakage of the input node, 0.6 nA
  at 70 C. The copy ratio now comes from two operating points
  whose detector leakage differs by 1 nA (58.9 at ff_hot), and Mf's rest
  current is the probe current over that ratio (1.62 nA at ff_hot, both in
  the CI run of c5bd9f3).
* Mf decays with 29 us at tt (``tau_decay`` in the CI run of c5bd9f3),
  against the 11 us that Cf Ut over 1 nA gives.
  A filtered vgf that follows ``pre`` through the capacitance of the 61
  gates on it would slow the decay so, but no run separated the cause. The
  model takes the decay time from ``pre`` and sets the exponent's scale to
  the rest current times it.
* The probe current drifts slowly in the first microseconds of a run from
  the operating point, so the front-end figures are taken from the
  difference to a run without charge.
* The wake-up fit through two points failed at ss_cold, where the output
  baseline offset did not fall between 20 and 40 us after enable. The
  baseline offset is now fitted by least squares over 15 to 40 us after
  enable, and a flat offset gives a zero step.
* ``wake_delay`` was first the time to settle within 2% of full scale. Under
  a slow wake-up that exceeds 20 us, so the model dropped the 20 us pulse as
  charge that arrives during the preset. It is now the end of the preset's
  swing (the output within 20% of full scale), 8.7 to 14.8 us over the
  corners (``model`` through ``signoff sim`` on the working tree of
  a8b4ff4).
* With three equal poles, the CR-RC² of the plan, the model's pulse was
  1.64 times as wide at half height as its peaking time, against 1.17 for
  the transistors at tt (the ``pulses.txt`` of the CI run of 56fae9e). The
  peaks agreed within 0.56%, but a pulse train piled up in the model much
  earlier than in the channel. The output stage and the mirrors add poles
  of their own, so the model now takes the number of equal poles whose
  pulse has the shaper's ratio of half width to peaking time, from the same
  run that gives the gain.

In the CI run of c5bd9f3 the model's peak lies within 0.52% (tt), 0.73%
(ss_cold) and 0.51% (ff_hot) of the transistors at 5, 15 and 30 fC, and
its peaking time within 0.41 to 0.55%, with five equal poles at every
corner. The fast ratio is 54.7 to 55.7 against a copy ratio of 58.9 to
59.2, so the pole-zero network passes about 6% more charge through Mz than
through Cz. That is the positive tail of the ``pulse`` bench. Cf reads 5%
large in the extraction (1.29). The other 2 to 3% were not separated.

1.31 The planted fault that moves the model
-------------------------------------------

The specification asks for a circuit fault that moves a figure of the
model. Three slips were planted on copies of the tree between 305a9e7 and
56fae9e and run through ``signoff sim`` of the ``wakeup`` bench at the
three corners, outside CI. The third is kept as a patch, and the CI run of
56fae9e gave the same 5.8 to 15.1% for its ``hold_delay_short`` fault.

.. list-table::
   :header-rows: 1
   :widths: 40 30 30

   * - Slip
     - Wake-up error
     - Result
   * - Mf replica ``xmr`` in the bias drawn ten times wide (w=20)
     - 0.06 to 0.38%
     - not caught
   * - Input replica of the keep-alive with 18 sinks instead of 6
     - 0.13 to 0.47%
     - not caught
   * - Hold delay drawn with one resistor segment instead of eleven
     - 5.8 to 15.1%
     - caught at every corner

The preset drives ``pre`` and vgf to ground and ``in`` to the replica, then
lets Mf remove a small excess, so neither replica's level reaches the
wake-up. The short hold delay ends the vgf filter's bypass about a tenth as
long after the hold as designed. It is planted as ``hold_delay_short`` on
the ``wakeup`` row. With it at tt, the model bench's wake-up parameters move
from a step of +48.1 mV with 3.6 us to -24.7 mV with 36.0 us, and the
model's own wake-up error from 0.31% to 1.77% (``make fault-model`` on
c5bd9f3, outside CI, against the CI run of c5bd9f3). The transistors' error
at 20 us is 5.8% there. The model holds the baseline's settling but
not the gain's, so it shows a part of that error.

1.32 Sweeps on the model
------------------------

``make model-sweeps`` runs the model bench at the three corners through
``signoff sim`` for its parameters, then the model in Icarus. The results
of its run on c5bd9f3 are listed below. They are model figures. The
parameters are those of the CI run of c5bd9f3 to every digit.

.. list-table::
   :header-rows: 1
   :widths: 40 20 20 20

   * - Sweep
     - tt, code 7
     - ss_cold, code 13
     - ff_hot, code 1
   * - INL over 1 to 30 fC at 1 fC steps
     - 0.146%
     - 0.218%
     - 0.174%
   * - Peaking time at codes 0 and 15, 15 fC
     - 1.233 and 0.804 us
     - 1.455 and 0.949 us
     - 1.068 and 0.695 us
   * - Step of one code
     - 2.34 to 3.60%
     - 2.35 to 3.61%
     - 2.35 to 3.62%
   * - Last of 20 pulses of 15 fC at 100 kHz, peak against an isolated one
     - +0.68%
     - +0.64%
     - +0.74%
   * - The same at 300 kHz
     - +2.36%
     - +2.24%
     - +2.77%
   * - The same at 1 MHz
     - +42.9%
     - +42.3%
     - +49.3%
   * - Baseline before the last pulse at 100 kHz, 300 kHz and 1 MHz
     - +1.5, +7.7 and +348 mV
     - +1.2, +6.0 and +278 mV
     - +2.1, +12.3 and +455 mV

The linearity agrees with the transistors' seven charges in the CI run
(0.11 to 0.21%). One code moves the peaking time by 2.3 to 3.6%, which is
the shaper's own law through its end codes (k0 near 27 at every corner),
not the 6.25% of one unit pair in 16 that note 1.24 gives for the fast end.
The output stage and the mirrors keep poles that the code does not scale,
so the code's share of the peaking time is diluted. Up to 30 kHz a train
moves the peak by less than 0.2%. In the model the average signal current
reaches ``pz`` through the copies, as the leakage does, and the chain
passes it to the output as a baseline shift, so at 300 kHz the peaks of 15 fC rise 2.2
to 2.8% and at 1 MHz, one pulse a peaking time, they pile up. No row of the
specification sets a rate, and no transistor run checked these train
figures.

1.33 Revision 3: the held peaking time
--------------------------------------

The shaper's unit pairs sit with their sources one Vgs below vpz, so their
body effect, and with it their gm, follows the level of vpz. vpz came from a
res_high_po divider at 0.72 of vdd, so it moved 0.26 V over 1.62 to 1.98 V
and carried the supply into every trimmed time constant. ibs added its own
2.0% through the channel-length modulation of the bias core's 10/2 mirrors
(``make probe-held`` and ``make probe-shaper`` on a8b4ff4, 1.24).

* vpz is now a reference of its own in the bias block: a pfet copy of 17.6
  core branches into one res_high_po segment and 128 unit diodes at the ibs
  density. The diode's Vgs barely moves with temperature there, and the
  resistor drop is the core's own drop scaled by a resistor ratio, so vpz
  sits near 1.15 V at every supply and rises with temperature. The node
  draws no current, so it is fed through a gigaohm gate filter that is
  bypassed until the wake-up hold ends. The 20 pF on vpz stay.
* The core's pfet mirrors and the ibs, ibn and nmos-reference outputs are
  cascoded. The cascode gate is a cascode device's Vsg and a core-current
  drop on six res_high_po segments below vdd, so the mirror devices keep
  that drop across them. The start-up pulls the cascode gate low
  with vp, and pd pulls it to the supply.
* Cz carries one 11.7 um MIM unit beside its sixty copies of Cf, sixty times
  the 4.7 fF of wiring that the drawn Cf keeps between ``fb`` and ``pre``
  (1.28, R3-4).

The table below gives the held code's drift over the ranges at the trimmed
codes of each corner, in percent of the value at 27 C and 1.8 V (``make
probe-held`` on ef096d6, preamplifier extracted; the probe holds the fast
corner at code 1).

.. list-table::
   :header-rows: 1
   :widths: 28 24 24 24

   * - End
     - tt, code 7
     - ss_cold, code 13
     - ff_hot, code 1
   * - 0 C, 1.8 V
     - -1.30
     - -1.49
     - -1.08
   * - 70 C, 1.8 V
     - +2.45
     - +2.59
     - +2.47
   * - 27 C, 1.62 V
     - +0.72
     - +0.83
     - +0.23
   * - 27 C, 1.98 V
     - -0.27
     - -0.33
     - -0.24
   * - 0 C, 1.98 V
     - -1.63
     - -1.84
     - -1.38
   * - 70 C, 1.62 V
     - +2.87
     - +2.80
     - +2.39

ibs now moves 0.6% over the supply range (2.0% before) and int1's gm 0.3%.
The peaking time still moves 0.5 to 1.2% from 1.98 to 1.62 V at 27 C and
0 C, more than the 0.5% that the revision aimed at, and 0.1 to 0.6% at
70 C. Most of what is left is the output amplifier, whose reference stays at
a third of vdd and whose input pair has little headroom at 1.62 V (1.34).
The drift envelope from the trim point is -1.8% to +2.9%, so a code that
lands within half a step of the 0.994 us target stays inside 0.96 to
1.04 us. With one code at the fast end still 3.8 to 4.4% (code 2 is now
chosen there), the row is met at every corner (section 4 of the
datasheet gives the figures of the CI run).

The steps below failed on the way.

* The first cut of the reference ran at 4.4 core branches into 132 kohm and
  fed vpz directly. The review of the plan (design review BR1) expected the
  core's noise current across the resistor to reach the output, and a noise
  run of that cut (a scratch deck, not kept) showed the bias core's devices
  at the top of the breakdown. The gigaohm filter removes it; the larger current then lets the
  reference settle within the preset.
* With a 0.2 V drop for the cascode gate, the gate's own sink left
  saturation at 1.62 V. Six segments instead of nine keep it saturated.
* With the cascoded bias the timers that run on copies of ibp ended the
  preset earlier at ff_hot, before ibn had settled, and the sink gate filter
  kept ``sg`` about 0.35 V above its DC level. The wake-up pulses then read
  up to 6.5% low at ff_hot 100 us after enable (``wakeup_held`` through
  ``signoff sim`` on ef096d6). The release is treated in 1.35.

1.34 Saturation margins
-----------------------

``make margins`` (``benches/probes/margins.py``) prints vds - vdsat of every
device at tt, ss_cold, ff_hot and the ends of 0 to 70 C and 1.62 to 1.98 V,
at the trimmed code, from the operating point, at the 30 fC peak and 20, 90
and 200 us after a wake-up, with the preamplifier as schematic. On the
netlists of e8b31e3 (15 min 22 s, two ngspice processes beside other runs)
the signal path keeps 0.1 V nearly everywhere except the devices below.
Margins are in volts at the operating point unless a state is named.

.. list-table::
   :header-rows: 1
   :widths: 24 40 36

   * - Device
     - Smallest margin
     - Set by
   * - ``preamp.ms`` (folding sink)
     - 0.060 tt, 0.029 ss_cold; -0.008 to -0.021 over a 30 fC pulse after
       a wake-up at the three corners, -0.089 at ff, 70 C, 1.62 V 20 us
       after enable
     - the NMOS cascode reference and, after a wake-up, ``sg`` held above
       its operating point (1.35)
   * - ``preamp.ml`` and ``preamp.mcp`` (load and its cascode)
     - 0.096 and 0.038 (ml, tt and ss_cold); 0.010 (mcp, ff_hot); mcp
       -0.375 and ml -0.090 at ff_hot 90 us after a wake-up
     - their two margins share vdd - x, which is short at ff_hot and at
       70 C; after a wake-up vgf and ``pre`` drift up and lift ``x``
   * - ``pzc.mc``
     - -0.031 at ff_hot, -0.065 over the 30 fC pulse there; 0.010 at tt
       over the pulse
     - pz rests at vpz, 0.08 V lower since revision 4 (1.36), while Mc's
       source follows ``in``, which rises with the supply
   * - ``preamp.mf``
     - -0.019 at ff, 0 C, 1.98 V 90 us after a wake-up, at 7 pA
     - vgf drifting after a wake-up (1.35)
   * - ``shaper.ics`` (int2 feedback tails)
     - 0.091 tt, 0.068 ss_cold, 0.105 ff_hot; 0.050 at ss, 70 C, 1.62 V
       over a pulse after a wake-up
     - vpz minus the lvt feedback pairs' Vgs at eight tail units a pair

Every other shaper device keeps 0.1 V in every state, the gA and int1 loads
among them, which had 0.037 V at ss, 70 C and 1.62 V before revision 4
(``make margins`` on ef096d6).
Re-centring the preamplifier's references, the pole-zero cascode's
reference and the wake-up release are not done; the misses stand in
``signoff/pending`` under ``margins``.

1.35 Wake-up after revision 3
-----------------------------

With the cascoded bias the wake-up timers, which run on copies of ibp,
ended the preset about 0.5 us earlier at ff_hot, while ibn was still
settling, and the sink gate filter, bypassed only during the preset, kept
``sg`` about 0.35 V above ibn. The sinks ran hot, ``pre`` and vgf drifted
for hundreds of microseconds, and ``wakeup_held`` read 6.5% at ff_hot for
the pulse 100 us after enable (``signoff sim`` on ef096d6). The 20 us pulse
of the ``wakeup`` row stays within 0.45%, because the sink current and the
baseline drift partly cancel there.

Holding the sink and NMOS cascode gate filters bypassed until the hold ends,
so that they open with ibn and vbnc settled, put ``sg`` on ibn, but in a
trial deck that was not kept the 20 us pulse at ff_hot then missed the 1%
row, since vgf and ``pre`` still rose, so that change alone is not kept. A first cut of the
full release is kept on the branch ``h4`` (dd3879c), drawn and passing
``signoff run signoff/preamp.toml``, but not merged: the sink, NMOS cascode
and load gate filters bypassed until the hold ends, three MIM units on vgf,
an lvt PMOS cascode with an lvt diode and resistor for vbpc, wider sinks and
follower, and the Mc replica moved down the level shift. ``make margins`` on
it, with the preamplifier as schematic and the bias of a8b4ff4, gives the
preamplifier's signal devices at least 0.114 V in every state. With that
cut the 20 us pulse of the planted fault ``hold_delay_short`` no longer
misses the ``wakeup`` row, so the fault would have to be aimed anew, the
preamplifier grows from 76,855 to 96,442 um2, and the cut was never run on
the cascoded bias of this revision. ``wakeup_held`` stays in
``signoff/pending``.

1.36 Shaper headroom at 70 C and 1.62 V
---------------------------------------

The configuration ``signoff/headroom.toml`` judges INL at tt, ss and ff at
70 C and 1.62 V and at ff, 0 C and 1.98 V, and the full scale at ss with R
and C low, 70 C and 1.62 V. On 1af25ce it read an INL of 1.60, 1.87 and
1.88% at the hot, low-supply end, compressing, and 1.03% at ff, 0 C and
1.98 V, expanding, and 19 mV of full scale at ss with R and C low (``signoff
sim signoff/headroom.toml`` on 1af25ce, preamplifier extracted).

Under 1.62 V the shaper stacked a pfet load's saturation voltage (0.32 to
0.40 V for the lvt 0.42/16 loads of gA and int1), the signal swing, the pair
Vgs with its body effect (0.82 to 0.85 V) and a tail's saturation voltage
(0.19 to 0.24 V on the ibs line) at the three corners and at 70 C and
1.62 V (``make margins`` on 1af25ce). vpz sets the level of the stack and
rises with temperature, and at 70 C and 1.62 V out2 rests 20 to 31 mV
above it and rises 0.08 to 0.14 V at the 30 fC peak, so the int2 loads (lvt 0.42/4) kept
only 0.045 to 0.065 V of vds - vdsat at the 30 fC peak, where their output
resistance falls, and the gA load at ss kept none at rest. At ss with R and C
low the unit current and with it every overdrive and vpz are highest, which
put the loads and the output pair in triode. At 0 C the int2 feedback pairs,
at twice the unit density, lose gm on the 0.17 V of out2 at ff and 1.98 V,
so int2's gain expanded.

The repair takes room from every level of the stack.

* Every device on the ibs gate (the 32 reference diodes, the pair and
  output tails, the amplifier bias and the bias block's 64 boost diodes) is
  0.9/10 instead of 0.45/20. That is four times the W/L on the same gate
  area, so the tails saturate at half the overdrive and the ibs node keeps
  its charge and its wake-up timing.
* The vpz drop is 24 um of res_high_po instead of 30.2 um, about 0.08 V less
  (vpz 1.08 V at tt, 1.14 V at ss, 70 C and 1.62 V).
* The gA and int1 loads have two fingers of 0.42/16 a tail unit and the
  int2 loads eight fingers of 0.42/4, at their old lengths, so their output
  resistance and the integrators' gain stay.
* int2's feedback pairs are nfet_01v8_lvt at eight tail units, four times
  the unit density and about twice the unit's linear range, and their
  lower threshold keeps their sources as high as the units'. int2's input
  is eight unit widths instead of six and its capacitor nine MIM units, and
  both integrators use 18.3 um units, so the trim still lands on codes 7,
  13 and 2.
* The output transconductor's two tails meet at the middle of Rg. Their
  noise is then common-mode and cancels in the mirrors. With a tail on each
  source it was the largest part of the output stage's noise, and the
  quarter-density tails would have doubled it. The pfet mirror resistors
  are 7 kohm instead of 10 kohm, so the pair drains keep their room at the
  peak, and the output amplifier's reference is 0.4 of vdd instead of a
  third, so the nfet mirror keeps its drop and saturation at 1.62 V.

The figures before and after the repair are listed below (``signoff sim
signoff/headroom.toml`` on 1af25ce and ``signoff run`` in the CI run of
19db928, preamplifier extracted).

.. list-table::
   :header-rows: 1
   :widths: 34 14 26 26

   * - Case
     - Row
     - 1af25ce
     - 19db928
   * - tt, 70 C, 1.62 V, code 7
     - ``inl``
     - 1.60%
     - 0.12%
   * - ss, R and C high, 70 C, 1.62 V, code 13
     - ``inl``
     - 1.87%
     - 0.22%
   * - ff, R and C low, 70 C, 1.62 V, code 2
     - ``inl``
     - 1.88%
     - 0.08%
   * - ff, R and C low, 0 C, 1.98 V, code 2
     - ``inl``
     - 1.03%
     - 0.55%
   * - ss, R and C low, 70 C, 1.62 V, code 0
     - ``function``
     - 0.019 V
     - 0.330 V

At the locked corners the ENC is 440.0, 455.3 and 454.8 e- at tt, ss_cold and ff_hot
(444.9, 464.0 and 455.3 e- in the CI run of a04e0e1), the INL 0.24, 0.03
and 0.34% and the held peaking time 0.975 to 1.036 us (CI run of 19db928, section 4 of the datasheet). ``make margins``
on the netlists of e8b31e3 leaves every shaper device 0.1 V of vds - vdsat
in every state at the three corners and at the ends of 0 to 70 C and 1.62
to 1.98 V, but the int2 feedback tails, which keep 0.05 V at ss, 70 C and
1.62 V (1.34).

The steps below failed on the way.

* Wider loads alone removed the compression at 70 C and 1.62 V but left
  int2's expansion at ff, 0 C and 1.98 V above 1%, since the int2 loads'
  soft saturation had partly offset it before.
* The lvt feedback pairs at four times the unit density left their own
  tails a few tens of millivolts at ss, 70 C and 1.62 V until the ibs line
  moved to a quarter of the density and vpz came down.
* With the output amplifier's tail and bias devices made wider, a diode
  drawn as one 2 um finger against the 1 um fingers of aa1 and ao1 copied
  the bias current with the narrow-width shift, raised the output loop's
  crossover by about half and took its margin under the 55 deg row at
  ss_cold. The diode is now drawn with fingers as wide as theirs.
* The pole-zero cascode Mc keeps Mz's drains at the level of ``in``, which
  rises with the supply, and pz sits at vpz. With vpz 0.08 V lower, Mc is
  in triode at 70 C and 1.98 V (``make margins``, 1.34). The pole-zero tail
  stays within +-0.2% (``pulse.tail_pct``), and the margin stands in
  ``signoff/pending`` under ``margins``.

At ss with R and C low, 70 C and 1.62 V the channel now works, with 0.33 V
of full scale, but its INL is about 5% there, and 1.07% at 0 C and 1.62 V
(``make crossings``, 1.27). Three attempts on that case were made with
``make probe-ends`` (schematic preamplifier, trimmed codes) and are listed
below. None reached 1%, and the crossing stands in ``signoff/pending`` under
``corner_crossings``.

.. list-table::
   :header-rows: 1
   :widths: 30 14 56

   * - Attempt
     - INL there
     - What else it did
   * - The repair as built (no setting)
     - 5.18%
     - The output pair ``gob`` leaves saturation at the 30 fC peak
       (-0.046 V) and the gA and int1 loads keep 0.03 V.
   * - Four fingers on the gA and int1 loads
       (``SET="LOAD_FINGERS_QUIET=4"``)
     - 4.68%
     - ``gob`` still leaves saturation. The loads' slower mirror pole moves
       the trim to code 15 at ss, the end of the span, and the undershoot
       rises to 0.42 to 0.56% at tt and at ff, 0 C, 1.98 V.
   * - The same with a 21 um vpz drop
       (``SET="LOAD_FINGERS_QUIET=4 VPZ_SEGMENT_L=21"``)
     - 2.92%
     - The int2 feedback tails enter triode there and keep 0.018 V at ss,
       70 C and 1.62 V, and the undershoot reaches 0.54%.

The three settings run through ``make probe-ends SET="..."``, which writes the
cells with the constants changed on a copy.

2. Noise by block
=================

The tables below give the electrons rms of each block at the trimmed code,
from the ``.noise`` run of the ``enc`` bench at each corner in the CI run of
19db928 (the same bench as ``make noise CORNER=...``), with the
preamplifier extracted and the other blocks schematic. The parts add up to
the bench's ENC in root-sum-square. The extracted preamplifier's devices
carry Magic's names. At tt the channel's largest device is Mf (``x41``,
97.0 e-), then the int1 and gA pairs (73.5 and 70.9 e-) and the nfet mirror
reference of the bias block (69.9 e-). The output transconductor's tails, 80.8 and 75.3 e- at
tt in ``make noise CORNER=tt`` on 1af25ce, are common-mode since revision 4 (1.36) and no
longer among the largest.

2.1 tt (1.8 V, 27 C), code 7, 2.651 uV per electron
---------------------------------------------------

The breakdown at tt is listed below.

.. list-table::
   :header-rows: 1
   :widths: 20 16 16 16 16 16

   * - Block
     - Devices
     - Thermal
     - Flicker
     - Shot
     - Total
   * - shaper
     - 214
     - 307.7
     - 78.9
     - 0.0
     - 317.7
   * - preamp
     - 328
     - 233.5
     - 141.9
     - 0.0
     - 273.2
   * - bias
     - 444
     - 93.5
     - 62.1
     - 0.0
     - 112.2
   * - detector
     - 0
     - 0.0
     - 0.0
     - 72.2
     - 72.2
   * - pzc
     - 62
     - 12.9
     - 1.0
     - 0.0
     - 12.9
   * - testbench
     - 6
     - 6.6
     - 0.0
     - 0.0
     - 6.6
   * - all
     - 1054
     - 397.7
     - 173.8
     - 72.2
     - 440.0

2.2 ss_cold (1.62 V, 0 C), code 13, 2.096 uV per electron
---------------------------------------------------------

The breakdown at ss_cold is listed below.

.. list-table::
   :header-rows: 1
   :widths: 20 16 16 16 16 16

   * - Block
     - Devices
     - Thermal
     - Flicker
     - Shot
     - Total
   * - shaper
     - 214
     - 329.4
     - 92.0
     - 0.0
     - 342.1
   * - preamp
     - 328
     - 233.0
     - 146.9
     - 0.0
     - 275.4
   * - bias
     - 444
     - 77.0
     - 55.2
     - 0.0
     - 94.8
   * - detector
     - 0
     - 0.0
     - 0.0
     - 72.3
     - 72.3
   * - pzc
     - 62
     - 12.6
     - 1.0
     - 0.0
     - 12.6
   * - testbench
     - 6
     - 6.7
     - 0.0
     - 0.0
     - 6.7
   * - all
     - 1054
     - 411.1
     - 181.9
     - 72.3
     - 455.3

2.3 ff_hot (1.98 V, 70 C), code 2, 3.284 uV per electron
--------------------------------------------------------

The breakdown at ff_hot is listed below.

.. list-table::
   :header-rows: 1
   :widths: 20 16 16 16 16 16

   * - Block
     - Devices
     - Thermal
     - Flicker
     - Shot
     - Total
   * - shaper
     - 214
     - 305.9
     - 71.6
     - 0.0
     - 314.1
   * - preamp
     - 328
     - 249.8
     - 141.1
     - 0.0
     - 286.9
   * - bias
     - 444
     - 122.3
     - 72.4
     - 0.0
     - 142.1
   * - detector
     - 0
     - 0.0
     - 0.0
     - 72.9
     - 72.9
   * - pzc
     - 62
     - 16.6
     - 1.0
     - 0.0
     - 16.6
   * - testbench
     - 6
     - 6.8
     - 0.0
     - 0.0
     - 6.8
   * - all
     - 1054
     - 413.8
     - 174.0
     - 72.9
     - 454.8

3. Simulation time
==================

In the CI run of 32a0598, on a clean clone with nothing else on the 8
cores, the channel's rows took 1628 s and its faults 215 s, the headroom
configuration's rows 358 s, the drawn preamplifier's rows 92 s after 37 s of
extraction, LVS and DRC, and the whole of ``.ci/run`` 2322 s, over its
30-minute aim.

In the CI run of a04e0e1 the channel's rows took 2063 s and its faults
166 s, and ``.ci/run`` stopped after the channel's verdict at 2234 s, over
its 30-minute aim. The ``wakeup_held`` bench's 206 us transient at a 5 ns
step at every corner adds to it; no run split the rise by bench, and
the row or its later pulses may have to move to a make target.

One whole-channel transient of 12 us with a 4 ns step, with the preamplifier
extracted, takes 10 to 14 s at any of the three corners on one thread, with
two such runs side by side (two runs of ``make probe-held`` on the working
tree of a8b4ff4). Since the peaking bench holds the code at four ends of
temperature and supply, in each mismatch sample too, the channel
configuration's rows took 1124 s on 8 cores in the CI run of b7d7cec. The
whole of ``.ci/run``, with the layout, the preamplifier's configuration (DRC,
LVS, extraction, its loop row and its planted fault) and the channel's planted
fault, took 1204 s on a clean clone of b7d7cec.

The ``model`` bench runs 15 or 16 transients and two operating points of
the channel at each corner, the wake-up transient alone 43 us long, and the
three corners took 7 minutes side by side in ``signoff sim`` of c5bd9f3. With it and the second
planted fault, the channel's rows took 1059 s and its faults 132 s in the
CI run of 56fae9e, and the whole of ``.ci/run`` took 1270 s on a clean
clone of that commit. With the five-pole model the CI run of c5bd9f3 took
1058 s for the channel's rows, 133 s for its faults and 1263 s in all. The model sweeps (``make model-sweeps``) run about
170 model simulations of 320 us in Icarus, about 10 minutes for the three
corners on one thread.

The probes in ``benches/probes/`` run outside CI, one make target each.
Every target but ``probe-mim`` runs ``signoff sim`` of
``benches/probes/probes.toml`` at the three corners with two ngspice
processes side by side, holds the trimmed codes of the CI run of c5bd9f3 and
writes its figures to ``build/probes/NAME/figures.txt``. Their wall times on
a8b4ff4 are listed below.

.. list-table::
   :header-rows: 1
   :widths: 20 60 20

   * - Target
     - Figures
     - Time
   * - ``probe-wakeup``
     - levels, timers and 30 fC pulses after enable (1.19)
     - 5 min 5 s
   * - ``probe-held``
     - peaking time at the held code over temperature and supply, and the
       neighbouring codes (1.24)
     - 4 to 5 min
   * - ``probe-shaper``
     - group delay of int1 and the shaper at 200 kHz over supply (1.24)
     - 53 s
   * - ``probe-swing``
     - rest levels, 30 fC swings and compression (1.14, 1.15, 1.25)
     - 1 min 20 s
   * - ``probe-mim``
     - extraction of a lone 14 um MIM (1.29)
     - 2 s
