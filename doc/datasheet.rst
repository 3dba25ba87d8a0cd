.. ----------------------------------------------------------------------------
.. datasheet.rst   datasheet of the charge-readout channel
.. ----------------------------------------------------------------------------

=================================
Charge-readout channel datasheet
=================================

1. Description
==============

The channel reads one silicon strip (10 pF, 1 nA leakage) on the sky130A
kit and gives a semi-Gaussian pulse with a peaking time of 1.0 us, whose
height above the output baseline is proportional to the input charge. Full
scale is 30 fC.

The charge-sensitive preamplifier is a folded cascode with a pfet_01v8 input
device and an lvt output follower inside the loop. Its feedback is a 400 fF
MIM capacitor Cf in parallel with Mf, an nfet in weak inversion that carries
the detector leakage. The pole-zero network holds 60 copies of Mf and a
capacitor Cz of 60 Cf, so the slow decay of Cf cancels at ``pz``. A
common-gate device Mc keeps the copies' drains near the level of ``in``, as
Mf's drain is, and leaves ``pz`` free for the shaper. The CR-RC² shaper is a
gm-C chain of identical unit pairs: a termination (gA), two integrators
(int1 and int2) and an output stage whose gain is mostly a ratio of two
res_high_po resistors. The 4-bit trim switches whole unit pairs, so the
shaper's gm goes as 15 + code. The constant-gm bias on res_high_po, with its
start-up and cascoded pfet mirrors, feeds every block. The shaper's
common-mode level vpz is a reference of its own, a unit diode and a scaled
core-current drop near 1.15 V at every supply, behind a gigaohm filter, so
the peaking time does not follow the supply through the pairs' body effect. The keep-alive, the gigaohm gate filters and
the wake-up timers serve the power-down and the wake-up (section 6).

The block diagram is shown below.

::

              +---- Cf ----+                  +---- Cz = 60 Cf -----------+
              +---- Mf ----+                  +---- Mz = 60 x Mf --[Mc]---+
              |            |                  |                           |
     in ------+--[preamp]--x--[lvt SF]-- pre -+                           +--- pz --[gA]--[int1]--[int2]--[out stage]--- out
    (10 pF,     folded       Cx                                                 CR     RC      RC     gain        1 pF
     1 nA)      cascode         vgf (Mf, Mz)     vcas (Mc)     vpz (pz level)          15 + code unit pairs
                                    |                |            |                           |
     pd, trim[3:0] --------------[ bias: constant-gm on res_high_po, start-up, keep-alive, gigaohm gate filters, wake-up timers ]

Every block is a SPICE subcircuit on the sky130A kit, hand-written or typed
out by a script beside it where the netlist is regular. The preamplifier,
with Cf and Mf, is also drawn in Magic (section 9), and the channel is judged
with it extracted.

2. Pins
=======

The pins of the subcircuit ``channel`` (``cells/channel.spice``) are listed
below.

.. list-table::
   :header-rows: 1
   :widths: 22 14 64

   * - Pin
     - Direction
     - Description
   * - ``in``
     - input
     - Detector input. The strip is connected between ``in`` and ground,
       and charge flowing into ``in`` gives a positive pulse at ``out``.
   * - ``out``
     - output
     - Shaper output, a positive pulse above its baseline. It drives 1 pF.
   * - ``pd``
     - input
     - Power-down, active high. The channel runs while ``pd`` is low.
   * - ``trim0`` to ``trim3``
     - input
     - Peaking-time trim code, 0 to 15, ``trim3`` the most significant
       bit, a high level for 1.
   * - ``vdd``
     - supply
     - Supply, 1.62 to 1.98 V.
   * - ``vss``
     - ground
     - Ground.

3. Operating conditions
=======================

The conditions under which the channel is specified are listed below.

.. list-table::
   :header-rows: 1
   :widths: 40 60

   * - Condition
     - Range
   * - Supply ``vdd``
     - 1.62 to 1.98 V
   * - Ambient temperature
     - 0 to 70 C
   * - Detector on ``in``
     - 10 pF with 1 nA leakage
   * - Load on ``out``
     - 1 pF
   * - Input charge
     - 0 to 30 fC

The channel is signed off at the three corners below. Resistors and
capacitors follow the process. Rows that ask for mismatch also run 10
fixed-seed mismatch samples at tt.

