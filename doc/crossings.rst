Crossings of the specification's ranges
=======================================

The three sign-off corners pair slow devices with high passives at 2.7 V and −40 °C, and fast
devices with low passives at 5.5 V and 85 °C. The specification's ranges allow the other pairings as
well, so every bench of the regulator and of the drawn blocks was run once at six more corners.
``make crossings`` runs them from ``crossings/swaytrack_crossings.toml``, which adds the corners
below to the sign-off configuration, on the schematic netlists and without mismatch samples.

.. list-table::
   :header-rows: 1

   * - Name
     - Devices
     - Resistors and capacitors
     - Supply
     - Temperature
   * - ``slow_5v5``
     - ss
     - high
     - 5.5 V
     - −40 °C
   * - ``fast_2v7``
     - ff
     - low
     - 2.7 V
     - 85 °C
   * - ``ss_low_cold``
     - ss
     - low
     - 2.7 V
     - −40 °C
   * - ``ss_low_hot``
     - ss
     - low
     - 2.7 V
     - 85 °C
   * - ``ff_high_cold``
     - ff
     - high
     - 5.5 V
     - −40 °C
   * - ``ff_high_hot``
     - ff
     - high
     - 5.5 V
     - 85 °C

Figures
-------

Each figure is the worst over the row's conditions at that corner (loads, ESR, edges), from the
``make crossings`` run on commit 69e0eca, on the schematic. The ``drop`` bench sets its own supply,
and the ``iq`` row is a typical-corner row of the specification that is shown here for reference.

.. list-table::
   :header-rows: 1

   * - Row
     - Limit
     - slow_5v5
     - fast_2v7
     - ss_low_cold
     - ss_low_hot
     - ff_high_cold
     - ff_high_hot
   * - ``function`` (V)
     - 1.746 to 1.854
     - 1.796
     - 1.794
     - 1.797
     - 1.795
     - 1.795
     - 1.792
   * - ``pm`` (°)
     - ≥ 45
     - 61.1
     - 55.0
     - 70.7
     - 53.4
     - 46.8
     - 74.5
   * - ``undershoot`` (mV)
     - ≤ 120
     - 19.7
     - 33.0
     - 26.0
     - 32.4
     - 18.8
     - 26.5
   * - ``recovery`` (µs)
     - ≤ 20
     - 5.15
     - 8.99
     - 6.10
     - 8.37
     - 4.40
     - 10.7
   * - ``psrr_1k`` (dB)
     - ≥ 55
     - 66.8
     - 67.7
     - 70.1
     - 69.2
     - 64.0
     - 63.1
   * - ``psrr_100k`` (dB)
     - ≥ 26
     - 55.1
     - 49.1
     - 49.9
     - 50.0
     - 53.8
     - 52.8
   * - ``dropout`` (mV)
     - ≤ 300
     - 231.9
     - 204.4
     - 239.7
     - 239.7
     - 198.8
     - 198.8
   * - ``iq`` (µA)
     - ≤ 60 at tt
     - 24.8
     - 35.8
     - 32.1
     - 41.8
     - 23.8
     - 30.8
   * - ``startup_settle`` (µs)
     - ≤ 200
     - 136.9
     - 99.2
     - 93.1
     - 94.8
     - 145.3
     - 153.9
   * - ``startup_overshoot`` (%)
     - ≤ 5
     - 0.0001
     - 0.016
     - 0.008
     - 0.017
     - 0
     - 0.006
   * - ``bias_startup`` (µA)
     - ≥ 0.5
     - 1.61
     - 2.88
     - 1.95
     - 3.22
     - 1.48
     - 2.32
   * - ``restart_settle`` (µs)
     - ≤ 200
     - 136.1
     - 98.7
     - 94.7
     - 94.7
     - 144.4
     - 153.7
   * - ``restart_overshoot`` (%)
     - ≤ 5
     - 0.005
     - 0.019
     - 0.011
     - 0.017
     - 0.005
     - 0.008
   * - ``line_deviation`` (mV)
     - ≤ 120
     - 8.68
     - 11.4
     - 9.53
     - 10.2
     - 9.65
     - 10.2
   * - ``line_softstart`` (mV)
     - ≤ 10
     - 1.99
     - 2.74
     - 2.51
     - 2.52
     - 2.17
     - 2.16
   * - ``ea_gain`` (dB)
     - ≥ 70
     - **69.49**
     - 83.21
     - 85.64
     - 84.36
     - 70.30
     - **69.08**
   * - ``pg_pole`` (kHz)
     - ≥ 100
     - 218.9
     - 226.8
     - 300.1
     - 252.5
     - 193.2
     - 170.1
   * - ``rz_light`` (MΩ)
     - 1 to 2
     - 1.99
     - **0.85**
     - **0.85**
     - **0.70**
     - **2.65**
     - 1.84

The accuracy rows are judged on mismatch samples and are left out of a run without samples. The
``pm_cold_high_supply`` and ``pm_hot_low_supply`` rows of the configuration repeat ``pm`` at two of
these crossings on the extracted netlists at every sign-off run.

What the crossings changed
--------------------------

The first run, with the first tracking network, gave a phase margin of 36.7° at ``slow_5v5``
(100 µA) and, with doubled EA currents, 7.8° at ``ff_high_cold``. Mz, Cc, R_s and R_fix were
resized (see ``notes/crossing_phase_margin.rst``), and the two crossings that moved the phase
margin most became rows of the configuration. After extraction ``pm_cold_high_supply`` is still
short, and stands in ``signoff/pending``.

Two block rows are missed at crossings and are listed in ``signoff/pending``. The EA's gain falls
under 70 dB at 5.5 V with high passives, because its PMOS cascodes lose output resistance at high
drain voltage (``notes/ea_gain_bleed.rst``). R_z at 10 µA leaves the 1 to 2 MΩ of the tracking
network's row at four crossings, because Mz follows the pass device's source-gate voltage, which
moves with the supply and temperature. The phase margin holds at every crossing on the schematic.
