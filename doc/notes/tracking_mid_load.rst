Phase margin at mid loads with the first tracking network
=========================================================

The first tracking network had two Mz devices of W = 8 µm and L = 20 µm in series, R_fix of
1.5 MΩ and Cc of 10 pF. The first-cut ``signoff sim`` runs of ``stab`` (samples 0) gave a phase
margin of 23° to 48° from 100 µA to 3 mA and a second crossover at 10 µA.

Cause
-----

The long Mz string stayed far above R_fix until several milliamperes, so R_z sat at R_fix over
the middle of the load range. The zero was then fixed while the output pole and the crossover moved
with the load, and it fell far below the crossover at the mid loads. Halving R_fix to 0.75 MΩ mended
the mid loads, but the phase margin at 10 µA and the fast corner fell to 26°.

Fix
---

Mz became one device of W/L = 35 (W = 35 µm, L = 1 µm), so that it falls to about R_fix near
100 µA and tracks the load above it. A 600 kΩ res_high_po in series with Mz floors R_z near 0.45 MΩ
at 50 mA, where Mz alone would fall 500:1. R_fix went to 2 MΩ and Cc to 15 pF to hold the light-load
zero. The replica branch carries the same devices. The ``stab`` bench prints R_z at each load from
the operating point, 1.70 MΩ at 10 µA down to 0.46 MΩ at 50 mA at the typical corner in the
sign-off run on commit adfb342.
