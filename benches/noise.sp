tayres input-referred noise, estimated from .noise in each frozen phase
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../spice/core.spice
.param vdd=1.8
.include harness.spice
.include opened.spice
.include supplies.spice

* the load copy, with its summing-node charge sensed, in place of spice/tayres.spice
.include sensed_stage.spice

* +0.5 V in, so that the held residue sits near zero
vinp inp_src 0 dc '0.9 + 0.25' ac 0
vinm inm_src 0 dc '0.9 - 0.25' ac 0

* charge into the summing nodes in hold
iqp 0 sump dc 0 ac 0
iqn 0 sumn dc 0 ac 0

.options reltol=1e-4 gmin=1e-15
.save v(outp) v(outm) v(load_outp) v(load_outm) v(sump) v(sumn) v(cmc)
+ v(xload.xcore.sump) v(xload.xcore.sumn) v(xload.xcore.cmc)

.control
set num_threads=1

* blocks of the opened stage, by instance path; the first match counts
set patterns = ( .xota.xm1 .xota.xm3 .xota.xm5 .xota.xm7 .xota.xmt .xota.xmc .xota. .xgates. .xboot .xref .xcmfb. .xbias. .xcomparator. .xclock. )
set labels = ( "ota input pair" "ota nmos cascodes" "ota pmos cascodes" "ota pmos loads" "ota tail, vbn units" "ota tail, cmc units" "ota, other devices" "phi1a gates" "input switches" "reference switches" "cmfb" "bias" "comparator" "clock buffers" "other" )

foreach phase 1 2
.include operating_point.ctl

  * gain to the frozen charge at 10 kHz, then the noise of that charge
  * in hold the summing nodes take 1 A differential, which is a charge of 1/(2 pi f)
  save all
  if $phase = 1
    alter vinp ac=0
    alter vinm ac=0
    alter iqn ac=0.5
    alter iqp ac=-0.5
    ac lin 1 10k 10k
    let charge = 1/(2*pi*real(frequency))
    let output = mag(v(outp) - v(outm))/charge
    let sampled = mag(v(xload.xcore.charge_sumn) - v(xload.xcore.charge_sump))/charge
    set hold_output = "$&output"
    set hold_sampled = "$&sampled"
    noise v(xload.xcore.charge_sumn, xload.xcore.charge_sump) vinjp dec 20 1k 10g 1
  else
    alter iqn ac=0
    alter iqp ac=0
    alter vinp ac=0.5
    alter vinm ac=-0.5
    ac lin 1 10k 10k
    let sampled = mag((v(charge_sumn) - v(charge_sump))/(v(inp_src) - v(inm_src)))
    set sample_gain = "$&sampled"
    noise v(charge_sumn, charge_sump) vinp dec 20 1k 10g 1
  end

  * density of the frozen charge in this phase, for the datasheet's plot
  set summary = $curplot
  setplot previous
  wrdata noise_{$pname}.txt onoise_spectrum
  setplot $summary

  * squares of each device's integrated noise: the stage's own by block, the load copy's, the bench's
  * the summary lists every device's total followed by its sources, which the grep leaves out
  * a let in the summary plot takes milliseconds, so the sums are kept in the small const plot
  set summary = $curplot
  display > noise_sources.txt
  set count = `grep -o 'onoise_total[._][^ :]*' noise_sources.txt | grep -v -e '__[a-z0-9_]*[.][a-z0-9]*$' -e '_thermal$' -e '_1overf$' | tee noise_devices.txt | grep -c .`
  setplot const
  let share = vector($#labels + 3)*0
  let first = 1
  while first le $count

    * a word list holds fewer than 1000 words, so the names are read 500 at a time
    let last = first + 499
    set lines = "$&first,$&last"
    set devices = ( `sed -n "$lines p" noise_devices.txt` )
    foreach device $devices
      let power = {$summary}.{$device}^2
      strstr at $device "xload."
      if $at ge 0
        let share[1] = share[1] + power
      else
        strstr at $device ".x"
        if $at lt 0
          let share[2] = share[2] + power
        else
          let share[0] = share[0] + power
          let slot = $#labels + 2
          let k = 1
          while k le $#patterns
            set pattern = $patterns[$&k]
            strstr at $device $pattern
            if $at ge 0
              let slot = k + 2
              break
            end
            let k = k + 1
          end
          let share[$&slot] = share[$&slot] + power
        end
      end
    end
    let first = last + 1
  end
  let {$pname}_share = share

  * the devices must make up the total, else the grep has missed the sources of some kind of device
  let closure = (share[0] + share[1] + share[2])/{$summary}.onoise_total^2
  if abs(closure - 1) gt 1e-3
    echo "Error: the $pname noise of the devices adds up to $&closure of the total"
  end
end

* capacitors from the gains, with the sense capacitor read from the netlist
let sense = @c.xsensen.csense[capacitance]
let cs = $sample_gain*sense
let cf = 1/$hold_output
let load_cs = $hold_sampled*sense/$hold_output
let cs_pf = cs*1e12
let cf_pf = cf*1e12
let load_cs_pf = load_cs*1e12
echo "capacitors from the gains at 10 kHz: CS $&cs_pf pF, CF $&cf_pf pF, the load copy's CS $&load_cs_pf pF"

* sampling refers to the input through CS; hold through CS/CF and the load copy's CS
let sample_gain = $sample_gain
let hold_gain = $hold_sampled*cs
let sample_share = const.sample_share/sample_gain^2*1e6
echo "sample_gain = $&sample_gain"
echo "hold_gain = $&hold_gain"
let hold_share = const.hold_share/hold_gain^2*1e6

let value = sqrt(sample_share[0])
echo "sample_own_mv = $&value"
let value = sqrt(sample_share[1])
echo "sample_load_mv = $&value"
let value = sqrt(sample_share[2])
echo "sample_bench_mv = $&value"
let value = sqrt(hold_share[0])
echo "hold_own_mv = $&value"
let value = sqrt(hold_share[1])
echo "hold_load_mv = $&value"
let value = sqrt(hold_share[2])
echo "hold_bench_mv = $&value"

* the row counts the stage's own devices alone
let value = sqrt(sample_share[0] + hold_share[0])
echo "input_mv = $&value"
echo "cm_error_mv = $worst_cm"

echo "stage's own noise at the input by block, mV rms (sampling, hold):"
let k = 1
while k le $#labels
  set label = $labels[$&k]
  let sample_block = sqrt(sample_share[k + 2])
  let hold_block = sqrt(hold_share[k + 2])
  echo "  $label: $&sample_block, $&hold_block"
  let k = k + 1
end
.endc
.end
