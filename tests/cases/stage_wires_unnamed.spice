* a top-level net with no label, which the script must refuse
.subckt tayres inp inm outp outm d phi1 phi1a phi2 refp refm vcm ibias vdd vss
C0 botp vss 6f
C1 a_120_340# vss 2f
.ends
