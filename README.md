# remex-quad

remex-quad is the quadrature LO source of a 2.4 GHz transceiver: a
quadrature-coupled LC VCO in IHP SG13G2 with sg13_lv devices at 1.2 V. Its I
and Q cores are NMOS cross-coupled pairs with a coupling pair in parallel, and
all eight devices return to one shared NMOS tail, which steers tank current
between the cores. Each tank has a lumped 3.0 nH centre-tapped coil, four
AC-coupled NMOS varactors shared with the other tank through one tuning node,
and a 5-bit switched MIM bank. Two CML buffers drive 100 fF per side. The
circuit is a first cut at transistor level, simulated as schematics with
estimated wire loads. The core is not drawn yet and the model is not built.

## 1 Block diagram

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
     |  qvco_core: I pair + coupling, Q pair + coupling,        |
     |  varactors (vvar, vtune), one shared tail (vtail)        |
     +-------+-----+-------------------------------+-----+------+
             |     |                               |     |
     +-------+-----+------+               +--------+-----+------+
     | buffer I           |               | buffer Q            |
     +---+-----------+----+               +---+------------+----+
       ioutp       ioutn                    qoutp        qoutn

  qvco_bias: ibias, en -> vtail, vvar, voff, vcmb, vbuf
```

## 2 Results

The table gives every row of the locked limits and the project's own row,
with the figure at each corner. Every figure comes from the schematic (no
layout is drawn yet) in the run `signoff run signoff/qvco.toml` that CI
makes, and was read from `build/signoff/qvco/report.json` of that run on
this commit. Rows that are not met, and parts not built yet, are listed in
`signoff/pending`.

| Row | Limit | tt | ss_cold | ss_hot | ff_cold | Status |
|---|---|---|---|---|---|---|
| `function_typ` (MHz, code 16, 0.55 V) | 2400 to 2480 | 2441.9 | | | | met |
| `function_quadrature` (dB) | at least 30 | 98.0 | 94.7 | 86.5 | 100.0 | met |
| `band_low` (MHz) | at most 2400 | 2352.4 | 2356.6 | 2358.9 | 2393.6 | met |
| `band_high` (MHz) | at least 2480 | 2518.6 | 2541.8 | 2549.8 | 2542.5 | met |
| covering code (printed by `tuning`) | | 13 | 7 | 7 | 16 | |
| `imrr` (dB, 0.5 % across the I tank) | at least 30 | 38.8 | 35.1 | 38.7 | 37.2 | met |
| `imrr_mismatch` (dB, 20 samples at tt) | at least 30 | 34.1 to 49.3 | | | | met |
| `pushing` (MHz/V) | at most 30 | 4.5 | 4.5 | 13.1 | 4.8 | met |
| `spur` (dBc, model) | at most -40 | | | | | not built |
| `swing` (mV) | at least 300 | 608.6 | 616.4 | 560.8 | 633.2 | met |
| `startup_time` (ns) | at most 100 | 14.0 | 15.5 | 17.3 | 12.5 | met |
| `sequence` | at least 1 | 1 | 1 | 1 | 1 | met |
| `supply_current` (mA) | at most 14 | 11.59 | | | | met |
| `model_agreement` (dB) | at most 2 | | | | | not built |
| `phase_noise` (dBc/Hz, stretch) | at most -110 | | | | | not built |
| `sequence_recovery` (own row) | at least 1 | 1 | 1 | 1 | 1 | met |
| `noise_live` (own row, uA) | at least 1 | 10.4 | 10.4 | 10.4 | 10.4 | met |

The planted fault `tests/faults/swap_q_coupling.patch` (the Q core's
coupling polarity swapped) was caught by `sequence`, which read 0 at every
corner (at tt the cores locked in anti-phase).

The whole CI run (`.ci/run` on a clean clone) made 92 simulations and took
17 minutes on 8 cores and 118 CPU minutes, the planted fault included. The
longest simulation was `startup` at ss_cold, 239 s with every core busy, and
a 30 ns search run took 50 s on average. Both are longer than the plan's
90 s and 30 s per run.

The shared tail was compared with a split-tail copy of the core (`make
split`, schematic, tt, code 16 at 0.55 V). With 0.5 % of the tank
capacitance across the I tank the shared tail gave 38.9 dB and the split
tails 45.0 dB. The same capacitor across the Q tank gave 38.9 dB. The split
tails were better in the letter's own test too (5 % of the per-node tank
capacitance from ip to ground: 24.8 dB shared, 32.0 dB split), so this
design shows no IMRR benefit from sharing the tail.

Only `SIGNOFF PASS` is signed off. The run ends `SIGNOFF OPEN` while
`signoff/pending` holds rows.

## 3 Use

```
make sim     # the function bench at the typical corner
make test    # the tests that CI runs
```

`make netlist` builds the leaf netlists from the xschem schematics into
`build/netlist/`, and `make schematics` types the schematics out again from
their generators. CI (`.ci/run`) builds everything from source, runs
`signoff run signoff/qvco.toml` whole, runs `make test` and prints
`signoff/pending`.

## 4 Tools

The following tools are needed. The PDK is IHP SG13G2 under `$PDK_ROOT`.

| Tool | Use |
|---|---|
| `signoff` | the project's sign-off: runs the benches at every corner and judges each row. Only SIGNOFF PASS is signed off |
| ngspice 45 | simulation, one thread per run |
| xschem | netlists of the leaf cells |
| Python 3 with numpy and pytest | measurements, command benches, tests |
| GNU make, patch | build and planted faults |

## 5 Folders

| Folder | Content |
|---|---|
| `xschem/` | leaf cells (`qvco_core`, `qvco_bank`, `qvco_bias`, `qvco_buffer`), generated by `xschem/gen/` |
| `spice/` | hand-written top level `qvco.spice` with the coil model |
| `benches/` | ngspice decks and the shared harness; `benches/blocks/` holds the block testbenches |
| `qvco/` | measurement (`measure.py`) and command benches (`search.py`) |
| `signoff/` | sign-off configuration, locked limits and the pending list |
| `tests/` | pytest tests (their inputs are made in the tests), `tests/faults/` planted faults |
| `doc/` | design review table and design failures |
