swaytrack datasheet
===================

swaytrack is a 1.8 V, 50 mA low-dropout regulator hard IP for the core rail of a microcontroller,
built on SKY130 with 5 V ``g5v0d10v5`` transistors only. It runs from 2.7 to 5.5 V and from −40 to
85 °C with a 1 µF ceramic output capacitor of 10 to 100 mΩ ESR, from 10 µA to 50 mA. The loop is
compensated by pole-zero tracking. A triode PMOS resistor Mz, whose gate sits on the pass device's
gate, moves the compensation zero with the load-dependent output pole, and a replica of the
compensation branch cancels the supply ripple that the compensation capacitor would otherwise bring
to the error amplifier's output. The 1.2 V reference comes from outside the IP.

Design
------

::

    VIN ──┬───────────────┬────────────────┬──────────────────┬───────────────┐
          │               │                │                  │               │
    ┌─────┴─────┐   ┌─────┴──────┐   ┌─────┴──────┐    ┌──────┴─────┐   ┌─────┴─────┐
    │ bias      │nb │ EA, NMOS-in│EAO│ buffer     │ PG │ pass PMOS  │   │ trk       │
    │ beta mult.├──►│ folded     ├──►│ NMOS CS,   ├───►│ 6.6 mm     │   │ filtered  │
    │ + start-up│pb │ cascode,   │   │ PMOS diode │    └──────┬─────┘   │ VIN, Mz + │
    └───────────┘pc │ soft start │   │ + R_N      │           │ VOUT    │ Rs ∥ Rfix,│
                 nc │ + reset    │   └────────────┘           │         │ Cc, copy, │
                    └──▲─────▲───┘                            │         │ Cf        │
                       │     │                                │         └┬───┬───┬──┘
    VREF ──────────────┘     │ FB     ┌─────────────┐         │   to: EAO,EAX  PG  VOUT,FB
                             └────────┤ divider     ├─────────┘
                                      │ res_high_po │
                                      └──────┬──────┘
                                            VSS

The error amplifier (EA) is an NMOS-input folded cascode with a 6 µA tail and two 7 µA folding
sources. It compares the reference, taken through a 1.5 MΩ and 20 pF soft start, with the divider's
tap FB (R1 = 200 kΩ, R2 = 400 kΩ). Its output EAO drives the buffer, an NMOS common source into a
PMOS diode of two pass-device fingers with R_N of 150 kΩ from VIN to PG. The pass device mirrors the
diode 165:1, so PG follows VIN and the pass device's source-gate voltage holds under supply ripple.

The tracking network places Cc (30 pF) from EAO to node Z, and from Z returns to the supply through
R_fix (3 MΩ) in parallel with Mz and its 400 kΩ series floor R_s. Mz's gate is PG, so R_z falls from
about 1.1 MΩ at 10 µA to 0.35 MΩ above 10 mA (tt), and the zero 1/(2π R_z Cc) follows the output
pole. A matched copy of Mz, R_s, R_fix and Cc feeds EAX, the input of the EA's mirror, so that the
ripple current through Cc into EAO is subtracted. Both branches return to a filtered supply (2 MΩ
with 10 pF to VSS), which carries no DC current and keeps a falling supply step from cutting off the
mirror. Cf (8 pF) across R1 adds a zero and a pole 1.5 times higher.

At every rise of VIN a reset empties the soft-start capacitor and EAO until the bias is up, so the
output ramps through the soft start even when the reference is already present.

Ports
-----

.. list-table::
   :header-rows: 1
   :widths: 12 12 76

   * - Port
     - Direction
     - Function
   * - ``vin``
     - supply
     - Input supply, 2.7 to 5.5 V. Carries the load current and the quiescent current.
   * - ``vref``
     - input
     - 1.2 V reference. Drives a MOS gate through the 1.5 MΩ soft-start resistor, so it draws no DC
       current. The testbenches drive it through 10 kΩ.
   * - ``vout``
     - output
     - Regulated 1.8 V. Needs 1 µF of ceramic capacitance to ``vss``.
   * - ``vss``
     - ground
     - Ground and substrate.

Operating conditions
--------------------

.. list-table::
   :header-rows: 1
   :widths: 40 15 15 15 15

   * - Condition
     - Min
     - Typ
     - Max
     - Unit
   * - Input voltage VIN
     - 2.7
     - 3.3
     - 5.5
     - V
   * - Reference VREF
     -
     - 1.2
     -
     - V
   * - Load current, for stability
     - 0.01
     -
     - 50
     - mA
   * - Output capacitance
     -
     - 1
     -
     - µF
   * - ESR of the output capacitor
     - 10
     -
     - 100
     - mΩ
   * - Temperature
     - −40
     - 27
     - 85
     - °C

Input below the output
~~~~~~~~~~~~~~~~~~~~~~

