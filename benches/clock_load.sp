tayres clock loads: the charge that each clock output moves into the stage on its edges
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../spice/core.spice
.include ../spice/tayres.spice

* the leaves' schematics, for a configuration that does not list them (signoff/core.toml); where a
* configuration lists a leaf with its layout, signoff drops its copy here
.include ../build/xschem/bootstrap.spice
.include ../build/xschem/comparator.spice
.include ../build/xschem/refsw.spice
.include ../build/xschem/clkbuf.spice
.include ../build/xschem/bias.spice
.param vdd=1.8
.include harness.spice

* the stage under test built from its blocks as in spice/tayres.spice, with an ammeter on each clock
* buffer output, since the extracted buffers' devices cannot be probed
xclock vdd_dut 0 phi1 phi1a phi2 out_p1 out_p1b out_p1a out_p1ab out_p2 out_p2b clkbuf
vmeter_p1 out_p1 p1 0
vmeter_p1b out_p1b p1b 0
vmeter_p1a out_p1a p1a 0
vmeter_p1ab out_p1ab p1ab 0
vmeter_p2 out_p2 p2 0
vmeter_p2b out_p2b p2b 0
xbias vdd_dut 0 ibias_dut vbn vbcn vbcp vbp vbcm bias
xbootp vdd_dut 0 inp botp p1 p1b bootstrap
xbootm vdd_dut 0 inm botm p1 p1b bootstrap
xcore vdd_dut 0 botp botm outp outm vcm p1 p1b p1a p1ab p2 p2b vbn vbcn vbcp vbp vbcm core
xcomparator vdd_dut 0 botp botm p1a p1ab d db vbn comparator
xrefp vdd_dut 0 botp refp refm p2 p2b d db refsw
xrefm vdd_dut 0 botm refp refm p2 p2b db d refsw

* wiring between the blocks, from the drawn stage's extraction, here and in the load copy
.include load_wires.spice
xwires_dut inp inm outp outm d phi1 phi1a phi2 refp refm vcm ibias_dut
+ botp botm db p1 p1b p1a p1ab p2 p2b vbn vbcn vbcp vbp vbcm stage_wires
.include supplies.spice

* a mid-range input, so that the switches sit near the middle of their swing
einp inp_src 0 vol='0.9 + 0.25'
einm inm_src 0 vol='0.9 - 0.25'

* the charge through each ammeter is what the stage takes from that output on an edge
.tran {tper/10000} {2*tper}
.save i(vmeter_p1) i(vmeter_p1b) i(vmeter_p1a) i(vmeter_p1ab) i(vmeter_p2) i(vmeter_p2b)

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
let q_p1a = integ(i(vmeter_p1a))
let q_p1ab = integ(i(vmeter_p1ab))
let q_p1 = integ(i(vmeter_p1))
let q_p1b = integ(i(vmeter_p1b))
let q_p2 = integ(i(vmeter_p2))
let q_p2b = integ(i(vmeter_p2b))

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
