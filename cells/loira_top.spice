.subckt loira_top lo d1p d1n d0p d0n sel frc1 frc0 clamp s00 s11 s01 swp lvl cclk l4 l3 l2 l1 l0 t4 t3 t2 t1 t0 q
+ rfout vdet vcc25 vcc15 vdd gnd

* CARRIER
xlo lo lop lon gnd loira_lo

* TRANSMITTER CORE
xtxcore lop lon d1p d1n d0p d0n frc1 frc0 sel t4 t3 t2 t1 t0 irefmsb ireflsb core dump vbias vcc25 vcc15 vdd gnd
+ loira_txcore

* REFERENCE
xbias irefmsb idet ireflsb ireflevel vspan vcc15 gnd loira_bias

* OUTPUT AMPLIFIER
xleveldac l4 l3 l2 l1 l0 ireflevel vlevel vcc15 gnd loira_leveldac
xpa core dump vlevel rfout vcc25 vcc15 gnd loira_pa

* LOOPBACK
xdet rfout vdet idet vcc15 gnd loira_det
xsampler vdet sel clamp s00 s11 s01 swp lvl vspan cmpp cmpn vdd gnd loira_sampler
xcmp cmpp cmpn cclk q vdd gnd loira_cmp
.ends loira_top
