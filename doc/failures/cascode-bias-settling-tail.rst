Slow settling tail from the NMOS cascode bias
=============================================

At ss_hot the first cut's hold error fell with about 8 ns to 2 mV and then much more slowly, ending
the hold at 0.46 mV against the OTA's own static error of 0.16 mV. A copy of the ``step`` deck at
ss_hot with the bias nodes written out showed the cause. At each phase change the common mode of the
summing nodes, the tail and the outputs jumps by 30 to 80 mV, and the gate capacitance of the two NMOS
cascodes (about 1.1 pF) couples that jump onto ``vbcn``. The node rose 80 mV, fell 18 mV below its
settled voltage, and then recovered with a time constant of 30 to 40 ns, because its only drive was
a 6/0.8 um diode carrying 5 uA. While ``vbcn`` sat low, the input pair had less drain voltage and the
OTA's gain at the 0.49 V residue was about 1,800 instead of 2,850, so the differential error of the
summing nodes fell from 0.27 to 0.17 mV over the last 25 ns of the hold.

The ``vbcn`` branch now carries 20 uA at the OTA cascode's current density (48/2 um source, 24/0.8 um
diode, 4/7 um triode device), which scales its drive with the 1.5 times wider cascodes. The triode
device went from 1 to 4 um wide, which also removed its narrow-width threshold shift and lowered
``vbcn`` by about 70 mV at ss_hot. An ``ota`` bench sweep of the triode length (7, 10 and 13 um) gave
the best static error at ss_hot with 7 um (0.149 mV against 0.25 and 0.60 mV), because the lower
``vbcn`` widens the window below vcm. After the change ``vbcn`` recovers with about 14 ns and is within
0.1 mV of its settled voltage at the end of the hold. On the schematic at ss_hot, with the capacitors
and the OTA resized as well, the ``step`` error is 0.38 mV and the error left at the end of the hold
is the OTA's finite gain. The bias now draws about 50 uA at 10 uA of reference, above the plan's
40 uA, and the stage's power at typical is 0.64 mW against 0.8 mW.