The regulator has no reverse blocking. When VIN is removed while the output capacitor is charged,
the capacitor discharges back into VIN through the pass device. PG follows VIN down, so the channel
conducts from VOUT to VIN, and the drain–well junction is forward biased because the pass device's
n-well is tied to VIN. The table gives the peak current into the VIN source and the peak of
VOUT − VIN with VIN pulled from the corner's supply to 0 V in 10 µs through 10 mΩ, VREF held at
1.2 V, 1 µF with 10 mΩ ESR at the output, and a resistive load that draws 10 µA or 50 mA at 1.8 V.

.. list-table::
   :header-rows: 1
   :widths: 40 20 20 20

   * - Input pulled to 0 V in 10 µs
     - tt, 3.3 V
     - slow, 2.7 V
     - fast, 5.5 V
   * - Peak reverse current, 10 µA
     - 166 mA
     - 148 mA
     - 196 mA
   * - Peak reverse current, 50 mA
     - 112 mA
     - 82.2 mA
     - 174 mA
   * - Peak VOUT − VIN, 10 µA
     - 1.66 V
     - 1.65 V
     - 1.72 V
   * - Peak VOUT − VIN, 50 mA
     - 1.14 V
     - 1.14 V
     - 1.25 V

The figures come from ``make reverse``, which runs ``signoff sim signoff/swaytrack.toml reverse
--corner tt,slow,fast --at iload=10u,50m`` with no mismatch on the working tree of commit 81111c9
with the ``reverse`` bench added. The EA, buffer and tracking network are extracted, and the bias,
pass device and divider are schematic. No row of the specification judges these figures.

The simulation returns the whole junction current to VIN. In silicon the drain–well junction is the
emitter of a vertical PNP whose collector is the substrate, so part of that current flows into the
substrate instead. In a copy of the tt run at 10 µA that also saved the pass device's currents, the
junction carried 16 mA of the 166 mA peak and the channel the rest. Reverse blocking, or an n-well
switched to the higher of VIN and VOUT, is not built. It comes with the pass device's layout.

Electrical characteristics
--------------------------

Minimum and maximum are taken over the tt, slow and fast corners and, where the row says so, over
30 fixed-seed mismatch samples at each corner. Typical is the tt corner. The corners are tt
(3.3 V, 27 °C), slow (ss devices, high resistors and capacitors, 2.7 V, −40 °C) and fast (ff
devices, low resistors and capacitors, 5.5 V, 85 °C). The dropout, line-step and accuracy benches set
their own supply, and the model runs at 3.3 V at every corner.

The source column says where each figure comes from:

- extracted: the whole regulator, with the EA, buffer and tracking network from their extracted
  layouts and the bias, pass device and divider as schematic with estimated wire loads;
- model: the Python model (see Model below);
- both: the model beside the transistors in the same run.

Every figure in the table comes from run A, the sign-off run ``signoff run signoff/swaytrack.toml``
on commit 2ae1320 (in the working checkout, not a fresh clone), unless it names another run.

