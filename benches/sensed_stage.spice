* the load copy of the noise bench: a tayres stage built from its blocks, as in spice/tayres.spice and
* spice/core.spice, with the charge into its summing nodes sensed as in the opened stage
* the noise bench includes this file in place of spice/tayres.spice, so harness.spice's xload is this stage,
* and the two netlists must be kept in step

.subckt tayres inp inm outp outm d phi1 phi1a phi2 refp refm vcm ibias vdd vss
xclock vdd vss phi1 phi1a phi2 p1 p1b p1a p1ab p2 p2b clkbuf
xbias vdd vss ibias vbn vbcn vbcp vbp vbcm bias

xbootp vdd vss inp botp p1 p1b bootstrap
xbootm vdd vss inm botm p1 p1b bootstrap

xcore vdd vss botp botm outp outm vcm p1 p1b p1a p1ab p2 p2b vbn vbcn vbcp vbp vbcm sensed_core

xcomparator vdd vss botp botm p1a p1ab d db vbn comparator

xrefp vdd vss botp refp refm p2 p2b d db refsw
xrefm vdd vss botm refp refm p2 p2b db d refsw

.ends tayres

.subckt sensed_core vdd vss botp botm outp outm vcm p1 p1b p1a p1ab p2 p2b vbn vbcn vbcp vbp vbcm
xota vdd vss sump sumn outp outm cmc vbn vbcn vbcp vbp ota
xcaps botp botm sumn sump fbp fbm vss caps
xcmfb vdd vss outp outm cmc vcm vbcm p1 p1b p2 p2b cmfb
xgates vdd vss sump_gate sumn_gate outp outm fbp fbm vcm p1a p1ab core_gates
xsensep sump_gate sump charge_sump charge_sense
xsensen sumn_gate sumn charge_sumn charge_sense

* the extracted core's capacitances, named as in this opened copy
.include core_wires.spice
.ends sensed_core