.. list-table::
   :header-rows: 1
   :widths: 20 16 16 16 32

   * - Corner
     - Process
     - Supply
     - Temperature
     - Resistors and capacitors
   * - tt
     - tt
     - 1.8 V
     - 27 C
     - typical
   * - ss_cold
     - ss
     - 1.62 V
     - 0 C
     - high
   * - ff_hot
     - ff
     - 1.98 V
     - 70 C
     - low

The testbenches drive the channel as the chip does: the charge as a 20 ns
current pulse into ``in``, ``pd`` and the trim pins through 1 kohm with
10 ns edges, and 1 pF on ``out``.

Outside the three corners the crossings run of 81ff20c (``make crossings``,
schematic, design notes 1.27) missed two rows. ``peaking_time`` reached
1.0585 us at ff with R and C high (ff_rc_high), at code 15, and
``peaking_time_held`` spanned 0.926 to 1.089 us at ss with R and C low
(ss_rc_low), at code 0. A linear 4-bit trim cannot span the factor of 2.16
that passives against transistors need with steps under 5%. Every other row
was met there, with the ENC up to 501 e- at ss, 70 C and 1.62 V
(ss_hot_low). Both misses stand in ``signoff/pending`` under
``corner_crossings``.

4. Results
==========

The channel is signed off by the sign-off command ``signoff`` with
``signoff run`` on ``signoff/channel.toml`` and ``signoff/preamp.toml``.
Only a run whose last line reads SIGNOFF PASS is signed off. SIGNOFF OPEN
means that every failing item stands in ``signoff/pending``.

The table below holds every row as the sign-off command judged it in the CI
run of c5bd9f3, against the specification's limits. Revision 3 (the
supply-independent vpz, the cascoded bias and the drawn Cf on one via
column) changes these figures; the README gives those of the CI run of
a04e0e1, and this table has not been brought up to them yet, except the
held peaking time. The preamplifier is
extracted from its layout (capacitance only), and the pole-zero network, the
shaper and the bias are schematic netlists with junction areas and estimated
wire loads. The sign-off command labels such a mixed run "schematic". Only
the model's agreement row compares the behavioural model with the
transistors. The worst corner is given.

