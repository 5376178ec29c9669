Devices too far from taps
=========================

With taps only in the rings round the NMOS and PMOS groups, the middle of the input pair and of the
PMOS loads lay more than 15 um from a tap, which Magic's latch-up rules (LU.2, LU.3) refuse. A tap strip
now runs between the input pair and the tail, between the tail and the NMOS cascodes, and between the
PMOS rows, joined to the ring at both ends.
