Phase margin at high supply and cold
====================================

The first tracking network (Mz of W/L = 35, R_s of 600 kΩ, Cc of 15 pF) met the phase margin at the
three corners with 20° to spare, but the crossing corners gave far less. The ``signoff sim`` run of
``stab`` at ss, high passives, 5.5 V and −40 °C (samples 0, schematic) gave 36.7° at 100 µA and
10 mΩ, with R_z at 1.50 MΩ where the slow corner at 2.7 V has 0.92 MΩ.

Cause
-----

Mz sits in weak inversion at light and mid loads, so its resistance follows the pass device's
source-gate voltage exponentially. The pass device has L = 0.5 µm, and at 3.7 V across it the same
load current needs a lower source-gate voltage than at 0.9 V. At 5.5 V and −40 °C Mz is therefore
five times weaker at 100 µA than at 2.7 V, R_z stays near R_fix, and the crossover moves up to
340 kHz into the poles at EAO and PG. Doubling the EA currents made it worse (16.1° at ss and 7.8°
at ff with high passives, both at 5.5 V, −40 °C and 100 µA), because the input pair's g_m and the
capacitance at EAO both doubled.

Attempts
--------

Each line is a set of ``signoff sim`` runs of ``stab`` (samples 0, schematic, 10 mΩ, 10 µA to
50 mA) on a copy of the netlists with the change, with the least phase margin over the crossing
corners that were run. The first two kept the doubled EA currents.

.. list-table::
   :header-rows: 1

   * - Change from the first network
     - Least phase margin
     - Where
   * - Cf halved, or removed
     - 12.7°, 6.8°
     - ff, high passives, −40 °C, 5.5 V, 100 µA and 300 µA
   * - R_N of 100 kΩ in the buffer
     - 6.5°
     - ff, high passives, −40 °C, 5.5 V, 300 µA
   * - Mz of W/L = 140
     - 38.6°
     - ff, high passives, −40 °C, 5.5 V, 100 µA
   * - Mz of W/L = 350
     - 36.4°
     - ss, low passives, 85 °C, 2.7 V, 10 µA
   * - Mz of W/L = 350, Cc of 30 pF
     - 50.0°
     - ss, low passives, 85 °C, 2.7 V, 10 µA
   * - Mz of W/L = 350, Cc of 30 pF, R_s of 1 MΩ
     - 46.3°
     - ff, high passives, −40 °C, 5.5 V, 100 µA

A stronger Mz moves the problem to light load at 2.7 V and 85 °C, where Mz is already on at 10 µA,
R_z falls to 0.65 MΩ and the crossover drops under the zero. The larger Cc lowers the zero there and
leaves the crossover, which R_z sets, in place.

After extraction
----------------

A network with Mz of W/L = 250, R_s of 1 MΩ, R_fix of 2 MΩ and Cc of 30 pF was drawn and extracted.
``signoff sim`` of ``stab`` on the extracted network then gave 35.1° at slow, 36.5° at tt and 35.9°
at fast, all at 50 mA and 10 mΩ, against 62° to 65° on the schematic. The bottom plates of Cc and
its copy add 0.24 pF from Z and from ZR to VSS, and the interleaved columns 87 fF from Z to ZR. With
0.7 MΩ of R_z at 50 mA they put a pole near the 0.8 MHz crossover. Runs of the slow deck on edited
copies of the extracted netlist gave 53.0° without those three capacitors, 48.6° with R_s scaled
back to 600 kΩ, and 54.9° with R_s at 600 kΩ and Cc halved.

Drawn again with R_s of 600 kΩ and R_fix of 2.4 MΩ, the extracted network gave 46.6° at slow and
40.2° at ss, −40 °C and 5.5 V, both at 50 mA. Copies of that netlist with R_s scaled to 400 kΩ and
R_fix to 3 MΩ gave 58.8° and 51.7° there.

Fix
---

Mz and its replica are W/L = 250 (20 fingers of 12.5 µm, L = 1 µm) and Cc and its copy are 30 pF.
R_s and its copy are 400 kΩ, so that R_z at heavy load stays near 0.35 MΩ and the pole of Z's
parasitic capacitance stays well above the crossover. R_fix and its copy are 3 MΩ, so that R_z at
10 µA stays above the 1 MΩ that the block's own row asks (1.025 MΩ at slow on the schematic) even
though Mz already conducts there. The project's configuration holds two crossing rows on the
extracted netlists, ``pm_cold_high_supply`` (ss, −40 °C, 5.5 V) and ``pm_hot_low_supply`` (ff,
85 °C, 2.7 V). Figures at every crossing are in ``doc/crossings.rst``.

Still open
----------

``pm_cold_high_supply`` is met on the schematic (61.1° at 30 µA) but not after extraction, where
the ``signoff sim`` run of ``stab`` gave 42.1° at 30 µA and 10 mΩ. Mz is weak there and R_z is
1.32 MΩ, so the 0.24 pF from Z to VSS and the 87 fF from Z to ZR put a pole near 360 kHz, four
times the crossover. Runs of that deck on edited copies of the extracted netlist gave:

.. list-table::
   :header-rows: 1

   * - Copy
     - Phase margin at 30 µA
   * - as extracted
     - 42.1°
   * - capacitance of Z and ZR to VSS and to each other halved (as a stacked MIM would give)
     - 46.3°
   * - those capacitances removed
     - 51.6°
   * - Z to ZR coupling removed
     - 45.5°
   * - bottom plates moved from Z to EAO
     - 43.0°
   * - Cc and its parasitic capacitance halved
     - 43.9°, and 41.4° at ff, 85 °C, 2.7 V, 10 µA

A lower R_z at that point needs a stronger Mz, but at 2.7 V and −40 °C Mz is already 1.0 MΩ at 10 µA
while at 5.5 V it is 1.7 MΩ at 30 µA, so every Mz that lowers the second takes R_z at 10 µA at the
slow corner under the block row's 1 MΩ (0.99 MΩ with W/L = 350 and R_s of 500 kΩ). The row stays in
``signoff/pending`` with its figure.

Since then
----------

The three attempts in ``notes/attempts/`` were judged against the tracking network's own row
``rz_light``, not a row of the specification, so they did not show the row out of reach. The row has
left the configuration, and ``signoff/swaytrack_range.toml`` holds the phase margin over the whole
range. The redesign that meets it is in ``range_phase_margin.rst``.
