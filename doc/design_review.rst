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
