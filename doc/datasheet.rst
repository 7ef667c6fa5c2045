swaytrack datasheet
===================

swaytrack is a 1.8 V, 50 mA low-dropout regulator hard IP for the core rail of a microcontroller,
built on SKY130 with 5 V ``g5v0d10v5`` transistors only. It runs from 2.7 to 5.5 V and from −40 to
85 °C with a 1 µF ceramic output capacitor of 10 to 100 mΩ ESR, from 10 µA to 50 mA. The loop is
compensated by pole-zero tracking. A triode PMOS resistor Mz, whose gate follows the pass device's
gate, moves the compensation zero with the load-dependent output pole, and a replica of the
compensation branch cancels the supply ripple that the compensation capacitor would otherwise bring
to the error amplifier's output. When VIN falls below VOUT, a comparator turns the pass device off
and switches its n-well to VOUT, so the output capacitor does not discharge into the input. The
1.2 V reference comes from outside the IP.

Design
------

::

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

The error amplifier (EA) is an NMOS-input folded cascode with a 6 µA tail and two 7 µA folding
sources. It compares the reference, taken through a 2 MΩ and 15 pF soft start, with the divider's
tap FB (R1 = 200 kΩ, R2 = 400 kΩ). Each PMOS cascode of the EA sits in an n-well tied to its own
source, so that its impact ionization current at a high supply is drawn through the folding node
and does not load EAO. EAO drives the buffer, an NMOS common source into a PMOS diode of two
pass-device fingers with R_N of 150 kΩ to PG. The diode and R_N hang from VW, the pass device's
n-well, which the reverse block holds at VIN in regulation. The pass device mirrors the diode 165:1,
so PG follows VIN and the pass device's source-gate voltage holds under supply ripple.

The tracking network places Cc (30 pF) from EAO to node Z, and from Z returns to the supply through
R_fix (3 MΩ) in parallel with Mz and its 300 kΩ series floor R_s. Mz is four PMOS in series, each of
W = 40 µm in four fingers of 10 µm at the pass device's L of 0.5 µm. Their gates sit on ``gz``, the
tap of a 100 kΩ and 4.9 MΩ divider from PG to VOUT, so Mz sees the pass device's source-gate voltage
plus 2 % of PG − VOUT. The extra 2 % cancels the pass device's drain-induced barrier lowering, which
would otherwise leave Mz weaker at a high supply. R_z falls from 1.31 MΩ at 10 µA to 0.28 MΩ at
10 mA (tt, extracted, model bench of the release run), and the zero 1/(2π R_z Cc) follows the output
pole. A matched copy of Mz, R_s, R_fix and Cc feeds EAX, the input of the EA's mirror, so that the
ripple current through Cc into EAO is subtracted. Both branches return to a filtered supply (400 kΩ
with 10 pF to VSS), which carries no DC current and keeps a falling supply step from cutting off the
mirror. Cf (8 pF) across R1 adds a zero and a pole 1.5 times higher. Cc, its copy, Cf, the filter
capacitor and the soft-start capacitor are each a ``cap_mim_m3_1`` under a ``cap_mim_m3_2``. The
tracking network's resistors and Mz, and the soft-start resistor, are drawn under these plates (see
Layout).

At every rise of VIN a reset empties the soft-start capacitor and EAO until the bias is up, so the
output ramps through the soft start even when the reference is already present.

The reverse block compares VOUT with VIN. In regulation it holds VW at VIN through a PMOS switch of
W = 400 µm. When VOUT rises above VIN by its trip point, it pulls PG to VOUT and EAO to ground,
which turns the pass device off, and moves VW to VOUT, so that neither the pass device's drain nor
the buffer's diode forward biases its junction to the well (see Input below the output).

Ports
-----

.. list-table::
   :header-rows: 1
   :widths: 12 12 76

   * - Port
     - Direction
     - Function
   * - ``vin``
     - supply
     - Input supply, 2.7 to 5.5 V. Carries the load current and the quiescent current.
   * - ``vref``
     - input
     - 1.2 V reference. Drives a MOS gate through the 2 MΩ soft-start resistor, so it draws no DC
       current. The testbenches drive it through 10 kΩ.
   * - ``vout``
     - output
     - Regulated 1.8 V. Needs 1 µF of ceramic capacitance to ``vss``.
   * - ``vss``
     - ground
     - Ground and substrate.

Operating conditions
--------------------

.. list-table::
   :header-rows: 1
   :widths: 40 15 15 15 15

   * - Condition
     - Min
     - Typ
     - Max
     - Unit
   * - Input voltage VIN
     - 2.7
     - 3.3
     - 5.5
     - V
   * - Reference VREF
     -
     - 1.2
     -
     - V
   * - Load current, for stability
     - 0.01
     -
     - 50
     - mA
   * - Output capacitance
     -
     - 1
     -
     - µF
   * - ESR of the output capacitor
     - 10
     -
     - 100
     - mΩ
   * - Temperature
     - −40
     - 27
     - 85
     - °C

Stability and supply rejection over the range
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

Phase margin and PSRR are held on the extracted core over the whole range of the table above by
``signoff/swaytrack_range.toml``. It has 11 corners. One is tt with typical resistors and
capacitors, and the others are tt, ss, ff, sf and fs, each once with its resistors and capacitors
low and once with both high. Every row runs at a VIN of 2.7 and 5.5 V and at −40 and 85 °C. The
phase margin is taken at the nine loads from 10 µA to 50 mA with ESR of 10 and 100 mΩ, and PSRR at
10 mA with both ESR values. The same configuration holds the EA's gain and the tracking network's
R_z at 10 µA, the two drawn blocks' own rows. The figures below come from the release run,
``signoff run --release`` on commit 80fef8a, of ``signoff/swaytrack_range.toml`` (the range run),
which ended SIGNOFF PASS. The EA, buffer, tracking network and pass device are extracted there, and
the bias, divider and reverse block are schematic.

.. list-table::
   :header-rows: 1
   :widths: 30 12 10 16 32

   * - Figure
     - Limit
     - Points
     - Worst
     - Where
   * - Phase margin
     - ≥ 45° (stretch 55°)
     - 792
     - 61.8°
     - fs, low passives, 2.7 V, 85 °C, 100 µA, 10 mΩ
   * - Phase margin at 5.5 V and −40 °C
     - ≥ 45°
     - 198
     - 62.4°
     - sf, low passives, 100 µA, 10 mΩ
   * - PSRR at 1 kHz, 10 mA
     - ≥ 55 dB
     - 88
     - 61.3 dB
     - ff, high passives, 2.7 V, 85 °C, 10 mΩ
   * - PSRR at 100 kHz, 10 mA
     - ≥ 26 dB (stretch 40 dB)
     - 88
     - 44.9 dB
     - ff, low passives, 2.7 V, −40 °C, 10 mΩ
   * - EA gain, 10 mA
     - ≥ 70 dB
     - 44
     - 80.5 dB
     - ff, high passives, 2.7 V, 85 °C
   * - R_z at 10 µA
     - 0.9 to 1.8 MΩ
     - 44
     - 0.93 to 1.55 MΩ
     - fs, low passives, 2.7 V, −40 °C, and sf, high passives, 5.5 V, 85 °C

The load-step, start-up, dropout, accuracy and line rows are held at the three sign-off corners of
the electrical characteristics below. They were also run at the six crossings of process, passives,
supply and temperature listed in ``doc/crossings.rst``, by ``make crossings`` on commit 2d8301e,
before reverse blocking and the drawn pass device. Every row run there was met. The crossings have
not been run on the present design.

