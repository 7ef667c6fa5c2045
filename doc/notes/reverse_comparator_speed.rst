Reverse comparator too slow to hold the peak
============================================

The first reverse block compared VOUT with VIN in a common-gate pair: a PMOS diode ``ma`` from
VOUT biased by 8 sink units and a matched PMOS ``mb`` from VIN loaded by 6 units, both W/L = 20/8,
with 0.8 and 0.6 µA. The static trip was 15 mV, but in the ``reverse`` bench at fast and 50 mA the
comparator flipped only when VOUT was about 70 mV above VIN, 220 ns after the crossing, and the peak
current into VIN was 26.4 mA against the 20 mA row (``signoff sim signoff/swaytrack.toml reverse
--corner fast --at iload=50m`` with a 5 ns step on the working tree of commit 7ae3718). With the
bench's first 100 ns step the same circuit read 17.2 mA, because the step stepped over the peak.

Cause
-----

While VIN is above VOUT, ``mb`` can carry far more than its sink, so it sits in triode with its
drain at VIN. Its gate-channel capacitance, about 240 fF, then ties the output node to ``g``. To trip,
that charge had to leave through the 0.6 µA sink while the node also followed VIN down at 0.55 V/µs,
which took about 200 ns and 60 mV of overdrive.

Fix
---

``mb`` drains into a cascode ``mc`` whose gate sits 0.1 V under ``g``, taken from a 55 kΩ resistor
in series with the diode, so that ``mb`` saturates within about 0.1 V of VIN and only the small
drain of ``mc`` swings. The sinks are 24 and 16 units (about 1.9 and 1.3 µA), and ``ma`` and ``mb``
are W/L = 80/2. On the working tree before the first commit of the block, ``reverse`` gave a peak of
12.5 mA at fast and 50 mA, 9.9 mA at tt and 9.4 mA at slow, with the pass device's drive under
0.7 V 111 to 162 ns after the crossing.

The same change set the trip. With W/L = 40/2 and 24 against 18 units, 30 mismatch samples of
``rev_trip`` gave a trip of 3.2 to 14.0 mV (standard deviation 1.29 mV, slow mean 5.6 mV) against
the row's 5 to 20 mV. With W/L = 80/2 and 24 against 16 units they gave 6.7 to 17.1 mV (standard
deviation 0.91 mV), and the release stayed at 2.2 mV or more.
