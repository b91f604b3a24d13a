# remex-quad

remex-quad is the quadrature LO source of a 2.4 GHz transceiver: a
quadrature-coupled LC VCO in IHP SG13G2 with sg13_lv devices at 1.2 V, which
delivers I and Q from 2.40 to 2.48 GHz through two CML buffers. Its I and Q
cores are NMOS cross-coupled pairs (144 um) with a coupling pair (88 um,
coupling ratio 0.61) in parallel, and all eight devices return to one shared
NMOS tail of 140 fingers of 2 um, which steers tank current between the
cores. Each coupling gate is driven from the other core through a 125 ohm
rppd resistor, whose lag makes a start in the wrong sequence die out. Each
tank has a lumped 3.0 nH coil, two AC-coupled NMOS varactors and a 5-bit
switched MIM bank, and frequency rises with `vtune`.

Every leaf cell (the core, the bank, the bias block and the buffer) is
drawn in Magic from the kit's own device generators (`layout/`) and
extracted with its capacitance, and every transistor row of the whole
circuit is simulated on the extracted cells. The bank and the buffer are
each one cell, instanced for I and for Q. The coils are lumped models in the
hand-written top level. A Python describing-function model (`qvco/model.py`, parameters from
block simulations in `qvco/blocks.py`, one entry point a bench in
`qvco/model_bench.py`, `qvco/agree_bench.py` and `qvco/split_bench.py`)
gives the supply spur and the phase noise, and is compared with the
transistors on IMRR. The datasheet is
`doc/datasheet.rst`.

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
     |  qvco_core: I pair + coupling, Q pair + coupling,         |
     |  varactors (vvar, vtune), shared tail (vtail), switch (en)|
     +-------+-----+-------------------------------+-----+------+
             |     |                               |     |
     +-------+-----+------+               +--------+-----+------+
     | buffer I           |               | buffer Q            |
     +---+-----------+----+               +---+------------+----+
       ioutp       ioutn                    qoutp        qoutn

  qvco_bias: ibias, en -> vtail, vvar, voff, vcmb, vbuf
