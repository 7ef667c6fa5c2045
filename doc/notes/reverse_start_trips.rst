False trips of the reverse comparator at start-up
=================================================

The fresh review of the reverse block ran copies of the ``start`` bench on commit a5bec8e with the
comparator's nodes saved. At tt with no load the comparator tripped four times between 49.1 and
49.9 µs, and once at fast, while VIN was far above VOUT. Each trip tied the well to VOUT, so VIN −
VW reached 0.93 V at tt and 0.96 V at fast, and the pull-up on PG, whose source is VOUT, pulled PG
down and turned the pass device hard on: the supply current reached 0.42 A at tt and 1.21 A at
fast. The start-up rows still passed.

Cause
-----

While VOUT is low the comparator has no bias. ``g`` charged up towards VIN, so ``mb`` and its
cascode were off and ``d`` was driven by nothing. When VOUT passed about 1 V, the sink on ``d``
turned on before the sink on ``g`` had pulled ``g`` down, and ``d`` fell.

Fix
---

A PMOS from VIN to ``d`` with its gate on VOUT holds ``d`` high whenever VIN is a threshold above
VOUT (``notes/rev_operating_point.rst``). The ``start`` and ``restart`` benches now print the
comparator's trip edges and the largest VIN − VW outside the drop-out, held by the rows
``start_trips`` (none), ``restart_trips`` (two at most), ``start_well`` and ``restart_well``
(0.3 V). On the working tree after the fix, ``start`` gave no trip edge and at most 34.0 mV of
VIN − VW at the three corners, and the peak supply current during the ramp fell to 371 mA at fast
with 36 Ω.
