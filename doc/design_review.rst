Design review
=============

The plan was reviewed before design work by working concrete cases at the worst corner. The six
findings below were fixed in the plan, and the circuit follows those fixes except where the table
says otherwise. A second reading of the plan and the specification gave three more cases, listed
after them.

Every figure below comes from the schematic sign-off run ``signoff run signoff/swaytrack.toml`` on
commit adfb342 in a fresh clone (30 mismatch samples for the accuracy rows, none elsewhere), unless
the row names another run.

Findings of the plan review
---------------------------

.. list-table::
   :header-rows: 1
   :widths: 4 30 12 30 24

   * - #
     - Failing case
     - Severity
     - Fix
     - Covering run and figure
   * - 1
     - At 10 µA the buffer's diode alone sets the PG conductance, and the PG pole falls below the
       crossover. Phase margin 1° to 31° at 10 µA.
     - blocks ``pm``
     - R_N of 150 kΩ (res_high_po) from VIN to PG in ``swaytrack_buf``, mirror ratio 165.
     - ``stab`` at every load and ESR, every corner. Least phase margin 71.6° (tt), 73.1° (slow),
       66.4° (fast), each at 10 µA and 10 mΩ.
   * - 2
     - R_z of an unbounded Mz spans 500:1 over the load range where the loop needs about 15:1, so no
       single Mz size keeps the phase margin.
     - blocks ``pm`` at one end of the load range
     - R_fix of 2 MΩ bounds R_z at light load. Unlike the plan, a 600 kΩ resistor in series with a
       single Mz of W/L = 35 also floors R_z at heavy load (see ``notes/tracking_mid_load.rst``).
     - ``stab`` prints R_z from the operating point: 1.70 to 0.46 MΩ (tt), 1.77 to 0.49 MΩ (slow),
       1.70 to 0.42 MΩ (fast) from 10 µA to 50 mA. Stretch row of 55° met at every corner.
   * - 3
     - Cc returns to VIN through Mz, so supply ripple reaches EAO. 53.5 dB at 1 kHz at slow, 15 to
       21 dB at 100 kHz at tt.
     - blocks ``psrr_1k`` and ``psrr_100k``
     - EA tail of 6 µA, a replica of the Mz branch into the mirror input EAX, mirror ratio 165.
     - ``psrr`` at every corner and ESR. 1 kHz: least 65.9 dB (fast). 100 kHz: least 48.1 dB (slow).
   * - 4
     - With VREF present and FB at zero during the supply ramp, the EA saturates and VOUT follows
       VIN to about 2.6 V.
     - blocks ``startup_overshoot`` and ``startup_settle``
     - Soft-start RC (1.5 MΩ, 20 pF) in front of the input pair, with EAO held low below the pair's
       common-mode range. The reset of case 1 below completes it.
     - ``start`` at both loads, every corner. Overshoot at most 0.0018 % (fast), settling at most
       145.0 µs (slow, 36 Ω).
   * - 5
     - ``recover_us`` taken against the final value after the back step fails by definition,
       because the back-step overshoot decays at about 0.1 mV/µs.
     - blocks ``recovery``
     - Recovery is timed from the up edge to staying within 1 % of the mean of the 50 mA plateau.
       The back step is reported only as ``overshoot_mv``.
     - ``tests/test_measure.py::test_step_figures_ignore_back_step_tail``, a synthetic step with a
       75 mV back-step tail decaying at 0.1 mV/µs, run with and without the tail. ``step``: at
       most 5.10 µs (slow, 10 mΩ).
   * - 6
     - At slow the bias gives a low tail current, so EAO slews slowly and the undershoot grows.
     - costs margin on ``undershoot``
     - EA tail of 6 µA, as in 3.
     - ``step`` at slow, 10 mΩ: 21.4 mV.

Cases of the second reading
---------------------------

