Servo of the buffer's pole bench
================================

``buf_pole`` holds the output near 1.8 V at DC with a servo on EAO and measures the PG pole above
it. The first extracted run of ``make crossings`` gave no figure at ff with high passives, 5.5 V and
85 °C. The operating point had settled with EAO at −3.68 kV and VOUT at 5.48 V: the servo, a plain
gain of 1000, had no bound, and at that gate voltage the kit's gate-induced drain leakage of the
buffer's NMOS sank enough current from PG to turn the pass device on. The circuit was not at fault,
only the bench's operating point.

Fix
---

The servo's output is 1 + tanh(1000 · (1.8 V − VOUT)), bounded to 0 to 2 V. ``signoff sim`` of
``buf_pole`` at the three corners and the six crossings then gave 162.8 kHz at ff with high
passives, 5.5 V and 85 °C, the least, and 208.9 kHz at tt as before.
