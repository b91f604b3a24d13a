.. ============================================================================
.. design_review.rst   review findings of the QVCO plan and their cover
.. ============================================================================

==============================
Design review of the QVCO plan
==============================

1 Findings
==========

The plan was reviewed before design by readers who had only the specification
and the plan, and again later by a second reading of the plan. Each finding
below gives the failing case, its severity, the fix taken, and the bench, run
or test that covers it. Every figure comes from a schematic run with
estimated wire loads, named beside it.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - Id
     - Failing case
     - Severity
     - Fix or reason for none
     - Covered by
   * - R1
     - 0.12 pF of varactor swing per node tunes only 51 MHz, less than the
       band plus one bank step.
     - high
     - Varactors of 0.60 pF per node through their coupling MIM with at least
       0.30 pF large-signal swing (0.42 pF measured in the core testbench).
     - ``tuning`` at every corner prints the range of the covering code.
   * - R2
     - The I-leading mode runs above the tank, so a tank centred on the band
       puts code 16 at 2.51 GHz.
     - high
     - Code 16 at 0.55 V is centred on the oscillation, not the tank, by the
       bank's fixed plate.
     - ``function`` at tt (``function_typ``), ``tuning`` at the corners.
   * - R3
     - 20 MHz supply ripple reaches the varactor gates through their coupling
       MIMs and gives a -30.6 dBc spur.
     - high
     - The varactors' source and drain share one node fed from ``vtune`` by
       500 ohm and returned to ``vdd`` and ``vss`` by MIMs in the gate side's
       ratio. The spur model and the ripple transient are not built yet.
     - Pending: ``model.spur_dbc``, the ripple transient.
   * - R4
     - A 2 MHz buffer input corner leaves the buffer gates at 63 % after
       100 ns.
     - medium
     - Every bias time constant lies between 2 and 20 ns (varactor gate 2.4 ns,
       tuning node 2.4 ns, buffer input 6 ns); ``vvar`` and ``voff`` stay on
       while ``en`` is low.
     - ``startup`` prints ``vtail_settle_pct`` and ``vbuf_settle_pct`` at
       60 ns after the edge.
   * - R5
     - Fixed IMRR errors add linearly, and the offset error grows at -40 C.
     - medium
     - Linear budget at the cold corner, coupling ratio from the range 0.4 to
       0.7 (0.45 chosen).
     - ``iq`` at every corner, ``iq_mismatch``, and ``make split`` with the
       capacitor moved to the Q tank (38.9 dB at tt, as on the I tank).
   * - R6
     - Separate band, IMRR and pushing searches need 113 transients.
     - medium
     - One ``tuning`` bench for band and pushing, runs of at most 30 ns from
       the operating point, at most 8 runs for ``tuning`` and 7 for ``iq``.
     - CPU time of the longest run and of the whole CI run, in the README.
       The per-run budgets were not kept (``doc/failures.rst``).
   * - R7
     - Loss-to-frequency conversion was missing from the pushing budget.
     - medium
     - Bank switches sized for an on-state Q above 50 (65 at ss, 105 C in
       the bank testbench), long-channel tail.
     - ``pushing`` at every corner.
   * - R8
     - In quadrature only the switching pairs give negative conductance, and
       small switching pairs did not start at ss_hot.
     - high
     - Switching pairs of 160 um, coupling ratio 0.45, a 7.0 mA tail of 140
       fingers. The small-signal loop gain at ss_hot is 2.04 with the pairs'
       output conductance (core testbench), below the 2.5 of the plan, and is
       recorded in ``doc/failures.rst``.
     - ``swing`` and ``startup_time`` at ss_hot.
   * - R9
     - The kit's varactor is thick-oxide and aborts above 52 C, and an NMOS
       varactor gate needs a bias near the rail.
     - high
     - sg13_lv NMOS varactors, gate on the coupled side. ``vvar`` is the
       reference input's own node, a diode plus 3.2 kohm at 50 uA: 0.72 V at
       tt and 0.65 to 0.79 V over the corners (bias DC sweep), and it does
       not move with ``vdd``.
     - ``tuning`` at ss_cold and ss_hot, bias voltages printed by ``startup``.
   * - R10
     - A trrandom source with a step of n + 1/2 transient steps freezes on
       its first value.
     - medium
     - Noise step 10 ps, twice the 5 ps print step. ``function`` and
       ``startup`` print the peak-to-peak of one noise source.
     - Own row ``noise_live`` (10.4 uA at tt in ``function``), ``sequence``
       and the start-up rows.
   * - R11
     - The 0.5 % capacitor was undefined, worth 6 dB.
     - medium
     - 0.5 % of the differential tank capacitance at the code in use, fitted
       from an .ac of the I tank with ``en`` low; every IMRR bench prints it.
     - ``iq`` prints ``cdiff_pf`` and ``cextra_ff``; ``test_search.py``.
   * - R12
     - A ``vcmb`` of 0.7 V starves the buffer tail at the slow corners.
     - medium
     - ``vcmb`` is 0.1 V below ``vdd`` and the buffer tail bias comes from a
       replica slice.
     - ``swing`` at ss_cold and ss_hot.
   * - R13
     - The shared tail showed no IMRR benefit in a stand-in deck.
     - medium
     - No benefit is assumed. The ``split`` bench compares the shared tail
       with a split-tail copy of the core. At tt the split tails were better
       by 6.1 dB with the 0.5 % capacitor and by 7.1 dB in the letter's own
       test, so the finding held.
     - ``make split`` (no row uses it, so CI leaves it out), reported in the
       README.
   * - R14
     - Noise on ``vvar`` reaches all four varactors.
     - low
     - ``vvar`` is filtered by 26 kohm and a 78 pF MOS capacitor, 1.8 nV/rtHz
       at 1 MHz at tt (``benches/blocks/bias_noise.sp``). The phase-noise
       model is not built yet.
     - Pending: ``model.pn_1mhz_dbc_hz``.
   * - S1
     - The wrong sequence (Q leading I) is a stable mode too, and a seeded
       start can pick the right one at every corner.
     - high
     - Confirmed: ``wrong_start`` at tt ended with Q leading at 2252.7 MHz.
       A 250 ohm gate resistor on each coupling device lags the coupling
       current, which favours the I-leading mode. ``wrong_start`` drives the
       tanks into the wrong sequence with a decaying burst at every corner.
     - ``wrong_start`` bench, own row ``sequence_recovery``.
   * - S2
     - Equal ripple on both varactor terminals still moves the threshold
       through the body effect, so about 13 % of the tuning gain remains.
     - medium
     - The residual was estimated in the core testbench at 17 to 38 MHz/V of
       ripple, depending on the source impedance of ``vvar`` and ``vtune``.
       The model must take the gate and source/drain sensitivities apart,
       with the body fixed, and be checked against one ripple transient.
     - Pending: ``model.spur_dbc``, the ripple transient.

