* holds of the opened stage and its load copy at their settled voltages, and the charge sense of the noise bench

* holds for the nodes with no dc path, each through a noiseless 1 Tohm resistor
* each hold aims at the node's settled voltage, corrected by the output's distance from its settled value,
* so that the operating point puts the outputs where the transient left them; a gain of 1e4 on the node's
* own error then overcomes the junction leakage, which reaches picoamperes at 100 C
* the 1 F behind each hold grounds it above a microhertz, so it acts on the operating point alone, and the
* gain stays at zero through the transient
vgain gain 0 0
baim_sump aim_sump 0 v='v(base_sump) - 25*(v(outp) - v(outm) - v(target_d))'
bhold_sump drive_sump 0 v='v(aim_sump) + v(gain)*(v(aim_sump) - v(sump))'
rfilter_sump drive_sump hold_sump 1e6 noisy=0
cfilter_sump hold_sump 0 1
rhold_sump sump hold_sump 1e12 noisy=0
baim_sumn aim_sumn 0 v='v(base_sumn) + 25*(v(outp) - v(outm) - v(target_d))'
bhold_sumn drive_sumn 0 v='v(aim_sumn) + v(gain)*(v(aim_sumn) - v(sumn))'
rfilter_sumn drive_sumn hold_sumn 1e6 noisy=0
cfilter_sumn hold_sumn 0 1
rhold_sumn sumn hold_sumn 1e12 noisy=0
baim_cmc aim_cmc 0 v='v(base_cmc) + 100*((v(outp) + v(outm))/2 - v(target_c))'
bhold_cmc drive_cmc 0 v='v(aim_cmc) + v(gain)*(v(aim_cmc) - v(cmc))'
rfilter_cmc drive_cmc hold_cmc 1e6 noisy=0
cfilter_cmc hold_cmc 0 1
rhold_cmc cmc hold_cmc 1e12 noisy=0
baim_lsump aim_lsump 0 v='v(base_lsump) - 25*(v(load_outp) - v(load_outm) - v(target_ld))'
bhold_lsump drive_lsump 0 v='v(aim_lsump) + v(gain)*(v(aim_lsump) - v(xload.xcore.sump))'
rfilter_lsump drive_lsump hold_lsump 1e6 noisy=0
cfilter_lsump hold_lsump 0 1
rhold_lsump xload.xcore.sump hold_lsump 1e12 noisy=0
baim_lsumn aim_lsumn 0 v='v(base_lsumn) + 25*(v(load_outp) - v(load_outm) - v(target_ld))'
bhold_lsumn drive_lsumn 0 v='v(aim_lsumn) + v(gain)*(v(aim_lsumn) - v(xload.xcore.sumn))'
rfilter_lsumn drive_lsumn hold_lsumn 1e6 noisy=0
cfilter_lsumn hold_lsumn 0 1
rhold_lsumn xload.xcore.sumn hold_lsumn 1e12 noisy=0
baim_lcmc aim_lcmc 0 v='v(base_lcmc) + 100*((v(load_outp) + v(load_outm))/2 - v(target_lc))'
bhold_lcmc drive_lcmc 0 v='v(aim_lcmc) + v(gain)*(v(aim_lcmc) - v(xload.xcore.cmc))'
rfilter_lcmc drive_lcmc hold_lcmc 1e6 noisy=0
cfilter_lcmc hold_lcmc 0 1
rhold_lcmc xload.xcore.cmc hold_lcmc 1e12 noisy=0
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

* charge through a unity-feedback gate into its summing node, as v(charge) = q/csense
* phi1a leaves exactly this charge on the node, whether it sits on cs, cf, the ota's gate or the wiring,
* so the noise bench reads the sampled charge here rather than from the capacitor plates
* rsense gives the integrator a dc path, with its pole near 0.02 Hz
.subckt charge_sense gate island charge
vsense gate island 0
fsense 0 charge vsense 1
csense charge 0 1p
rsense charge 0 1e13 noisy=0
.ends charge_sense
