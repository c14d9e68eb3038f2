Loira start-up calibration with the logic in the loop
.include cells/loira_txcore.spice
.include cells/loira_top.spice

* SUPPLIES
vcc25 vcc25 0 {vcc25}
vcc15 vcc15 0 {vcc15}
vdd vdd 0 {vdd}

* CARRIER
vlo loemf 0 dc 0 sin(0 0.6325 140g)
rlo loemf lo 50

* CLOCK AND RESET
* 1 GHz from 50 ohm with 30 ps edges; reset is released at 1 ns
vclk clkemf 0 pulse(0 {vdd} 0.5n 30p 30p 470p 1n)
rclk clkemf clk 50
vrst rstemf 0 pwl(0 0 1n 0 1.03n {vdd})
rrst rstemf rst_n 50

* DATA
* code 00 while the search runs; done rises at 56.5 ns, code 00 holds to 57.6 ns,
* then 01, 10 and 11 follow for 1 ns each. After a 0.5 ns slot the levels still
* carried the units' turn-off tails and the drivers' return to the data path, which
* put ratio_cal at 0.704 where static runs at the same codes give 0.784.
vbit1 bit1 0 pwl(0 0 58.6n 0 58.633n 1)
vbit0 bit0 0 pwl(0 0 57.6n 0 57.633n 1 58.6n 1 58.633n 0 59.6n 0 59.633n 1)
ed1p d1pemf 0 value={1.2 + 0.3 * (2 * v(bit1) - 1)}
rd1p d1pemf d1p 50
ed1n d1nemf 0 value={1.2 - 0.3 * (2 * v(bit1) - 1)}
rd1n d1nemf d1n 50
ed0p d0pemf 0 value={1.2 + 0.3 * (2 * v(bit0) - 1)}
rd0p d0pemf d0p 50
ed0n d0nemf 0 value={1.2 - 0.3 * (2 * v(bit0) - 1)}
rd0n d0nemf d0n 50

* START-UP LOGIC
* bridges: 1 ps in, 10 ps clock to output in the logic, 30 ps edges out
atobits [clk rst_n q] [dclk drst dq] tobits
.model tobits adc_bridge(in_low={0.5 * vdd} in_high={0.5 * vdd} rise_delay=1p fall_delay=1p)
alogic [dclk drst dq] [dsel dfrc1 dfrc0 dclamp ds00 ds11 ds01 dswp dlvl dcclk dl4 dl3 dl2 dl1 dl0
+ dt4 dt3 dt2 dt1 dt0 ddone dendstop dtop df4 df3 df2 df1 df0 dg4 dg3 dg2 dg1 dg0] null startlogic
.model startlogic d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/loira_cal"] delay=10p
atoanalog [dsel dfrc1 dfrc0 dclamp ds00 ds11 ds01 dswp dlvl dcclk dl4 dl3 dl2 dl1 dl0
+ dt4 dt3 dt2 dt1 dt0 ddone dendstop dtop df4 df3 df2 df1 df0 dg4 dg3 dg2 dg1 dg0]
+ [sel frc1 frc0 clamp s00 s11 s01 swp lvl cclk l4 l3 l2 l1 l0 t4 t3 t2 t1 t0 done endstop top
+ f4 f3 f2 f1 f0 g4 g3 g2 g1 g0] toanalog
.model toanalog dac_bridge(out_low=0 out_high={vdd} t_rise=30p t_fall=30p)

* OUTPUT LOAD
rload rfout 0 50

* BIAS REFERENCE START
* a starting guess in the running state; without it the operating point at the cold
* corners fails Newton and gmin stepping and falls back on a slow transient
.nodeset v(xtop.xbias.mirror_gate)={vcc15 - 0.95} v(xtop.xbias.core_base)=0.8 v(xtop.xbias.startup_sense)={vcc15}

xtop lo d1p d1n d0p d0n sel frc1 frc0 clamp s00 s11 s01 swp lvl cclk l4 l3 l2 l1 l0 t4 t3 t2 t1 t0 q rfout vdet
+ vcc25 vcc15 vdd 0 loira_top

.control
set num_threads=1
save v(rfout) v(vdet) v(q) v(cclk) v(s00) v(s11) v(s01) v(lvl) v(done) v(endstop) v(top) v(l4) v(l3) v(l2) v(l1) v(l0) v(t4) v(t3) v(t2) v(t1) v(t0) v(f4) v(f3) v(f2) v(f1) v(f0) v(g4) v(g3) v(g2) v(g1) v(g0)
* A reltol of 1e-3 chose the same codes as 1e-4 and 3e-4 and moved ratio_cal by
* 0.003, in a third of the time. Trapezoidal integration at 0.3 ps keeps the
* carrier's amplitude as the level search's runs do, where gear lowered the
* detected step by 15%.
.options method=trap reltol=1e-3 klu
tran 0.3p 60.6n 0 0.3p
wrdata calibrate.txt v(rfout) v(vdet) v(q) v(cclk) v(s00) v(s11) v(s01) v(lvl)
wrdata codes.txt v(done) v(endstop) v(top) v(l4) v(l3) v(l2) v(l1) v(l0) v(t4) v(t3) v(t2) v(t1) v(t0) v(f4) v(f3) v(f2) v(f1) v(f0) v(g4) v(g3) v(g2) v(g1) v(g0)
.endc
.end
