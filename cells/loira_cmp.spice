.subckt loira_cmp inp inn cclk q vdd gnd

* CLOCK
* the latch decides 0.3 ns after the rising edge, once the preamplifier has
* followed the last step of V01, and resets while cclk is low
xrckdelay cclk cclklate gnd rppd w=0.5u l=7u                                    ; 3.8 kohm into 50 fF
xcckdelay cclklate gnd cap_cmim w=5u l=5u
xmck1p cclkb cclklate vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
xmck1n cclkb cclklate gnd gnd sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
xmck2p strobe cclkb vdd vdd sg13_lv_pmos w=6u l=0.13u ng=2 ad=1.14p as=2.04p pd=6.76u ps=13.36u                     ; drives the latch tail and four reset gates
xmck2n strobe cclkb gnd gnd sg13_lv_nmos w=3u l=0.13u ng=1 ad=1.02p as=1.02p pd=6.68u ps=6.68u

* BIAS
xmref pbias pbias vdd vdd sg13_lv_pmos w=2u l=0.5u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u                        ; 20 uA reference, one unit of every tail
xrref pbias gnd gnd rppd w=0.5u l=60u                                           ; 31 kohm

* PREAMPLIFIER
* two resistor-loaded pmos stages with no offset storage, so the first pair is
* sized for mismatch and the gain ahead of the latch divides the rest
xmt1 tail1 pbias vdd vdd sg13_lv_pmos w=24u l=0.5u ng=4 ad=4.56p as=6.36p pd=25.52u ps=38.12u                        ; 240 uA, twelve units
xmp1a first_m inp tail1 tail1 sg13_lv_pmos w=48u l=0.75u ng=4 ad=9.12p as=12.72p pd=49.52u ps=74.12u                  ; 36 um2 and long, for matching
xmp1b first_p inn tail1 tail1 sg13_lv_pmos w=48u l=0.75u ng=4 ad=9.12p as=12.72p pd=49.52u ps=74.12u
xrl1a first_m gnd gnd rppd w=4u l=46u                                           ; 3 kohm, output near 0.28 V; wide for matching
xrl1b first_p gnd gnd rppd w=4u l=46u
xmt2 tail2 pbias vdd vdd sg13_lv_pmos w=32u l=0.5u ng=4 ad=6.08p as=8.48p pd=33.52u ps=50.12u                        ; 320 uA, sixteen units
xmp2a second_p first_m tail2 tail2 sg13_lv_pmos w=12u l=0.4u ng=2 ad=2.28p as=4.08p pd=12.76u ps=25.36u               ; L above minimum keeps the length mismatch small
xmp2b second_m first_p tail2 tail2 sg13_lv_pmos w=12u l=0.4u ng=2 ad=2.28p as=4.08p pd=12.76u ps=25.36u
xrl2a second_p gnd gnd rppd w=2u l=43u                                          ; 5.6 kohm, output near 0.65 V for the latch
xrl2b second_m gnd gnd rppd w=2u l=43u

* LATCH
* nmos strongarm
xmlts ltail strobe gnd gnd sg13_lv_nmos w=16u l=0.13u ng=2 ad=3.04p as=5.44p pd=16.76u ps=33.36u
xmlinp sidem second_p ltail gnd sg13_lv_nmos w=8u l=0.3u ng=2 ad=1.52p as=2.72p pd=8.76u ps=17.36u                  ; small, the preamplifier's gain divides its offset
xmlinm sidep second_m ltail gnd sg13_lv_nmos w=8u l=0.3u ng=2 ad=1.52p as=2.72p pd=8.76u ps=17.36u
xmcrossp outm outp sidem gnd sg13_lv_nmos w=4u l=0.25u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u
xmcrossm outp outm sidep gnd sg13_lv_nmos w=4u l=0.25u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u
xmlatp outm outp vdd vdd sg13_lv_pmos w=4u l=0.25u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u
xmlatm outp outm vdd vdd sg13_lv_pmos w=4u l=0.25u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u
* precharge high while cclk is low
xmrsp outp strobe vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
xmrsm outm strobe vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
xmrssp sidep strobe vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
xmrssm sidem strobe vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u

* OUTPUT BUFFERS
* equal loads on both latch outputs; the SR latch alone would load them by its state
xmbpp fallp outp vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
xmbpn fallp outp gnd gnd sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
xmbmp fallm outm vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
xmbmn fallm outm gnd gnd sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u

* SR LATCH
* q = nor(fallp, qb), qb = nor(fallm, q); outm falls when inp is above inn
xmsra1 srx1 fallm vdd vdd sg13_lv_pmos w=4u l=0.13u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u
xmsra2 qb q srx1 vdd sg13_lv_pmos w=4u l=0.13u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u
xmsra3 qb fallm gnd gnd sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
xmsra4 qb q gnd gnd sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
xmsrb1 srx2 fallp vdd vdd sg13_lv_pmos w=4u l=0.13u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u
xmsrb2 q qb srx2 vdd sg13_lv_pmos w=4u l=0.13u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u
xmsrb3 q fallp gnd gnd sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
xmsrb4 q qb gnd gnd sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u

* WIRE ESTIMATES
cwq q gnd 5f
.ends loira_cmp