2 Review of the bias and coupling changes
=========================================

The coupling-path lag, ``vvar`` taken from the reference input and
``vtail`` taken from the reference diode changed the plan, so the changed
plan was reviewed again by a reader who had only the specification and the
changed plan, working by hand calculation. The findings are listed below.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - Id
     - Failing case
     - Severity
     - Fix or reason for none
     - Covered by
   * - C1
     - At ss_cold the 35.1 dB of ``iq`` leaves almost nothing for the
       layout and mismatch terms of the linear budget, and a mismatch of the
       two lag resistors adds a phase error of its own (about 29 dB by hand).
     - high
     - Not fixed in the first cut. The mismatch row was met at tt (34.1 dB
       worst of 20 samples). Fixed later by a shorter lag resistor and a
       higher coupling ratio (finding D3).
     - ``iq`` at every corner, ``iq_mismatch``; pending until the corners and
       the extracted core are closed.
   * - C2
     - A model that builds the coupling current from .dc tables has no gate
       lag and reads about 2 dB high at ss_cold.
     - high
     - The model must carry the coupling path as a first-order lag with the
       gate resistor and the coupling device's gate charge.
     - ``model_agreement``; the rule stands in ``signoff/pending``.
   * - C3
     - ``vvar`` and the tail current now follow any change of the reference
       current. A reference source of 100 kohm moves ``vvar`` by 46 mV/V and
       the tail by 20 %/V, and the pin needs 0.72 V of compliance.
     - medium
     - Not fixed yet. The benches drive ``ibias`` from an ideal bench current.
       The port table must give the reference's compliance and output
       resistance, or ``vvar`` must come from its own node.
     - Pushing with a Norton reference source; listed in ``signoff/pending``.
   * - C4
     - At the enable edge the 1.7 pF tail gate shares charge with the 60 fF
       diode node, which drops to near 0 V and takes about 21 ns to recover.
       The buffer, ``voff`` and ``vcmb`` references dip with it, and ``vvar``
       dips by about 3 mV and settles over microseconds.
     - medium
     - Not fixed yet. ``startup`` met its rows at every corner, but it does not
       print the diode node or the ``vvar`` dip. A switch at the tail source,
       with the tail gate tied to the diode, is the planned fix.
     - Listed in ``signoff/pending``.
   * - C5
     - ``voff`` still comes from a PMOS mirror with 0.3 V or less across it at
       1.08 V.
     - low
     - Measured at 69 mV/V; a held ``voff`` changed the pushing by about
       1 MHz/V, so it was left (``doc/failures.rst``).
     - ``pushing`` at every corner.
   * - C6
     - The tail gate sits on one small diode, whose noise reaches the tail
       140 times over.
     - low
     - A low-pass at the tail gate, to be sized with the phase-noise model.
     - ``phase_noise`` (stretch), with the model.