.. list-table::
   :header-rows: 1
   :widths: 20 12 13 15 18 22

   * - Row
     - Limit
     - Worst figure
     - Corner
     - Source
     - Status
   * - ENC (``enc``)
     - at most 600 e-
     - 473.5 e-
     - ss_cold (456.9 e- at tt, 468.4 e- at ff_hot)
     - CI run of c5bd9f3, preamplifier extracted
     - met
   * - ENC stretch (``enc_stretch``)
     - at most 350 e-
     - 473.5 e-
     - ss_cold
     - CI run of c5bd9f3, preamplifier extracted
     - not met. A stretch row is printed and gates nothing.
   * - Peaking time after trim (``peaking_time``)
     - 0.95 to 1.05 us
     - 0.982 to 1.031 us
     - tt to ff_hot
     - CI run of c5bd9f3, preamplifier extracted
     - met
   * - Peaking time after trim, mismatch (``peaking_time_mismatch``)
     - 0.95 to 1.05 us
     - 0.982 to 1.000 us
     - tt, 10 samples
     - CI run of c5bd9f3, preamplifier extracted
     - met
   * - Peaking time at code 8, before trim (``peaking_time_untrimmed``)
     - reported
     - 0.818 to 1.115 us
     - ff_hot to ss_cold
     - CI run of c5bd9f3, preamplifier extracted
     - reported
   * - Peaking time at code 8, before trim, mismatch
       (``peaking_time_untrimmed_mismatch``)
     - reported
     - 0.930 to 0.996 us
     - tt, 10 samples
     - CI run of c5bd9f3, preamplifier extracted
     - reported
   * - Peaking time held at 0 and 70 C and 1.62 and 1.98 V
       (``peaking_time_held``, own row)
     - 0.95 to 1.05 us
     - 0.968 to 1.014 us
     - ff_hot to ss_cold
     - CI run of a04e0e1, preamplifier extracted
     - met with revision 3 (design notes 1.33). On c5bd9f3 it read 0.956
       to 1.0545 us and was out of reach after three recorded attempts
       (design notes 1.24, ``doc/attempts/``).
   * - Full scale at 30 fC, typical (``function_tt``)
     - 0.15 to 1.0 V
     - 0.514 V
     - tt
     - CI run of c5bd9f3, preamplifier extracted
     - met
   * - Full scale at 30 fC (``function``)
     - 0.12 to 1.0 V
     - 0.406 to 0.636 V
     - ss_cold to ff_hot
     - CI run of c5bd9f3, preamplifier extracted
     - met
   * - Pole-zero undershoot at 30 fC (``undershoot``)
     - at most 2%
     - 0%
     - every corner
     - CI run of c5bd9f3, preamplifier extracted
     - met. The tail lies above the baseline, +0.20 to +0.37%
       (``pulse.tail_pct``).
   * - Undershoot, mismatch (``undershoot_mismatch``)
     - at most 2%
     - 0%
     - tt, 10 samples
     - CI run of c5bd9f3, preamplifier extracted
     - met, with a tail of +0.15 to +0.51%
   * - INL, 0 to 30 fC (``inl``)
     - at most 1%
     - 0.21%
     - ss_cold
     - CI run of c5bd9f3, preamplifier extracted
     - met
   * - Active power (``active_power``)
     - at most 1.2 mW
     - 1.056 mW
     - tt
     - CI run of c5bd9f3, preamplifier extracted
     - met
   * - Power-down current (``powerdown_current``)
     - at most 1 uA
     - 0.43 uA
     - ff_hot
     - CI run of c5bd9f3, preamplifier extracted
     - met
   * - Wake-up error at 20 us (``wakeup``)
     - at most 1%
     - 0.31%
     - ss_cold
     - CI run of c5bd9f3, preamplifier extracted
     - met
   * - Wake-up error, mismatch (``wakeup_mismatch``, own row)
     - at most 1%
     - 0.45%
     - tt, 10 samples
     - CI run of c5bd9f3, preamplifier extracted
     - met
   * - Preamplifier phase margin, 0 to 30 fC (``preamp_phase_margin``)
     - at least 55 deg
     - 71.96 deg
     - ss_cold
     - CI run of c5bd9f3, preamplifier extracted
     - met
   * - Shaper loop phase margin (``shaper_phase_margin``)
     - at least 55 deg
     - 59.96 deg
     - ss_cold
     - CI run of c5bd9f3, preamplifier extracted
     - met
   * - Bias start-up (``bias_startup``)
     - at most 10 us
     - 8.17 us
     - ss_cold
     - CI run of c5bd9f3, preamplifier extracted
     - met
   * - Model against transistors, peak at 5, 15 and 30 fC
       (``model_agreement``)
     - at most 3%
     - 0.73%
     - ss_cold (0.52% at tt, 0.51% at ff_hot)
     - CI run of c5bd9f3, model against the transistors with the
       preamplifier extracted
     - met (section 8)

The kit's extraction counts metal 4 over metal 3 inside each MIM as wiring,
which makes Cf read 5% large. The extracted charge gain is therefore about
5% low and the ENC about 5% high (``kit_extraction`` in
``signoff/pending``, design notes 1.29). No row fails on it. Design notes
1.29 set every row of the whole run of 81ff20c, on the schematic, beside
the CI run of b7d7cec.

5. Trim procedure
=================

Every shaper time constant goes as 1/(k0 + code), because the code switches
whole unit pairs of one current density (15 + code pairs). The code is
chosen for each part at 27 C and 1.8 V, then held over supply and
temperature. The steps are:

#. Measure the peaking time of a 15 fC pulse at code 0 and at code 15.
#. Fit k0 and the scale of the 1/(k0 + code) law to the two, and take the
   code nearest to 0.994 us, clamped to 0 to 15.
#. Confirm with a pulse at that code. When the neighbouring code toward the
   target is predicted to land nearer, measure it too and keep it if it is
   nearer.
#. Hold the code at every supply and temperature.

The target of 0.994 us lies near the centre of the drift over 0 to 70 C
(design notes 1.26). The benches run this search inside their own ngspice
session, so a mismatch sample keeps its draw.

The trimmed codes of the CI run of c5bd9f3 are listed below (design notes
section 2).

.. list-table::
   :header-rows: 1
   :widths: 34 33 33

   * - Corner
     - Code
     - Unit pairs
   * - tt
     - 7
     - 22
   * - ss_cold
     - 13
     - 28
   * - ff_hot
     - 1
     - 16

The end codes leave 30/28, 7%, at the slow corner and 16/15, 6.7%, at the
fast corner for mismatch and drift (design notes 1.26).

