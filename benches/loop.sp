tayres loop gain of the hold, sampling and common-mode loops
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../build/xschem/clkbuf.spice
.include ../build/xschem/bias.spice
.include ../build/xschem/bootstrap.spice
.include ../build/xschem/ota.spice
.include ../build/xschem/cmfb.spice
.include ../build/xschem/caps.spice
.include ../build/xschem/comparator.spice
.include ../build/xschem/refsw.spice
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

* settle with the real clocks: end of the third hold, then end of the fourth sampling phase
let thold = 3*tper - 20e-9
let tsample = 3.5*tper - 10e-9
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
foreach phase hold sample

  * clocks frozen in this phase, holds at the settled voltages
  if $phase eq hold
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
  alter vhold_sump dc=$s_sump
  alter vhold_sumn dc=$s_sumn
  alter vhold_cmc dc=$s_cmc
  alter vhold_lsump dc=$s_lsump
  alter vhold_lsumn dc=$s_lsumn
  alter vhold_lcmc dc=$s_lcmc
  let target_d = $s_outp - $s_outm
  let target_c = ($s_outp + $s_outm)/2
  let target_ld = $s_load_outp - $s_load_outm
  let target_lc = ($s_load_outp + $s_load_outm)/2
  set target_d = "$&target_d"
  set target_c = "$&target_c"
  set target_ld = "$&target_ld"
  set target_lc = "$&target_lc"

  * fine holds found by a chord search, which puts the outputs where the transient left them
  set kd = 0
  set kc = 0
  set kld = 0
  set klc = 0
  set sd = 0
  set sc = 0
  set sld = 0
  set slc = 0
  let step = 0
  while step lt 14
    let half = $kd/2
    let nhalf = -half
    alter vfine_sump dc=$&half
    alter vfine_sumn dc=$&nhalf
    alter vfine_cmc dc=$kc
    let half = $kld/2
    let nhalf = -half
    alter vfine_lsump dc=$&half
    alter vfine_lsumn dc=$&nhalf
    alter vfine_lcmc dc=$klc
    op
    let fd = v(outp) - v(outm) - $target_d
    let fc = (v(outp) + v(outm))/2 - $target_c
    let fld = v(load_outp) - v(load_outm) - $target_ld
    let flc = (v(load_outp) + v(load_outm))/2 - $target_lc
    let cm_error = abs((v(outp) + v(outm))/2 - 0.9)*1000
    let diff_op = v(outp) - v(outm)
    if step = 0
      set fd0 = "$&fd"
      set fc0 = "$&fc"
      set fld0 = "$&fld"
      set flc0 = "$&flc"
    end

    * slopes from one 20 uV move of each fine hold in turn
    if step = 1
      let slope = (fd - $fd0)/20e-6
      set sd = "$&slope"
    end
    if step = 2
      let slope = (fc - $fc0)/20e-6
      set sc = "$&slope"
    end
    if step = 3
      let slope = (fld - $fld0)/20e-6
      set sld = "$&slope"
    end
    if step = 4
      let slope = (flc - $flc0)/20e-6
      set slc = "$&slope"
    end
    if step lt 4
      let move = 20e-6*(step = 0)
      set kd = "$&move"
      let move = 20e-6*(step = 1)
      set kc = "$&move"
      let move = 20e-6*(step = 2)
      set kld = "$&move"
      let move = 20e-6*(step = 3)
      set klc = "$&move"
    end

    * a knob that barely moves its output sits on a node with a dc path already, and stays put
    if step gt 3
      if step = 4
        set fd = $fd0
        set fc = $fc0
        set fld = $fld0
        set flc = $flc0
        set kd = 0
        set kc = 0
        set kld = 0
        set klc = 0
      else
        set fd = "$&fd"
        set fc = "$&fc"
        set fld = "$&fld"
        set flc = "$&flc"
      end
      let knob = $kd - $fd/($sd + (abs($sd) le 10))*(abs($sd) gt 10)
      set kd = "$&knob"
      let knob = $kc - $fc/($sc + (abs($sc) le 10))*(abs($sc) gt 10)
      set kc = "$&knob"
      let knob = $kld - $fld/($sld + (abs($sld) le 10))*(abs($sld) gt 10)
      set kld = "$&knob"
      let knob = $klc - $flc/($slc + (abs($slc) le 10))*(abs($slc) gt 10)
      set klc = "$&knob"
    end
    let step = step + 1
  end
  echo "$phase operating point: output $&diff_op V differential, common mode $&cm_error mV from vcm, fine holds $kd $kc $kld $klc V"
  if $&cm_error gt $worst_cm
    set worst_cm = "$&cm_error"
  end

  * loop gain by voltage and current injection at the ota outputs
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

  foreach mode dm cm
    if $mode eq dm
      let tv = -({$dm_voltage}.v(ota_outp) - {$dm_voltage}.v(ota_outm))/({$dm_voltage}.v(outp) - {$dm_voltage}.v(outm))
      let forward = -({$dm_current}.i(vinjp) - {$dm_current}.i(vinjm))
    else
      let tv = -({$cm_voltage}.v(ota_outp) + {$cm_voltage}.v(ota_outm))/({$cm_voltage}.v(outp) + {$cm_voltage}.v(outm))
      let forward = -({$cm_current}.i(vinjp) + {$cm_current}.i(vinjm))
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
    let dc_gain_db = db(magnitude[0])
    while index lt points
      if magnitude[index - 1] ge 1 & magnitude[index] lt 1
        let share = log10(magnitude[index - 1])/(log10(magnitude[index - 1]) - log10(magnitude[index]))
        let margin = 180 + phase_deg[index - 1] + share*(phase_deg[index] - phase_deg[index - 1])
        let crossing = 10^(log10(frequency_hz[index - 1]) + share*(log10(frequency_hz[index]) - log10(frequency_hz[index - 1])))/1e6
        let index = points
      end
      let index = index + 1
    end
    if $mode eq dm
      echo "{$phase}_pm_deg = $&margin"
      echo "{$phase}_ugf_mhz = $&crossing"
      echo "{$phase}_loop_gain_db = $&dc_gain_db"
    else
      echo "cmfb_{$phase}_pm_deg = $&margin"
      echo "cmfb_{$phase}_ugf_mhz = $&crossing"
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
