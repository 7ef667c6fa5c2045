Output dip after a falling supply step
======================================

The ``line`` bench steps VIN from 2.7 to 5.5 V and back with the reference held. The ``signoff sim``
run of ``line`` at slow (samples 0, schematic) gave an output dip of 163.1 mV at 50 mA with a 100 ns
edge, over the 120 mV of the project's ``line_deviation`` row. The other corners gave at most
66.7 mV. The row is not met and stands in ``signoff/pending`` with its figure from the sign-off run.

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
so the row asks either for a mirror current above 2.8 V / R_z or for R_z above 0.7 MΩ at 50 mA.
The phase margin after extraction asks for R_z near 0.35 MΩ at 50 mA (see
``crossing_phase_margin.rst``), which draws about 8 µA, so the dip grew further in the final
network.

Attempts
--------

Each attempt met the row and broke another.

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

The dips are from ``signoff sim`` runs of ``line`` at slow on copies of the netlists with each
change, on the schematic except where marked.