Input below the output
~~~~~~~~~~~~~~~~~~~~~~

When VIN is removed while the output capacitor is charged, the reverse block turns the pass device
off before VOUT is far above VIN, and the capacitor does not discharge into the input. The block is
``swaytrack_rev``, on the schematic.

In regulation a PMOS switch of W = 400 µm holds VW at VIN. VW is the pass device's n-well and the
supply of the buffer's PMOS diode and R_N. Down to the dropout point at 50 mA the switch drops at
most 21.4 mV (row ``well_drop``). A common-gate comparator compares VOUT with VIN through two PMOS
of W/L = 80/2, a diode from VOUT and an input device from VIN with a cascode on its drain, loaded by
sinks of 24 and 15.5 units of a 0.8 µA bias. The bias runs from VOUT through 1.08 MΩ of
``res_high_po`` into a ten-unit NMOS diode, so it holds over the whole input range. The comparator
trips when VOUT is about 9 to 16 mV above VIN (the corner means in the table below). Tripped, it
switches two more sink units onto its output, so it releases about 5 mV lower, and it then:

- pulls PG to VOUT through a PMOS of W = 100 µm, which turns the pass device off;
- pulls EAO to ground, so the buffer no longer sinks current from PG;
- turns the switch from VIN off and a PMOS switch from VOUT on, so VW follows the higher rail.

The comparator's logic runs from VW and draws no static current. A leak of eight long PMOS from VW
keeps the bias alive while VOUT is still low. A PMOS from VIN to the comparator's output, with its
gate on VOUT, holds the comparator released while VIN is a threshold above VOUT. It ends the false
trips in a 10 µs start-up ramp and the lost operating points at the slow corner
(``doc/notes/reverse_start_trips.rst``, ``doc/notes/rev_operating_point.rst``). On a supply ramp of
1 ms or longer the comparator still trips falsely while the output rises. Each trip ties VW to VOUT,
which forward biases the pass device's source junction to its well, and pulls PG to VOUT, which
draws a spike of supply current. The output still settles without overshoot. The block adds about
4.4 µA to the quiescent current, 32.2 µA at tt against 27.8 µA in the release of commit e661120.

The ``reverse`` bench pulls VIN from the corner's supply to 0 V in 10 µs through 10 mΩ, with VREF
held at 1.2 V, 1 µF with 10 mΩ ESR at the output, and a resistive load that draws 10 µA or 50 mA at
1.8 V. The turn-off time runs from VOUT crossing VIN to the pass device's drive, VOUT − PG, staying
under 0.7 V. At 10 µA the drive is already under 0.7 V at the crossing. The junction figure is the
largest forward bias of the pass device's drain and source and the buffer's diode to VW, and of PG
and VW to the substrate. The ``rev_trip`` bench holds VIN at 1.8 V and ramps VOUT from 1.78 to
1.84 V and back in 200 µs, with the buffer, the pass device and the reverse block alone, on 30
mismatch samples at each corner. The ``droplight`` bench ramps VIN at 10 µA from 2.7 to 1.5 V and
back, each way in 2 ms or in 120 ms, and counts the comparator's edges.

.. list-table::
   :header-rows: 1
   :widths: 40 20 20 20

   * - Figure
     - tt, 3.3 V
     - slow, 2.7 V
     - fast, 5.5 V
   * - Peak current into VIN, 50 mA (row ≤ 20 mA)
     - 9.9 mA
     - 9.6 mA
     - 12.1 mA
   * - Largest junction forward bias, 10 µA and 50 mA (row ≤ 0.3 V)
     - 0.055 V
     - 0.050 V
     - 0.101 V
   * - Crossing to drive under 0.7 V, 50 mA
     - 149 ns
     - 168 ns
     - 112 ns
   * - Current into VIN at 60 µs (VIN just at 0 V), 10 µA
     - 12.9 µA
     - 10.7 µA
     - 4.1 µA
   * - Current into VIN at 160 µs, 10 µA
     - 0.38 µA
     - 0.33 µA
     - 0.42 µA
   * - Current into VIN at 1.06 ms, 10 µA (row ``reverse_rest`` ≤ 1 µA)
     - 2.5 nA
     - 2.8 nA
     - 3.8 nA
   * - Charge returned to VIN from 60 µs to 1.06 ms, 10 µA
     - 0.154 nC
     - 0.118 nC
     - 0.267 nC
   * - Trip, VOUT − VIN, mean and range over 30 samples (row 5 to 20 mV)
     - 13.0 mV (10.5 to 15.0)
     - 9.5 mV (6.9 to 11.5)
     - 15.9 mV (13.4 to 17.9)
   * - Release, VOUT − VIN, mean and least over 30 samples (row ≥ 0)
     - 7.6 mV (5.2)
     - 4.7 mV (2.3)
     - 9.8 mV (7.4)
   * - Trip edges, 10 µA, 2 ms ramps (row ≤ 2)
     - 2
     - 2
     - 0
   * - Trip edges, 10 µA, 120 ms ramps (row ≤ 2)
     - 0
     - 0
     - 0

The figures come from the ``reverse``, ``rev_trip`` and ``droplight`` runs of the release run of
``signoff/swaytrack.toml`` on commit 80fef8a. The EA, buffer, tracking network and pass device are
extracted, and the bias, divider and reverse block are schematic.

At 50 mA the peak current into VIN flows in the 110 to 170 ns that the comparator takes to pull PG
up after the crossing (``doc/notes/reverse_comparator_speed.rst``). At 10 µA the pass device's drive
is already under 0.7 V when VOUT crosses VIN. The trip then returns a spike much shorter than the
bench's 20 ns step, so its peak is not given. Once VIN is at 0 V the current into it is not the
reverse path. It is the stored charge of Cc, its copy and the supply filter capacitor, which returns
to VIN through the 400 kΩ filter resistor and R_fix. That current decays from microamperes at 60 µs
to a few nanoamperes after 1 ms. The junctions stay far from conduction, so the vertical PNP that
the pass device's drain and well form with the substrate does not turn on.

In the 2 ms ramp at 10 µA the load cannot carry the output down as fast as VIN falls. VOUT − VIN
reaches the trip at tt and slow, the comparator trips once, the output holds near 1.78 V while VIN
is below it, and the comparator releases once when VIN returns. At fast, and in the 120 ms ramp at
every corner, the output follows VIN down through dropout and the comparator does not trip.


Electrical characteristics
--------------------------

Minimum and maximum are taken over the tt, slow and fast corners and, where the row says so, over
30 fixed-seed mismatch samples at each corner. Typical is the tt corner, the worst over the row's
conditions and samples there. The corners are tt (3.3 V, 27 °C), slow (ss devices, high resistors
and capacitors, 2.7 V, −40 °C) and fast (ff devices, low resistors and capacitors, 5.5 V, 85 °C).
The dropout, line-step, accuracy, reverse trip and light-load ramp benches set their own supply,
and the model runs at 3.3 V at every corner.

The source column says where each figure comes from:

