tayres loop gain of the hold, sampling and common-mode loops
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../spice/core.spice
.include ../spice/tayres.spice
.param vdd=1.8
.include harness.spice
.include opened.spice
.include supplies.spice

* +0.5 V in, so that the held residue sits near zero
einp inp_src 0 vol='0.9 + 0.25'
einm inm_src 0 vol='0.9 - 0.25'

.options reltol=1e-4 gmin=1e-15
.save v(outp) v(outm) v(load_outp) v(load_outm) v(sump) v(sumn) v(cmc)
+ v(xload.xcore.sump) v(xload.xcore.sumn) v(xload.xcore.cmc)

.control
set num_threads=1
let clock = @vphi1_src[pulse]
let tper = clock[6]
let vsupply = @vdd_dut[dc]
set vsupply = "$&vsupply"

* settle with the real clocks: end of the fourth hold, then end of the fifth sampling phase
let thold = 4*tper - 20e-9
let tsample = 4.5*tper - 10e-9
let tstop = tsample + 1e-9
tran 0.1n $&tstop
meas tran settled find v(outp) at=$&thold
set hold_outp = "$&settled"
meas tran settled find v(outm) at=$&thold
set hold_outm = "$&settled"
meas tran settled find v(load_outp) at=$&thold
set hold_load_outp = "$&settled"
meas tran settled find v(load_outm) at=$&thold
set hold_load_outm = "$&settled"
meas tran settled find v(sump) at=$&thold
set hold_sump = "$&settled"
meas tran settled find v(sumn) at=$&thold
set hold_sumn = "$&settled"
meas tran settled find v(cmc) at=$&thold
set hold_cmc = "$&settled"
meas tran settled find v(xload.xcore.sump) at=$&thold
set hold_lsump = "$&settled"
meas tran settled find v(xload.xcore.sumn) at=$&thold
set hold_lsumn = "$&settled"
meas tran settled find v(xload.xcore.cmc) at=$&thold
set hold_lcmc = "$&settled"
meas tran settled find v(outp) at=$&tsample
set sample_outp = "$&settled"
meas tran settled find v(outm) at=$&tsample
set sample_outm = "$&settled"
meas tran settled find v(load_outp) at=$&tsample
set sample_load_outp = "$&settled"
meas tran settled find v(load_outm) at=$&tsample
set sample_load_outm = "$&settled"
meas tran settled find v(sump) at=$&tsample
set sample_sump = "$&settled"
meas tran settled find v(sumn) at=$&tsample
set sample_sumn = "$&settled"
meas tran settled find v(cmc) at=$&tsample
set sample_cmc = "$&settled"
meas tran settled find v(xload.xcore.sump) at=$&tsample
set sample_lsump = "$&settled"
meas tran settled find v(xload.xcore.sumn) at=$&tsample
set sample_lsumn = "$&settled"
meas tran settled find v(xload.xcore.cmc) at=$&tsample
set sample_lcmc = "$&settled"

set worst_cm = 0
set cmfb_pm = 1000
foreach phase 1 2

  * clocks frozen in this phase, holds at the settled voltages
  if $phase = 1
    set pname = hold
    alter vphi1_src dc=0
    alter vphi1a_src dc=0
    alter vphi2_src dc=$vsupply
    alter vphi2a_src dc=$vsupply
    set s_outp = $hold_outp
    set s_outm = $hold_outm
    set s_load_outp = $hold_load_outp
    set s_load_outm = $hold_load_outm
    set s_sump = $hold_sump
    set s_sumn = $hold_sumn
    set s_cmc = $hold_cmc
    set s_lsump = $hold_lsump
    set s_lsumn = $hold_lsumn
    set s_lcmc = $hold_lcmc
  else
    set pname = sample
    alter vphi1_src dc=$vsupply
    alter vphi1a_src dc=$vsupply
    alter vphi2_src dc=0
    alter vphi2a_src dc=0
    set s_outp = $sample_outp
    set s_outm = $sample_outm
    set s_load_outp = $sample_load_outp
    set s_load_outm = $sample_load_outm
    set s_sump = $sample_sump
    set s_sumn = $sample_sumn
    set s_cmc = $sample_cmc
    set s_lsump = $sample_lsump
    set s_lsumn = $sample_lsumn
    set s_lcmc = $sample_lcmc
  end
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

  * loop gain by voltage and current injection at the ota outputs
  save ota_outp ota_outm outp outm vinjp#branch vinjm#branch
  alter iinjp ac=0
  alter iinjm ac=0
  alter vinjp ac=0.5
  alter vinjm ac=-0.5
  ac dec 20 1k 10g
  set dm_voltage = $curplot
  alter vinjp ac=0
  alter vinjm ac=0
  alter iinjp ac=0.5
  alter iinjm ac=-0.5
  ac dec 20 1k 10g
  set dm_current = $curplot
  alter iinjm ac=0.5
  ac dec 20 1k 10g
  set cm_current = $curplot
  alter iinjp ac=0
  alter iinjm ac=0
  alter vinjp ac=0.5
  alter vinjm ac=0.5
  ac dec 20 1k 10g
  set cm_voltage = $curplot
  alter vinjp ac=0
  alter vinjm ac=0

  foreach mode 1 2
    if $mode = 1
      let tv = -({$dm_voltage}.ota_outp - {$dm_voltage}.ota_outm)/({$dm_voltage}.outp - {$dm_voltage}.outm)
      let forward = -({$dm_current}.vinjp#branch - {$dm_current}.vinjm#branch)
    else
      let tv = -({$cm_voltage}.ota_outp + {$cm_voltage}.ota_outm)/({$cm_voltage}.outp + {$cm_voltage}.outm)
      let forward = -({$cm_current}.vinjp#branch + {$cm_current}.vinjm#branch)
    end
    let ti = -forward/(forward + 1)
    let gain = (tv*ti - 1)/(tv + ti + 2)
    let magnitude = mag(gain)
    let phase_deg = cph(gain)*180/pi
    let phase_deg = phase_deg - 360*floor((phase_deg[0] + 180)/360)
    let frequency_hz = real({$dm_voltage}.frequency)

    * first crossing of unity gain, interpolated in log frequency
    let points = length(magnitude)
    let index = 1
    let margin = 0
    let crossing = 0
    while index lt points
      if magnitude[index - 1] ge 1 & magnitude[index] lt 1
        let share = log10(magnitude[index - 1])/(log10(magnitude[index - 1]) - log10(magnitude[index]))
        let margin = 180 + phase_deg[index - 1] + share*(phase_deg[index] - phase_deg[index - 1])
        let crossing = 10^(log10(frequency_hz[index - 1]) + share*(log10(frequency_hz[index]) - log10(frequency_hz[index - 1])))/1e6
        let index = points
      end
      let index = index + 1
    end
    if $mode = 1
      echo "{$pname}_pm_deg = $&margin"
      echo "{$pname}_ugf_mhz = $&crossing"
    else
      echo "cmfb_{$pname}_pm_deg = $&margin"
      echo "cmfb_{$pname}_ugf_mhz = $&crossing"
      if $&margin lt $cmfb_pm
        set cmfb_pm = "$&margin"
      end
    end
  end
end
echo "cmfb_pm_deg = $cmfb_pm"
echo "cm_error_mv = $worst_cm"
.endc
.end
