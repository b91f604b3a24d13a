.. ============================================================================
.. datasheet.rst   datasheet of the quadrature LC VCO
.. ============================================================================

=====================================
remex-quad quadrature LC VCO, 2.4 GHz
=====================================

1 Description
=============

remex-quad is the quadrature LO source of a 2.4 GHz transceiver. It is a
quadrature-coupled LC VCO in IHP SG13G2 with sg13_lv devices at 1.2 V, and it
delivers I and Q from 2.40 to 2.48 GHz through two CML buffers, with I leading
Q by 90 degrees.

The I and Q cores are NMOS cross-coupled pairs (144 um) with a coupling pair
(88 um, coupling ratio 0.61) in parallel. All eight devices return to one
shared NMOS tail of 140 fingers of 2 um, which steers tank current towards the
weaker core. The tail is switched at its source by an 840 um device on ``en``,
so its gate stays on the reference diode while the VCO is off. Each coupling
gate is driven from the other core through a 125 ohm rppd resistor, whose lag
makes a start in the wrong sequence die out.

Each tank has a lumped 3.0 nH centre-tapped coil (Q of 10 at 2.44 GHz and
27 C), two AC-coupled NMOS varactors and a 5-bit switched MIM bank. Frequency
rises with ``vtune``. The two buffers have rppd loads and drive 100 fF per
side.

The four leaf cells, the core (``qvco_core``), the bank (``qvco_bank``), the
bias block (``qvco_bias``) and the buffer (``qvco_buffer``), are drawn in
Magic and extracted with their capacitance, and every transistor row of the
whole circuit is simulated on the four extracted cells (Section 8). The
coils are SPICE models in the top level (``spice/qvco.spice``).

1.1 Block diagram
-----------------

The cells and the nets between them are shown below.

::

                 vdd                                   vdd
                  |                                     |
            +-----+-----+                         +-----+-----+
            | coil 3 nH |                         | coil 3 nH |
            +--+-----+--+                         +--+-----+--+
            ip |     | in                         qp |     | qn
       +-------+-----+------+               +--------+-----+------+
       | bank I (b0..b4)    |               | bank Q (b0..b4)     |
       +-------+-----+------+               +--------+-----+------+
               |     |                               |     |
       +-------+-----+-------------------------------+-----+------+
       |  qvco_core: I pair + coupling, Q pair + coupling,         |
       |  varactors (vvar, vtune), shared tail (vtail), switch (en)|
       +-------+-----+-------------------------------+-----+------+
               |     |                               |     |
       +-------+-----+------+               +--------+-----+------+
       | buffer I           |               | buffer Q            |
       +---+-----------+----+               +---+------------+----+
         ioutp       ioutn                    qoutp        qoutn

    qvco_bias: ibias, en -> vtail, vvar, voff, vcmb, vbuf

The core is shown below as its schematic, with the I half on the left, the
Q half mirrored on the right and the shared tail below (``make
schematic-png``, drawn from ``xschem/qvco_core.sch``).

.. figure:: qvco_core_schematic.png
   :width: 100 %

   Schematic of ``qvco_core``.

1.2 Ports
---------

The ports of the top cell ``qvco`` are listed below.

.. list-table::
   :header-rows: 1
   :widths: 22 12 66

   * - Port
     - Direction
     - Description
   * - ``vdd``, ``vss``
     - supply
     - 1.08 to 1.32 V.
   * - ``ibias``
     - input
     - Reference current of 50 uA into the mirror. The pin sits at 0.65 to
       0.80 V (bias testbench at the eight block corners, schematic). The
       source must hold its current up to 0.82 V with an output resistance of
       at least 1 Mohm, because ``vvar`` and the tail current follow the
       reference current.
   * - ``en``
     - input
     - Enable, static CMOS with its high level at ``vdd``. Low turns the tail
       and the buffers off, while ``vvar`` and ``voff`` stay on. The start-up
       time holds for an enable edge after the supply and the reference
       current have settled, which is the case that the ``startup`` bench
       runs. With ``en`` tied to the supply, a fast supply step can leave the
       outputs below 300 mV for longer than the 100 ns start-up limit at the
       slow corner, and the frequency drifts until ``vvar`` has settled
       behind its 26 kohm and 78 pF filter (time constant 2 us, Section
       4.4). No bench of the project runs that case.
   * - ``vtune``
     - input
     - Tuning voltage. The band is covered within 0.2 to 0.9 V, and frequency
       rises with ``vtune``. Source resistance 0 to 1 kohm.
   * - ``b0`` to ``b4``
     - input
     - Static CMOS bank code, binary, ``b4`` the most significant bit. Code 16
       is nominal. Every bench holds the code static, and none steps it while
       the VCO runs. A step while it runs can drop the swing far below 300 mV
       and pull the frequency away from its final value, and both settle
       slowly, so the frequency is read only once it has settled.
   * - ``ioutp``, ``ioutn``, ``qoutp``, ``qoutn``
     - output
     - CML buffer outputs with rppd loads, specified into 100 fF per side.

2 Electrical characteristics
============================

The characteristics are given at the four sign-off corners listed below.

.. list-table::
   :header-rows: 1
   :widths: 20 14 14 14 38

   * - Corner
     - MOS
     - VDD (V)
     - Temp (C)
     - Resistors, MIM, HBT
   * - ``tt``
     - tt
     - 1.20
     - 27
     - typical
   * - ``ss_cold``
     - ss
     - 1.08
     - -40
     - wcs
   * - ``ss_hot``
     - ss
     - 1.08
     - 105
     - wcs
   * - ``ff_cold``
     - ff
     - 1.32
     - -40
     - bcs

The table below gives every row of the specification and the project's own
rows, each with its limit, the figure at each corner and its status. In every
transistor row the four leaf cells are their extracted layouts with their
capacitance. The mismatch row gives the worst and the mean of its fixed-seed
samples at tt. The ``spur`` and ``phase_noise`` rows come from the Python
model (Sections 6 and 7), ``model_agreement`` compares it with the
transistors (Section 5.3), and ``phase_noise`` is a stretch row that gates
nothing.

The 0.5 % capacitor of the IMRR rows is a square kit MIM across ``ip`` and
``in``. The ``iq`` and ``agree`` benches size it for 0.5 % of the I tank's
differential capacitance at the code in use, fitted from an ``.ac`` of the
whole circuit with ``en`` low at the corner of the run, and they size it at
the typical MIM density. The kit scales a MIM's area capacitance by 1.1 at
wcs and 0.9 at bcs, and the capacitor follows the capacitor corner. It is
about 0.55 % of the tank capacitance at ss_cold and ss_hot and about 0.45 %
at ff_cold. The model and the transistors are compared with this same
capacitor (Section 5.3), and ``core_imrr`` of the drawn core sizes its MIM
the same way on the core alone. The mismatch row keeps one MIM of 2.12 um
(7.08 fF at typical) at code 16, sized for 0.5 % before the bank and bias
block were drawn. On the extracted cells one run of ``signoff sim
signoff/qvco.toml model_split --corner tt`` fits 1.4703 pF at code 16, so
that MIM is 0.48 % of the tank capacitance there. This stands in
``signoff/pending`` as ``mismatch_capacitor``.

.. include:: characteristics.rst

The table is generated from the ``values.csv`` of the CI run of ``signoff run
signoff/qvco.toml`` by ``python3 -m qvco.datasheet``, with the limits of
``signoff/qvco.toml`` and the rows listed in ``signoff/pending``, and it is
not edited by hand.

3 Tuning
========

3.1 Polarity and range
----------------------

Frequency rises with ``vtune``, because the varactor gates sit at ``vvar``
on the tank side and their source and drain on the tuning node. The band is
covered with ``vtune`` between 0.2 and 0.9 V. The port must keep the
oscillation anywhere from 0 V to ``vdd``, and no sign-off row covers that
wider range. The tuning port's own pole, 5 kohm (the 4 kohm tuning resistor
and a 1 kohm source) against about 9 pF on the tuning node, is about 3.5 MHz
at typical and about 2.8 MHz at the slow resistor and capacitor corners (hand
estimate, not simulated).

3.2 Bank
--------

