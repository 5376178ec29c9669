* wiring between the blocks of the stage under test and of its load copy, which spice/tayres.spice
* leaves out; the drawn stage's own sign-off simulates its extraction instead and does not include this
.include load_wires.spice
xwires_dut inp inm outp outm d phi1 phi1a phi2 refp refm vcm ibias_dut
+ xdut.botp xdut.botm xdut.db xdut.p1 xdut.p1b xdut.p1a xdut.p1ab xdut.p2 xdut.p2b
+ xdut.vbn xdut.vbcn xdut.vbcp xdut.vbp xdut.vbcm stage_wires
