.. ============================================================================
.. corner_crossings.rst   leaf cell testbenches at the corner crossings
.. ============================================================================

==================================
Corner crossings of the leaf cells
==================================

1 Corners
=========

The bias block, the bank and the buffer are simulated as schematics with
estimated wire loads, and the core as its extracted layout with capacitance,
each in its own testbench. They are run at the four corners of the whole
circuit and at four crossings that the specification's ranges allow.
The crossings put slow MOS at cold and high supply, fast MOS at hot and low
supply, and each MOS corner against the opposite passive corner. The corners
are listed below.

.. list-table::
   :header-rows: 1
   :widths: 24 12 12 12 40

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
   * - ``x_ss_cold_high``
     - ss
     - 1.32
     - -40
     - wcs
   * - ``x_ff_hot_low``
     - ff
     - 1.08
     - 105
     - bcs
   * - ``x_ss_hot_bcs``
     - ss
     - 1.08
     - 105
     - bcs
   * - ``x_ff_cold_wcs``
     - ff
     - 1.32
     - -40
     - wcs

2 Requirements
==============

Each block must hold the following at every corner.

.. list-table::
   :header-rows: 1
   :widths: 14 86

   * - Block
     - Requirement
   * - bias
     - ``vvar`` at least 200 mV from both rails at 1.08 V. ``vbuf`` and the
       tail current within 1 % of their final values 60 ns after the enable
       edge. ``vcmb`` 0.1 to 0.2 V below VDD. ``vvar`` and ``voff`` move by
       less than 25 mV/V with VDD, the share of each in the pushing budget.
       ``vvar`` noise at most 8 nV/rtHz at 1 MHz.
   * - bank
     - On-state Q of a closed bit at least 50, and capacitance that rises with
       every code step.
   * - buffer
     - 400 mV peak differential as design target and at least 300 mV into
       100 fF per side, with the tail keeping at least 90 % of its current.
   * - core
     - IMRR at least 30 dB with 0.5 % of the differential tank capacitance
       added across the I tank, and I leading Q by 90 degrees over the last
       20 cycles.

The bias testbench feeds 50 uA into ``ibias`` from an ideal current and loads
``vtail`` with the core's 140-finger tail and its 840 um source switch (56
fingers of 15 um), driven by ``en``. The supply slopes are taken between two
enabled copies of the block at 50 mV either side of the corner's VDD. The bank
and buffer testbenches take ``voff``, ``vcmb`` and ``vbuf`` from the bias
block at the same corner. The buffer is driven from the tank nodes through 230
ohm with 0.3 V and 0.5 V peak per side at 2.44 GHz, next to a second buffer
driven in quadrature.

The core testbench runs the core alone from its own 50 uA reference, one tail
finger over a copy of the switch, with ``vvar`` held at 0.72 V and ``vtune``
at 0.55 V through 1 kohm. Each tank has a lumped coil of Q 10 at 2.44 GHz, and
each tank node a MIM for bank code 16 and one for the buffer input. The
figures come from the last 20 cycles of a 45 ns run. The core's frequency and
swing are recorded only, because band and swing are required of the whole
circuit.

3 Results
=========

Every bias, bank and buffer figure in the table below comes from one run of
``signoff sim benches/blocks/blocks.toml bank_ac bank_tran bias_en
bias_noise buffer_tran`` over the eight corners, made after ``voff`` was
taken from the reference input node. The core figures come from the earlier
run of the ``core`` bench; the core and its testbench, which has its own
reference, did not change since. The
bias, bank and buffer figures are from schematic netlists, with the bank
merged per bit and the bias block switched at the tail source through the
840 um switch. The bank has the 19.95 um fixed plate of Design failures,
section 14. The core figures are from the extracted core with the 125 ohm
coupling-gate resistors and the 0.61 coupling ratio of the IMRR sweep. Figures that miss
their requirement are marked with an asterisk.