.. list-table::
   :header-rows: 1
   :widths: 27 25 9 9 9 7 14

   * - Parameter
     - Conditions
     - Min
     - Typ
     - Max
     - Unit
     - Source
   * - Output voltage
     - 10 mA
     - 1.7942
     - 1.7952
     - 1.7954
     - V
     - extracted
   * - Output voltage over line, load and mismatch
     - VIN 2.7 to 5.5 V, 10 µA to 50 mA, mean ± 3σ
     - 1.7807
     -
     - 1.8099
     - V
     - extracted, mismatch
   * - Output range predicted
     - line, load and 3σ offset
     - 1.7828
     - 1.7838 to 1.8074
     - 1.8095
     - V
     - model
   * - Systematic offset at the output
     - 10 mA
     - −6.00
     - −4.42
     - −2.95
     - mV
     - model
   * - Offset at the output, 3σ
     - EA pairs and divider
     - 11.19
     - 11.77
     - 12.40
     - mV
     - model
   * - Load regulation
     - 10 µA to 50 mA
     - −0.081
     - −0.050
     - −0.044
     - mV
     - model
   * - Line regulation
     - 2.7 to 5.5 V
     - 0.0023
     - 0.0031
     - 0.0094
     - mV
     - model
   * - Dropout
     - 50 mA, −40 and 85 °C
     - 144.1
     - 155.7, 219.7
     - 234.7
     - mV
     - extracted
   * - Quiescent current
     - no load, tt only
     -
     - 28.3
     -
     - µA
     - extracted
   * - PSRR at 1 kHz
     - 10 mA, ESR 10 and 100 mΩ
     - 64.8
     - 66.6
     - 66.6
     - dB
     - extracted
   * - PSRR at 1 kHz, every mismatch sample
     - 10 mA
     - 57.97
     -
     - 68.79
     - dB
     - extracted, mismatch
   * - PSRR at 10 kHz, transistors
     - 10 mA, 3.3 V
     - 51.00
     - 51.00
     - 51.06
     - dB
     - both
   * - PSRR at 10 kHz, model
     - 10 mA, 3.3 V
     - 50.76
     - 50.76
     - 50.86
     - dB
     - both
   * - Model against transistors at 10 kHz
     - 10 mA, 3.3 V
     - 0.18
     - 0.24
     - 0.30
     - dB
     - both
   * - PSRR at 100 kHz
     - 10 mA, ESR 10 and 100 mΩ
     - 50.7
     - 52.4
     - 52.6
     - dB
     - extracted
   * - PSRR at 100 kHz, every mismatch sample
     - 10 mA
     - 48.42
     -
     - 53.68
     - dB
     - extracted, mismatch
   * - Phase margin
     - 10 µA to 50 mA, ESR 10 and 100 mΩ
     - 58.6
     - 60.3
     - 84.6
     - °
     - extracted
   * - Phase margin at ff, 85 °C, 2.7 V
     - 10 µA to 50 mA, ESR 10 and 100 mΩ
     - 54.5
     -
     - 83.8
     - °
     - extracted
   * - Phase margin at ss, −40 °C, 5.5 V
     - 10 µA to 50 mA, ESR 10 and 100 mΩ
     - 42.1
     -
     - 75.6
     - °
     - extracted, under 45° (open)
   * - Undershoot
     - 100 µA to 50 mA in 1 µs
     - 24.1
     - 31.5
     - 32.3
     - mV
     - extracted
   * - Recovery to within 1 %
     - 100 µA to 50 mA in 1 µs
     - 5.9
     - 9.8
     - 11.6
     - µs
     - extracted
   * - Output deviation for a line step
     - 2.7 to 5.5 V and back, 100 ns and 1 µs edges, 10 µA and 50 mA
     - 4.5
     - 10.4
     - 11.9
     - mV
     - extracted
   * - Start-up settling to within 3 %
     - 10 µs ramp, no load and 36 Ω, every mismatch sample
     - 97.8
     - 124.7
     - 153.8
     - µs
     - extracted, mismatch
   * - Start-up overshoot
     - no load and 36 Ω, every mismatch sample
     - 0
     - 0.0064
     - 0.016
     - %
     - extracted, mismatch
   * - Peak supply current during start-up
     - no load and 36 Ω
     - 190.8
     - 274.4
     - 435.6
     - mA
     - extracted
   * - Peak supply current during start-up, every mismatch sample
     - no load and 36 Ω
     - 49.2
     -
     - 505.3
     - mA
     - extracted, mismatch
   * - Settling after a 100 µs supply drop-out
     - no load and 36 Ω
     - 98.1
     - 123.8
     - 153.9
     - µs
     - extracted
   * - Output noise density at 1 kHz
     - 10 mA, 3.3 V
     - 332
     - 361
     - 378
     - nV/√Hz
     - both (transistors)
   * - Output noise density at 10 kHz
     - 10 mA, 3.3 V
     - 152
     - 173
     - 192
     - nV/√Hz
     - both (transistors)
   * - Output noise, 10 Hz to 100 kHz
     - 10 mA, 3.3 V
     - 38.1
     - 42.6
     - 46.1
     - µV rms
     - both (transistors)
   * - Bias current 200 µs after the supply ramp
     - every mismatch sample
     - 0.93
     - 2.03
     - 3.97
     - µA
     - extracted, mismatch

The peak supply currents during start-up come from the figure ``iin_peak_ma`` that the ``start``
bench prints in the same run, and are not held to a limit. The output noise rows give the
whole-circuit ``.noise`` of the model bench. The model's own figures are 333, 362 and 379 nV/√Hz at
1 kHz, 151, 172 and 192 nV/√Hz at 10 kHz and 37.9, 42.3 and 45.8 µV rms (slow, tt, fast).

Curves
------

Every curve is drawn by ``make plots`` (``doc/plot_curves.py``), from ``signoff sim`` runs with no
mismatch on commit 2ae1320. The transistor curves use the extracted EA, buffer and tracking
network. The loop gain, PSRR and noise curves also show the model, from the model bench in the
same ``make plots`` run.

.. figure:: loop_gain.png

   Loop gain and phase at 10 µA, 1 mA and 50 mA, tt, ESR 10 mΩ. The transistors (solid) run at the
   corner's 3.3 V, as does the model (dashed). Between 30 µA and 1 mA the phase dips to about −174°
   near 0.5 to 1 kHz while the loop gain is still near 60 dB, where the output pole and the EAO pole
   meet before the tracking zero. The model shows the same dip (−174.0° at 631 Hz at tt, −174.0° at
   501 Hz at slow and −172.7° at 794 Hz at fast, the least over 30 µA to 1 mA).

.. figure:: psrr.png

   PSRR at 10 mA and 3.3 V at the three corners, transistors (solid) and model (dashed), from the
   model bench. The two agree within 0.5 dB from 10 Hz to 30 kHz and within 1 dB to 50 kHz. Above
   that the model reads low, by up to 3.6 dB at 100 kHz and 9.1 dB near 250 kHz, where the
   transistors show a peak that the model's single-pole buffer and lumped tracking network do not
   reproduce.

