Latch wiring slows the decision
===============================

The first extracted comparator took 3.03 ns to decide at ss_cold, against 1.77 ns on the schematic
and a limit of 3 ns. The same netlist with its wiring capacitors removed decided in 1.66 ns, and
with only those on o1 and o2 removed in 2.13 ns, so the latch's own wiring was the cause. Every
terminal of the latch reaches its metal2 track through a metal1 riser across the channel, and at
0.3 um tracks and 0.23 um risers each regenerating node carried about 8 fF, as much as its
devices. A wider track pitch only lengthened the risers (3.07 ns). The risers and tracks are now
drawn at the minimum width, and o1 and o2 sit two tracks apart near the middle of the channel,
which brought o1 to 7.0 fF and the decision at ss_cold to 2.86 ns.
