# swaytrack

swaytrack is a 1.8 V, 50 mA low-dropout regulator hard IP for the core rail of a microcontroller on
SKY130. It runs from 2.7 to 5.5 V and from −40 to 85 °C, and is stable with a 1 µF ceramic output
capacitor of 10 to 100 mΩ ESR from 10 µA to 50 mA. Every active device is a 5 V `g5v0d10v5`
transistor. The loop is compensated by pole-zero tracking: a triode PMOS resistor Mz, whose gate
follows the pass device's gate, moves the compensation zero with the load-dependent output pole.
The 1.2 V reference comes from outside the IP.

```
 VIN ──┬───────────────┬────────────────┬──────────────────┬───────────────┐
       │               │                │                  │               │
 ┌─────┴─────┐   ┌─────┴──────┐   ┌─────┴──────┐    ┌──────┴─────┐   ┌─────┴─────┐
 │ bias      │nb │ EA, NMOS-in│EAO│ buffer     │ PG │ pass PMOS  │   │ trk       │
 │ beta mult.├──►│ folded     ├──►│ NMOS CS,   ├───►│ 6.6 mm     │   │ filtered  │
 │ + start-up│pb │ cascode,   │   │ PMOS diode │    └──────┬─────┘   │ VIN, Mz on│
 └───────────┘pc │ soft start │   │ + R_N      │           │ VOUT    │ PG tap, Rs│
              nc │ + reset    │   └────────────┘           │         │ ∥ Rfix, Cc│
                 └──▲─────▲───┘                            │         │ copy, Cf  │
                    │     │                                │         └┬───┬───┬──┘
 VREF ──────────────┘     │ FB     ┌─────────────┐         │   to: EAO,EAX  PG  VOUT,FB
                          └────────┤ divider     ├─────────┘
                                   │ res_high_po │
                                   └──────┬──────┘
                                         VSS
```

## Results

Every figure is the worst over the conditions of its row, from the release runs: `signoff run
--release` on each configuration in `signoff/`, on commit e661120 (see Release below). The EA, the
buffer and the tracking network are simulated from their extracted layouts ("extracted" below). The
bias, the pass device and the divider are not drawn and are simulated from their schematics with
junction areas and estimated wire loads between the blocks. The mismatch rows use 30 fixed-seed
samples at each corner, the others none.

`signoff/swaytrack.toml` holds the specification's rows at its three corners. tt is 3.3 V and
27 °C, slow is ss with high resistors and capacitors at 2.7 V and −40 °C, and fast is ff with low
resistors and capacitors at 5.5 V and 85 °C. The `drop` bench sets its own supply and temperature,
as the definition of dropout requires.