.. figure:: load_step.png

   Load step from 100 µA to 50 mA in 1 µs and back 100 µs later, ESR 10 mΩ, at the three corners.

.. figure:: startup.png

   Start-up from a 10 µs supply ramp to 3.3 V with the reference already present, at no load and at
   50 mA (36 Ω), tt, with the supply current.

.. figure:: line_step.png

   Input stepped from 2.7 to 5.5 V and back with 100 ns edges, at 10 µA and 50 mA, tt.

.. figure:: dropout.png

   VOUT against VIN at 50 mA, swept down from 2.7 V, at tt (27 °C), slow (−40 °C) and fast
   (85 °C).

.. figure:: noise.png

   Output noise density at 10 mA and 3.3 V, whole-circuit ``.noise`` (solid) and model (dashed),
   at the three corners.

Start-up and inrush
~~~~~~~~~~~~~~~~~~~

The soft start does not limit the supply current while the input ramps. At every rise of VIN the
reset holds the soft-start node and EAO low, and the pass device stays off. Once the bias is up the
soft-start node charges with its 30 µs time constant, and when it enters the input pair's
common-mode range the loop takes the output from zero to about 1.1 V within a few microseconds (near
45 µs at tt). That edge charges the 1 µF output capacitor and sets the peak supply current, 270 mA at
no load and 274 mA at 36 Ω at tt, 191 and 193 mA at slow and 425 and 436 mA at fast. Over the
mismatch samples it reaches 505 mA (fast, 36 Ω). The output then follows the soft-start node to
1.8 V with an overshoot under 0.02 %. A supply that cannot deliver these peaks slows that edge.

Near dropout
~~~~~~~~~~~~

At 50 mA the output stays within 1.2 mV of its value at 2.7 V down to a VIN of 2.05 V at every
corner, and within 8 mV down to 2.0 V at the fast corner (``make plots``, the ``drop`` runs). Below
that the pass device is in its linear region and the output follows VIN about 0.17 to 0.23 V below
it, down to the end of the sweep at 1.8 V. Dropout, defined as the input-output difference where the
output falls 1 % below its value at 2.7 V, is 144 to 235 mV over the corners at −40 and 85 °C (table
above). Once the pass device leaves saturation the loop gain collapses, so the PSRR and transient
figures above do not apply in dropout.

Model
-----

``model/swaytrack_model.py`` is a small-signal model of the regulator that takes every parameter
from simulations of the blocks at the corner. It runs as the ``model`` bench of the sign-off
configuration, a command bench that lists the six leaf cells and simulates them through the sign-off
header and netlist, so the drawn blocks are simulated from their extracted netlists. It runs every
block at 3.3 V and at each load from 10 µA to 50 mA.

.. list-table::
   :header-rows: 1
   :widths: 18 82

   * - Deck
     - What it gives the model
   * - ``pass.sp``
     - Gate voltage for each load current, and the y-parameters against VIN, from which g_m, g_ds,
       C_gg, C_gd and the drain capacitance are taken.
   * - ``buf.sp``
     - The EAO level that holds PG at each load's gate voltage, the buffer's g_m, the PG conductance
       (diode and R_N), the PG capacitance to VSS and to VIN, and the EAO input capacitance.
   * - ``ea.sp``
     - The EA with its bias, output held at each load's EAO level. The balance point gives the
       systematic offset. The open-circuit responses at EAO and EAX to FB, to VIN and to currents
       injected at both ports give the EA as a two-port over frequency, which carries its g_m,
       output resistance and capacitance, supply gain and mirror. A run with PB driven gives the
       folding sources' g_m.
   * - ``trk.sp``
     - R_z and its copy at 1 Hz, the filter's resistance and capacitance, Cc and its copy with their
       bottom-plate capacitance, Cf and its bottom plate, and the Mz gate capacitance on PG.
   * - ``noise.sp``
     - ``.noise`` of the EA alone, the EA with its bias, the soft-start node and the divider tap, and
       the divider ratio and resistance.
   * - ``regulator.sp``
     - The whole regulator at 10 mA and 3.3 V: PSRR against frequency and output noise.

The model writes the node equations of EAO, EAX, PG, VOUT, FB, Z, ZR and the filtered supply from
these parameters, with the 1 µF output capacitor and its ESR, and solves them at each frequency of
the block runs. The loop gain is taken with the loop cut at the EA's input, and PSRR with the supply
driven. Output noise is the EA's input-referred noise (with its bias and the soft-start resistor)
and the divider's noise current at FB, each shaped by the closed loop. The run fails when the
divider's noise at 1 kHz is not within 0.7 to 1.4 times the thermal noise of its resistance, or when
the soft-start node is quieter than the divider, so silent poly resistors cannot pass. The static
error adds
the systematic offset, the finite gain at each load's EAO level, the line regulation from the
model's supply gain at 1 Hz, and 3σ of the offset from the EA's input pair, folding sources and
mirror and from the divider ratio, with the kit's mismatch coefficients and the devices' g_m.

