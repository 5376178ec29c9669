* a capacitance line cut short
.subckt tayres inp inm outp outm d phi1 phi1a phi2 refp refm vcm ibias vdd vss
C0 botp vss 6f
C1 botm vss
.ends