| row | limit | figure | where | netlist | status |
|---|---|---|---|---|---|
| `function_tt` output at 10 mA | 1.746 to 1.854 V | 1.7953 V | tt | extracted | met |
| `function` output at 10 mA | 1.746 to 1.854 V | 1.7941 V | fast | extracted | met |
| `pm` phase margin, 10 µA to 50 mA | ≥ 45° | 65.4° | fast, 10 µA, 10 mΩ | extracted | met |
| `pm_stretch` (stretch) | ≥ 55° | 65.4° | fast, 10 µA, 10 mΩ | extracted | met |
| `undershoot` 100 µA to 50 mA in 1 µs | ≤ 120 mV | 38.7 mV | slow, 10 mΩ | extracted | met |
| `recovery` to within 1 % | ≤ 20 µs | 12.3 µs | slow, 10 mΩ | extracted | met |
| `psrr_1k` at 10 mA | ≥ 55 dB | 63.4 dB | slow, 10 mΩ | extracted | met |
| `psrr_100k` at 10 mA | ≥ 26 dB | 46.6 dB | fast, 10 mΩ | extracted | met |
| `psrr_100k_stretch` (stretch) | ≥ 40 dB | 46.6 dB | fast, 10 mΩ | extracted | met |
| `dropout` at 50 mA | ≤ 300 mV | 235.3 mV | slow, 85 °C | extracted | met |
| `accuracy_low`, mean − 3σ | ≥ 1.746 V | 1.7847 V | fast | extracted | met |
| `accuracy_high`, mean + 3σ | ≤ 1.854 V | 1.8090 V | slow | extracted | met |
| `iq` with no load | ≤ 60 µA | 27.8 µA | tt | extracted | met |
| `startup_settle` to within 3 % | ≤ 200 µs | 149.8 µs | slow, 36 Ω | extracted | met |
| `startup_overshoot` | ≤ 5 % | 0.014 % | fast, no load | extracted | met |
| `bias_startup` bias 200 µs after the ramp | ≥ 0.5 µA | 1.30 µA | slow | extracted | met |
| `model_agreement` model against transistors, PSRR at 10 kHz, 10 mA, 3.3 V | ≤ 3 dB | 0.18 dB | fast | model and extracted | met |
| `restart_settle` (own) after a 100 µs drop-out | ≤ 200 µs | 152.0 µs | slow, 36 Ω | extracted | met |
| `restart_overshoot` (own) | ≤ 5 % | 0.014 % | fast, no load | extracted | met |
| `line_deviation` (own) 2.7 to 5.5 V step and back | ≤ 120 mV | 19.1 mV | fast, 100 ns, 50 mA | extracted | met |
| `line_softstart` (own) soft-start node drop | ≤ 10 mV | 4.40 mV | fast, 100 ns, 50 mA | extracted | met |
| `psrr_1k_mismatch` (own) every sample | ≥ 55 dB | 60.27 dB | slow, 10 mΩ | extracted | met |
| `psrr_100k_mismatch` (own) every sample | ≥ 26 dB | 44.63 dB | slow, 10 mΩ | extracted | met |
| `startup_settle_mismatch` (own) every sample | ≤ 200 µs | 150.0 µs | slow, 36 Ω | extracted | met |
| `startup_overshoot_mismatch` (own) every sample | ≤ 5 % | 0.019 % | fast, no load | extracted | met |
| `bias_startup_mismatch` (own) every sample | ≥ 0.5 µA | 0.926 µA | slow | extracted | met |
| `model_psrr_1k` (own) model PSRR at 1 kHz, 10 mA, 3.3 V | ≥ 55 dB | 64.31 dB | slow | model | met |
| `area_ea` (own) drawn EA | ≤ 13,000 µm² | 11,969 µm² | drawn | layout | met |
| `area_buf` (own) drawn buffer | ≤ 600 µm² | 485 µm² | drawn | layout | met |
| `area_trk` (own) drawn tracking network | ≤ 26,400 µm² | 26,041 µm² | drawn | layout | met |
| core area, the three rows above together (no row) | the architecture's 40,000 µm² | 38,495 µm² | drawn | layout | printed |
| output noise, 10 Hz to 100 kHz, 10 mA, 3.3 V (no row) | none | 48.5 µV rms | fast | extracted | printed |
| output noise, the same from the model (no row) | none | 48.2 µV rms | fast | model | printed |

`signoff/swaytrack_range.toml` holds the phase margin and PSRR over the whole range that the
specification allows, on the extracted core. Its corners are tt with typical passives and every
process of the kit (tt, ss, ff, sf, fs) with the passives low and with them high, and every row runs
at 2.7 and 5.5 V and at −40 and 85 °C. It also holds the EA's and the tracking network's own rows
there.

| row | limit | figure | where | points | status |
|---|---|---|---|---|---|
| `range_pm` phase margin, 10 µA to 50 mA, 10 and 100 mΩ | ≥ 45° | 62.2° | fs low, 2.7 V, 85 °C, 100 µA, 10 mΩ | 792 | met |
| `range_pm_stretch` (stretch) | ≥ 55° | 62.2° | the same | 792 | met |
| `range_psrr_1k` at 10 mA | ≥ 55 dB | 61.2 dB | ff high, 2.7 V, 85 °C, 10 mΩ | 88 | met |
| `range_psrr_100k` at 10 mA | ≥ 26 dB | 44.7 dB | ff low, 2.7 V, −40 °C, 10 mΩ | 88 | met |
| `range_psrr_100k_stretch` (stretch) | ≥ 40 dB | 44.7 dB | the same | 88 | met |
| `range_ea_gain` (own) EA gain into the buffer | ≥ 70 dB | 80.5 dB | ff high, 2.7 V, 85 °C | 44 | met |
| `range_rz_light` (own) R_z at 10 µA | 0.9 to 1.8 MΩ | 1.02 to 1.65 MΩ | fs low, 2.7 V, −40 °C and ff high, 5.5 V, 85 °C | 44 | met |

