Phase margin over the specified range
=====================================

The first drawn tracking network (Mz of W/L = 250 at L = 1 µm with its gate on PG, R_s of 400 kΩ,
R_fix of 3 MΩ, Cc of 30 pF) gave 26.8° at 5.5 V and −40 °C on the extracted core, and 53° to 58° at
light load at 2.7 V and 85 °C (``range_starting_point.rst``).

Cause
-----

Mz works in weak inversion at light load, so its conductance follows the pass device's
source-gate voltage exponentially. Two things moved that voltage against the loop.

- The pass device has L = 0.5 µm. At 3.7 V across it, drain-induced barrier lowering lets it carry
  the same current at about 45 mV less source-gate voltage than at 0.9 V (about 16 mV/V). Mz, at
  no drain voltage, saw only the lower gate drive and was three times weaker at 85 °C and five times
  weaker at −40 °C. R_z at 10 µA doubled from 2.7 to 5.5 V.
- Mz had L = 1 µm, so its threshold was higher than that of the pass device, and the difference
  weighs more in the cold, where n·U_T is smaller. Mz was weakest at −40 °C, where the weak-inversion
  g_m of the input pair, the buffer and the pass device make the loop gain highest.

Above the tracking zero the loop gain is proportional to R_z, and the pole that R_z forms with
the parasitic capacitance of Z and EAO falls as 1/R_z, so the margin shrank roughly as R_z².

Attempts
--------

Each attempt is a ``signoff sim`` run of ``stab`` at 10 mΩ and the nine loads, at tt, ff high,
ff low, ss low, ss high and fs high, each at 2.7 and 5.5 V and −40 and 85 °C, with the EA and the
buffer extracted. The tracking network was a schematic with the parasitic capacitances of its
extracted layout added by hand (0.24 pF from Z and from ZR to VSS, 87 fF from Z to ZR, 4.4 % of Cc
from plate to plate, 0.56 pF on the filtered supply). That schematic gave 30.2° where the extracted
network gave 28.5° (ff high, 5.5 V, −40 °C, 30 µA).

.. list-table::
   :header-rows: 1

   * - Change
     - Least phase margin
     - Where
   * - Mz at L = 0.5 µm, W/L = 250
     - 33.2°
     - ff low, 2.7 V, 85 °C, 10 µA. The cold was mended (54° or more), but Mz now conducted too
       much in the heat.
   * - and its gate 2 % of PG down towards VSS (divider of 2 MΩ)
     - 14.6°
     - ff high, 5.5 V, 85 °C, 10 µA. R_z no longer moved with the supply, but Mz was far too strong.
   * - Mz as four devices in series, W/L = 10, 20 or 40 for the stack
     - 30.2°, 28.5°, 23.6°
     - fs high and ff high, 5.5 V, 85 °C, 10 µA. The divider drew 2.5 µA from PG at 5.5 V, which
       left the buffer's NMOS with under 1 µA, and the crossover fell to 0.6 to 1.9 kHz.
   * - W/L = 20 or 40, divider of 10 MΩ to VOUT in place of VSS
     - 51.9°, 52.1°
     - ff high, 5.5 V, −40 °C, 50 mA. Light load held at 60° or more everywhere.
   * - W/L = 20, divider of 10 MΩ, R_s of 300 or 250 kΩ
     - 62.2°, 60.4°
     - ff low, 5.5 V, −40 °C, 100 µA, and ff low, 2.7 V, 85 °C, 300 µA
   * - W/L = 20, divider of 5 MΩ, R_s of 300 kΩ
     - 62.3°
     - ff high, 5.5 V, −40 °C, 50 mA

Fix
---

Mz and its replica are each four PMOS of W = 40 µm and L = 0.5 µm in series, so that they share the
pass device's short-channel threshold and grow stronger in the cold. Their gates sit on a divider
of 100 kΩ and 4.9 MΩ from PG to VOUT, which raises their source-gate voltage by 2 % of PG − VOUT,
that is by about 56 mV more at 5.5 V than at 2.7 V, and cancels the pass device's loss of gate
drive. VOUT, not VSS, ends the divider, so that it draws at most 0.7 µA from PG. R_s and its copy
are 300 kΩ, which moves the pole of Z's parasitic capacitance at 50 mA further above the crossover.
R_fix, Cc, Cf and the supply filter are unchanged.

The same schematic with its hand parasitics, run over the whole range configuration (11 corners,
both supply and temperature ends, nine loads and both ESR values), gave at least 62.3° and R_z at
10 µA from 1.03 to 1.64 MΩ. Over the locked corners it met every row of ``signoff/swaytrack.toml``
with the EA and buffer extracted (undershoot 38.4 mV, recovery 12.1 µs, PSRR at 100 kHz 49.4 dB,
each the worst).
