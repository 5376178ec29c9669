Unused gate contacts under minimum area
=======================================

The kit's generator puts a poly contact at both ends of a finger. In the switch banks only the outer
one is wired, and for the 0.15 um and 0.35 um gates the metal1 on the inner one is 0.29 um by 0.23 um,
under the 0.083 um2 minimum (met1.6). The script grows that metal to 0.29 um by 0.35 um.
