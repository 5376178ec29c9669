bias generator start-up from a supply ramp
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include build/xschem/bias.spice
.param vdd=1.8
.param fs=5e6
.param ibias={10u*fs/5e6}

* supply rises from 0 V in 1 us through 1 ohm; the stage's devices hang on vdd through vload
vsupply supply 0 pwl(0 0 1u {vdd})
rsupply supply vdd 1
vload vdd vdd_load 0
xbias vdd 0 ibias vbn vbcn vbcp vbp vbcm bias

* the reference sink follows the supply up, as the reference it copies does; at full value
* into an unpowered pin it would drive ibias far below ground
isink ibias 0 pwl(0 0 1u {ibias})

* loads: on each output a read unit of the device it feeds, and the rest of that net's gate area in the stage
* vbn: ota tail unit 4/1, the other 20 units and the comparator's preamp tail
xread_vbn read_vbn vbn 0 0 sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
vread_vbn vdd_load read_vbn 0
xgate_vbn 0 vbn 0 0 sky130_fd_pr__nfet_01v8 w=84 l=1 ad=24.36 as=24.36 pd=168.58 ps=168.58

* vbcn: ota nmos cascode finger 15/0.8, and the rest of both cascodes
xread_vbcn read_vbcn vbcn 0 0 sky130_fd_pr__nfet_01v8 w=15 l=0.8 ad=4.35 as=4.35 pd=30.58 ps=30.58
vread_vbcn vdd_load read_vbcn 0
xgate_vbcn 0 vbcn 0 0 sky130_fd_pr__nfet_01v8 w=345 l=0.8 ad=100.05 as=100.05 pd=690.58 ps=690.58

* vbcp: ota pmos cascode finger 15/0.5, and the rest of both cascodes
xread_vbcp read_vbcp vbcp vdd_load vdd_load sky130_fd_pr__pfet_01v8 w=15 l=0.5 ad=4.35 as=4.35 pd=30.58 ps=30.58
vread_vbcp read_vbcp 0 0
xgate_vbcp vdd_load vbcp vdd_load vdd_load sky130_fd_pr__pfet_01v8 w=345 l=0.5 ad=100.05 as=100.05 pd=690.58 ps=690.58

* vbp: ota load finger 15/2, and the rest of both loads
xread_vbp read_vbp vbp vdd_load vdd_load sky130_fd_pr__pfet_01v8 w=15 l=2 ad=4.35 as=4.35 pd=30.58 ps=30.58
vread_vbp read_vbp 0 0
xgate_vbp vdd_load vbp vdd_load vdd_load sky130_fd_pr__pfet_01v8 w=705 l=2 ad=204.45 as=204.45 pd=1410.58 ps=1410.58

* vbcm: cmfb tail unit 4/1, and the other 8 units
xread_vbcm read_vbcm vbcm 0 0 sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
vread_vbcm vdd_load read_vbcm 0
xgate_vbcm 0 vbcm 0 0 sky130_fd_pr__nfet_01v8 w=32 l=1 ad=9.28 as=9.28 pd=64.58 ps=64.58

.options reltol=1e-4
* the bias generator has no clock: the print step is 1% of the supply's 1 us rise
.tran 10n 20u

.control
set num_threads=1
save i(vsupply) i(vload) i(vread_vbn) i(vread_vbcn) i(vread_vbcp) i(vread_vbp) i(vread_vbcm)
run

* values between time points are interpolated from the vectors, because meas would print each one
let points = length(time)
let tread = 2e-6
let next = floor(mean(time lt tread)*points + 0.5)
let share = (tread - time[next - 1])/(time[next] - time[next - 1])
let worst = 0
foreach name vbn vbcn vbcp vbp vbcm
  let current = i(vread_{$name})
  let final = current[points - 1]
  let early = current[next - 1] + share*(current[next] - current[next - 1])
  if final lt 1e-6
    echo "the $name read current never rises"
    let final = current_never_rises_voids_the_run
  end
  let error = abs(early - final)/final*100
  if error gt worst
    let worst = error
  end
  let microamps = final*1e6
  echo "i_{$name}_ua = $&microamps"
end

* the block's own supply current, the reference included
let block = (-i(vsupply)[points - 1] - i(vload)[points - 1])*1e6
echo "idd_ua = $&block"
echo "startup_error_pct = $&worst"
.endc
.end
