Input pair drawn 7 um wide per finger
=====================================

LVS read the input pair as 56 um against 60 um. The finger width was the device width over the finger
count in Tcl, and with both numbers whole the division truncated 7.5 to 7. The division is now done in
floating point.