The model's PSRR at 10 kHz agrees with the whole regulator's within 0.30 dB at every corner, against
the specification's 3 dB. Its predicted output range over line, load and 3σ (1.7828 to 1.8095 V) sits
inside the 1.7807 to 1.8099 V of the transistors' mismatch runs. The circuit fault
``tests/faults/bias_resistor_decimal.patch`` (the bias resistor at l = 305 in place of 30.5) takes
the model's PSRR at 1 kHz under 55 dB, and the project's row ``model_psrr_1k`` catches it.

``make model`` runs the model bench at the three corners and prints its sweeps: PSRR from 10 Hz to
10 MHz at every load, and the unity-gain frequency and phase margin at every load. The run on commit
2ae1320 gave these least values over the nine loads:

.. list-table::
   :header-rows: 1
   :widths: 40 20 20 20

   * - Model figure, 3.3 V, ESR 10 mΩ
     - tt
     - slow
     - fast
   * - PSRR at 1 kHz, least over load
     - 64.3 dB (50 mA)
     - 63.7 dB (50 mA)
     - 65.1 dB (50 mA)
   * - PSRR at 100 kHz, least over load
     - 45.8 dB (50 mA)
     - 46.8 dB (50 mA)
     - 44.7 dB (50 mA)
   * - Phase margin, least over load
     - 64.4° (50 mA)
     - 60.9° (50 mA)
     - 59.3° (30 µA)

Block parameters at 10 mA, from the same run:

.. list-table::
   :header-rows: 1
   :widths: 40 20 20 20

   * - Parameter
     - tt
     - slow
     - fast
   * - EA g_m
     - 55.9 µS
     - 46.5 µS
     - 67.2 µS
   * - EA output resistance
     - 271 MΩ
     - 298 MΩ
     - 200 MΩ
   * - Buffer g_m
     - 507 µS
     - 631 µS
     - 431 µS
   * - PG conductance
     - 632 µS
     - 735 µS
     - 561 µS
   * - Pass device g_m
     - 110.6 mS
     - 124.8 mS
     - 101.8 mS
   * - Pass device g_ds
     - 2.81 mS
     - 2.82 mS
     - 2.90 mS
   * - Pass device C_gs, C_gd
     - 5.93, 1.37 pF
     - 5.91, 1.32 pF
     - 5.97, 1.42 pF
   * - R_z at 10 µA, at 10 mA
     - 1.08, 0.36 MΩ
     - 1.23, 0.38 MΩ
     - 0.99, 0.32 MΩ
   * - Cc, Cf
     - 31.7, 8.54 pF
     - 35.4, 9.55 pF
     - 28.1, 7.59 pF
   * - Divider ratio
     - 0.6667
     - 0.6667
     - 0.6667

Porting notes
-------------

swaytrack is a port of the regulator described in section 3 of *A high-PSRR LDO for a blood-oxygen
sensing chip, with pole-zero tracking and capacitive-feedback compensation* (the paper). The
topology is kept: an NMOS-input folded-cascode error amplifier, an NMOS common-source buffer with a
resistor R_N that drives the pass gate, triode MOS resistors that move the compensation zero with
the load, a capacitive-feedback zero and pole pair across the divider, and a 1 µF ceramic output
capacitor. The values differ and a few parts are added, for the reasons given in this section.

Process and devices
~~~~~~~~~~~~~~~~~~~

The original was designed in a BCD process and simulated with a 5 V input (section 4 of the paper).
swaytrack is built on SKY130, and every active device is a ``g5v0d10v5`` transistor because the
whole input range appears across the devices of every block. Resistors are the kit's ``res_high_po``
and capacitors its ``cap_mim_m3_1`` MIM (about 2 fF/µm²). The paper does not say which resistor and
capacitor types it uses. Two properties of the 5 V devices recur below. Their minimum length of
0.5 µm sets the size of the pass device, and their 5.5 V rating sets the top of the input range.

Output, load and input range
~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The original delivers 3.3 V and up to 300 mA from an input of 3.7 to 6 V (sections 4 and 5 of the
paper). swaytrack supplies the core rail of a microcontroller with 1.8 V and up to 50 mA, from 2.7
to 5.5 V and over −40 to 85 °C, whereas the paper reports most of its results at 25 °C. The output
is set from a 1.2 V reference that comes from outside the IP. The paper does not state its reference
voltage.

The lowest input of the original is its output plus the 400 mV dropout to which its pass device is
sized. At 2.7 V swaytrack has 0.9 V above its output, three times the specification's 300 mV dropout
limit, and 2.7 V is also the supply of the slow corner at which the EA's tail headroom and the swing
of EAO were checked. The top of the range is the 5.5 V rating of the devices, which a gate-source
voltage reaches only when the buffer pulls PG to VSS at a 5.5 V input.

