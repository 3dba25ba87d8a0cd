.. ----------------------------------------------------------------------------
.. design_notes.rst   design failures met and their fixes
.. ----------------------------------------------------------------------------

=====================
Channel design notes
=====================

1. Failures and fixes
=====================

Each failure met while the channel was brought up is kept here with its cause
and fix. Figures name the deck or bench that produced them.

1.1 PMOS cascode reference out of range
---------------------------------------

The first preamplifier fed its PMOS cascode gate from a pfet_01v8 diode of
W/L 1/4 at 10 uA. That device needs far more than the supply to carry its
current, so the cascode gate sat at 0.06 V and the load cascode ran in triode.
The diode is now W/L 2.5/2, which puts the gate at 0.32 V and leaves 0.30 V
across the load (operating point at tt with ideal bias sources).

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
``pre`` sees a resistive load and the crossover falls to 1.2 MHz at tt with
77 to 107 degrees of margin over 0 to 30 fC (scratch loop deck with ideal bias
sources). ``pre`` therefore settles with about 130 ns, which the shaper's trim
absorbs.
