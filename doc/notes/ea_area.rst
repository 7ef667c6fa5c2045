EA area
=======

The EA drawn with the 1.5 MΩ, 20 pF soft start measured 137.92 × 114.30 µm (15,764 µm², against the
13,000 µm² of ``area_ea``). The soft start took most of it: four MIM columns of 31.6 × 41.1 µm
(m3_1 under m3_2) along the top, and the resistor, one snake of 42 segments of 35.65 µm, as a band
of its own left of the input pair, 17.4 µm wide and the height of the transistor band.

Attempt
-------

The soft start is 2 MΩ with 15 pF (``notes/soft_start_choice.rst`` gives the choice by its kick,
PSRR margin and noise). The capacitor is three columns of 34.9 × 36.7 µm, and the resistor is one
snake of 56 segments of 35.66 µm (2,000 µm of 0.35 µm res_high_po) under the metal3 plate, which is
VSS. Its VREF end leaves below the snake, so that no other net runs over the resistor body, and its
SSN end drops through the corridor left of the input pair, now 3.4 µm wide. The band of the
transistors is unchanged, as are the input pair's common centroid and the mirror's interleaving.

.. list-table::
   :header-rows: 1

   * - Drawing
     - Size
     - Area
     - Least range phase margin
     - Run
   * - 1.5 MΩ, 20 pF, resistor beside the pair
     - 137.92 × 114.30 µm
     - 15,764 µm²
     - 62.4° (fs low, 2.7 V, 85 °C, 100 µA, 10 mΩ)
     - the ``.ci/run`` of commit f4164ec
   * - 2 MΩ, 15 pF, resistor under the VSS plate (kept)
     - 113.46 × 105.49 µm
     - 11,969 µm²
     - 62.23° (fs low, 2.7 V, 85 °C, 100 µA, 10 mΩ)
     - ``signoff run signoff/swaytrack_range.toml --release`` on commit e661120

The kept drawing's area is the ``area_um2`` figure of ``signoff run signoff/swaytrack_ea.toml
--release`` on commit e661120, and its range margin is from ``signoff run
signoff/swaytrack_range.toml --release`` on the same commit, with the tracking network of
``notes/trk_area.rst`` drawn as well.

In the release runs on that commit the EA's own row ``ea_gain`` was at least 81.90 dB (fast) and ``range_ea_gain`` at
least 80.52 dB (ff high, 2.7 V, 85 °C), as before, and ``line_softstart`` at most 4.40 mV (fast,
100 ns, 50 mA) against its 10 mV.
