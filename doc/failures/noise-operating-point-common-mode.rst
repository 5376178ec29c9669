Common mode of the frozen noise operating point
===============================================

The ``noise`` bench at tt and 100 C put the output common mode of its sampling-phase operating point
19.2 mV from vcm (8.4 mV in hold), against the 20 mV of row noise_cm, so the noise was taken about
19 mV away from where the stage runs. The holds were not the cause: each puts the operating point where
the transient left the outputs (cmc within 0.2 mV of its settled voltage). The transient was. It froze
the stage at the end of the fifth sampling phase, while the switched-capacitor CMFB was still pulling
the common mode in from power-up. A run of twelve periods at tt and 100 C read -126, -80, -42, -19.2,
-9.5, -5.7, -4.4, -3.9 and -3.7 mV at the ends of the first nine sampling phases, settling at -3.66 mV.

The ``loop`` and ``noise`` benches now freeze the stage at the end of its eighth hold and ninth sampling
phase. The sampling-phase operating point then sits 3.9 mV from vcm, within 0.3 mV of where the stage
settles, and the noise row reads 0.252 mV as before.
