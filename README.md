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
 │ beta mult.├──►│ folded     ├──►│ NMOS CS,   ├───►│ 6.6 mm     │   │ Mz + Rs   │
 │ + start-up│pb │ cascode,   │   │ PMOS diode │    └──────┬─────┘   │ ∥ Rfix,   │
 └───────────┘pc │ soft start │   │ + R_N      │           │ VOUT    │ Cc,       │
              nc │ + reset    │   └────────────┘           │         │ replica,  │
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
`signoff run signoff/swaytrack.toml` on commit adfb342 in a fresh clone. All are simulated on the
schematic netlists with junction areas and estimated wire loads. No block is drawn yet, so no row
has an extracted figure. The accuracy rows use 30 fixed-seed mismatch samples at each corner, the
others none.

| row | limit | figure | where | status |
|---|---|---|---|---|
| `function_tt` output at 10 mA | 1.746 to 1.854 V | 1.7953 V | tt | met, schematic |
| `function` output at 10 mA | 1.746 to 1.854 V | 1.7941 V | fast | met, schematic |
| `pm` phase margin, 10 µA to 50 mA | ≥ 45° | 66.4° | fast, 10 µA, 10 mΩ | met, schematic |
| `pm_stretch` (stretch) | ≥ 55° | 66.4° | fast, 10 µA, 10 mΩ | met, schematic |
| `undershoot` 100 µA to 50 mA in 1 µs | ≤ 120 mV | 21.4 mV | slow, 10 mΩ | met, schematic |
| `recovery` to within 1 % | ≤ 20 µs | 5.10 µs | slow, 10 mΩ | met, schematic |
| `psrr_1k` at 10 mA | ≥ 55 dB | 65.9 dB | fast | met, schematic |
| `psrr_100k` at 10 mA | ≥ 26 dB | 48.1 dB | slow, 10 mΩ | met, schematic |
| `psrr_100k_stretch` (stretch) | ≥ 40 dB | 48.1 dB | slow, 10 mΩ | met, schematic |
| `dropout` at 50 mA | ≤ 300 mV | 231.9 mV | slow, 85 °C | met, schematic |
| `accuracy_low`, mean − 3σ | ≥ 1.746 V | 1.7816 V | fast | met, schematic |
| `accuracy_high`, mean + 3σ | ≤ 1.854 V | 1.8092 V | slow | met, schematic |
| `iq` with no load | ≤ 60 µA | 29.0 µA | tt | met, schematic |
| `startup_settle` to within 3 % | ≤ 200 µs | 145.0 µs | slow, 36 Ω | met, schematic |
| `startup_overshoot` | ≤ 5 % | 0.0018 % | fast, no load | met, schematic |
| `bias_startup` bias 200 µs after the ramp | ≥ 0.5 µA | 1.35 µA | slow | met, schematic |
| `model_agreement` PSRR at 10 kHz | ≤ 3 dB | none | | pending, no model yet |
| `restart_settle` (own row) after a 100 µs drop-out | ≤ 200 µs | 146.5 µs | slow, 36 Ω | met, schematic |
| `restart_overshoot` (own row) | ≤ 5 % | 0.0018 % | fast, no load | met, schematic |

The tt, slow and fast corners are tt at 3.3 V and 27 °C, ss with high resistors and capacitors at
2.7 V and −40 °C, and ff with low resistors and capacitors at 5.5 V and 85 °C. The `drop` bench sets
its own supply and temperature, as the definition of dropout requires. The planted fault
`tests/faults/mz_gate_at_vin.patch` (Mz's gate tied to VIN) is caught by `pm` at 24.7° (slow, 50 mA).

The run ended SIGNOFF OPEN. What is not met or not built yet is listed in `signoff/pending`, which
`make test` prints: the model and its agreement row, the drawn EA, buffer and tracking network, the
second circuit fault, the layout fault, the crossing runs and the datasheet.

## Use

```
make demo    # runs every bench at the typical corner and prints the table of rows
make test    # measurement tests, the pending list, then signoff run on each configuration
```

The project needs ngspice, the SKY130 PDK under `$PDK_ROOT`, Python 3 with numpy and pytest, GNU
make and patch, and `signoff`, the sign-off command. The last line of `signoff run` is the verdict,
and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is on the
pending list. `.ci/run` installs what is missing and runs `make test`.

## Blocks

| cell | ports | circuit |
|---|---|---|
| `swaytrack_bias` | `vin vss nb pb pc nc` | Beta multiplier, K = 4, 2 µA a branch at tt, cascoded against the supply, with a start-up kick and a leak of under 0.3 µA |
| `swaytrack_ea` | `vin vss vref fb eao eax nb pb pc nc` | NMOS-input folded cascode, 6 µA tail, wide-swing cascode mirror with its input brought out as EAX. VREF enters through a 1.5 MΩ, 20 pF soft start, which a reset empties at every supply rise |
| `swaytrack_buf` | `vin vss eao pg` | NMOS common source into a PMOS diode of two pass fingers (ratio 165), with R_N of 150 kΩ from VIN to PG |
| `swaytrack_pass` | `vin pg vout` | PMOS, W = 6.6 mm in 330 fingers, L = 0.5 µm |
| `swaytrack_trk` | `vin pg eao eax vout fb` | Mz (W/L = 35) in series with 600 kΩ, in parallel with R_fix of 2 MΩ, into Cc of 15 pF at EAO. A matched replica into EAX cancels the supply ripple. Cf of 8 pF across R1 |
| `swaytrack_div` | `vout fb vss` | Six 100 kΩ res_high_po units, R1 : R2 = 1 : 2 |

Each cell is a hand-written subcircuit in `spice/`, and `spice/swaytrack.spice` connects them with
the estimated wire loads (20 fF on each inner net, 100 fF on PG, 50 mΩ in each pass-device path).
The testbenches in `benches/` are plain ngspice decks. `benches/measure.py` computes the step,
start-up, restart and loop-gain figures from their data files and is tested in `tests/`.

## Design notes

The review of the plan and the cases it raised are in `doc/design_review.rst`. Design failures met
while building, each with its cause and fix, are in `doc/notes/`.