Trimmed at the corner's own supply and temperature, the peaking time lies
between 0.982 and 1.031 us, and before trim at code 8 it spans 0.818 to
1.115 us (CI run of c5bd9f3). With the code held, the peaking time at the
four ends of 0 to 70 C and 1.62 to 1.98 V spans 0.956 to 1.0545 us (CI run
of c5bd9f3, preamplifier extracted). On c5bd9f3 the own row
``peaking_time_held`` was therefore not met at ff_hot, 70 C and 1.62 V, and
stood out of reach after three recorded attempts (``doc/attempts/``).
Revision 3 meets it, 0.968 to 1.014 us in the CI run of a04e0e1, with the
fast corner at code 2 (design notes 1.33). The rest of this section
describes c5bd9f3. At ff_hot the code is 1 and the peaking time at 27 C
and 1.8 V is 1.0116 us, 1.8% above the target. With the code held, 70 C
alone adds 2.7% (the res_high_po core resistor rises 2.4% from 27 C),
1.62 V alone adds 1.3%, and both together add 4.2%, to 1.0545 us (``make
probe-held`` on a8b4ff4, design notes 1.24). On the
transistors one code moves the peaking time by 2.1 to 2.9% at tt and
ss_cold and by 3.9 to 4.4% at ff_hot (the same probe), and in the model by
2.3 to 3.6% (design notes 1.32). That is less than the 6.25% of one unit
pair in 16, because the untrimmed poles of the chain dilute the trim.

6. Power-down and wake-up
=========================

While ``pd`` is low the channel draws 1.056 mW at tt (CI run of c5bd9f3).
With ``pd`` high the bias core and its start-up are off, the start-up's
sensing branch is open, and a power-down header opens the input device's
source while the folding node is held low. The shaper's signal nodes are
held at vpz. A keep-alive reference keeps the input replica and the vgf
replica running, and ``in`` is tied a little above its rest level while
``pre`` and vgf are clamped to ground, so the detector leakage has a path
through the whole power-down. The supply current in power-down is
0.43 uA at ff_hot (CI run of c5bd9f3), against the specification's 1 uA.

When ``pd`` falls, two timers charge from copies of the load reference, so
they start only once the bias runs. The sequence is listed below with its
times after enable at tt, ss_cold and ff_hot, at the trimmed code (``make
probe-wakeup`` on a8b4ff4, design notes 1.19). The
300 nA of the settling current is the design value.

.. list-table::
   :header-rows: 1
   :widths: 18 22 60

   * - Phase
     - Ends after enable
     - Action
   * - Preset
     - 4.7, 6.4, 3.2 us
     - ``in`` stays tied to the input replica's level, ``pre`` and vgf stay
       clamped to ground and ``x`` is clamped, so the follower cannot lift
       ``pre``. The sink and NMOS cascode gate filters are bypassed, so the
       sinks settle with the bias. ibs, which drives about 48 pF of shaper
       tail gates, is boosted. Because ibs runs at four times its current
       into 32 reference units, it settles after the preset with a time
       constant of 1.4, 2.8 and 0.9 us.
   * - Hold
     - 9.2, 12.0, 6.7 us
     - The clamps have released with an excess of charge on Cf, which Mf
       removes as vgf comes up, helped by a 300 nA settling current into
       ``in``. ``in`` is within 1 mV of the level that it then keeps 1.2,
       2.5 and 1.1 us after the preset ends.
   * - Filter delay
     - 11.8, 15.2, 8.8 us
     - The settling current has stopped and the pole-zero cascode switch
       has closed. The vgf filter opens at the end of this phase.

The output baseline is within 1 mV of its settled level 34, 19 and 40 us
after enable.

A 30 fC pulse 20 us after enable peaks within 0.31% of its settled absolute
value at ss_cold, the worst corner, and within 0.45% over 10 mismatch
samples at tt (CI run of c5bd9f3), against the specification's 1%. The
height of that pulse above the baseline is 1.01%, 0.54% and 1.13% low at tt,
ss_cold and ff_hot, and about as low 30 us after enable. The gigaohm gate
filters hold the sink gate 52 to 143 mV above its operating point and let
vgf drift, and in the absolute peak, which the ``wakeup`` row judges, the
still falling baseline offsets the low height (``make probe-wakeup``, design
notes 1.19). No row covers charge that arrives earlier than 20 us after
enable. The bias starts within 8.17 us at ss_cold, from a supply ramp and
from enable (CI run of c5bd9f3).

7. Noise
========

