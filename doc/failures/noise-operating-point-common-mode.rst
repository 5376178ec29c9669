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

With every leaf drawn and extracted the same bench read 7.5 mV again (sampling phase; 5.4 mV in hold).
This time the freeze was not the cause: a run of sixteen periods at tt and 100 C read -7.53 mV at the
end of the ninth sampling phase and -7.27 mV at the sixteenth, so the operating point sat 0.26 mV from
where the stage runs, and the stage itself ran 7.3 mV below vcm. Swapping one extracted leaf at a time
for its schematic in that run put all of the move on the bias generator (-3.3 mV with the schematic
generator, -7.4 mV with the extracted one; the clock buffers, the bootstrapped switches, the comparator
and the reference switches each moved it by less than 0.2 mV). The drawn generator's 12 um mirror
fingers sit in another model bin than the schematic's single devices, which leaves vbcm 2.6 mV lower,
vbp 2.5 mV higher and vbcn 3.8 mV higher at tt and 100 C. The switched-capacitor CMFB holds the output
common mode at vcm plus the difference between the cmc that the OTA's tail needs and vbcm, so the
shift of the loads' bias reaches the output; a source in series with vbcm gave 0.81 mV of output
common mode for each mV of vbcm.

Fix: MN2, the vbcm diode of the bias generator, is 1.6 um wide instead of 1.5 um (schematic and
layout/bias.tcl), which lowers vbcm by 6.6 mV at tt and 100 C. The noise bench then reads 2.1 mV in
sampling and 1.2 mV in hold (``signoff sim signoff/tayres.toml noise --corner tt``, every leaf
extracted), with the noise row unchanged at 0.251 mV.
