* the stage under test built from its blocks as in the stage netlist, with its loop opened at the ota outputs
* vinj and iinj inject for the loop gain; at dc they are a plain wire
xclock vdd_dut 0 phi1 phi1a phi2 p1 p1b p1a p1ab p2 p2b clkbuf
xbias vdd_dut 0 ibias_dut vbn vbcn vbcp vbp vbcm bias
xbootp vdd_dut 0 inp botp p1 p1b bootstrap
xbootm vdd_dut 0 inm botm p1 p1b bootstrap
xota vdd_dut 0 sump sumn ota_outp ota_outm cmc vbn vbcn vbcp vbp ota
xnetwork vdd_dut 0 botp botm outp outm sump sumn cmc vcm p1 p1b p1a p1ab p2 p2b vbcm core_network
xcomparator vdd_dut 0 botp botm p1a p1ab d db vbn comparator
xrefp vdd_dut 0 botp refp refm p2 p2b d db refsw
xrefm vdd_dut 0 botm refp refm p2 p2b db d refsw
cwbotp botp 0 10f
cwbotm botm 0 10f
cwd d 0 10f
cwdb db 0 10f

vinjp outp ota_outp dc 0 ac 0
vinjm outm ota_outm dc 0 ac 0
iinjp 0 outp dc 0 ac 0
iinjm 0 outm dc 0 ac 0

* holds for the nodes with no dc path: 1 Tohm and noiseless, at the settled voltage less the output's
* distance from its settled value, so that the operating point puts the outputs where the transient left them
* the correction has a gain of 100, so the outputs land within a few microvolts; through 1 Tohm it acts only below about 30 kHz
rhold_sump sump hold_sump 1e12 noisy=0
rhold_sumn sumn hold_sumn 1e12 noisy=0
rhold_cmc cmc hold_cmc 1e12 noisy=0
rhold_lsump xload.xcore.sump hold_lsump 1e12 noisy=0
rhold_lsumn xload.xcore.sumn hold_lsumn 1e12 noisy=0
rhold_lcmc xload.xcore.cmc hold_lcmc 1e12 noisy=0
bhold_sump hold_sump 0 v='v(base_sump) - 50*(v(outp) - v(outm) - v(target_d))'
bhold_sumn hold_sumn 0 v='v(base_sumn) + 50*(v(outp) - v(outm) - v(target_d))'
bhold_cmc hold_cmc 0 v='v(base_cmc) + 100*((v(outp) + v(outm))/2 - v(target_c))'
bhold_lsump hold_lsump 0 v='v(base_lsump) - 50*(v(load_outp) - v(load_outm) - v(target_ld))'
bhold_lsumn hold_lsumn 0 v='v(base_lsumn) + 50*(v(load_outp) - v(load_outm) - v(target_ld))'
bhold_lcmc hold_lcmc 0 v='v(base_lcmc) + 100*((v(load_outp) + v(load_outm))/2 - v(target_lc))'
vbase_sump base_sump 0 0.9
vbase_sumn base_sumn 0 0.9
vbase_cmc base_cmc 0 0.9
vbase_lsump base_lsump 0 0.9
vbase_lsumn base_lsumn 0 0.9
vbase_lcmc base_lcmc 0 0.9
vtarget_d target_d 0 0
vtarget_c target_c 0 0.9
vtarget_ld target_ld 0 0
vtarget_lc target_lc 0 0.9
