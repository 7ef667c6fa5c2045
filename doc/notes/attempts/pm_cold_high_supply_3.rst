pm_cold_high_supply, attempt 3: the network as built
====================================================

Change
  The tracking network as built: Mz of W/L = 250, R_s of 400 kΩ, R_fix of 3 MΩ, Cc of 30 pF, with the
  supply filter that Mz and both R_fix strings return to.

Run
  The sign-off run of ``signoff/swaytrack.toml`` (extracted EA, buffer and tracking network), and
  ``signoff sim`` of ``stab`` on edited copies of its extracted netlist at ss, −40 °C and 5.5 V.

Figure
  42.1° at 30 µA and 10 mΩ as extracted, the best figure. The edited copies gave 46.3° with the
  capacitance of Z and ZR to VSS and to each other halved, 51.6° with it removed, 45.5° with the Z to
  ZR coupling removed, 43.0° with the bottom plates moved from Z to EAO, and 43.9° with Cc and its
  parasitic capacitance halved (41.4° at ff, 85 °C, 2.7 V and 10 µA).

Why it stayed open
  At 30 µA and 5.5 V, −40 °C, Mz is weak and R_z is 1.32 MΩ, so the parasitic capacitance of Z and
  ZR puts a pole near 360 kHz, four times the crossover. Lowering R_z there needs a stronger Mz,
  which takes R_z at 10 µA at the slow corner under the block row's 1 MΩ (attempt 1). Halving the
  parasitic capacitance, worth 4° in the copies, would need Cc stacked on the kit's second MIM
  layer (``cap_mim_m3_2``), which has not been drawn. The schematic meets the row with 61.1°.
