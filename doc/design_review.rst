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
     - Not fixed yet. The mismatch row was met at tt (34.1 dB worst of 20
       samples). The smallest lag resistor that still recovers a wrong start,
       or a higher coupling ratio, is left for the corner work.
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
