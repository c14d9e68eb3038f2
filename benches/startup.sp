Loira bias start-up after the supplies ramp from zero
.include cells/loira_txcore.spice
.include cells/loira_top.spice
.param early15=0 early25=0 earlydd=0 powered=1

* SUPPLIES
* the dc value serves the operating point only; each ramp takes 1 us and
* starts at 10 ns or 1.01 us, which sets the order
vcc25 vcc25 0 dc {powered * vcc25} pwl(0 0 {1.01u - early25 * 1u} 0 {2.01u - early25 * 1u} {vcc25})
vcc15 vcc15 0 dc {powered * vcc15} pwl(0 0 {1.01u - early15 * 1u} 0 {2.01u - early15 * 1u} {vcc15})
vdd vdd 0 dc {powered * vdd} pwl(0 0 {1.01u - earlydd * 1u} 0 {2.01u - earlydd * 1u} {vdd})

* CARRIER OFF
rlo lo 0 50

* DATA AT CODE 00
vd1p d1pemf 0 0.9
rd1p d1pemf d1p 50
vd1n d1nemf 0 1.5
rd1n d1nemf d1n 50
vd0p d0pemf 0 0.9
rd0p d0pemf d0p 50
vd0n d0nemf 0 1.5
rd0n d0nemf d0n 50

* CONTROLS
* mission mode as the start-up logic leaves it: forced path off, sampler idle
vsel sel 0 0
vfrc1 frc1 0 0
vfrc0 frc0 0 0
vclamp clamp 0 0
vs00 s00 0 0
vs11 s11 0 0
vs01 s01 0 0
vswp swp 0 0
vlvl lvl 0 0
vcclk cclk 0 0
* level code 16, as reset leaves it
vl4 l4 0 dc {powered * vdd} pwl(0 0 {1.01u - earlydd * 1u} 0 {2.01u - earlydd * 1u} {vdd})
vl3 l3 0 0
vl2 l2 0 0
vl1 l1 0 0
vl0 l0 0 0
vt4 t4 0 dc {powered * vdd} pwl(0 0 {1.01u - earlydd * 1u} 0 {2.01u - earlydd * 1u} {vdd})
vt3 t3 0 0
vt2 t2 0 0
vt1 t1 0 0
vt0 t0 0 0

rload rfout 0 50

* at slow_cold and a reltol of 1e-4 the operating point failed to converge and
* fell back on a transient that ended in the zero-current state; the nodeset starts
* Newton in the running state, and 1e-3 is ample for a 5% limit
.nodeset v(xtop.xbias.mirror_gate)={vcc15 - 0.95} v(xtop.xbias.core_base)=0.8 v(xtop.xbias.startup_sense)={vcc15}
.options reltol=1e-3 klu

xtop lo d1p d1n d0p d0n sel frc1 frc0 clamp s00 s11 s01 swp lvl cclk l4 l3 l2 l1 l0 t4 t3 t2 t1 t0 q rfout vdet
+ vcc25 vcc15 vdd 0 loira_top

.control
set num_threads=1
save v(vdet)

* OPERATING POINT
op
let core = abs(@n.xtop.xbias.xm_core.nsg13_hv_pmos[ids])
let dac = abs(@n.xtop.xbias.xm_dac.nsg13_hv_pmos[ids])
let det = abs(@n.xtop.xbias.xm_det1.nsg13_hv_pmos[ids])
let level = abs(@n.xtop.xbias.xm_level.nsg13_hv_pmos[ids])

* RAMPS
* together, vcc15 last, and vcc15 first; plots tran1 to tran3
alterparam powered = 0
foreach order 0 1 2
  if $order = 0
    alterparam early15 = 1
    alterparam early25 = 1
    alterparam earlydd = 1
  end
  if $order = 1
    alterparam early15 = 0
    alterparam early25 = 1
    alterparam earlydd = 1
  end
  if $order = 2
    alterparam early15 = 1
    alterparam early25 = 0
    alterparam earlydd = 0
  end
  reset
  tran 1n 3.01u 0 2n
  * a device query after the run gives its state at the last time point
  let core = abs(@n.xtop.xbias.xm_core.nsg13_hv_pmos[ids])
  let dac = abs(@n.xtop.xbias.xm_dac.nsg13_hv_pmos[ids])
  let det = abs(@n.xtop.xbias.xm_det1.nsg13_hv_pmos[ids])
  let level = abs(@n.xtop.xbias.xm_level.nsg13_hv_pmos[ids])
end
print op1.core tran1.core tran2.core tran3.core tran1.det op1.det
foreach plot tran1 tran2 tran3
  let e = 100 * abs({$plot}.core / op1.core - 1)
  echo "ramp_error_pct = $&e"
  let e = 100 * abs({$plot}.dac / op1.dac - 1)
  echo "ramp_error_pct = $&e"
  let e = 100 * abs({$plot}.det / op1.det - 1)
  echo "ramp_error_pct = $&e"
  let e = 100 * abs({$plot}.level / op1.level - 1)
  echo "ramp_error_pct = $&e"
end
.endc
.end
