* tayres: one mixed-mode sample-and-hold stage

.subckt tayres inp inm outp outm d phi1 phi1a phi2 refp refm vcm ibias vdd vss
xclock vdd vss phi1 phi1a phi2 p1 p1b p1a p1ab p2 p2b clkbuf
xbias vdd vss ibias vbn vbcn vbcp vbp vbcm bias

xbootp vdd vss inp botp p1 p1b bootstrap
xbootm vdd vss inm botm p1 p1b bootstrap

xcore vdd vss botp botm outp outm vcm p1 p1b p1a p1ab p2 p2b vbn vbcn vbcp vbp vbcm core

* the comparator sees the bottom plates, so it shares the sampling path
xcomparator vdd vss botp botm p1a p1ab d db vbn comparator

* d selects refp for the inp plate and refm for the inm plate
xrefp vdd vss botp refp refm p2 p2b d db refsw
xrefm vdd vss botm refp refm p2 p2b db d refsw
.ends tayres
