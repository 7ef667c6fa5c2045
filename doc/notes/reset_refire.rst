Soft-start reset re-fired by a fast supply step
===============================================

A review run at tt with 36 Ω and VREF held stepped VIN from 3.3 to 5.5 V in 100 ns. The 0.2 pF
capacitor that lifts ``rst`` at a supply ramp lifted it to 1.02 V, the reset switches pulled the
soft-start node down by 3.6 mV, and VOUT dipped by 12.7 mV and took about 600 µs to return.

Cause
-----

The capacitor injects C·dV/dt into ``rst``, 4.4 µA for that step, and the single unit sink on
``rst`` carries about 2 µA at tt and 1.3 µA at ss and −40 °C. Any supply edge faster than about
10 V/µs at tt, or 6.5 V/µs at ss and −40 °C, therefore re-fired the reset while the bias was up.

Fix
---

The sink ``XMR4`` is six unit sinks (W/L = 48/4), so the same kick leaves ``rst`` at a few tens of
millivolts. The pull-up string and the capacitor still lift ``rst`` during a ramp from zero, when
the bias and therefore the sink are not yet on, so the start and restart behaviour is kept. The
project's ``line`` bench steps VIN between 2.7 and 5.5 V with 100 ns and 1 µs edges at 10 µA and 50
mA, and its ``line_softstart`` row holds the soft-start node's drop to 10 mV. In the sign-off run on
commit e1aa295 the node dropped by at most 3.24 mV (fast, 100 ns, 50 mA) and ``rst`` rose to at most
64.8 mV (slow, 100 ns).
