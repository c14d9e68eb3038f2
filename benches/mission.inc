* MISSION-MODE FIXTURE
* loira_top with its supplies, the 0 dBm carrier from 50 ohm, the controls as the
* start-up logic leaves them (trim at mid code 16) and RFOUT into 50 ohm; the
* deck that includes it drives d1p, d1n, d0p and d0n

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
vcclk cclk 0 0
vt4 t4 0 {vdd}
vt3 t3 0 0
vt2 t2 0 0
vt1 t1 0 0
vt0 t0 0 0

* OUTPUT LOAD
rload rfout 0 50

xtop lo d1p d1n d0p d0n sel frc1 frc0 clamp s00 s11 s01 swp cclk t4 t3 t2 t1 t0 q rfout vdet vcc25 vcc15 vdd 0 loira_top
