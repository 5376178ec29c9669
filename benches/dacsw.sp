dacsw: on-resistance of the second stage's reference gates, and their exclusivity over every state of hi, lo and p2
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include build/xschem/dacsw.spice
.include build/xschem/clkbuf.spice

.param vdd=1.8
.param tper=200n
.param itest=50u
.csparam tper={tper}
.csparam itest={itest}

* tight tolerances, because the test current moves each gate by a few millivolts only
.options reltol=1e-5 vntol=1e-7 abstol=1e-13

* supplies and clocks through the clock buffers
vsup vdd 0 {vdd}
vclk vddclk 0 {vdd}
vphi1a src1a 0 pulse(0 {vdd} 2.75n 0.5n 0.5n {tper/2-8.5n} {tper})
vphi1 src1 0 pulse(0 {vdd} 4.75n 0.5n 0.5n {tper/2-8.5n} {tper})
vphi2 src2 0 pulse(0 {vdd} {tper/2+4.75n} 0.5n 0.5n {tper/2-8.5n} {tper})
rphi1a src1a phi1a 100
rphi1 src1 phi1 100
rphi2 src2 phi2 100
xbuf vddclk 0 phi1 phi1a phi2 p1 p1b p1a p1ab p2 p2b clkbuf
* the first stage's clock loads stand in for the second stage's until that stage is measured
.include clock_loads.spice

* references as the second stage places them: refhi is ref2p on the inp side and ref2m on the inm side
vref2p ref2p 0 1.4
vref2m ref2m 0 0.4
vrefcm refcm 0 0.9

* one side with fixed bits and a test current pulse into the plate while the gate is on
.subckt side vdd vss srchi srclo srccm p2 p2b bithi bithib bitlo bitlob
rhi srchi refhi 50
rlo srclo reflo 50
rcm srccm vcm 50
rbithi bithi hi 100
rbithib bithib hib 100
rbitlo bitlo lo 100
rbitlob bitlob lob 100
xsw vdd vss bot refhi reflo vcm p2 p2b hi hib lo lob dacsw
cs bot vss 0.75p
itest vss bot pulse(0 {itest} {1.5*tper+30n} 1n 1n {60n-1n} {10*tper})
.ends

xinphi vdd 0 ref2p ref2m refcm p2 p2b vdd 0 vdd 0 side
xinmhi vdd 0 ref2m ref2p refcm p2 p2b vdd 0 vdd 0 side
xinplo vdd 0 ref2p ref2m refcm p2 p2b 0 vdd 0 vdd side
xinmlo vdd 0 ref2m ref2p refcm p2 p2b 0 vdd 0 vdd side
xincm vdd 0 ref2p ref2m refcm p2 p2b 0 vdd vdd 0 side

* bits through every state, (hi, lo) = 00 01 11 10 00, a period each: on the first copy they change
* while p2 is low, as after a decision, and on the second in the middle of the hold
.param tflip={tper/2-4n}
.param tmid={tper/2+50n}
vhiafter hiafter0 0 pwl(0 0 {2*tper+tflip} 0 {2*tper+tflip+0.2n} {vdd} {4*tper+tflip} {vdd} {4*tper+tflip+0.2n} 0)
vhibafter hibafter0 0 pwl(0 {vdd} {2*tper+tflip} {vdd} {2*tper+tflip+0.2n} 0 {4*tper+tflip} 0 {4*tper+tflip+0.2n} {vdd})
vloafter loafter0 0 pwl(0 0 {tper+tflip} 0 {tper+tflip+0.2n} {vdd} {3*tper+tflip} {vdd} {3*tper+tflip+0.2n} 0)
vlobafter lobafter0 0 pwl(0 {vdd} {tper+tflip} {vdd} {tper+tflip+0.2n} 0 {3*tper+tflip} 0 {3*tper+tflip+0.2n} {vdd})
vhiduring hiduring0 0 pwl(0 0 {tper+tmid} 0 {tper+tmid+0.2n} {vdd} {3*tper+tmid} {vdd} {3*tper+tmid+0.2n} 0)
vhibduring hibduring0 0 pwl(0 {vdd} {tper+tmid} {vdd} {tper+tmid+0.2n} 0 {3*tper+tmid} 0 {3*tper+tmid+0.2n} {vdd})
vloduring loduring0 0 pwl(0 0 {tmid} 0 {tmid+0.2n} {vdd} {2*tper+tmid} {vdd} {2*tper+tmid+0.2n} 0)
vlobduring lobduring0 0 pwl(0 {vdd} {tmid} {vdd} {tmid+0.2n} 0 {2*tper+tmid} 0 {2*tper+tmid+0.2n} {vdd})
rhiafter hiafter0 hiafter 100
rhibafter hibafter0 hibafter 100
rloafter loafter0 loafter 100
rlobafter lobafter0 lobafter 100
rhiduring hiduring0 hiduring 100
rhibduring hibduring0 hibduring 100
rloduring loduring0 loduring 100
rlobduring lobduring0 lobduring 100
xafter vdd 0 botafter afterhi afterlo aftercm p2 p2b hiafter hibafter loafter lobafter dacsw
xduring vdd 0 botduring duringhi duringlo duringcm p2 p2b hiduring hibduring loduring lobduring dacsw
rafter1 ref2p afterhi 50
rafter2 ref2m afterlo 50
rafter3 refcm aftercm 50
rduring1 ref2m duringhi 50
rduring2 ref2p duringlo 50
rduring3 refcm duringcm 50
csafter botafter 0 0.75p
csduring botduring 0 0.75p

