# remex-quad

remex-quad is the quadrature LO source of a 2.4 GHz transceiver: a
quadrature-coupled LC VCO in IHP SG13G2 with sg13_lv devices at 1.2 V. Its I
and Q cores are NMOS cross-coupled pairs (144 um) with a coupling pair
(88 um, coupling ratio 0.61) in parallel. All eight devices return to one
shared NMOS tail of 140 fingers of 2 um, which steers tank current between
the cores. The tail is switched at its source by an 840 um device on `en`,
so its gate stays on the reference diode while the VCO is off. Each coupling
gate is driven from the other core through a 125 ohm rppd resistor, whose lag
makes a start in the wrong sequence die out.

Each tank has a lumped 3.0 nH centre-tapped coil, two AC-coupled NMOS
varactors and a 5-bit switched MIM bank. The varactor gates sit at `vvar`
through 20 kohm. Their source and drain share one node, fed from `vtune`
through 4 kohm and held to `vdd` by a 56.5 um MIM and to `vss` by a 36 um
MIM, so a supply ripple reaches both varactor terminals alike. Frequency
rises with `vtune`. Two CML buffers with rppd loads drive 100 fF per side.

The core is drawn in Magic from the kit's own device generators
(`layout/qvco_core.tcl`) and extracted with its capacitance, and every row
of the whole circuit is simulated on the extracted core. The bank, the bias
block and the buffers are schematics with estimated wire loads. A Python
describing-function model (`qvco/model.py`, parameters from block
simulations in `qvco/blocks.py`) gives the supply spur and a Leeson estimate
of the phase noise, and is compared with the transistors on IMRR. The
datasheet is `doc/datasheet.rst`.

## 1 Block diagram

The diagram shows the cells and the nets between them.

```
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
     |  qvco_core (drawn): I pair + coupling, Q pair + coupling, |
     |  varactors (vvar, vtune), shared tail (vtail), switch (en)|
     +-------+-----+-------------------------------+-----+------+
             |     |                               |     |
     +-------+-----+------+               +--------+-----+------+
     | buffer I           |               | buffer Q            |
     +---+-----------+----+               +---+------------+----+
       ioutp       ioutn                    qoutp        qoutn

  qvco_bias: ibias, en -> vtail, vvar, voff, vcmb, vbuf
```

## 2 Ports

The ports of the top cell `qvco` (`spice/qvco.spice`) are listed below.

| Port | Direction | Description |
|---|---|---|
| `vdd`, `vss` | supply | 1.08 to 1.32 V |
| `ibias` | input | reference current of 50 uA into the mirror. The pin sits at 0.65 to 0.80 V (bias testbench at the eight block corners, schematic), and the source must hold its current up to 0.82 V with an output resistance of at least 1 Mohm |
| `en` | input | enable, static CMOS with its high level at `vdd`. Low turns the tail and buffers off, while `vvar` and `voff` stay on |
| `vtune` | input | 0 V to `vdd` keeps the oscillation. The band is covered within 0.2 to 0.9 V, and frequency rises with `vtune`. Source resistance 0 to 1 kohm. The tuning port's pole is about 3.5 MHz (hand estimate, not simulated) |
| `b0` to `b4` | input | static CMOS bank code, binary, `b4` the most significant bit. Code 16 is nominal, and the code may be stepped while the VCO runs |
| `ioutp`, `ioutn`, `qoutp`, `qoutn` | output | CML buffer outputs with rppd loads, specified into 100 fF per side |

## 3 Results

The table gives every row of the locked limits of the whole circuit and the
project's own rows, with the figure at each corner. Every figure comes from
the run `signoff run signoff/qvco.toml` that CI makes, read from
`build/signoff/qvco/report.json` of the CI run described in Section 5. The
core is the extracted layout with its capacitance in every row, and the
bank, bias block and buffers are schematics with estimated wire loads. Rows
that are not met and parts not built yet are listed in `signoff/pending`.

