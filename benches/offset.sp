comparator offset search, decision time and supply current
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include build/xschem/comparator.spice
.include build/xschem/clkbuf.spice

.param vdd=1.8
.param mc_mm_switch=1
.param tper=200n
.param ibias=10u
.param vcm=0.9
.param vd=0
.param vpre=0

vsup vdd 0 {vdd}
vclk vddclk 0 {vdd}

* one bias unit as a diode, fed from the bench
ibn 0 vbn {ibias}
xmbias vbn vbn 0 0 sky130_fd_pr__nfet_01v8 L=1 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 mult=1 m=1

* input held at vpre through the first decision, then stepped to vd
vinp srcp 0 pwl(0 {vcm+vpre/2} {0.75*tper} {vcm+vpre/2} {0.75*tper+1n} {vcm+vd/2})
vinm srcm 0 pwl(0 {vcm-vpre/2} {0.75*tper} {vcm-vpre/2} {0.75*tper+1n} {vcm-vd/2})
rinp srcp inp 200
rinm srcm inm 200
* sampling capacitor bottom plates
cinp inp 0 1p
cinm inm 0 1p

* stage clocks through the clock buffers
vphi1a src1a 0 pulse(0 {vdd} 2.75n 0.5n 0.5n {tper/2-8.5n} {tper})
vphi1 src1 0 pulse(0 {vdd} 4.75n 0.5n 0.5n {tper/2-8.5n} {tper})
vphi2 src2 0 pulse(0 {vdd} {tper/2+4.75n} 0.5n 0.5n {tper/2-8.5n} {tper})
rphi1a src1a phi1a 100
rphi1 src1 phi1 100
rphi2 src2 phi2 100
xbuf vddclk 0 phi1 phi1a phi2 p1 p1b p1a p1ab p2 p2b clkbuf
* switch loads, estimates
cp1a p1a 0 150f
cp1ab p1ab 0 150f
cp1 p1 0 80f
cp1b p1b 0 80f
cp2 p2 0 80f
cp2b p2b 0 80f

xdut vdd 0 inp inm p1a p1ab d db vbn comparator
* reference switch selects and wiring, estimates
cd d 0 20f
cdb db 0 20f

.control
set num_threads=1
save v(vdd) v(p1a) v(d) v(db) v(inp) v(inm) vsup#branch

* binary search over one decision per step
set lo = -50e-3
set hi = 50e-3
repeat 10
  let mid = ($lo + $hi) / 2
  set mid = "$&mid"
  alterparam vd = $mid
  alterparam vpre = $mid
  reset
  tran 20p 105n
  let last = length(v(d)) - 1
  let high = v(d)[last] - v(db)[last]
  if high > 0
    set hi = $mid
  else
    set lo = $mid
  end
  destroy all
end
let offset = ($lo + $hi) / 2
set offset = "$&offset"

* second decision with 1 mV of overdrive, after a first one with d low
let over = $offset + 1e-3
alterparam vd = $&over
alterparam vpre = -100e-3
reset
tran 10p 305n
let vh = v(vdd)[0] / 2
let clk_fall = 0
let d_rise = 1
let db_fall = 1
meas tran clk_fall when v(p1a)=$&vh fall=1 from=250n
meas tran d_rise when v(d)=$&vh rise=1 from=250n
meas tran db_fall when v(db)=$&vh fall=1 from=250n
let settled = d_rise
if db_fall > settled
  let settled = db_fall
end
meas tran iavg avg vsup#branch from=105n to=305n

* differential kick on the sampling capacitors after the decision
let vin = v(inp) - v(inm)
meas tran vin_held find vin at=290n
meas tran vin_max max vin from=290n to=305n
meas tran vin_min min vin from=290n to=305n
let kick = vin_max - vin_held
if vin_held - vin_min > kick
  let kick = vin_held - vin_min
end

let offset_mv = $offset * 1e3
let decision_ns = (settled - clk_fall) * 1e9
let current_ua = -iavg * 1e6
let kickback_mv = kick * 1e3
echo "offset_mv = $&offset_mv"
echo "decision_ns = $&decision_ns"
echo "current_ua = $&current_ua"
echo "kickback_mv = $&kickback_mv"
.endc
.end
