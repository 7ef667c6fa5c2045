Current of the reverse block
============================

The plan gave the reverse block at most 3 µA from VIN in regulation. The built block takes about
4.4 µA at tt: ``iq`` is 32.2 µA in the release run of commit 80fef8a against 27.8 µA in that of
commit e661120, before the block. About 1.3 µA flows from VIN through the comparator's input
device, and about 2.7 µA from VOUT through the bias and the comparator's diode, which the pass
device then supplies. The start-up leak adds 0.03 µA at tt and 0.2 µA at fast.

The comparator's speed sets the current. Its input device must leave triode and its output node
swing most of a volt within tens of nanoseconds of the crossing, and with 0.8 and 0.6 µA in its
sinks the peak current into VIN was 26.4 mA against the 20 mA row
(``notes/reverse_comparator_speed.rst``). With 1.9 and 1.3 µA it is 12.1 mA. The budget is
therefore moved to 4.5 µA in all. The quiescent current stays well under the specification's
60 µA.