3 Repairs after the first cut
=============================

A review of the first cut, by reading its netlists, benches and waveforms
and rerunning its benches, asked for the repairs below. Each row gives the
fix and the run or test that covers it.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - Id
     - Failing case
     - Severity
     - Fix or reason for none
     - Covered by
   * - P1
     - ``iq`` measured its 2.40 GHz point at 2377.8 MHz at tt, so the worst
       IMRR of the row was not taken at the band edge.
     - medium
     - ``iq`` measures a third tuning point and then tunes each of its
       three points with up to three runs, and prints the frequency of each
       point and the largest error (``f_error_mhz``). ``tuning`` does the
       same for its mid-band point.
     - ``iq`` and ``tuning`` at every corner in the sign-off run.
   * - P2
     - The block testbenches typed out the kit's model path and had not been
       rerun after the last core and bank changes.
     - medium
     - The testbenches run through ``signoff sim benches/blocks/blocks.toml``
       with no machine path, at the four corners and four crossings.
     - Corner crossings of the leaf cells, sections 3 and 4.
   * - P3
     - At the enable edge the tail gate shared charge with the reference
       diode node (C4).
     - medium
     - The tail is switched at its source by ``Mtail_switch`` (840 um,
       gate on the new core port ``en``), and the tail gate stays on the
       diode. ``startup`` prints the dip of the diode node
       (``vtail_dip_mv``), of ``vvar`` (``vvar_dip_mv``) and the frequency
       error 100 ns after the edge (``f_error_khz``). The CI run on the
       extracted core gave dips of 198 to 261 mV and 0.7 to 1.5 mV and an
       error of 32 to 581 kHz over the four corners.
     - ``startup`` at every corner in the sign-off run.
   * - P4
     - ``vvar`` and the tail follow the reference current, so a reference of
       finite output resistance moves them with vdd (C3).
     - medium
     - ``tuning`` at ss_hot on the extracted core, with the bench current
       given a Norton resistance (``signoff sim signoff/qvco.toml tuning
       --corner ss_hot --at ibias_rout=1e12,1e6,1e5``, other blocks on the
       schematic), gave a pushing of 17.3 MHz/V with an ideal source,
       14.8 MHz/V with 1 Mohm and 4.5 MHz/V with 100 kohm (the tail current
       rises with vdd and partly cancels the rest). The README's port table asks for 1 Mohm or more,
       with the pin at up to 0.82 V.
     - One run of each value at ss_hot, outside the sign-off run.
   * - P5
     - Whole-circuit runs are dominated by the bank's unit instances, and
       the drawn core adds Magic's per-finger instances.
     - medium
     - Merged bank devices changed the bank (Design failures, section 11),
       so each bit is one kit unit device with m set to its unit count. The
       extracted core's identical parallel fingers are merged by
       ``qvco.merge`` (Design failures, section 13).
     - ``tests/test_merge.py``, ``tests/test_schematics.py`` and the time of
       the sign-off run in the README.

4 Review of the enable switch and the varactor network
======================================================