| Row | Limit | tt | ss_cold | ss_hot | ff_cold | Status |
|---|---|---|---|---|---|---|
| `function_typ` (MHz, code 16, 0.55 V) | 2400 to 2480 | 2438.1 | | | | met |
| `function_quadrature` (dB) | at least 30 | 58.8 | 57.2 | 62.9 | 58.6 | met |
| `band_low` (MHz) | at most 2400 | 2374.3 | 2369.7 | 2363.0 | 2380.1 | met |
| `band_high` (MHz) | at least 2480 | 2518.0 | 2530.8 | 2519.0 | 2503.6 | met |
| covering code (printed by `tuning`) | | 12 | 7 | 8 | 18 | |
| `imrr` (dB, 0.5 % across the I tank) | at least 30 | 39.3 | 35.8 | 42.7 | 39.4 | met |
| `imrr_mismatch` (dB, 20 samples at tt) | at least 30 | 33.4 to 50.2 | | | | met |
| `pushing` (MHz/V) | at most 30 | 13.6 | 18.5 | 17.3 | 6.9 | met |
| `spur` (dBc, model) | at most -40 | | | | | not built |
| `swing` (mV) | at least 300 | 607.6 | 620.8 | 544.9 | 631.3 | met |
| `startup_time` (ns) | at most 100 | 13.1 | 14.6 | 16.3 | 11.0 | met |
| `sequence` | at least 1 | 1 | 1 | 1 | 1 | met |
| `supply_current` (mA) | at most 14 | 11.58 | | | | met |
| `model_agreement` (dB) | at most 2 | | | | | not built |
| `phase_noise` (dBc/Hz, stretch) | at most -110 | | | | | not built |
| `sequence_recovery` (own row) | at least 1 | 1 | 1 | 1 | 1 | met |
| `noise_live` (own row, uA) | at least 1 | 10.4 | 10.4 | 10.4 | 10.4 | met |

The sign-off tool marks these rows "met on the schematic", because the bank,
bias block and buffers are schematics, while the core in every run is the
extracted netlist. `iq` measured its three points within 8.1 MHz of 2.40,
2.44 and 2.48 GHz at every corner, and the IMRR above is the worst of the
three. `startup` printed a frequency error of 32 to 581 kHz 100 ns after the
enable edge (worst ss_hot). At the edge the reference diode node dipped by
198 to 261 mV and was within 0.2 % of its final value 60 ns later, and
`vvar` dipped by 0.7 to 1.5 mV.

The planted fault `tests/faults/swap_q_coupling.patch` swaps the Q core's
coupling polarity in the schematic and the layout alike, and the core is
extracted again. LVS of the patched core still matched (one run of `signoff
run signoff/qvco_core.toml --only lvs` on a patched copy). The fault was
caught by `sequence` in the CI run, which read 0 at every corner.

The drawn core has its own configuration, `signoff/qvco_core.toml`, whose
results in the same CI run are given below. `core_imrr` and `core_sequence`
come from the extracted core alone, with lumped coils, kit MIMs for the bank
and buffer loads and 0.5 % of the tank capacitance across the I tank.

| Row or check | Limit | tt | ss_cold | ss_hot | ff_cold | Status |
|---|---|---|---|---|---|---|
| DRC | no violation | | | | | met |
| LVS | match | 29 devices and 10 ports | | | | met |
| `core_imrr` (dB) | at least 30 | 38.6 | 36.0 | 37.9 | 39.8 | met |
| `core_sequence` (own row) | at least 1 | 1 | 1 | 1 | 1 | met |
| `core_lu_b` and four wide-metal spacing rows | 0 violations | | | | | tool: refused, see below |

The extraction adds 1884 fF of wiring capacitance, and the core measures
47465 um2. The planted layout fault `tests/faults/coupling_gate_strap.patch`
(the n-side coupling devices given the p-side coupling-gate strap) was
caught by LVS in the same run.

The LU.b and wide-metal spacing rows of the drawn core are refused by the
sign-off tool, because their bench reads the GDS and not the netlist, so
they stay open in `signoff/pending` with a reason that starts with 'tool:'.
`make rules` runs the same script (`qvco/rules.py`) on the core's GDS in CI
and fails on any violation. In the same CI run it gave 0 violations of
every rule, and the N+ area farthest from a substrate tie lay 16.37 um from
it.

Only `SIGNOFF PASS` is signed off, and it is the last line that `signoff
run` prints. The run ends `SIGNOFF OPEN` while `signoff/pending` holds rows.

## 4 Runs outside the sign-off

Several records are make targets or single runs outside CI, because no row
uses them or they take longer than CI allows. The figures come from one run
of each, on the views named with it.

The 20 MHz supply ripple was simulated by `make ripple` (10 mV peak on the
supply, extracted core, other blocks schematic, the code nearest 2.43 GHz,
250 ns of settling and eight ripple periods). The larger sideband of the I
and Q buffer outputs is given below for both ends of the tuning source's
range.

| Corner, point | 0 ohm source | 1 kohm source | Pushing at 20 MHz, 0 / 1 kohm | Buffer AM |
|---|---|---|---|---|
| tt, code 12, 0.383 V, 2430.5 MHz | -43.63 dBc | -44.50 dBc | 15.3 / 10.7 MHz/V | 0.76 % |
| ss_hot, code 8, 0.443 V, 2416.3 MHz | -44.83 dBc | -45.38 dBc | 10.5 / 6.1 MHz/V | 0.96 % |