The output capacitor is unchanged at 1 µF. The paper gives its ESR as a few tens of milliohms
(section 3.1), and swaytrack is specified from 10 to 100 mΩ. Stability is required from a 10 µA
minimum load, while the paper's Bode plots span loads from 3 µA (section 4.1).

Pass device and buffer
~~~~~~~~~~~~~~~~~~~~~~

The pass device is a PMOS of W = 6.6 mm in 330 fingers of 20 µm at L = 0.5 µm, a W/L of 13,200. It
is sized for an on-resistance of at most 4 Ω at ss and 85 °C with PG 0.3 V above VSS, which is
200 mV at 50 mA. The paper sizes its pass device at a W/L of about 44,000 for 300 mA at 400 mV and
makes it somewhat larger in practice to keep it out of the linear region at heavy load over PVT
(section 3). It gives no channel length. The load current here is six times lower, but the device is
sized for 200 mV at the slow hot corner against the original's 400 mV, so its W/L is only about 3.3
times smaller. Its gate capacitance is 7.3 pF at 10 mA (C_gs plus C_gd at tt, from the model bench
of run A), where the paper gives a few tens of pF (section 3.1).

The buffer is an NMOS common source (W/L = 20/1) into a PMOS diode made of two pass-device fingers,
which the pass device mirrors at 165:1. R_N is 150 kΩ from VIN to PG. In the original, R_N lets the
buffer drive the pass device at no load (section 3 of the paper), and the paper gives neither its
value nor the mirror ratio. Here R_N also holds the third pole. At 10 µA the diode alone carries
about 60 nA, its conductance falls to a fraction of a microsiemens, and the PG pole drops below the
crossover, which the review of the plan put at a phase margin of 1° to 31° at 10 µA
(``doc/design_review.rst``). R_N keeps the PG node low-impedance at every load. A low mirror ratio helps
the rejection of the Cc ripple path at a fixed crossover, while a high one keeps the diode's g_m
useful at light load. Two of the 330 fingers give 165, inside the planned range of 100 to 300.

Tracking network
~~~~~~~~~~~~~~~~

In the paper the variable resistor is three triode devices (M9, M10 and M11), whose on-resistance
falls as the gate voltage of the buffer device M7 falls with rising load (section 3.1). No fixed
resistor is described beside them, and no device sizes are given.

swaytrack uses a single PMOS Mz of W/L = 250 (20 fingers of 12.5 µm, L = 1 µm) with its gate on PG,
so it follows the source-gate voltage of the pass device. R_s of 400 kΩ is in series with Mz and
R_fix of 3 MΩ is across the pair. R_z then runs from about 0.35 MΩ at 50 mA to 1 to 1.5 MΩ at 10 µA,
and the zero 1/(2π R_z Cc) moves from 4.7 kHz at 10 µA to 14 kHz above 10 mA at tt (model bench of
run A), below the crossover at every load rather than on the output pole. Unbounded, the resistance of Mz spans about 500:1 over the load range, where the
loop needs about 15:1. R_fix bounds it at light load and R_s floors it at heavy load.

A string of long devices in series, as in the first network (two of W = 8 µm, L = 20 µm), stayed
above R_fix up to several milliamperes, so the zero stood still at mid loads and the phase margin
fell to 23° to 48°. A single short device reaches R_fix at light load and tracks the load above it.
Its width comes from the high-supply crossings. At 5.5 V and −40 °C the pass device needs less
source-gate voltage for the same current, so Mz is weaker, R_z stays near R_fix and the crossover
moves into the poles at EAO and PG (36.7° at 100 µA with W/L = 35). R_s is 400 kΩ because extraction
adds 0.24 pF from Z to VSS (the bottom plates of Cc) and 87 fF from Z to ZR, and with 0.7 MΩ of R_z
at 50 mA that node formed a pole near the crossover. R_fix is 3 MΩ because Mz already conducts at
10 µA at 2.7 V, and the tracking network's own block row asks for 1 to 2 MΩ of R_z at 10 µA. The
extracted phase margin at ss, −40 °C and 5.5 V is still short of 45° and the row stands in
``signoff/pending`` (see ``doc/notes/crossing_phase_margin.rst``).

Mz, its replica and both R_fix strings return to ``vinf``, which is VIN through 2 MΩ with 10 pF to
VSS (20 µs). The paper describes no such filter. A falling supply step draws ΔV / R_z out of Cc and
its replica at once, and above the mirror's 4 µA a side the mirror cuts off, EAO falls and the pass
device lets go of the load. With R_s of 400 kΩ and an unfiltered return, the 5.5 to 2.7 V step gave
a 460.9 mV dip at the slow corner and 50 mA. No DC current flows in the filter, so ``vinf`` equals
VIN at DC, and above about 8 kHz it is an AC ground as VIN was. The loop and the replica's
cancellation are therefore unchanged (see ``doc/notes/line_step_dip.rst``).

