Dropout sweep on a second solution
==================================

With the reverse block added, the ``drop`` bench's dc sweep read a dropout of 277.3 mV at tt and
−40 °C, where the release runs of commit e661120 gave 155.8 mV (``signoff sim
signoff/swaytrack.toml drop --corner tt`` on the working tree of commit 7ae3718 with the block).

Cause
-----

From 2.05 V down, several points of the sweep converged to a second operating point: the bias
nearly off (``nb`` at 0.37 V), the soft-start reset asserted, EAO at 12 mV and the pass device
off, so the 50 mA current source pulled VOUT to −4.2 V. The next points alternated between that
solution and the regulated one. Each dc point is solved afresh with gmin stepping, and nothing in
the sweep keeps it on the branch that the circuit follows in time, where the bias keeps running
while the supply falls slowly.

Fix
---

``drop`` ramps VIN from 2.7 to 1.8 V in 9 ms in a transient and reads the input where VOUT has
fallen 1 % below its value at 2.7 V. At 0.1 V/ms the output capacitor takes 0.1 mA, 0.2 % of the
load. The same working tree then gave 149.8 mV at tt and −40 °C and 225.9 mV at slow and 85 °C.
The transient bench on commit 7ae3718, without the block, gave 169.3 and 219.5 mV there, against
155.8 and 235.3 mV from the dc sweep of the release runs, so the method moves the figure by up to
16 mV either way. The bench also prints the well switch's drop, held by the row ``well_drop``.
