.subckt loira_cmp inp inn cclk q vdd gnd

* CLOCK
* the latch decides at the rising edge; from late, about 0.4 ns on, the inputs are
* open and the offset is stored until settled, about 0.6 ns after the falling edge,
* while the sampler holds both inputs on the same code-00 level
xmck1p cclkb cclk vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u  ; clock inverter
xmck1n cclkb cclk gnd gnd sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
xmck2p strobe cclkb vdd vdd sg13_lv_pmos w=6u l=0.13u ng=2 ad=1.14p as=2.04p pd=6.76u ps=13.4u  ; drives the latch tail and four reset gates
xmck2n strobe cclkb gnd gnd sg13_lv_nmos w=3u l=0.13u ng=1 ad=1.02p as=1.02p pd=6.68u ps=6.68u
* late = cclk delayed
xmla1p lateb0 cclk vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
xmla1n lateb0 cclk gnd gnd sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
xrla lateb0 lateb1 gnd rppd w=0.5u l=8u              ; 4.5 kohm into 37 fF, past the slowest decision
xcla lateb1 gnd cap_cmim w=5u l=5u
xmla2p late lateb1 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
xmla2n late lateb1 gnd gnd sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
* settled = cclkb delayed
xmse1p settledb0 cclkb vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
xmse1n settledb0 cclkb gnd gnd sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
xrse settledb0 settledb1 gnd rppd w=0.5u l=20u        ; 10.5 kohm into 37 fF, ends the storage before the sampler's first track switch opens
xcse settledb1 gnd cap_cmim w=5u l=5u
xmse2p settled settledb1 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
xmse2n settled settledb1 gnd gnd sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
xmse3p settledb settled vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
xmse3n settledb settled gnd gnd sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
* hold = nand(cclk, late), low from the decision to the falling edge
xmho1 hold cclk vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
xmho2 hold late vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
xmho3 hold cclk hox gnd sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
xmho4 hox late gnd gnd sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
xmhoip holdb hold vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
xmhoin holdb hold gnd gnd sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
* track = nand(cclkb, settledb), low in the first part of the low phase
xmtr1 track cclkb vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
xmtr2 track settledb vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
xmtr3 track cclkb trx gnd sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
xmtr4 trx settledb gnd gnd sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
* zero = nand(hold, track)
xmze1 zero hold vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
xmze2 zero track vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
xmze3 zero hold zex gnd sg13_lv_nmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
xmze4 zex track gnd gnd sg13_lv_nmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
xmzip zerob zero vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
xmzin zerob zero gnd gnd sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
* break before make: connect = nor(holdb, equald), equal = nor(hold, connect)
xmco1 cox holdb vdd vdd sg13_lv_pmos w=4u l=0.13u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u
xmco2 connect equald cox vdd sg13_lv_pmos w=4u l=0.13u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u
xmco3 connect holdb gnd gnd sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
xmco4 connect equald gnd gnd sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
xmeq1 eqx hold vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
xmeq2 equal connect eqx vdd sg13_lv_pmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
xmeq3 equal hold gnd gnd sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
xmeq4 equal connect gnd gnd sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
xmed1p equalb equal vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
xmed1n equalb equal gnd gnd sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
xmed2p equald equalb vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
xmed2n equald equalb gnd gnd sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u

* INPUT SWITCHES
* open only after the decision, so their charge lands on levels the sampler tracks again
xmsinp inp connect gatep gnd sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u  ; 2.5 kohm into the 20 fF gate
xmsinn inn connect gaten gnd sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
xmeq gatep equal gaten gnd sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u  ; zero input while the offset is stored

* BIAS
xmref pbias pbias vdd vdd sg13_lv_pmos w=2u l=0.5u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u  ; 20 uA reference, one unit of every tail
xrref pbias gnd gnd rppd w=0.5u l=60u                 ; 31 kohm
* the latch inputs rest at vref, 0.94 V, so the strobe's downward kick leaves them
* well above threshold
xrvrefa vdd vref gnd rhigh w=0.5u l=12u               ; 7 uA divider
xrvrefb vref gnd gnd rhigh w=0.5u l=48u
xcvref vref gnd cap_cmim w=15u l=15u                  ; 340 fF against the reset charge

