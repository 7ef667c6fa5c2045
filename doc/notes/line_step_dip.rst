Output dip after a falling supply step
======================================

The ``line`` bench steps VIN from 2.7 to 5.5 V and back with the reference held. With the first
tracking network, the ``signoff sim`` run of ``line`` at slow (samples 0, schematic) gave an output
dip of 163.1 mV at 50 mA with a 100 ns edge, over the 120 mV of the project's ``line_deviation``
row. The other corners gave at most 66.7 mV.

Cause
-----

The dip follows the falling edge. Cc holds Z where it was while VIN drops by 2.8 V, so R_z draws
2.8 V / 0.5 MΩ, about 5.6 µA, out of Cc and therefore out of EAO. The replica draws the same current
out of EAX, which is meant to cancel it through the mirror, but each mirror side carries only
about 4 µA. The mirror cuts off, EAO falls, the buffer lets PG rise, and the pass device stops
conducting until the EA pulls EAO back with what is left of its folding current. At ss and −40 °C
the output was short of its load current for about 3.3 µs, and 50 mA drew the 1 µF capacitor down
at 50 mV/µs. The lowest output came 3.9 µs after the edge.

The current drawn out of Cc is the step divided by R_z, whatever the edge rate or the size of Cc,
so without a change of topology the row asks either for a mirror current above 2.8 V / R_z or for
R_z above 0.7 MΩ at 50 mA.

Attempts
--------

.. list-table::
   :header-rows: 1

   * - Change
     - Dip at slow, 50 mA, 100 ns
     - What it broke
   * - Clamp on how far EAX can fall
     - 158.9 mV
     - nothing, and it did not help
   * - Every EA current doubled (12 µA tail, 14 µA folding sources)
     - 11.8 mV
     - phase margin 7.8° at ff with high passives, 5.5 V, −40 °C (``crossing_phase_margin.rst``)
   * - Folding sources at 10.5 µA, mirror sides at 7.5 µA
     - 42.4 mV
     - EA gain 65.9 dB at fast against 70 dB, and 66.9 dB with folding sources of twice the length
   * - R_s of 1 MΩ, so that R_z at 50 mA is 0.7 MΩ
     - 88.8 mV extracted
     - phase margin 35.1° at slow, 50 mA, extracted (``crossing_phase_margin.rst``)

With R_s at 400 kΩ, as the extracted phase margin needs, the drawn network gave 460.9 mV.

Fix
---

Mz, its replica and both R_fix strings return to ``vinf`` instead of VIN. ``vinf`` is VIN through
2 MΩ with 10 pF to VSS (20 µs). No DC current flows in that branch, so ``vinf`` equals VIN at DC,
and above about 8 kHz it is an AC ground as VIN was, so the loop and the replica's cancellation are
unchanged. A falling VIN now reaches Z slowly enough for Cc to follow. The ``signoff sim`` run of
``line`` at the three corners (samples 0) gave at most 11.4 mV on the schematic, and the extracted
figure is in the README. The bench that measures R_z takes it between Z and ``vinf``.
