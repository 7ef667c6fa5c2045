# swaytrack

swaytrack is a 1.8 V, 50 mA low-dropout regulator hard IP for the core rail of a microcontroller on
SKY130. It runs from 2.7 to 5.5 V and from −40 to 85 °C, and is stable with a 1 µF ceramic output
capacitor of 10 to 100 mΩ ESR from 10 µA to 50 mA. Every active device is a 5 V `g5v0d10v5`
transistor. The loop is compensated by pole-zero tracking: a triode PMOS resistor Mz, whose gate sits
on the pass device's gate, moves the compensation zero with the load-dependent output pole. The
1.2 V reference comes from outside the IP.

```
 VIN ──┬───────────────┬────────────────┬──────────────────┬───────────────┐
       │               │                │                  │               │
 ┌─────┴─────┐   ┌─────┴──────┐   ┌─────┴──────┐    ┌──────┴─────┐   ┌─────┴─────┐
 │ bias      │nb │ EA, NMOS-in│EAO│ buffer     │ PG │ pass PMOS  │   │ trk       │
 │ beta mult.├──►│ folded     ├──►│ NMOS CS,   ├───►│ 6.6 mm     │   │ filtered  │
 │ + start-up│pb │ cascode,   │   │ PMOS diode │    └──────┬─────┘   │ VIN, Mz + │
 └───────────┘pc │ soft start │   │ + R_N      │           │ VOUT    │ Rs ∥ Rfix,│
              nc │ + reset    │   └────────────┘           │         │ Cc, copy, │
                 └──▲─────▲───┘                            │         │ Cf        │
                    │     │                                │         └┬───┬───┬──┘
 VREF ──────────────┘     │ FB     ┌─────────────┐         │   to: EAO,EAX  PG  VOUT,FB
                          └────────┤ divider     ├─────────┘
                                   │ res_high_po │
                                   └──────┬──────┘
                                         VSS
```

## Results

Every figure is the worst over the conditions of its row, from the sign-off run
`signoff run signoff/swaytrack.toml` on commit 2ae1320. The EA, the buffer and the
tracking network are simulated from their extracted layouts ("extracted" below); the bias, the pass
device and the divider are not drawn and are simulated from their schematics with junction areas and
estimated wire loads between the blocks. The mismatch rows use 30 fixed-seed samples at each
corner, the others none.

| row | limit | figure | where | netlist | status |
|---|---|---|---|---|---|
| `function_tt` output at 10 mA | 1.746 to 1.854 V | 1.7952 V | tt | extracted | met |
| `function` output at 10 mA | 1.746 to 1.854 V | 1.7942 V | fast | extracted | met |
| `pm` phase margin, 10 µA to 50 mA | ≥ 45° | 58.6° | slow, 50 mA, 10 mΩ | extracted | met |
| `pm_stretch` (stretch) | ≥ 55° | 58.6° | slow, 50 mA, 10 mΩ | extracted | met |
| `undershoot` 100 µA to 50 mA in 1 µs | ≤ 120 mV | 32.3 mV | slow, 10 mΩ | extracted | met |
| `recovery` to within 1 % | ≤ 20 µs | 11.6 µs | slow, 10 mΩ | extracted | met |
| `psrr_1k` at 10 mA | ≥ 55 dB | 64.8 dB | slow, 10 mΩ | extracted | met |
| `psrr_100k` at 10 mA | ≥ 26 dB | 50.7 dB | fast, 10 mΩ | extracted | met |
| `psrr_100k_stretch` (stretch) | ≥ 40 dB | 50.7 dB | fast, 10 mΩ | extracted | met |
| `dropout` at 50 mA | ≤ 300 mV | 234.7 mV | slow, 85 °C | extracted | met |
| `accuracy_low`, mean − 3σ | ≥ 1.746 V | 1.7807 V | fast | extracted | met |
| `accuracy_high`, mean + 3σ | ≤ 1.854 V | 1.8099 V | slow | extracted | met |
| `iq` with no load | ≤ 60 µA | 28.3 µA | tt | extracted | met |
| `startup_settle` to within 3 % | ≤ 200 µs | 152.8 µs | slow, 36 Ω | extracted | met |
| `startup_overshoot` | ≤ 5 % | 0.0097 % | fast, no load | extracted | met |
| `bias_startup` bias 200 µs after the ramp | ≥ 0.5 µA | 1.42 µA | slow | extracted | met |
| `model_agreement` model against transistors, PSRR at 10 kHz, 10 mA, 3.3 V | ≤ 3 dB | 0.30 dB | fast | model and extracted | met |
| `restart_settle` (own) after a 100 µs drop-out | ≤ 200 µs | 153.9 µs | slow, 36 Ω | extracted | met |
| `restart_overshoot` (own) | ≤ 5 % | 0.011 % | fast, no load | extracted | met |
| `pm_hot_low_supply` (own) ff, 85 °C, 2.7 V | ≥ 45° | 54.5° | 30 µA, 10 mΩ | extracted | met |
| `pm_cold_high_supply` (own) ss, −40 °C, 5.5 V | ≥ 45° | 42.1° | 30 µA, 10 mΩ | extracted | missed, pending, three attempts recorded |
| `line_deviation` (own) 2.7 to 5.5 V step and back | ≤ 120 mV | 11.9 mV | fast, 1 µs, 50 mA | extracted | met |
| `line_softstart` (own) soft-start node drop | ≤ 10 mV | 3.24 mV | fast, 100 ns, 50 mA | extracted | met |
| `psrr_1k_mismatch` (own) every sample | ≥ 55 dB | 57.97 dB | fast, 10 mΩ | extracted | met |
| `psrr_100k_mismatch` (own) every sample | ≥ 26 dB | 48.42 dB | fast, 10 mΩ | extracted | met |
| `startup_settle_mismatch` (own) every sample | ≤ 200 µs | 153.8 µs | slow, 36 Ω | extracted | met |
| `startup_overshoot_mismatch` (own) every sample | ≤ 5 % | 0.016 % | fast, no load | extracted | met |
| `bias_startup_mismatch` (own) every sample | ≥ 0.5 µA | 0.925 µA | slow | extracted | met |
| `model_psrr_1k` (own) model PSRR at 1 kHz, 10 mA, 3.3 V | ≥ 55 dB | 65.76 dB | slow | model | met |
| output noise, 10 Hz to 100 kHz, 10 mA, 3.3 V (no row) | none | 46.1 µV rms | fast | extracted | printed |
| output noise, the same from the model (no row) | none | 45.8 µV rms | fast | model | printed |

