pm_cold_high_supply, attempt 2: lower series floor, drawn
=========================================================

Change
  The tracking network drawn with R_s of 600 kΩ and R_fix of 2.4 MΩ (Mz of W/L = 250, Cc of 30 pF),
  after the first drawn network (R_s of 1 MΩ) gave 35.1° to 36.5° at 50 mA at the three corners.

Run
  ``signoff sim`` of ``stab`` on the extracted netlist at the slow corner and at ss, −40 °C and 5.5 V,
  samples 0, 10 mΩ.

Figure
  46.6° at slow and 40.2° at ss, −40 °C and 5.5 V, both at 50 mA. Edited copies of that netlist with
  R_s scaled to 400 kΩ and R_fix to 3 MΩ gave 58.8° and 51.7° there, which led to attempt 3.

Why it was not kept
  The bottom plates of Cc and its copy put 0.24 pF on Z and ZR, and with R_z of 0.7 MΩ at 50 mA
  that node formed a pole near the crossover.
