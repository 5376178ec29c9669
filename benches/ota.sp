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
save v(vid) v(outpa) v(outma) i(vshp) i(vddla) i(eina)

* window of the sweep: sweeps outward from zero input until the output passes 0.7 V either way, wide
* enough for a gain of 20 dB, so that an ota far off its design still gives every figure; a sweep of
* 1 mV steps over 100 mV finds the step where it passes, and a sweep of 250 steps up to that step finds
* the edge. Points with the output against the rail each need gmin stepping, so the sweeps keep few
* of them (with 40 uV steps over 100 mV, ss_cold took eight minutes)
* each sweep starts at zero input, because at the crossing ss, 1.98 V, 0 C some points beyond 1 V of
* output fall onto a false solution with both outputs near the supply
foreach direction 1 -1
  let reach = $direction*0.1
  let pitch = $direction*1e-3
  dc vid 0 $&reach $&pitch
  let vod = $direction*(v(outpa) - v(outma))
  let points = length(vod)
  let index = vector(points)
  let first = points - vecmax((vod ge 0.7)*(points - index))
  if first ge points
    echo "the output does not reach 0.7 V within 100 mV of input: gain below 20 dB"
    let first = gain_below_20_db_voids_the_run
  end
  if first lt 1
    echo "the output is beyond 0.7 V at zero input"
    let first = output_at_the_rail_voids_the_run
  end
  let reach = v(vid)[first]
  let pitch = reach/250
  dc vid 0 $&reach $&pitch
  let vod = $direction*(v(outpa) - v(outma))
  let points = length(vod)
  let index = vector(points)
  let first = points - vecmax((vod ge 0.7)*(points - index))
  if first ge points
    echo "the output does not reach 0.7 V again in the finer sweep"
    let first = missing_edge_voids_the_run
  end
  let edge = v(vid)[first]
  if $direction > 0
    set high = "$&edge"
  else
    set low = "$&edge"
  end
end
let pitch = ($high - $low)/1000
set pitch = "$&pitch"

* gain against swing and static error at a 0.5 v residue, over that window
* crossings are interpolated from the vectors, because meas would print each one
* each crossing is searched outward from zero input, which keeps clear of any false solution at the ends
dc vid $low $high $pitch
let vod = v(outpa) - v(outma)
let gain = deriv(vod)
let sweep = v(vid)
let points = length(sweep)
let index = vector(points)
let middle = floor(mean(sweep lt 0)*points + 0.5)
let vid_at = vector(13)
let gain_at = vector(13)
let slot = 0
foreach level 0 0.2 -0.2 0.4 -0.4 0.5 -0.5 0.6 -0.6 0.1 -0.1 0.3 -0.3
  if $level ge 0
    let start = vecmax((vod lt $level)*(index le middle)*index)
    let next = points - vecmax((vod ge $level)*(index gt start)*(points - index))
  else
    let start = points - vecmax((vod gt $level)*(index ge middle)*(points - index))
    let next = vecmax((vod le $level)*(index lt start)*index) + 1
  end
  if next lt 1 | next ge points
    echo "the output does not cross $level V in the sweep"
    let next = missing_crossing_voids_the_run
  end
  let share = ($level - vod[next - 1])/(vod[next] - vod[next - 1])
  if share lt 0 | share gt 1
    echo "no crossing of $level V found next to the middle of the sweep"
    let share = missing_crossing_voids_the_run
  end
  let vid_at[slot] = sweep[next - 1] + share*(sweep[next] - sweep[next - 1])
  let gain_at[slot] = gain[next - 1] + share*(gain[next] - gain[next - 1])
  let slot = slot + 1
end
* closed-loop error e/beta with beta 0.47
let err_p = (vid_at[5] - vid_at[0])/0.47*1000
let err_m = (vid_at[0] - vid_at[6])/0.47*1000
let static_error = max(err_p, err_m)
let gain0 = db(gain_at[0])
let gain100 = db(min(gain_at[1], gain_at[2]))
let gain200 = db(min(gain_at[3], gain_at[4]))
let gain250 = db(min(gain_at[5], gain_at[6]))
let gain300 = db(min(gain_at[7], gain_at[8]))
echo "static_error_mv = $&static_error"
echo "gain_db_0 = $&gain0"
echo "gain_db_250 = $&gain250"
echo "gain_db_100 = $&gain100"
echo "gain_db_200 = $&gain200"
echo "gain_db_300 = $&gain300"

* input against output swing, offset removed, for the model
let slot = 1
foreach name p200 m200 p400 m400 p500 m500 p600 m600 p100 m100 p300 m300
  let input = (vid_at[slot] - vid_at[0])*1e6
  echo "input_uv_{$name} = $&input"
  let slot = slot + 1
end

* supply current of ota and bias at zero input
let share = -sweep[middle - 1]/(sweep[middle] - sweep[middle - 1])
let idd = i(vddla)[middle - 1] + share*(i(vddla)[middle] - i(vddla)[middle - 1])
let current = -idd*1e6
echo "current_ua = $&current"

* gm per side
ac dec 10 1e3 1e6
let freq = real(frequency)
let gmside = 2*mag(i(vshp))
let next = floor(mean(freq lt 1e4)*length(freq) + 0.5)
let share = (1e4 - freq[next - 1])/(freq[next] - freq[next - 1])
let gm = (gmside[next - 1] + share*(gmside[next] - gmside[next - 1]))*1000
echo "gm_ms = $&gm"

* gate capacitance of one input, drains at ac ground
let cin = abs(imag(i(eina)[next - 1] + share*(i(eina)[next] - i(eina)[next - 1])))/(2*pi*1e4*0.5)*1e15
echo "input_ff = $&cin"
.endc
.end