* PREAMPLIFIER
* three resistor-loaded pmos stages, about 40 together; all their offsets are stored
* at the latch inputs, so the pairs are small
xmt1 tail1 pbias vdd vdd sg13_lv_pmos w=16u l=0.5u ng=2 ad=3.04p as=5.44p pd=16.76u ps=33.4u  ; 160 uA, eight units
xmp1a first_m gatep tail1 vdd sg13_lv_pmos w=16u l=0.13u ng=2 ad=3.04p as=5.44p pd=16.76u ps=33.4u  ; moderate inversion, 20 fF at the input
xmp1b first_p gaten tail1 vdd sg13_lv_pmos w=16u l=0.13u ng=2 ad=3.04p as=5.44p pd=16.76u ps=33.4u
xrl1a first_m gnd gnd rppd w=0.5u l=13u               ; 7 kohm, output near 0.3 V
xrl1b first_p gnd gnd rppd w=0.5u l=13u
xmt2 tail2 pbias vdd vdd sg13_lv_pmos w=8u l=0.5u ng=2 ad=1.52p as=2.72p pd=8.76u ps=17.4u  ; 80 uA, four units
xmp2a second_m first_p tail2 vdd sg13_lv_pmos w=8u l=0.13u ng=2 ad=1.52p as=2.72p pd=8.76u ps=17.4u
xmp2b second_p first_m tail2 vdd sg13_lv_pmos w=8u l=0.13u ng=2 ad=1.52p as=2.72p pd=8.76u ps=17.4u
xrl2a second_m gnd gnd rppd w=0.5u l=27u              ; 14 kohm
xrl2b second_p gnd gnd rppd w=0.5u l=27u
xmt3 tail3 pbias vdd vdd sg13_lv_pmos w=8u l=0.5u ng=2 ad=1.52p as=2.72p pd=8.76u ps=17.4u  ; 80 uA, four units
xmp3a third_m second_p tail3 vdd sg13_lv_pmos w=8u l=0.13u ng=2 ad=1.52p as=2.72p pd=8.76u ps=17.4u
xmp3b third_p second_m tail3 vdd sg13_lv_pmos w=8u l=0.13u ng=2 ad=1.52p as=2.72p pd=8.76u ps=17.4u
xrl3a third_m gnd gnd rppd w=0.5u l=27u
xrl3b third_p gnd gnd rppd w=0.5u l=27u

* FOLLOWERS
* drive the storage capacitors from about 2 kohm; each body sits on its own source
xmfsp followp pbias vdd vdd sg13_lv_pmos w=4u l=0.5u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u  ; 40 uA, two units
xmfsm followm pbias vdd vdd sg13_lv_pmos w=4u l=0.5u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u
xmfp gnd third_p followp followp sg13_lv_pmos w=8u l=0.13u ng=1 ad=2.72p as=2.72p pd=16.68u ps=16.68u
xmfm gnd third_m followm followm sg13_lv_pmos w=8u l=0.13u ng=1 ad=2.72p as=2.72p pd=16.68u ps=16.68u

* OFFSET STORAGE
xccp followp latchp cap_cmim w=8u l=8u                ; 100 fF, five times the latch input
xccm followm latchm cap_cmim w=8u l=8u
xmzp latchp zerob vref vdd sg13_lv_pmos w=3u l=0.13u ng=1 ad=1.02p as=1.02p pd=6.68u ps=6.68u  ; 1 kohm, 0.1 ns with the storage capacitor
xmzm latchm zerob vref vdd sg13_lv_pmos w=3u l=0.13u ng=1 ad=1.02p as=1.02p pd=6.68u ps=6.68u
* give the latch inputs a DC level outside the storage window; about 1.5 Mohm each
xmlkp latchp gnd vref vdd sg13_lv_pmos w=0.15u l=10u ng=1 ad=0.05p as=0.05p pd=1u ps=1u
xmlkm latchm gnd vref vdd sg13_lv_pmos w=0.15u l=10u ng=1 ad=0.05p as=0.05p pd=1u ps=1u

* LATCH
* nmos strongarm; the preamplifier's gain of about 40 divides its offset
xmlts ltail strobe gnd gnd sg13_lv_nmos w=16u l=0.13u ng=2 ad=3.04p as=5.44p pd=16.76u ps=33.4u
xmlinp sidem latchp ltail gnd sg13_lv_nmos w=8u l=0.3u ng=1 ad=2.72p as=2.72p pd=16.68u ps=16.68u  ; 2.4 um2 and L above minimum, about 4 mV sigma
xmlinm sidep latchm ltail gnd sg13_lv_nmos w=8u l=0.3u ng=1 ad=2.72p as=2.72p pd=16.68u ps=16.68u
xmcrossp outm outp sidem gnd sg13_lv_nmos w=4u l=0.25u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u  ; L above minimum keeps the length mismatch small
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
