* MISSION-MODE FIXTURE
* loira_top with its supplies, the 0 dBm carrier from 50 ohm, the controls as the
* start-up logic leaves them (trim at mid code 16, level code from the lbit
* parameters) and RFOUT into 50 ohm; the deck that includes it drives d1p, d1n,
* d0p and d0n

* SUPPLIES
vcc25 vcc25 0 {vcc25}
vcc15 vcc15 0 {vcc15}
vdd vdd 0 {vdd}

* CARRIER
vlo loemf 0 dc 0 sin(0 0.6325 140g)
rlo loemf lo 50

* CONTROLS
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
vl4 l4 0 {vdd * lbit4}
vl3 l3 0 {vdd * lbit3}
vl2 l2 0 {vdd * lbit2}
vl1 l1 0 {vdd * lbit1}
vl0 l0 0 {vdd * lbit0}
vt4 t4 0 {vdd}
vt3 t3 0 0
vt2 t2 0 0
vt1 t1 0 0
vt0 t0 0 0

* OUTPUT LOAD
rload rfout 0 50

* BIAS REFERENCE START
* a starting guess in the running state; without it the operating point at the cold
* corners fails Newton and gmin stepping and falls back on a slow transient
.nodeset v(xtop.xbias.mirror_gate)={vcc15 - 0.95} v(xtop.xbias.core_base)=0.8 v(xtop.xbias.startup_sense)={vcc15}

* trapezoidal integration keeps the carrier's amplitude at a 0.3 ps step, within 3%
* of the detected code-10 step at 0.15 ps, where gear lost 15%; a reltol of 1e-3
* moves it by 0.1%. KLU is left out, because it takes five times the iterations to
* find each operating point, and tx_levels ran in 2.5 times the time with it.
.options method=trap reltol=1e-3

xtop lo d1p d1n d0p d0n sel frc1 frc0 clamp s00 s11 s01 swp lvl cclk l4 l3 l2 l1 l0 t4 t3 t2 t1 t0 q rfout vdet
+ vcc25 vcc15 vdd 0 loira_top