.. list-table::
   :header-rows: 1
   :widths: 8 10 22 7 7 7 7 8 8 8 8

   * - Block
     - Bench
     - Figure
     - tt
     - ss_cold
     - ss_hot
     - ff_cold
     - x_ss_cold_high
     - x_ff_hot_low
     - x_ss_hot_bcs
     - x_ff_cold_wcs
   * - bias
     - ``bias_en``
     - ``vvar`` (V)
     - 0.722
     - 0.795
     - 0.801
     - 0.654
     - 0.793
     - 0.648
     - 0.771
     - 0.682
   * - bias
     - ``bias_en``
     - ``vvar`` to the nearer rail (mV)
     - 478
     - 285
     - 279
     - 654
     - 527
     - 432
     - 309
     - 638
   * - bias
     - ``bias_en``
     - ``voff`` (V)
     - 0.727
     - 0.796
     - 0.804
     - 0.659
     - 0.794
     - 0.664
     - 0.773
     - 0.689
   * - bias
     - ``bias_en``
     - ``vcmb`` below VDD (mV)
     - 144
     - 131
     - 148
     - 142
     - 137
     - 143
     - 122
     - 172
   * - bias
     - ``bias_en``
     - tail current (mA)
     - 6.63
     - 6.55
     - 6.55
     - 6.70
     - 6.53
     - 6.66
     - 6.56
     - 6.69
   * - bias
     - ``bias_en``
     - ``vbuf`` within 1 % after the edge (ns)
     - 22.1
     - 21.9
     - 28.5
     - 18.8
     - 19.8
     - 26.7
     - 27.6
     - 19.0
   * - bias
     - ``bias_en``
     - tail current within 1 % after the edge (ns)
     - 17.3
     - 15.5
     - 20.0
     - 15.5
     - 15.3
     - 20.8
     - 20.3
     - 15.4
   * - bias
     - ``bias_en``
     - ``voff`` back within 1 % after the edge (ns)
     - 0
     - 0
     - 0
     - 0
     - 0
     - 45
     - 33
     - 0
   * - bias
     - ``bias_en``
     - ``vvar`` slope (mV/V)
     - -6.2
     - -13.3
     - -12.9
     - -3.3
     - -5.0
     - -7.4
     - -13.0
     - -3.2
   * - bias
     - ``bias_en``
     - ``voff`` slope (mV/V)
     - -6.4
     - -13.4
     - -13.1
     - -3.4
     - -5.0
     - -8.2
     - -13.2
     - -3.4
   * - bias
     - ``bias_noise``
     - ``vvar`` noise at 1 MHz (nV/rtHz)
     - 1.77
     - 1.48
     - 1.94
     - 1.62
     - 1.48
     - 2.18
     - 2.17
     - 1.46
   * - bank
     - ``bank_ac``
     - node capacitance, code 0 and 31 (pF)
     - 1.165, 2.263
     - 1.249, 2.486
     - 1.250, 2.487
     - 1.079, 2.040
     - 1.249, 2.486
     - 1.079, 2.041
     - 1.078, 2.040
     - 1.251, 2.486
   * - bank
     - ``bank_ac``
     - smallest and largest step (fF)
     - 34.5, 38.3
     - 38.9, 42.9
     - 38.9, 42.8
     - 30.2, 33.7
     - 38.9, 42.9
     - 30.2, 33.6
     - 30.2, 33.8
     - 38.9, 42.7
   * - bank
     - ``bank_ac``
     - Q of a closed bit 4
     - 98
     - 77
     - 62
     - 139
     - 111
     - 82
     - 74
     - 112
   * - bank
     - ``bank_ac``
     - Q at code 31
     - 190
     - 150
     - 121
     - 260
     - 213
     - 161
     - 147
     - 214
   * - buffer
     - ``buffer_tran``
     - swing at 0.3 V and 0.5 V input (mV)
     - 575, 630
     - 582, 625
     - 558, 621
     - 586, 644
     - 628, 678
     - 504, 575
     - 504, 553
     - 636, 710
   * - buffer
     - ``buffer_tran``
     - tail current at rest (mA)
     - 1.99
     - 1.80
     - 1.82
     - 2.20
     - 2.00
     - 1.98
     - 1.82
     - 2.18
   * - buffer
     - ``buffer_tran``
     - tail current kept at 0.5 V input (%)
     - 102.8
     - 105.4
     - 103.9
     - 102.2
     - 103.5
     - 101.8
     - 103.7
     - 101.9
   * - core
     - ``core``
     - frequency (MHz)
     - 2491.8
     - 2421.3
     - 2414.2
     - 2577.3
     - 2423.2
     - 2556.0
     - 2580.9
     - 2408.0
   * - core
     - ``core``
     - I and Q swing (mV)
     - 753, 758
     - 872, 876
     - 594, 607
     - 838, 841
     - 905, 909
     - 593, 599
     - 653, 662
     - 820, 823
   * - core
     - ``core``
     - IMRR (dB)
     - 38.6
     - 36.0
     - 37.9
     - 39.8
     - 36.3
     - 40.8
     - 40.0
     - 37.9
   * - core
     - ``core``
     - I leads Q
     - 1
     - 1
     - 1
     - 1
     - 1
     - 1
     - 1
     - 1

