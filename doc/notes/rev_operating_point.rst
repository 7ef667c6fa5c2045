Operating points lost at the slow corner
========================================

With the first reverse block, the sign-off run of ``signoff/swaytrack.toml`` on the working tree of
commit 7ae3718 with the block lost its operating point in runs at ss and −40 °C only: two of the
54 ``stab`` runs (30 µA), two of the 12 ``line`` runs, four ``psrr`` and four ``start`` mismatch
samples, and points of 28 of the 30 ``acc`` samples. Gmin stepping and source stepping both
failed, and ngspice's transient fallback ended with the soft-start node near zero and the output at
−1.9 to −4.2 V under the current-source load. The phase margin, the accuracy, the line deviation
and the mismatch rows were missed or not measured.

Cause
-----

The block's bias was fed from the output alone. While the search drives the output to zero or
below, the comparator has no bias and its nodes float, and the hysteresis and the EAO pull-down
close positive loops through the regulator. On copies of seven failing decks, taking the bias from
the input let all seven searches converge, and removing the hysteresis or the pull-down let six.
With a start-up leak in the bias, six more decks of a second run failed, and removing the
hysteresis, removing the pull-down or weakening the pull-down let all six converge. This points at
the unbiased comparator and the strength of its loops rather than at a second real state.

Fix
---

A string of eight long PMOS devices from the well, with a diode drop, feeds about 0.03 µA at tt
and 0.2 µA at fast into the bias, so the comparator is biased whenever the well is up. The EAO
pull-down is W/L = 1/1 in place of 4/0.5, still tens of microamperes against the EA's few. With
both, the thirteen searches that had failed in the two sign-off runs converged to the regulated
output (1.793 to 1.807 V).

That was not enough once the pass device was simulated from its merged extraction: the timed
``make test`` on commit a5bec8e lost the operating point in seven ``acc`` samples, two ``stab``
runs (3 mA) and two ``start`` samples at the slow corner, again with the comparator unbiased and
``d`` undriven. A PMOS from VIN to ``d`` with its gate on VOUT (W/L = 0.42/1) now holds the
comparator released whenever VIN is a threshold above VOUT, which is every state of a search
where the output has collapsed, and it is off near the trip. On copies of all 24 decks that had
failed, every search then converged to the regulated output.
