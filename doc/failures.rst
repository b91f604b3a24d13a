.. ============================================================================
.. failures.rst   design failures met on the way, with cause and fix
.. ============================================================================

===============
Design failures
===============

Each note gives what failed, in which run, its cause and the fix taken. Notes
1 to 9 come from schematic runs with estimated wire loads. From note 10 on,
each note says whether its runs used the schematic or the extracted core.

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
1 MHz/V, so ``voff`` was left as it is. ``vvar`` did not
move with the supply (below 0.001 mV/V in the same bench) until the tail was
switched at its source (note 12).

10 Supply spur through the varactor network
===========================================

Trial ripple runs (whole circuit, schematic, old bias and bank, code 16 at
0.55 V, 10 mV peak of 20 MHz on the supply, three ripple periods, frequency
from the zero-crossing times) put the 20 MHz frequency deviation far over
the 1 MHz/V or so that -46 dBc allows. The attempts are listed below.

.. list-table::
   :header-rows: 1
   :widths: 40 20 20 20

   * - Varactor network
     - tt, 1 kohm source (MHz/V)
     - tt, 0 ohm (MHz/V)
     - ss_hot (MHz/V)
   * - first cut: 2 kohm gate resistors, 500 ohm tuning resistor, 7 um MIM
       to vss
     - 110 (-31.2 dBc)
     - 27
     - not run
   * - 20 kohm gate and 4 kohm tuning resistors, 7 um MIM to vss
     - 42.8
     - 43.4
     - not run
   * - the same with 20, 30, 36 and 40 um MIM to vss
     - 30.3, 15.0, 4.6, 2.7
     - not run
     - 4.7 (36 um, 1 kohm), 11.7 (36 um, 0 ohm, -50.7 dBc)

In the first cut the bench's 1 kohm tuning source in series with the 500 ohm
tuning resistor gave the channel side of the varactors a time constant near
7 ns, against 2.4 ns on the gate side, so at 20 MHz the two terminals saw
different ripple. Long time constants on both sides (35 to 50 ns) made the
source resistance irrelevant, and what remained was the body effect, since
the varactor body sits at vss while both terminals follow vdd. The MIM from
the channel-side node to vss sets that node's share of the ripple a little
below the gate side's, which cancels the body effect. 36 um was kept. The
figures of ``make ripple`` on the final, extracted core are in note 15.

11 Merged bank devices change the bank
======================================

Merging each bit's unit switches and plates into one switch and one MIM of
the same total width, fingers and area (``bank_ac`` at tt, schematic) moved
the largest code step by 1.7 % and the closed-bit Q by up to 47 %, because
one wide MIM has less edge capacitance and one wide switch a different
finger resistance than the units. Each bit is instead one kit unit device
with m set to its unit count, which reproduced the unit bank exactly in
``bank_ac`` and ran in 13 s against 25 s.

12 ``vvar`` follows the supply through the tail switch replica
==============================================================

With the tail switched at its source, the reference diode got a copy of the
switch (2 um, gate at vdd) so that the tail current tracks. The drop across
that copy falls as vdd rises, and ``vvar`` sits above it, so ``bias_en``
gave ``vvar`` a slope of -11.5 to -51.5 mV/V at the eight block corners,
beyond the 25 mV/V budget at four of them. The tail switch and every
replica were made three times wider (840 um in the core, 6 um under the
diode), which cut the drop to about 3 mV. ``bias_en`` at ss_cold then gave
-13.3 mV/V (schematic).

13 Extracted core too slow to simulate
======================================

The first whole-circuit ``function`` run on the extracted core had not
finished after 7 minutes on a busy machine, against 48 s on the schematic.
Magic extracts every transistor finger as an instance of its own, 792 PSP
instances where the schematic has 15. ``qvco.merge`` merges the identical
parallel fingers into one instance with m set to their count (36
instances), which gives the same currents, charges and noise, and the run
took 48 s again. The kit's mismatch model divides the threshold and
mobility spread by the square root of m times the area, so a merged
instance draws the spread of its fingers taken together.

14 Code 16 off the band on the extracted core
=============================================

``function`` at tt on the extracted core gave 2355.2 MHz at code 16 and
0.55 V, against 2481.1 MHz on the schematic without wire loads, because the
drawn straps add about 180 fF to each tank node (91 fF of it to the tail
strap) where the old estimate was 100 fF. The bank's fixed plate was cut
from 719 fF to 511 fF per node (21.84 um to 18.40 um square), and the same
run gave 2435.6 MHz. After the coupling pair and its gate resistor were
resized for IMRR (the IMRR sweep of the core), the run gave 2475.2 MHz, and
a 600 fF plate (19.95 um square) brought it to 2438.1 MHz.

15 Amplitude modulation from the supply
=======================================

``make ripple`` on the extracted core before the fix below (code 12 at tt,
code 8 at ss_hot, mid-band) gave -47.2 dBc at tt and -45.4 dBc at ss_hot
with the 0 ohm tuning source, and -47.6 and -46.0 dBc with 1 kohm, against
the -46 dBc target. The fit from the zero crossings showed that the
frequency deviation was small (1.5 to 8.8 MHz/V, a phase-modulation
sideband of -53 to -69 dBc) and that the buffers' amplitude modulation
(0.76 % at tt and 0.96 % at ss_hot for 10 mV, -48.4 and -46.4 dBc) set the
figure. A diagnostic run at ss_hot (extracted core, 260 ns, ripple on,
scratch deck through ``signoff sim``) gave 0.44 % on the tanks and 0.97 % at
the buffer outputs, with 1.1 mV of ripple on ``vbuf``, 5.1 mV on ``vcmb``
and 3.5 mV on the buffer tails. The attempts are listed below.