The tt, slow and fast corners are tt at 3.3 V and 27 °C, ss with high resistors and capacitors at
2.7 V and −40 °C, and ff with low resistors and capacitors at 5.5 V and 85 °C. The `drop` bench sets
its own supply and temperature, as the definition of dropout requires. The `start` bench also prints
the peak supply current during the 10 µs ramp for the datasheet, at most 436 mA (fast, 36 Ω).

The run ended SIGNOFF OPEN with `pm_cold_high_supply` open, the one row that is missed. Its three
attempts are recorded in `doc/notes/attempts/` and named by the row's `out_of_reach` key. The two
noise lines come from the `model` bench and are not held to a limit. The planted circuit faults are
caught: `tests/faults/mz_gate_at_source.patch` (Mz's gate tied to its source in the schematic and the
layout) by `pm`, and `tests/faults/bias_resistor_decimal.patch` (the bias resistor at l = 305 in place
of 30.5) by `model_psrr_1k`. A fresh clone of commit 93540d9 ran `.ci/run` with an empty HOME in
10 min 43 s on 8 cores, with the same verdicts.

## Model

`model/swaytrack_model.py` is a small-signal model of the regulator. It runs as the `model` command
bench of `signoff/swaytrack.toml`: its decks in `model/` simulate each block at the corner through
the sign-off header and netlist (the drawn blocks extracted), and from the blocks' parameters it
solves the node equations for the loop gain, PSRR and output noise, and adds up the static error. In
the same run it simulates the whole regulator's PSRR at 10 kHz, 10 mA and 3.3 V and prints
`psrr_err_db`, the difference from its own. The datasheet describes it in full. Its equations, noise
integration, margins and inputs are tested in `tests/test_model.py`.

| corner | model PSRR at 10 kHz | transistors | difference | model noise | transistor noise |
|---|---|---|---|---|---|
| tt | 50.76 dB | 51.00 dB | 0.24 dB | 42.3 µV rms | 42.6 µV rms |
| slow | 50.86 dB | 51.05 dB | 0.18 dB | 37.9 µV rms | 38.1 µV rms |
| fast | 50.76 dB | 51.06 dB | 0.30 dB | 45.8 µV rms | 46.1 µV rms |

The figures are from the run of commit 2ae1320 above, at 10 mA and 3.3 V, noise from 10 Hz to
100 kHz. `make model` runs the model bench at the three corners and prints its sweeps over load and
frequency, which are recorded in the datasheet.

## Datasheet

`doc/datasheet.rst` is the reference manual: ports, operating conditions, the electrical
characteristics over corners and mismatch with the source and run of every figure, the curves, the
model, the layout and the porting notes from the original 5 V BCD design. `make plots` draws its
PNG curves in `doc/` from `signoff sim` runs (`doc/plot_curves.py`, which needs matplotlib) and the
layout pictures (`doc/plot_layout.py`, which needs the KLayout Python module in `PYTHON_EXE`).