- extracted: the whole regulator, with the EA, buffer, tracking network and pass device from their
  extracted layouts (the pass device's fingers merged into one device) and the bias, divider and
  reverse block as schematic with estimated wire loads;
- model: the Python model (see Model below);
- both: the model beside the transistors in the same run.

Every figure in the table comes from the release run, ``signoff run --release`` on commit 80fef8a,
of ``signoff/swaytrack.toml``, unless it names another run. The two rows marked "range run" come
from the range run above. All six configurations in ``signoff/`` ended SIGNOFF PASS in the release
run. The table that signoff prints marks every row "met on the schematic", but the run's
``netlists`` folder shows that the EA, buffer, tracking network and pass device were simulated from
their extracted netlists.

.. list-table::
   :header-rows: 1
   :widths: 27 25 9 9 9 7 14

   * - Parameter
     - Conditions
     - Min
     - Typ
     - Max
     - Unit
     - Source
   * - Output voltage
     - 10 mA
     - 1.7941
     - 1.7953
     - 1.7957
     - V
     - extracted
   * - Output voltage over line, load and mismatch
     - VIN 2.7 to 5.5 V, 10 µA to 50 mA, mean ± 3σ
     - 1.7845
     -
     - 1.8095
     - V
     - extracted, mismatch
   * - Output range predicted
     - line, load and 3σ offset
     - 1.7827
     - 1.7837 to 1.8075
     - 1.8096
     - V
     - model
   * - Systematic offset at the output
     - 10 mA
     - −6.01
     - −4.42
     - −2.94
     - mV
     - model
   * - Offset at the output, 3σ
     - EA pairs and divider
     - 11.27
     - 11.86
     - 12.49
     - mV
     - model
   * - Load regulation
     - 10 µA to 50 mA
     - −0.084
     - −0.051
     - −0.042
     - mV
     - model
   * - Line regulation
     - 2.7 to 5.5 V
     - 0.0017
     - 0.0020
     - 0.0031
     - mV
     - model
   * - Dropout
     - 50 mA, −40 and 85 °C
     - 145.1
     - 156.1, 217.9
     - 232.3
     - mV
     - extracted
   * - Quiescent current
     - no load, tt only
     -
     - 32.2
     -
     - µA
     - extracted
   * - PSRR at 1 kHz
     - 10 mA, ESR 10 and 100 mΩ
     - 63.6
     - 65.0
     - 65.0
     - dB
     - extracted
   * - PSRR at 1 kHz, every mismatch sample
     - 10 mA
     - 60.39
     -
     - 66.50
     - dB
     - extracted, mismatch
   * - PSRR at 10 kHz, transistors
     - 10 mA, 3.3 V
     - 48.00
     - 48.36
     - 48.72
     - dB
     - both
   * - PSRR at 10 kHz, model
     - 10 mA, 3.3 V
     - 47.79
     - 48.12
     - 48.44
     - dB
     - both
   * - Model against transistors at 10 kHz
     - 10 mA, 3.3 V
     - 0.21
     - 0.24
     - 0.27
     - dB
     - both
   * - PSRR at 100 kHz
     - 10 mA, ESR 10 and 100 mΩ
     - 46.6
     - 48.0
     - 48.2
     - dB
     - extracted
   * - PSRR at 100 kHz, every mismatch sample
     - 10 mA
     - 44.87
     -
     - 49.34
     - dB
     - extracted, mismatch
   * - Phase margin
     - 10 µA to 50 mA, ESR 10 and 100 mΩ
     - 64.6
     - 70.1
     - 89.9
     - °
     - extracted
   * - Phase margin at ff, low passives, 85 °C, 2.7 V
     - 10 µA to 50 mA, ESR 10 and 100 mΩ
     - 63.0
     -
     - 90.7
     - °
     - extracted, range run
   * - Phase margin at ss, high passives, −40 °C, 5.5 V
     - 10 µA to 50 mA, ESR 10 and 100 mΩ
     - 67.7
     -
     - 86.4
     - °
     - extracted, range run
   * - Undershoot
     - 100 µA to 50 mA in 1 µs
     - 31.0
     - 37.8
     - 38.4
     - mV
     - extracted
   * - Recovery to within 1 %
     - 100 µA to 50 mA in 1 µs
     - 7.4
     - 10.5
     - 12.2
     - µs
     - extracted
   * - Output deviation for a line step
     - 2.7 to 5.5 V and back, 100 ns and 1 µs edges, 10 µA and 50 mA
     - 5.1
     - 17.6
     - 18.6
     - mV
     - extracted
   * - Start-up settling to within 3 %
     - 10 µs ramp, no load and 36 Ω, every mismatch sample
     - 96.8
     - 123.1
     - 150.0
     - µs
     - extracted, mismatch
   * - Start-up overshoot
     - no load and 36 Ω, every mismatch sample
     - 0
     - 0.012
     - 0.017
     - %
     - extracted, mismatch
   * - Peak supply current during start-up
     - no load and 36 Ω
     - 110.1
     - 166.6
     - 371.2
     - mA
     - extracted
   * - Peak supply current during start-up, every mismatch sample
     - no load and 36 Ω
     - 44.0
     -
     - 412.4
     - mA
     - extracted, mismatch
   * - Settling after a 100 µs supply drop-out
     - no load and 36 Ω
     - 0
     - 122.3
     - 152.6
     - µs
     - extracted
   * - Output noise density at 1 kHz
     - 10 mA, 3.3 V
     - 355
     - 386
     - 404
     - nV/√Hz
     - both (transistors)
   * - Output noise density at 10 kHz
     - 10 mA, 3.3 V
     - 161
     - 186
     - 209
     - nV/√Hz
     - both (transistors)
   * - Output noise, 10 Hz to 100 kHz
     - 10 mA, 3.3 V
     - 39.6
     - 44.5
     - 48.5
     - µV rms
     - both (transistors)
   * - Bias current 200 µs after the supply ramp
     - every mismatch sample
     - 0.87
     - 1.48
     - 3.99
     - µA
     - extracted, mismatch
   * - Peak current into VIN, input pulled to 0 V in 10 µs
     - 10 µA and 50 mA
     - 0.020
     - 9.90
     - 12.08
     - mA
     - extracted
   * - Junction forward bias during that fall
     - 10 µA and 50 mA
     - 0.034
     - 0.055
     - 0.101
     - V
     - extracted
   * - Current into VIN 1 ms after it reaches 0 V
     - 10 µA
     - 2.5
     - 2.5
     - 3.8
     - nA
     - extracted
   * - Reverse trip, VOUT − VIN
     - VIN 1.8 V, every mismatch sample
     - 6.93
     - 10.49 to 14.98
     - 17.92
     - mV
     - extracted, mismatch
   * - Reverse release, VOUT − VIN
     - VIN 1.8 V, every mismatch sample
     - 2.33
     - 5.17
     - 11.77
     - mV
     - extracted, mismatch
   * - Reverse trip edges, input ramped 2.7 to 1.5 V and back
     - 10 µA, 2 ms and 120 ms ramps
     - 0
     - 2
     - 2
     -
     - extracted
   * - VIN − VW down to the dropout point
     - 50 mA, −40 and 85 °C
     - 20.4
     - 21.2
     - 21.4
     - mV
     - extracted
   * - VIN − VW after the start-up ramp and around a drop-out
     - no load and 36 Ω
     - 0.1
     - 15.6
     - 34.0
     - mV
     - extracted
   * - Reverse trip edges through the 10 µs start-up ramp
     - no load and 36 Ω
     - 0
     - 0
     - 0
     -
     - extracted
   * - Reverse trip edges through a 100 µs drop-out and return
     - no load and 36 Ω
     - 2
     - 2
     - 2
     -
     - extracted
   * - Reverse block's bias 200 µs after the supply ramp
     -
     - 0.667
     - 0.810
     - 1.163
     - µA
     - extracted

The peak supply currents during start-up come from the figure ``iin_peak_ma`` that the ``start``
bench prints in the same run, and are not held to a limit. The output noise rows give the
whole-circuit ``.noise`` of the model bench. The model's own figures are 355, 387 and 406 nV/√Hz at
1 kHz, 160, 185 and 208 nV/√Hz at 10 kHz and 39.3, 44.2 and 48.2 µV rms (slow, tt, fast). With no
load the output stays within 3 % through the 100 µs drop-out, because the reverse block keeps the
output capacitor from discharging into the input, so the settling after the drop-out reads 0 there.
The reverse rows are described under Input below the output.

Curves
------

Every curve is drawn by ``make plots JOBS=8`` (``doc/plot_curves.py``), from ``signoff sim`` runs
with no mismatch on the working tree at commit 80fef8a, with changes in the documentation only. The
layout pictures come from the same run. The transistor curves use the extracted EA, buffer, tracking
network and pass device. The loop gain, PSRR and noise curves also show the model, from the model
bench in the same ``make plots`` run.

.. figure:: loop_gain.png

   Loop gain and phase at 10 µA, 1 mA and 50 mA, tt, ESR 10 mΩ. The transistors (solid) run at the
   corner's 3.3 V, as does the model (dashed). Between 30 µA and 1 mA the phase dips to between
   −172° and −174° near 0.4 to 1.3 kHz while the loop gain is still 55 to 61 dB, where the output
   pole and the EAO pole meet before the tracking zero. The transistors reach −171.5° at 1.26 kHz at
   1 mA. The least phase of the model over 30 µA to 1 mA is −173.9° at 631 Hz at tt, −174.2° at
   501 Hz at slow and −172.9° at 1 kHz at fast.

.. figure:: psrr.png

   PSRR at 10 mA and 3.3 V at the three corners, transistors (solid) and model (dashed), from the
   model bench. The two agree within 0.3 dB from 10 Hz to 25 kHz, within 0.5 dB to 40 kHz and
   within 0.9 dB to 63 kHz. Above that the model reads low, by 1.3 to 1.8 dB at 100 kHz and by up to
   6.2 dB near 400 kHz (fast). There the transistors' rejection levels off at 58 to 61 dB between
   0.3 and 0.8 MHz, which the model's single-pole buffer and lumped tracking network do not
   reproduce.

.. figure:: load_step.png

   Load step from 100 µA to 50 mA in 1 µs and back 100 µs later, ESR 10 mΩ, at the three corners.

.. figure:: startup.png

   Start-up from a 10 µs supply ramp to 3.3 V with the reference already present, at no load and at
   50 mA (36 Ω), tt, with the supply current.

.. figure:: line_step.png

   Input stepped from 2.7 to 5.5 V and back with 100 ns edges, at 10 µA and 50 mA, tt.

.. figure:: dropout.png

   VOUT against VIN at 50 mA, with VIN ramped down from 2.7 to 1.8 V in 9 ms, at tt (27 °C), slow
   (−40 °C) and fast (85 °C).

.. figure:: noise.png

   Output noise density at 10 mA and 3.3 V, whole-circuit ``.noise`` (solid) and model (dashed),
   at the three corners.

Start-up and inrush
~~~~~~~~~~~~~~~~~~~

The soft start does not limit the supply current while the input ramps. At every rise of VIN the
reset holds the soft-start node and EAO low, and the pass device stays off. Once the bias is up the
soft-start node charges with its 30 µs time constant, and when it enters the input pair's
common-mode range the loop takes the output from zero to about 1.1 V in about 7 µs (from 43 to 49 µs
at tt with no load). That edge charges the 1 µF output capacitor and sets the peak supply current,
164 mA at no load and 167 mA at 36 Ω at tt, 110 and 140 mA at slow and 363 and 371 mA at fast. Over
the mismatch samples it reaches 412 mA (fast, 36 Ω, sample 3). The output then follows the
soft-start node to 1.8 V with an overshoot under 0.02 %. A supply that cannot deliver these peaks
slows that edge. The reverse comparator stays released through the 10 µs ramp, and VIN − VW is at
most 34 mV once the ramp is over. The figures come from the ``start`` runs of the release run.

Near dropout
~~~~~~~~~~~~

The ``drop`` bench ramps VIN from 2.7 to 1.8 V in 9 ms at 50 mA. A DC sweep of the same circuit
could land on a second operating point with the output near −4 V and read a false dropout
(``doc/notes/drop_second_solution.rst``), and at 0.1 V/ms the output capacitor takes 0.2 % of the
load. In the ``drop`` runs of the ``make plots`` run above the output stays within 1.5 mV of its
value at 2.7 V down to a VIN of 2.02 V at tt, 1.98 V at slow and 2.08 V at fast. Below that
the pass device is in its linear region and the output follows VIN about 0.19 to 0.23 V below it,
down to the end of the ramp at 1.8 V. Dropout, defined as the input-output difference where the
output falls 1 % below its value at 2.7 V, is 145.1 to 232.3 mV over the corners at −40 and 85 °C
(table above). The well switch holds VW within 21.4 mV of VIN down to that point. Once the pass
device leaves saturation the loop gain collapses, so the PSRR and transient figures above do not
apply in dropout.

Model
-----

``model/swaytrack_model.py`` is a small-signal model of the regulator that takes every parameter
from simulations of the blocks at the corner. It runs as the ``model`` bench of the sign-off
configuration, a command bench that lists the six leaf cells and simulates them through the sign-off
header and netlist, so the drawn blocks are simulated from their extracted netlists. It runs every
block at 3.3 V and at each load from 10 µA to 50 mA.

.. list-table::
   :header-rows: 1
   :widths: 18 82

   * - Deck
     - What it gives the model
   * - ``pass.sp``
     - Gate voltage for each load current, and the y-parameters against VIN, from which g_m, g_ds,
       C_gg, C_gd and the drain capacitance are taken.
   * - ``buf.sp``
     - The EAO level that holds PG at each load's gate voltage, the buffer's g_m, the PG conductance
       (diode and R_N), the PG capacitance to VSS and to VIN, and the EAO input capacitance.
   * - ``ea.sp``
     - The EA with its bias, output held at each load's EAO level. The balance point gives the
       systematic offset. The open-circuit responses at EAO and EAX to FB, to VIN and to currents
       injected at both ports give the EA as a two-port over frequency, which carries its g_m,
       output resistance and capacitance, supply gain and mirror. A run with PB driven gives the
       folding sources' g_m.
   * - ``trk.sp``
     - R_z and its copy at 1 Hz, the filter's resistance and capacitance, Cc and its copy with their
       bottom-plate capacitance, Cf and its bottom plate, and the admittance that the network puts
       on PG through Mz's gate divider.
   * - ``noise.sp``
     - ``.noise`` of the EA alone, the EA with its bias, the soft-start node and the divider tap, and
       the divider ratio and resistance.
   * - ``regulator.sp``
     - The whole regulator at 10 mA and 3.3 V: PSRR against frequency and output noise.

The model writes the node equations of EAO, EAX, PG, VOUT, FB, Z, ZR and the filtered supply from
these parameters, with the 1 µF output capacitor and its ESR, and solves them at each frequency of
the block runs. The loop gain is taken with the loop cut at the EA's input, and PSRR with the supply
driven. Output noise is the EA's input-referred noise (with its bias and the soft-start resistor)
and the divider's noise current at FB, each shaped by the closed loop. The run fails when the
divider's noise at 1 kHz is not within 0.7 to 1.4 times the thermal noise of its resistance, or when
the soft-start node is quieter than the divider, so silent poly resistors cannot pass. The static
error adds the systematic offset, the finite gain at each load's EAO level, the line regulation
from the model's supply gain at 1 Hz, and 3σ of the offset from the EA's input pair, folding sources
and mirror and from the divider ratio, with the kit's mismatch coefficients and the devices' g_m.

In the release run the model's PSRR at 10 kHz agrees with the whole regulator's within 0.27 dB at
every corner, against the specification's 3 dB. Its predicted output range over line, load and 3σ
(1.7827 to 1.8096 V) encloses the 1.7845 to 1.8095 V of the transistors' mismatch runs, by 1.9 mV
below and 0.02 mV above. The model's decks tie the buffer and the pass device's well to VIN and
leave out the reverse block. The circuit fault ``tests/faults/bias_resistor_decimal.patch`` (the
bias resistor at l = 305 in place of 30.5) takes the model's PSRR at 1 kHz to 44.0 dB at the slow
corner, and the project's row ``model_psrr_1k`` catches it in the run's faults check.

``make model`` runs the model bench at the three corners and prints its sweeps: PSRR from 10 Hz to
10 MHz at every load, and the unity-gain frequency and phase margin at every load. Its table script,
``model/tables.py``, read the model runs of the release run and gave these least values over the
nine loads.

.. list-table::
   :header-rows: 1
   :widths: 40 20 20 20

   * - Model figure, 3.3 V, ESR 10 mΩ
     - tt
     - slow
     - fast
   * - PSRR at 1 kHz, least over load
     - 63.0 dB (50 mA)
     - 62.6 dB (50 mA)
     - 63.7 dB (50 mA)
   * - PSRR at 100 kHz, least over load
     - 42.8 dB (50 mA)
     - 43.8 dB (50 mA)
     - 41.7 dB (50 mA)
   * - Phase margin, least over load
     - 71.8° (30 µA)
     - 71.8° (10 µA)
     - 66.0° (100 µA)

Block parameters at 10 mA, from the model bench of the release run:

.. list-table::
   :header-rows: 1
   :widths: 40 20 20 20

   * - Parameter
     - tt
     - slow
     - fast
   * - EA g_m
     - 55.9 µS
     - 46.6 µS
     - 67.2 µS
   * - EA output resistance
     - 273 MΩ
     - 320 MΩ
     - 196 MΩ
   * - Buffer g_m
     - 511 µS
     - 636 µS
     - 435 µS
   * - PG conductance
     - 640 µS
     - 745 µS
     - 567 µS
   * - Pass device g_m
     - 108.8 mS
     - 122.4 mS
     - 100.2 mS
   * - Pass device g_ds
     - 2.76 mS
     - 2.77 mS
     - 2.85 mS
   * - Pass device C_gs, C_gd
     - 6.33, 1.68 pF
     - 6.29, 1.64 pF
     - 6.37, 1.73 pF
   * - R_z at 10 µA, at 10 mA
     - 1.31, 0.28 MΩ
     - 1.31, 0.30 MΩ
     - 1.29, 0.26 MΩ
   * - Cc, Cf
     - 31.6, 8.52 pF
     - 35.2, 9.52 pF
     - 28.2, 7.57 pF
   * - Divider ratio
     - 0.6667
     - 0.6667
     - 0.6667

Porting notes
-------------

swaytrack is a port of the regulator described in section 3 of *A high-PSRR LDO for a blood-oxygen
sensing chip, with pole-zero tracking and capacitive-feedback compensation* (the paper). The
topology is kept: an NMOS-input folded-cascode error amplifier, an NMOS common-source buffer with a
resistor R_N that drives the pass gate, triode MOS resistors that move the compensation zero with
the load, a capacitive-feedback zero and pole pair across the divider, and a 1 µF ceramic output
capacitor. The values differ and a few parts are added, for the reasons given in this section.
Figures named here come from the release run and the range run on commit 80fef8a unless a note is
cited.

Process and devices
~~~~~~~~~~~~~~~~~~~

The original was designed in a BCD process and simulated with a 5 V input (section 4 of the paper).
swaytrack is built on SKY130, and every active device is a ``g5v0d10v5`` transistor because the
whole input range appears across the devices of every block. Resistors are the kit's ``res_high_po``
and capacitors its ``cap_mim_m3_1`` and ``cap_mim_m3_2`` MIM (about 2 fF/µm² each). Every large
capacitor is a ``cap_mim_m3_1`` under a ``cap_mim_m3_2`` on the same two nodes, which halves its
footprint. The two layers have the same density and corners in the kit's models. The paper does not
say which resistor and capacitor types it uses. Two properties of the 5 V devices recur below. Their
minimum length of 0.5 µm sets the size of the pass device and, through its drain-induced barrier
lowering, the design of the tracking network. Their 5.5 V rating sets the top of the input range.

Output, load and input range
~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The original delivers 3.3 V and up to 300 mA from an input of 3.7 to 6 V (sections 4 and 5 of the
paper). swaytrack supplies the core rail of a microcontroller with 1.8 V and up to 50 mA, from 2.7
to 5.5 V and over −40 to 85 °C, whereas the paper reports most of its results at 25 °C. The output
is set from a 1.2 V reference that comes from outside the IP. The paper does not state its reference
voltage.

The lowest input of the original is its output plus the 400 mV dropout to which its pass device is
sized. At 2.7 V swaytrack has 0.9 V above its output, three times the specification's 300 mV dropout
limit, and 2.7 V is also the supply of the slow corner at which the EA's tail headroom and the swing
of EAO were checked. The top of the range is the 5.5 V rating of the devices, which a gate-source
voltage reaches only when the buffer pulls PG to VSS at a 5.5 V input.

The output capacitor is unchanged at 1 µF. The paper gives its ESR as a few tens of milliohms
(section 3.1), and swaytrack is specified from 10 to 100 mΩ. Stability is required from a 10 µA
minimum load, while the paper's Bode plots span loads from 3 µA (section 4.1).

Pass device and buffer
~~~~~~~~~~~~~~~~~~~~~~

The pass device is a PMOS of W = 6.6 mm in 330 fingers of 20 µm at L = 0.5 µm, a W/L of 13,200. It
is sized for an on-resistance of at most 4 Ω at ss and 85 °C with PG 0.3 V above VSS, which is
200 mV at 50 mA. The paper sizes its pass device at a W/L of about 44,000 for 300 mA at 400 mV and
makes it somewhat larger in practice to keep it out of the linear region at heavy load over PVT
(section 3). It gives no channel length. The load current here is six times lower, but the device is
sized for 200 mV at the slow hot corner against the original's 400 mV, so its W/L is only about 3.3
times smaller. As drawn and extracted, its on-resistance with its metal is 3.22 Ω at ss, 85 °C, a
VIN of 2.05 V and PG at 0.3 V (row ``ron_dropout``, at most 5.4 Ω, in the release run of
``signoff/swaytrack_pass.toml``). Its gate capacitance is 8.0 pF at 10 mA (C_gs plus C_gd at tt,
from the model bench of the release run), where the paper gives a few tens of pF (section 3.1). Its
n-well is VW, which the reverse block switches to the higher of VIN and VOUT (see Input below the
output).

The buffer is an NMOS common source (W/L = 20/1) into a PMOS diode made of two pass-device fingers,
which the pass device mirrors at 165:1. R_N is 150 kΩ from VW to PG. In the original, R_N lets the
buffer drive the pass device at no load (section 3 of the paper), and the paper gives neither its
value nor the mirror ratio. Here R_N also holds the third pole. At 10 µA the diode alone carries
about 60 nA, its conductance falls to a fraction of a microsiemens, and the PG pole drops below the
crossover, which the review of the plan put at a phase margin of 1° to 31° at 10 µA
(``doc/design_review.rst``). R_N keeps the PG node low-impedance at every load. A low mirror ratio
helps the rejection of the Cc ripple path at a fixed crossover, while a high one keeps the diode's
g_m useful at light load. Two of the 330 fingers give 165, inside the planned range of 100 to 300.

Tracking network
~~~~~~~~~~~~~~~~

In the paper the variable resistor is three triode devices (M9, M10 and M11), whose on-resistance
falls as the gate voltage of the buffer device M7 falls with rising load (section 3.1). No fixed
resistor is described beside them, and no device sizes are given.

In swaytrack Mz is four PMOS in series, each of W = 40 µm in four fingers of 10 µm at L = 0.5 µm, a
W/L of 20 for the stack. Their gates sit on ``gz``, the tap of a divider of 100 kΩ and 4.9 MΩ from
PG to VOUT, so Mz sees the source-gate voltage of the pass device raised by 2 % of PG − VOUT. R_s of
300 kΩ is in series with Mz and R_fix of 3 MΩ is across the pair. R_fix bounds R_z at light load and
with no load, and R_s floors it at heavy load. Over the three corners R_z is 0.26 to 0.30 MΩ at
10 mA (model bench) and 1.20 to 1.28 MΩ at 10 µA (the release run of the tracking network's
configuration), and over the range R_z at 10 µA stays within 0.93 to 1.55 MΩ.
The zero 1/(2π R_z Cc) moves from 3.9 kHz at 10 µA to 18 kHz at 10 mA at tt (model bench), below
the crossover at every load rather than on the output pole. The tracking network's own row
``rz_light`` holds R_z at 10 µA within 0.9 to 1.8 MΩ, a factor of two centred on that spread. The
window is the project's estimate and not a row of the specification.

The first network was a string of long devices in series (two of W = 8 µm, L = 20 µm). It stayed
above R_fix up to several milliamperes, so the zero stood still at mid loads and the phase margin
fell to 23° to 48°. The network before the present one was a single PMOS of W/L = 250 at L = 1 µm
with its gate on PG and R_s of 400 kΩ. It met the three sign-off corners, but over the range it gave
26.8° at ff with low passives, 5.5 V, −40 °C and 100 µA on the extracted core
(``doc/notes/range_starting_point.rst``). Mz works in weak inversion at light load, so its
conductance follows its source-gate voltage exponentially, and two effects moved that voltage
against the loop (``doc/notes/range_phase_margin.rst``):

- The pass device has L = 0.5 µm. Its drain-induced barrier lowering lets it carry the same current
  at about 16 mV less source-gate voltage per volt across it. An Mz with its gate on PG, at no drain
  voltage of its own, saw only the lower drive, and R_z at 10 µA doubled from 2.7 to 5.5 V.
- An Mz of L = 1 µm has a higher threshold than the pass device, and the difference weighs more in
  the cold. Mz was weakest at −40 °C, where the weak-inversion g_m of the input pair, the buffer
  and the pass device make the loop gain highest.

The present Mz has the pass device's L, so it shares its threshold and temperature behaviour and
grows stronger in the cold. The divider raises its source-gate voltage by about 56 mV more at 5.5 V
than at 2.7 V, which cancels the pass device's loss of drive. The divider ends on VOUT rather than
VSS. A divider to VSS drew 2.5 µA from PG at 5.5 V, which left the buffer's NMOS with under 1 µA and
took the crossover down to 0.6 to 1.9 kHz. Ended on VOUT it draws at most 0.7 µA. Four devices in
series give the replica 80 µm² of gate to match. R_s is 300 kΩ because R_z forms a pole with the
parasitic capacitance of Z and EAO (in the release run's extracted netlist, 68 fF from Z to VSS and
43 fF from Z to ZR). At 50 mA, 5.5 V and −40 °C that pole came near the 0.5 MHz crossover, and
in the schematic runs of ``doc/notes/range_phase_margin.rst`` the least phase margin rose from 52°
with 400 kΩ to 62° with 300 kΩ. The range run gives at least 61.8° (fs, low passives, 2.7 V, 85 °C,
100 µA) and 62.4° at 5.5 V and −40 °C.

Mz, its replica and both R_fix strings return to ``vinf``, which is VIN through 400 kΩ with 10 pF to
VSS. The paper describes no such filter. A falling supply step draws ΔV / R_z out of Cc and its
replica at once, and above the mirror's 4 µA a side the mirror cuts off, EAO falls and the pass
device lets go of the load. In an earlier network with R_s of 400 kΩ and an unfiltered return, the
5.5 to 2.7 V step gave a 460.9 mV dip at the slow corner and 50 mA
(``doc/notes/line_step_dip.rst``). No DC current flows in the filter, so ``vinf`` equals VIN at DC,
and above about 40 kHz it is an AC ground as VIN is. The loop and the replica's cancellation are
therefore unchanged. The filter was first 2 MΩ. Cc and its copy have no DC path except through it,
so every change of VIN recharges 60 pF through the filter, and Mz's drive is off by VIN − ``vinf``
until it has. With 2 MΩ that difference was still 1.0 to 1.4 V 200 µs after a 10 µs ramp to 5.5 V,
and a load step there rang the loop at about 450 kHz. With 400 kΩ it is at most 0.38 V at 200 µs and
12 mV at 400 µs, and the step rings for at most two cycles of under 1 mV
(``doc/notes/supply_filter_lag.rst``). Those runs were made on the circuit of commit 1f31ff0, whose
soft start was 1.5 MΩ with 20 pF and whose tracking network had its earlier drawing, and the release
does not repeat them. The line step moves the output by at most 18.6 mV in the release run.

Cc is 30 pF from EAO to Z, and the replica has its own 30 pF from EAX to ZR. The paper does not give
its compensation capacitor. The plan had about 10 pF. It was raised to hold the zero under the
crossover at 10 µA, 2.7 V and 85 °C, where R_z of an earlier network was lowest. Each is a
``cap_mim_m3_1`` under a ``cap_mim_m3_2``, drawn as two columns, with Z (or ZR) on both outer plates
and EAO (or EAX) on the metal4 between them. The loop needs 93 pF of MIM in all (Cc and its copy,
the soft start's 15 pF, the filter's 10 pF and Cf). With the large capacitors stacked and the
soft-start and tracking-network resistors under their plates, the three drawn blocks fit the
architecture's 40,000 µm² (see Layout).

The replica branch is a matched copy of Mz, R_s, R_fix and Cc from ``vinf`` into EAX, the input of
the EA's cascode mirror. Because Cc returns to the supply through Mz and R_fix, ripple flows through
Cc into EAO above the EAO pole, and without a remedy the PSRR is about g_m,ea · β / (2π f Cc). With
a 4 µA tail and 10 pF that is 53.5 dB at 1 kHz at the slow corner and 15 to 21 dB at 100 kHz. The
replica injects the same ripple current into EAX, and the mirror subtracts it at EAO. An NMOS Mz
returned to VSS would avoid the path, but the specification names PMOS triode resistors. The paper
has no replica, and its PSRR measure is the second stage, which it calls a PSRR enhancement circuit
(section 3.2). Because the rejection rests on the match of the two branches and the mirror, the PSRR
rows are also run on 30 mismatch samples at each corner.

Capacitive-feedback pair
~~~~~~~~~~~~~~~~~~~~~~~~

Cf is 8 pF across R1 of the divider (R1 = 200 kΩ, R2 = 400 kΩ). It places a zero at 1/(2π R1 Cf),
near 100 kHz, and a pole at 1/(2π (R1 ∥ R2) Cf). The pole and zero are therefore (R1 + R2)/R2 apart,
which is VOUT/VREF and cannot be chosen. Cf only moves the pair.

In the paper the pair offsets the phase dip where the EA's output pole and the output pole meet as
the load rises, and its pole WP2 lies at about three times its zero WZ2 at medium and heavy load
(section 3.1). A 3.3 V output from a 1.2 V reference would place them 2.75 times apart, which can
add at most about 28° of phase. The paper gives neither Cf nor the divider resistors. At 1.8 V from
1.2 V the ratio is 1.5, and the pair adds at most 11.5° of phase, near 122 kHz. The tracking zero
therefore carries more of the phase margin than in the original.

Error amplifier
~~~~~~~~~~~~~~~

The paper gives its folded cascode 4 µA in the two cascode branches and 2 µA in the input pair, with
an input W/L of about 5, to keep the cascode's output impedance from hurting stability and to drive
the next stage (section 3). swaytrack has a 6 µA tail (three unit sinks of the bias) and two 7 µA
folding sources, which leave 4 µA in each side of the wide-swing cascode mirror. The input devices
are 60/2 µm (120 µm² each) and sit near weak inversion. The plan asked for a g_m near 90 µS, and the
model bench of the release run measures 56 µS from FB to EAO at tt. The area keeps the offset inside
the untrimmed accuracy budget, and the low overdrive leaves headroom for a single tail device at
a 1.2 V common mode at the slow corner.

The tail is 6 µA because the PSRR of the Cc path scales with g_m,ea / Cc, and a 4 µA tail left 1 kHz
at the slow corner under 55 dB. The same current sets how fast EAO slews Cc after a load step, and
the bias delivers less at the slow corner. The currents are not raised further. Doubling every EA
current removed the dip after a supply step but took the phase margin at the crossings down to 7.8°,
because the input pair's g_m and the capacitance at EAO both doubled. Folding sources of 10.5 µA
left the gain at 65.9 dB at the fast corner, against the 70 dB that the buffer needs. The 0.2 µA
bleed that holds EAO low during the soft start is cascoded, because a plain device took 2.1 dB of
gain at ff and 85 °C (see ``doc/notes/ea_gain_bleed.rst``).

Each PMOS cascode sits in an n-well of its own, tied to its source. At 5.5 V the cascode on EAO has
about 4.2 V across it, where its impact ionization current rises steeply with the drain voltage.
With the wells on VIN that current reached EAO from VIN without passing the cascode's source, and
the gain fell to 67.2 dB at sf with high passives, 5.5 V and 85 °C. With the well on the source the
current is drawn through the folding node, where the cascode holds it like its own channel current
(``doc/notes/ea_gain_range.rst``). The gain is now at least 80.5 dB over the range (ff, high
passives, 2.7 V, 85 °C) and 81.9 dB at the three corners (the release run of
``signoff/swaytrack_ea.toml``).

Soft start and reset
~~~~~~~~~~~~~~~~~~~~

The paper does not describe start-up. In swaytrack, VREF reaches the input pair through a soft start
of 2 MΩ and 15 pF (30 µs). It was chosen over 1.5 MΩ with 20 pF and 3 MΩ with 10 pF by the kick that
a line step puts on the soft-start node, the PSRR of the mismatch samples and the output noise
(``doc/notes/soft_start_choice.rst``). Without the soft start, VREF is present while FB is at zero
during a 10 µs supply ramp, the EA saturates and VOUT follows VIN to about 2.6 V. At no load only
the divider's 3 µA then discharges 1 µF, which takes about 0.2 s. While the soft-start node is below
the pair's common-mode range, the bleed holds EAO low and the pass device stays off.

A reference that is present before the supply leaves the soft-start capacitor charged. At the slow
corner that gave 2.42 V after 400 µs at no load and a 24 % overshoot at 36 Ω. A reset therefore
empties the soft-start capacitor and EAO at every rise of VIN until the bias is up. Node ``rst`` is
lifted by 0.2 pF from VIN and held by a weak PMOS string, and six unit sinks pull it low once the
bias conducts. The string is weak to avoid holding the regulator off at 5.5 V and −40 °C, and the
sink is six units to avoid re-firing the reset on a fast supply step (see
``doc/notes/soft_start_precharge.rst``, ``doc/notes/reset_pullup.rst`` and ``doc/notes/reset_refire.rst``). Note
that the soft start does not limit the inrush of the supply ramp, because it acts only once its node
passes the pair's common-mode threshold. The ``start`` bench prints the peak supply current.

Published figures
~~~~~~~~~~~~~~~~~

The table sets the figures that the paper publishes beside those of swaytrack. The original's
figures are simulated at the tt corner, 5 V and 25 °C unless the cell says otherwise. Its results
table (Table 2) is cited by the text, but its body is missing from the available copy, so the
sources are the sections of the text. swaytrack's figures are held to the specification at the
three sign-off corners, and its phase margin and PSRR over the whole range, so the two columns
differ in conditions as well as in design. The swaytrack figures that the specification does not
set are extracted, from the run that the source cell names.

.. list-table::
   :header-rows: 1
   :widths: 24 28 14 14 10

   * - Figure
     - Original
     - Source
     - swaytrack
     - Source
   * - Input voltage
     - 3.7 to 6 V
     - sections 4.3 and 5
     - 2.7 to 5.5 V
     - specification
   * - Output voltage
     - 3.3 V
     - sections 4.3 and 5
     - 1.7953 V at 10 mA (tt)
     - release run
   * - Maximum load current
     - 300 mA
     - sections 4.3 and 5
     - 50 mA
     - specification
   * - Quiescent current
     - 25 µA
     - sections 4.3 and 5
     - 32.2 µA (tt, no load)
     - release run
   * - Dropout at maximum load
     - 400 mV, the value the pass device is sized for
     - section 3
     - 232.3 mV worst (slow, 85 °C), 156.1 and 217.9 mV at tt
     - release run
   * - Least phase margin over load
     - about 58°, at 30 mA
     - section 4.1
     - 70.1° at tt (30 µA), 64.6° over the corners (fast, 100 µA) and
       61.8° over the range (fs, low passives, 2.7 V, 85 °C, 100 µA)
     - release run, range run
   * - PSRR at low frequency, 10 mA
     - 94 dB (93 dB in the summary closing section 4.3)
     - section 4.2
     - 104.9 dB at 10 Hz (tt, 3.3 V)
     - release run, model bench
   * - PSRR at 1 kHz, 10 mA
     - 93 dB
     - section 4.2
     - 65.0 dB (tt)
     - release run
   * - PSRR at 10 kHz, 10 mA
     - 79 dB
     - section 4.2
     - 48.4 dB (tt)
     - release run, psrr bench
   * - PSRR at 1 kHz, 10 mA, over process corners
     - 81 dB
     - section 5
     - 63.6 dB least over the corners (slow), 61.3 dB over the range
     - release run, range run
   * - PSRR at 10 kHz, 10 mA, over process corners
     - 74 dB
     - section 5
     - 46.9 dB least (slow, 2.7 V)
     - release run, psrr bench
   * - Output excursion for a full load step
     - about 48 mV, 1 µA to 300 mA
     - section 4.3
     - 37.8 mV, 100 µA to 50 mA in 1 µs (tt)
     - release run
   * - Recovery after that step
     - within 12 µs, to about 1.4 mV from 3.3 V
     - section 4.3
     - 10.5 µs to within 1 % (tt)
     - release run
   * - Output excursion for a full load step, over PVT
     - at most 80 mV
     - sections 4.3 and 5
     - 38.4 mV at most
     - release run
   * - Recovery after that step, over PVT
     - within 20 µs
     - sections 4.3 and 5
     - 12.2 µs at most
     - release run
   * - Output error after that step, over PVT
     - under 1 %
     - section 4.3
     - within 1 % after 12.2 µs
     - release run

Layout
------

The EA, the buffer, the tracking network and the pass device are drawn by the Magic scripts in
``layout/`` from the kit's device generators. The bias, the divider and the reverse block are not
drawn yet, and neither is the top level. Each drawn block has its own configuration
(``signoff/swaytrack_ea.toml``, ``swaytrack_buf.toml``, ``swaytrack_trk.toml`` and
``swaytrack_pass.toml``), and in the release run DRC and LVS pass on all four. The sizes are the
bounding boxes of the GDS files that the release run built. The areas of the EA, the buffer and the
tracking network are the ``area_um2`` figures that the rows ``area_ea``, ``area_buf`` and
``area_trk`` of ``signoff/swaytrack.toml`` hold, and that of the pass device is the ``area_um2``
figure of its own release run, which no row holds. The extracted netlists of the same runs feed
every simulation above.

.. list-table::
   :header-rows: 1
   :widths: 20 28 16 16 20

   * - Cell
     - Size
     - Area
     - Row limit
     - Picture
   * - ``swaytrack_ea``
     - 113.460 × 105.490 µm
     - 11,969 µm²
     - 13,000 µm²
     - ``swaytrack_ea.png``
   * - ``swaytrack_buf``
     - 13.790 × 35.145 µm
     - 485 µm²
     - 600 µm²
     - ``swaytrack_buf.png``
   * - ``swaytrack_trk``
     - 193.470 × 134.600 µm
     - 26,041 µm²
     - 26,400 µm²
     - ``swaytrack_trk.png``
   * - ``swaytrack_pass``
     - 92.120 × 81.840 µm
     - 7,539 µm²
     - none
     - ``swaytrack_pass.png``

The EA, the buffer and the tracking network take 38,495 µm² in all, against the 40,000 µm²
(200 × 200 µm) that the architecture gives them. The pass device is placed outside that budget.

The soft-start capacitor and every capacitor of the tracking network are a ``cap_mim_m3_1`` under a
``cap_mim_m3_2`` on the same two nodes, with one node on the outer plates (metal3 and metal5) and
the other on the metal4 between them. The soft-start resistor and every resistor of the tracking
network lie under the plates. On these GDS files the MIM covers about 3,900 µm² of the EA and 19,800
µm² of the tracking network.

In the EA the soft-start capacitor is three such columns along the top of the cell, with VSS on the
outer plates and the soft-start node on the metal4. Its resistor, 2,000 µm of 0.35 µm
``res_high_po`` in one snake of 56 segments, lies under the metal3 plate. The resistor's VREF end
leaves below the snake, so that no other net runs over the resistor body. The halves of the two
PMOS cascodes keep their abba order in three n-wells (``f1``, ``f2``, ``f1``), each with its own
guard ring tapped to its source, while the folding sources share a well on VIN.

The tracking network is six columns of one unit on each MIM layer, with plates 125 µm tall. From
left to right they are the supply filter's capacitor, Cf, and Cc and its copy as two columns each,
interleaved Cc, copy, Cc, copy with the copy's columns mirrored.

.. list-table::
   :header-rows: 1
   :widths: 22 14 16 16 32

   * - Column
     - Width
     - Outer plates
     - Middle plate
     - Under the plates
   * - Supply filter, 10 pF
     - 20.47 µm
     - VSS
     - filtered supply
     - gate divider and the row of Mz and its replica, shared with Cf
   * - Cf, 8 pF
     - 16.6 µm
     - VOUT
     - FB
     - gate divider and the row of Mz and its replica, shared with the filter
   * - Cc, first column
     - 30.41 µm
     - Z
     - EAO
     - metal2 shield on EAO, then R_fix, R_s, their copies and the filter resistor
   * - Copy, first column
     - 30.41 µm
     - ZR
     - EAX
     - metal2 shield on EAX, then the same mix of segments
   * - Cc and copy, second columns
     - 30.41 µm
     - Z, ZR
     - EAO, EAX
     - nothing

The widths are those of the ``cap_mim_m3_1`` units, and the ``cap_mim_m3_2`` units are 0.8 µm
narrower. The branch resistors are interleaved about the axis between the first Cc column and the
first copy column, so that both columns cover the same mix. The gate divider and the Mz row face
only VSS and VOUT. Over the shields the branch resistors couple to EAO or EAX rather than to Z,
which keeps Z's capacitance to VSS low, and the shields add under 1 % to Cc and its copy
(``doc/notes/trk_area.rst``).

The pass device is three rows of 110 fingers of W = 20 µm and L = 0.5 µm, each row in its own n-tap
ring, with the rings of neighbouring rows laid on one another so that no p-diffusion is more than
15 µm from an n-tap. The n-well and its tap rings are on VW, and a VSS ring taps the substrate
around them. Metal2 stripes across each row collect the source and drain fingers and rise to twelve
interleaved pairs of VIN and VOUT stripes on metal3 and metal4, which end in a VIN bus above the
array and a VOUT bus below it. Metal1 gate bars run along each row to metal2 buses on both sides,
joined below the array, so the gate is fed from both ends. The stripes and buses are sized by the
electromigration limits that ``layout/swaytrack_pass.tcl`` cites from the kit's high-density
standard-cell library, and each bus carries the whole 50 mA on its metal4 alone. Its configuration
extracts resistance and capacitance. In the main and range configurations ``layout/merge_pass.py``
merges the 330 extracted fingers into one device and lumps each port's metal into one resistor (VIN
0.117 Ω, VOUT 0.107 Ω, PG 10.9 Ω and VW 4.53 Ω), keeping every extracted capacitance. The simulated
regulator then holds 133 MOS, where one MOS a finger would give 462. ``tests/test_merge_pass.py``
tests the merge.