The spectrum and the fit from the zero-crossing times agreed within 0.10 dB
in every case. The specification's -40 dBc is met in this run, while the
design target of -46 dBc is missed by up to 2.4 dB, mostly through the
buffers' amplitude modulation (`doc/failures.rst`, section 15). Away from
mid-band the ripple was not run. The `spur` row itself comes from the model,
which is not built yet.

The pushing with a finite reference source was run as `tuning` at ss_hot
(extracted core, other blocks schematic) with the bench current given a
Norton resistance. It gave 17.3 MHz/V with an ideal source, 14.8 MHz/V with
1 Mohm and 4.5 MHz/V with 100 kohm.

The coupling was swept by `make sweep` (schematic, code 16 at 0.55 V, tt and
ss_cold). The core as drawn gave 42.08 dB at tt and 38.71 dB at ss_cold with
the shared tail, and 51.74 and 53.27 dB with split tails, so split tails win
at both corners. A shorter lag resistor (105 ohm) or a larger coupling ratio
(0.70) added at most 0.6 dB. The table is in `doc/imrr_sweep.rst`.

The 20-sample mismatch run at ss_cold (`signoff sim signoff/qvco.toml
iq_mismatch --corner ss_cold --samples 20`, extracted core) gave 31.78 dB at
its worst sample and 43.43 dB at its best, with I leading Q in every sample.
The design targets of 38 dB for `iq` and 35 dB for this run are missed
(`doc/failures.rst`, section 16), and the specification's 30 dB is met.

Each leaf cell's testbench was run once at the four corners and at four
crossings of the specification's ranges (`benches/blocks/blocks.toml`).
Every requirement held after `voff` was taken from the reference input node
(`doc/failures.rst`, section 19). The table is in `doc/corner_crossings.rst`.

## 5 Use

The make targets are listed below.

| Target | Does |
|---|---|
| `make` or `make netlist` | leaf netlists from the xschem schematics into `build/netlist/` |
| `make schematics` | types the schematics out again from their generators in `xschem/gen/` |
| `make layout` | draws the core in Magic into `build/layout/qvco_core.gds` |
| `make extracted` | extracts the drawn core and merges its parallel fingers |
| `make layout-png` | redraws `doc/qvco_core_layout.png` |
| `make rules` | the project's LU.b and wide-metal spacing check on the core's GDS |
| `make sim` | the `function` bench at the typical corner |
| `make test` | the tests that CI runs |
| `make ripple` | the 20 MHz supply ripple run at tt and ss_hot |
| `make sweep` | the IMRR sweep of the coupling, shared and split tails |
| `make split` | shared against split tails at the four corners, with the model beside them |
| `make spur-check` | the model at the points of `make ripple`, for the spur comparison |
| `make plots` | the datasheet plots at tt into `doc/plot_*.png` |
| `make schematic-png` | redraws `doc/qvco_core_schematic.png` |
| `make clean` | removes `build/` |

CI (`.ci/run`) builds everything from source, runs `signoff run` whole on
`signoff/qvco_core.toml` and `signoff/qvco.toml`, runs `make rules` and
`make test`, and prints `signoff/pending`. The CI run of these figures, on
a clean clone with 8 cores, took 17.9 minutes of wall time, the planted
faults included. Its CPU time was not measured.

## 6 Tools

The following tools are needed. The PDK is IHP SG13G2 under `$PDK_ROOT`.

| Tool | Use |
|---|---|
| `signoff` | the project's sign-off. It runs the benches at every corner, DRC, LVS and extraction of the drawn core, and judges each row. Only `SIGNOFF PASS`, its last line, is signed off |
| ngspice 45 | simulation, one thread per run |
| xschem | netlists of the leaf cells |
| Magic | layout of the core from the kit's generators |
| KLayout | its Python module adds EXTBlock over the rppd resistors and runs the own rule check, and the program draws the layout PNG |
| Python 3 with numpy and pytest | measurements, command benches, tests |
| GNU make, patch | build and planted faults |

## 7 Folders

The folders of the project are listed below.

| Folder | Content |
|---|---|
| `xschem/` | leaf cells (`qvco_core`, `qvco_bank`, `qvco_bias`, `qvco_buffer`), generated by `xschem/gen/` |
| `spice/` | hand-written top level `qvco.spice` with the coil model |
| `layout/` | Magic script of the core, the EXTBlock step and the PNG script |
| `benches/` | ngspice decks and the shared harness; `benches/blocks/` holds the block testbenches |
| `qvco/` | measurements (`measure.py`, `ripple.py`), command benches (`search.py`), finger merge and the own rule check |
| `signoff/` | sign-off configurations, locked limits and the pending list |
| `tests/` | pytest tests (their inputs are made in the tests), `tests/faults/` planted faults |
| `doc/` | design review, design failures, IMRR sweep, corner crossings and the layout PNG |