Cc is 30 pF from EAO to Z, and the replica has its own 30 pF from EAX to ZR. The paper does not give
its compensation capacitor. The plan had about 10 pF. It was raised to hold the zero under the
crossover at 10 µA, 2.7 V and 85 °C, where R_z is lowest. Note that MIM capacitance, most of it Cc
and its copy, takes about 49,000 µm² of the drawn core, which exceeds the planned 200 × 200 µm and
is listed in ``signoff/pending``.

The replica branch is a matched copy of Mz, R_s, R_fix and Cc from ``vinf`` into EAX, the input of
the EA's cascode mirror. Because Cc returns to the supply through Mz and R_fix, ripple flows through
Cc into EAO above the EAO pole, and without a remedy the PSRR is about g_m,ea · β / (2π f Cc). With
a 4 µA tail and 10 pF that is 53.5 dB at 1 kHz at the slow corner and 15 to 21 dB at 100 kHz. The
replica injects the same ripple current into EAX, and the mirror subtracts it at EAO. An NMOS Mz
returned to VSS would avoid the path, but the specification names PMOS triode resistors. The paper
has no replica, and its PSRR measure is the second stage, which it calls a PSRR enhancement circuit
(section 3.2). Because the rejection rests on the match of the two branches and the mirror, the PSRR
rows are also run on 30 mismatch samples at each corner.

Capacitive-feedback pair
~~~~~~~~~~~~~~~~~~~~~~~~

Cf is 8 pF across R1 of the divider (R1 = 200 kΩ, R2 = 400 kΩ). It places a zero at 1/(2π R1 Cf),
near 100 kHz, and a pole at 1/(2π (R1 ∥ R2) Cf). The pole and zero are therefore (R1 + R2)/R2 apart,
which is VOUT/VREF and cannot be chosen. Cf only moves the pair.

In the paper the pair offsets the phase dip where the EA's output pole and the output pole meet as
the load rises, and its pole WP2 lies at about three times its zero WZ2 at medium and heavy load
(section 3.1). A 3.3 V output from a 1.2 V reference would place them 2.75 times apart, which can
add at most about 28° of phase. The paper gives neither Cf nor the divider resistors. At 1.8 V from
1.2 V the ratio is 1.5, and the pair adds at most 11.5° of phase, near 122 kHz. The tracking zero
therefore carries more of the phase margin than in the original.

Error amplifier
~~~~~~~~~~~~~~~

The paper gives its folded cascode 4 µA in the two cascode branches and 2 µA in the input pair, with
an input W/L of about 5, to keep the cascode's output impedance from hurting stability and to drive
the next stage (section 3). swaytrack has a 6 µA tail (three unit sinks of the bias) and two 7 µA
folding sources, which leave 4 µA in each side of the wide-swing cascode mirror. The input devices
are 60/2 µm (120 µm² each) and sit near weak inversion. The plan asked for a g_m near 90 µS, and the
model bench of run A measures 56 µS from FB to EAO at tt. The area keeps the offset inside the
untrimmed accuracy budget, and the low overdrive leaves headroom for a single tail device at
a 1.2 V common mode at the slow corner.

The tail is 6 µA because the PSRR of the Cc path scales with g_m,ea / Cc, and a 4 µA tail left 1 kHz
at the slow corner under 55 dB. The same current sets how fast EAO slews Cc after a load step, and
the bias delivers less at the slow corner. The currents are not raised further. Doubling every EA
current removed the dip after a supply step but took the phase margin at the crossings down to 7.8°,
because the input pair's g_m and the capacitance at EAO both doubled. Folding sources of 10.5 µA
left the gain at 65.9 dB at the fast corner, against the 70 dB that the buffer needs. The 0.2 µA
bleed that holds EAO low during the soft start is cascoded, because a plain device took 2.1 dB of
gain at ff and 85 °C (see ``doc/notes/ea_gain_bleed.rst``).

Soft start and reset
~~~~~~~~~~~~~~~~~~~~

The paper does not describe start-up. In swaytrack, VREF reaches the input pair through a soft start
of 1.5 MΩ and 20 pF (30 µs). Without it, VREF is present while FB is at zero during a 10 µs supply
ramp, the EA saturates and VOUT follows VIN to about 2.6 V. At no load only the divider's 3 µA then
discharges 1 µF, which takes about 0.2 s. While the soft-start node is below the pair's common-mode
range, the bleed holds EAO low and the pass device stays off.

A reference that is present before the supply leaves the soft-start capacitor charged. At the slow
corner that gave 2.42 V after 400 µs at no load and a 24 % overshoot at 36 Ω. A reset therefore
empties the soft-start capacitor and EAO at every rise of VIN until the bias is up. Node ``rst`` is
lifted by 0.2 pF from VIN and held by a weak PMOS string, and six unit sinks pull it low once the
bias conducts. The string is weak to avoid holding the regulator off at 5.5 V and −40 °C, and the
sink is six units to avoid re-firing the reset on a fast supply step (see
``doc/notes/soft_start_precharge.rst``, ``doc/notes/reset_pullup.rst`` and ``doc/notes/reset_refire.rst``). Note
that the soft start does not limit the inrush of the supply ramp, because it acts only once its node
passes the pair's common-mode threshold. The ``start`` bench prints the peak supply current.