The tail switch at the tail source, the new core port ``en`` and the
varactor network against supply ripple changed the plan, so the changed plan
was reviewed by a reader who had only the specification and the changed
plan, working by hand calculation. The findings are listed below.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - Id
     - Failing case
     - Severity
     - Fix or reason for none
     - Covered by
   * - V1
     - The replica switch under the reference diode makes ``vvar`` follow
       vdd, by up to -51 mV/V, about 15 MHz/V of pushing.
     - high
     - The tail switch and every replica were made three times wider
       (840 um in the core, 6 um under the diode). ``bias_en`` gives -3.2 to
       -13.3 mV/V over the eight block corners (schematic). The high level
       of ``en`` is the core's vdd (README port table).
     - ``bias_en`` at the corner crossings, ``pushing`` at every corner.
   * - V2
     - ``voff`` dips after the enable edge and takes about 160 ns to return,
       so the bank's off bias is still moving at 100 ns.
     - medium
     - Not changed. ``voff`` returns within 1 % in 154 to 180 ns
       (``bias_en``, schematic). The swing and the sequence 100 ns after the
       edge are rows of ``startup`` at every corner, on the extracted core.
     - ``swing``, ``startup_time`` and ``sequence`` at every corner.
   * - V3
     - The body-effect cancel (the MIM from the channel-side node to vss) was
       trimmed at one tuning point and one corner.
     - medium
     - Not trimmed again after the coupling resize. ``make ripple``
       (extracted core, mid-band only) gives -43.63 / -44.50 dBc at tt and
       -44.83 / -45.38 dBc at ss_hot with 0 / 1 kohm tuning sources, inside
       the specification's -40 dBc and outside the -46 dBc design target
       (Design failures, section 15). Away from mid-band it was not run.
     - ``make ripple``; the ``spur`` row from the model.
   * - V4
     - The 20 kohm gate resistors and the 4 kohm tuning resistor put the
       varactor-bias FM noise near -111 dBc/Hz at 1 MHz (hand estimate).
     - medium
     - Not changed. Lower resistors with larger capacitors keep the time
       constants, but the coupling MIMs are part of the tank, so they cannot
       grow without retuning the band. The phase-noise model must carry
       these resistors.
     - ``phase_noise`` (stretch), with the model.
   * - V5
     - The tuning port's own pole (about 3.2 MHz) has little margin over
       corners.
     - low
     - Hand estimate with the 1 kohm source: 5 kohm against about 9 pF on the
       tuning node gives 3.5 MHz at typical and about 2.8 MHz with the slow
       resistor and capacitor corners, above the 2 MHz that a PLL needs.
     - Not simulated; the model is to state the pole over corners.
   * - V6
     - Three ripple periods after 30 ns leave the 35 to 50 ns network
       transient in the fit.
     - low
     - ``make ripple`` settles for 250 ns and fits over eight periods.
     - ``make ripple``.
   * - V7
     - A kit device with m may not scale its mismatch as separate units do.
     - low
     - Read in the kit's mismatch library: the threshold and mobility spread
       are divided by the square root of m times w times l, as for m
       separate units. Not compared by simulation.
     - ``imrr_mismatch`` on the extracted core.

5 Findings while drawing the core
=================================

The findings below came up while the core was drawn and extracted.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - Id
     - Failing case
     - Severity
     - Fix or reason for none
     - Covered by
   * - D1
     - The drawn straps add about 180 fF to each tank node, where the
       schematic had estimated 100 fF, and code 16 fell to 2355.2 MHz.
     - high
     - The bank's fixed plate was resized (Design failures, section 14).
     - ``function_typ`` on the extracted core.
   * - D2
     - The sign-off tool refuses a command bench that reads the GDS and not
       the netlist, so the LU.b and wide-metal rows of the core cannot be
       judged there.
     - medium
     - The rows stay in ``signoff/pending`` with a reason that starts with
       'tool:'. ``make rules`` runs the own rule script on the core's GDS in
       CI and fails on any violation.
     - ``make rules`` in CI, ``tests/test_rules.py``.
   * - D3
     - The shared tail costs IMRR against split tails, and the coupling lag
       costs more.
     - high
     - The coupling-gate resistor was cut from 250 to 125 ohm and the coupling
       ratio raised from 0.45 to 0.61 (IMRR sweep of the core), which still
       recovers a wrong start at every corner.
     - ``iq`` and ``sequence_recovery`` at every corner, ``make sweep``.

6 Review of the drawn core and the model
========================================