.. list-table::
   :header-rows: 1
   :widths: 46 18 18 18

   * - Change (diagnostic run at ss_hot)
     - Tank AM
     - Buffer AM
     - ``vbuf`` ripple
   * - none
     - 0.44 %
     - 0.97 %
     - 1.11 mV
   * - ``vcmb`` held by 4 pF in place of 1 pF, buffer gate resistors 8 kohm
       in place of 32 kohm
     - 0.44 %
     - 0.98 %
     - 1.07 mV
   * - 12 pF MOS capacitor on ``vtail`` (M31), the first change undone
     - 0.27 %
     - 0.80 %
     - 0.83 mV

The quiet ``vcmb`` cut the ripple on the buffer tails from 3.5 to 1.3 mV but
left the modulation as it was, so it was undone. The tank's common mode
carries the full ripple and reaches ``vtail`` through the tail's drain-gate
overlap, which moved the tail current and every current mirrored from
``vtail``. M31 held ``vtail`` (0.08 mV of ripple left) but slowed the tail
current's settling after the enable edge (``startup``, schematic bias, same
scratch runs): 99 to 125 ns to settle with 12 pF, 61.6 ns with 3 pF (27 ns to
90 %), against the start-up rows that the plan budgets. M31 was removed. The
rest of the buffer modulation follows ``vbuf``, whose source was not found.

After the coupling pair and its gate resistor were resized for IMRR (note
16), the frequency pushing at 20 MHz rose at tt, and the final ``make
ripple`` (extracted core, other blocks schematic, code chosen nearest
2.43 GHz, mid-band only) gave:

.. list-table::
   :header-rows: 1
   :widths: 28 18 18 18 18

   * - Corner, point
     - 0 ohm source
     - 1 kohm source
     - Pushing at 20 MHz, 0 / 1 kohm
     - Buffer AM
   * - tt, code 12, 0.383 V, 2430.5 MHz
     - -43.63 dBc
     - -44.50 dBc
     - 15.3 / 10.7 MHz/V
     - 0.76 %
   * - ss_hot, code 8, 0.443 V, 2416.3 MHz
     - -44.83 dBc
     - -45.38 dBc
     - 10.5 / 6.1 MHz/V
     - 0.96 %

The spectrum and the zero-crossing fit agreed within 0.10 dB in every case.
At tt the AM sideband (-48.4 dBc) and the PM sideband (-48.3 dBc with the
0 ohm source) add; at ss_hot the AM sideband (-46.4 dBc) sets the figure.
The specification's -40 dBc is met with 3.6 dB to spare; the design target
of -46 dBc is missed by 2.4 dB at tt and 1.2 dB at ss_hot. The attempts are
the three varactor networks of note 10 and the three supply-path changes
above. The body-effect cancel (36 um MIM) was trimmed before the coupling
resize and was not trimmed again. Away from mid-band the run was not made.

16 IMRR design targets missed on the drawn core
===============================================

The design targets were ``iq`` at least 38 dB at every corner on the
schematic and the 20-sample mismatch run at least 35 dB at ss_cold. The
sweep of "IMRR sweep of the coupling in the core" (``make sweep``,
schematic, code 16 at 0.55 V) gave the drawn sizing (125 ohm lag resistor,
coupling ratio 0.61) 42.08 dB at tt and 38.71 dB at ss_cold with the shared
tail. A shorter lag resistor (105 ohm) or a larger ratio (0.70) added at most
0.6 dB, and split tails gave 51.74 and 53.27 dB at the same point. On the
extracted core ``iq`` gave 35.8 dB at ss_cold (the ``core_imrr`` row of the
drawn core reads 36.0 dB), and the 20-sample mismatch run at ss_cold
(outside CI, extracted core) gave 31.78 dB at its worst sample. Both design
targets are missed; the specification's own IMRR row is met at every corner
(figures in the README). The loss from schematic to extracted core was not
traced to one cause; the drawn straps add capacitance and resistance to the
coupling paths that the schematic sweep did not have. The shared tail stays,
because the specification asks for it.

17 Supply spur of the model
===========================

The ``spur`` row is the model's larger sideband for 10 mV peak of 20 MHz on
the supply. It is built from the 20 MHz transfer of the supply to each bias
node (``.ac`` of the whole circuit with ``en`` high) and the frequency and
amplitude sensitivity of the oscillator to each node. It is compared with
``make ripple`` at the same code and tuning voltage (tt: code 12, 0.383 V;
ss_hot: code 8, 0.443 V), whose transistor figures are -43.63 and -44.50 dBc
at tt and -44.83 and -45.38 dBc at ss_hot for the 0 ohm and 1 kohm tuning
source (note 15). Three forms of the sensitivities were tried; the first two
ran before the change of note 19.

