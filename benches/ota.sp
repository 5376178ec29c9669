ota block testbench: gain against swing, static error, gm, loop margins, supply current, cmfb common mode
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include build/xschem/ota.spice
.include build/xschem/cmfb.spice
.include build/xschem/bias.spice
.param vdd=1.8
.param fs=5e6
.param tclk={1/fs}
.param iref={10u*fs/5e6}

vdd vdd 0 {vdd}
vcm vcmsrc 0 0.9
rcm vcmsrc vcm 50
vdc vdc 0 0.9

* copy a: open loop with a bench-side servo, dc sweep and short-circuit gm
vddla vddla 0 {vdd}
iba iba 0 {iref}
xba vddla 0 iba vbna vbcna vbcpa vbpa vbcma bias
vid vid 0 dc 0 ac 1
eina ina vdc vid 0 0.5
einb inb vdc vid 0 -0.5
rina ina inpa 50
rinb inb inma 50
xoa vddla 0 inpa inma outpa outma cmca vbna vbcna vbcpa vbpa ota
* bench-side ideal common-mode servo on cmc, outside the ip
bsrva cmca 0 v = v(vbcma) + 100*((v(outpa)+v(outma))/2 - 0.9)
* outputs shorted to ac ground for gm, open at dc
vshp outpa shp 0
vshm outma shm 0
cshp shp 0 1
cshm shm 0 1

* copy h: hold loop, cf from output to summing node, cs to the references, next stage as load
vddlh vddlh 0 {vdd}
ibh ibh 0 {iref}
xbh vddlh 0 ibh vbnh vbcnh vbcph vbph vbcmh bias
xoh vddlh 0 inph inmh outph outmh cmch vbnh vbcnh vbcph vbph ota
bsrvh cmch 0 v = v(vbcmh) + 100*((v(outph)+v(outmh))/2 - 0.9)
xch vdd 0 outph outmh cmch vcm vbcmh 0 vdd vdd 0 cmfb
xcfp outph sumhm sky130_fd_pr__cap_mim_m3_1 W=22.1 L=22.1 MF=1 m=1
xcfm outmh sumhp sky130_fd_pr__cap_mim_m3_1 W=22.1 L=22.1 MF=1 m=1
xcsp sumhm vcm sky130_fd_pr__cap_mim_m3_1 W=22.1 L=22.1 MF=1 m=1
xcsm sumhp vcm sky130_fd_pr__cap_mim_m3_1 W=22.1 L=22.1 MF=1 m=1
* summing nodes have no dc path: held at vcm through 1 tohm
rsump sumhp vdc 1e12
rsumm sumhm vdc 1e12
vtph sumhp inph dc 0 ac 0.5
vtmh sumhm inmh dc 0 ac -0.5
xnxp outph vcm sky130_fd_pr__cap_mim_m3_1 W=22.1 L=22.1 MF=1 m=1
xnxm outmh vcm sky130_fd_pr__cap_mim_m3_1 W=22.1 L=22.1 MF=1 m=1
* estimate: next-stage switch and comparator junctions, summing-node wiring
cjhp outph 0 100f
cjhm outmh 0 100f
cwhp sumhp 0 30f
cwhm sumhm 0 30f

* copy s: sampling loop, unity feedback through the 3 kohm phi1a gate
vddls vddls 0 {vdd}
ibs ibs 0 {iref}
xbs vddls 0 ibs vbns vbcns vbcps vbps vbcms bias
xos vddls 0 inps inms outps outms cmcs vbns vbcns vbcps vbps ota
bsrvs cmcs 0 v = v(vbcms) + 100*((v(outps)+v(outms))/2 - 0.9)
xcs vdd 0 outps outms cmcs vcm vbcms vdd 0 0 vdd cmfb
rswp outps sumsm 3k
rswm outms sumsp 3k
xcxp sumsp vcm sky130_fd_pr__cap_mim_m3_1 W=22.1 L=22.1 MF=1 m=1
xcxm sumsm vcm sky130_fd_pr__cap_mim_m3_1 W=22.1 L=22.1 MF=1 m=1
vtps sumsp inps dc 0 ac 0.5
vtms sumsm inms dc 0 ac -0.5
* estimate: load-stage switch and phi1a gate junctions, wiring
cjsp outps 0 100f
cjsm outms 0 100f
cwsp sumsp 0 30f
cwsm sumsm 0 30f