The ENC is the ``.noise`` output of the ``enc`` bench, integrated at
``out`` from 1 kHz to 100 MHz and divided by the charge gain, at the
trimmed code. The detector's 2qI is added through the input-referred
transfer of the same run, because the leakage source is ideal and silent.
The figures at each corner are listed below (CI run of c5bd9f3, preamplifier
extracted, design notes section 2).

.. list-table::
   :header-rows: 1
   :widths: 20 16 34 30

   * - Corner
     - Code
     - Charge gain
     - ENC
   * - tt
     - 7
     - 2.731 uV per electron
     - 456.9 e-
   * - ss_cold
     - 13
     - 2.188 uV per electron
     - 473.5 e-
   * - ff_hot
     - 1
     - 3.37 uV per electron
     - 468.4 e-

Each block's share in electrons rms is listed below, from the same run. The
parts add up to the ENC in root-sum-square.

.. list-table::
   :header-rows: 1
   :widths: 24 16 20 20 20

   * - Block
     - Devices
     - tt
     - ss_cold
     - ff_hot
   * - shaper
     - 215
     - 340.1
     - 366.0
     - 332.1
   * - preamp
     - 328
     - 274.1
     - 276.8
     - 286.5
   * - bias
     - 299
     - 111.2
     - 88.6
     - 144.6
   * - detector
     - 0
     - 73.6
     - 74.3
     - 75.8
   * - pzc
     - 62
     - 13.8
     - 13.5
     - 18.3
   * - testbench
     - 6
     - 6.5
     - 6.6
     - 6.6
   * - all
     - 910
     - 456.9
     - 473.5
     - 468.4

Thermal noise dominates. At tt the channel's 456.9 e- split into 414.8 e-
thermal, 177.0 e- flicker and 73.6 e- shot. The largest devices at tt are Mf
(``x199``, 98.9 e-) and the two fingers of the NMOS cascode (``x174`` and
``x304``, 66.0 e- each), named as Magic extracts them. Because the
extraction reads Cf 5% large, the ENC reads about 5% high (section 4).
``make noise CORNER=tt`` repeats the breakdown at one corner and leaves it in
the run folder as ``noise_breakdown.txt``.

.. image:: enc_breakdown.png

8. Behavioural model
====================

``model/channel.sv`` holds the real-number SystemVerilog model of the
channel, module ``channel``, for Icarus Verilog (``iverilog -g2012``). It
covers charge in, trim, enable and wake-up. Its ports are listed below.

.. list-table::
   :header-rows: 1
   :widths: 20 20 60

   * - Port
     - Type
     - Description
   * - ``charge``
     - input real
     - Charge in coulombs, deposited at each rising edge of ``strike``
   * - ``strike``
     - input logic
     - Charge arrival
   * - ``trim``
     - input logic [3:0]
     - Trim code
   * - ``pd``
     - input logic
     - Power-down, active high
   * - ``out``
     - output real
     - Output in volts

The module parameter ``STEP`` (1 ns) is the update step. Every figure of the
circuit is read at time 0 from the file named by ``+params=FILE``, one name
and value a line in SI units. A missing file, a missing or unknown name or a
line that does not parse stops the run, and no figure has a default.

Every ``STEP`` the model integrates the equations below with exact
first-order updates, in the form that ``model/channel.sv`` states them.

::

   input node onto Cf     moved = q_in (1 - exp(-STEP/tau_rise))
                          q_in  = q_in - moved
                          i_t   = moved / STEP

   Mf discharging Cf      q_s   = leakage tau_decay
                          i_mf  = leakage (exp(q_f/q_s) - 1)
                          tau_f = q_s / (leakage + i_mf)
                          q_f   = q_f + (i_t - i_mf) tau_f (1 - exp(-STEP/tau_f))

   pole-zero network      i_pz  = ratio_cap i_t + (ratio_dc - ratio_cap) i_mf

   shaper poles           tau      = tau_unit / (k0 + trim)
                          fraction = 1 - exp(-STEP/tau)
                          y1 = y1 + (i_pz - y1) fraction
                          yk = yk + (y(k-1) - yk) fraction,   k = 2 ... poles
                          v  = gain tau / s(poles) y(poles)
                          s(n) = (n - 1)^(n - 1) exp(-(n - 1)) / (n - 1)!

   baseline               after an enable
                          level = baseline
                                  + wake_step exp(-max(0, t - t_enable - wake_delay) / wake_tau)
                          before the first enable
                          level = baseline

   output                 out = level + v (1 + compress2 v + compress3 v^2)

