Soft-start resistor and capacitor
=================================

The soft start holds its time constant near 30 µs, so its resistor and capacitor trade against each
other. The capacitor is stacked MIM at about 4 fF/µm² of footprint and the resistor goes under its
VSS plate, so the area is set by the capacitor alone. A larger resistor raises the impedance of the
soft-start node, and three margins follow it:

- the kick that a line step couples onto the node through the input pair's overlap capacitance
  (``line_softstart``, at most 10 mV);
- the supply ripple that reaches the node the same way, which the mismatch samples of
  ``psrr_1k_mismatch`` see (at least 55 dB);
- the resistor's thermal noise, which reaches the output through the closed loop.

Three pairs were run on the schematic of every block, with only the soft start changed, by
``signoff sim signoff/swaytrack.toml line psrr model --corner tt,slow,fast --schematic -j 2`` on
copies of commit c27f994. The kick is the worst of twelve line steps, the PSRR the worst of 180
mismatch samples, and the noise the whole-circuit ``.noise`` of the model bench at 10 mA and 3.3 V.

.. list-table::
   :header-rows: 1

   * - Soft start
     - MIM footprint
     - Kick, worst
     - PSRR at 1 kHz, worst sample
     - Noise at 1 kHz, tt
     - Noise 10 Hz to 100 kHz, tt / slow / fast
   * - 1.5 MΩ, 20 pF
     - 5,000 µm²
     - 2.75 mV (fast)
     - 61.7 dB (fast)
     - 362 nV/√Hz
     - 42.9 / 38.4 / 46.6 µV rms
   * - 2 MΩ, 15 pF
     - 3,750 µm²
     - 3.65 mV (fast)
     - 59.0 dB (fast)
     - 386 nV/√Hz
     - 44.6 / 39.7 / 48.7 µV rms
   * - 3 MΩ, 10 pF
     - 2,500 µm²
     - 5.42 mV (fast)
     - 59.9 dB (slow)
     - 430 nV/√Hz
     - 47.8 / 42.2 / 52.7 µV rms

The soft start is 2 MΩ with 15 pF. It saves 1,250 µm² of MIM against 20 pF, and the EA drawn with it
takes 11,969 µm² against its 13,000 µm² (``doc/notes/ea_area.rst``). It keeps the kick at about a
third of its limit and every mismatch sample 4 dB above 55 dB at 1 kHz, and the noise rises by 1.7
µV rms at tt. The 10 pF pair would save another 1,250 µm² but doubles the kick of 1.5 MΩ with 20 pF
and adds 5 µV rms of noise, and the EA does not need the area.

At tt and slow the worst sample falls steadily as the resistor grows (66.0, 64.6 and 62.3 dB at tt,
63.0, 62.0 and 59.9 dB at slow). At fast the three pairs gave 61.7, 59.0 and 61.2 dB.
