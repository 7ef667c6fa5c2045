Error amplifier gain short at the fast corner
=============================================

The first ``ea_gain`` runs (``signoff sim signoff/swaytrack_ea.toml ea_gain --schematic``, one corner
at a time) gave 80.87 dB at tt, 81.43 dB at slow and 69.37 dB at fast, under the 70 dB that the
buffer needs. The extracted netlist of the first drawn EA gave 69.07 dB at fast.

Cause
-----

The bleed that holds EAO low during the soft start was a single 0.8/4 NMOS from EAO to VSS. At ff
and 85 °C its output resistance is comparable to that of the cascoded output, and it took 2.1 dB of
gain. With the bleed removed from a copy, the fast corner gave 71.68 dB.

Attempts
--------

.. list-table::
   :header-rows: 1

   * - Change
     - tt
     - slow
     - fast
   * - PMOS cascodes lengthened to 2 µm, with and without longer bias replicas
     - not run
     - 54 dB
     - 78.2 dB
   * - NMOS mirror cascodes lengthened to 2 µm, with longer bias replicas
     - not run
     - not run
     - 69.65 dB
   * - Bleed cascoded by a 0.8/1 NMOS with its gate on ``nc``
     - 85.37 dB
     - 83.38 dB
     - 71.44 dB

The longer PMOS cascodes leave the folding sources without headroom at 2.7 V and −40 °C. A length
of 1.5 µm was avoided because the 5 V NMOS model bin there gave 65 dB at tt and 31 dB at fast.

Fix
---

The bleed is cascoded (``XMB1`` over ``XMB2``), with the cascode's gate on the mirror's cascode bias,
so it keeps its 0.2 µA while its output resistance leaves EAO. The extracted netlist gives 83.60,
81.94 and 71.05 dB (``signoff run signoff/swaytrack_ea.toml``). The crossings at 5.5 V still fall
short (see ``doc/crossings.rst``).
