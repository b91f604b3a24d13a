.. ============================================================================
.. imrr_sweep.rst   IMRR of the core against coupling lag and ratio
.. ============================================================================

=========================================
IMRR sweep of the coupling in the core
=========================================

1 Coupling of the core
======================

The I and Q cores share one tail. Each tank node has a switching device and
a coupling device whose sources meet at the tail, and the gate of each
coupling device is driven from the other core through an rppd resistor of
width 2 um. The RC lag of that resistor and the coupling device's gate makes
the Q-leading mode decay, so a start in the wrong sequence recovers, but it
also adds a phase error that lowers the image rejection (IMRR). The core
uses 125 ohm (l = 0.69 um) and a coupling ratio of 0.61 (coupling devices of
88 um against switching devices of 144 um). The design target is an IMRR of
at least 38 dB at every corner on the schematic.

The sweep varies the gate resistor and the coupling ratio, which Section 4
of the letter on the IQ accuracy of a quadrature-coupled LC-VCO whose I and
Q cores share the current-source transistor names as the sizing that sets
the phase error. The tail current (Section 3 of the letter) is not varied.

2 Sizings
=========

The ratio is changed at the same total width of switching and coupling
device on each tank node (232 um), so the load on the tank stays nearly
constant, and each device keeps its number of fingers. The rppd length
follows from 260 ohm/sq plus 71 ohm um for the two heads, which gives
250 ohm at 1.65 um, and is rounded to 0.01 um. The shortest rppd allowed is
0.5 um, about 100 ohm at a width of 2 um, so lower values are refused. The
cases are listed below, and every one is applied to all four tank nodes.
``r125_m061`` is the core as drawn, and ``r250_m045`` is the earlier sizing.

.. list-table::
   :header-rows: 1
   :widths: 16 14 14 12 22 22

   * - Case
     - Gate resistor (ohm)
     - rppd l at w = 2 um (um)
     - Coupling ratio
     - Switching device W (um), fingers
     - Coupling device W (um), fingers
   * - ``r125_m061``
     - 125
     - 0.69
     - 0.61
     - 144, 32
     - 88, 16
   * - ``r250_m045``
     - 250
     - 1.65
     - 0.45
     - 160, 32
     - 72, 16
   * - ``r105_m061``
     - 105
     - 0.53
     - 0.61
     - 144, 32
     - 88, 16
   * - ``r125_m070``
     - 125
     - 0.69
     - 0.70
     - 136.47, 32
     - 95.53, 16

3 Testbenches
=============

Every IMRR run is a 45 ns transient of the whole QVCO from its operating
point at code 16 and 0.55 V on ``vtune``. A square kit MIM of 0.5 % of the
differential tank capacitance is placed across the I tank. The capacitance
is fitted from an .ac of the I tank with ``en`` low on the core as drawn,
1.2631 pF at tt and 1.3427 pF at ss_cold. IMRR and frequency are taken from
the last 20 cycles of I after 30 ns. The split-tail copy of the core has the
tail in two equal halves, one for each core.

A wrong start is driven by the decaying 2.30 GHz burst of the ``wrong_start``
bench, which forces Q to lead I, without the extra capacitor. The run lasts
80 ns, and a case recovers when I leads Q by 90 +- 5 degrees in each of the
last 20 cycles after 55 ns.

4 Results
=========

Every figure below comes from one run of ``make sweep``, that is ``signoff
sim signoff/qvco.toml sweep --corner tt,ss_cold --schematic``, on the
schematic netlists. The run allows eight transients at each corner, so split
tails were run for the core as drawn only, and the wrong start was not run
for the earlier sizing. The frequency is that of the shared-tail run.

.. list-table::
   :header-rows: 1
   :widths: 14 10 10 10 10 10 10 13 13

   * - Case
     - IMRR tt, shared (dB)
     - IMRR tt, split (dB)
     - IMRR ss_cold, shared (dB)
     - IMRR ss_cold, split (dB)
     - f tt (MHz)
     - f ss_cold (MHz)
     - Recovers at tt
     - Recovers at ss_cold
   * - ``r125_m061``
     - 42.08
     - 51.74
     - 38.71
     - 53.27
     - 2620.8
     - 2533.8
     - yes
     - yes
   * - ``r250_m045``
     - 38.45
     - not run
     - 34.39
     - not run
     - 2574.8
     - 2491.2
     - not run
     - not run
   * - ``r105_m061``
     - 42.61
     - not run
     - 39.25
     - not run
     - 2625.2
     - 2538.1
     - yes
     - yes
   * - ``r125_m070``
     - 42.71
     - not run
     - 39.10
     - not run
     - 2633.2
     - 2543.8
     - yes
     - yes

The bank's fixed plate is sized for the extracted core, whose wiring adds
about 180 fF to each tank node, so on the schematic code 16 at 0.55 V runs
above the 2400 to 2480 MHz band. These figures compare sizings at one code
and do not replace the ``iq`` bench at the band's ends.

5 Findings
==========

5.1 Split tails
---------------

For the core as drawn the split tails win at both corners, by 9.7 dB at tt
and by 14.6 dB at ss_cold. The split tails gain 1.5 dB from tt to ss_cold,
while the shared tail loses 3.4 dB. Split tails were not run at the other
sizings, so the gap there is not known.

5.2 Gate lag and coupling ratio
-------------------------------

The core as drawn gains 3.6 dB at tt and 4.3 dB at ss_cold over the earlier
sizing, which misses the 38 dB target at ss_cold by 3.6 dB. From there,
105 ohm in place of 125 ohm adds 0.5 dB at both corners, and a ratio of 0.70
in place of 0.61 adds 0.6 dB at tt and 0.4 dB at ss_cold. Less lag and more
coupling both raise the frequency at code 16, by up to 58 MHz at tt and
53 MHz at ss_cold from the earlier sizing, which the bank code must absorb.

5.3 Best shared-tail sizing that recovers
-----------------------------------------

Every case run from a wrong start recovered at both corners. The best at
ss_cold, the limiting corner, is ``r105_m061`` with 39.25 dB (42.61 dB at
tt), and ``r125_m070`` follows within 0.2 dB with 39.10 dB (42.71 dB at
tt). Note that ``r105_m061`` has its resistor 0.03 um above the shortest
rppd, and a wrong start reads only whether the run recovered, not by how
much. The core as drawn has 0.7 dB above the target at ss_cold, before
layout and mismatch.

6 Mismatch of the extracted core at ss_cold
===========================================

The core as drawn was run with mismatch on the extracted core at ss_cold,
in 20 fixed-seed samples of ``signoff sim signoff/qvco.toml iq_mismatch
--corner ss_cold --samples 20``. The bench puts a fixed 2.12 um MIM across
the I tank at code 16 and 0.55 V. The IMRR of the samples is given below.

.. list-table::
   :header-rows: 1
   :widths: 40 20 40

   * - Figure
     - IMRR (dB)
     - Sample
   * - Worst sample
     - 31.78
     - 2
   * - Best sample
     - 43.43
     - 12

Every sample ended with I leading Q, between 2356.6 and 2359.2 MHz, and
every sample is above 30 dB. The run took 262 s of wall time, and each
sample 55 to 123 s on one thread.
