Block benches loaded below the stage
====================================

The clock buffer bench and the comparator benches (offset, decision) drove clkbuf into fixed
estimates of the switch loads, 150 fF on p1a and p1ab and 80 fF on p1, p1b, p2 and p2b, set before
the capacitors, the phi1a and plate gates and the CMFB grew by 1.5 and before the core was drawn.
The comparator's input held 1 pF, the size of CS before the resize. Found by reading the benches at
the review of this issue's change.

Cause: the estimates were never measured against the stage, and nothing tied them to it.

Fix: a whole-stage bench, ``clock_load`` (benches/clock_load.sp), takes the charge that each clock
driver moves on its edges (minus the sum of its two drain currents, integrated over 2 ns) with the
extracted core. At tt it reads p1a 154, p1ab 168, p1 77, p1b 104, p2 91 and p2b 92 fF, so the
estimates were up to 30% low on p1b. benches/clock_loads.spice now holds those loads with about 10%
added, for the clkbuf, offset and decision benches alike, and rows clock_load_* hold each measured
load under the value there at every corner. The first values (170 and 185 fF on p1a and p1ab, 10%
over tt) failed those rows in the clean-clone CI run: at ss_hot the stage loads p1a with 176 fF
and p1ab with 196 fF, so the bench loads went up to 195 and 215 fF. The comparator's input holds 1.5 pF. The drivers keep
their sizes; their comments give the measured fanout (14 to 18). With the final loads, the clean-clone run
of the change reads the phi1a lead at 1.96 ns at worst (1.99 ns before), the comparator's decision at
ss, 0 C at 1.77 ns (1.70 ns before) and its offset sigma at 3.24 mV.

The same reading found two more loads left from before the core was drawn. The opened stage of the
``loop`` and ``noise`` benches carried the core's schematic wire estimates (12 fF on each summing
node, where the extraction has 53 fF to ground and 67 fF beside CS), and the ``switches`` bench
loaded the plate with 1.06 pF, from CS at 1 pF. Fix: ``layout/wires.py`` writes every capacitance
of the extracted core into benches/core_wires.spice (``make core-wires``), and row wires_in_step of
signoff/core.toml fails when that file falls out of step with the extraction; the plate now holds
1.63 pF. At tt the loop's phase margins read 91.3 deg (hold) and 88.2 deg (sampling); at tt, 100 C
the noise reads 0.252 mV (0.255 mV before) and the operating point's common mode 19.2 mV from vcm
(18.5 mV before, against 20 mV); at ss_hot the switches bench reads 73.5 ohm, as before.
