.. ============================================================================
.. failures.rst   design failures met on the way, with cause and fix
.. ============================================================================

===============
Design failures
===============

Each note gives what failed, in which run, its cause and the fix taken. All
runs are schematic runs with estimated wire loads.

1 Code 16 off the band
======================

The first whole-circuit ``function`` run at tt oscillated at 2458.5 MHz, and
after ``vvar`` was brought down to its allowed range at 2509 MHz, against the
2400 to 2480 MHz of ``function_typ``. The core testbench had found the mode
only 1.2 % above the tank, not the 3 % of the plan, and the integrated tank
held less capacitance than its budget. The bank's fixed plate was resized to
centre code 16 at 0.55 V. It was resized again after each later change that
moved the mode: the lower ``vvar`` and the phase lag in the coupling paths.

2 ``vvar`` above its headroom limit
===================================

``startup`` at tt printed ``vvar`` at 0.968 V. The setting resistors had been
sized against a 300 kohm stand-in load, and the varactor gate bias draws no
DC current. At 1.08 V that leaves less than the 200 mV to the rail that the
varactor bias needs. The resistor was resized for no load.

3 Pushing from ``vvar`` and ``vtail``
=====================================

``tuning`` printed 47 MHz/V at ss_cold and, after ``vvar`` was lowered,
73 MHz/V at ss_hot (limit 30 MHz/V). ``vvar`` came from a PMOS mirror into a
resistor, with only 0.2 to 0.3 V across the mirror at 1.08 V, and moved by
60 to 160 mV/V. With ``vvar`` made supply-independent the pushing was still
18 to 50 MHz/V. A run with an ideal tail current showed -2 MHz/V, and a DC
sweep showed ``vtail`` moving by 56 mV/V through the PMOS mirror that fed
the tail's reference diode, which moved the tail current by 48 %/V. The
amplitude then moved the frequency through the varactors.

Fix: the reference current now crosses a resistor and then a diode that is
one finger of the tail. The pin voltage is ``vvar``, and the diode's gate,
passed by a transmission gate, is ``vtail``. Neither node has a PMOS stage
that follows the supply. The tail was redrawn as 140 fingers of 2 um.

4 The wrong sequence is stable
==============================

``wrong_start`` at tt, which drives the tanks with Q leading I by a decaying
burst, ended with Q leading I at 2252.7 MHz (``i_leads_q`` = -1). With no
phase shift in the coupling, both sequences are stable modes, one above and
one below the tank. A 500 ohm gate resistor on each coupling device delays
the coupling current. The lag adds negative conductance to the I-leading
mode and takes it from the other. With 500 ohm the run recovered to I
leading Q at all four corners, and with 1000 ohm it had not recovered after
80 ns at ff_cold. The lag also brings the mode nearer the tank, where a tank
mismatch costs more phase: with 500 ohm ``iq`` gave 35.0 dB at tt and
26.8 dB at ss_cold. With 250 ohm it gave 38.8 dB at tt and 35.1 dB at ss_cold,
and ``wrong_start`` still recovered at tt, ss_hot and ff_cold, so 250 ohm
was kept.

5 Start-up loop gain below its budget
=====================================

The core testbench found a small-signal loop gain of 2.70 at ss_hot against
the coil alone and 2.04 with the output conductance of the pairs, against
the 2.5 of the plan. The switching pairs are already 160 um. The start-up
rows were met at every corner (``startup_time`` 12.3 ns at ss_hot), so the
gain was left as it is and the figure is recorded here.

6 Bank targets that do not fit together
=======================================

The bank plan asked for 1.05 pF at code 0, 1.60 pF at code 16 and 35.5 fF a
step, and 1.05 + 16 x 0.0355 is 1.618 pF. The step also spreads from 34.9 to
38.3 fF, because each bit's hold resistors add the same junction capacitance
whatever the bit's weight. The targets were split and the spread kept, since
a shorter hold resistor halves the spread and doubles the open-state loss.

7 Runs longer than their budget
===============================

The plan allows 30 s for a frequency-only run and 90 s for a start-up run on
one thread. In the CI run on 8 busy cores a 30 ns search run took 50 s on
average and the 120 ns ``startup`` run up to 239 s. The core's wide pairs
(160 um in 32 fingers) and the 140-finger tail make the netlist large. The
whole run stayed within the 150 CPU minutes of the plan (118 minutes), so
the runs were not shortened.

8 The shared tail does not help IMRR here
=========================================

``make split`` at tt gave 38.9 dB with the shared tail and 45.0 dB with the
tail split into equal halves, with 0.5 % of the tank capacitance across the
I tank. The analysis in the letter assumes a current-limited core whose
devices switch ideally (Section 3). Why this core departs from it was not
investigated. The shared tail is kept, because the specification asks for
it, and no benefit is assumed in the IMRR budget.

9 ``voff`` follows the supply
=============================

``benches/blocks/bias_en.sp`` at tt gives ``voff`` a slope of 69 mV/V, more
than the 25 mV/V of the pushing budget. Its PMOS mirror has 0.3 V or less
across it at 1.08 V. Holding ``voff`` with a source in the pushing runs at
ss_cold (made before the tail fix of note 3) changed the pushing by about
1 MHz/V, so ``voff`` was left as it is. ``vvar`` does not
move with the supply (below 0.001 mV/V in the same bench).
