switches: on-resistance, leakage and voltage stress of the sampling and reference switches
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include build/xschem/bootstrap.spice
.include build/xschem/refsw.spice

.param vdd=1.8
.param tper=200n
.param itest=50u
.csparam tper={tper}
.csparam itest={itest}

* tight tolerances, because the test current moves each switch by a few millivolts only
.options reltol=1e-5 vntol=1e-7 abstol=1e-13

* ron: a test current pulse into the plate while the switch is on, ron = change of the voltage across its pins / itest

* supplies and clocks
vdd vdd 0 {vdd}
vss vss 0 0
vphi1 phi1 0 pulse(0 {vdd} {5n-0.25n} 0.5n 0.5n {tper/2-8.5n} {tper})
vphi1b phi1b 0 pulse({vdd} 0 {5n-0.25n} 0.5n 0.5n {tper/2-8.5n} {tper})
vphi2 phi2 0 pulse(0 {vdd} {tper/2+4.75n} 0.5n 0.5n {tper/2-8.5n} {tper})
vphi2b phi2b 0 pulse({vdd} 0 {tper/2+4.75n} 0.5n 0.5n {tper/2-8.5n} {tper})

* one side of the stage: sampling and reference switches on one plate
.subckt side vdd vss src srchi srclo phi1 phi1b phi2 phi2b d db
rin src vin 50
rhi srchi refhi 50
rlo srclo reflo 50
rclk phi1 clk 100
rclkb phi1b clkb 100
ren phi2 en 100
renb phi2b enb 100
rsel d sel 100
rselb db selb 100
xboot vdd vss vin sample clk clkb bootstrap
vleak sample plate 0
xref vdd vss plate refhi reflo en enb sel selb refsw
* the plate's load in the stage: cs 1.5 pF, with the extraction's 67 fF beside it and 33 fF to ground,
* 10 fF of plate wiring outside the core, and about 20 fF of the comparator's input (estimate)
cs plate vss 1.63p
iboot vss plate pulse(0 {itest} {tper+40n} 1n 1n {50n-1n} {10*tper})
iref vss plate pulse(0 {itest} {1.5*tper+30n} 1n 1n {60n-1n} {10*tper})
.ends

* sides at the ends and the middle of the input range
vin1 in1 0 0.4
vin2 in2 0 0.9
vin3 in3 0 1.4
vrefp refp 0 1.15
vrefm refm 0 0.65
x1 vdd vss in1 refp refm phi1 phi1b phi2 phi2b vdd vss side
x2 vdd vss in2 refp refm phi1 phi1b phi2 phi2b vss vdd side
x3 vdd vss in3 refp refm phi1 phi1b phi2 phi2b vss vdd side

.control
set num_threads=1
let tstop = 2 * tper
let tstep = tper/4000
tran $&tstep $&tstop $&tper

* windows in the second period, 2 ns long and ending at the named time
let t0 = tper
let tboot0 = t0 + 38n
let tboot1 = t0 + 88n
let tref0 = t0 + tper/2 + 28n
let tref1 = t0 + tper/2 + 88n
let tsample = t0 + tper/2 - 5n
let wboot0 = (time ge tboot0 - 2n) * (time le tboot0)
let wboot1 = (time ge tboot1 - 2n) * (time le tboot1)
let wref0 = (time ge tref0 - 2n) * (time le tref0)
let wref1 = (time ge tref1 - 2n) * (time le tref1)
let wsample = (time ge tsample - 2n) * (time le tsample)
* the hold window ends before the test current starts, so that no plate step is read as leakage
let whold = (time ge tref0 - 12n) * (time le tref0)

* bootstrapped switch: ron, error at the sampling instant, settling to 0.5 mV from phi1 rising
let rmax = 0
let rmin = 1e9
let track = 0
let settle = 0
foreach s 1 2 3
  let across = v(x{$s}.plate) - v(x{$s}.vin)
  let ron = (mean(across * wboot1) / mean(wboot1) - mean(across * wboot0) / mean(wboot0)) / itest
  if ron > rmax
    let rmax = ron
  end
  if ron < rmin
    let rmin = ron
  end
  let miss = abs(v(x{$s}.plate) - v(in{$s}))
  let err = mean(miss * wsample) / mean(wsample)
  if err > track
    let track = err
  end
  let outside = vecmax(time * (miss gt 0.5m) * (time lt tboot0 - 2n))
  if outside > settle
    let settle = outside
  end
end
let flat = 100 * (rmax - rmin) / rmin
let track_uv = 1e6 * track
let settle_ns = 1e9 * (settle - t0 - 5n)
echo "boot_ron_ohm = $&rmax"
echo "boot_flat_pct = $&flat"
echo "boot_track_uv = $&track_uv"
echo "boot_settle_ns = $&settle_ns"