A short charge Q at ``pz`` therefore peaks at gain Q, (poles - 1) tau after
it arrives, at every code. A CR-RC² shaper alone has three poles. The
channel's pulse is narrower for its peaking time, because the output stage
and the mirrors add poles of their own, so the model takes the number of
equal poles whose pulse has the shaper's ratio of half width to peaking
time. A strike adds ``charge`` to q_in. While ``pd`` is
high every state is zero, strikes are ignored and ``out`` is ``pd_level``. A
fall of ``pd`` after time 0 is an enable, and strikes within ``wake_delay``
of it are lost. A ``pd`` that is 0 from time 0 leaves the channel settled.
An unknown bit on ``pd``, ``trim`` or ``strike`` makes ``out`` NaN, so it
shows at the output.

The ``model`` bench (``benches/model.py``) takes every parameter from block
simulations of the channel on transistors at the corner's own supply and
temperature, at the code trimmed as in section 5. For the shaper runs the
channel's ``pz`` is split, so a probe reads the pole-zero current and a
current source can drive the shaper at ``pz`` directly. The parameters are
listed below.

.. list-table::
   :header-rows: 1
   :widths: 14 8 34 44

   * - Name
     - Unit
     - Meaning
     - Block simulation
   * - ``baseline``
     - V
     - settled output level
     - front end without charge, ``out`` before the arrival
   * - ``pd_level``
     - V
     - output while ``pd`` is high
     - wake-up run, mean of ``out`` in power-down
   * - ``gain``
     - V/C
     - peak at ``out`` per coulomb reaching ``pz``, short pulse
     - shaper driven at ``pz`` with ``ratio_cap`` times 2 fC, peak over that
       charge
   * - ``ratio_cap``
     - 1
     - fast charge at ``pz`` per unit of input charge (Cz/Cf)
     - front end with 2 fC, charge through the ``pz`` probe within 9.9 us,
       less its slow part
   * - ``ratio_dc``
     - 1
     - current of the pole-zero copies against Mf's
     - two operating points whose detector leakage differs by 1 nA, change
       of the ``pz`` probe current over 1 nA
   * - ``leakage``
     - A
     - Mf's rest current, the detector leakage and the input node's
       junction leakage
     - operating point with the detector's 1 nA, probe current over
       ``ratio_dc``
   * - ``tau_rise``
     - s
     - time constant of the charge moving onto Cf
     - front end with 2 fC, mean delay of the step at ``pre``
   * - ``tau_decay``
     - s
     - decay time of Cf through Mf at rest
     - front end with 2 fC less the run without charge, exponential fit to
       ``pre`` from 2 us after the arrival
   * - ``poles``
     - 1
     - number of equal shaper poles
     - shaper driven at ``pz`` with ``ratio_cap`` times 2 fC, the count whose
       half width over peaking time is nearest
   * - ``tau_unit``
     - s
     - shaper time constant times (k0 + code)
     - the same run, peaking time over (poles - 1)
   * - ``k0``
     - 1
     - trim offset
     - shaper at codes 0 and 15
   * - ``compress2``
     - 1/V
     - output compression, second order
     - shaper driven at ``pz`` with ``ratio_cap`` times 10, 20 and 35 fC,
       least-squares fit against the linear peaks
   * - ``compress3``
     - 1/V²
     - output compression, third order
     - the same fit
   * - ``wake_delay``
     - s
     - time after enable in which charge is lost and the baseline offset is
       held
     - wake-up run after a long power-down, no charge, until ``out`` stays
       within 20% of full scale of its baseline (the end of the preset's
       swing)
   * - ``wake_step``
     - V
     - baseline offset at ``wake_delay``
     - wake-up run, exponential fitted by least squares to the offset from
       15 to 40 us after enable
   * - ``wake_tau``
     - s
     - time constant of the baseline settling
     - the same exponential

The bench then runs the transistors at 5, 15 and 30 fC and the model in
Icarus with the same charges, long after enable, and compares their peak
amplitudes above the baseline. ``model.peak_error_pct`` is the largest
difference of the three, in percent of the transistors' peak, and the row
``model_agreement`` holds it to the specification's 3% at every corner. The
bench also reports the largest peaking-time difference
(``model.tp_error_pct``) and the model's own wake-up error, a 30 fC pulse
20 us after enable against its settled peak
(``model.model_wakeup_error_pct``), which no row limits. The agreement at
each corner in the CI run of c5bd9f3 is listed below, beside the transistors'
own wake-up error from the ``wakeup`` bench of the same run.

