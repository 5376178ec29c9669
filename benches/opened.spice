* the stage under test built from its blocks as in the stage netlist, with its loop opened at the ota outputs
* vinj and iinj inject for the loop gain; at dc they are a plain wire
xclock vdd_dut 0 phi1 phi1a phi2 p1 p1b p1a p1ab p2 p2b clkbuf
xbias vdd_dut 0 ibias_dut vbn vbcn vbcp vbp vbcm bias
xbootp vdd_dut 0 inp botp p1 p1b bootstrap
xbootm vdd_dut 0 inm botm p1 p1b bootstrap
xota vdd_dut 0 sump sumn ota_outp ota_outm cmc vbn vbcn vbcp vbp ota
xcaps botp botm sumn sump fbp fbm 0 caps
xcmfb vdd_dut 0 outp outm cmc vcm vbcm p1 p1b p2 p2b cmfb
xgates vdd_dut 0 sump_gate sumn_gate outp outm fbp fbm vcm p1a p1ab core_gates
xsensep sump_gate sump charge_sump charge_sense
xsensen sumn_gate sumn charge_sumn charge_sense
.include core_wires.spice
xcomparator vdd_dut 0 botp botm p1a p1ab d db vbn comparator
xrefp vdd_dut 0 botp refp refm p2 p2b d db refsw
xrefm vdd_dut 0 botm refp refm p2 p2b db d refsw

* wiring between the blocks, from the drawn stage's extraction, here and in the load copy
.include load_wires.spice
xwires_dut inp inm outp outm d phi1 phi1a phi2 refp refm vcm ibias_dut
+ botp botm db p1 p1b p1a p1ab p2 p2b vbn vbcn vbcp vbp vbcm stage_wires

vinjp outp ota_outp dc 0 ac 0
vinjm outm ota_outm dc 0 ac 0
iinjp 0 outp dc 0 ac 0
iinjm 0 outm dc 0 ac 0

.include holds.spice