.. image:: swaytrack_ea.png
.. image:: swaytrack_buf.png
.. image:: swaytrack_trk.png
.. image:: swaytrack_pass.png

Open items
----------

``signoff/pending`` is empty. In the release run every row of the six configurations is met, and
each ended SIGNOFF PASS. The items below are limits of the design that no row holds.

- Model above 50 kHz. The model's PSRR reads 1.3 to 1.8 dB under that of the transistors at 100 kHz
  and up to 6.2 dB under it near 400 kHz (see Curves). Its 100 kHz figures are therefore
  conservative.
- Undrawn blocks. The bias, the divider, the reverse block and the top level are not drawn, so they
  are simulated as schematic with estimated wire loads.
- Crossings. The benches of ``doc/crossings.rst`` ran on commit 2d8301e, before reverse blocking and
  the drawn pass device, and have not been run again. The reverse block's own benches, ``reverse``
  and ``rev_trip``, ran at the six crossings on the design of commit 80fef8a and met every reverse
  row (its last section).
- Turn-off time. The pass device's drive from VOUT falls under 0.7 V 112 to 168 ns after VOUT
  crosses VIN at 50 mA, longer than the 80 ns of the plan's timing budget. The peak current row,
  which that budget served, holds at 12.1 mA against 20 mA.
- Electromigration. The kit's design rules give no electromigration table. The pass device's
  stripes and buses follow the figures of the kit's high-density standard-cell library technology
  LEF, and each 8 µm metal4 bus carries 50 mA at 6.3 mA/µm against its 6.8 mA/µm at 90 °C. No other
  source of limits was checked.