* copy t: the real cmfb clocked at fs, ota in unity feedback
vddlt vddlt 0 {vdd}
ibt ibt 0 {iref}
xbt vddlt 0 ibt vbnt vbcnt vbcpt vbpt vbcmt bias
xot vddlt 0 inpt inmt outpt outmt cmct vbnt vbcnt vbcpt vbpt ota
xct vdd 0 outpt outmt cmct vcm vbcmt p1 p1b p2 p2b cmfb
rswpt outpt inmt 3k
rswmt outmt inpt 3k
xcxpt inpt vcm sky130_fd_pr__cap_mim_m3_1 W=22.1 L=22.1 MF=1 m=1
xcxmt inmt vcm sky130_fd_pr__cap_mim_m3_1 W=22.1 L=22.1 MF=1 m=1
cjpt outpt 0 100f
cjmt outmt 0 100f
* cmc has no dc path in the operating point: held at vbcm through 1 tohm
rcmct cmct vbcmt 1e12
vp1 p1s 0 pulse(0 {vdd} 5n 0.5n 0.5n {tclk/2-8n-0.5n} {tclk})
vp1b p1bs 0 pulse({vdd} 0 5n 0.5n 0.5n {tclk/2-8n-0.5n} {tclk})
vp2 p2s 0 pulse(0 {vdd} {tclk/2+5n} 0.5n 0.5n {tclk/2-8n-0.5n} {tclk})
vp2b p2bs 0 pulse({vdd} 0 {tclk/2+5n} 0.5n 0.5n {tclk/2-8n-0.5n} {tclk})
rp1 p1s p1 100
rp1b p1bs p1b 100
rp2 p2s p2 100
rp2b p2bs p2b 100

.control
set num_threads=1
save v(outpa) v(outma) i(vshp) v(outph) v(outmh) v(sumhp) v(sumhm) v(inph) v(inmh) v(outps) v(outms) v(sumsp) v(sumsm) v(inps) v(inms) v(outpt) v(outmt) i(vddlt)

* gain against swing and static error at a 0.5 v residue
dc vid -2m 2m 2u
let vod = v(outpa) - v(outma)
let gain = deriv(vod)
meas dc vid_0 when vod=0
meas dc vid_p when vod=0.5
meas dc vid_m when vod=-0.5
let err_p = 0.5/0.47*(vid_p - vid_0)*1000
let err_m = 0.5/0.47*(vid_0 - vid_m)*1000
let static_error = max(err_p, err_m)
echo "static_error_mv = $&static_error"
meas dc a_0 find gain when vod=0
let gain0 = db(a_0)
echo "gain_db_0 = $&gain0"
meas dc a_p250 find gain when vod=0.5
meas dc a_m250 find gain when vod=-0.5
let gain250 = db(min(a_p250, a_m250))
echo "gain_db_250 = $&gain250"
meas dc a_p100 find gain when vod=0.2
meas dc a_m100 find gain when vod=-0.2
meas dc a_p200 find gain when vod=0.4
meas dc a_m200 find gain when vod=-0.4
meas dc a_p300 find gain when vod=0.6
meas dc a_m300 find gain when vod=-0.6
let gain100 = db(min(a_p100, a_m100))
let gain200 = db(min(a_p200, a_m200))
let gain300 = db(min(a_p300, a_m300))
echo "gain_db_100 = $&gain100"
echo "gain_db_200 = $&gain200"
echo "gain_db_300 = $&gain300"

* gm per side, loop gains of the hold and sampling loops
ac dec 40 1e3 3e9
let gmside = 2*mag(i(vshp))
meas ac gm_a find gmside at=1e4
let gm = gm_a*1000
echo "gm_ms = $&gm"
let thold = -(v(sumhp) - v(sumhm))/(v(inph) - v(inmh))
let maghold = mag(thold)
let phhold = 180*ph(thold)/pi
meas ac fu_hold when maghold=1 fall=1
meas ac ph_hold find phhold when maghold=1 fall=1
let hold_pm = 180 + ph_hold
let fuh = fu_hold/1e6
echo "hold_pm_deg = $&hold_pm"
echo "hold_fu_mhz = $&fuh"
let tsamp = -(v(sumsp) - v(sumsm))/(v(inps) - v(inms))
let magsamp = mag(tsamp)
let phsamp = 180*ph(tsamp)/pi
meas ac fu_samp when magsamp=1 fall=1
meas ac ph_samp find phsamp when magsamp=1 fall=1
let sample_pm = 180 + ph_samp
let fus = fu_samp/1e6
echo "sample_pm_deg = $&sample_pm"
echo "sample_fu_mhz = $&fus"

* output common mode under the real cmfb, and supply current of ota and bias
tran 0.1n {12*tclk}
let vocm = (v(outpt) + v(outmt))/2
meas tran cm_end avg vocm from={12*tclk-15n} to={12*tclk-5n}
let cm_error = abs(cm_end - 0.9)*1000
echo "cm_error_mv = $&cm_error"
meas tran idd avg i(vddlt) from={11*tclk} to={12*tclk}
let current = -idd*1e6
echo "current_ua = $&current"
.endc
.end
