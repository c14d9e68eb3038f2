Loira sampler and comparator offset in the trim and level modes
.param v00=0.75 span=0.16 trimstep=2m levelstep=3m levelguess=77m steps=12
* trim staircase from t0, four cycles a step, level staircase from t1, three a step;
* each step tracks all its levels again and strobes once, as the start-up logic does
.param t0=3n t1={t0 + 4n*steps + 2n}

* BLOCKS
xbias core_out det_out dac_out level_out vspan vcc15 0 loira_bias
xsampler vdet sel clamp s00 s11 s01 swp lvl vspan cmpp cmpn vdd 0 loira_sampler
xcmp cmpp cmpn cclk q vdd 0 loira_cmp

* SUPPLIES
vvcc15 vcc15 0 {vcc15}
vvdd vdd 0 {vdd}
* the bias block's other outputs into diode loads like their own
xload_core core_out core_out 0 0 sg13_lv_nmos w=4u l=1u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xload_dac dac_out dac_out 0 0 sg13_lv_nmos w=4u l=1u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xload_level level_out level_out 0 0 sg13_lv_nmos w=4u l=1u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xload_det det_out det_out det_emitter 0 npn13G2 Nx=1
xr_det det_emitter 0 0 rppd w=1u l=3.6u

* VDET
* the detector's 270 ohm output; V00, V11 and a V01 step in each trim step, V00 and
* a V10 step in each level step
.param trimsteptime={4n} levelsteptime={3n}
bvdet vdetemf 0 v={v00
+ + (time >= t0 && time < t1 - 2n && time - t0 - 4n*floor((time - t0)/4n) >= 1n && time - t0 - 4n*floor((time - t0)/4n) < 2n ? span : 0)
+ + (time >= t0 && time < t1 - 2n && time - t0 - 4n*floor((time - t0)/4n) >= 2n ? span/9 + (floor((time - t0)/4n) - steps/2)*trimstep : 0)
+ + (time >= t1 && time - t1 - 3n*floor((time - t1)/3n) >= 1n ? levelguess + (floor((time - t1)/3n) - steps/2)*levelstep : 0)}
rvdet vdetemf vdet 270
cvdet vdet 0 5f

* CONTROLS
* sel high throughout, clamp before each mode, lvl through the level mode; each
* control reaches its pin through 1 kohm and 20 fF, edges of about 40 ps
vsel sel 0 {vdd}
vswp swp 0 0
bclamp clamp_drive 0 v={vdd * (time < 2n || (time > t1 - 2n && time < t1 - 0.5n) ? 1 : 0)}
blvl lvl_drive 0 v={vdd * (time > t1 - 2n ? 1 : 0)}
bs00 s00_drive 0 v={vdd * ((time >= t0 && time < t1 - 2n && time - t0 - 4n*floor((time - t0)/4n) < 1n) || (time >= t1 && time - t1 - 3n*floor((time - t1)/3n) < 1n) ? 1 : 0)}
bs11 s11_drive 0 v={vdd * ((time >= t0 && time < t1 - 2n && time - t0 - 4n*floor((time - t0)/4n) >= 1n && time - t0 - 4n*floor((time - t0)/4n) < 2n) || (time >= t1 && time - t1 - 3n*floor((time - t1)/3n) >= 1n && time - t1 - 3n*floor((time - t1)/3n) < 2n) ? 1 : 0)}
bs01 s01_drive 0 v={vdd * (time >= t0 && time < t1 - 2n && time - t0 - 4n*floor((time - t0)/4n) >= 2n && time - t0 - 4n*floor((time - t0)/4n) < 3n ? 1 : 0)}
bcclk cclk_drive 0 v={vdd * ((time >= t0 && time < t1 - 2n && time - t0 - 4n*floor((time - t0)/4n) >= 3n) || (time >= t1 && time - t1 - 3n*floor((time - t1)/3n) >= 2n) ? 1 : 0)}
rclamp clamp_drive clamp 1k
cclamp clamp 0 20f
rlvl lvl_drive lvl 1k
clvl lvl 0 20f
rs00 s00_drive s00 1k
cs00 s00 0 20f
rs11 s11_drive s11 1k
cs11 s11 0 20f
rs01 s01_drive s01 1k
cs01 s01 0 20f
rcclk cclk_drive cclk 1k
ccclk cclk 0 20f

.options method=gear reltol=1e-4
.control
set num_threads=1
save v(q) v(cmpp) v(cmpn) v(vspan)
tran 10p 90n
let n = 12
let t0 = 3e-9
let t1 = t0 + 4e-9*n + 2e-9
let trimstep = 2e-3
let levelstep = 3e-3

* STAIRCASES
* q is read late in each strobe cycle
let k = 0
let trim_flip = -1
let level_flip = -1
while k < n
  let ts = t0 + 4e-9*k + 3.9e-9
  meas tran qtrim find v(q) at=$&ts
  if qtrim > 0.6
    if trim_flip < 0
      let trim_flip = k
    end
  end
  let ts = t1 + 3e-9*k + 2.9e-9
  meas tran qlevel find v(q) at=$&ts
  if qlevel > 0.6
    if level_flip < 0
      let level_flip = k
    end
  end
  let k = k + 1
end
if trim_flip < 1
  echo "trim staircase found no crossing"
  let trim_offset_mv = 1e3
else
  let trim_offset_mv = (trim_flip - 0.5 - n/2)*trimstep*1e3
end
if level_flip < 1
  echo "level staircase found no crossing"
  let level_trip_mv = 1e3
else
  let level_trip_mv = 77 + (level_flip - 0.5 - n/2)*levelstep*1e3
end

* SPAN LIFT
* held-domain gain over the level staircase, and the threshold's rise as the plate
* lifts, both read just before the strobe
let ta = t1 + 1.95e-9
let tb = t1 + 3e-9*(n - 1) + 1.95e-9
meas tran inpa find v(cmpp) at=$&ta
meas tran inpb find v(cmpp) at=$&tb
let gain = (inpb - inpa)/((n - 1)*levelstep)
let tc = t1 + 0.95e-9
meas tran innbefore find v(cmpn) at=$&tc
meas tran innafter find v(cmpn) at=$&ta
meas tran vspan_v find v(vspan) at=$&ta
let lift_mv = (innafter - innbefore)/gain*1e3
let level_offset_mv = level_trip_mv - lift_mv
let vspan_mv = vspan_v*1e3
echo trim_offset_mv = $&trim_offset_mv
echo level_offset_mv = $&level_offset_mv
echo level_trip_mv = $&level_trip_mv
echo lift_mv = $&lift_mv
echo follower_gain = $&gain
echo vspan_mv = $&vspan_mv
.endc
.end
