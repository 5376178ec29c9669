Input-referred noise above its row (first attempt)
==================================================

The ``noise`` bench at typical and 100 C reads 0.365 mV against the 0.3 mV of row (4): 0.232 mV from
the charge sampled on the summing nodes (switch thermal noise, which is the sampled kT/C, plus the OTA
in unity feedback) and 0.283 mV from the output in hold. Only 0.06 mV of either comes from below 1 MHz,
so flicker noise, which the correlated double sampling would cancel, is not the cause. The hold figure is about 1.8 times the plan's 0.16 mV. It includes every noise source of the load copy that reaches the output node. The OTA's PMOS loads run at about the same overdrive as its input pair, so they are expected to add about as much noise; their share was not measured. For thermal noise in a closed loop the total depends on the load capacitance and the noise factor rather than on gm, so more OTA current alone is not expected to close the gap. The row stays open.
Still to try: separating the load copy's own noise from the stage's, and lowering the noise factor of the
PMOS loads.
