* mdac: the 1.5-bit second stage

.subckt mdac inp inm outp outm hi lo phi1 phi1a phi2 ref2p ref2m vcm ibias vdd vss
xclock vdd vss phi1 phi1a phi2 p1 p1b p1a p1ab p2 p2b clkbuf
xbias vdd vss ibias vbn vbcn vbcp vbp vbcm bias

xbootp vdd vss inp botp p1 p1b bootstrap
xbootm vdd vss inm botm p1 p1b bootstrap

xcore vdd vss botp botm outp outm vcm p1 p1b p1a p1ab p2 p2b vbn vbcn vbcp vbp vbcm mdac_core

* thresholds at r1 = +0.25 V (hi) and -0.25 V (lo), on the bottom plates as in the S/H
xladder ref2p ref2m thhi thlo vss threshold_ladder
xhi vdd vss botp botm thhi thlo p1a p1ab hi hib vbn threshold
xlo vdd vss botp botm thlo thhi p1a p1ab lo lob vbn threshold

* hi selects ref2p for the inp plate, not lo selects ref2m, and between them both go to vcm
xdacp vdd vss botp ref2p ref2m vcm p2 p2b hi hib lo lob dacsw
xdacm vdd vss botm ref2m ref2p vcm p2 p2b hi hib lo lob dacsw

* wire load estimates, from the drawn S/H's extraction, with two comparators on each plate bus
cwbotp botp vss 12f
cwbotm botm vss 12f
cwhi hi vss 10f
cwlo lo vss 10f
cwhib hib vss 5f
cwlob lob vss 5f
cwp1a p1a vss 15f
cwp2 p2 vss 20f
.ends mdac