.. list-table::
   :header-rows: 1
   :widths: 4 30 12 30 24

   * - #
     - Failing case
     - Severity
     - Fix
     - Covering run and figure
   * - 1
     - The soft-start capacitor is charged from VREF before VIN rises, so the soft start does
       nothing when the reference comes first. Held. With the reset removed from a copy of
       ``swaytrack_ea``, ``start`` at slow with no load ended at 2.42 V after 400 µs, and at 36 Ω
       overshot by 24 %. At tt it settled in 12.5 µs with no soft start acting.
     - blocks ``startup_overshoot`` and ``startup_settle`` at slow
     - A reset in ``swaytrack_ea`` discharges the soft-start capacitor and EAO at every VIN rise
       until the bias is up (see ``notes/soft_start_precharge.rst``). ``start`` holds VREF at
       1.2 V and starts from an operating point without ``uic``.
     - ``start`` as in 4 above. The project's own ``restart`` rows, a 100 µs drop-out of VIN with
       VREF held: settling at most 146.5 µs (slow, 36 Ω), overshoot at most 0.0018 % (fast).
   * - 2
     - Taking the end of the ``start`` transient as the final value lets a stuck overshoot pass.
       Held for the plan, which did not define the final value.
     - hides a failure of ``startup_overshoot``
     - The final value is the regulated output of a separate operating point at the same supply,
       load and corner. An output that ends outside 3 % of it gives no figure.
     - ``tests/test_measure.py::test_start_stuck_overshoot_is_not_final`` (2.0 V decaying at
       3 mV/ms against 1.8 V). The slow run without the reset in case 1 gave no figure, as
       intended.
   * - 3
     - A signed model error passes however pessimistic the model is, because the row has only a
       maximum.
     - would hide a failure of ``model_agreement``
     - The model is not built yet. Its error is to be the absolute difference in dB, with a
       missing or non-finite side failing, and tested with the model 3 dB above and below the
       transistors. The rule stands in ``signoff/pending``.
     - none yet, listed in ``signoff/pending``

Review of the first circuit
---------------------------

The first circuit met every binding row on the schematic at tt, slow and fast. Its review gave
the first four cases below. The others came up while the corners were closed, the crossings run
and the EA, buffer and tracking network drawn. Several of them changed the architecture: the EA's
bleed is cascoded, the tracking network has a larger Mz, Cc of 30 pF instead of about 10 pF, R_z
from about 0.35 MΩ at 50 mA to 1 to 1.5 MΩ at 10 µA, and a filtered supply return.

Figures in this table come from the sign-off run ``signoff run signoff/swaytrack.toml`` on commit
e1aa295 in a fresh clone, with the EA, buffer and tracking network extracted and the bias, pass
device and divider on the schematic, unless the row names another run.