.. list-table::
   :header-rows: 1
   :widths: 14 18 18 12 18 20

   * - Corner
     - Peak, largest difference (``model_agreement``)
     - Peaking time, largest difference
     - Poles
     - Model wake-up error
     - Transistors' wake-up error
   * - tt
     - 0.52%
     - 0.41%
     - 5
     - 0.31%
     - 0.18%
   * - ss_cold
     - 0.73%
     - 0.48%
     - 5
     - 0.06%
     - 0.31%
   * - ff_hot
     - 0.51%
     - 0.55%
     - 5
     - 0.73%
     - 0.16%

The model holds the settling of the output baseline after enable, but not
that of the gain, so its wake-up error is no prediction of the channel's.

The pulses of the transistors (preamplifier extracted) and of the model at
tt are plotted below, each above its own baseline.

.. image:: pulse_shapes.png

The model's peaking time for a 15 fC pulse at every code is plotted below,
with the parameters of each corner (``make model-sweeps``, outside CI). These
are model figures, since a sweep of all 16 codes on transistors is too long
for CI. ``doc/plots.py`` (``make plots``) writes the three plots of this
datasheet from a sign-off run folder and the model's sweep.

.. image:: peaking_code.png

The sweeps that are too long for CI run on the model (``make
model-sweeps``), with the parameters of the CI run of c5bd9f3. The model's
INL over 1 to 30 fC at 1 fC steps is 0.146% at tt, 0.218% at ss_cold and
0.174% at ff_hot, and one code moves its peaking time by 2.3 to 3.6%. In a
train of 20 pulses of 15 fC the last pulse peaks 0.64 to 0.74% high at
100 kHz, 2.2 to 2.8% high at 300 kHz, and at 1 MHz the pulses pile up
(+42 to +49%). These are model figures, and no transistor run checked the
trains. Design notes 1.32 hold the whole record.

9. Layout
=========

The preamplifier, with Cf and Mf, is drawn by ``layout/preamp.tcl`` with the
kit's device generators. The pole-zero network, the shaper and the bias are
not drawn and are simulated as schematic. One routing channel runs left to
right with the nets on metal 2 tracks. The pfets (power-down header, input
array, load, cascode and bias diodes), the load filter's eleven 100 um
resistors and its eight 25 um MIM units are placed above it. The nfets, the
two gate filters, the wake-up cell, Cf with Mf beside it and the sink units
over their resistors are placed below it. The filter capacitors of ``sg`` and
``vbncf`` lie under the sinks, and the 2 pF compensation capacitor, four
16 um units, under the NMOS cascode and the follower.

The input device is one array of 146 fingers of 25 um, with a dummy finger
at each end tied to ``src`` and its gate contacted at both ends of every
finger. ``src`` runs on two 2 um bars through the header's drains and the
array's sources. The gate filter (``layout/gate_filter.tcl``) and the
wake-up and clamp cell (``layout/wake.tcl``) are cells of their own with
their ports along their top edge. Mf is drawn with the generator's own
orientation, the one that the 60 pole-zero copies must have when the
pole-zero network is drawn.

The drawn preamplifier alone (``signoff/preamp.toml``, SIGNOFF PASS in the
CI run of c5bd9f3) is listed below.

.. list-table::
   :header-rows: 1
   :widths: 45 55

   * - Item
     - Figure
   * - DRC, kit KLayout deck and Magic
     - no violation (preamp and gate filter)
   * - LVS, Magic and netgen
     - 136 devices and 15 ports match (preamp), 11 and 6 (gate filter)
   * - Area, bounding box
     - 76,855 um2, of which about 14,800 um2 is MIM
   * - Wiring capacitance, extracted
     - 3,881 fF
   * - Loop margin with the preamplifier extracted (``loop_phase_margin``,
       own row)
     - 71.96 to 75.42 deg, at least 55

Only capacitance is extracted, so the resistance from ``vdd`` through the
header to ``src`` is not simulated beyond the header itself. In the CI run of
b7d7cec the input node carries 412 fF of wiring, nearly all inside the input
array, and the folding node 700 fF against the 80 fF that the schematic
estimated (design notes 1.29).

.. image:: preamp_layout.png