The planted circuit faults are caught: `tests/faults/mz_gate_at_source.patch` (the gates of Mz and
its replica tied to their source in the schematic and the layout) by `pm`, and
`tests/faults/bias_resistor_decimal.patch` (the bias resistor at l = 305 in place of 30.5) by
`model_psrr_1k`. The layout fault `tests/faults/trk_zr_shorted_to_z.patch` is caught by LVS in the
tracking network's configuration. The `start` bench also prints the peak supply current during the
10 µs ramp for the datasheet, at most 382 mA at the corners (fast, 36 Ω) and 426 mA over the
mismatch samples (fast, 36 Ω, sample 12).

## Release

The specification's scope is released at commit e661120. `signoff/pending` was empty, and
`signoff run CONFIG --release -j 5 --out build/release/NAME` ran on each configuration in
`signoff/`, one after another on 8 cores, which for part of the time a 3-core run in another worktree shared:

| configuration | verdict | time |
|---|---|---|
| `signoff/swaytrack_ea.toml` | SIGNOFF PASS | 7 s |
| `signoff/swaytrack_buf.toml` | SIGNOFF PASS | 4 s |
| `signoff/swaytrack_trk.toml` | SIGNOFF PASS | 16 s |
| `signoff/swaytrack.toml` | SIGNOFF PASS | 8 min 47 s |
| `signoff/swaytrack_range.toml` | SIGNOFF PASS | 3 min 32 s |

The runs were made on 2026-12-25. The commits that followed, up to the one that wrote this table,
change documentation only; `git diff e661120 HEAD -- spice layout benches model signoff tests`
lists any design change since.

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
| tt | 48.14 dB | 48.27 dB | 0.14 dB | 44.2 µV rms | 44.5 µV rms |
| slow | 47.81 dB | 47.90 dB | 0.09 dB | 39.3 µV rms | 39.6 µV rms |
| fast | 48.46 dB | 48.64 dB | 0.18 dB | 48.2 µV rms | 48.5 µV rms |

The figures are from the release run of `signoff/swaytrack.toml` on commit e661120, at 10 mA and 3.3 V, noise from 10 Hz to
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
kit's device generators, with the helpers they share (rectangles, placement, pins and via stacks)
in `layout/draw.tcl`, and `make layout` builds them into `build/layout/`. Each has its own sign-off
configuration of kind `analog` (`signoff/swaytrack_ea.toml`, `swaytrack_buf.toml`,
`swaytrack_trk.toml`) with DRC in KLayout and Magic, LVS, extraction and one bench of the block
loaded by its next stage. All three ended SIGNOFF PASS in the release runs of commit e661120, and
the main configuration holds each block's area as a row at the architecture's budget.

| cell | size | area | area row | block row | figure (extracted) |
|---|---|---|---|---|---|
| `swaytrack_ea` | 113.46 × 105.49 µm | 11,969 µm² | ≤ 13,000 µm² | `ea_gain` ≥ 70 dB | 81.90 dB (fast) |
| `swaytrack_buf` | 13.79 × 35.15 µm | 485 µm² | ≤ 600 µm² | `pg_pole` ≥ 100 kHz | 208.9 kHz (tt) |
| `swaytrack_trk` | 193.47 × 134.60 µm | 26,041 µm² | ≤ 26,400 µm² | `rz_light` 0.9 to 1.8 MΩ | 1.301 to 1.378 MΩ |
| the three | | 38,495 µm² | the architecture's 40,000 µm² | | |

![EA](doc/swaytrack_ea.png) ![buffer](doc/swaytrack_buf.png) ![tracking network](doc/swaytrack_trk.png)