.. list-table::
   :header-rows: 1
   :widths: 4 30 12 30 24

   * - #
     - Failing case
     - Severity
     - Fix
     - Covering run and figure
   * - 1
     - ``swaytrack_trk`` had no ``vss`` port. Once drawn, its guard ring, resistor bodies and
       substrate would form a floating inner net of the extracted netlist, which LVS does not
       report.
     - hides a floating substrate after extraction
     - A ``vss`` port, connected at the top level. The resistor bodies sit on the substrate and are
       tied to ``vss`` in the schematic, and the layout rings the resistor array with a ``vss``
       substrate tie.
     - ``signoff run signoff/swaytrack_trk.toml``: LVS matches all seven ports. In the extracted
       netlist every net reaches a device, all 88 resistor bodies are on ``vss`` and the Mz wells
       on ``vinf``. ``stab`` and ``psrr`` on it: least phase margin 58.6° (slow, 50 mA, 10 mΩ),
       PSRR at least 64.8 dB at 1 kHz and 50.7 dB at 100 kHz.
   * - 2
     - A supply step of 3.3 to 5.5 V in 100 ns at tt lifted ``rst`` to 1.02 V through the 0.2 pF
       kick capacitor, the soft-start node fell 3.6 mV and VOUT dipped 12.7 mV for about 600 µs.
     - costs line transient and output accuracy
     - The sink on ``rst`` is six unit sinks (see ``notes/reset_refire.rst``).
     - The ``line`` bench with the project's rows ``line_softstart`` (at most 10 mV) and
       ``line_deviation`` (at most 120 mV, the specification's bar for a full-range load step):
       3.24 mV (fast, 100 ns, 50 mA) and 11.9 mV (fast, 1 µs, 50 mA). ``rst`` rises to at most
       64.8 mV. Start-up and restart rows as in the README.
   * - 3
     - Start-up inrush: the soft start acts only once its RC passes the input pair's common-mode
       threshold, so the output jumps by about 1.4 V in about 10 µs.
     - no row; the datasheet must give it
     - None in this release. ``start`` prints the peak supply current ``iin_peak_ma``.
     - ``start`` with the 10 µs ramp: 270 mA with no load and 274 mA at 36 Ω (tt), 191 and 193 mA
       (slow), 425 and 436 mA (fast).
   * - 4
     - PSRR rests on the replica branch and the mirror, and the start-up on the reset's pull-up
       against its sink and on the bias start-up, but no row had mismatch samples.
     - could hide a failure of ``psrr_1k``, ``psrr_100k`` and the start-up rows
     - The project's rows ``psrr_1k_mismatch``, ``psrr_100k_mismatch``,
       ``startup_settle_mismatch``, ``startup_overshoot_mismatch`` and ``bias_startup_mismatch``,
       30 fixed-seed samples at each corner, every sample held to the specification's limit.
     - Worst samples: 57.97 dB at 1 kHz (fast), 48.42 dB at 100 kHz (fast), settling 153.8 µs
       (slow, 36 Ω), overshoot 0.016 % (fast), bias 0.925 µA (slow).
   * - 5
     - At the crossings, Mz follows the pass device's source-gate voltage, which falls at a high
       supply. At ss, −40 °C and 5.5 V the first network gave 36.7° at 100 µA, and with doubled EA
       currents 7.8° at ff with high passives.
     - blocks ``pm`` at the crossings
     - Mz of W/L = 250, Cc of 30 pF, R_fix of 3 MΩ (see ``notes/crossing_phase_margin.rst``). Two
       crossings became rows of the configuration.
     - ``make crossings`` (schematic): least 46.8° (ff, high passives, 5.5 V, −40 °C, 30 µA).
       Extracted: ``pm_hot_low_supply`` 54.5°, ``pm_cold_high_supply`` 42.1°, which is listed in
       ``signoff/pending``.
   * - 6
     - Extraction adds 0.24 pF from Z to VSS (Cc's bottom plates) and 87 fF from Z to ZR. With
       R_z of 0.7 MΩ at 50 mA the pole sat near the crossover: 35.1° at slow, 50 mA.
     - blocks ``pm`` after extraction
     - R_s of 400 kΩ, so R_z at 50 mA is about 0.35 MΩ.
     - ``stab`` extracted: least 58.6° over the three corners (slow, 50 mA, 10 mΩ).
   * - 7
     - A falling supply step draws ΔV / R_z out of Cc and its replica, more than the mirror's
       4 µA, and the mirror cuts off: 163.1 mV at slow, 50 mA with the first network, 460.9 mV
       with R_s of 400 kΩ.
     - blocks the project's ``line_deviation``
     - Mz, its replica and both R_fix strings return to a filtered supply (2 MΩ, 10 pF) with no
       DC current (see ``notes/line_step_dip.rst``).
     - ``line_deviation``: 11.9 mV (fast, 1 µs, 50 mA).
   * - 8
     - The plain bleed on EAO took 2.1 dB of the EA's gain at ff and 85 °C: 69.37 dB against the
       architecture's 70 dB.
     - blocks the EA's own row ``ea_gain``
     - The bleed is cascoded (see ``notes/ea_gain_bleed.rst``).
     - ``signoff run signoff/swaytrack_ea.toml``: 83.60, 81.94 and 71.05 dB extracted. At two
       crossings the gain is 69.1 and 69.5 dB, listed in ``signoff/pending``.

Review of the range
-------------------

The drawn core met every row at the three sign-off corners, but the specification allows any
process, 2.7 to 5.5 V and −40 to 85 °C, and the three corners never pair a high supply with the
cold. The cases below came from runs over that range and from one fresh review of the changed plan
(the tracking network's Mz, its gate divider and R_s, the EA's cascode wells and the stacked MIM
capacitors), which read only the specification, the architecture and the changes.

Figures in this table come from ``.ci/run`` in a fresh clone of commit f4164ec (``signoff run`` on
``signoff/swaytrack_range.toml`` and ``signoff/swaytrack.toml``), with the EA, buffer and tracking
network extracted and the bias, pass device and divider on the schematic, unless the row names
another run.

.. list-table::
   :header-rows: 1
   :widths: 4 30 12 30 24

   * - #
     - Failing case
     - Severity
     - Fix
     - Covering run and figure
   * - 1
     - At 5.5 V and −40 °C every process gave under 45° between 30 µA and 100 µA on the extracted
       core, down to 26.8° at ff with low passives and 100 µA. Mz's gate on PG lost the pass
       device's drain-induced barrier lowering (about 16 mV/V), and its L of 1 µm made it weakest in
       the cold, so R_z at 10 µA doubled from 2.7 to 5.5 V (``notes/range_starting_point.rst``).
     - blocks ``pm``
     - Mz and its replica are four PMOS in series at the pass device's L of 0.5 µm, their gates on a
       divider 2 % of the way from PG to VOUT, and R_s is 300 kΩ (``notes/range_phase_margin.rst``).
       The range is held by ``signoff/swaytrack_range.toml`` over 11 process and passive corners,
       both supply ends and both temperature ends.
     - ``range_pm``: least 62.4° (fs with low passives, 2.7 V, 85 °C, 100 µA, 10 mΩ) over 792 points, stretch of 55° met everywhere. ``pm``
       at the three corners: least 65.6° (fast, 100 µA, 10 mΩ).
   * - 2
     - The three attempts recorded for ``pm_cold_high_supply`` turned down a stronger Mz because
       R_z at 10 µA would fall under the 1 MΩ of the tracking network's own row ``rz_light``, which
       is the project's estimate and not a row of the specification.
     - would let a binding row stand unmet at a release
     - The ``out_of_reach`` key is gone. The row and its twin ``pm_hot_low_supply`` left the main
       configuration, because ``range_pm`` covers both crossings. The attempt records stay in
       ``notes/attempts/`` as the history of the first network.
     - ``range_pm`` as in 1, at ss with high passives, 5.5 V and −40 °C: least 68.3° (50 mA, 10 mΩ).
   * - 3
     - VIN pulled from 3.3 V to 0 in 10 µs with 10 µA of load and the reference held: the output
       capacitor discharges into VIN through the pass device's channel and drain–well junction.
       In silicon that junction is the emitter of a vertical PNP into the substrate.
     - reliability, no row of the specification
     - None in this release. The datasheet states the figures. Reverse blocking, or a well switched
       to the higher of VIN and VOUT, comes with the pass device's layout.
     - ``make reverse`` on commit 814e48b (same circuits): peak reverse current 162 mA at tt and 187 mA at fast, both at 10 µA, peak VOUT − VIN 1.72 V (fast, 10 µA).
   * - 4
     - At 5.5 V the EA's gain fell to 67.2 dB (sf, high passives, 85 °C). The PMOS cascodes had
       their wells on VIN, and their impact-ionization current near 4 V loaded EAO.
     - blocks the EA's own row ``ea_gain``
     - Each cascode sits in a well of its own, tied to its source (``notes/ea_gain_range.rst``).
     - ``range_ea_gain``: least 80.5 dB (ff, high passives, 2.7 V, 85 °C) over 44 points.
   * - 5
     - R_z at 10 µA left the 1 to 2 MΩ of ``rz_light`` at 20 of 44 points of the range, from 0.70
       to 2.67 MΩ, with the first network.
     - blocks the tracking network's own row ``rz_light`` at the range
     - The redesign holds R_z at 10 µA between 1.02 and 1.65 MΩ, so the window moved with it to
       0.9 to 1.8 MΩ, still a factor of two, centred on the spread.
     - ``range_rz_light``: 1.02 to 1.65 MΩ over 44 points. ``signoff run signoff/swaytrack_trk.toml``: 1.301 to 1.378 MΩ at tt, slow and fast.
   * - 6
     - From the fresh review. Cc and its copy recharge through the supply filter after every supply
       change, and Mz's drive is off by VIN − VINF meanwhile. With the 2 MΩ filter VIN − VINF was
       still 1.0 to 1.4 V 200 µs after a 10 µs ramp to 5.5 V, and a 2 mA load step at 50 mA rang at
       about 450 kHz there, where the same step at 900 µs did not.
     - costs stability margin for about 0.5 ms after a supply change; no row fails
     - A 400 kΩ filter in place of 2 MΩ (``notes/supply_filter_lag.rst``).
     - A copy of ``start`` with the load step (``signoff sim`` on the extracted core of commit
       814e48b, tt, slow and fast, 5.5 and 2.7 V):
       VIN − VINF at 200 µs at most 0.38 V (slow, 5.5 V), and 12 mV at 400 µs, and no ringing. ``line_deviation`` at most 17.5 mV (fast, 100 ns, 50 mA).
   * - 7
     - From the fresh review. The architecture's 200 × 200 µm budget assumed capacitors of about
       10 pF. The loop needs 98 pF of MIM in all (Cc and its copy 30 pF each, soft start 20 pF,
       filter 10 pF, Cf 8 pF), which is about 24,500 µm² even stacked, and about 14 MΩ of
       res_high_po.
     - misses the architecture's core area
     - Every large MIM capacitor is stacked on both MIM layers. The core area is a goal of the main
       configuration and stands in ``signoff/pending`` with its figure.
     - ``core_area_um2``: 59,529 µm² against 40,000 (86,619 µm² before). The goal has since given
       way to one area row a block (see the review of the core area).
   * - 8
     - In a fresh clone ``make demo`` did not build the layout, so every run reported a missing
       ``build/layout/swaytrack_ea.gds`` and no row was measured.
     - the README's first command fails
     - ``make demo`` builds the layout, runs on every core and prints which netlist each cell had.
       ``.ci/run`` runs ``make demo`` as well as ``make test``.
     - ``.ci/run`` in a fresh clone of commit f4164ec: ``make demo`` printed its table.

The fresh review also checked and found sound: the quiescent current (the divider's current flows
into VOUT and replaces pass current), the divider's correction against the drain-induced barrier
lowering and its mismatch, the pole of ``gz`` near 3 MHz, which carries no signal because Mz has no
DC current, the no-load and reverse conditions, the PSRR match, which rests on R_s, R_fix and Cc
rather than the small Mz, the cascode wells, and the stacking, whose two MIM layers have the same
density and corners in the kit's models. It noted that the pass device's 20 µm fingers and Mz's
10 µm fingers fall in different model bins, about 10 mV apart in threshold. That offset is part of
the simulated design, which sizes Mz on it, and was not changed.

Review of the core area
-----------------------

The drawn EA, buffer and tracking network took 59,529 µm² against the architecture's 40,000 µm².
The area is now one row a block, at the architecture's budgets, and the cases below are those rows
and finding 13 of the plan's review, which bears on the soft start.

Figures in this table come from ``signoff run --release`` on every configuration in ``signoff/``
on commit e661120 (the release runs), with the EA, buffer and tracking network extracted and the
bias, pass device and divider on the schematic, unless the row names another run. All five
configurations ended SIGNOFF PASS.

.. list-table::
   :header-rows: 1
   :widths: 4 30 12 30 24

   * - #
     - Failing case
     - Severity
     - Fix
     - Covering run and figure
   * - 1
     - The EA took 137.92 × 114.30 µm (15,764 µm²), with the soft-start resistor in a band of its
       own beside the input pair and four capacitor columns of 20 pF.
     - misses ``area_ea`` (≤ 13,000 µm²)
     - A 2 MΩ, 15 pF soft start in three columns, its resistor under the capacitor's VSS plate
       (``notes/ea_area.rst``).
     - ``area_ea``: 11,969 µm² (113.46 × 105.49 µm). ``ea_gain`` at least 81.90 dB (fast),
       ``range_ea_gain`` at least 80.52 dB (ff high, 2.7 V, 85 °C).
   * - 2
     - The buffer, 13.79 × 35.14 µm.
     - within ``area_buf`` (≤ 600 µm²)
     - None needed.
     - ``area_buf``: 485 µm². ``pg_pole`` at least 208.9 kHz (tt).
   * - 3
     - The tracking network took 299.28 × 144.62 µm (43,280 µm²), with its 120 resistor segments
       and the Mz row beside five-unit MIM columns.
     - misses ``area_trk`` (≤ 26,400 µm²)
     - One MIM unit a column, 125 µm tall. The gate divider and Mz lie under the supply filter and
       Cf, whose terminals are swapped so that VOUT is on its outer plates. R_fix, R_s, the filter
       resistor and their copies lie under the first Cc and copy columns, interleaved, over metal2
       shields on EAO and EAX. Shields on VSS were tried and gave 2.2° less range margin
       (``notes/trk_area.rst``).
     - ``area_trk``: 26,041 µm² (193.47 × 134.60 µm). ``range_pm`` least 62.23° (fs low, 2.7 V,
       85 °C, 100 µA, 10 mΩ) over 792 points, 64.20° at 5.5 V and −40 °C. ``rz_light`` 1.301 to
       1.378 MΩ, ``range_rz_light`` 1.017 to 1.646 MΩ. Three blocks together: 38,495 µm².
   * - 4
     - Finding 13: at the same 30 µs, a larger soft-start resistor raises the line-step kick on
       the soft-start node, the supply ripple there and the resistor's noise.
     - margin on ``line_softstart``, ``psrr_1k_mismatch`` and the noise
     - 2 MΩ with 15 pF, chosen among 1.5 MΩ with 20 pF and 3 MΩ with 10 pF by the three figures on
       the schematic (``notes/soft_start_choice.rst``).
     - ``line_softstart`` at most 4.40 mV (fast, 100 ns, 50 mA) against 10 mV.
       ``psrr_1k_mismatch`` at least 60.27 dB (slow, sample 18 of 30). Output noise from the model
       bench's whole-circuit ``.noise`` at 10 mA and 3.3 V: 386 nV/√Hz at 1 kHz and 44.5 µV rms
       from 10 Hz to 100 kHz at tt (39.6 slow, 48.5 fast), against 42.7 µV rms at tt with 1.5 MΩ and
       20 pF in the ``.ci/run`` of commit f4164ec.

Review of reverse blocking and the drawn pass device
----------------------------------------------------

When the supply collapses under a charged output, the loop sits in dropout with PG near VSS, and
the output capacitor drained back into VIN at up to 187 mA. The block ``swaytrack_rev`` now holds
the pass device's and the buffer's n-well at the higher of VIN and VOUT and, once VOUT is 9 to 16 mV
above VIN (corner means), pulls PG to VOUT and EAO to VSS. The pass device is drawn and simulated
from its own extraction with the fingers merged. Findings 9 to 12 of the plan's review bear on this
stage. The change then had one fresh review, which read only the specification, the architecture
and the diff from commit 71e119d to a5bec8e, and gave the cases R1 to R3 below.

Figures in this table come from ``signoff run --release`` on every configuration in ``signoff/``
on commit 80fef8a (the release runs), with the EA, buffer, tracking network and pass device
extracted and the bias, divider and reverse block on the schematic, unless the row names another
run. The timed ``make test`` on the same commit gave the same figures.

.. list-table::
   :header-rows: 1
   :widths: 4 30 12 30 24

   * - #
     - Failing case
     - Severity
     - Fix
     - Covering run and figure
   * - 9
     - At fast and 50 mA, VOUT − VIN grows at about 0.5 V/µs after the crossing, so 3 Ω of
       channel passes 20 mA about 120 ns after it. At the trip the buffer still sinks 0.5 to
       0.6 mA from PG, and a tripped block that drains VOUT through the well lets go again and
       chatters at light load.
     - blocks ``reverse_peak``
     - Trip at 9 to 16 mV with about 5 mV of hysteresis. PG is pulled to VOUT and EAO to VSS, so
       nothing drains VOUT while tripped. The comparator has its own bias, about 0.8 µA from VOUT
       with a start-up leak from the well. The first comparator was too slow (26.4 mA) and was
       rebuilt with a cascode on its input device (``notes/reverse_comparator_speed.rst``).
     - ``reverse_peak`` at most 12.08 mA (fast, 50 mA), with the drive from VOUT under 0.7 V
       111.9 ns after the crossing there (149.3 ns at tt, 167.6 ns at slow). ``droplight_edges``
       two at most at both ramps. ``rev_bias_startup`` at least 0.667 µA (slow). Outside CI,
       ``signoff sim signoff/swaytrack.toml droplight --corner slow,tt,fast --at ramp=2m --samples
       30`` on the design of 80fef8a, with a mismatch row added for the run only: at most two edges
       in all 93 runs, the lowest trip 7.28 mV (slow, sample 8). At fast the output followed the
       input down without a trip in 20 runs.
   * - 10
     - After a fall from 5.5 V, about 0.3 nC in Cc, its copy and the supply filter returns to VIN
       over about 100 µs, so a rest-current row read early judges stored charge. At 50 mA the
       load empties VOUT in 36 µs.
     - blocks the project's rest-current row
     - ``reverse_rest`` runs at 10 µA only and reads 1 ms after VIN reaches 0 V. The bench also
       prints the current at 60 and 160 µs and the charge returned after VIN reaches 0 V.
     - ``reverse_rest`` at most 3.78 nA (fast). At fast and 10 µA, 4.15 µA at 60 µs, 0.423 µA at
       160 µs and 0.267 nC returned. ``reverse_junction`` at most 0.101 V (fast, 10 µA).
   * - 11
     - A pass device row read at 2.7 V would pass a drawn device whose metal and triode
       resistance at VIN = 2.05 V miss the dropout row.
     - blocks the pass device's row, or hides a miss of ``dropout``
     - ``ron_dropout`` is read at ss, 85 °C, VIN 2.05 V, PG 0.3 V and 50 mA on the rc extraction,
       channel and metal together.
     - ``ron_dropout`` 3.217 Ω against 5.4 Ω (2.962 Ω on the schematic, so the metal adds about
       0.25 Ω). ``dropout`` at most 232.3 mV (slow, 85 °C) with the pass device extracted, 225.9 mV
       with it on the schematic on commit 14b3463. ``well_drop`` at most 21.4 mV.
   * - 12
     - One MOS a finger would take every bench from about 133 MOS to 462 and CI well past 30
       minutes.
     - blocks CI's 30 minutes
     - The main and range configurations simulate the pass device from ``build/merged``, its
       extraction with the 330 fingers merged into one device and each port's metal lumped into
       one resistor, every capacitance kept (``layout/merge_pass.py``, ``make merged``, 13 tests in
       ``tests/test_merge_pass.py``).
     - ``signoff run signoff/swaytrack_pass.toml``: DRC, LVS and the row pass. The merged netlist
       gives 3.216 Ω at the row's point against 3.217 Ω from the full extraction. ``make test`` on
       commit 80fef8a took 16 min 08 s on 8 cores.
   * - R1
     - Operating-point searches at ss and −40 °C fell back to a transient with the output at
       −1.9 to −4.2 V: in ``make test`` on commit a5bec8e ``accuracy_low`` read −5.12 V and
       ``pm`` and the start-up mismatch rows were not measured.
     - blocks the release
     - A PMOS from VIN to the comparator's output, gate on VOUT, holds it released whenever VIN
       is a threshold above VOUT. The start-up leak and a weaker EAO pull-down came first and were
       not enough (``notes/rev_operating_point.rst``).
     - Every row of ``signoff/swaytrack.toml`` met. Copies of the 24 decks whose searches had
       failed all converged to the regulated output.
   * - R2
     - At start-up the unbiased comparator tripped while VIN was far above VOUT: four pulses at
       tt with no load, VIN − VW up to 0.96 V, and 1.21 A from the supply at fast.
     - forward-biased well junction, wrong-way drive of PG
     - The same PMOS. The start-up and restart benches print the trip edges and VIN − VW, held by
       rows (``notes/reverse_start_trips.rst``).
     - ``start_trips`` none, ``restart_trips`` two, ``start_well`` at most 34.0 mV and
       ``restart_well`` at most 30.4 mV (fast, 36 Ω). Peak supply current in the ramp 371 mA
       (fast, 36 Ω).
   * - R3
     - With 24 against 16 sink units the slow trip had mean − 3σ of 4.93 mV, under the 5 mV of
       ``reverse_trip_mismatch``, which held only by its 30 samples.
     - margin on ``reverse_trip_mismatch``
     - 15.5 units on the output side, which raises the trip by about 1 mV.
     - ``reverse_trip_mismatch`` 6.93 to 17.92 mV. Mean − 3σ 6.03 mV at slow, mean + 3σ 19.34 mV
       at fast (σ 1.14 mV). ``reverse_release_mismatch`` at least 2.33 mV.
   * - A1
     - After the release, supply ramps of 1 ms and longer still trip the comparator at start-up,
       and the 20 ns step does not resolve the 10 µA reverse peak.
     - datasheet claimed more
     - Datasheet corrected, circuit unchanged.
     - None run.

The fresh review also checked and found sound: the peak at the cold fast and hot slow crossings
(13.8 mA at ff with high passives, 5.5 V, −40 °C, and 13.4 mA at ss, 5.5 V, −40 °C, from the
crossings configuration on commit a5bec8e), the hold through a 100 µs drop-out at no load, the line
steps, whose coupling onto ``g`` keeps the comparator released, the gate stress at 5.5 V (at most
5.5 V, on the input well switch), and the merge, whose equal sharing of current among the fingers
holds because each finger's channel is far more resistive than the metal. It noted that the block
adds about 4.4 µA to the quiescent current, over the 3 µA of the architecture's budget, and that
the turn-off takes longer than the plan's 80 ns while the peak row holds. Both were left as they
are, and the moved budget is recorded in ``notes/reverse_block_budget.rst``.