Every requirement is held at every corner.
The lowest buffer swing is at ``x_ff_hot_low`` and ``x_ss_hot_bcs``, where
the load resistors are at their low corner, and the lowest bank Q is at
``ss_hot``, not at a crossing. The tail current reaches 90 % of its final
value within 8.3 to 10.3 ns of the edge, and ``vvar`` never leaves its 1 %
band. The core's IMRR is lowest, 36.0 dB, at ``ss_cold``, and its phase
is 88.2 to 89.4 degrees.

4 Findings
==========

4.1 ``vvar`` supply slope
-------------------------

The diode's replica of the tail switch has its gate at VDD, so its drop falls
as VDD rises and ``vvar``, which sits above it, falls with it. With the tail
switch at 840 um and every replica three times wider (6 um under the diode),
the slope is -3.2 to -13.3 mV/V, inside the 25 mV/V budget at every corner.
It is largest at ``ss_cold``, ``ss_hot`` and ``x_ss_hot_bcs``, the slow
corners at 1.08 V, where the switch has the least gate drive. With the
narrower switches the same testbench gave -11.5 to -51.5 mV/V (Design
failures, section 12). ``vvar`` now sits 9 to 19 mV lower than it did with
the narrower switches, and the tail current is 6.53 to 6.70 mA.

4.2 ``voff`` after the enable edge
----------------------------------

When the tail switch closes, the tail's source falls and pulls the diode node
down by 168 to 214 mV through the tail's gate capacitance. The diode node is
back within 1 % after 11 to 16 ns. ``voff`` is a filtered copy of the
reference input node (26 kohm and 1 pF), so it dips by only 4.4 to 9.6 mV and
is back within 1 % after at most 45 ns (``x_ff_hot_low``); at five corners it
never leaves its 1 % band. When ``voff`` came from a PMOS mirror into a
resistor it dropped by 16 to 24 mV and needed 154 to 180 ns.

4.3 ``voff`` slope
------------------

``voff`` moves by -3.4 to -13.4 mV/V, inside the 25 mV/V budget at every
corner, because it follows the reference input node as ``vvar`` does. The
PMOS mirror that generated it before had 0.3 V or less across it at 1.08 V
and moved it by 48 to 234 mV/V (Design failures, sections 9 and 19).

4.4 ``vcmb``
------------

R1 carries the 10 uA of M4, and its drop spreads by a factor of 1.4 over the
corners, mostly with the resistor's process corner. R1 was lengthened from
38 um to 54 um (about 14 kohm), which centres the drop near 0.15 V. ``vcmb``
now sits 122 to 172 mV below VDD, 22 mV inside the lower bound at
``x_ss_hot_bcs`` and 28 mV inside the upper bound at ``x_ff_cold_wcs``. With
the 38 um R1 and the wider switches the same testbench gave 87 to 122 mV,
below the 0.1 V bound at ``ss_cold``, ``x_ss_cold_high`` and
``x_ss_hot_bcs``.

The buffer's input common mode falls by 35 to 50 mV with it. The buffer still
swings 504 to 636 mV at 0.3 V input and keeps 101 to 105 % of its resting
tail current under drive, because its bias comes from the replica slice,
whose gate is also at ``vcmb``. R1 and the 1 pF of C1 now set a 14 ns time
constant, and ``vcmb`` is within 1 % of its final value 8.5 to 12.6 ns after
the edge.