The pictures are made by `make plots` with `doc/plot_layout.py` and the KLayout Python module
(`PYTHON_EXE`). Every MIM capacitor is stacked on both MIM layers, and every poly resistor lies
under a MIM plate that faces a quiet node: the EA's soft-start resistor under its capacitor's VSS
plate, and in the tracking network the gate divider and Mz under the supply filter and Cf (whose
outer plates are VOUT), and R_fix, R_s and the filter resistor with their copies under the first Cc
and copy columns, over metal2 shields tied to EAO and EAX. `doc/notes/ea_area.rst` and
`doc/notes/trk_area.rst` give the floor plans and the attempts. The trk configuration plants a
layout fault, `tests/faults/trk_zr_shorted_to_z.patch` (a via that shorts the replica's Z node to
the main one), which LVS catches.

## Crossings

`make crossings` runs every bench once, on the extracted core, at six more corners that the
specification's ranges allow (slow devices at 5.5 V, fast devices at 2.7 V, and slow or fast devices
with the opposite passives at both temperature ends), from `crossings/swaytrack_crossings.toml` and
outside CI. Its figures are in `doc/crossings.rst`. The phase margin, the PSRR and the blocks' own
rows are held over the whole range in CI by `signoff/swaytrack_range.toml`.

## Use

```
make demo    # builds the layout, runs every bench at the typical corner and prints the table of rows
make test    # measurement tests, the pending list, the layout, then signoff run on each configuration
```

The project needs ngspice, Magic, Netgen, KLayout, the SKY130 PDK under `$PDK_ROOT`, Python 3 with
numpy and pytest (and matplotlib for `make plots`), GNU make and patch, and `signoff`, the sign-off
command. The last line of `signoff run` is the verdict, and only SIGNOFF PASS is signed off.
SIGNOFF OPEN means that everything that failed is on the pending list. `make demo` prints, below
signoff's table, which netlist each cell had, because signoff words every row "on the schematic"
even where the drawn blocks were extracted. `.ci/run` installs what is missing and runs `make demo`
and `make test`. `make reverse` prints the reverse current when the input collapses, which no row
holds (see the datasheet).

## Blocks

| cell | ports | circuit |
|---|---|---|
| `swaytrack_bias` | `vin vss nb pb pc nc` | Beta multiplier, K = 4, 2 µA a branch at tt, cascoded against the supply, with a start-up kick and a leak of under 0.3 µA |
| `swaytrack_ea` | `vin vss vref fb eao eax nb pb pc nc` | NMOS-input folded cascode, 6 µA tail, PMOS cascodes each in a well on its own source, wide-swing cascode mirror with its input brought out as EAX, cascoded bleed on EAO. VREF enters through a 2 MΩ, 15 pF soft start, which a reset empties at every supply rise |
| `swaytrack_buf` | `vin vss eao pg` | NMOS common source into a PMOS diode of two pass fingers (ratio 165), with R_N of 150 kΩ from VIN to PG |
| `swaytrack_pass` | `vin pg vout` | PMOS, W = 6.6 mm in 330 fingers, L = 0.5 µm |
| `swaytrack_trk` | `vin vss pg eao eax vout fb` | Mz, four PMOS of W/L = 80 at L = 0.5 µm in series, with their gates on a tap 2 % of the way from PG to VOUT, in series with R_s of 300 kΩ and in parallel with R_fix of 3 MΩ, into Cc of 30 pF at EAO. A matched replica into EAX cancels the supply ripple. Both return to VIN through 400 kΩ with 10 pF to VSS. Cf of 8 pF across R1, with VOUT on its outer plates. Every MIM capacitor is stacked on both MIM layers, with the resistors and Mz under the plates |
| `swaytrack_div` | `vout fb vss` | Six 100 kΩ res_high_po units, R1 : R2 = 1 : 2 |

Each cell is a hand-written subcircuit in `spice/`, and `spice/swaytrack.spice` connects them with
the estimated wire loads between the blocks (20 fF on each inner net, 100 fF on PG, 50 mΩ in each
pass-device path), which stay because the top level is not drawn. The testbenches in `benches/` are
plain ngspice decks. `benches/measure.py` computes the step, start-up, restart and loop-gain figures
from their data files and is tested in `tests/`.

## Design notes

The review of the plan, the review of the first circuit, the review of the range, the review of the
core area and the cases they raised are in `doc/design_review.rst`. Design failures met while
building, each with its cause and fix, are in `doc/notes/`.
