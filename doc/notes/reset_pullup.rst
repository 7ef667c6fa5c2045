Soft-start reset held on at high supply and cold
================================================

The first reset pull-up was three long PMOS devices with their gates at VSS. The ``signoff sim`` run
of ``acc`` (samples 0) at the slow corner gave an output of −28.1 V: above 4.6 V input the regulator turned off. The
operating point showed ``rst`` rising with VIN until the reset switches pulled EAO to VSS.

Cause
-----

The pull-up current grows with the square of VIN. At ss and −40 °C it reached 1.9 µA at 5.5 V,
while the unit sink that should hold ``rst`` low carries only about 1.3 µA there. The negative
output is the bench's ideal load current pulling the unpowered output below ground.

Fix
---

The pull-up is a diode-connected PMOS followed by seven long PMOS devices, 0.22 µA at 5.5 V at ss,
−40 °C and at ff, 85 °C, well under the sink. It no longer lifts ``rst`` fast enough by itself during
a 10 µs ramp, so a 0.2 pF MIM capacitor from VIN lifts it with the edge. The change also removed
about 1.4 µA of quiescent current at 5.5 V (``iq`` at fast, ``signoff sim`` with samples 0). The
``signoff sim`` run of ``acc`` at slow, samples 0, then gave 1.7969 to 1.7972 V.