.. list-table::
   :header-rows: 1
   :widths: 40 30 30

   * - Sensitivities
     - tt, 0 / 1 kohm (dBc)
     - ss_hot, 0 / 1 kohm (dBc)
   * - small-signal capacitance of the tank (``.ac``, en low) at the bias
       point, one-sided 20 mV steps, frequency moved through the
       describing function
     - -17.0 (model's own point, code 15)
     - not run
   * - the same with two-sided 10 mV steps at the varactor, scaled by the
       slope of the tank's C(V) averaged over the measured varactor swing;
       tank DC and tail current through the describing function
     - -37.74 / -38.08
     - -43.41 / -43.68
   * - static sensitivities of the oscillating transistors, one transient
       per node with every other bias node held by a source behind a 1 H
       choke
     - -42.90 / -43.35
     - -45.59 / -46.25

The first form lost the gate term: the forced gate voltage was held in a
vector of the operating point's plot, which the next analysis hid, so the
gate sensitivity read zero and the channel term stood alone. Its small-signal
steps were also one-sided on a C(V) curve that doubles within 100 mV, which
made the channel side look weaker than the gate side (a body factor of 0.85
to 0.95, where the varactor alone gives about 1.1). In the second form the
varactor terms cancelled as the design intends, but the describing
function's own frequency shift for a higher tank DC level (28.8 MHz/V) and a
higher tail current (821 MHz/V on ``vtail``) was twice what the transistors
show: the ``pushing`` row reads 13.6 MHz/V at tt for the whole static supply
path. The model holds no device charge, so it misses the capacitances that
move against these shifts. The third form measures the sensitivities on the
transistors, 10.4 MHz/V for the tank DC level and 400 MHz/V on ``vtail`` at
tt, and is the one kept. It is within 1.2 dB of ``make ripple`` at both
corners and both source resistances. The chokes that hold the other nodes
needed two changes: at 1 H the transient of the ``vtail`` case stalled at
its first step (ss_cold, and at tt once the supply case ran before it), and
at 10 uH they rang with the bias capacitors at tens of MHz and moved the
sensitivities (the model read -38.40 dBc at the final tt ripple point,
5.9 dB off). At 1 mH, with the supply case last, every case ran at tt,
ss_cold and ss_hot and the model is within 1.1 dB of the final ``make
ripple`` (datasheet, Section 6). The figures of the second and third
rows come from ``signoff sim signoff/qvco.toml model --at code=N --at
vtune_v=V`` (extracted core) at the points above; the final comparison, made
after note 19, is in the datasheet.

18 IMRR agreement of the model at ss_hot
========================================

The ``model_agreement`` row compares the model's IMRR with the transistors'
at the covering code near 2.44 GHz with 0.5 % of the tank capacitance across
the I tank (``agree`` bench, extracted core). Three forms of the model were
run at all four corners; each row below is one run of ``signoff sim
signoff/qvco.toml agree`` per corner. The transistor figures are 39.30,
35.82, 43.24 and 39.38 dB at the buffer outputs (tt, ss_cold, ss_hot,
ff_cold).

.. list-table::
   :header-rows: 1
   :widths: 46 13 13 14 14

   * - Model
     - tt (dB)
     - ss_cold (dB)
     - ss_hot (dB)
     - ff_cold (dB)
   * - coupling lag 1 / (1 + j w tau) from ``.ac`` of the gate resistor
       and device with the drain quiet (15.2 ps at tt), IMRR at the tanks
     - 1.18
     - not run
     - not run
     - not run
   * - lag 1 / (a + j w tau) with the drain driven 90 degrees ahead, as
       in the I-leading mode (a = 1.09, 16.5 ps at tt), and the buffers'
       static compression of the amplitude ratio
     - 0.86
     - 2.17
     - 2.65
     - 1.73
   * - the same with the tail node's capacitance (1.5 pF at tt from
       ``.ac`` of the balanced core and its extracted wiring), solved over
       the period with the devices (after note 19)
     - 1.68
     - 0.18
     - 2.79
     - 0.73

The first and second rows ran before note 19, the third after it; the
transistor figures moved by less than 0.02 dB with that change. At ss_hot
the third form matches the transistors' amplitude ratio at the tanks
(1.0263 against 1.0265) but gives a phase error of -0.82 degrees against
-0.50 degrees, so it reads 40.45 dB against 43.24 dB. The buffers add less
than 0.05 degrees there, so the difference lies in the core. The phase error
at ss_hot depends steeply on the tail node's dynamics: the same parameters
with a tail capacitance of 1.0, 1.5 and 2.0 pF give -1.07, -0.82 and -0.39
degrees, while the tt parameters of the second row's run give 38.3 and
37.1 dB at 1.0 and 2.0 pF, so no single lumped capacitance serves all four
corners. The model holds no device
charge other than the tail node's, which is the likely cause. The row stays
in ``signoff/pending`` with 2.79 dB at ss_hot as its best figure.

19 ``voff`` from the reference input node
=========================================

``voff`` came from a weak-inversion PMOS mirror into a 37 kohm resistor.
With 0.3 V or less across the mirror at 1.08 V it moved by 48 to 234 mV/V
over the eight block corners (``bias_en``, schematic), against its 25 mV/V
share of the pushing budget (note 9), and the ``.ac`` of the whole circuit
put 36 % of a 20 MHz supply ripple on it at tt. The bank's hold resistors
draw no DC, so ``voff`` is now a second filtered copy of the reference input
node, as ``vvar`` is: 26 kohm to ``ibias`` and the 1 pF MIM that was there.
The mirror, its cascode and the 20 uA sink went, which saves 25 uA. ``voff``
now sits at 0.659 to 0.804 V and moves by -3.4 to -13.4 mV/V over the eight
corners (``signoff sim benches/blocks/blocks.toml`` with all five block
benches, schematic); the bank's node capacitance moved by at most 9 fF of 1.0 to 2.5 pF.

20 Trim of the tuning MIM to vss for the spur
=============================================

At its own point at tt (code 14, 0.438 V) the model put the supply spur at
-39.54 dBc, because the varactor gate and channel terms cancel less well
there than at the ``make ripple`` point. The 20 MHz transfer to the channel
side is 0.81 of the gate side's with the 36 um MIM to ``vss``, while the
sensitivities measured at that point ask for about 0.93. The MIM was cut to
26 um (1.0 pF) in the schematic and the layout, and the core drawn and
extracted again (DRC and LVS clean). The ``model`` bench at all four corners
(extracted core) then gave -36.80, -34.29, -38.17 and -38.25 dBc at tt,
ss_cold, ss_hot and ff_cold, against -39.54, not run, -41.32 and -49.75 dBc
before. The channel node lost part of its RF ground with the smaller MIM,
which raised its sensitivity to the channel side from 425 to 458 MHz/V at
tt, so the transfer alone did not predict the change. The 36 um MIM was
restored.

