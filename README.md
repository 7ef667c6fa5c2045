# swaytrack

swaytrack is a 1.8 V, 50 mA low-dropout regulator hard IP for the core rail of a microcontroller on
SKY130. It runs from 2.7 to 5.5 V and from −40 to 85 °C, and is stable with a 1 µF ceramic output
capacitor of 10 to 100 mΩ ESR from 10 µA to 50 mA. Every active device is a 5 V `g5v0d10v5`
transistor. The loop is compensated by pole-zero tracking: a triode PMOS resistor Mz, whose gate
follows the pass device's gate, moves the compensation zero with the load-dependent output pole.
When VIN falls below VOUT, a comparator turns the pass device off and switches its n-well to VOUT,
so the output capacitor does not discharge into the input. The 1.2 V reference comes from outside
the IP.

```
 VIN ──┬───────────────┬──────────────────────────────────┬───────────────┬─────────────────┐
       │               │                                  │               │                 │
       │               │                 VW ┌─────────────┼──┬────────────┼───────────────┐ │
       │               │                    │             │  │            │               │ │
 ┌─────┴─────┐   ┌─────┴──────┐   ┌─────────┴──┐    ┌─────┴──┴───┐   ┌────┴──────┐      ┌─┴─┴───────┐
 │ bias      │nb │ EA, NMOS-in│EAO│ buffer     │ PG │ pass PMOS  │   │ trk       │      │ rev       │
 │ beta mult.├──►│ folded     ├──►│ NMOS CS,   ├───►│ 6.6 mm,    │   │ filtered  │      │ well      │
 │ + start-up│pb │ cascode,   │   │ PMOS diode │    │ n-well on  │   │ VIN, Mz on│      │ switch,   │
 └───────────┘pc │ soft start │   │ + R_N      │    │ VW         │   │ PG tap, Rs│      │ VOUT − VIN│
              nc │ + reset    │   └────────────┘    └──────┬─────┘   │ ∥ Rfix, Cc│      │ comparator│
                 └──▲─────▲───┘                            │ VOUT    │ copy, Cf  │      └─┬───┬───┬─┘
                    │     │                                │         └┬───┬───┬──┘        │   │   │
 VREF ──────────────┘     │ FB     ┌─────────────┐         │   to: EAO,EAX  PG  VOUT,FB   │   │   │
                          └────────┤ divider     ├─────────┘                         to: PG  EAO VOUT
                                   │ res_high_po │
                                   └──────┬──────┘
                                         VSS
```

## Results

Every figure is the worst over the conditions of its row, from the release runs: `signoff run
--release` on each configuration in `signoff/`, on commit 80fef8a (see Release below). The EA, the
buffer, the tracking network and the pass device are simulated from their extracted layouts
("extracted" below). The pass device's 330 extracted fingers are merged into one device, with each
port's metal lumped into one resistor and every extracted capacitance kept (`layout/merge_pass.py`,
built by `make merged`). The bias, the divider and the reverse block are not drawn and are simulated
from their schematics with junction areas and estimated wire loads between the blocks. The mismatch
rows use 30 fixed-seed samples at each corner, the others none.

`signoff/swaytrack.toml` holds the specification's rows at its three corners. tt is 3.3 V and
27 °C, slow is ss with high resistors and capacitors at 2.7 V and −40 °C, and fast is ff with low
resistors and capacitors at 5.5 V and 85 °C. The `drop` bench sets its own supply and temperature,
as the definition of dropout requires, and the `rev_trip` and `droplight` benches set their own
input.

