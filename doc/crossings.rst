Crossings of the specification's ranges
=======================================

The three sign-off corners pair slow devices with high passives at 2.7 V and −40 °C, and fast
devices with low passives at 5.5 V and 85 °C. The specification's ranges allow the other pairings as
well, so every bench of the regulator and of the drawn blocks was run once at six more corners.
``make crossings`` runs them from ``crossings/swaytrack_crossings.toml``, which adds the corners
below to the sign-off configuration, with the EA, buffer and tracking network extracted and without
mismatch samples.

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
``make crossings JOBS=4`` run on commit 2d8301e, before reverse blocking and the drawn pass device
(5 min 28 s on 4 cores, which other runs shared), with the EA, buffer and tracking network extracted
and the bias, pass device and divider on the schematic. The crossings have not been run since. ``rz_light`` gives the one value at 10 µA.
The ``drop`` bench sets its own supply and runs at −40 and 85 °C, and the ``iq`` row is a
typical-corner row of the specification that is shown here for reference.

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
     - 68.7
     - 63.5
     - 68.5
     - 66.5
     - 66.7
     - 68.3
   * - ``undershoot`` (mV)
     - ≤ 120
     - 26
     - 42.5
     - 33.6
     - 41.7
     - 25.1
     - 35.2
   * - ``recovery`` (µs)
     - ≤ 20
     - 7.99
     - 9.73
     - 7.1
     - 9.1
     - 7.9
     - 12.8
   * - ``psrr_1k`` (dB)
     - ≥ 55
     - 64.3
     - 64.7
     - 66.9
     - 66.1
     - 62.5
     - 61.8
   * - ``psrr_100k`` (dB)
     - ≥ 26
     - 49.8
     - 45.2
     - 45.4
     - 45.9
     - 49.1
     - 48.7
   * - ``dropout`` (mV)
     - ≤ 300
     - 235.3
     - 207.5
     - 243.9
     - 243.9
     - 201.4
     - 201.4
   * - ``iq`` (µA)
     - ≤ 60 at tt
     - 24.7
     - 36.8
     - 32.1
     - 42.2
     - 24.1
     - 31.7
   * - ``startup_settle`` (µs)
     - ≤ 200
     - 141.6
     - 102.5
     - 96.1
     - 98.1
     - 150.2
     - 159.2
   * - ``startup_overshoot`` (%)
     - ≤ 5
     - 0
     - 0.0068
     - 0.00058
     - 0.0053
     - 0
     - 0.0068
   * - ``bias_startup`` (µA)
     - ≥ 0.5
     - 1.61
     - 2.94
     - 1.96
     - 3.27
     - 1.48
     - 2.32
   * - ``restart_settle`` (µs)
     - ≤ 200
     - 140.6
     - 102.5
     - 98.3
     - 98.3
     - 149.2
     - 159.2
   * - ``restart_overshoot`` (%)
     - ≤ 5
     - 0.0063
     - 0.004
     - 0.00064
     - 0.0031
     - 0.0063
     - 0.0082
   * - ``line_deviation`` (mV)
     - ≤ 120
     - 17.8
     - 19.1
     - 17.5
     - 17.2
     - 18.9
     - 19.5
   * - ``line_softstart`` (mV)
     - ≤ 10
     - 3.29
     - 4.4
     - 4.11
     - 4.11
     - 3.51
     - 3.5
   * - ``ea_gain`` (dB)
     - ≥ 70
     - 84
     - 81.3
     - 84.5
     - 82.3
     - 82.7
     - 81.1
   * - ``pg_pole`` (kHz)
     - ≥ 100
     - 209
     - 218.6
     - 289.6
     - 243.1
     - 184.5
     - 162.8
   * - ``rz_light`` (MΩ)
     - 0.9 to 1.8
     - 1.25
     - 1.24
     - 1.09
     - 1.23
     - 1.38
     - 1.65

The accuracy rows are judged on mismatch samples and are left out of a run without samples. Every
row is met at every crossing. The phase margin, the PSRR, the EA's gain and R_z at 10 µA are also
held in CI over every process, both passive ends and both supply and temperature ends by
``signoff/swaytrack_range.toml``.

What the crossings changed
--------------------------

The first run, with the first tracking network and on the schematic, gave a phase margin of 36.7° at
``slow_5v5`` (100 µA) and, with doubled EA currents, 7.8° at ``ff_high_cold``
(``notes/crossing_phase_margin.rst``). Once the core was extracted, 5.5 V and −40 °C fell under 45°
at every process (``notes/range_starting_point.rst``), which led to the redrawn tracking network of
``notes/range_phase_margin.rst``. The EA's gain under 70 dB at 5.5 V was mended by the cascode wells
of ``notes/ea_gain_range.rst``. The first extracted run of ``make crossings`` gave no PG pole at
``ff_high_hot``, because the bench's servo settled on a false operating point
(``notes/buf_pole_servo.rst``). The figures above are from a run after that fix, with the 2 MΩ, 15
pF soft start and the tracking network drawn within its area row (``notes/ea_area.rst``,
``notes/trk_area.rst``).

Reverse block at the crossings
------------------------------

The reverse block's shortest benches were run once at the six crossings on the design of commit
80fef8a, outside CI, with the EA, buffer, tracking network and pass device extracted:
``signoff sim crossings/swaytrack_crossings.toml reverse --corner ... --samples 0`` and the same
for ``rev_trip`` with 30 mismatch samples. Every reverse row was met at every crossing.

.. list-table::
   :header-rows: 1

   * - Row
     - Limit
     - Worst at the crossings
     - Where
   * - ``reverse_peak``
     - ≤ 20 mA
     - 14.57 mA
     - ``ff_high_cold``, 50 mA
   * - ``reverse_junction``
     - ≤ 0.3 V
     - 0.113 V
     - ``ff_high_hot``, 10 µA
   * - ``reverse_rest``
     - ≤ 1 µA
     - 7.25 nA
     - ``ff_high_hot``, 10 µA
   * - ``reverse_trip_mismatch``
     - 5 to 20 mV
     - 6.93 to 17.92 mV
     - ``slow_5v5`` and ``fast_2v7``, 180 samples
   * - ``reverse_release_mismatch``
     - ≥ 0 mV
     - 2.33 mV
     - ``slow_5v5``, sample 23

The trip bench holds the input at 1.8 V, so a crossing that differs from a sign-off corner only in
its supply gives that corner's trip.