21 Frequency and split-tail IMRR of the model with device charge
================================================================

The model of note 18 held drain-current tables of the core devices but no
charge, and its frequency at the ``agree`` point lay 0.3 to 2.6 % above the
transistors'. Four forms of the model with device charge were tried. Each
row below is one run of ``signoff sim signoff/qvco.toml agree`` per corner
(extracted core), except the third, which is the model evaluated in Python
on recorded parameter tables: the tank, buffer and operating point of the
first row's runs with the device and varactor tables of ``model_split`` runs
at the same corner. The transistors read 2442.4, 2436.0, 2441.9 and
2445.5 MHz and 39.30, 35.82, 43.24 and 39.38 dB (tt, ss_cold, ss_hot,
ff_cold).

.. list-table::
   :header-rows: 1
   :widths: 40 15 15 15 15

   * - Model
     - tt
     - ss_cold
     - ss_hot
     - ff_cold
   * - no device charge (note 18, third row): frequency difference,
       ``agree.imrr_delta_db``
     - +0.70 %, 1.68 dB
     - +0.39 %, 0.18 dB
     - +0.26 %, 2.79 dB
     - +2.56 %, 0.73 dB
   * - charge of the switching and coupling devices on the tank nodes and
       the tail node, less the core's capacitance with ``en`` low
     - +0.30 %, 2.16 dB
     - not run
     - not run
     - +1.90 %, 0.24 dB
   * - the same with the varactors' large-signal charge behind their
       coupling capacitors (evaluated on recorded tables)
     - +0.01 %, 2.03 dB
     - -0.17 %, 0.72 dB
     - +0.12 %, 2.40 dB
     - +1.39 %, 0.40 dB
   * - the same with the second harmonic on both nodes of each tank
     - +0.05 %, 0.52 dB
     - -0.33 %, 0.85 dB
     - +0.45 %, 2.97 dB
     - +0.73 %, 0.68 dB
   * - the same with the gate resistors' loss with ``en`` low taken out
       of the tank's loss (kept)
     - -0.09 %, 1.00 dB
     - -0.42 %, 0.56 dB
     - +0.20 %, 1.73 dB
     - +0.61 %, 0.81 dB

The core's capacitance with ``en`` low, which the tank's fit already holds,
is 550 to 620 fF across the tank with the varactors, 264 to 274 fF without
them, and in the oscillation the switching and coupling devices add only 10
to 15 fF to it. The varactors moved the
frequency most, because their gates swing by 330 to 360 mV peak to peak
across the steep part of their C(V) curve. The second harmonic came out of
one-off transients of the whole circuit at the ``agree`` point at tt and
ff_cold (extracted core, decks not kept), which saved the tail node, the
coupling gates, a varactor gate and the drain currents of the switching and
coupling devices. There, the tail node's mean (0.768 and 0.900 V) was
within 6 mV of the model's, the coupling gate's lag within 0.6 degrees and
the varactor gate's swing within 4 mV, and the current tables gave the
devices' drain current within 2.5 % when fed the transistors' node voltages.
Fed the same voltages with the tank nodes made pure sinusoids, the tables
gave the coupling pair 0.33 mS more reactive current at ff_cold, which the
16 to 18 mV of second harmonic common to both tank nodes accounts for. The
same harmonic set the phase error at tt (-1.30 degrees in the model, -1.24
degrees on the transistors), but it raised the amplitude error at ss_hot,
where the model's tank amplitude lay 9 % below the transistors'. Taking the
gate resistors' loss at rest out of the tank's loss closed most of that.

Two causes of the remaining frequency error were seen and left out. With
``en`` high, a buffer's input reads 48 fF at the tank's swing against 31 fF
with ``en`` low (one-off transient of a copy of the buffer at tt and
ff_cold), which would lower the model by about 0.3 % at every corner and
put ss_cold outside 0.5 %. In the 45 ns transients of ``agree``, the
varactor gates sit 8 to 10 mV below ``vvar``, because their bias resistor
and capacitance settle in about 40 ns. ff_cold stays 0.61 % above the
transistors, outside the 0.5 % asked, and its cause was not found.

``model_split`` at tt (code 16 at 0.55 V, schematic netlists, the tt
figures of one run of ``signoff sim signoff/qvco.toml model_split
--schematic`` at the four corners) is set beside ``make split`` (42.09 dB
with the shared tail, 51.43 dB with split tails) below. The first four rows are the earlier forms evaluated on the
parameter table of that run, and the first row reproduces the model's
earlier figures.

.. list-table::
   :header-rows: 1
   :widths: 60 20 20

   * - Model
     - Shared tail (dB)
     - Split tails (dB)
   * - no device charge
     - 39.27
     - 45.33
   * - charge of the switching and coupling devices
     - 39.39
     - 45.32
   * - with the varactors' charge
     - 39.84
     - 46.59
   * - with the second harmonic
     - 39.91
     - 46.98
   * - with the gate resistors' loss at rest (kept, the run's own figures)
     - 39.84
     - 47.12

The model reads the shared tail 2.25 dB below the transistors, still
outside the 2 dB asked, and the row stays in ``signoff/pending``. At
ss_cold the same run stopped in its supply run, which had not finished
after 6 minutes.

22 Supply spur of the model away from its point
===============================================

