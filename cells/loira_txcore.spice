.subckt loira_txcore lop lon d1p d1n d0p d0n frc1 frc0 sel t4 t3 t2 t1 t0 irefmsb ireflsb out dump vbias vcc25 vcc15 vdd gnd

* MSB DRIVER
* its DAC is held at code 16, the first trial code of the search
xdacmsb vdd gnd gnd gnd gnd irefmsb lvlmsb vdd gnd loira_trimdac
xcmlmsb d1p d1n frc1 sel lvlmsb d1 d1b vcc15 vdd gnd loira_cml

* LSB DRIVER
xdaclsb t4 t3 t2 t1 t0 ireflsb lvllsb vdd gnd loira_trimdac
xcmllsb d0p d0n frc0 sel lvllsb d0 d0b vcc15 vdd gnd loira_cml

* CORE
xrfdac lop lon d1 d1b d0 d0b out dump vbias vcc25 gnd loira_rfdac
.ends loira_txcore
