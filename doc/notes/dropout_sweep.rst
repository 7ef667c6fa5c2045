Dropout sweep aborted at the slow corner
========================================

The ``drop`` bench swept VIN from 2.7 V down to 1.7 V. At ss and −40 °C the run found the trip
point (167.8 mV) and then stopped at 1.746 V, where the operating point of the bias start-up no
longer converged, and ngspice voided the run.

Cause
-----

Below 1.75 V the beta multiplier and its start-up branch are at the edge of conduction at the cold
slow corner, which is far outside the 2.7 to 5.5 V operating range.

Fix
---

The sweep stops at 1.8 V. A trip point below that would mean a dropout under 21 mV at 50 mA, which
the pass device cannot reach, and a trip that is not found still voids the run. The slow ``drop``
run (``signoff sim``, samples 0) then gave 167.8 mV at −40 °C and 231.9 mV at 85 °C.