The third form of note 17 agreed with ``make ripple`` within 1.1 dB at the
mid-band point where it was compared (tt, code 12, 0.384 V), but at its own
point at tt (code 14, 0.438 V) it read -38.94 dBc, where a diagnostic
ripple transient (extracted core, 0 ohm tuning source, 260 ns, scratch deck
through ``signoff sim``) gave -46.5 dBc with 54 to 79 kHz of frequency
deviation against the model's 330 kHz. Two causes were found in that
transient and in the model's own runs.

1. The 20 MHz transfers were right. Fitted on the same transient, the
   varactor gates carried 0.705 of the ripple and the channel node 0.589,
   against 0.714 and 0.581 from ``.ac`` at the operating point. Once the
   varactors' capacitance was averaged over their swing (below), ``.ac``
   gave 0.708 and 0.586, and at the 2.40 GHz points of tt and ss_hot every
   bias node's transfer, the bank's switch drains among them, lay within
   0.3 % and 1 degree of the transient's.
2. The sensitivities were wrong by up to 15 %. When the oscillation starts,
   the varactors' rectified charge pulls the gates 10 mV down and the
   channel node 9 mV up, and their 35 to 50 ns time constants leave that in
   place for the whole 30 ns run, so each step was taken at the wrong bias
   and reached its node only in part. The varactor's C(V) also bends so
   sharply that a 10 mV step of the gates alone or of the channel alone
   reads 10 to 20 % apart with the step's sign, while the ripple moves both
   terminals almost alike.
3. The bank's open bits were missing. Their switch drains are held by
   ``voff`` only through the hold resistors, so at 20 MHz they follow the
   tank through their MIMs (0.42 to 0.87 of the ripple against 0.31 on
   ``voff`` at tt).

The forms tried are listed below, each compared with the ``ripple`` bench
at the 2.40 GHz point (tt, code 12, 0.3144 V: -41.39 dBc with 198 kHz of
deviation; ss_hot, code 8, 0.4063 V: -43.93 dBc with 80 kHz), both with the
0 ohm tuning source. Each model figure is one run of ``signoff sim
signoff/qvco.toml model --at code=N --at vtune_v=V`` (extracted core).

.. list-table::
   :header-rows: 1
   :widths: 52 24 24

   * - Sensitivities and transfers
     - tt (dBc, kHz)
     - ss_hot (dBc, kHz)
   * - varactor gates and channel node held by damped chokes (2.5 kohm and
       3 uH, 500 ohm and 0.5 uH), sensitivities solved on the measured
       cycle-mean moves of every node, transfers with the varactors'
       capacitance averaged over their swing; gates and channel each
       stepped 10 mV up
     - -37.92, 379
     - -39.24, 266
   * - the channel node stepped down instead of up
     - -42.84, 162
     - -45.42, 51
   * - gates and channel each stepped down (meant as both ways, but the
       deck gave both cases of a node one variable, so the down step
       overwrote the up step)
     - -46.17, 71
     - -40.93, 191
   * - gates alone, and gates with the channel, each stepped down (the
       same deck error)
     - -43.42, 143
     - -46.40, 31
   * - the same with the bank's open switch drains at their own transfer
     - -41.66, 204
     - -43.85, 88
   * - gates alone, and gates with the channel, each moved 10 mV both ways
       (deck error mended), the bank's drains, every case started by the
       same burst in the I-leading sequence and 26 ns long (kept)
     - -41.27, 219
     - -43.35, 104

The deck error of the third to fifth rows was found in the per-case
frequencies of a later run and is now covered by a test of the deck's
control lines. Each sign of step moves the result by 2 to 5 dB, which is how
sharply the varactor's C(V) bends at these points.

The forms were chosen on the 2.40 GHz points above. The kept form was then
run at the other two band points of the ``ripple`` bench, which no form had
been compared at: tt reads -46.55 dBc at 2.44 GHz and -47.19 dBc at
2.48 GHz against the transistors' -45.67 and -46.84 dBc, and ss_hot -45.41
and -44.55 dBc against -43.93 and -43.10 dBc (0 ohm source). The model lies
within 1.5 dB of the transistors at all six points. At the four of them
away from 2.40 GHz the model's sideband is the smaller one, by up to 1.5 dB
at ss_hot.

23 Fault run of the model bench without end
===========================================

With the planted fault that ties the varactor bias pin to ``vdd``, the fault
run's ``model`` bench at ss_cold did not finish within the bench's 30 minutes
in two CI runs. The same bench was run on a patched copy (``signoff sim
signoff/qvco.toml model --corner ss_cold -j 1``, extracted core). The
static transfer of a buffer was then swept inside the whole circuit, so
every sweep solved the oscillator's operating point again. With the
varactor gates at ``vdd`` the first sweep's operating point failed in
Newton, gmin and source stepping, and ngspice fell back to its transient
operating point, a 10 us transient of the oscillating circuit. That run was
stopped by hand after 10.9 minutes.

The benches were changed, and the design was not. Every run of
the block benches is bounded by count (datasheet, Section 5.2), after which
the same run ended after 54 s with all four buffer sweeps aborted. The
buffer's static transfer is now swept alone on the operating point's bias
voltages. The fault's ``model`` bench on the patched copy then ended with a
figure at every corner, as listed below (one run a corner, one thread).

.. list-table::
   :header-rows: 1
   :widths: 20 26 18 18 18

   * - Corner
     - Code, tuning voltage
     - ``spur``, fault (dBc)
     - ``spur``, design (dBc)
     - Run time (s)
   * - tt
     - 12, 0.758 V
     - -36.08
     - -38.94
     - 198
   * - ss_cold
     - 8, 0.602 V
     - -38.34
     - -44.39
     - 224
   * - ss_hot
     - 8, 0.728 V
     - -35.55
     - -41.02
     - 201
   * - ff_cold
     - 16, 0.665 V
     - -40.60
     - -49.01
     - 208