| row | limit | figure | where | netlist | status |
|---|---|---|---|---|---|
| `function_tt` output at 10 mA | 1.746 to 1.854 V | 1.7953 V | tt | extracted | met |
| `function` output at 10 mA | 1.746 to 1.854 V | 1.7941 V | fast | extracted | met |
| `pm` phase margin, 10 µA to 50 mA | ≥ 45° | 64.6° | fast, 100 µA, 10 mΩ | extracted | met |
| `pm_stretch` (stretch) | ≥ 55° | 64.6° | fast, 100 µA, 10 mΩ | extracted | met |
| `undershoot` 100 µA to 50 mA in 1 µs | ≤ 120 mV | 38.4 mV | slow, 10 mΩ | extracted | met |
| `recovery` to within 1 % | ≤ 20 µs | 12.2 µs | slow, 10 mΩ | extracted | met |
| `psrr_1k` at 10 mA | ≥ 55 dB | 63.6 dB | slow, 10 mΩ | extracted | met |
| `psrr_100k` at 10 mA | ≥ 26 dB | 46.6 dB | fast, 10 mΩ | extracted | met |
| `psrr_100k_stretch` (stretch) | ≥ 40 dB | 46.6 dB | fast, 10 mΩ | extracted | met |
| `dropout` at 50 mA | ≤ 300 mV | 232.3 mV | slow, 85 °C | extracted | met |
| `accuracy_low`, mean − 3σ | ≥ 1.746 V | 1.7845 V | fast | extracted | met |
| `accuracy_high`, mean + 3σ | ≤ 1.854 V | 1.8095 V | slow | extracted | met |
| `iq` with no load | ≤ 60 µA | 32.2 µA | tt | extracted | met |
| `startup_settle` to within 3 % | ≤ 200 µs | 149.7 µs | slow, 36 Ω | extracted | met |
| `startup_overshoot` | ≤ 5 % | 0.012 % | fast, no load | extracted | met |
| `bias_startup` bias 200 µs after the ramp | ≥ 0.5 µA | 1.27 µA | slow | extracted | met |
| `model_agreement` model against transistors, PSRR at 10 kHz, 10 mA, 3.3 V | ≤ 3 dB | 0.27 dB | fast | model and extracted | met |
| `restart_settle` (own) after a 100 µs drop-out | ≤ 200 µs | 152.6 µs | slow, 36 Ω | extracted | met |
| `restart_overshoot` (own) | ≤ 5 % | 0 % | every case | extracted | met |
| `line_deviation` (own) 2.7 to 5.5 V step and back | ≤ 120 mV | 18.6 mV | fast, 100 ns, 50 mA | extracted | met |
| `line_softstart` (own) soft-start node drop | ≤ 10 mV | 4.40 mV | fast, 100 ns, 50 mA | extracted | met |
| `psrr_1k_mismatch` (own) every sample | ≥ 55 dB | 60.39 dB | slow, 10 mΩ, sample 18 | extracted | met |
| `psrr_100k_mismatch` (own) every sample | ≥ 26 dB | 44.87 dB | slow, 10 mΩ, sample 18 | extracted | met |
| `startup_settle_mismatch` (own) every sample | ≤ 200 µs | 150.0 µs | slow, 36 Ω | extracted | met |
| `startup_overshoot_mismatch` (own) every sample | ≤ 5 % | 0.017 % | fast, no load | extracted | met |
| `bias_startup_mismatch` (own) every sample | ≥ 0.5 µA | 0.867 µA | slow | extracted | met |
| `model_psrr_1k` (own) model PSRR at 1 kHz, 10 mA, 3.3 V | ≥ 55 dB | 64.30 dB | slow | model | met |
| `reverse_peak` (own) current into VIN, 10 µs fall to 0 V, 10 µA and 50 mA | ≤ 20 mA | 12.1 mA | fast, 50 mA | extracted | met |
| `reverse_junction` (own) junction forward bias during the fall | ≤ 0.3 V | 0.101 V | fast, 10 µA | extracted | met |
| `reverse_rest` (own) current into VIN 1 ms after it reaches 0 V, 10 µA | ≤ 1 µA | 3.8 nA | fast | extracted | met |
| `reverse_trip_mismatch` (own) trip, VOUT − VIN, every sample | 5 to 20 mV | 6.93 to 17.92 mV | slow, sample 23 and fast, sample 5 | extracted | met |
| `reverse_release_mismatch` (own) release, VOUT − VIN, every sample | ≥ 0 mV | 2.33 mV | slow, sample 23 | extracted | met |
| `droplight_edges` (own) trip edges, 10 µA, 2.7 to 1.5 V and back in 2 and 120 ms ramps | ≤ 2 | 2 | tt and slow, 2 ms | extracted | met |
| `well_drop` (own) VIN − VW down to the dropout point, 50 mA | ≤ 50 mV | 21.4 mV | slow, 85 °C | extracted | met |
| `rev_bias_startup` (own) reverse block's bias 200 µs after the ramp | ≥ 0.5 µA | 0.667 µA | slow | extracted | met |
| `start_trips` (own) trip edges through the 10 µs start-up ramp | 0 | 0 | every case | extracted | met |
| `start_well` (own) VIN − VW after the start-up ramp | ≤ 0.3 V | 0.034 V | fast, 36 Ω | extracted | met |
| `restart_trips` (own) trip edges through the drop-out and return | ≤ 2 | 2 | every case | extracted | met |
| `restart_well` (own) VIN − VW before the drop-out and after the return | ≤ 0.3 V | 0.030 V | fast, 36 Ω | extracted | met |
| `area_ea` (own) drawn EA | ≤ 13,000 µm² | 11,969 µm² | drawn | layout | met |
| `area_buf` (own) drawn buffer | ≤ 600 µm² | 485 µm² | drawn | layout | met |
| `area_trk` (own) drawn tracking network | ≤ 26,400 µm² | 26,041 µm² | drawn | layout | met |
| core area, the three rows above together (no row) | the architecture's 40,000 µm² | 38,495 µm² | drawn | layout | printed |
| `ron_dropout` (`swaytrack_pass.toml`) pass device, channel and metal, VIN 2.05 V, PG 0.3 V, 50 mA | ≤ 5.4 Ω | 3.22 Ω | ss, 85 °C | extracted (rc) | met |
| output noise, 10 Hz to 100 kHz, 10 mA, 3.3 V (no row) | none | 48.5 µV rms | fast | extracted | printed |
| output noise, the same from the model (no row) | none | 48.2 µV rms | fast | model | printed |

