Mismatch settling on the extracted core (attempt 1)
===================================================

With the core extracted, ``settle_mismatch`` (mean plus 3 sigma of 20 fixed-seed samples of the
``step`` bench at tt) reads 0.994 mV against 0.98 mV, where the schematic read 0.688 mV. Without
mismatch the extracted step at tt leaves -0.48935 V and +0.48997 V for the two signs (ideal -0.49 V
and +0.49 V). The errors of 0.65 and 0.03 mV split into about 0.31 mV of differential offset and
0.34 mV of gain error, whereas on the schematic at ss_hot the two signs gave equal errors (0.377 and
0.375 mV).

The first extraction also had 1.4 fF more coupling on each summing node's CF side than on its CS side.
A copy of the deck with that difference cancelled by hand read 1.09 mV instead of 1.53 mV, which is the
0.44 mV that 1.4 fF in 1.5 pF predicts, and a 6.4 fF coupling between ``sumn`` and ``sump`` changed
nothing. The layout now trims the CS bottom-plate straps (CS side minus CF side +0.03 fF on both
nodes), which gave the 0.647 mV of ``settle`` at tt.

The offset that is left matches the clocks' coupling to the two summing nodes, which differs between
the sides: ``sumn`` couples 0.71 fF to ``p1`` and 0.20 fF to ``p2``, ``sump`` 0.34 fF and 0.09 fF. Both
clocks switch after phi1a has isolated the summing nodes, so that charge is not cancelled, and
0.37 fF of difference at 1.8 V in 1.5 pF is about 0.45 mV. The fix still to make is in
layout/core.tcl: route ``p1`` and ``p2`` so that each summing node sees the same coupling to them, or
trim the difference as the CS straps are trimmed, and read both from the extracted netlist. The row
stays open in signoff/pending until then.