* off bootstrapped switch
let leak = 0
foreach s 1 2 3
  let iplate = abs(mean(i(v.x{$s}.vleak) * whold) / mean(whold))
  if iplate > leak
    let leak = iplate
  end
end
let leak_na = 1e9 * leak
echo "boot_leak_na = $&leak_na"

* reference switch, refhi on side 1 and reflo on side 2
let across = v(x1.plate) - v(x1.refhi)
let ronhi = (mean(across * wref1) / mean(wref1) - mean(across * wref0) / mean(wref0)) / itest
let across = v(x2.plate) - v(x2.reflo)
let ronlo = (mean(across * wref1) / mean(wref1) - mean(across * wref0) / mean(wref0)) / itest
echo "refhi_ron_ohm = $&ronhi"
echo "reflo_ron_ohm = $&ronlo"

* largest voltage between two of gate, source and drain over one period
* each device is listed as its three pairs: drain-gate, drain-source, gate-source
let worst = 0
foreach s 1 2 3
  set p = x{$s}
  set b = x{$s}.xboot
  set m1 = ( {$p}.plate {$b}.gate {$p}.plate {$p}.vin {$b}.gate {$p}.vin )
  set m2 = ( {$b}.bot {$p}.clkb {$b}.bot vss {$p}.clkb vss )
  set m3 = ( vdd {$b}.gate vdd {$b}.top {$b}.gate {$b}.top )
  set m4 = ( {$b}.gate {$b}.ctl {$b}.gate {$b}.top {$b}.ctl {$b}.top )
  set m5 = ( {$b}.ctl {$b}.gate {$b}.ctl {$b}.bot {$b}.gate {$b}.bot )
  set m6 = ( {$b}.ctl {$p}.clk {$b}.ctl vdd {$p}.clk vdd )
  set m7 = ( {$b}.ctl {$p}.clk {$b}.ctl {$b}.bot {$p}.clk {$b}.bot )
  set m8 = ( {$b}.bot {$b}.gate {$b}.bot {$p}.vin {$b}.gate {$p}.vin )
  set m9 = ( {$b}.gate {$b}.top {$b}.gate {$b}.upper {$b}.top {$b}.upper )
  set m10 = ( {$b}.upper vdd {$b}.upper {$b}.lower vdd {$b}.lower )
  set m11 = ( {$b}.lower {$p}.clkb {$b}.lower vss {$p}.clkb vss )
  set m12 = ( {$b}.lower {$p}.clkb {$b}.lower vdd {$p}.clkb vdd )
  let odd = 1
  foreach node $m1 $m2 $m3 $m4 $m5 $m6 $m7 $m8 $m9 $m10 $m11 $m12
    if odd
      set first = $node
      let odd = 0
    else
      let vpair = vecmax(abs(v($first) - v($node)))
      if vpair > worst
        let worst = vpair
      end
      let odd = 1
    end
  end
end
echo "boot_vmax_v = $&worst"

let worst = 0
foreach s 1 2 3
  set p = x{$s}
  set r = x{$s}.xref
  set m1 = ( {$p}.plate {$r}.hib {$p}.plate {$p}.refhi {$r}.hib {$p}.refhi )
  set m2 = ( {$p}.plate {$r}.lo {$p}.plate {$p}.reflo {$r}.lo {$p}.reflo )
  set m3 = ( {$r}.hib {$p}.en {$r}.hib vdd {$p}.en vdd )
  set m4 = ( {$r}.hib {$p}.sel {$r}.hib vdd {$p}.sel vdd )
  set m5 = ( {$r}.hib {$p}.en {$r}.hib {$r}.nand {$p}.en {$r}.nand )
  set m6 = ( {$r}.nand {$p}.sel {$r}.nand vss {$p}.sel vss )
  set m7 = ( {$r}.nor {$p}.sel {$r}.nor vdd {$p}.sel vdd )
  set m8 = ( {$r}.lo {$p}.enb {$r}.lo {$r}.nor {$p}.enb {$r}.nor )
  set m9 = ( {$r}.lo {$p}.enb {$r}.lo vss {$p}.enb vss )
  set m10 = ( {$r}.lo {$p}.sel {$r}.lo vss {$p}.sel vss )
  let odd = 1
  foreach node $m1 $m2 $m3 $m4 $m5 $m6 $m7 $m8 $m9 $m10
    if odd
      set first = $node
      let odd = 0
    else
      let vpair = vecmax(abs(v($first) - v($node)))
      if vpair > worst
        let worst = vpair
      end
      let odd = 1
    end
  end
end
echo "refsw_vmax_v = $&worst"

* supply power of one side, clock drive excluded
let energy = integ(-v(vdd) * i(vdd))
let last = length(time) - 1
let power_uw = 1e6 * energy[last] / (time[last] - time[0]) / 3
echo "side_power_uw = $&power_uw"
.endc
.end
