Operating point of the loop and noise benches
=============================================

With a rough OTA, CMFB and bias written only to try the benches before the real blocks existed, floating
nodes held at their settled voltages alone gave an output common mode 130 to 480 mV from vcm in hold,
because the common-mode gain from cmc to the outputs is near a thousand and the transient settles cmc
only to tens of microvolts. A chord search for the holds then failed from the railed starting point, and
a bisection could not be written reliably in the control language.

Each hold now aims at the node's settled voltage, corrected by 25 or 100 times the output's distance
from its settled value, and drives the node through the same noiseless 1 Tohm resistor. At 100 C the
junction leakage on cmc and on the summing nodes reached picoamperes, which across 1 Tohm moved them by
volts, so each hold also has a gain of 1e4 on the node's own error. A 1 F capacitor behind each hold
grounds it above a microhertz, so the correction shapes the operating point and nothing in the ac or
.noise runs, and the gain is zero through the transient. The two benches set gmin to 1e-15 so that the
junction gmin does not outweigh the 1 Tohm path. The operating-point common mode is now within 12.4 mV
of vcm in every run.
