.subckt loira_trimdac t4 t3 t2 t1 t0 iref iout vdd gnd

* REFERENCE
* 50 uA from the PTAT reference into five 1/1 um units
xmref iref iref gnd gnd sg13_lv_nmos w=5u l=1u ng=1 ad=1.7p as=1.7p pd=10.7u ps=10.7u

* FIXED PART
* 70 units, 700 uA, so code 0 sits 30% below mid code
xmbase basesw iref gnd gnd sg13_lv_nmos w=70u l=1u ng=7 ad=14.8p as=14.8p pd=82.96u ps=82.96u
xsbase iout vdd basesw gnd sg13_lv_nmos w=14u l=0.13u ng=2 ad=2.66p as=4.76p pd=14.8u ps=29.4u

* BINARY PART
* 20 uA a step, so 31 steps span +-30% of the 1 mA mid-code current
xmbit0 bit0sw iref gnd gnd sg13_lv_nmos w=2u l=1u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
xsbit0 iout t0 bit0sw gnd sg13_lv_nmos w=0.4u l=0.13u ng=1 ad=0.136p as=0.136p pd=1.48u ps=1.48u
xmbit1 bit1sw iref gnd gnd sg13_lv_nmos w=4u l=1u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u
xsbit1 iout t1 bit1sw gnd sg13_lv_nmos w=0.8u l=0.13u ng=1 ad=0.272p as=0.272p pd=2.28u ps=2.28u
xmbit2 bit2sw iref gnd gnd sg13_lv_nmos w=8u l=1u ng=1 ad=2.72p as=2.72p pd=16.68u ps=16.68u
xsbit2 iout t2 bit2sw gnd sg13_lv_nmos w=1.6u l=0.13u ng=1 ad=0.544p as=0.544p pd=3.88u ps=3.88u
xmbit3 bit3sw iref gnd gnd sg13_lv_nmos w=16u l=1u ng=2 ad=3.04p as=5.44p pd=16.76u ps=33.36u
xsbit3 iout t3 bit3sw gnd sg13_lv_nmos w=3.2u l=0.13u ng=1 ad=1.09p as=1.09p pd=7.08u ps=7.08u
xmbit4 bit4sw iref gnd gnd sg13_lv_nmos w=32u l=1u ng=4 ad=6.08p as=8.48p pd=33.52u ps=50.12u
xsbit4 iout t4 bit4sw gnd sg13_lv_nmos w=6.4u l=0.13u ng=2 ad=1.22p as=2.18p pd=7.16u ps=14.2u

.ends loira_trimdac