Published figures
~~~~~~~~~~~~~~~~~

The table sets the figures that the paper publishes beside those of swaytrack. The original's
figures are simulated at the tt corner, 5 V and 25 °C unless the cell says otherwise. Its results
table (Table 2) is cited by the text, but its body is missing from the available copy, so the
sources are the sections of the text. swaytrack's figures are held to the specification at every
corner, so the two columns differ in conditions as well as in design.

.. list-table::
   :header-rows: 1
   :widths: 24 28 14 14 10

   * - Figure
     - Original
     - Source
     - swaytrack
     - Source
   * - Input voltage
     - 3.7 to 6 V
     - sections 4.3 and 5
     - 2.7 to 5.5 V
     - specification
   * - Output voltage
     - 3.3 V
     - sections 4.3 and 5
     - 1.7952 V at 10 mA (tt)
     - run A
   * - Maximum load current
     - 300 mA
     - sections 4.3 and 5
     - 50 mA
     - specification
   * - Quiescent current
     - 25 µA
     - sections 4.3 and 5
     - 28.3 µA (tt, no load)
     - run A
   * - Dropout at maximum load
     - 400 mV, the value the pass device is sized for
     - section 3
     - 234.7 mV worst (slow, 85 °C), 155.7 and 219.7 mV at tt
     - run A
   * - Least phase margin over load
     - about 58°, at 30 mA
     - section 4.1
     - 60.3° at tt and 58.6° over the corners, both at 50 mA
     - run A
   * - PSRR at low frequency, 10 mA
     - 94 dB (93 dB in the summary closing section 4.3)
     - section 4.2
     - 106.5 dB at 10 Hz (tt, 3.3 V)
     - run A, model bench
   * - PSRR at 1 kHz, 10 mA
     - 93 dB
     - section 4.2
     - 66.6 dB (tt)
     - run A
   * - PSRR at 10 kHz, 10 mA
     - 79 dB
     - section 4.2
     - 51.0 dB (tt)
     - run A
   * - PSRR at 1 kHz, 10 mA, over process corners
     - 81 dB
     - section 5
     - 64.8 dB least
     - run A
   * - PSRR at 10 kHz, 10 mA, over process corners
     - 74 dB
     - section 5
     - 49.5 dB least (slow, 2.7 V)
     - run A, psrr bench
   * - Output excursion for a full load step
     - about 48 mV, 1 µA to 300 mA
     - section 4.3
     - 31.5 mV, 100 µA to 50 mA in 1 µs (tt)
     - run A
   * - Recovery after that step
     - within 12 µs, to about 1.4 mV from 3.3 V
     - section 4.3
     - 9.8 µs to within 1 % (tt)
     - run A
   * - Output excursion for a full load step, over PVT
     - at most 80 mV
     - sections 4.3 and 5
     - 32.3 mV at most
     - run A
   * - Recovery after that step, over PVT
     - within 20 µs
     - sections 4.3 and 5
     - 11.6 µs at most
     - run A
   * - Output error after that step, over PVT
     - under 1 %
     - section 4.3
     - within 1 % after 11.6 µs
     - run A

Layout
------

The EA, the buffer and the tracking network are drawn by the Magic scripts in ``layout/`` from the
kit's device generators. The bias, the pass device and the divider are not drawn yet, and neither is
the top level. The areas are the ``area_um2`` figures of each block's own sign-off configuration in
``.ci/run`` on commit 93540d9 (a fresh clone), where DRC and LVS pass and the extracted netlists feed
every simulation above.

.. list-table::
   :header-rows: 1
   :widths: 25 30 20 25

   * - Cell
     - Size
     - Area
     - Picture
   * - ``swaytrack_ea``
     - 128.06 × 175.10 µm
     - 22,425 µm²
     - ``swaytrack_ea.png``
   * - ``swaytrack_buf``
     - 13.79 × 35.14 µm
     - 485 µm²
     - ``swaytrack_buf.png``
   * - ``swaytrack_trk``
     - 442.43 × 144.00 µm
     - 63,709 µm²
     - ``swaytrack_trk.png``

.. image:: swaytrack_ea.png
.. image:: swaytrack_buf.png
.. image:: swaytrack_trk.png

Open items
----------

``signoff/pending`` lists what is not met. The phase margin at ss, −40 °C and 5.5 V is 42.1° on the
extracted netlists against 45° (61.1° on the schematic), with three recorded attempts in
``doc/notes/attempts/``. The EA's gain falls to 69.08 dB and R_z at 10 µA leaves its 1 to 2 MΩ
window at some crossing corners (``doc/crossings.rst``, schematic), and the drawn core takes
86,619 µm² against a 200 × 200 µm budget.