With the transient operating point switched off, the design's own
``agree`` bench failed at ss_cold (code 7) in the supply run. Its case with
the tuning source open (1e12 ohm) let the varactors' leakage move the channel
node from 0.378 V to 0.63 to 0.69 V, and Newton, gmin and source stepping
found no operating point there, which ngspice had reached before through the
transient operating point. The open case is now 1e9 ohm, which moves the
node by 44 mV and converges, and the buffer's input divider is taken with
the 1 kohm source. The spur uses the open case only for a source resistance
other than 0 and 1 kohm, so its figures do not depend on it.

The fault raises the spur at every corner and takes it over -40 dBc at tt,
ss_cold and ss_hot, but not at ff_cold. The design's figures and the
fault run's, to the last printed digit, come again from one run of
``signoff run signoff/qvco.toml -j 2`` after the changes, whose fault
phase ended in 828 s and reported that ``spur`` fails without the fault
too, so the catch cannot be judged. The healthy ``model`` bench at tt took
231 s before the changes and 207 s after them, with the new bias noise run,
on a machine shared with other runs. Of its figures only the spur moved, by
at most 0.002 dB at the four corners, because the buffer's bias voltages
are now read once from the operating point.

24 Supply spur across the band
==============================

``make ripple`` at the three band points of ``iq`` (extracted core, other
blocks schematic, Section 6.1 of the datasheet) missed the -46 dBc design
target at every point but the top one at tt. The worst points were the low
band edge at tt (-41.39 dBc, set by 198 kHz of FM) and the top point at
ss_hot (-43.10 dBc, set by 0.92 % of output AM). The fit showed that the
output AM was about three times the tank's and followed the 20 MHz ripple
on ``vbuf``. Three size trims were tried, each judged at tt at the three
points with both tuning sources, with ``signoff sim signoff/qvco.toml
ripple --corner tt --at jobs=2 --at ripple_periods=3`` (the zero-crossing
fit over three ripple periods after 150 ns). The first row below is the
fit over the same three periods of the 551 ns records of ``make ripple``.

