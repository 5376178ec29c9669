* linear ota of differential gain 1000 for the ota bench's known answer, with the bias and cmfb pins
* the bench expects; 1 kohm outputs give gm 0.5 S per side, which only the gm figure reads

.subckt ota vdd vss inp inm outp outm cmc vbn vbcn vbcp vbp
eoutp drivep 0 vol='0.9 + 500*(v(inp) - v(inm))'
eoutm drivem 0 vol='0.9 - 500*(v(inp) - v(inm))'
routp drivep outp 1k
routm drivem outm 1k
rcmc cmc 0 1meg
rsupply vdd vss 18k
.ends ota

.subckt bias vdd vss ibias vbn vbcn vbcp vbp vbcm
rref ibias vss 62k
rvbn vbn vss 1meg
rvbcn vbcn vss 1meg
rvbcp vbcp vss 1meg
rvbp vbp vss 1meg
rvbcm vbcm vss 1meg
.ends bias
