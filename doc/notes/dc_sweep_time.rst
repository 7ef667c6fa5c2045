Time of the DC sweeps
=====================

Every point of the ``drop`` and ``acc`` sweeps needs gmin stepping. The plain Newton iteration from
the previous point fails and the dynamic gmin stepping fails after it, at every corner, with the
drawn blocks of commit 81111c9 as well as with the redrawn ones, so each point costs 0.3 s (85 °C)
to 1.2 s (−40 °C). A ``signoff sim`` of ``drop`` at tt and −40 °C on commit 81111c9 took 485 s for
its 451 points, and the sign-off run of ``signoff/swaytrack.toml`` on the redrawn core took 22 min
37 s on 8 cores, 43 processor-minutes of it in ``drop`` and 86 in ``acc``. Raising itl1 or itl2,
a shunt of 10 or 1000 GΩ on every node, KLU, or ``noopiter`` did not stop the stepping.

Fix
---

``drop`` sweeps from 2.7 to 1.8 V in 20 mV steps to find the trip, then again in 1 mV steps within
40 mV of it, 127 points in place of 451. At tt the dropout came out 155.81 and 220.31 mV at −40 and
85 °C against 155.82 and 220.20 mV from the 2 mV sweep, in 114 s for both runs. ``acc`` steps the
input in 0.2 V in place of 0.1 V, still from 2.7 to 5.5 V with both ends included. The output moves
by a few µV over the input range, so the extremes do not hide between points.
