* control lines that loop.sp and noise.sp include in their loop over $phase (1 hold, 2 sampling)

* settle with the real clocks, once: end of the eighth hold, then end of the ninth sampling phase
* the switched-capacitor cmfb takes about eight periods from power-up to bring the output common mode
* within 5 mV of where it settles; after four it was still 19 mV off at tt and 100 C
if $phase = 1
  let clock = @vphi1_src[pulse]
  let tper = clock[6]
  let vsupply = @vdd_dut[dc]
  set vsupply = "$&vsupply"
  let thold = 8*tper - 20e-9
  let tsample = 8.5*tper - 10e-9
  set thold = "$&thold"
  set tsample = "$&tsample"
  let tstop = tsample + 1e-9
  * print step T/250, as in the whole-stage transient decks
  let tstep = tper/250
  tran $&tstep $&tstop
  set settled_plot = $curplot
  set worst_cm = 0
end

* clocks frozen in this phase
if $phase = 1
  set pname = hold
  set instant = $thold
  alter vphi1_src dc=0
  alter vphi1a_src dc=0
  alter vphi2_src dc=$vsupply
  alter vphi2a_src dc=$vsupply
else
  set pname = sample
  set instant = $tsample
  alter vphi1_src dc=$vsupply
  alter vphi1a_src dc=$vsupply
  alter vphi2_src dc=0
  alter vphi2a_src dc=0
end

* settled voltages at the end of this phase
* meas prints name = value, which the sign-off would judge as a figure, so its output is discarded
setplot $settled_plot
set probes = ( outp outm load_outp load_outm sump sumn cmc xload.xcore.sump xload.xcore.sumn xload.xcore.cmc )
set names = ( outp outm load_outp load_outm sump sumn cmc lsump lsumn lcmc )
let k = 1
while k le $#names
  set probe = $probes[$&k]
  set name = $names[$&k]
  meas tran settled find v($probe) at=$instant > /dev/null
  set s_{$name} = "$&settled"
  let k = k + 1
end

* holds at the settled voltages
alter vbase_sump dc=$s_sump
alter vbase_sumn dc=$s_sumn
alter vbase_cmc dc=$s_cmc
alter vbase_lsump dc=$s_lsump
alter vbase_lsumn dc=$s_lsumn
alter vbase_lcmc dc=$s_lcmc
let target = $s_outp - $s_outm
alter vtarget_d dc=$&target
let target = ($s_outp + $s_outm)/2
alter vtarget_c dc=$&target
let target = $s_load_outp - $s_load_outm
alter vtarget_ld dc=$&target
let target = ($s_load_outp + $s_load_outm)/2
alter vtarget_lc dc=$&target
alter vgain dc=1e4
op
let cm_error = abs((v(outp) + v(outm))/2 - 0.9)*1000
let diff_op = v(outp) - v(outm)
let cmc_move = (v(cmc) - $s_cmc)*1e6
echo "$pname operating point: output $&diff_op V differential, common mode $&cm_error mV from vcm, cmc $&cmc_move uV from its settled voltage"
if $&cm_error gt $worst_cm
  set worst_cm = "$&cm_error"
end
