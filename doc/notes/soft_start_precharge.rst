Soft start charged before the supply rises
==========================================

The soft-start node is an RC from VREF (1.5 MΩ and 20 pF). With VREF already present it is at
1.2 V before VIN rises, so the input pair sees the full reference while FB is at zero. The
``start`` bench, which holds VREF at 1.2 V and starts from an operating point without ``uic``, gave
with the capacitor left charged (the reset devices removed from a copy of ``swaytrack_ea``):

================  =========================================  ======================
corner            no load                                    36 Ω (50 mA)
================  =========================================  ======================
tt                peak 1.809 V, settled in 12.5 µs           peak 1.803 V
slow              2.42 V at the end of the 400 µs run        overshoot 24 %
fast              peak 1.822 V, settled in 8.8 µs            peak 1.815 V
================  =========================================  ======================

At tt and fast the loop follows the ramp closely, so the soft start only failed to act. At slow the
output overshoots and, with no load, stays high because only the divider's 3 µA discharges 1 µF.

Fix
---

``swaytrack_ea`` contains a reset. Node ``rst`` is lifted by a vin edge through a 0.2 pF MIM
capacitor and held up by a weak always-on PMOS string, and two NMOS switches then discharge the
soft-start capacitor and pull EAO low. A unit sink from ``nb`` pulls ``rst`` low once the bias is up,
and the RC then ramps from zero. A ``restart`` bench drops VIN to 0 V for 100 µs with VREF held and
checks that the soft start acts again. Both benches meet their rows at every corner with the reset
in place (``signoff sim`` runs of ``start`` and ``restart`` at tt, slow and fast, samples 0).
