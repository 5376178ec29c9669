* the second stage under test built from its blocks as in spice/mdac.spice, with its loop opened at the
* ota outputs, clocked as the S/H is so that operating_point.ctl freezes its phases by the same sources
* vinj and iinj inject for the loop gain; at dc they are a plain wire
xclock vdd_dut 0 phi1 phi1a phi2 p1 p1b p1a p1ab p2 p2b clkbuf
xbias vdd_dut 0 ibias_dut vbn vbcn vbcp vbp vbcm bias
xbootp vdd_dut 0 inp botp p1 p1b bootstrap
xbootm vdd_dut 0 inm botm p1 p1b bootstrap
xota vdd_dut 0 sump sumn ota_outp ota_outm cmc vbn vbcn vbcp vbp ota
xcaps botp botm sumn sump fbp fbm 0 mdac_caps
xcmfb vdd_dut 0 outp outm cmc vcm2 vbcm p1 p1b p2 p2b cmfb
xgates vdd_dut 0 sump sumn outp outm botp botm fbp fbm p1a p1ab p2 mdac_gates
xladder ref2p ref2m thhi thlo 0 threshold_ladder
xhi vdd_dut 0 botp botm thhi thlo p1a p1ab hi hib vbn threshold
xlo vdd_dut 0 botp botm thlo thhi p1a p1ab lo lob vbn threshold
xdacp vdd_dut 0 botp ref2p ref2m vcm2 p2 p2b hi hib lo lob dacsw
xdacm vdd_dut 0 botm ref2m ref2p vcm2 p2 p2b hi hib lo lob dacsw
cwbotp botp 0 12f
cwbotm botm 0 12f
cwhi hi 0 10f
cwlo lo 0 10f
cwhib hib 0 5f
cwlob lob 0 5f
cwp1a p1a 0 15f
cwp2 p2 0 20f

vinjp outp ota_outp dc 0 ac 0
vinjm outm ota_outm dc 0 ac 0
iinjp 0 outp dc 0 ac 0
iinjm 0 outm dc 0 ac 0

* references, and the load copy in the other phase
vref2p_src ref2p_src 0 1.4
vref2m_src ref2m_src 0 0.4
rref2p ref2p_src ref2p 50
rref2m ref2m_src ref2m 50
rvcm2 vcm_src vcm2 50
rref2p_load ref2p_src ref2p_load 50
rref2m_load ref2m_src ref2m_load 50
rvcm2_load vcm_src vcm2_load 50
xload outp outm load_outp load_outm load_hi load_lo phi2 phi2a phi1 ref2p_load ref2m_load vcm2_load
+ ibias_load vdd_load 0 mdac
cload_outp load_outp 0 1.02p
cload_outm load_outm 0 1.02p

.include holds.spice
