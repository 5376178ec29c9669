Decision time of the drawn comparator
=====================================

After the latch wiring was thinned (layout-comparator-latch-wiring.rst) and the block benches took
the heavier clock loads of the drawn stage, the extracted comparator still decided in 2.92 ns at
ss_cold in benches/decision.sp, against 1.83 ns for its schematic and a limit of 3 ns. The
``threshold`` comparator of the second stage reuses the same latch, so the margin was wanted back
on both views.

The extracted netlist was run at ss_cold with groups of its wiring capacitors removed:

============================================  ==============
Capacitors removed                            Decision (ns)
============================================  ==============
none                                          2.92
all                                           1.72
latch and set-reset latch nodes               1.68
o1 and o2 only                                2.11
x1, x2 and latch_tail only                    2.54
d, db, set and reset only                     2.57
pam and pap only                              2.72
clkb only                                     2.77
============================================  ==============

The clock was not the cause, since p1ab crossed half the supply 0.17 ns after p1a fell in both
netlists. The cause is the latch's own wiring (7 fF on each of o1 and o2, 3 fF on x1 and x2, 5.6 fF
on latch_tail and 8 fF on d and db), charged by a latch whose input pair has little overdrive. The
preamplifier's outputs sit at 0.83 V at ss_cold, so the latch outputs only began to fall 1.07 ns
after p1a (0.71 ns on the schematic) and split by half the supply at 2.13 ns (1.22 ns).

Sizes were then scaled in the extracted netlist, with its wiring kept, at ss_cold:

======================================================  ==============
Change                                                  Decision (ns)
======================================================  ==============
regenerative pairs twice as wide                        3.17
set-reset latch twice as wide                           2.83
latch input pair 0.15 um long                           2.90
latch tail twice as wide                                2.75
latch input pair and tail twice as wide                 2.18
preamplifier loads twice as wide                        2.04
preamplifier loads and latch tail twice as wide         1.92
======================================================  ==============

Wider preamplifier loads raise pam and pap at the instant p1a falls from 0.83 to 0.92 V at ss_cold,
which drives the latch pair harder from its first instant. The ratio of the cross-coupled to the
diode loads is kept, and the preamplifier's gain falls from about 7.6 to 6.2, which the offset
budget absorbs (comparator-offset-drawn.rst). A wider latch pair would have needed two more latch columns and moved the
output pins, whereas the loads and the tail fit the present outline.

Fix: the diode loads are 4/1 um and the cross-coupled loads 2/1 um (drawn as units of 1 um), and the
latch tail is 4/0.15 um, drawn as two units of 2 um in the free column on the axis. The vdd tap
strip between the blocks moved up by 0.25 um to clear the taller load units. The outline and the
pins are unchanged. The latch pair, the regenerative pairs, the reset devices and the set-reset
latch keep their sizes.

decision_corners, in ns:

==========  =================  =================  ================  ================
Corner      Schematic before   Extracted before   Schematic after   Extracted after
==========  =================  =================  ================  ================
tt          0.71               1.01               0.64              0.95
ss_hot      1.09               1.63               0.94              1.42
ss_cold     1.83               2.92               1.34              1.94
ff_cold     0.48               0.68               0.44              0.68
==========  =================  =================  ================  ================

These are from ``signoff sim signoff/comparator.toml decision`` (the clock buffer's schematic). In
the whole stage's configuration, with the clock buffer extracted as well, the drawn comparator
decides in 0.95, 1.43, 1.93 and 0.69 ns at the same corners.
