ota block testbench: gain against swing, static error, gm and supply current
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
* bench-side ideal common-mode servo on cmc, outside the ip: exact at dc, slow behind 1 s of rc so
* that it holds cmc still in the transient and acts as an ac ground
bsrva srva 0 v = v(vbcma) + 100*((v(outpa)+v(outma))/2 - 0.9)
rsrva srva cmca 1meg
csrva cmca 0 1u
* outputs shorted to ac ground for gm, open at dc
vshp outpa shp 0
vshm outma shm 0
cshp shp 0 1
cshm shm 0 1

* starting guesses for the operating point
.option itl1=500
.nodeset v(outpa)=0.9 v(outma)=0.9 v(vbna)=0.72 v(vbcna)=1.17 v(vbcpa)=0.44 v(vbpa)=0.62 v(vbcma)=0.75 v(cmca)=0.746 v(iba)=0.62

.control
set num_threads=1
save v(outpa) v(outma) i(vshp) i(vddla)

* gain against swing and static error at a 0.5 v residue
dc vid -1.5m 1.5m 3u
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

* supply current of ota and bias at zero input
meas dc idd find i(vddla) at=0
let current = -idd*1e6
echo "current_ua = $&current"

* gm per side
ac dec 10 1e3 1e6
let gmside = 2*mag(i(vshp))
meas ac gm_a find gmside at=1e4
let gm = gm_a*1000
echo "gm_ms = $&gm"
.endc
.end
