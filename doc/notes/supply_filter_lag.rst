Supply filter lag after a supply change
=======================================

Mz, its replica and both R_fix strings return to the filtered supply VINF, which first had 2 MΩ
from VIN and 10 pF to VSS. The filter carries no DC current, but Cc and its copy have no DC path
except through it, so every change of VIN recharges 60 pF through the 2 MΩ. Mz's gate follows PG,
which follows VIN at once, so until VINF has caught up Mz's source-gate voltage is off by
VIN − VINF. After a supply rise Mz is held off and R_z sits at R_fix, so the loop crosses over high
with the pole of Z's parasitic capacitance just above it. After a fall Mz is overdriven and the zero
moves up towards the crossover.

The steady-state benches do not see this, and the start and line rows held. A copy of the ``start``
bench with a 2 mA load step added at 200 µs and again at 900 µs, run through ``signoff sim`` at tt,
slow and fast with 5.5 V and 36 Ω, showed it. With the schematic tracking network and its hand
parasitics (``range_phase_margin.rst``), VIN − VINF was still 1.0 to 1.4 V at 200 µs and 0.5 to
0.7 V at 400 µs, and the step at 200 µs rang at about 450 kHz for 15 µs, while the step at 900 µs
settled without ringing.

Fix
---

The filter resistor is 400 kΩ (four segments in place of twenty), with the same 10 pF.

With the extracted network and the 400 kΩ filter, the same runs gave VIN − VINF of at most 0.38 V at
200 µs and 12 mV at 400 µs (slow, 5.5 V), and under 0.1 V at 200 µs at fast. The step at 200 µs
settled without ringing at tt and fast, and at slow, where the output is still rising through the
soft start then, it rang for two cycles of under 1 mV. The ``line`` rows stay met
(``line_deviation`` at most 18.2 mV in the extracted crossings, against 11.9 mV with 2 MΩ), and
``range_psrr_100k`` is at least 45.6 dB against 48.8 dB before.