.. list-table::
   :header-rows: 1
   :widths: 40 20 20 20

   * - Design at tt, 0 / 1 kohm source
     - 2.40 GHz (dBc)
     - 2.44 GHz (dBc)
     - 2.48 GHz (dBc)
   * - as drawn
     - -41.32 / -41.36
     - -45.11 / -45.12
     - -46.56 / -46.49
   * - 1: buffer tails 320u/1u and their bias unit 8u/1u, PMOS mirror
       160u/4u
     - -42.21 / -42.22
     - -46.52 / -46.42
     - -48.15 / -47.86
   * - 2: the first trim and the tuning MIM to ``vss`` at 38 um (2.17 pF)
     - -42.70 / -42.72
     - -48.21 / -48.06
     - -50.00 / -49.58
   * - 3: the first trim and both tuning MIMs scaled up, 75 um to ``vdd``
       (the kit's largest MIM) and 50.4 um to ``vss``
     - -41.42 / -41.36
     - -43.46 / -42.84
     - -44.45 / -43.79

Before the first trim the sources of the ripple on ``vbuf`` were sought with
scratch decks through ``signoff sim`` on the bias block and both buffers
alone (schematic). An ``.ac`` at 20 MHz put 0.079 V/V of the supply on
``vbuf`` at ss_hot, while the core tail's ripple reached it through
``vtail`` at only 0.029 V/V. The PMOS diode's gate followed the supply by
0.905 only, and a longer PMOS pair (80u/2u) lowered the transfer to
0.056 V/V. Making the sink that feeds the diode longer at the same width
over length raised its current by up to 50 %, which pulled the diode's gate
lower and raised the transfer to as much as 0.31 V/V. A transient
of the same blocks driven by an ideal 0.6 V tank swing with the supply
ripple on it gave the buffers' own output AM: 0.76 % at ss_hot and 0.61 %
at tt as drawn, 0.62 % with the PMOS pair at 80u/2u, 0.60 % with the buffer
tails and their bias unit at 1 um, and 0.53 % with the tails at 1 um and
the pair at 160u/4u (the first trim). Tails of 2 um gave 0.45 %, but their
gate charge on ``vbuf`` is 16 times the drawn one, which the bias unit's
50 uA would take an estimated 200 ns to charge after the enable edge.

The first trim cut the output AM at tt from 0.74 % to 0.53 % (-51.5 dBc
alone) and the ripple on ``vbuf`` from 0.61 to 0.27 mV, and gained 0.9 to
1.6 dB at every point. The low band edge stayed at -42.2 dBc, because its
206 kHz of FM alone gives -45.7 dBc. The second trim moved the FM at tt by
17 to 29 kHz towards the gate term (189, 63 and 40 kHz at the three points)
and did not move the frequency, and the low band edge reached -42.7 dBc.
The in-phase FM at tt fell by about 0.8 MHz per volt of ``vtune`` across
the band, and at ss_hot its null lay about 70 mV lower than at tt, while
ss_hot's band points lie 60 to 90 mV higher. A shift of the null that
brings the low band edge at tt to -46 dBc (about 90 kHz less FM there)
therefore adds about as much FM at the top point at ss_hot. The third trim
was meant to make the channel side's ripple depend less on the varactors'
own capacitance, which changes with ``vtune``; it raised the FM to 149 to
237 kHz with a large part in quadrature with the supply. The likely cause
is the channel node's time constant through the 4 kohm tuning resistor,
which grew from about 35 to about 57 ns (hand estimate) against the gate
side's 35 ns, so the two terminals no longer see the ripple in the same
phase. It was undone.

At ss_hot the first two trims ran in the same way (``--corner ss_hot --at
ripple_periods=3``, one run each), with the fit over the same three periods
of the 551 ns records as the reference.

.. list-table::
   :header-rows: 1
   :widths: 40 20 20 20

   * - Design at ss_hot, 0 / 1 kohm source
     - 2.40 GHz (dBc)
     - 2.44 GHz (dBc)
     - 2.48 GHz (dBc)
   * - as drawn
     - -43.93 / -43.93
     - -43.92 / -44.18
     - -43.21 / -43.39
   * - 1: buffer tails and PMOS mirror
     - -45.02 / -45.00
     - -45.63 / -45.77
     - -44.90 / -44.95
   * - 2: the first trim and the tuning MIM to ``vss`` at 38 um
     - -45.97 / -45.95
     - -44.14 / -44.21
     - -43.62 / -43.65

The first trim cut the output AM at ss_hot from 0.92 % to 0.74 % and the
ripple on ``vbuf`` from 1.0 to 0.62 mV, and gained 1.1 to 1.7 dB at every
point. With the second trim the FM at the top point at ss_hot rose from 82
to 118 kHz and that point lost 1.3 dB, as foreseen above, while the worst
point over both corners (the low band edge at tt) gained 0.5 dB. The first
trim was kept, because it gains at every point of both corners and needs no
change of the drawn core. The second and third were not kept, and the core
is as drawn before. With the first trim the whole circuit at tt (extracted
core, one run each of ``signoff sim signoff/qvco.toml BENCH --corner tt``)
read 2437.3 MHz and 59.00 dB in ``function``, 2373.5 and 2517.0 MHz and
12.79 MHz/V in ``tuning``, and 628.9 mV of swing and 12.3 ns to ready in
``startup``, all within their rows. The design target is still missed by
3.8 dB at the low band edge at tt and by up to 1.1 dB at ss_hot.

25 CI time
==========

``.ci/run`` on a clean clone took 47.1 minutes on 8 cores before this
work, 30 of them in the varactor-bias fault's model run at ss_cold, which
never finished. Three changes were made against it.

1. Every ngspice run of the block benches is bounded by count, and the
   buffer's transfer is swept on its own (Section 23). The fault's model
   run now ends at every corner, and the fault phase of the sign-off took
   757 to 816 s in the two clean-clone runs below.
2. The ``model`` bench runs the three band points' sensitivity transients
   side by side (``--jobs 3``), so that its longest corner no longer holds
   the run back by three points in a row.
3. The sensitivity cases were run as segments of one transient after the
   base run, each node stepped by a PWL source in series with its hold,
   which cut the model's transient time by a quarter. The varactor cases
   read the spur up to 2.9 dB off the transistors away from the 2.40 GHz
   points (tt, 2.44 GHz: -48.59 against -45.67 dBc), against 1.5 dB with a
   transient a case, and ``voff`` did not settle within a segment, because
   the bank's switch drains follow it only through their hold resistors.
   The change was undone.

The two clean-clone runs after these changes shared the machine with
other simulations and took 42.4 and 43.8 minutes of wall time and 234 and
248 minutes of CPU time, the sign-off of the whole circuit 1645 and 1781 s
of it. A third, on a quiet machine, finished the sign-off of the whole
circuit in 1355 s. The model bench, at four corners and again for its
planted fault, was the largest part, and one of its 26 ns sensitivity
transients took 39 s on one thread. Three more changes followed.

4. The start-up noise sources were moved out of the harness into a file of
   their own, which the sensitivity decks leave out, because the burst
   already starts them. Their 10 ps samples are breakpoints, after which
   ngspice restarts with small steps, so a run took about 2 ps steps
   throughout. Scratch runs of the sensitivity deck of the CI run's tt
   mid-band point (code 13, 0.4315 V, extracted core, one thread) took the
   times below for eight 18 ns cases, with the base case's frequency over
   its last 20 cycles. Without breakpoints the step limit
   sets gear's frequency error, so the step limit was made 3 ps.

   .. list-table::
      :header-rows: 1
      :widths: 40 20 20 20

      * - Run
        - Time (s)
        - Base frequency (MHz)
        - Sideband, 0 / 1 kohm (dBc)
      * - noise, 5 ps
        - 161
        - 2434.03
        - -49.70 / -49.92
      * - no noise, 5 ps
        - 76
        - 2430.26
        - -49.52 / -49.71
      * - no noise, 4 ps
        - 86
        - 2431.93
        - -49.52 / -49.71
      * - no noise, 3 ps
        - 117
        - 2433.24
        - -49.53 / -49.72
      * - no noise, 2 ps
        - 169
        - 2434.19
        - -49.54 / -49.73

   A base case alone at 1 ps read 2434.76 MHz without the noise and
   2434.80 MHz with it, so the noise's breakpoints keep the other benches'
   frequencies within 0.03 % and the 3 ps step puts the sensitivity runs'
   own frequency 0.06 % low. The CI run's 26 ns transients with the noise
   read -49.69 / -49.91 dBc at the same point.
5. The sensitivity transients were cut from 26 to 18 ns and measured from
   8 ns instead of 16 ns. The waves of the CI run's sensitivity transients
   were read again over shorter windows. Windows from 8 ns on moved the
   sideband by at most 0.45 dB against the windows from 16 ns on at every
   point that was read (the three points at tt, two at ss_hot and one each
   at ss_cold and ff_cold).
6. The ``agree`` bench places its point by the model, as the ``model``
   bench does, and runs one 45 ns transient of the transistors there. Its
   own search on the transistors had taken four 30 ns runs and two or three
   of 45 ns at each corner. At tt the model's point is code 13 at
   0.4373 V, where the transistors ran at 2439.0 MHz and
   ``agree.imrr_delta_db`` read 1.13 dB (one run of ``signoff sim
   signoff/qvco.toml agree --corner tt``, extracted core).

One run of the ``model`` bench at ss_hot took 3.8 minutes after changes 4
and 5, beside a ripple run on six threads, against 11.1 minutes in the
third clean-clone run. The clean-clone run of ``.ci/run`` with all three
changes (commit c197a23, quiet machine) took 21.9 minutes, with 899 s for
the rows of the whole circuit and 328 s for its two planted faults, both
of which were caught. Its ``spur`` moved by at most 0.26 dB at each corner
against the earlier run, and ``model_agreement`` by at most 0.11 dB.

26 Capacitance across the bank's switches
==========================================

The first drawing of the bank brought each switch's drain strips out on
Metal1 straps that ran side by side across the whole row. On the extracted
bank alone (the ``bank`` bench of ``signoff/qvco_bank.toml`` at tt) this
put 194 fF between the two sides of bit 4's switch (``na4`` to ``nb4``), so
the open bit still coupled its unit MIMs through the wiring. The step that
closing bit 4 adds fell to 414 fF against 574 fF on the schematic, and the
lowest Q of bits 2 to 4 read 71.

The strips now leave each switch row as two combs, the ``na`` side upward
and the ``nb`` side downward, on Metal2 and Metal3 buses that never run
beside each other. The coupling across bit 4's switch fell to 84 fF, most
of the rest being the kit device's own strips. The same bench then read a
step of 482 fF for bit 4 and a lowest Q of 87.43 at tt and 53.97 at ss_hot,
against 92.49 and 59.98 for the bank's schematic without wire loads.

27 Cell benches that need another drawn cell
============================================

The bank's and the buffer's benches take their bias from the bias block,
and the bias block's bench loads it with two buffers. The sign-off tool
judges a row on the schematic while any cell of its bench has no layout,
so each cell's row failed until the cell that it borrowed was drawn too.
The bias block's bench first carried a typed-out copy of the buffer's DC
path as a stand-in. It read 6.2368 mV/V at tt, as it does with the
extracted buffer, and was replaced by the buffer itself once the buffer
was drawn.

``make extracted`` then stopped at the bias block, because ``signoff
extract`` on a configuration extracts every drawn cell that it names and
the buffer's extraction did not exist yet. Each cell is now extracted by
name (``signoff extract CONFIG CELL``), and each cell's configuration takes
the cells that it borrows from their own extraction.

28 Run time on the extracted cells
==================================

The first sign-off of the whole circuit on the four extracted cells took
2196 s, 1692 s for its rows and 503 s for its planted faults, against 899 s
and 328 s with the bank, bias block and buffers as schematics. A 2-thread
``ripple`` run shared the machine for most of it. The ``function`` deck of
that run at tt, run again on one thread, took 65.2 s, and 41.4 s with the
bank's schematic in place of its extraction. ngspice's own accounting put
21.3 s of it into factoring the matrix against 5.9 s, because the bank's
329 wiring capacitors, many of them between the gate drive lines and the
switch nodes and ten on the floating bodies of the hold resistors, fill in
the sparse factors. These variants of the bank's extraction were timed on
one thread each, up to four side by side:

.. list-table::
   :header-rows: 1
   :widths: 60 20

   * - Extracted bank
     - Time (s)
   * - as extracted
     - 65.2
   * - parallel unit MIMs merged into one instance each
     - 73.2
   * - capacitors below 0.05 fF dropped in every cell
     - 70.8
   * - capacitors to the floating resistor bodies dropped
     - 54.7
   * - capacitors below 1 fF dropped
     - 48.7
   * - every wiring capacitor dropped
     - 47.3

None of these was taken, because the small capacitors hold the coupling
across the open switches that sets the bank's step and Q (Section 26). The
harness selects ngspice's KLU solver instead. The same deck as extracted
then took 43.0 s, 3.0 s of it in factoring, and printed the same figures.
The ``model`` and ``agree`` benches at tt printed the same figures with KLU
as in the sign-off run without it. ngspice's noise analysis refuses KLU, so
the deck of the bias network's noise selects the default solver again.

29 Supply spur at mid-band on the drawn cells
=============================================

With the four cells extracted, ``model.spur_dbc`` at ss_hot moved from
-43.87 dBc at the low band edge to -42.13 dBc at mid-band (CI run of the
``model`` bench), and the mid-band FM grew from 61 to 153 kHz. One
``ripple`` run of the transistors at that point (ss_hot, code 8, 0.5114 V,
``signoff sim signoff/qvco.toml ripple --corner ss_hot --at vtune_v=0.5114
--at jobs=2``) read -42.43 dBc with a 0 ohm and -42.57 dBc with a 1 kohm
tuning source and 144 kHz of FM, so the model follows the transistors
there. The FM is the sum of a gate term and a channel term of about
3.5 MHz each, which nearly cancel, and of smaller terms from ``vdd``,
``vtail`` and ``voff``.

The ``model`` bench at the landed point (code 8, 0.486 V) was run with one
cell at a time taken from its schematic. With the bias block's schematic
the spur read -42.78 dBc against -42.79 dBc with every cell extracted, so
the bias block's drawing moved nothing. With the bank's schematic, which
no longer carries its estimated wire loads, the circuit ran at 2504.8 MHz
instead of 2424.2 MHz, the ``voff`` term read 133 kHz instead of 64 kHz and
the spur -45.25 dBc. The wiring across the bank's open switches halves the
frequency's sensitivity to ``voff`` (9.8 against 19.0 MHz/V), and the
``voff`` term had been cancelling part of the varactor terms' remainder.
The specification's -40 dBc is met with 2.1 dB to spare, and the -46 dBc
design target stays open in ``ripple_margin``. No fix was tried.
