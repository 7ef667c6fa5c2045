Error amplifier gain over the specified range
=============================================

The ``ea_gain`` row held at the three sign-off corners but not over the range that the
specification allows. ``signoff sim signoff/swaytrack_range.toml ea_gain -j 3 --samples 0`` on the
drawn EA gave 67.18 dB at sf with high passives, 5.5 V and 85 °C, and 11 of the 44 points were under
70 dB. Every failing point was at 5.5 V, and every point at 2.7 V was above 80 dB.

Cause
-----

In the schematic's operating point at that corner, the PMOS cascode ``XMC2`` has 4.19 V across it
(``f2`` at 5.01 V, EAO at 0.82 V), and its impact ionization current is 5.7 nA and rises steeply
with the drain voltage. The holes join the drain current and the electrons leave through the n-well.
With the well on VIN, that part of the drain current came from VIN without passing the cascode's
source, so its slope loaded EAO directly. The channel conductances alone give about 270 MΩ at EAO,
while the measured gain implies about 48 MΩ. The input pair has 0.16 µA of impact ionization current
at 4.6 V, but its drains are the low-impedance folding nodes, so it does not load EAO.

A longer cascode lowers the field but needs more gate drive, and the pc replica in the bias block
would then leave the folding sources without headroom at 2.7 V and −40 °C
(``doc/notes/ea_gain_bleed.rst``).

Fix
---

Each PMOS cascode sits in an n-well of its own that is tied to its source (``XMC1`` on ``f1``,
``XMC2`` on ``f2``). The impact ionization current is then drawn through the folding node, where the
cascode holds it like its own channel current. Without the body effect the cascode's threshold is
about 0.1 V lower, so the folding sources gain that much drain voltage. Sizes, currents and the bias
are unchanged.

In the layout the halves of the cascodes keep their abba order in three wells (``f1``, ``f2``,
``f1``), each with its own guard ring tapped to its source run. The wells are 2 µm apart (nwell.8),
and the folding sources keep their shared well on VIN.

Results
-------

The range figures come from ``signoff sim signoff/swaytrack_range.toml ea_gain -j 3 --samples 0``
(``--schematic`` for the schematic rows), and the sign-off corners from
``signoff run signoff/swaytrack_ea.toml``, which ends SIGNOFF PASS.

.. list-table::
   :header-rows: 1

   * - ``ea_gain``
     - Before
     - After
   * - Schematic, worst over the range
     - 67.50 dB (sf, high, 5.5 V, 85 °C)
     - 82.08 dB (ff, high, 2.7 V, 85 °C)
   * - Extracted, worst over the range
     - 67.18 dB (sf, high, 5.5 V, 85 °C)
     - 80.52 dB (ff, high, 2.7 V, 85 °C)
   * - Extracted, worst at 5.5 V
     - 67.18 dB (sf, high, 85 °C)
     - 81.08 dB (ff, high, 85 °C)
   * - Extracted, tt, slow, fast
     - 83.60, 81.94, 71.05 dB
     - 83.66, 82.64, 81.89 dB

.. list-table::
   :header-rows: 1

   * - Figure (extracted)
     - Before
     - After
   * - EA supply current, tt, 3.3 V, 27 °C
     - 13.84 µA
     - 13.92 µA
   * - Wiring capacitance on EAO
     - 23.45 fF
     - 23.43 fF
   * - Wiring capacitance on EAX
     - 38.61 fF
     - 39.18 fF
   * - Wiring and well capacitance on ``f1``, ``f2``
     - 44.5, 38.4 fF
     - 62.9, 53.1 fF
   * - Least VDS − VDSAT of a folding source, 2.7 V
     - 0.12 V
     - 0.20 V
   * - Cell
     - 128.06 × 175.10 µm
     - 137.91 × 175.10 µm

The devices on EAO and EAX keep their sizes and drain areas. The cascode drain junctions now face
the wells on ``f1`` and ``f2`` instead of VIN. Every EA device on the signal path stays saturated at
all 44 points of the range, with at least 0.10 V of VDS − VDSAT (the tail at fs, low passives,
−40 °C).