## Layout

The EA, the buffer and the tracking network are drawn by the Magic Tcl scripts in `layout/` from the
kit's device generators, and `make layout` builds them into `build/layout/`. Each has its own
sign-off configuration of kind `analog` (`signoff/swaytrack_ea.toml`, `swaytrack_buf.toml`,
`swaytrack_trk.toml`) with DRC in KLayout and Magic, LVS, extraction and one bench of the block loaded
by its next stage. All three ended SIGNOFF PASS in `.ci/run` on commit 111da73 in a fresh clone, and none of
the three has changed since.

| cell | size | area | block row | figure (extracted) |
|---|---|---|---|---|
| `swaytrack_ea` | 128.06 × 175.10 µm | 22,425 µm² | `ea_gain` ≥ 70 dB | 71.05 dB (fast) |
| `swaytrack_buf` | 13.79 × 35.14 µm | 485 µm² | `pg_pole` ≥ 100 kHz | 208.9 kHz (tt) |
| `swaytrack_trk` | 442.43 × 144.00 µm | 63,709 µm² | `rz_light` 1 to 2 MΩ | 1.033 to 1.516 MΩ |

![EA](doc/swaytrack_ea.png) ![buffer](doc/swaytrack_buf.png) ![tracking network](doc/swaytrack_trk.png)

The pictures are made by `make plots` with `doc/plot_layout.py` and the KLayout Python module
(`PYTHON_EXE`). The three blocks take 86,619 µm² against the architecture's 200 × 200 µm, mostly MIM
capacitance, which `signoff/pending` lists. The trk configuration plants a layout fault,
`tests/faults/trk_zr_shorted_to_z.patch` (the replica's Z node shorted to the main one), which LVS
catches.

## Crossings

`make crossings` runs every bench once at six more corners that the specification's ranges allow
(slow devices at 5.5 V, fast devices at 2.7 V, and slow or fast devices with the opposite passives at
both temperature ends), from `crossings/swaytrack_crossings.toml` and outside CI. Its figures are in
`doc/crossings.rst`. Two crossings that moved the phase margin became the own rows above, and the
block rows that the crossings miss are listed in `signoff/pending`.

## Use

```
make demo    # runs every bench at the typical corner and prints the table of rows
make test    # measurement tests, the pending list, the layout, then signoff run on each configuration
```

The project needs ngspice, Magic, Netgen, KLayout, the SKY130 PDK under `$PDK_ROOT`, Python 3 with
numpy and pytest (and matplotlib for `make plots`), GNU make and patch, and `signoff`, the sign-off command. The last line of
`signoff run` is the verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything
that failed is on the pending list. `.ci/run` installs what is missing and runs `make test`.

## Blocks

| cell | ports | circuit |
|---|---|---|
| `swaytrack_bias` | `vin vss nb pb pc nc` | Beta multiplier, K = 4, 2 µA a branch at tt, cascoded against the supply, with a start-up kick and a leak of under 0.3 µA |
| `swaytrack_ea` | `vin vss vref fb eao eax nb pb pc nc` | NMOS-input folded cascode, 6 µA tail, wide-swing cascode mirror with its input brought out as EAX, cascoded bleed on EAO. VREF enters through a 1.5 MΩ, 20 pF soft start, which a reset empties at every supply rise |
| `swaytrack_buf` | `vin vss eao pg` | NMOS common source into a PMOS diode of two pass fingers (ratio 165), with R_N of 150 kΩ from VIN to PG |
| `swaytrack_pass` | `vin pg vout` | PMOS, W = 6.6 mm in 330 fingers, L = 0.5 µm |
| `swaytrack_trk` | `vin vss pg eao eax vout fb` | Mz (W/L = 250) in series with 400 kΩ, in parallel with R_fix of 3 MΩ, into Cc of 30 pF at EAO. A matched replica into EAX cancels the supply ripple. Both return to VIN through 2 MΩ with 10 pF to VSS. Cf of 8 pF across R1 |
| `swaytrack_div` | `vout fb vss` | Six 100 kΩ res_high_po units, R1 : R2 = 1 : 2 |

Each cell is a hand-written subcircuit in `spice/`, and `spice/swaytrack.spice` connects them with
the estimated wire loads between the blocks (20 fF on each inner net, 100 fF on PG, 50 mΩ in each
pass-device path), which stay because the top level is not drawn. The testbenches in `benches/` are
plain ngspice decks. `benches/measure.py` computes the step, start-up, restart and loop-gain figures
from their data files and is tested in `tests/`.

## Design notes

The review of the plan, the review of the first circuit and the cases they raised are in
`doc/design_review.rst`. Design failures met while building, each with its cause and fix, are in
`doc/notes/`.
