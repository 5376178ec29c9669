Mismatch settling on the extracted core
=======================================

Attempt 1
---------

With the core extracted, ``settle_mismatch`` (mean plus 3 sigma of 20 fixed-seed samples of the
``step`` bench at tt) reads 0.994 mV against 0.98 mV, where the schematic read 0.688 mV. Without
mismatch the extracted step at tt leaves -0.48935 V and +0.48997 V for the two signs (ideal -0.49 V
and +0.49 V). The errors of 0.65 and 0.03 mV split into about 0.31 mV of differential offset and
0.34 mV of gain error, whereas on the schematic at ss_hot the two signs gave equal errors (0.377 and
0.375 mV).

The first extraction also had 1.4 fF more coupling on each summing node's CF side than on its CS side.
A copy of the deck with that difference cancelled in its text read 1.09 mV instead of 1.53 mV, which is the
0.44 mV that 1.4 fF in 1.5 pF predicts, and a 6.4 fF coupling between ``sumn`` and ``sump`` changed
nothing. The layout now trims the CS bottom-plate straps (CS side minus CF side +0.03 fF on both
nodes), which gave the 0.647 mV of ``settle`` at tt.

The offset that is left matches the clocks' coupling to the two summing nodes, which differs between
the sides: ``sumn`` couples 0.71 fF to ``p1`` and 0.20 fF to ``p2``, ``sump`` 0.34 fF and 0.09 fF. Both
clocks switch after phi1a has isolated the summing nodes, so that charge is not cancelled, and
0.37 fF of difference at 1.8 V in 1.5 pF is about 0.45 mV. The fix still to make is in
layout/core.tcl: route ``p1`` and ``p2`` so that each summing node sees the same coupling to them, or
trim the difference as the CS straps are trimmed, and read both from the extracted netlist.

Attempt 2 (met)
---------------

Cause, found by extracting a copy of the script with the p1 lines cut into pieces, so that each
piece came out as its own node: each summing node took about 0.27 fF of p1 from its own switch bank
(the summing-node gate stands next to a CMFB gate on p1), equal on both sides; the rest came from the
summing buses. The ``sumn`` bus runs on metal5 across the whole array, over both switch banks, 2.6 um
above the banks' top tracks, while the ``sump`` bus runs 4 um higher and over one bank only, so
``sumn`` alone took the tracks' fringe. A metal4 vss shield over the tracks took off only a third of
it (0.48 to 0.40 fF on ``sumn`` with ``sump`` at 0.27 fF), and was left out.

Fix, in layout/core.tcl: the top tracks of both banks sit 6.6 um under the ``sumn`` bus instead of
2.6 um (the core's outline did not change: the banks are shorter than the OTA beside them), and
their order puts phi1a and its complement nearest the buses, where their equal and opposite edges
cancel, with p1 and p2 farthest. The dummy ring now drops to the substrate strip on both sides, so
the banks stay mirror images. Extracted: p1 0.269 fF to each summing node, p2 0.079 fF to each; CS
side minus CF side +0.043 and +0.040 fF.

Figures: ``step`` at tt on the extracted core leaves 0.338 mV (0.647 mV before), and
``settle_mismatch`` reads 0.757 mV against 0.98 mV (mean plus 3 sigma of 20 fixed-seed samples,
``signoff sim signoff/tayres.toml step --corner tt``). ``signoff run signoff/core.toml``: settle
0.338 to 0.447 mV at its four corners (0.647 to 0.771 mV before), SIGNOFF PASS.

Guard: ``layout/coupling.py`` now prints the coupling of p1 and p2 to ``sumn`` minus that to
``sump``, held by row coupling_clocks of signoff/core.toml at 0.05 fF (0.06 mV of offset at 1.8 V
over CF).
