Second stage's sampling loop short of its margin at the slow corners
====================================================================

The first whole run of signoff/mdac.toml read mdac_sample_pm at 49.0 degrees at ss_cold and 57.6 at
ss_hot, against 60, with the unity-feedback gates and the OTA of the S/H. The second stage's summing
nodes carry CS and CF of 0.75 pF, half of the S/H's, so its sampling loop crossed near 180 MHz, beyond
the pole that the gates' resistance (1.5 kohm at ss_cold) makes with the 1.6 pF behind them.

Attempts, each `signoff sim signoff/mdac.toml mdac_loop` at ss_cold (and ss_hot where run):

============================================================ ========== ==========
Change                                                       ss_cold    ss_hot
============================================================ ========== ==========
none                                                         49.0 deg   57.6 deg
unity-feedback gates at twice the width (12/0.15, 24/0.35)   59.6 deg
gates as before, 500 fF across the outputs                   57.5 deg   65.5 deg
gates at twice the width, 250 fF across the outputs          63.6 deg   70.0 deg
gates at twice the width, 500 fF across the outputs          66.9 deg   73.0 deg
============================================================ ========== ==========

The last is kept: two MIM units across the outputs, which the common-mode loop does not see. The hold
loop's crossing fell from 46 to 28 MHz at ss_hot, still 15 time constants in the 85 ns that the hold
leaves after the step. The wider gates add about 60 fF to the load of the second stage's own p1ab
buffer, which no bench of signoff/mdac.toml bounds yet.
