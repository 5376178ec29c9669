Slow hold settling at the slow corners
======================================

With 49 uA in each OTA branch the hold output at ss_cold was still 2.0 mV from its final value 70 ns
into the hold and about 0.9 mV at its end (time constant near 12 ns, after a slewing start), which left
no margin to the 0.98 mV row; ss_hot read 1.0 mV. The OTA branch current was doubled, with every device
widened by two so that each keeps its overdrive and the window below vcm is unchanged: input pair
40/1 um, NMOS cascodes 120/0.8 um, PMOS cascodes 120/0.5 um, PMOS loads 240/2 um, fourteen tail units
on vbn and six on cmc.
