Model block decks
=================

Two of the model's block decks failed in their first form.

Error amplifier balance at the slow corner
------------------------------------------

The ``ea.sp`` deck finds the FB voltage at which the amplifier, with EAO held at the 10 mA level,
draws no output current. Its first sweep ran from 1.15 to 1.25 V in 100 µV steps. At tt the whole
model took 15 s, but at the slow corner the deck alone took 88 s, because every point of the sweep
needed many Newton steps at −40 °C (``signoff sim signoff/swaytrack.toml model --corner slow``).
ngspice also ran two threads.

Fix: the sweep runs from 1.17 to 1.23 V in 2 mV steps, inside the input pair's linear range, where
the linear interpolation of ``meas`` finds the balance as well as the fine sweep did. The decks run
with ``set num_threads=1``. The model then takes 9 to 13 s at each corner.

Soft-start noise stirred by the open output
-------------------------------------------

The noise deck first left EAO open except for the 1 TH inductor that holds its DC level. The
soft-start node's noise then peaked at 383 nV/√Hz near 10 kHz (tt), above the 157 nV/√Hz of its
1.5 MΩ resistor, where the RC filter should have taken it down. The open output rings with the
amplifier's own output admittance near 8 kHz, and the large internal swings coupled back onto the
soft-start node.

Fix: a 30 pF capacitor on EAO stands in for Cc in the noise deck. The input-referred noise does not
depend on that load, and the soft-start node then shows 157 nV/√Hz falling to 70 nV/√Hz at 10 kHz.
The model's output noise agrees with the whole circuit's ``.noise`` within 0.3 µV rms from 10 Hz to
100 kHz at every corner.
