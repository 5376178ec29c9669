* a hierarchical extraction in the form that Magic's ext2spice writes, with known capacitances
.subckt core vdd vss botp
C0 botp vss 50f
.ends

.subckt tayres inp inm outp outm d phi1 phi1a phi2 refp refm vcm ibias vdd vss
Xcore_0 vdd vss botp
+ core
C0 botp vss 6f
C1 botp vdd 1f
C2 p1a p1ab 2.5f
C3 p1ab p1a 0.5f
C4 botp core_0/a_10_20# 0.25f
C5 core_0/a_10_20# refsw_1/sel 4f
C6 vdd vss 9f
C7 d p1a 0
C8 outp vbn 1.2e-15
.ends