The bank is a 5-bit binary switched MIM bank on each tank, set by the static
code pins ``b0`` to ``b4``. Code 16 is centred on 2.44 GHz at 0.55 V and tt
with the drawn cells (2441.1 MHz in the CI run, extracted). On the schematic
the step is 34.6 to 38.4 fF on each tank node at tt, and 30.0 to 43.0 fF
over the eight block corners, with the capacitance rising at every code step
(``bank_ac``, schematic with estimated wire loads, in "Corner crossings of
the leaf cells", Section 3).

The drawn bank steps by less. One run of ``signoff sim
benches/blocks/blocks.toml bank_ac --corner tt`` (extracted bank and bias
block) gave steps of 26.8 to 34.6 fF, 29.9 fF on average from code 0 to 31,
and the same run with ``--schematic`` (no wire loads) gave 35.0 to 38.9 fF,
36.0 fF on average. The extraction adds 240 fF to each node at code 0, where
every bit is open, and 51 fF at code 31, where every switch is closed, so
most of the layout's capacitance sits on the switch nodes behind the MIMs,
where it raises the capacitance of an open bit. The drawn bank's step was
not run at the other corners, and the frequency step of one code was not
measured on its own.

3.3 Band coverage
-----------------

The ``tuning`` bench searches each corner for the bank code whose range over
0.2 to 0.9 V covers the band best. The covering code and its range at each
corner in the CI run (extracted cells) are given below.

.. list-table::
   :header-rows: 1
   :widths: 20 20 30 30

   * - Corner
     - Covering code
     - Lowest frequency (MHz)
     - Highest frequency (MHz)
   * - ``tt``
     - 13
     - 2358.3
     - 2498.7
   * - ``ss_cold``
     - 7
     - 2358.6
     - 2517.1
   * - ``ss_hot``
     - 8
     - 2353.0
     - 2506.7
   * - ``ff_cold``
     - 18
     - 2382.8
     - 2506.3

The slow corners need fewer bank units and the fast corner more. The covering
codes lie between 7 and 18, which leaves codes at both ends of the bank as
margin, for example for the coil inductance, which the corners do not vary.

3.4 Tuning gain
---------------

The tuning gain was taken from one run of the ``curves`` bench at tt on
the circuit with the buffer bias trim of Section 6.3 (``signoff sim
signoff/qvco.toml curves --corner tt``, as ``make plots`` runs it, extracted
core, other blocks schematic), which ran codes 8 to 24 at five tuning
voltages. The gain in MHz/V between neighbouring
points is listed below.

.. list-table::
   :header-rows: 1
   :widths: 20 16 16 16 16 16

   * - vtune (V)
     - code 8
     - code 12
     - code 16
     - code 20
     - code 24
   * - 0.2 to 0.4
     - 352
     - 329
     - 307
     - 288
     - 271
   * - 0.4 to 0.55
     - 410
     - 385
     - 363
     - 344
     - 326
   * - 0.55 to 0.7
     - 136
     - 122
     - 109
     - 98
     - 87
   * - 0.7 to 0.9
     - 10
     - 9
     - 8
     - 7
     - 6

The gain peaks between 0.4 and 0.55 V (326 to 410 MHz/V) and falls to
under 10 MHz/V above 0.7 V, where the varactors reach their depletion
floor, so a PLL loop filter must allow for a gain that varies by more than
a factor of 3 across the band. The covering code 12 runs from 2373.5 MHz
at 0.2 V to 2517.0 MHz at 0.9 V. IMRR with 0.5 % across
the I tank stayed between 39.31 and 39.43 dB at five frequencies from 2.40
to 2.48 GHz in the same run (``doc/plot_imrr_band.png``).

.. figure:: plot_tuning.png
   :width: 90 %

   Tuning curves and tuning gain at tt (``make plots``, extracted core).

4 Design choices
================

4.1 Coupling ratio
------------------

The coupling ratio is the width of the coupling device over that of the
switching device on each tank node, 88 um against 144 um (0.61), chosen
from the range of 0.4 to 0.7. The ratio sets how far the
I-leading mode runs above the tank resonance, and in quadrature only the
switching pairs give negative conductance, so the start-up loop gain falls as
1 / (1 + m). The sweep of "IMRR sweep of the coupling in the core" (``make
sweep``, schematic, code 16 at 0.55 V) kept the total width of 232 um per
tank node and moved the ratio and the lag resistor. The drawn sizing (0.61,
125 ohm) gained 3.6 dB at tt and 4.3 dB at ss_cold over the earlier sizing
(0.45, 250 ohm), and the sweep did not separate the two changes. A ratio of
0.70 added only 0.6 dB at tt and 0.4 dB at ss_cold while raising the
frequency at code 16 and lowering the start-up gain, so 0.61 was kept. The
start-up rows hold at every corner in Section 2.

4.2 Coupling-gate lag
---------------------

With no phase shift in the coupling, both sequences are stable modes. The
``wrong_start`` bench at tt, which forces Q to lead I with a decaying burst,
ended with Q leading I at 2252.7 MHz on the schematic ("Design failures",
Section 4). Each coupling gate is therefore driven through an rppd resistor,
whose RC lag with the coupling device's gate adds negative conductance to the
I-leading mode and takes it from the other. The lag also brings the mode
nearer the tank, where a tank mismatch costs more phase, so the resistor is
as short as the recovery allows. The values tried are listed below, from
runs on the schematic unless the row names the extracted core.

.. list-table::
   :header-rows: 1
   :widths: 16 12 24 48

   * - Gate resistor
     - Ratio
     - IMRR at tt, ss_cold (dB)
     - Wrong start
   * - 1000 ohm
     - 0.45
     - not run
     - not recovered after 80 ns at ff_cold ("Design failures", Section 4)
   * - 500 ohm
     - 0.45
     - 35.0, 26.8 (``iq``)
     - recovered at all four corners ("Design failures", Section 4)
   * - 250 ohm
     - 0.45
     - 38.8, 35.1 (``iq``)
     - recovered at tt, ss_hot and ff_cold ("Design failures", Section 4)
   * - 125 ohm
     - 0.61
     - 42.08, 38.71 (``make sweep``, code 16 at 0.55 V)
     - recovered at tt and ss_cold in ``make sweep``, and at every corner
       in the ``sequence_recovery`` row of the CI run (extracted cells)

The drawn core uses 125 ohm (2 um wide, 0.69 um long). A 105 ohm resistor
added 0.5 dB at both corners in the sweep, but it lies 0.03 um above the
shortest rppd, and the wrong-start bench reads only whether a run recovered,
not by how much, so it was not taken. A mismatch of the two lag resistors
adds a phase error of its own, which the mismatch row covers.

4.3 Tail sizing
---------------

The tail is 140 fingers of 2 um with a length of 0.5 um, and each finger is a
copy of the reference diode at 50 uA, which sets 7.0 mA. The bias testbench
gave 6.53 to 6.70 mA over the eight block corners (``bias_en``, schematic).
The diode is one finger of the tail, so no PMOS stage lies between the
reference and the tail to follow the supply. An earlier bias through a PMOS
mirror moved the tail current by 48 %/V and gave 47 to 73 MHz/V of pushing
("Design failures", Section 3). The long channel (0.5 um) and the bank
switches of Section 4.5 keep the loss-to-frequency term of the pushing low.

The tail is switched at its source by an 840 um device (56 fingers of 15 um)
on ``en``, so its gate stays on the diode while the VCO is off. At the enable
edge the diode node dipped by 196 to 260 mV and was within 0.26 % of its final
value 60 ns later (``startup`` in the CI run, extracted cells). The switch and
its replica under the diode (6 um) were made three times wider than first
designed, because the replica's drop fell as ``vdd`` rose and took ``vvar``
with it. The ``vvar`` slope is now -3.2 to -13.3 mV/V over the eight block
corners (``bias_en``, schematic), inside its 25 mV/V share of the pushing
budget.

4.4 Varactor and its network
----------------------------

The varactors are sg13_lv NMOS devices in inversion mode, 470 um wide and
0.5 um long in 94 fingers on each tank node. The kit's own varactor is a
thick-oxide device whose model aborts above 52 C, so it is not used. Each
varactor gate is coupled to its tank node through a 28.2 um MIM and held at
``vvar`` through 20 kohm. ``vvar`` is the reference input node, a diode plus
3.2 kohm at 50 uA, filtered by 26 kohm and a 78 pF MOS capacitor. It sits at
0.722 V at tt and 0.648 to 0.801 V over the eight block corners, at least
279 mV from the nearer rail, with 1.48 to 2.21 nV/rtHz of noise at 1 MHz
(``bias_en`` and ``bias_noise``, schematic). The varactors of one node swing
0.42 pF over the tuning range in the core testbench (schematic).

The source and drain of all four varactors share one node. It is fed from
``vtune`` through 4 kohm and held to ``vdd`` by a 56.5 um MIM and to ``vss``
by a 36 um MIM, so a supply ripple reaches both varactor terminals alike. Both
time constants lie at 35 to 50 ns, long against a 20 MHz ripple, so the tuning
source's resistance barely changes the ripple across the varactors. The
varactor body sits at ``vss``, so the MIM to ``vss`` sets the channel side's
share of the ripple a little below the gate side's, which cancels the body
effect. In trial ripple runs (schematic, earlier bias and bank, 1 kohm tuning
source) the 20 MHz pushing at tt fell from 110 MHz/V with the first network (2
kohm gate and 500 ohm tuning resistors) to 4.6 MHz/V with the 36 um MIM
("Design failures", Section 10).

4.5 Bank step
-------------

A bank unit is a pair of MIM plates (5.67 um, 49 fF) in series with a switch
of 32 um across the two tank nodes. Bit 0 holds one unit and each higher bit
twice as many. Each bit is one kit device with m set to its unit count,
because merged devices of the same total size changed the largest step by 1.7
% and the closed-bit Q by up to 47 % ("Design failures", Section 11). A fixed
plate of 19.95 um (600 fF) on each tank node centres code 16 with the drawn
core. The switch nodes of an open bit are held at ``voff`` through about 90
kohm, so their junction capacitance does not move with the supply. ``voff`` is a second filtered copy of the reference input node (26 kohm
and 1 pF), so it follows the supply by -3.4 to -13.4 mV/V over the eight
block corners (``bias_en``, schematic; "Design failures", Section 19).

The step was chosen small against the range that one code tunes, so that
some code covers the band with margin at every corner (Section 3.3), and the
switch was sized for an on-state Q above 50 to keep the loss-to-frequency
term of the pushing low. The closed bit 4 gave a Q of 62 to 139 over the
eight block corners (``bank_ac``, schematic). The step spreads over the
codes (Section 3.2), because each bit's hold resistors add the same junction
capacitance whatever the bit's weight. A shorter hold resistor would halve the
spread and double the open-state loss, so the spread was kept.

4.6 Shared tail against split tails
-----------------------------------

The specification asks for I and Q cores that share one tail, which steers
differential tank current between the cores and is expected to correct
amplitude and phase together (the letter on the IQ accuracy of a
quadrature-coupled LC-VCO whose I and Q cores share the current-source
transistor (in Japanese), Section 3). The benefit was measured against the
same core with the tail split into two equal halves.

In this process and at these sizes the shared tail gave less IMRR than split
tails at every point that was run. The figures are listed below, all with
0.5 % of the tank capacitance across the I tank on the schematic.

.. list-table::
   :header-rows: 1
   :widths: 40 12 16 16 16

   * - Run and sizing
     - Corner
     - Shared tail (dB)
     - Split tails (dB)
     - Split better by (dB)
   * - ``make split``, earlier sizing (0.45, 250 ohm)
     - tt
     - 38.9
     - 45.0
     - 6.1
   * - ``make sweep``, drawn sizing (0.61, 125 ohm), code 16 at 0.55 V
     - tt
     - 42.08
     - 51.74
     - 9.7
   * - ``make sweep``, drawn sizing (0.61, 125 ohm), code 16 at 0.55 V
     - ss_cold
     - 38.71
     - 53.27
     - 14.6

In the letter's own test (5 % of the tank capacitance on one node), the same
``make split`` run gave the split tails 7.1 dB more than the shared tail at
tt. ``make split`` runs all four corners, but only its tt figures are
recorded. The split tails gain 1.5 dB from tt to ss_cold in the sweep, while
the shared tail loses 3.4 dB. The letter's analysis assumes a current-limited
core whose devices switch ideally (Section 3), and why this core departs from
it was not investigated. The shared tail is kept because the specification
asks for it, and no benefit from it is assumed in the IMRR budget.

5 Model
=======

5.1 Equations
-------------

The Python model (``qvco/model.py``) is a first-harmonic (describing-function)
model of the two coupled tanks. Each tank is described by its differential
admittance and the fundamental of the current that the core draws from it:

::

    v_I(t) = A_I cos(w t)                 I tank, differential
    v_Q(t) = A_Q cos(w t - phi)           Q tank, I leads Q by phi
    Y(w)   = G + j (w C - 1 / (w L))      differential tank admittance
    Y(w) V + I_1 = 0                      balance of each tank
    I_1    = fundamental of (i_p - i_n) / 2
    i_p    = i_D + dQ_p/dt                conduction and displacement current of a tank node
    h(w)   = 1 / (a + j w tau)            coupling gate over its drive
    Y_c(2w) V_c + I_c = 0                 second harmonic on both nodes of a tank
    sum_k i_k(v_g, v_d, v_T) = I_T(v_T) + C_T dv_T/dt + d(sum_k Q_s,k)/dt     shared tail node

The unknowns w, A_I, A_Q, phi and the second-harmonic phasors V_c of both
tanks are solved by Newton's method from the four complex balances. At 128
phases of the period, the drain current of each of the eight devices comes
from a table of drain current against gate, drain and source voltage (body
at ``vss``), so the shared tail divides its current among the devices by
their gate and drain voltages (the letter on the IQ accuracy of a
quadrature-coupled LC-VCO whose I and Q cores share the current-source
transistor (in Japanese), Section 3.2).

The charge Q_p of a tank node is that of the drains of its switching and
coupling devices, the gate of the opposite switching device and, through
the gate resistor, the gate and wiring of the coupling device of the other
core that the node drives, each from a table of gate, drain and source
charge on the axes of the current tables. Each node also carries a varactor
behind its coupling capacitor, whose gate charge comes from a table against
gate and channel voltage. The gate's bias resistor holds its mean at
``vvar``, and the gate swings as the two capacitances divide the tank's
swing. The tank's C, L and G are fitted with ``en`` low, where the same
devices sit at another bias, so the core's capacitance and gate-resistor
loss at that bias, computed from the same tables, are taken out of the
charge term. The tail node carries the source charge of the eight devices
and the capacitance C_T of the tail device and the wiring.

The second harmonic V_c on both nodes of a tank comes from the current that
the core draws alike from them at twice the carrier, I_c (the second
harmonic of (i_p + i_n) / 2), through the admittance Y_c of one node with
both driven together. It moves the devices' gate and drain voltages and so
the fundamental of their current. The split-tail copy has two tail nodes of
half the current and capacitance. The coupling gates follow the other tank
through the first-order lag h(w), in which tau comes from the gate resistor
and the coupling device's gate charge and a > 1 from the charge it shares
with the drain. IMRR follows equation (1) of the letter (Section 4.1) from
the amplitude ratio A = A_Q / A_I and the phase error phi - 90 degrees. The
output buffers pass the phase unchanged and compress the amplitude ratio
through their static transfer.

5.2 Parameters from block simulations
-------------------------------------

Every parameter comes from simulations at the corner in use, through the
corner's models and the cell netlists that the sign-off run uses, with the
extracted cells. The ``model`` bench makes eight ngspice runs a corner:

.. list-table::
   :header-rows: 1
   :widths: 22 78

   * - Run
     - Content
   * - tank codes
     - ``.ac`` of the I tank with ``en`` low at codes 8, 16 and 24 and at
       five tuning voltages, for the model's own choice of the covering
       code and of the tuning voltage for 2.44 GHz
   * - devices
     - ``.dc`` tables of one switching and one coupling device (the core's
       own device lines), with the terminal capacitances from the kit
       model's operating-point values integrated into charge tables, of a
       varactor's gate capacitance against gate and channel voltage, and
       of the tail with its enable switch. ``.ac`` of the coupling gate
       resistor and device with the drain driven 90 degrees ahead (a,
       tau), of the gate resistor alone, of a varactor's coupling
       capacitor, and of the balanced core's tail node and the tail device
       alone at 4.88 GHz plus the extracted wiring (C_T). The operating
       point of a balanced core with ``en`` low gives the tail node's
       voltage at the bias of the tank fit
   * - tank
     - ``.ac`` of the I tank at the chosen point without and with the IQ
       capacitor (L, C, G and the capacitor's value)
   * - supply
     - operating point with ``en`` high, the 20 MHz transfer from ``vdd``
       to the varactor gate, the varactor source and drain, ``vvar``,
       ``vtail``, ``voff``, ``vbuf``, ``vcmb`` and the tank for a tuning
       source of 0, 1 kohm and open, and a buffer's input divider at
       2.44 GHz
   * - buffer
     - ``.dc`` of a buffer alone from its gates, on the operating point's
       ``vdd``, ``vbuf`` and ``vcmb`` and with each moved by 20 mV
   * - common mode
     - ``.ac`` from 3.5 to 6.5 GHz with ``en`` low of the I tank's nodes
       driven alike and the Q tank's in opposition (Y_c)
   * - sensitivities
     - six transients of the oscillating circuit, each with one bias node
       moved and the others held behind chokes: the frequency and tank
       amplitude against the varactor gate, the varactor source and drain,
       ``vdd``, ``vtail`` and ``voff``
   * - noise
     - ``.noise`` of a switching device, a coupling device and the tail at
       16 phases of the model's waveforms
   * - bias noise
     - ``.noise`` at 1 MHz of the whole circuit with ``en`` high, on the
       frequency that the varactor gates and channel node give through their
       sensitivities, for a tuning source of 0 and 1 kohm (Section 7.2)

The kit model gives its intrinsic, overlap and junction capacitances apart,
and those of a reversed device for its swapped terminals, so the charge is
integrated along a path with the drain above the source. The devices run
refuses its tables when the integrated charge's slopes depart from the
capacitances by more than 5 %, or when the capacitances depart from
``.ac`` at 2.44 GHz by more than 3 % of their row, with the devices on and
off. With the devices on, the gate resistance delays the drain current by
up to a fifth of the drain's own capacitance from each terminal, so there
only the gate row and the drain row's sum are compared. The code search of
the ``model`` bench solves without the second harmonic, which is measured
at the chosen point only, and without the tail node's dynamics.

The varactor body sits at ``vss`` and is not tied to its channel side, so
its transfer from ``vdd`` is zero and its term drops out.

Every run of the ``model``, ``agree`` and ``model_split`` benches is bounded
by count. The transient operating point that ngspice tries when Newton, gmin
and source stepping have failed is switched off, because it runs for 10 us
and never ends on a circuit that oscillates. Every analysis is stopped after
60000 output points, and a run that is stopped ends the bench with an error.
An 18 ns sensitivity transient takes about 6000 points, and the largest
``.dc`` table 2145. The Python solver is held to 60 Newton steps.

The block simulations and the parameter table are in ``qvco/blocks.py``,
and each bench has its own entry point (``qvco/model_bench.py``,
``qvco/agree_bench.py`` and ``qvco/split_bench.py``). When the benches were
moved into these files, ``signoff sim signoff/qvco.toml`` ran ``model``,
``agree`` and ``model_split`` at tt on the extracted core, with the bank,
bias block and buffers as schematics, before and after the move. The three
``values.csv`` files were equal byte for byte, and so was every figure that
the benches printed.

5.3 Agreement with the transistors
----------------------------------

The ``agree`` bench places its point as the ``model`` bench places its
mid-band point, by the model's own frequencies (covering code and tuning
voltage for 2.44 GHz). It then runs one 45 ns transient of the whole
circuit at that point with 0.5 % of the tank capacitance across the I tank,
and the model at the same code and voltage with the same capacitor. The
transistors' frequency there, against the model's, is the model's
frequency error. The table is written from the bench's printed figures in
the CI run by ``python3 -m qvco.tables`` (extracted cells).

The agreement at each corner is listed below.

.. include:: model_tables.rst
   :start-after: .. agree begin
   :end-before: .. agree end

The model follows the transistors within 2 dB at every corner, and its
frequency lies within 0.5 % of theirs at each corner's point. At ff_cold
the point lies at 2403.5 MHz on the transistors, because the interpolated
code table that places it reads about 1 % above the full model there. The
error depends on the point. Before the bench placed its point by the
model, it searched the point on the transistors, and at ff_cold (code 18,
0.387 V, 2445.9 MHz) the model read 0.61 % high (clean-clone CI run of
the previous bench). The ``model`` bench's own mid-band point at ff_cold
reads 0.59 % against its sensitivity runs, whose varactor nodes are held
at their bias. The forms of the model that were tried are listed in
"Design failures", Sections 18 and 21.

5.4 Shared tail and split tails
-------------------------------

The table below sets the model beside ``make split`` at tt (code 16 at
0.55 V, schematic netlists). The model's figures are the tt ones of one run
of ``signoff sim signoff/qvco.toml model_split --schematic`` at the four
corners. IMRR is taken at the buffer outputs.

.. list-table::
   :header-rows: 1
   :widths: 40 20 20 20

   * - Case
     - Transistors (dB)
     - Model (dB)
     - Model phase error (deg)
   * - 0.5 % across the I tank, shared tail
     - 42.09
     - 39.84
     - -1.16
   * - 0.5 % across the I tank, split tails
     - 51.43
     - 47.12
     - -0.39
   * - 0.5 % across the Q tank, shared tail
     - 42.07
     - 39.81
     - +1.16
   * - 5 % of the tank on one node, shared tail
     - 28.12
     - 25.89
     - -5.77
   * - 5 % of the tank on one node, split tails
     - 37.99
     - 33.16
     - -1.92

The model reads the shared tail 2.25 dB below the transistors, outside the
2 dB asked (listed in ``signoff/pending``), but it reproduces the ranking:
split tails are better by 7.3 dB in the model and 9.3 dB on the
transistors, and a capacitor on the Q tank gives the same IMRR with the
phase error of opposite sign. With split tails each tail node carries only
one core's switching, so the phase error falls while the amplitude error
grows (1.018 at the tanks against 1.0070 with the shared tail), and the
limiting buffers remove most of the amplitude error. The letter's steering
of the tail current by drain voltage (Section 3.2) is present in the
model's device tables, but in this core the tail node's dynamics outweigh
it. The model's forms against ``make split`` are listed in "Design
failures", Section 21.

6 Supply spur
=============

The supply spur is the larger sideband for 10 mV peak of 20 MHz on
``vdd``. The model builds it from two sets of block figures: the 20 MHz
transfer H_x from the supply to each bias node x (``.ac`` of the whole
circuit with ``en`` high, for a tuning source of 0, 1 kohm and open, so any
source resistance follows from the vtune pin's Thevenin equivalent), and
the static sensitivity of the oscillating transistors to each node:

::

    FM:  df = sum_x (df/dV_x) H_x v          x = gate, channel, vdd, vtail, bank
    AM:  dA/A = c sum_x (dA/A/dV_x) H_x v + sum_y (dB/B/dV_y) H_y v
         y = vdd, vbuf, vcmb of the buffers, c = their compression
    sideband = larger of |dA/A / 2 +- (df / f_m) / 2 e^(j angle)|

Three details carry the accuracy ("Design failures", Section 22):

- The sensitivities come from short transients of the whole circuit, one a
  case, each started by the same burst in the I-leading sequence and
  measured over its last 10 of 18 ns. The start-up noise of the other
  benches is left out, because its samples would halve ngspice's steps. The
  varactor gates and channel node are held by damped chokes, the varactor
  is moved across itself and as a whole, each 10 mV both ways, and the
  sensitivities are solved by least squares on the measured cycle-mean
  moves of every held node. The varactor's C(V) bends so sharply that one-
  sided steps read the spur 2 to 5 dB apart.
- In the transfers, each varactor's capacitance matrix is the average of
  its small-signal matrix over its measured swing, added to the ``.ac`` as
  a correction network, because a bias move far slower than the carrier
  sees that average and not the capacitance at rest.
- The bank's open bits count at their switch drains, which follow the tank
  through their MIMs at 20 MHz, with the ``voff`` sensitivity, which moves
  those drains at DC.

The ``model`` bench places the three band points of ``iq`` (2.40, 2.44 and
2.48 GHz on the covering code) by the model's own frequencies, runs the
three points' sensitivity transients side by side, and takes
``model.spur_dbc`` as the worst sideband of the three points at both ends
of the tuning source range. Its figures in the CI run are listed below
(model, extracted cells).

.. include:: model_tables.rst
   :start-after: .. spur begin
   :end-before: .. spur end

Every corner meets the specification's -40 dBc. The worst point is the low
band edge at tt and ff_cold, and mid-band at ss_cold and ss_hot, where the
FM of the varactor gates and that of their channel node cancel least
("Design failures", Section 29). The model places its points by its own
frequencies, which lie within 0.48 % of the transistors' at the middle
point except at ff_cold (0.59 %), so its 2.40 GHz point at ff_cold sits at
2370 MHz on the transistors, below the band, and there it chooses code 20
where the transistor benches choose code 18. The transistor frequencies in
this table come from the sensitivity runs, whose 3 ps step puts them about
0.06 % low.

6.1 Transistors across the band
-------------------------------

The runs of Sections 6.1 to 6.3 were made before the bank, bias block and
buffers were drawn, on the extracted core with the other blocks as
schematics with estimated wire loads. Section 6.4 gives the runs on the
drawn cells.

``make ripple`` runs the whole circuit with 10 mV peak of 20 MHz on the
supply at the three band points of ``iq`` (2.40, 2.44 and 2.48 GHz on the
covering code, each placed within 10 MHz), with a tuning source of 0 and
1 kohm. Each run starts from the operating point and lasts 551 ns. The
first 150 ns are left out, three of the varactor network's 50 ns time
constants, and the sidebands are taken over the eight ripple periods that
follow, which a -46 dBc sideband needs under a Blackman window. The
zero-crossing fit over the same window gives the frequency deviation and
the amplitude modulation apart. On these records a fit over the first
three periods alone differed from the fit over all eight by at most
0.35 dB, with no trend from early to late windows, so the settling is
complete at 150 ns and ``--at ripple_periods=3`` (301 ns, the fit alone)
serves for trials. The search runs before the ripple runs are those
of ``iq`` and last 30 ns each.

The sidebands of the I and Q buffer outputs before the trim of Section
6.3 are listed below (the larger of I and Q, extracted core, other blocks
schematic). Each case ran in
``signoff sim signoff/qvco.toml ripple --corner tt,ss_hot -j 2``; the
bench's 60 minutes ended that run before the sixth case of each corner, so
the 2.48 GHz point with the 1 kohm source ran again with ``--at
vtune_v=V``, whose 0 ohm case repeated the first run's figure exactly.

.. list-table::
   :header-rows: 1
   :widths: 24 12 16 16 16 16

   * - Corner, code, point
     - Source
     - Spectrum (dBc)
     - Fit (dBc)
     - FM deviation (kHz)
     - Output AM (%)
   * - tt, 12, 0.3144 V, 2393.0 MHz
     - 0 ohm
     - -41.39
     - -41.31
     - 198.0
     - 0.739
   * - tt, 12, 0.3144 V, 2393.1 MHz
     - 1 kohm
     - -41.39
     - -41.33
     - 195.6
     - 0.739
   * - tt, 12, 0.4112 V, 2437.5 MHz
     - 0 ohm
     - -45.66
     - -44.99
     - 85.4
     - 0.737
   * - tt, 12, 0.4112 V, 2437.6 MHz
     - 1 kohm
     - -45.54
     - -44.88
     - 82.2
     - 0.737
   * - tt, 12, 0.5097 V, 2482.1 MHz
     - 0 ohm
     - -46.84
     - -46.64
     - 50.7
     - 0.734
   * - tt, 12, 0.5097 V, 2482.2 MHz
     - 1 kohm
     - -46.62
     - -46.40
     - 48.5
     - 0.734
   * - ss_hot, 8, 0.4063 V, 2394.6 MHz
     - 0 ohm
     - -43.93
     - -43.76
     - 79.6
     - 0.931
   * - ss_hot, 8, 0.4063 V, 2394.7 MHz
     - 1 kohm
     - -43.93
     - -43.77
     - 73.3
     - 0.931
   * - ss_hot, 8, 0.4870 V, 2436.0 MHz
     - 0 ohm
     - -43.93
     - -44.26
     - 65.7
     - 0.925
   * - ss_hot, 8, 0.4870 V, 2436.1 MHz
     - 1 kohm
     - -44.11
     - -44.49
     - 57.6
     - 0.925
   * - ss_hot, 8, 0.5665 V, 2476.8 MHz
     - 0 ohm
     - -43.10
     - -43.33
     - 90.5
     - 0.917
   * - ss_hot, 8, 0.5665 V, 2476.9 MHz
     - 1 kohm
     - -43.23
     - -43.49
     - 88.8
     - 0.917

The specification's -40 dBc is met at every point, with 1.4 dB to spare at
the low band edge at tt. The -46 dBc design target is met only at the top
point at tt. The spectrum and the fit agree within 0.7 dB; the fit takes
the amplitude from the half-swing of each cycle, which on the limited
output differs a little from the fundamental.

The two parts behave differently. The output AM (0.73 % at tt, 0.92 % at
ss_hot, a sideband of -48.7 and -46.7 dBc alone) hardly changes across the
band or with the source, and it is two and a half to three times the tank's AM
(0.25 to 0.28 % at tt, 0.35 to 0.40 % at ss_hot). It follows the 20 MHz
ripple on ``vbuf`` (0.61 mV at tt, 1.0 mV at ss_hot), which moves the
buffers' tail current. The FM falls from 198 kHz to 51 kHz across the band
at tt and, with the 0 ohm source, leads the supply ripple by 24 to 57
degrees, so the varactors'
channel term outweighs the gate term over the whole band there, while at
ss_hot it changes sign between 0.41 and 0.49 V. The FM null of the
in-phase part therefore lies near 0.55 V at tt, above that corner's
points, and near 0.47 V at ss_hot, inside its points, which lie 60 to
90 mV higher than at tt. At tt the low band edge is
set by the FM (-46.1 dBc alone), and at ss_hot every point by the AM.

6.2 Model against the transistors
---------------------------------

The model was run at the band points of the ``ripple`` bench on the circuit
with the buffer bias trim of Section 6.3 (``signoff sim signoff/qvco.toml
model --corner C --at code=N --at vtune_v=V``, as ``make spur-check`` runs
it, extracted core), in the form with 18 ns sensitivity transients. The
transistor figures are those of one whole record of the ``ripple`` bench at
each corner on the same circuit (``signoff sim signoff/qvco.toml ripple
--corner C --at jobs=6``). The forms of the model and the points they were
chosen on are in "Design failures", Section 22.

.. list-table::
   :header-rows: 1
   :widths: 34 22 22 22

   * - Corner, point
     - Transistors, 0 / 1 kohm (dBc)
     - Model, 0 / 1 kohm (dBc)
     - Model minus transistors (dB)
   * - tt, code 12, 0.316 V
     - -42.12 / -42.09
     - -42.12 / -42.16
     - +0.00 / -0.07
   * - tt, code 12, 0.412 V
     - -46.92 / -46.58
     - -47.73 / -47.70
     - -0.81 / -1.12
   * - tt, code 12, 0.511 V
     - -48.21 / -47.75
     - -48.68 / -48.50
     - -0.47 / -0.75
   * - ss_hot, code 8, 0.408 V
     - -45.15 / -45.09
     - -44.10 / -44.16
     - +1.05 / +0.93
   * - ss_hot, code 8, 0.488 V
     - -45.68 / -45.64
     - -45.22 / -44.85
     - +0.46 / +0.79
   * - ss_hot, code 8, 0.568 V
     - -44.85 / -44.82
     - -44.87 / -44.53
     - -0.02 / +0.29

The model lies within 1.2 dB of the transistors in all 12 cases, inside the
3 dB that it is allowed. The plot below shows the tt cases across the band
(the ``ripple`` bench at tt and the ``model`` bench at its three points, as
``make plots`` runs them).

.. figure:: plot_spur_band.png
   :width: 90 %

   Larger supply sideband across the band at tt, code 12, transistors with
   a 0 and a 1 kohm tuning source and the model (extracted core, other
   blocks schematic).

6.3 Buffer bias trim
--------------------

The buffer tails (``M3`` of each buffer) were lengthened to 320u/1u and
their bias unit in the bias block (``M15``) to 8u/1u, which keeps the
mirror ratio of 40, and the PMOS mirror that feeds the bias unit (``M7``,
``M12``) was made 160u/4u. The longer tails have a lower output
conductance and more gate charge on ``vbuf``, and the larger PMOS pair
holds its gate to the supply, so the 20 MHz ripple on ``vbuf`` fell by
about half. The trim and the two that were not kept are recorded in "Design
failures", Section 24. The sidebands with the trim are listed below (the
zero-crossing fit over three ripple periods, ``signoff sim
signoff/qvco.toml ripple --corner C --at ripple_periods=3``, extracted core,
other blocks schematic), beside the fit over the same window of the records
of Section 6.1.

.. list-table::
   :header-rows: 1
   :widths: 28 24 24 24

   * - Corner, 0 / 1 kohm source
     - 2.40 GHz (dBc)
     - 2.44 GHz (dBc)
     - 2.48 GHz (dBc)
   * - tt, before
     - -41.32 / -41.36
     - -45.11 / -45.12
     - -46.56 / -46.49
   * - tt, trimmed
     - -42.21 / -42.22
     - -46.52 / -46.42
     - -48.15 / -47.86
   * - ss_hot, before
     - -43.93 / -43.93
     - -43.92 / -44.18
     - -43.21 / -43.39
   * - ss_hot, trimmed
     - -45.02 / -45.00
     - -45.63 / -45.77
     - -44.90 / -44.95

The spectrum over eight periods was taken from the 551 ns record of
``make ripple`` with the trim (``signoff sim signoff/qvco.toml ripple
--corner tt,ss_hot -j 2``). Only part of that run had finished when this
section was written, and its finished cases are listed below. The whole
records made later at each corner (Section 6.2) read the same spectrum
figures.

.. list-table::
   :header-rows: 1
   :widths: 40 20 20 20

   * - Corner, point
     - Source
     - Spectrum (dBc)
     - Fit (dBc)
   * - tt, 0.3159 V, 2393.2 MHz
     - 0 / 1 kohm
     - -42.12 / -42.09
     - -42.19 / -42.18
   * - tt, 0.4124 V, 2437.8 MHz
     - 0 ohm
     - -46.92
     - -46.40
   * - ss_hot, 0.4080 V, 2394.8 MHz
     - 0 / 1 kohm
     - -45.15 / -45.09
     - -44.87 / -44.82
   * - ss_hot, 0.4882 V, 2436.1 MHz
     - 0 ohm
     - -45.68
     - -46.03

The output AM fell from 0.74 to 0.53 % at tt and from 0.92 to 0.74 % at
ss_hot, and the FM changed little. The -46 dBc design target is now met at the
upper two points at tt and missed by 3.8 dB at the low band edge at tt,
where 206 kHz of FM alone gives -45.7 dBc, and by 0.2 to 1.1 dB at
ss_hot, where the AM still sets the sideband. The buffer trim
moved the rows at tt only a little: ``function`` read 2437.3 MHz, 59.00 dB
and 11.82 mA, ``tuning`` 2373.5 and 2517.0 MHz and 12.79 MHz/V, and
``startup`` 628.9 mV and 12.3 ns (one run each of ``signoff sim
signoff/qvco.toml BENCH --corner tt``, extracted core). The table of
electrical characteristics (Section 2) comes from the later CI run with the
trim and the drawn cells.

.. figure:: plot_ripple.png
   :width: 90 %

   Output spectrum at tt with 10 mV of 20 MHz on the supply (``make
   plots``, the ``ripple`` bench, extracted core).

6.4 The drawn cells
-------------------

With the four cells extracted, the ``model`` bench's worst point at ss_hot
moved to mid-band, where it reads -42.13 dBc (CI run). One ``ripple`` run
of the transistors at that point (ss_hot, code 8, 0.5114 V) read
-42.43 dBc with a 0 ohm and -42.57 dBc with a 1 kohm tuning source, with
144 kHz of FM and 0.75 % of output AM, against the model's -42.27 and
-42.13 dBc and 153 kHz at its own mid-band point, 0.507 V, in the CI run. The
drawn bank's smaller sensitivity to ``voff`` no longer cancels part of the
varactor terms there ("Design failures", Section 29). No other point was
run on the transistors with the drawn cells.

7 Phase noise
=============

The phase noise at 1 MHz offset is an estimate of the model, not a
simulation, because ngspice has no periodic noise analysis and its devices
are silent in transient. It is the sum of two terms that are taken as
uncorrelated: a Leeson term for the noise of the core's devices, and the
frequency modulation by the noise on the bias nodes of the varactors.

7.1 Core devices
----------------

The ``model`` bench takes the noise factor F from ``.noise`` of a
switching device, a coupling device and the tail at 16 phases of the
model's waveforms, referred to the I tank's differential port and averaged
over the period without weighting by where in the cycle the noise falls,
against the tank's own 4kTG. The loaded Q is w C / G of the tank fit at the
model's frequency, and the swing is the transistors' peak differential tank
swing from the bench's own transient:

::

    L(1 MHz) = 10 log10( 2 F k T / P (1 + (f0 / (2 Q 1 MHz))^2) ),  P = A^2 G / 2

The figures below come from the CI run (model, extracted cells). Flicker
noise and its up-conversion are not in the estimate.

The Leeson term at each corner is listed below.

.. include:: model_tables.rst
   :start-after: .. leeson begin
   :end-before: .. leeson end

7.2 Varactor bias network
-------------------------

Each varactor gate is held at ``vvar`` through 20 kohm, and the shared
channel node is fed from ``vtune`` through 4 kohm. The thermal noise of
these resistors, of the tuning source and of ``vvar`` moves the varactors'
bias and so the frequency. A node x with the noise density v_x and the
frequency sensitivity K_x gives

::

    L(f_m) = (K_x v_x)^2 / (2 f_m^2),  f_m = 1 MHz

K_x is the oscillating transistors' own sensitivity from the sensitivity
runs (Section 5.2). The noise comes from ``.noise`` of the whole circuit with
``en`` high at the model's point. The four gate nodes and the channel node
are summed into one frequency output through noiseless controlled sources,
so each device's share includes its path to the other varactor terminal,
and ngspice lists it apart. Each gate takes a quarter of the four-gate
sensitivity. One gate moves its own tank half as far as the tank's two gates
together, and the coupled cores follow the mean of their two tanks.
A scratch run of the sensitivity transients at tt with one gate moved
(extracted core) gave 0.251 of the four-gate figure for the ``ip`` gate and
0.261 for the ``qp`` gate. The run is made with a 0 ohm and a 1 kohm tuning
source, and ``model.pn_1mhz_dbc_hz`` is the larger total. A copy of the gate
resistor and of the tuning resistor in the same run is checked against
4kTR, and the bench stops if either is off by more than 3 %. At tt the
copies read 19.78 kohm with 18.11 nV/rtHz and 3.98 kohm with
8.12 nV/rtHz, which is 4kTR.

The terms at tt are listed below, from the CI run (model, extracted cells,
the model's mid-band point).

.. include:: model_tables.rst
   :start-after: .. noise_parts begin
   :end-before: .. noise_parts end

The gate resistors and the tuning resistor give about the same share, and
together they raise the phase noise by about 10 dB over the Leeson term,
so the total misses the stretch row's -110 dBc/Hz at tt. The
gate node's own pole filters each gate resistor, and its share on the
channel node, whose sensitivity has the opposite sign, cancels part of it.

The figures at each corner in the same CI run are listed below.

.. include:: model_tables.rst
   :start-after: .. noise_corners begin
   :end-before: .. noise_corners end

The bias network sets the figure at every corner, and it is worst at ss_hot,
where the resistors are hottest and largest and the sensitivities highest.
The stretch row's -110 dBc/Hz is met only at ff_cold. The 4kTR check held at
every corner.

The noise is taken at the operating point with ``en`` high, which does not
oscillate, so the varactors' filtering of the bias noise uses their
capacitance at the bias point and not its average over the swing. The
low-frequency noise of ``vtail``, ``voff`` and the tail current, and the
reference current's own noise (the bench's source is ideal), are not in the
estimate.

8 Layout
========

Every leaf cell is placed by one Magic Tcl script in ``layout/`` from the
kit's own device generators, with the drawing helpers of
``layout/draw.tcl`` and no general router. The bank and the buffer are each
one cell, instanced once for I and once for Q at the top level, so the two
copies are equal by construction. The top level itself is hand-written SPICE
with the four lumped coils and is not drawn.

8.1 Core
--------

The core is placed by one Magic Tcl script (``layout/qvco_core.tcl``) from
the kit's own device generators, and a KLayout step adds the EXTBlock layer
over the rppd resistors, which Magic's GDS lacks (``make layout``). The I and
Q halves are mirrored about the vertical axis. From the bottom up, the core
holds these regions:

- the tail row, 14 tail units and 4 switch units split evenly about the axis
  as a common centroid, so both halves see the same source resistance
- the pair rows, one per half, with the switching units as ABBA ABBA and the
  coupling units as ABBA, dummies at both ends, and the four lag resistors in
  the gap at the axis
- the four coupling MIMs, the tuning MIM to ``vdd`` on the axis and the
  varactor gate resistors at the sides
- the varactors, in two back-to-back rows per half as a 2 x 2 common centroid
- the tuning MIM to ``vss`` and the tuning resistor at the top

The tail and tank straps carry up to 7 mA. At 105 C Metal2 to Metal5 are
rated for 2 mA/um and each via cut for 0.4 mA (SG13G2 process specification,
maximum current densities), so these straps are 4 um of Metal3. Each lag
resistor takes the other core's tank node on a Metal5 track. The ``vss``
spines and substrate tie strips run along the edges, and every port is
labelled on metal in the top cell.

In the CI run of ``signoff run signoff/qvco_core.toml`` the core had no DRC
violation, matched its schematic in LVS with 29 devices and 10 ports, and
measured 47465 um2. Its extraction added 1884 fF of wiring capacitance, about
180 fF of it on each tank node ("Design failures", Section 14). In the same
run ``make rules`` found no violation of LU.b or of the wide-metal spacing
rules on the core's GDS, with the N+ area farthest from a substrate tie lying
16.37 um from it. The layout is shown below.

.. figure:: qvco_core_layout.png
   :width: 90 %

   The drawn core (``make layout-png``, from the GDS of ``make layout``).

8.2 Bank
--------

The bank's tp and tn halves are mirror images about the vertical axis. The
switches sit on the axis, one row per bit and four 32 um units per row at
most, so bit 4 takes four rows, bit 3 two and bits 0 to 2 one each. The
5.67 um unit MIMs of each bit stand beside its own switch row, 2^k of them
on each side for bit k, and the two fixed MIMs sit at the top. The top
plates of each side share one TopMetal1 sheet, which is the tank port, so
both ports are reached by routes of equal length. Each switch row's drain
strips leave as two combs, the ``na`` side upward and the ``nb`` side
downward, on Metal2 and Metal3 buses that never run side by side, because
wiring across an open switch lowers the bit's step and Q ("Design
failures", Section 26). The gate drivers of the five bits stand in one row
at the bottom, and the hold resistors lie under the lower unit MIMs.

.. figure:: qvco_bank_layout.png
   :width: 60 %

   The drawn bank (``make layout-png``).

8.3 Buffer
----------

The buffer's differential pair and its two rppd load resistors are mirrored
about the vertical axis, with the pair's two devices of six 5 um fingers
beside the axis. The tail is split into two halves of 20 fingers, one on
each side of the axis, so its centre lies on the axis. The input coupling
MIMs and the rhigh bias resistors are placed outward from the axis, the
inputs arrive on Metal5 and the other ports are labelled on Metal3.

.. figure:: qvco_buffer_layout.png
   :width: 60 %

   The drawn buffer (``make layout-png``).

8.4 Bias block
--------------

The PMOS mirror of the bias block (M7 and M12, 160 um each at 4 um length)
shares one diffusion. Its eight drain strips run ABBAABBA between the
sources, each serving two fingers, with a two-finger dummy tied to ``vdd``
at each end, and its well has N+ ties below and above. The 640 um by 10 um
filter device is two rows of 16 fingers between substrate ties and takes
most of the area. The four rppd resistors stand in a column at the left
edge, the two MIMs beside the mirror and the small devices in one row above
it.

.. figure:: qvco_bias_layout.png
   :width: 70 %

   The drawn bias block (``make layout-png``).

8.5 Areas and the rows of each cell
-----------------------------------

The size of each drawn cell, read from its GDS, and the wiring capacitance of
its extraction in the CI run are given below. The drawn cells of the whole
circuit take 91725 um2, with the bank and the buffer counted twice. The coils
and the wiring between the cells are not drawn.

.. list-table::
   :header-rows: 1
   :widths: 20 25 20 15 20

   * - Cell
     - Size (um)
     - Area (um2)
     - Instances
     - Wiring (fF)
   * - ``qvco_core``
     - 211.36 x 224.57
     - 47465
     - 1
     - 1884
   * - ``qvco_bank``
     - 82.56 x 116.48
     - 9617
     - 2
     - 612
   * - ``qvco_bias``
     - 185.31 x 101.25
     - 18763
     - 1
     - 1148
   * - ``qvco_buffer``
     - 62.46 x 50.14
     - 3132
     - 2
     - 213

Each of the bank, the bias block and the buffer is signed off alone by its
own configuration (``signoff/qvco_bank.toml``, ``signoff/qvco_bias.toml`` and
``signoff/qvco_buffer.toml``) with one locked row, and the cells that its
bench borrows are extracted too. The bank's bench drives one bank
differentially through 200 ohm per side at a common mode of VDD, with
``voff`` from the bias block, and takes the admittance that closing bit 2, 3
or 4 adds at 2.44 GHz. The bias block's bench loads it with the core's tail
and enable switch, two buffers and the MIMs of ``vvar`` and ``voff``, and
compares two enabled copies at 50 mV either side of the corner's VDD. The
buffer's bench drives one buffer at 2.48 GHz with 0.3 V per side in
opposite phase through 100 ohm per side, into 100 fF per side. The figures
of the CI run on the extracted cells are given below.

.. list-table::
   :header-rows: 1
   :widths: 28 14 12 12 12 12 10

   * - Cell, row
     - Limit
     - tt
     - ss_cold
     - ss_hot
     - ff_cold
     - Status
   * - ``qvco_bank``, ``bank_q``
     - at least 50
     - 87.43
     - 67.89
     - 53.97
     - 127.9
     - met
   * - ``qvco_bias``, ``bias_vvar`` (mV/V)
     - at most 15
     - 6.237
     - 13.266
     - 12.864
     - 3.312
     - met
   * - ``qvco_buffer``, ``buffer_swing`` (mV)
     - at least 300
     - 590.5
     - 616.8
     - 585.1
     - 598.5
     - met

Each cell had no DRC violation and matched its schematic in LVS, and its
planted layout fault was caught by LVS: the tp-side plates of bit 2 joined
to the tn side's switch node (``tests/faults/bank_bit_route.patch``),
the outp load resistor moved onto the outn bus
(``tests/faults/buffer_load_swap.patch``), and the mirror's gate straps moved
to the wrong band (``tests/faults/bias_mirror_gate.patch``). ``make rules``
found no violation of LU.b or the wide-metal spacing rules on any cell. The
bias block's slope is negative at every corner, and its extracted figures
equal the schematic's to four digits, because its bench is a DC one. The
bank's margin is smallest at ss_hot, where the switches' on-resistance sets
most of the loss.

8.6 Figures moved by drawing the cells
--------------------------------------

The table below sets the worst figure of each row of the whole circuit in
the CI run on the four extracted cells beside the same figure in the last
CI run before the bank, bias block and buffers were drawn, when they were
schematics with estimated wire loads and the core was already extracted.
Both runs are sign-off runs of ``signoff/qvco.toml`` at the four corners.
The bank's extraction adds capacitance, so every corner's covering code and
tuning voltage moved, and the figures that depend on the point moved with
them.

.. list-table::
   :header-rows: 1
   :widths: 28 24 24 24

   * - Row
     - Schematic blocks
     - Extracted cells
     - Move
   * - ``function_typ`` (MHz)
     - 2437.3 (tt)
     - 2441.1 (tt)
     - +3.8
   * - ``function_quadrature`` (dB)
     - 57.521 (ss_cold)
     - 57.683 (ss_cold)
     - +0.16
   * - ``band_low`` (MHz)
     - 2379.5 (ff_cold)
     - 2382.8 (ff_cold)
     - +3.3
   * - ``band_high`` (MHz)
     - 2502.9 (ff_cold)
     - 2498.7 (tt)
     - -4.2
   * - ``imrr`` (dB)
     - 36.093 (ss_cold)
     - 36.044 (ss_cold)
     - -0.05
   * - ``imrr_mismatch`` (dB)
     - 33.399 (tt sample 2)
     - 35.482 (tt sample 18)
     - +2.08
   * - ``pushing`` (MHz/V)
     - 17.677 (ss_cold)
     - 13.436 (ss_hot)
     - -4.24
   * - ``spur`` (dBc)
     - -43.866 (ss_hot)
     - -42.131 (ss_hot)
     - +1.74
   * - ``swing`` (mV)
     - 569.86 (ss_hot)
     - 560.48 (ss_hot)
     - -9.4
   * - ``startup_time`` (ns)
     - 16.772 (ss_hot)
     - 18.005 (ss_hot)
     - +1.23
   * - ``sequence``
     - 1
     - 1
     - none
   * - ``supply_current`` (mA)
     - 11.816 (tt)
     - 11.816 (tt)
     - none
   * - ``model_agreement`` (dB)
     - 1.417 (ss_hot)
     - 1.485 (ss_hot)
     - +0.07
   * - ``phase_noise`` (dBc/Hz)
     - -106.47 (ss_hot)
     - -106.45 (ss_hot)
     - +0.02
   * - ``noise_live`` (uA)
     - 10.421
     - 10.421
     - none
   * - ``sequence_recovery``
     - 1
     - 1
     - none

The largest moves are the pushing, which fell by 2.8 to 5.0 MHz/V at tt,
ss_cold and ss_hot and rose by 0.76 MHz/V at ff_cold, and the spur at
ss_hot, which rose by 1.74 dB as its worst point moved to mid-band (Section
6.4). Across the corners the spur fell by 2.29 dB at tt, 1.21 dB at ss_cold
and 0.62 dB at ff_cold. The band edges moved by up to 18.3 MHz at tt
(2517.0 to 2498.7 MHz), where the covering code moved from 12 to 13. The
swing fell by 3.7 to 9.4 mV and the start-up time rose by 0.4 to 2.1 ns.

9 Figures
=========

The figures of the datasheet and the commands that make them are listed
below. The plots were drawn before the bank, bias block and buffer were
drawn, from runs at tt on the extracted core with the other blocks as
schematics with estimated wire loads, and were not drawn again. Every plot was drawn from runs of the circuit
with the buffer bias trim of Section 6.3.

.. list-table::
   :header-rows: 1
   :widths: 30 30 40

   * - File
     - Content
     - Made by
   * - ``doc/plot_tuning.png``
     - tuning curves of several bank codes
     - ``make plots`` (the ``curves`` bench at tt, then ``python3 -m
       qvco.plots build/plots``)
   * - ``doc/plot_imrr_band.png``
     - IMRR across the band with the covering code
     - the same ``curves`` run
   * - ``doc/plot_startup.png``
     - start-up after the enable edge
     - ``make plots`` (the ``startup`` bench at tt)
   * - ``doc/plot_ripple.png``
     - output spectrum with 10 mV of 20 MHz on the supply
     - ``make plots`` (the ``ripple`` bench at tt)
   * - ``doc/plot_spur_band.png``
     - supply spur across the band, transistors and model
     - ``make plots`` (the ``ripple`` bench at tt, then the ``model`` bench
       at each of its band points)
   * - ``doc/qvco_core_layout.png``, ``qvco_bank_layout.png``,
       ``qvco_buffer_layout.png``, ``qvco_bias_layout.png``
     - layouts of the drawn cells
     - ``make layout-png``
   * - ``doc/qvco_core_schematic.png``
     - schematic of the core, I half left, Q half right, tail below
     - ``make schematic-png`` (xschem's SVG, converted by ``rsvg-convert``)

10 What was simulated and what was not
======================================

Every transistor row of the whole circuit was simulated in ngspice at the
corners that it names, on the four extracted leaf cells. The following were
not simulated, or only in part:

- Periodic noise. ngspice has no periodic noise analysis and its devices are
  silent in transient, so no run gives phase noise. The transient benches
  start the oscillation from seeded noise current sources at the tank nodes
  (``benches/start_noise.spice``), and the model's sensitivity runs from a
  decaying burst.
  The phase noise is the model's estimate, a Leeson term for the core's
  devices and the frequency noise of the varactor bias network (Section 7).
- The coils. Each is a lumped model of 3.0 nH with a series resistance for a
  Q of 10 at 2.44 GHz and 27 C, rising by 0.39 %/K. The coil is not drawn or
  extracted, so its capacitance and its coupling to the core are in no run.
- Wire resistance. The cells are extracted with their capacitance only, so
  the resistance of their straps is in no run.
- The top level. The wiring between the cells, and the cells' coupling to
  one another and to the coils, is in no run, because the top level is
  hand-written SPICE and not drawn.
- The tuning port's pole, which is a hand estimate (Section 3.1).
- Runs outside the sign-off on the drawn cells. ``make ripple``, ``make
  sweep``, ``make split``, the plots, the 20-sample mismatch run at ss_cold
  and the block testbenches at the corner crossings were run before the
  bank, bias block and buffers were drawn, and only one ripple point
  (Section 6.4) was run again on the drawn cells.
- A plot of the spur across the band at ss_hot. Only the tt cases are
  plotted (Section 6.2).
- Mismatch scaling of a kit device with m set. The kit's mismatch library
  divides the spread by the square root of m as for separate units, and this
  was read, not compared by simulation.

The items still open in ``signoff/pending`` are listed below with their
reasons.

.. list-table::
   :header-rows: 1
   :widths: 34 66

   * - Item
     - Reason
   * - ``qvco_core:spec:core_lu_b``, ``core_m1_wide_space``,
       ``core_mx_wide_space``, ``core_m_10um_space`` and
       ``core_tm2_wide_space``
     - The sign-off tool refuses their bench, because it reads the drawn GDS
       and no netlist. ``make rules`` runs the same check on the GDS in CI
       and fails on any violation.
   * - ``model_frequency``
     - The model's frequency lies within 0.5 % of the transistors' at the
       ``agree`` point of every corner, but not at every point: at ff_cold
       it read 0.61 % high at code 18, 0.387 V, and the ``model`` bench's
       mid-band point reads 0.59 % against its held-bias runs (Section 5.3,
       "Design failures", Section 21).
   * - ``model_split``
     - The model reads the shared tail of ``make split`` at tt 2.25 dB
       below the transistors (Section 5.4), against the 2 dB asked.
       Attempts in "Design failures", Section 21.
   * - ``ripple_margin``
     - ``make ripple`` misses the -46 dBc design target (Sections 6.1 and
       6.4), by most at ss_hot mid-band on the drawn cells (-42.43 dBc).
       The specification's -40 dBc is met on the transistors.
   * - ``imrr_margin``
     - The ``iq`` bench reads 36.04 dB at ss_cold in the CI run (extracted
       cells) against the 38 dB design target, and a 20-sample mismatch run
       at ss_cold (extracted core, other blocks schematic, outside CI)
       31.78 dB at its worst sample against 35 dB. The specification's
       30 dB is met.
   * - ``phase_noise_stretch``
     - The stretch row ``phase_noise`` is met only at ff_cold (-111.30
       dBc/Hz) and reads -106.45 dBc/Hz at ss_hot in the CI run (model,
       extracted cells). The varactor bias network sets it (Section 7.2).
