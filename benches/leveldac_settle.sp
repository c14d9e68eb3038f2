* loira_leveldac settling of the level shunt gates after code steps 15 to 16 and 31 to 30 and back
.include cells/loira_leveldac.spice

* SUPPLIES
vsupply25 vcc25 0 {vcc25}
vsupply15 vcc15 0 {vcc15}

* CODE STEPS
* chain m: code 15 until 1 ns, 16 until 3 ns, then 15 again, with 20 ps edges;
* chain t: code 31, 30 and 31 on the same times, where the output current is smallest
vbit4 m4 0 pwl(0 0 1n 0 1.02n {vdd} 3n {vdd} 3.02n 0)
vbit3 m3 0 pwl(0 {vdd} 1n {vdd} 1.02n 0 3n 0 3.02n {vdd})
vtop t4 0 {vdd}
vbit0 t0 0 pwl(0 {vdd} 1n {vdd} 1.02n 0 3n 0 3.02n {vdd})

* CHAINS
xbias_m core_m det_m dac_m level_m span_m vcc15 0 loira_bias
vcore_m core_m 0 0.8
vdet_m det_m 0 0.8
vdac_m dac_m 0 0.6
xlevel_m m4 m3 m3 m3 m3 level_m vlevel_m vcc15 0 loira_leveldac
ccore_m in_m 0 22f
xamplifier_m in_m dump_m vlevel_m out_m vcc25 vcc15 0 loira_pa
rload_m out_m 0 50
xbias_t core_t det_t dac_t level_t span_t vcc15 0 loira_bias
vcore_t core_t 0 0.8
vdet_t det_t 0 0.8
vdac_t dac_t 0 0.6
xlevel_t t4 t4 t4 t4 t0 level_t vlevel_t vcc15 0 loira_leveldac
ccore_t in_t 0 22f
xamplifier_t in_t dump_t vlevel_t out_t vcc25 vcc15 0 loira_pa
rload_t out_t 0 50

* STARTING POINT
* Without it the operating point falls back on gmin stepping: the sg13_hv mirror
* diodes start from zero volts, where their model gives Newton no usable slope.
.nodeset v(xbias_m.mirror_gate)={vcc15 - 0.95} v(xbias_m.core_base)=0.8 v(xbias_m.startup_sense)={vcc15}
.nodeset v(xbias_t.mirror_gate)={vcc15 - 0.95} v(xbias_t.core_base)=0.8 v(xbias_t.startup_sense)={vcc15}
.nodeset v(level_m)=0.85 v(xlevel_m.pbias)=0.55 v(xlevel_m.step_top)=0.78 v(xlevel_m.step_bottom)=0.72 v(xlevel_m.grow)=1.0 v(vlevel_m)=0.6
.nodeset v(level_t)=0.85 v(xlevel_t.pbias)=0.55 v(xlevel_t.step_top)=0.78 v(xlevel_t.step_bottom)=0.72 v(xlevel_t.grow)=1.0 v(vlevel_t)=0.6

.control
set num_threads=1
save v(xamplifier_m.gate) v(xamplifier_t.gate)
tran 2p 5n 0 2p
linearize v(xamplifier_m.gate) v(xamplifier_t.gate)

* LAST TIME OUTSIDE 0.1% OF THE FINAL VALUE
* each step is judged against the mean of its last 100 ps
let worst = 0
let chain = 0
while chain < 2
  if chain eq 0
    let gate = v(xamplifier_m.gate)
  else
    let gate = v(xamplifier_t.gate)
  end
  let up_final = mean(gate[1400,1449])
  let down_final = mean(gate[2450,2499])
  let up_settle = 0
  let down_settle = 0
  let index = 510
  while index < 1500
    if abs(gate[index] - up_final) > 1e-3*up_final
      let up_settle = time[index] - 1.01e-9
    end
    let index = index + 1
  end
  let index = 1510
  while index < 2500
    if abs(gate[index] - down_final) > 1e-3*down_final
      let down_settle = time[index] - 3.01e-9
    end
    let index = index + 1
  end
  if up_settle > worst
    let worst = up_settle
  end
  if down_settle > worst
    let worst = down_settle
  end
  let settle_up_ns = up_settle*1e9
  let settle_down_ns = down_settle*1e9
  let gate_before_v = mean(gate[400,499])
  if chain eq 0
    echo "settle_15_to_16_ns = $&settle_up_ns"
    echo "settle_16_to_15_ns = $&settle_down_ns"
    echo "gate_code15_v = $&gate_before_v"
    echo "gate_code16_v = $&up_final"
  else
    echo "settle_31_to_30_ns = $&settle_up_ns"
    echo "settle_30_to_31_ns = $&settle_down_ns"
    echo "gate_code31_v = $&gate_before_v"
    echo "gate_code30_v = $&up_final"
  end
  let chain = chain + 1
end
let settle_ns = worst*1e9
echo "settle_ns = $&settle_ns"
.endc
.end
