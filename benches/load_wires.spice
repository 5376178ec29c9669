* wiring between the blocks of the load copy, from the drawn stage's extraction
.include stage_wires.spice
xwires_load outp outm load_outp load_outm load_d phi2 phi2a phi1 refp_load refm_load vcm_load ibias_load
+ xload.botp xload.botm xload.db xload.p1 xload.p1b xload.p1a xload.p1ab xload.p2 xload.p2b
+ xload.vbn xload.vbcn xload.vbcp xload.vbp xload.vbcm stage_wires
