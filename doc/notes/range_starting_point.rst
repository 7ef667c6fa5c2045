The specified range before the redesign
=======================================

``signoff/swaytrack_range.toml`` holds the specification's phase margin and PSRR rows over every
process of the kit (tt, ss, ff, sf, fs), each with the passives low and high, and tt with typical
passives, at 2.7 and 5.5 V and at −40 and 85 °C, on the extracted EA, buffer and tracking network.
It also holds the EA's and the tracking network's own block rows there. Its first run,
``signoff run signoff/swaytrack_range.toml`` on the working tree of commit 81111c9 with the new
configuration added and nothing else changed, ended SIGNOFF FAIL in 5 min 2 s on 8 cores
(31 min 47 s of processor time, 968 runs).

.. list-table::
   :header-rows: 1

   * - Row
     - 2.7 V, −40 °C
     - 2.7 V, 85 °C
     - 5.5 V, −40 °C
     - 5.5 V, 85 °C
   * - ``range_pm`` (≥ 45°)
     - 56.9° (ff high, 50 mA)
     - 53.1° (fs low, 30 µA)
     - **26.8°** (ff low, 100 µA)
     - 53.5° (ff high, 50 mA)
   * - ``range_psrr_1k`` (≥ 55 dB)
     - 63.4 dB
     - 62.5 dB
     - 63.0 dB
     - 62.3 dB
   * - ``range_psrr_100k`` (≥ 26 dB)
     - 48.8 dB
     - 48.9 dB
     - 51.4 dB
     - 50.7 dB
   * - ``range_ea_gain`` (≥ 70 dB)
     - 80.6 dB
     - 80.6 dB
     - **68.2 dB** (sf high)
     - **67.2 dB** (sf high)
   * - ``range_rz_light`` (1 to 2 MΩ)
     - 0.86 to 1.40 MΩ
     - 0.70 to 1.02 MΩ
     - 1.61 to 2.67 MΩ
     - 1.19 to 1.84 MΩ

Each cell is the worst over the corners, loads and ESR values of that supply and temperature, 10 mΩ
where the ESR is not named. 52 of the 792 phase-margin points were under 45°, every one of them at
5.5 V and −40 °C between 10 µA and 300 µA. Every corner at that pairing was under 45° at 30 µA,
from 28.5° at ff with high passives to 42.1° at ss with high passives. The PSRR rows held everywhere
with at least 7 dB to spare. R_z at 10 µA doubled from 2.7 to 5.5 V at every corner and rose by
about 30 % from 85 to −40 °C. The EA's gain fell under 70 dB at 5.5 V in 11 of 22 points.

The EA was mended first (``ea_gain_range.rst``), and the loop after it (``range_phase_margin.rst``).
