pm_cold_high_supply, attempt 1: stronger Mz on the schematic
============================================================

Change
  Mz of W/L = 350 with Cc of 30 pF and R_s of 1 MΩ, before the tracking network was drawn.

Run
  ``signoff sim`` of ``stab`` on a copy of the schematic netlists at the crossing corners, samples 0,
  10 mΩ, 10 µA to 50 mA.

Figure
  46.3° least, at ff with high passives, −40 °C, 5.5 V and 100 µA.

Why it was not kept
  A Mz strong enough to lower R_z at 5.5 V and −40 °C takes R_z at 10 µA at the slow corner under the
  1 MΩ of the tracking network's block row (0.99 MΩ with W/L = 350 and R_s of 500 kΩ), and the
  figure was on the schematic, which extraction later lowered by 20° and more.
