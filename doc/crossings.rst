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
``make crossings`` run on commit f4164ec (37 min 49 s of processor time, 5 min 2 s on 8 cores),
with the EA, buffer and tracking network extracted and the bias, pass device and divider on the
schematic. ``rz_light`` gives the one value at 10 µA. The ``drop`` bench sets its own supply and
runs at −40 and 85 °C, and the ``iq`` row is a typical-corner row of the specification that is shown
here for reference.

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
     - 1.794
     - 1.792
   * - ``pm`` (°)
     - ≥ 45
     - 68.3
     - 63.6
     - 68.8
     - 66.6
     - 66.4
     - 68.6
   * - ``undershoot`` (mV)
     - ≤ 120
     - 25.6
     - 41.8
     - 33
     - 41
     - 24.6
     - 34.6
   * - ``recovery`` (µs)
     - ≤ 20
     - 7.95
     - 9.66
     - 7.04
     - 9.04
     - 7.86
     - 12.8
   * - ``psrr_1k`` (dB)
     - ≥ 55
     - 65.7
     - 66.4
     - 68.7
     - 67.8
     - 63.7
     - 63
   * - ``psrr_100k`` (dB)
     - ≥ 26
     - 50.7
     - 46.1
     - 46.2
     - 46.7
     - 50
     - 49.6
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
     - 24.8
     - 36.8
     - 32.1
     - 42.2
     - 24.3
     - 32.1
   * - ``startup_settle`` (µs)
     - ≤ 200
     - 142.6
     - 103.1
     - 96.61
     - 98.65
     - 151.3
     - 160.3
   * - ``startup_overshoot`` (%)
     - ≤ 5
     - 0
     - 0.0065
     - 0.002
     - 0.005
     - 0
     - 0.0057
   * - ``bias_startup`` (µA)
     - ≥ 0.5
     - 1.61
     - 2.93
     - 1.97
     - 3.25
     - 1.48
     - 2.32
   * - ``restart_settle`` (µs)
     - ≤ 200
     - 141.5
     - 103.1
     - 98.81
     - 98.88
     - 150.3
     - 160.3
   * - ``restart_overshoot`` (%)
     - ≤ 5
     - 0.006
     - 0.0039
     - 0.00061
     - 0.003
     - 0.0058
     - 0.0073
   * - ``line_deviation`` (mV)
     - ≤ 120
     - 16.6
     - 17.5
     - 16
     - 15.7
     - 17.6
     - 18.2
   * - ``line_softstart`` (mV)
     - ≤ 10
     - 2.44
     - 3.27
     - 3.05
     - 3.05
     - 2.6
     - 2.6
   * - ``ea_gain`` (dB)
     - ≥ 70
     - 83.96
     - 81.32
     - 84.46
     - 82.31
     - 82.7
     - 81.08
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

The first run, with the first tracking network and on the schematic, gave a phase margin of 36.7°
at ``slow_5v5`` (100 µA) and, with doubled EA currents, 7.8° at ``ff_high_cold``
(``notes/crossing_phase_margin.rst``). Once the core was extracted, 5.5 V and −40 °C fell under 45°
at every process (``notes/range_starting_point.rst``), which led to the redrawn tracking network of
``notes/range_phase_margin.rst``. The EA's gain under 70 dB at 5.5 V was mended by the cascode wells
of ``notes/ea_gain_range.rst``. The first extracted run of ``make crossings`` gave no PG pole at
``ff_high_hot``, because the bench's servo settled on a false operating point
(``notes/buf_pole_servo.rst``). The figures above are from the run after that fix.