`signoff/swaytrack_range.toml` holds the phase margin and PSRR over the whole range that the
specification allows, on the extracted core. Its corners are tt with typical passives and every
process of the kit (tt, ss, ff, sf, fs) with the passives low and with them high, and every row runs
at 2.7 and 5.5 V and at −40 and 85 °C. It also holds the EA's and the tracking network's own rows
there.

| row | limit | figure | where | points | status |
|---|---|---|---|---|---|
| `range_pm` phase margin, 10 µA to 50 mA, 10 and 100 mΩ | ≥ 45° | 61.8° | fs low, 2.7 V, 85 °C, 100 µA, 10 mΩ | 792 | met |
| `range_pm_stretch` (stretch) | ≥ 55° | 61.8° | the same | 792 | met |
| `range_psrr_1k` at 10 mA | ≥ 55 dB | 61.3 dB | ff high, 2.7 V, 85 °C, 10 mΩ | 88 | met |
| `range_psrr_100k` at 10 mA | ≥ 26 dB | 44.9 dB | ff low, 2.7 V, −40 °C, 10 mΩ | 88 | met |
| `range_psrr_100k_stretch` (stretch) | ≥ 40 dB | 44.9 dB | the same | 88 | met |
| `range_ea_gain` (own) EA gain into the buffer | ≥ 70 dB | 80.5 dB | ff high, 2.7 V, 85 °C | 44 | met |
| `range_rz_light` (own) R_z at 10 µA | 0.9 to 1.8 MΩ | 0.93 to 1.55 MΩ | fs low, 2.7 V, −40 °C and sf high, 5.5 V, 85 °C | 44 | met |

The planted circuit faults are caught: `tests/faults/mz_gate_at_source.patch` (the gates of Mz and
its replica tied to their source in the schematic and the layout) by `pm`, and
`tests/faults/bias_resistor_decimal.patch` (the bias resistor at l = 305 in place of 30.5) by
`model_psrr_1k`. The layout fault `tests/faults/trk_zr_shorted_to_z.patch` is caught by LVS in the
tracking network's configuration. The `start` bench also prints the peak supply current during the
10 µs ramp for the datasheet, at most 371 mA at the corners (fast, 36 Ω) and 412 mA over the
mismatch samples (fast, 36 Ω, sample 3).

## Release

The specification's scope is released at commit 80fef8a. `signoff/pending` was empty, and
`signoff run signoff/NAME.toml --release -j 8 --out build/release/NAME` ran on each configuration
in `signoff/`, one after another on 8 cores with nothing else running:

| configuration | verdict | time |
|---|---|---|
| `signoff/swaytrack_ea.toml` | SIGNOFF PASS | 7 s |
| `signoff/swaytrack_buf.toml` | SIGNOFF PASS | 4 s |
| `signoff/swaytrack_trk.toml` | SIGNOFF PASS | 18 s |
| `signoff/swaytrack_pass.toml` | SIGNOFF PASS | 29 s |
| `signoff/swaytrack.toml` | SIGNOFF PASS | 11 min 29 s |
| `signoff/swaytrack_range.toml` | SIGNOFF PASS | 4 min 14 s |

