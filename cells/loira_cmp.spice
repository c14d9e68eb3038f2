.subckt loira_cmp inp inn cclk q vdd gnd

* CLOCK
xmclkinvp cclkn cclk vdd vdd sg13_lv_pmos w=4u l=0.13u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u
xmclkinvn cclkn cclk gnd gnd sg13_lv_nmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u

* STRONGARM LATCH
* pmos input because the sampled levels sit 0.2 to 0.5 V above ground;
* 12 um2 each keeps the offset sigma near 0.6 mV
xmtail tail cclkn vdd vdd sg13_lv_pmos w=8u l=0.13u ng=2 ad=1.52p as=2.72p pd=8.76u ps=17.4u
xminp sidep inp tail vdd sg13_lv_pmos w=6u l=2u ng=2 ad=1.14p as=2.04p pd=6.76u ps=13.4u
xminn siden inn tail vdd sg13_lv_pmos w=6u l=2u ng=2 ad=1.14p as=2.04p pd=6.76u ps=13.4u
* a lower inn draws more current, so decisep rises when inp > inn
xmcrossp decisep decisen siden vdd sg13_lv_pmos w=4u l=0.13u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u
xmcrossn decisen decisep sidep vdd sg13_lv_pmos w=4u l=0.13u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u
xmlatchp decisep decisen gnd gnd sg13_lv_nmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
xmlatchn decisen decisep gnd gnd sg13_lv_nmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
* reset to ground while cclk is low
xmresetp decisep cclk gnd gnd sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
xmresetn decisen cclk gnd gnd sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
xmresetsp sidep cclk gnd gnd sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
xmresetsn siden cclk gnd gnd sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u

* SR LATCH
* NOR pair; both decisions low during reset holds q
xmsra1 srx1 decisen vdd vdd sg13_lv_pmos w=4u l=0.13u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u
xmsra2 q qn srx1 vdd sg13_lv_pmos w=4u l=0.13u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u
xmsra3 q decisen gnd gnd sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
xmsra4 q qn gnd gnd sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
xmsrb1 srx2 decisep vdd vdd sg13_lv_pmos w=4u l=0.13u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u
xmsrb2 qn q srx2 vdd sg13_lv_pmos w=4u l=0.13u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u
xmsrb3 qn decisep gnd gnd sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
xmsrb4 qn q gnd gnd sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u

* WIRE ESTIMATES
cwdecisep decisep gnd 2f
cwdecisen decisen gnd 2f
cwq q gnd 5f
.ends loira_cmp
