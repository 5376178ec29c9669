tayres clock loads: the charge each clock driver moves on its edges, in the whole stage
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../spice/core.spice
.include ../spice/tayres.spice

* the undrawn leaves, for a configuration that lists only the core's cells; where they are listed,
* signoff drops these copies
.include ../build/xschem/bootstrap.spice
.include ../build/xschem/comparator.spice
.include ../build/xschem/refsw.spice
.include ../build/xschem/clkbuf.spice
.include ../build/xschem/bias.spice
.param vdd=1.8
.include harness.spice
xdut inp inm outp outm d phi1 phi1a phi2 refp refm vcm ibias_dut vdd_dut 0 tayres
.include supplies.spice

* a mid-range input, so that the switches sit near the middle of their swing
einp inp_src 0 vol='0.9 + 0.25'
einm inm_src 0 vol='0.9 - 0.25'

* each driver's output current is minus the sum of its two drain currents; the crowbar current
* through both devices cancels in the sum, and the drivers' own drain junctions are counted
.tran {tper/10000} {2*tper}
.save @m.xdut.xclock.xm7.msky130_fd_pr__pfet_01v8[id] @m.xdut.xclock.xm8.msky130_fd_pr__nfet_01v8[id]
.save @m.xdut.xclock.xm9.msky130_fd_pr__pfet_01v8[id] @m.xdut.xclock.xm10.msky130_fd_pr__nfet_01v8[id]
.save @m.xdut.xclock.xm17.msky130_fd_pr__pfet_01v8[id] @m.xdut.xclock.xm18.msky130_fd_pr__nfet_01v8[id]
.save @m.xdut.xclock.xm19.msky130_fd_pr__pfet_01v8[id] @m.xdut.xclock.xm20.msky130_fd_pr__nfet_01v8[id]
.save @m.xdut.xclock.xm27.msky130_fd_pr__pfet_01v8[id] @m.xdut.xclock.xm28.msky130_fd_pr__nfet_01v8[id]
.save @m.xdut.xclock.xm29.msky130_fd_pr__pfet_01v8[id] @m.xdut.xclock.xm30.msky130_fd_pr__nfet_01v8[id]

.control
set num_threads=1
run
let clock = @vphi1_src[pulse]
let tper = clock[6]
let tclock = clock[5]
let tedge = clock[3]
let vsupply = @vdd_dut[dc]
let points = length(time)

* charge over each edge of the second period, from 0.2 ns before the source edge to 1.8 ns after
let q_p1a = integ(-(@m.xdut.xclock.xm17.msky130_fd_pr__pfet_01v8[id] + @m.xdut.xclock.xm18.msky130_fd_pr__nfet_01v8[id]))
let q_p1ab = integ(-(@m.xdut.xclock.xm19.msky130_fd_pr__pfet_01v8[id] + @m.xdut.xclock.xm20.msky130_fd_pr__nfet_01v8[id]))
let q_p1 = integ(-(@m.xdut.xclock.xm7.msky130_fd_pr__pfet_01v8[id] + @m.xdut.xclock.xm8.msky130_fd_pr__nfet_01v8[id]))
let q_p1b = integ(-(@m.xdut.xclock.xm9.msky130_fd_pr__pfet_01v8[id] + @m.xdut.xclock.xm10.msky130_fd_pr__nfet_01v8[id]))
let q_p2 = integ(-(@m.xdut.xclock.xm27.msky130_fd_pr__pfet_01v8[id] + @m.xdut.xclock.xm28.msky130_fd_pr__nfet_01v8[id]))
let q_p2b = integ(-(@m.xdut.xclock.xm29.msky130_fd_pr__pfet_01v8[id] + @m.xdut.xclock.xm30.msky130_fd_pr__nfet_01v8[id]))

* source edges of the second period: phi1a's at 3 ns, phi1's at 5 ns, phi2's half a period later
let starts = tper + vector(6)*0
let starts[0] = tper + 3e-9
let starts[1] = tper + 3e-9
let starts[2] = tper + 5e-9
let starts[3] = tper + 5e-9
let starts[4] = tper + tper/2 + 5e-9
let starts[5] = tper + tper/2 + 5e-9
let k = 0
foreach net p1a p1ab p1 p1b p2 p2b
  let worst = 0
  foreach edge 0 1
    let t0 = starts[k] + $edge*(tedge + tclock) - 0.2e-9
    let t1 = t0 + 2e-9
    let next = floor(mean(time lt t0)*points + 0.5)
    let share = (t0 - time[next - 1])/(time[next] - time[next - 1])
    let q0 = q_{$net}[next - 1] + share*(q_{$net}[next] - q_{$net}[next - 1])
    let next = floor(mean(time lt t1)*points + 0.5)
    let share = (t1 - time[next - 1])/(time[next] - time[next - 1])
    let q1 = q_{$net}[next - 1] + share*(q_{$net}[next] - q_{$net}[next - 1])
    let load = abs(q1 - q0)/vsupply*1e15
    echo "$net edge $edge: $&load fF"
    if load gt worst
      let worst = load
    end
  end
  echo "load_{$net}_ff = $&worst"
  let k = k + 1
end
.endc
.end
