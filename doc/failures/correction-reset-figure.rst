Reset test failing instead of counting
======================================

The first cut of the ``correction_reset`` driver counted wrong cleared codes apart from the unknown
bits and exited with 1 whenever one was seen. Under the planted missing reset on the output register
(tests/faults/correction_missing_reset.patch) the run then ended in an error. Signoff does not take a
run that cannot give a value as a caught fault, so the fault would have gone unreported.

Every set bit of a code that must be the cleared value (during reset, and at the first five rising
edges after its release) now counts into ``unknown_bits`` together with the unknown bits seen at the
clock edges and just after reset is asserted. The parts are printed as ``unknown_seen`` and
``uncleared_bits``. On the design all three read 0. Under the fault they read 20, 10 and 30, because
the code is unknown until the first rising edge and keeps its last value from the second assertion
of reset to the next rising edge.