The runs were made on 2026-12-25. `git diff 80fef8a HEAD -- spice layout benches model signoff
tests` lists any design change since.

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
| tt | 48.12 dB | 48.36 dB | 0.24 dB | 44.2 µV rms | 44.5 µV rms |
| slow | 47.79 dB | 48.00 dB | 0.21 dB | 39.3 µV rms | 39.6 µV rms |
| fast | 48.44 dB | 48.72 dB | 0.27 dB | 48.2 µV rms | 48.5 µV rms |

The figures are from the model bench of the release run of `signoff/swaytrack.toml` on commit
80fef8a, at 10 mA and 3.3 V, noise from 10 Hz to 100 kHz. `make model` runs the model bench at the
three corners and prints its sweeps over load and frequency, which are recorded in the datasheet.

## Datasheet

`doc/datasheet.rst` is the reference manual: ports, operating conditions, the electrical
characteristics over corners and mismatch with the source and run of every figure, reverse
blocking, the curves, the model, the layout and the porting notes from the original 5 V BCD design.
`make plots` draws its PNG curves in `doc/` from `signoff sim` runs (`doc/plot_curves.py`, which
needs matplotlib) and the layout pictures (`doc/plot_layout.py`, which needs the KLayout Python
module in `PYTHON_EXE`).

## Layout

The EA, the buffer, the tracking network and the pass device are drawn by the Magic Tcl scripts in
`layout/` from the kit's device generators, with the helpers they share (rectangles, placement, pins
and via stacks) in `layout/draw.tcl`, and `make layout` builds them into `build/layout/`, with the
pass device's merged netlist. Each has its own sign-off configuration of kind `analog`
(`signoff/swaytrack_ea.toml`, `swaytrack_buf.toml`, `swaytrack_trk.toml`, `swaytrack_pass.toml`)
with DRC in KLayout and Magic, LVS, extraction and one bench of the block. All four ended SIGNOFF
PASS in the release runs of commit 80fef8a. The main configuration holds the area of the EA, the
buffer and the tracking network as rows at the architecture's budget. The pass device has no area
row.

| cell | size | area | area row | block row | figure (extracted) |
|---|---|---|---|---|---|
| `swaytrack_ea` | 113.46 × 105.49 µm | 11,969 µm² | ≤ 13,000 µm² | `ea_gain` ≥ 70 dB | 81.9 dB (fast) |
| `swaytrack_buf` | 13.79 × 35.15 µm | 485 µm² | ≤ 600 µm² | `pg_pole` ≥ 100 kHz | 208.9 kHz (tt) |
| `swaytrack_trk` | 193.47 × 134.60 µm | 26,041 µm² | ≤ 26,400 µm² | `rz_light` 0.9 to 1.8 MΩ | 1.202 to 1.279 MΩ |
| the three | | 38,495 µm² | the architecture's 40,000 µm² | | |
| `swaytrack_pass` | 92.12 × 81.84 µm | 7,539 µm² | none | `ron_dropout` ≤ 5.4 Ω | 3.22 Ω (ss, 85 °C, rc) |

![EA](doc/swaytrack_ea.png) ![buffer](doc/swaytrack_buf.png) ![tracking network](doc/swaytrack_trk.png)
![pass device](doc/swaytrack_pass.png)

The pictures are made by `make plots` with `doc/plot_layout.py` and the KLayout Python module
(`PYTHON_EXE`). Every MIM capacitor is stacked on both MIM layers, and every poly resistor lies
under a MIM plate that faces a quiet node: the EA's soft-start resistor under its capacitor's VSS
plate, and in the tracking network the gate divider and Mz under the supply filter and Cf (whose
outer plates are VOUT), and R_fix, R_s and the filter resistor with their copies under the first Cc
and copy columns, over metal2 shields tied to EAO and EAX. `doc/notes/ea_area.rst` and
`doc/notes/trk_area.rst` give the floor plans and the attempts. The trk configuration plants a
layout fault, `tests/faults/trk_zr_shorted_to_z.patch` (a via that shorts the replica's Z node to
the main one), which LVS catches.

The pass device is three rows of 110 fingers of W = 20 µm and L = 0.5 µm. VIN and VOUT run on
interleaved metal3 and metal4 stripes, sized by the kit's electromigration figures that
`layout/swaytrack_pass.tcl` cites, and the gate is fed from both ends. The n-well is on VW with its
tap rings, inside a VSS substrate ring. Its configuration extracts resistance and capacitance and
holds `ron_dropout` at ss, 85 °C and a VIN of 2.05 V, where the drive is least. In the main and
range configurations the merged device carries the lumped metal of each port (VIN 0.117 Ω, VOUT
0.107 Ω, PG 10.9 Ω, VW 4.53 Ω), so the simulated netlist holds 133 MOS where one MOS a finger
would give 462.