The drawn core, the model, the benches and CI were read again, and the
extracted core was run in decks of the review's own at tt, ss_hot and
ff_cold (10 mV of 20 MHz on the supply, a 300 ohm tuning source, 260 ns).
The findings and what covers them are listed below.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - Id
     - Failing case
     - Severity
     - Fix or reason for none
     - Covered by
   * - M1
     - The model's spur was right only near the point where it was
       compared: at its own point at tt (code 14, 0.438 V) it read
       -38.94 dBc where the transistors read -46.6 dBc.
     - high
     - The 20 MHz transfers were right; the sensitivities were not. The
       varactor gates and channel node are held by damped chokes, the
       sensitivities are solved on the measured bias moves with the
       varactor moved across itself and as a whole both ways, the
       varactors' capacitance is averaged over their swing in the
       transfers, and the bank's open switch drains carry their own
       transfer ("Design failures", Section 22).
     - ``spur`` at every corner; ``make ripple`` and ``make spur-check``
       at the three band points of tt and ss_hot.
   * - M2
     - The model's frequency was 0.3 to 2.6 % above the transistors', so
       it chose a code and tuning voltage of its own.
     - high
     - Charge tables of the switching and coupling devices, the varactors'
       large-signal charge and the second harmonic common to the tank
       nodes ("Design failures", Section 21). ``agree`` and ``model``
       print both frequencies and their difference.
     - ``agree`` (``f_difference_pct``) and ``model_agreement`` at every
       corner.
   * - M3
     - The spur had 1.5 dB of margin at the band's low edge, and was judged
       at mid-band only.
     - high
     - ``model.spur_dbc`` is the worst of the three band points of ``iq``
       at both ends of the tuning source range, and ``make ripple`` runs
       the same points on the transistors. The -46 dBc design target is
       not met at every point (``ripple_margin``).
     - ``spur``; ``make ripple``; ``ripple_margin`` in ``signoff/pending``.
   * - M4
     - The phase-noise estimate left out the varactor bias resistors,
       about -108 dBc/Hz at 1 MHz by hand.
     - medium
     - ``.noise`` of the whole circuit into the model's own sensitivities
       adds the gate resistors, the tuning resistor and source and
       ``vvar``, and each part is printed (datasheet, Section 7.2). The
       stretch row is missed.
     - ``phase_noise`` (stretch), ``tests/test_noise.py``.
   * - M5
     - The planted varactor-bias fault was never judged, because its model
       run at ss_cold did not finish, and CI took 47 minutes.
     - high
     - Every ngspice run of the block benches is bounded by count, the
       buffer's transfer is swept on its own ("Design failures",
       Section 23), and the model bench runs its three points side by
       side. Its sensitivity transients are 18 ns long and leave out the
       start-up noise, and ``agree`` runs one transient at the model's own
       point ("Design failures", Section 25).
     - The fault in CI; ``tests/test_blocks.py``; the CI time in the
       README.
   * - M6
     - The README did not open with its table of results.
     - low
     - The README's table is generated from the CI run by the same script
       as the datasheet's, and CI fails when the committed table differs.
     - ``.ci/run``, ``tests/test_datasheet.py``.
   * - M7
     - Bank code steps 16 to 0 to 31 while running, a 20 ns enable toggle,
       and the peak device voltages were not covered.
     - low
     - None needed. In the review's runs at ss_cold and ff_cold I led Q by
       89.8 to 89.9 degrees through the code steps, the toggle restarted
       in quadrature with I leading, and the switching pair's peak
       magnitudes of Vds, Vgd and Vgs were at most 0.87 V at ff_cold. These runs
       were not repeated here.
     - The review's runs only.

7 Review of the drawn blocks
============================

Before the bank, the buffer and the bias block were drawn, the rows that
would judge each of them alone were read against the faults that drawing can
cause. The finding and what covers it are listed below.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - Id
     - Failing case
     - Severity
     - Fix or reason for none
     - Covered by
   * - K3
     - A signed limit on the slope of ``vvar`` against the supply passes
       any negative slope, and the narrow-replica bias of the design
       failures read -51.5 mV/V. At up to 500 MHz/V on the varactor gates,
       25 mV/V spends 12.5 of the 30 MHz/V of pushing. A DNL row of the
       bank moves by under 0.01 LSB when a 1 ohm strap drops the Q of bit
       4 from 62 to 45 at ss_hot.
     - medium
     - ``bias_vvar`` is the magnitude of the slope, at most 15 mV/V
       (7.5 MHz/V), and ``bank_q`` is the lowest Q that closing bit 2, 3
       or 4 adds, at least 50.
     - ``bias_vvar`` on ``signoff/qvco_bias.toml`` and ``bank_q`` on
       ``signoff/qvco_bank.toml``, each on its extracted cell at every
       corner in CI.
   * - E1
     - Port rows allowed code steps while running and left out power-up
       order; the MIM's corner scaling, the drawn bank's smaller step and
       the extracted leaf cells went unstated.
     - low
     - Text corrected.
     - README Section 3; datasheet Sections 1 to 3.2.
