Loira sampler and comparator offset in the trim and level modes, and the level trip point
* vdet code 00 level and code 11 span; each mode runs a binary search of its own
* level, one trial a step as the start-up logic runs it
.param v00=0.75 span=0.16 levelmid=77m
.param trimfirst=8m levelfirst=8m trials=8
* the trim trials take four cycles (00, 11, 01, compare) from t0, the level trials
* three (00, 10, compare) from t1
.param t0=3n t1={t0 + 4n*trials} tend={t1 + 3n*trials + 1n}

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

* SEARCH
* each trial's decision, held by the SR latch, moves the searched level in the next
* trial's 00 cycle by a step that halves every trial; q high lowers it
cxtrim xtrim 0 1p
rxtrim xtrim 0 1t
bxtrim 0 xtrim i={time >= t0 + 4n && time < t1 && time - t0 - 4n*floor((time - t0)/4n) < 1n
+ ? (v(q) > vdd/2 ? -1 : 1) * trimfirst * pow(0.5, floor((time - t0)/4n) - 1) * 1p/1n : 0}
cxlevel xlevel 0 1p
rxlevel xlevel 0 1t
bxlevel 0 xlevel i={time >= t1 + 3n && time < tend && time - t1 - 3n*floor((time - t1)/3n) < 1n
+ ? (v(q) > vdd/2 ? -1 : 1) * levelfirst * pow(0.5, floor((time - t1)/3n) - 1) * 1p/1n : 0}

* VDET
* the detector's 270 ohm output; each code reaches vdet 0.15 ns after the clock edge,
* the latency of the drivers, core, amplifier and detector
.param lat=0.15n
bvdet vdetemf 0 v={v00
+ + (time >= t0 + lat && time < t1 + lat && time - lat - t0 - 4n*floor((time - lat - t0)/4n) >= 1n && time - lat - t0 - 4n*floor((time - lat - t0)/4n) < 2n ? span : 0)
+ + (time >= t0 + lat && time < t1 + lat && time - lat - t0 - 4n*floor((time - lat - t0)/4n) >= 2n ? span/9 + v(xtrim) : 0)
+ + (time >= t1 + lat && time - lat - t1 - 3n*floor((time - lat - t1)/3n) >= 1n ? levelmid + v(xlevel) : 0)}
rvdet vdetemf vdet 270
cvdet vdet 0 5f

* CONTROLS
* sel rises at 0.5 ns, so the operating point has every hold capacitor on the
* buffer; clamp for the first 2 ns, lvl through the level search; cclk also strobes
* once just before the first trial, so the comparator starts it as it starts every
* later one
bsel sel_drive 0 v={vdd * (time > 0.5n ? 1 : 0)}
rsel sel_drive sel 1k
csel sel 0 20f
vswp swp 0 0
bclamp clamp_drive 0 v={vdd * (time < 2n ? 1 : 0)}
blvl lvl_drive 0 v={vdd * (time > t1 ? 1 : 0)}
bs00 s00_drive 0 v={vdd * ((time >= t0 && time < t1 && time - t0 - 4n*floor((time - t0)/4n) < 1n)
+ || (time >= t1 && time - t1 - 3n*floor((time - t1)/3n) < 1n) ? 1 : 0)}
bs11 s11_drive 0 v={vdd * ((time >= t0 && time < t1 && time - t0 - 4n*floor((time - t0)/4n) >= 1n && time - t0 - 4n*floor((time - t0)/4n) < 2n)
+ || (time >= t1 && time - t1 - 3n*floor((time - t1)/3n) >= 1n && time - t1 - 3n*floor((time - t1)/3n) < 2n) ? 1 : 0)}
bs01 s01_drive 0 v={vdd * (time >= t0 && time < t1 && time - t0 - 4n*floor((time - t0)/4n) >= 2n && time - t0 - 4n*floor((time - t0)/4n) < 3n ? 1 : 0)}
bcclk cclk_drive 0 v={vdd * ((time >= 2n && time < 3n) || (time >= t0 && time < t1 && time - t0 - 4n*floor((time - t0)/4n) >= 3n)
+ || (time >= t1 && time < tend - 1n && time - t1 - 3n*floor((time - t1)/3n) >= 2n) ? 1 : 0)}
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

.ic v(xtrim)=0 v(xlevel)=0

* START
* a starting guess in the running state for the bias reference, and a defined state
* for the comparator's SR latch
.nodeset v(xbias.mirror_gate)={vcc15 - 0.95} v(xbias.core_base)=0.8 v(xbias.startup_sense)={vcc15}
.ic v(q)=0 v(xcmp.qb)={vdd}
.options method=gear reltol=1e-4
.control
set num_threads=1
save v(q) v(cmpp) v(cmpn) v(vspan) v(xtrim) v(xlevel)
tran 10p 62n
let t0 = 3e-9
let trials = 8
let t1 = t0 + 4e-9*trials
let tend = t1 + 3e-9*trials + 1e-9

* RESULTS
* the search ends within 1/64 of its first step of the level at which q flips
meas tran xtrim_end find v(xtrim) at=$&t1
meas tran xlevel_end find v(xlevel) at=$&tend
let trim_offset_mv = xtrim_end*1e3
let trip_span_mv = 77 + xlevel_end*1e3

* SPAN LIFT
* C01 holds V00 in the 00 cycle and V10 in the 10 cycle, which gives the held-domain
* gain; the threshold's rise as the plate lifts gives the lift, both read just before
* the last level strobe
let ta = t1 + 3e-9*(trials - 1) + 0.95e-9
let tb = t1 + 3e-9*(trials - 1) + 1.95e-9
meas tran inpa find v(cmpp) at=$&ta
meas tran inpb find v(cmpp) at=$&tb
meas tran innbefore find v(cmpn) at=$&ta
meas tran innafter find v(cmpn) at=$&tb
meas tran vspan_v find v(vspan) at=$&tb
meas tran xlevel_last find v(xlevel) at=$&tb
let gain = (inpb - inpa)/(77e-3 + xlevel_last)
let lift_mv = (innafter - innbefore)/gain*1e3
let level_offset_mv = trip_span_mv - lift_mv
let vspan_mv = vspan_v*1e3
echo trim_offset_mv = $&trim_offset_mv
echo level_offset_mv = $&level_offset_mv
echo trip_span_mv = $&trip_span_mv
echo lift_mv = $&lift_mv
echo follower_gain = $&gain
echo vspan_mv = $&vspan_mv
.endc
.end