## Crossings

`make crossings` runs every bench once, on the extracted core, at six more corners that the
specification's ranges allow (slow devices at 5.5 V, fast devices at 2.7 V, and slow or fast devices
with the opposite passives at both temperature ends), from `crossings/swaytrack_crossings.toml` and
outside CI. Its figures are in `doc/crossings.rst`. They were run on commit 2d8301e, before reverse
blocking and the drawn pass device, and have not been run again since. The phase margin, the PSRR
and the blocks' own rows are held over the whole range in CI by `signoff/swaytrack_range.toml`.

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
and `make test`. `make reverse` runs the `reverse` bench at the three corners, 10 µA and 50 mA, and
prints the peak current into VIN and the largest VOUT − VIN of each run. The rows `reverse_peak`,
`reverse_junction` and `reverse_rest` hold the same bench in the sign-off run. On commit 80fef8a,
`make test` took 16 min 08 s on 8 cores, and every configuration ended SIGNOFF PASS.

## Blocks

| cell | ports | circuit |
|---|---|---|
| `swaytrack_bias` | `vin vss nb pb pc nc` | Beta multiplier, K = 4, 2 µA a branch at tt, cascoded against the supply, with a start-up kick and a leak of under 0.3 µA |
| `swaytrack_ea` | `vin vss vref fb eao eax nb pb pc nc` | NMOS-input folded cascode, 6 µA tail, PMOS cascodes each in a well on its own source, wide-swing cascode mirror with its input brought out as EAX, cascoded bleed on EAO. VREF enters through a 2 MΩ, 15 pF soft start, which a reset empties at every supply rise |
| `swaytrack_buf` | `vin vss eao pg` | NMOS common source into a PMOS diode of two pass fingers (ratio 165), with R_N of 150 kΩ from its `vin` port to PG. At the top level `vin` is wired to VW |
| `swaytrack_pass` | `vin pg vout vw vss` | PMOS, W = 6.6 mm in three rows of 110 fingers, L = 0.5 µm, n-well on its own port `vw`. Drawn |
| `swaytrack_trk` | `vin vss pg eao eax vout fb` | Mz, four PMOS of W/L = 80 at L = 0.5 µm in series, with their gates on a tap 2 % of the way from PG to VOUT, in series with R_s of 300 kΩ and in parallel with R_fix of 3 MΩ, into Cc of 30 pF at EAO. A matched replica into EAX cancels the supply ripple. Both return to VIN through 400 kΩ with 10 pF to VSS. Cf of 8 pF across R1, with VOUT on its outer plates. Every MIM capacitor is stacked on both MIM layers, with the resistors and Mz under the plates |
| `swaytrack_div` | `vout fb vss` | Six 100 kΩ res_high_po units, R1 : R2 = 1 : 2 |
| `swaytrack_rev` | `vin vout vss pg vw eao` | Reverse blocking. A common-gate comparator of VOUT against VIN (PMOS W/L = 80/2, sinks of 24 and 15.5 units, a cascode on the input side, two units of hysteresis) trips at VOUT − VIN of about 9 to 16 mV. Tripped, it pulls PG to VOUT (PMOS W = 100 µm) and EAO to ground and moves the well switch from VIN (PMOS W = 400 µm) to VOUT. About 0.8 µA of bias from VOUT through 1.08 MΩ, with a start-up leak from VW, and a PMOS from VIN that holds the comparator released while VIN is a threshold above VOUT. Not drawn |

Each cell is a hand-written subcircuit in `spice/`, and `spice/swaytrack.spice` connects them with
the estimated wire loads between the blocks (20 fF on each inner net and on VW, 100 fF on PG), which
stay because the top level is not drawn. The pass device's paths carry no estimate, because its
merged extraction brings its own metal. The testbenches in `benches/` are plain ngspice decks.
`benches/measure.py` computes the step, start-up, restart and loop-gain figures from their data
files and is tested in `tests/`.

## Design notes

The review of the plan, the review of the first circuit, the review of the range, the review of the
core area and the cases they raised are in `doc/design_review.rst`. Design failures met while
building, each with its cause and fix, are in `doc/notes/`. Those of the reverse block are its
comparator's speed (`reverse_comparator_speed.rst`), the dropout sweep that landed on a second
solution (`drop_second_solution.rst`), the operating points lost at the slow corner
(`rev_operating_point.rst`) and its false trips at start-up (`reverse_start_trips.rst`).
