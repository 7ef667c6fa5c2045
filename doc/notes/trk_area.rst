Tracking network area
=====================

The tracking network is drawn as six MIM columns of one m3_1 unit under one m3_2 unit each, with
plates 125 µm tall. Every resistor and Mz with its replica lie under the plates, so the cell is the
rectangle of the columns and their joining bars. It measures 193.47 × 134.60 µm (26,041 µm²,
against the 26,400 µm² of ``area_trk``). The previous drawing, with columns of five units and the
resistor array and Mz row beside them, measured 299.28 × 144.62 µm (43,280 µm²).

Floor plan
----------

From left to right the columns are the supply filter CV, Cf, the first Cc column, the first copy
column, the second Cc column and the second copy column. Cc and its copy stay interleaved a b a b
with their plates in the same order. Cf's terminals are swapped, so that VOUT is on its metal3 and
metal5 plates and FB on the metal4 between (``XCF1 fb vout``, ``XCF2 vout fb``).

.. list-table::
   :header-rows: 1

   * - Column
     - Width (m3_1)
     - Outer plates
     - Middle plate
     - Under the plates
   * - CV
     - 20.47 µm
     - VSS
     - VINF
     - gate divider and the Mz row, shared with Cf
   * - Cf
     - 16.6 µm
     - VOUT
     - FB
     - gate divider and the Mz row, shared with CV
   * - first Cc
     - 30.41 µm
     - Z
     - EAO
     - EAO shield, then 2 segments of the filter resistor, 15 of R_fix, 15 of its copy, 1 of R_s and
       1 of its copy
   * - first copy
     - 30.41 µm
     - ZR
     - EAX
     - EAX shield, then the same mix
   * - second Cc and second copy
     - 30.41 µm
     - Z, ZR
     - EAO, EAX
     - nothing

The gate divider (50 segments) and the row of eight Mz cells below it face only VSS and VOUT.
The branch array of 70 segments is centred on the axis between the first Cc column and the first
copy column. The filter resistor takes the two outer segments at each end, R_fix and its copy are
interleaved on 30 segments at each side, and R_s and its copy are interleaved on the six segments
at the centre, two under each column and two under the outer plates' strips between them. Each
capacitor therefore covers the same mix of segments. Z and ZR join their strips directly above
the array.

Each column width is chosen so that the m3_1 and m3_2 areas together keep the capacitor's value.
Cc, for example, has 2 × (30.41 × 125 + 29.61 × 124.6) = 14,981 µm², as the five-unit columns had.
The schematic lists one m3_1 and one m3_2 device per capacitor at the drawn total, which LVS
compares after merging the parallel units.

Shield
------

A metal2 shield lies between the branch resistors and the bottom plate over the length of the
resistor bodies. It is tied to the capacitor's own middle plate, EAO under Cc and EAX under its
copy, and both are drawn alike. The capacitance of the plate to the shield adds to Cc (under 1 %),
the resistors couple to EAO or EAX rather than to Z, and the shield screens Z from the substrate.
The heads and jumpers at the ends of the segments are not shielded.

The second attempt tied both shields to VSS instead, through one via1 each onto the branch array's
substrate ring beneath them, with the risers to the middle plates removed and nothing else changed.

The capacitances below are the sums of the coupling capacitors that Magic extracted beside the MIM
devices, between each pair of nets:

- previous drawing: ``signoff run signoff/swaytrack_trk.toml --only drawn`` on a checkout of commit
  c27f994;
- EAO and EAX shields (kept): the extracted netlist of ``signoff run signoff/swaytrack_trk.toml
  --release`` on commit e661120 (the release run);
- VSS shields: ``signoff run signoff/swaytrack_trk.toml --only drawn`` on a scratch copy of commit
  7209c00 with the change above, which DRC and LVS passed.

.. list-table::
   :header-rows: 1

   * - Capacitance
     - Previous drawing
     - EAO and EAX shields
     - VSS shields
   * - Z to VSS
     - 132 fF
     - 68 fF
     - 332 fF
   * - ZR to VSS
     - 145 fF
     - 70 fF
     - 334 fF
   * - Z to ZR
     - 44 fF
     - 43 fF
     - 43 fF
   * - EAO to VSS
     - 29 fF
     - 59 fF
     - 9 fF
   * - Z to EAO beside Cc
     - 1,252 fF
     - 1,489 fF
     - 1,225 fF
   * - EAO to FB
     - none
     - 14 fF
     - not read

The EAO to FB coupling comes from Cf's middle-plate contact, which faces the first Cc column's
contact across the 7.6 µm gap. The previous drawing had the same coupling from EAX to VOUT (15 fF).

Attempts
--------

Each range figure is the least phase margin of the ``stab`` bench of
``signoff/swaytrack_range.toml`` over its 792 points, with the EA, the buffer and the tracking
network extracted.

