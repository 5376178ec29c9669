mdac loop gain of the hold, sampling and common-mode loops
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../spice/mdac_core.spice
.include ../spice/mdac.spice
.include ../spice/threshold_ladder.spice
.param vdd=1.8
.include clocks.spice
.include mdac_opened.spice
vdd_dut vdd_dut 0 {vdd}
vdd_load vdd_load 0 {vdd}
ibias_dut ibias_dut 0 {ibias}
ibias_load ibias_load 0 {ibias}

* r1 of +0.5 V, so that d2 = +1 and the held residue sits near zero
einp inp_src 0 vol='0.9 + 0.25'
einm inm_src 0 vol='0.9 - 0.25'

.options reltol=1e-4 gmin=1e-15
.save v(outp) v(outm) v(load_outp) v(load_outm) v(sump) v(sumn) v(cmc)
+ v(xload.xcore.sump) v(xload.xcore.sumn) v(xload.xcore.cmc)

.control
set num_threads=1
set cmfb_pm = 1000
foreach phase 1 2
.include operating_point.ctl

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