```

## 2 Results

The table below gives every row of the sign-off configuration of the whole
circuit (`signoff/qvco.toml` with its locked limits) with its worst value
over the four corners, or over the 20 mismatch samples. It is written by
`python3 -m qvco.datasheet` from the `values.csv` of the clean-clone CI
run of section 5, and CI fails when the committed table differs from its
own run. "Extracted"
means the four drawn leaf cells with their extracted capacitance and the
lumped coils. The model's rows come from the model, whose parameters are
block simulations on the same netlists.

<!-- qvco results begin -->
| Row | Limit | Worst | At | Status | From |
|---|---|---|---|---|---|
| `function_typ` | 2400 to 2480 MHz | 2441.1 MHz | tt | met | extracted |
| `function_quadrature` | at least 30 dB | 57.683 dB | ss_cold | met | extracted |
| `band_low` | at most 2400 MHz | 2382.8 MHz | ff_cold | met | extracted |
| `band_high` | at least 2480 MHz | 2498.7 MHz | tt | met | extracted |
| `imrr` | at least 30 dB | 36.044 dB | ss_cold | met | extracted |
| `imrr_mismatch` | at least 30 dB | 35.482 dB | tt sample 18 | met | extracted |
| `pushing` | at most 30 MHz/V | 13.436 MHz/V | ss_hot | met | extracted |
| `spur` | at most -40 dBc | -42.131 dBc | ss_hot | met | model |
| `swing` | at least 300 mV | 560.48 mV | ss_hot | met | extracted |
| `startup_time` | at most 100 ns | 18.005 ns | ss_hot | met | extracted |
| `sequence` | at least 1 | 1 | tt | met | extracted |
| `supply_current` | at most 14 mA | 11.816 mA | tt | met | extracted |
| `model_agreement` | at most 2 dB | 1.485 dB | ss_hot | met | model against extracted cells |
| `phase_noise` | at most -110 dBc/Hz | -106.45 dBc/Hz | ss_hot | stretch, not met | model |
| `noise_live` | at least 1 uA | 10.421 uA | tt | met | extracted |
| `sequence_recovery` | at least 1 | 1 | tt | met | extracted |
<!-- qvco results end -->

Every row of the specification is met at every corner, on the four
extracted cells. How far each row moved when the bank, bias block and
buffers were drawn is given in the datasheet, Section 8.6. The stretch row
`phase_noise` is printed and gates nothing: the varactor bias network (the
20 kohm gate resistors and the 4 kohm tuning resistor) sets it, about
10 dB above the Leeson term of the core's devices (datasheet, Section 7).
The model's frequency lies within 0.5 % of the transistors' at the `agree`
point of every corner (at most +0.34 %, at ff_cold). At other points of
ff_cold it reads up to 0.61 % high (datasheet, Section 5.3), so
`model_frequency` stays in `signoff/pending` with `model_split` and the
design targets of the supply spur and IMRR. The 0.5 % capacitor of the
IMRR rows, `core_imrr` included, is a kit MIM sized at the typical MIM
density, so it follows the capacitor corner (datasheet, Section 2). The
mismatch row's fixed MIM was sized before the bank and bias block were
drawn and falls short of 0.5 % on the extracted cells, so
`mismatch_capacitor` stands in `signoff/pending`.

The three planted faults are caught in the same run.
`tests/faults/swap_q_coupling.patch` swaps the Q core's coupling polarity
in the schematic and the layout alike, and `sequence` reads 0.
`tests/faults/varactor_bias_vdd.patch` ties the varactor bias pin to `vdd`
at the top level, and `spur` goes over -40 dBc.
`tests/faults/coupling_gate_strap.patch` gives the n-side coupling devices
the p-side coupling-gate strap in the layout, and LVS of the drawn core
fails.

The drawn core has its own configuration, `signoff/qvco_core.toml`, whose
results in the same CI run are given below. `core_imrr` and
`core_sequence` come from the extracted core alone, with lumped coils, kit
MIMs for the bank and buffer loads and 0.5 % of the tank capacitance
across the I tank.

| Row or check | Limit | tt | ss_cold | ss_hot | ff_cold | Status |
|---|---|---|---|---|---|---|
| DRC | no violation | | | | | met |
| LVS | match | | | | | met |
| `core_imrr` (dB) | at least 30 | 38.603 | 36.036 | 37.901 | 39.848 | met |
| `core_sequence` (own row) | at least 1 | 1 | 1 | 1 | 1 | met |
| `core_lu_b` and four wide-metal spacing rows | 0 violations | | | | | tool: refused, see below |

The core measures 47465 um2. The LU.b and wide-metal spacing rows of the
drawn core are refused by the sign-off tool, because their bench reads the
GDS and not the netlist, so they stay open in `signoff/pending` with a
reason that starts with 'tool:'. `make rules` runs the same script
(`qvco/rules.py`) on the core's GDS in CI and fails on any violation; in
the same run it gave 0 violations of every rule, and the N+ area farthest
from a substrate tie lay 16.37 um from it.

The bank, the bias block and the buffer have configurations of their own
(`signoff/qvco_bank.toml`, `signoff/qvco_bias.toml` and
`signoff/qvco_buffer.toml`), each with one locked row on the extracted cell
alone. The cells that a bench borrows (the bias block for the bank and the
buffer, two buffers for the bias block) are extracted too. Their results in
the same CI run are given below.

| Cell, row | Limit | tt | ss_cold | ss_hot | ff_cold | Status |
|---|---|---|---|---|---|---|
| `qvco_bank`, `bank_q` | at least 50 | 87.43 | 67.89 | 53.97 | 127.9 | met |
| `qvco_bias`, `bias_vvar` (mV/V) | at most 15 | 6.237 | 13.266 | 12.864 | 3.312 | met |
| `qvco_buffer`, `buffer_swing` (mV) | at least 300 | 590.5 | 616.8 | 585.1 | 598.5 | met |

Each of the three cells has no DRC violation, matches its schematic in
LVS, and ends `SIGNOFF PASS` with its planted layout fault caught
(`tests/faults/bank_bit_route.patch`, `buffer_load_swap.patch` and
`bias_mirror_gate.patch`). `make rules` gives 0 violations on each of them.

Only `SIGNOFF PASS` is signed off, and it is the last line that `signoff
run` prints. The run ends `SIGNOFF OPEN` while `signoff/pending` holds rows.

## 3 Ports

The ports of the top cell `qvco` (`spice/qvco.spice`) are listed below.

| Port | Direction | Description |
|---|---|---|
| `vdd`, `vss` | supply | 1.08 to 1.32 V |
| `ibias` | input | reference current of 50 uA into the mirror. The pin sits at 0.65 to 0.80 V (bias testbench at the eight block corners, schematic), and the source must hold its current up to 0.82 V with an output resistance of at least 1 Mohm |
| `en` | input | enable, static CMOS with its high level at `vdd`. Low turns the tail and buffers off, while `vvar` and `voff` stay on. The start-up time holds for an enable edge after the supply and the reference current have settled, which is the case that the `startup` bench runs. With `en` tied to the supply, a fast supply step can leave the outputs below 300 mV for longer than the 100 ns start-up limit at the slow corner, and the frequency drifts until `vvar` has settled. No bench of the project runs that case |
| `vtune` | input | 0 V to `vdd` keeps the oscillation. The band is covered within 0.2 to 0.9 V, and frequency rises with `vtune`. Source resistance 0 to 1 kohm. The tuning port's pole is about 3.5 MHz (hand estimate, not simulated) |
| `b0` to `b4` | input | static CMOS bank code, binary, `b4` the most significant bit. Code 16 is nominal. Every bench holds the code static, and none steps it while the VCO runs. A step while it runs can drop the swing far below 300 mV and pull the frequency away from its final value, and both settle slowly, so the frequency is read only once it has settled |
| `ioutp`, `ioutn`, `qoutp`, `qoutn` | output | CML buffer outputs with rppd loads, specified into 100 fF per side |

## 4 Runs outside the sign-off

The 20 MHz supply ripple was simulated by `make ripple` (10 mV peak on the
supply, extracted core, other blocks schematic) at the three band points of
`iq` on the covering code, with a tuning source of 0 and 1 kohm. Each run
lasts 551 ns; the first 150 ns are left out and the sidebands are taken
over eight ripple periods. The larger sideband of the I and Q buffer
outputs (spectrum) of the circuit as it stands, with the buffer bias trim
of the design failures, section 24, is given below beside the model at the
same code and tuning voltage (`signoff sim signoff/qvco.toml model --at
code=N --at vtune_v=V`, as `make spur-check` runs it). The transistor
figures come from one whole record of the `ripple` bench at each corner.

| Corner, point | Transistors, 0 / 1 kohm | Model, 0 / 1 kohm |
|---|---|---|
| tt, code 12, 0.316 V, 2393.2 MHz | -42.12 / -42.09 dBc | -42.12 / -42.16 dBc |
| tt, code 12, 0.412 V, 2437.8 MHz | -46.92 / -46.58 dBc | -47.73 / -47.70 dBc |
| tt, code 12, 0.511 V, 2482.1 MHz | -48.21 / -47.75 dBc | -48.68 / -48.50 dBc |
| ss_hot, code 8, 0.408 V, 2394.8 MHz | -45.15 / -45.09 dBc | -44.10 / -44.16 dBc |
| ss_hot, code 8, 0.488 V, 2436.1 MHz | -45.68 / -45.64 dBc | -45.22 / -44.85 dBc |
| ss_hot, code 8, 0.568 V, 2477.1 MHz | -44.85 / -44.82 dBc | -44.87 / -44.53 dBc |

The model lies within 1.2 dB of the transistors in all 12 cases. The
specification's -40 dBc is met at every point. The design target of
-46 dBc is met at the upper two points at tt and missed by up to 3.9 dB
at the low band edge at tt, where 200 kHz of FM sets the sideband, and by
up to 1.2 dB at ss_hot, where the buffers' AM does (`ripple_margin` in
`signoff/pending`, three trims in the design failures, section 24). The
datasheet plots the tt cases across the band (`doc/plot_spur_band.png`).

These runs were made before the bank, bias block and buffers were drawn.
With the four cells extracted, one `ripple` run at ss_hot mid-band (code 8,
0.5114 V) read -42.43 dBc with a 0 ohm and -42.57 dBc with a 1 kohm tuning
source, beside the model's -42.13 dBc at its own mid-band point in the CI
run (datasheet, Section 6.4; design failures, section 29).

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

Before the bank, bias block and buffer were drawn, each leaf cell's
testbench was run once at the four corners and at four crossings of the
specification's ranges (`benches/blocks/blocks.toml`), on their schematics
with estimated wire loads and the extracted core.
Every requirement held after `voff` was taken from the reference input node
(`doc/failures.rst`, section 19). The table is in `doc/corner_crossings.rst`.

## 5 CI and run times

CI (`.ci/run`) builds everything from source, runs `signoff run` whole on
`signoff/qvco_core.toml`, the three configurations of the other drawn cells
and `signoff/qvco.toml`, regenerates the datasheet's table of
characteristics and the README's table of results and compares them with the
committed ones, runs `make rules` and `make test`, and prints
`signoff/pending`.

The tables above were generated from one `signoff run signoff/qvco.toml` on
the working tree of the commit that added them, on 8 cores with no other
simulation on the machine. It took 1236 s, 912 s for its rows and 322 s for
its two planted faults. On the same working tree `signoff/qvco_core.toml`
took 25 s and each of the three cell configurations 9 to 10 s. The
clean-clone CI run of commit 39f6e9d, which holds these tables, passed in
1351 s with an empty HOME on 8 cores, its sign-off of the whole circuit
taking 916 s for its rows and 335 s for its faults, and every table equal
to its own. The last clean-clone CI run before the cells were drawn took
1277 s, 1227 s of it in the sign-off of the whole circuit. The wall time of
each bench run of the working-tree run, read from the first and last file
times of its run folder, is listed below. The benches share the 8 cores, so
the times overlap.

| Bench | Runs | Wall time of one run |
|---|---|---|
| `function` | 4 corners | 42 to 44 s |
| `tuning` | 4 corners | 226 to 254 s |
| `iq` | 4 corners | 363 to 451 s |
| `iq_mismatch` | 20 samples at tt | 48 to 49 s |
| `model` | 4 corners | 328 to 341 s |
| `startup` | 4 corners | 306 to 314 s |
| `agree` | 4 corners | 114 to 122 s |
| `wrong_start` | 4 corners | 88 to 91 s |
| fault `swap_q_coupling` (`startup`, 4 corners) | 1 | 316 s |
| fault `varactor_bias_vdd` (`model`, 4 corners) | 1 | 322 s |

The extracted bank's wiring capacitance made ngspice's default solver spend
about a third of each run factoring the matrix, so the harness selects its
KLU solver, which gives the same figures (design failures, section 28).

The `model` bench runs its three band points side by side on three
threads. The changes that brought the run from 47 minutes to this are
recorded in the design failures, section 25.

## 6 Use

The make targets are listed below.

| Target | Does |
|---|---|
| `make` or `make netlist` | leaf netlists from the xschem schematics into `build/netlist/` |
| `make schematics` | types the schematics out again from their generators in `xschem/gen/` |
| `make layout` | draws every cell of `DRAWN` (the core, bias block, bank and buffer) in Magic into `build/layout/` |
| `make extracted` | extracts every drawn cell and merges its parallel fingers |
| `make layout-png` | redraws `doc/CELL_layout.png` of every drawn cell |
| `make rules` | the project's LU.b and wide-metal spacing check on the GDS of every drawn cell |
| `make sim` | the `function` bench at the typical corner |
| `make test` | the tests that CI runs |
| `make ripple` | the 20 MHz supply ripple at the three band points, tt and ss_hot |
| `make sweep` | the IMRR sweep of the coupling, shared and split tails |
| `make split` | shared against split tails at the four corners, with the model beside them |
| `make spur-check` | the model at the band points of `make ripple`, for the spur comparison |
| `make plots` | the datasheet plots at tt into `doc/plot_*.png` |
| `make schematic-png` | redraws `doc/qvco_core_schematic.png` |
| `make clean` | removes `build/` |

## 7 Tools

The following tools are needed. The PDK is IHP SG13G2 under `$PDK_ROOT`.

| Tool | Use |
|---|---|
| `signoff` | the project's sign-off. It runs the benches at every corner, DRC, LVS and extraction of the drawn cells, and judges each row. Only `SIGNOFF PASS`, its last line, is signed off |
| ngspice 45 | simulation, one thread per run |
| xschem | netlists of the leaf cells |
| Magic | layout of the leaf cells from the kit's generators |
| KLayout | its Python module adds EXTBlock over the rppd resistors and runs the own rule check, and the program draws the layout PNG |
| Python 3 with numpy and pytest | measurements, command benches, tests |
| matplotlib, rsvg-convert | `make plots` and `make schematic-png` only, outside CI |
| GNU make, patch | build and planted faults |

## 8 Folders

The folders of the project are listed below.

| Folder | Content |
|---|---|
| `xschem/` | leaf cells (`qvco_core`, `qvco_bank`, `qvco_bias`, `qvco_buffer`), generated by `xschem/gen/` |
| `spice/` | hand-written top level `qvco.spice` with the coil model |
| `layout/` | Magic script of each leaf cell, their drawing helpers, the EXTBlock step and the PNG script |
| `benches/` | ngspice decks and the shared harness; `benches/blocks/` holds the block testbenches |
| `qvco/` | measurements (`measure.py`, `ripple.py`), command benches (`search.py`), finger merge and the own rule check |
| `signoff/` | sign-off configurations, locked limits and the pending list |
| `tests/` | pytest tests (their inputs are made in the tests), `tests/faults/` planted faults |
| `doc/` | design review, design failures, IMRR sweep, corner crossings and the layout PNGs |