.. list-table::
   :header-rows: 1

   * - Attempt
     - Area
     - Least range phase margin
     - Least at 5.5 V and −40 °C
     - Run
   * - Previous drawing
     - 43,280 µm²
     - 62.4° at fs low, 2.7 V, 85 °C, 100 µA, 10 mΩ
     - not read
     - the ``.ci/run`` of commit f4164ec
   * - EAO and EAX shields, with the EA of 1.5 MΩ and 20 pF
     - 26,041 µm²
     - 62.27° at fs low, 2.7 V, 85 °C, 100 µA, 10 mΩ
     - not read
     - ``signoff sim signoff/swaytrack_range.toml stab -j 3 --samples 0`` on commit 7209c00
   * - VSS shields, with the EA of 1.5 MΩ and 20 pF
     - 26,041 µm²
     - 59.99° at ff high, 5.5 V, −40 °C, 50 mA, 10 mΩ
     - the same point
     - ``signoff sim signoff/swaytrack_range.toml stab -j 3 --samples 0`` on the scratch copy above
   * - EAO and EAX shields (kept), with the EA of 2 MΩ and 15 pF
     - 26,041 µm²
     - 62.23° at fs low, 2.7 V, 85 °C, 100 µA, 10 mΩ
     - 64.20° at sf low, 30 µA, 10 mΩ
     - ``signoff run signoff/swaytrack_range.toml --release`` on commit e661120

With the shields on VSS, Z gains about 264 fF to ground and loses as much to EAO. The pole of Z's
capacitance then sets the least margin again, at the cold and high supply where the crossover is
highest (50 mA), 2.2° below the kept drawing's least, and the next points are also at 5.5 V and
−40 °C (60.9° at sf low, 30 µA, and 61.1° at fs high, 50 mA). With the shields on EAO and EAX the
least margin at 5.5 V and −40 °C is 64.2°, and the least points over the range are those with the
lowest crossover. The EAO and EAX shields are kept.

Figures of the kept layout
--------------------------

All from the release runs on commit e661120: ``signoff run signoff/swaytrack_trk.toml --release``
for ``rz_light``, ``signoff run signoff/swaytrack_range.toml --release`` for the range rows and
``signoff run signoff/swaytrack.toml --release`` for the rest. All three ended SIGNOFF PASS.

.. list-table::
   :header-rows: 1

   * - Row
     - Limit
     - Worst
     - Where
   * - ``area_trk``
     - ≤ 26,400 µm²
     - 26,041 µm²
     - drawn
   * - ``rz_light``
     - 0.9 to 1.8 MΩ
     - 1.301 to 1.378 MΩ
     - slow, fast
   * - ``range_rz_light``
     - 0.9 to 1.8 MΩ
     - 1.017 to 1.646 MΩ
     - fs low, 2.7 V, −40 °C
   * - ``range_pm``
     - ≥ 45° (stretch 55°)
     - 62.23°
     - fs low, 2.7 V, 85 °C, 100 µA, 10 mΩ
   * - ``range_psrr_1k``
     - ≥ 55 dB
     - 61.2 dB
     - ff high, 2.7 V, 85 °C, 10 mΩ
   * - ``range_psrr_100k``
     - ≥ 26 dB (stretch 40 dB)
     - 44.7 dB
     - ff low, 2.7 V, −40 °C, 10 mΩ
   * - ``pm``
     - ≥ 45° (stretch 55°)
     - 65.4°
     - fast, 10 µA, 10 mΩ
   * - ``psrr_1k``
     - ≥ 55 dB
     - 63.4 dB
     - slow, 10 mΩ
   * - ``psrr_100k``
     - ≥ 26 dB (stretch 40 dB)
     - 46.6 dB
     - fast, 10 mΩ
   * - ``startup_settle``
     - ≤ 200 µs
     - 149.8 µs
     - slow, 36 Ω
   * - ``startup_overshoot``
     - ≤ 5 %
     - 0.014 %
     - fast, no load
   * - ``line_deviation``
     - ≤ 120 mV
     - 19.1 mV
     - fast, 100 ns, 50 mA
   * - ``line_softstart``
     - ≤ 10 mV
     - 4.40 mV
     - fast, 100 ns, 50 mA

Failures met while drawing
--------------------------

Joining bars placed from the bounding box
  The joining bars were first placed from half the plate height, as the five-unit columns' bounding
  box had been. A single unit's metal3 reaches 0.2 µm beyond its capacitor, so the Z and ZR bars came
  within 1.2 µm of the bottom plates (KLayout capm.2b_a, Magic capm.11), the middle plates' exits
  left a gap to the metal4 plate, and the metal4 under the strips' via4 was missing, which left the
  metal5 plates of CV and Cf open. The bars are now placed 0.8 µm further out, the exits and the
  metal4 under each via4 start inside the plate.

VSS shorted to VOUT
  CV and Cf face strip to strip, and both joined their metal5 plates at the top, where the two via4
  pads overlapped. Cf now joins its metal5 plate at the bottom.
