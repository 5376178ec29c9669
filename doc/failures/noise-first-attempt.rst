Input-referred noise above its row (first attempt)
==================================================

The ``noise`` bench at typical and 100 C reads 0.365 mV against the 0.3 mV of row (4): 0.232 mV from
the charge sampled on the summing nodes (switch thermal noise, which is the sampled kT/C, plus the OTA
in unity feedback) and 0.283 mV from the output in hold. Only 0.06 mV of either comes from below 1 MHz,
so flicker noise, which the correlated double sampling would cancel, is not the cause. The hold figure
is about 1.8 times the plan's 0.16 mV. It includes every noise source of the load copy that reaches the
output node, and the OTA's PMOS loads and cascodes add about as much as its input pair. Doubling the
OTA current left the hold noise nearly where it was, as expected for thermal noise in a closed loop,
whose total depends on the load capacitance and the noise factor rather than on gm. The row stays open.
Still to try: separating the load copy's own noise from the stage's, and lowering the noise factor of the
PMOS loads.