.control
set num_threads=1
let tstop = 5 * tper
let tstep = tper/4000
save v(vdd) v(p2) v(hiafter) v(loafter) v(hiduring) v(loduring)
+ v(xinphi.bot) v(xinphi.refhi) v(xinmhi.bot) v(xinmhi.refhi)
+ v(xinplo.bot) v(xinplo.reflo) v(xinmlo.bot) v(xinmlo.reflo) v(xincm.bot) v(xincm.vcm)
+ v(xafter.onhi) v(xafter.onhib) v(xafter.onlo) v(xafter.onlob) v(xafter.oncm) v(xafter.oncmb)
+ v(xduring.onhi) v(xduring.onhib) v(xduring.onlo) v(xduring.onlob) v(xduring.oncm) v(xduring.oncmb)
tran $&tstep $&tstop

* on-resistance from the test current, windows 2 ns long in the second hold
let t0 = tper
let tref0 = t0 + tper/2 + 28n
let tref1 = t0 + tper/2 + 88n
let wref0 = (time ge tref0 - 2n) * (time le tref0)
let wref1 = (time ge tref1 - 2n) * (time le tref1)
let across = v(xinphi.bot) - v(xinphi.refhi)
let ronhip = (mean(across * wref1) / mean(wref1) - mean(across * wref0) / mean(wref0)) / itest
let across = v(xinmhi.bot) - v(xinmhi.refhi)
let ronhim = (mean(across * wref1) / mean(wref1) - mean(across * wref0) / mean(wref0)) / itest
let across = v(xinplo.bot) - v(xinplo.reflo)
let ronlop = (mean(across * wref1) / mean(wref1) - mean(across * wref0) / mean(wref0)) / itest
let across = v(xinmlo.bot) - v(xinmlo.reflo)
let ronlom = (mean(across * wref1) / mean(wref1) - mean(across * wref0) / mean(wref0)) / itest
let across = v(xincm.bot) - v(xincm.vcm)
let roncm = (mean(across * wref1) / mean(wref1) - mean(across * wref0) / mean(wref0)) / itest
echo "refhi gate at 1.4 V $&ronhip ohm, at 0.4 V $&ronhim ohm"
echo "reflo gate at 0.4 V $&ronlop ohm, at 1.4 V $&ronlom ohm"
let ronhi = max(ronhip, ronhim)
let ronlo = max(ronlop, ronlom)
echo "dacsw_ron_refhi_ohm = $&ronhi"
echo "dacsw_ron_reflo_ohm = $&ronlo"
echo "dacsw_ron_vcm_ohm = $&roncm"

* a gate counts as on while either half's gate is within three quarters of vdd of its on rail,
* which is below the threshold at the gate's own references
let low = v(vdd) / 4
let high = 3 * v(vdd) / 4
let p2on = v(p2) gt v(vdd) / 2
let last = length(time) - 1
foreach copy after during
  let hi = v(hi{$copy}) gt v(vdd) / 2
  let lo = v(lo{$copy}) gt v(vdd) / 2
  let onhi = ((v(x{$copy}.onhi) gt low) + (v(x{$copy}.onhib) lt high)) gt 0
  let onlo = ((v(x{$copy}.onlo) gt low) + (v(x{$copy}.onlob) lt high)) gt 0
  let oncm = ((v(x{$copy}.oncm) gt low) + (v(x{$copy}.oncmb) lt high)) gt 0
  let both = integ((onhi + onlo + oncm) gt 1)
  let overlap_{$copy} = 1e9 * both[last]

* selection, sampled 20 ns before the end of each half period, where every edge has settled
  let errors = 0
  let k = 0
  while k lt 10
    let tsample = (k + 1) * tper/2 - 20n
    let index = floor(mean(time lt tsample) * length(time))
    let want = p2on[index] * hi[index]
    let errors = errors + abs(onhi[index] - want)
    let want = p2on[index] * (1 - hi[index]) * (1 - lo[index])
    let errors = errors + abs(onlo[index] - want)
    let want = p2on[index] * (1 - hi[index]) * lo[index]
    let errors = errors + abs(oncm[index] - want)
    let k = k + 1
  end
  let errors_{$copy} = errors
end

* bits that change in the middle of a hold never occur in the stage, whose comparators hold their
* bits from one decision to the next; that copy is printed for information and judges nothing
echo "bits changed in the hold: $&overlap_during ns of overlap, $&errors_during selection errors"
echo "dacsw_overlap_ns = $&overlap_after"
echo "dacsw_select_errors = $&errors_after"
.endc
.end
