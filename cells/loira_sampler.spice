.subckt loira_sampler vdet sel clamp s00 s11 s01 swp lvl vspan inp inn vdd gnd

* INPUT SWITCH
* open in mission mode, so the link's vdet sees a few fF instead of the follower
xmconnectn vdet active coupled gnd sg13_lv_nmos w=4u l=0.13u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u
xmconnectp vdet activen coupled vdd sg13_lv_pmos w=8u l=0.13u ng=2 ad=1.52p as=2.72p pd=8.76u ps=17.4u
* active = sel or clamp
xmactnor1 actx sel vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
xmactnor2 activen clamp actx vdd sg13_lv_pmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
xmactnor3 activen sel gnd gnd sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
xmactnor4 activen clamp gnd gnd sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
xmactinvp active activen vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
xmactinvn active activen gnd gnd sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
* parks the coupling capacitor's input plate at ground in mission mode, so that no
* node of the sampler floats at DC; the clamp recharges it from vdet
xmpark coupled activen gnd gnd sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u

* DC RESTORE
* vdet reaches the follower through the switch and 2 pF; while clamp is high
* the follower's gate is set so that its output sits 0.2 V above ground at the
* code-00 level, which keeps every corner's vdet window inside its range
xccouple coupled follow cap_cmim w=36.5u l=36.5u
* the gate is also held at the restore level whenever sel is low, which gives it
* a DC level in mission mode
xmclampn restore hold follow gnd sg13_lv_nmos w=5u l=0.13u ng=1 ad=1.7p as=1.7p pd=10.7u ps=10.7u
xmclampp restore holdn follow vdd sg13_lv_pmos w=10u l=0.13u ng=2 ad=1.9p as=3.4p pd=10.8u ps=21.4u
* hold = clamp or not sel
xmselinvp seln sel vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
xmselinvn seln sel gnd gnd sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
xmholdnor1 holdx clamp vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
xmholdnor2 holdn seln holdx vdd sg13_lv_pmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
xmholdnor3 holdn clamp gnd gnd sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
xmholdnor4 holdn seln gnd gnd sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
xmholdinvp hold holdn vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
xmholdinvn hold holdn gnd gnd sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
* replica of the follower at a twentieth of its current, source held at 0.2 V
xrrestore vdd restore gnd rppd w=1u l=13u
xmrestore restore restore restoresource gnd sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
xrrestoresource restoresource gnd gnd rppd w=1u l=7.5u
xcrestore restore gnd cap_cmim w=10u l=10u

* BUFFER
* source follower; its offset and gain are common to all three levels, and
* 20 um keeps its gate, which vdet sees through the coupling capacitor, near 25 fF
xmfollow vdd follow buffer gnd sg13_lv_nmos w=20u l=0.13u ng=4 ad=3.8p as=5.3p pd=21.5u ps=32.1u
* 2 mA sink mirrored from a 100 uA resistor-fed diode; 0.5 um keeps Vdsat near 0.1 V
xmsink buffer sinkgate gnd gnd sg13_lv_nmos w=80u l=0.5u ng=16 ad=15.2p as=16.7p pd=86.1u ps=96.7u
xmsinkref sinkgate sinkgate gnd gnd sg13_lv_nmos w=4u l=0.5u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u
xrsinkref vdd sinkgate gnd rppd w=1u l=24u
xcsinkref sinkgate gnd cap_cmim w=8u l=8u

* CONTROL
* the track switches close through a NOR and an inverter, while the share switch
* opens on the raw control, so sharing never overlaps tracking; with sel low every
* track switch is closed, which gives the hold capacitors a DC level
xmi00ap s00x s00 vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
xmi00aq s00n seln s00x vdd sg13_lv_pmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
xmi00an s00n s00 gnd gnd sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
xmi00ao s00n seln gnd gnd sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
xmi00bp s00d s00n vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
xmi00bn s00d s00n gnd gnd sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
xmi11ap s11x s11 vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
xmi11aq s11n seln s11x vdd sg13_lv_pmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
xmi11an s11n s11 gnd gnd sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
xmi11ao s11n seln gnd gnd sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
xmi11bp s11d s11n vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
xmi11bn s11d s11n gnd gnd sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
* C01 tracks whenever it does not hold: beside C00 in every 00 cycle, so both
* comparator inputs start a trial equal while the comparator stores its offset, and
* through the compare cycle, so the decision sees it live; it holds through the trim
* passes' 11 cycles, and in level mode it tracks beside C11
* holdb = nand(s11, lvln, sel), low while C01 holds
xmi01ap holdb s11 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
xmi01aq holdb lvln vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
xmi01ar holdb sel vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
xmi01an holdb s11 s01x gnd sg13_lv_nmos w=1.5u l=0.13u ng=1 ad=0.51p as=0.51p pd=3.68u ps=3.68u
xmi01ao s01x lvln s01y gnd sg13_lv_nmos w=1.5u l=0.13u ng=1 ad=0.51p as=0.51p pd=3.68u ps=3.68u
xmi01as s01y sel gnd gnd sg13_lv_nmos w=1.5u l=0.13u ng=1 ad=0.51p as=0.51p pd=3.68u ps=3.68u
* the switch opens at once but closes about 0.25 ns late, after the buffer has left
* the 11 level: s01d = and(holdb, holdb delayed)
xrhold holdb holddelayed gnd rppd w=0.5u l=12u                ; 6.5 kohm into 37 fF
xchold holddelayed gnd cap_cmim w=5u l=5u
xmi01bp s01n holdb vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
xmi01bq s01n holddelayed vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
xmi01bn s01n holdb s01z gnd sg13_lv_nmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
xmi01bo s01z holddelayed gnd gnd sg13_lv_nmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
xmi01cp s01d s01n vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
xmi01cn s01d s01n gnd gnd sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
* share = NOR(s00, s11, s00d, s11d, lvl), five series pmos and five parallel nmos;
* level mode never shares
xmnorp1 norx1 s00 vdd vdd sg13_lv_pmos w=4u l=0.13u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u
xmnorp2 norx2 s11 norx1 vdd sg13_lv_pmos w=4u l=0.13u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u
xmnorp3 norx3 s00d norx2 vdd sg13_lv_pmos w=4u l=0.13u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u
xmnorp4 norx4 s11d norx3 vdd sg13_lv_pmos w=4u l=0.13u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u
xmnorp5 share lvl norx4 vdd sg13_lv_pmos w=4u l=0.13u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u
xmnorn5 share lvl gnd gnd sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
xmnorn1 share s00 gnd gnd sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
xmnorn2 share s11 gnd gnd sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
xmnorn3 share s00d gnd gnd sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
xmnorn4 share s11d gnd gnd sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
xmswpinvp swpn swp vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
xmswpinvn swpn swp gnd gnd sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
* plateon = NOR(lvln, s00, s00d): the plate of C00 moves to vspan only in level mode
* and only after its track switch has opened, as the share switch does
xmlvlinvp lvln lvl vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
xmlvlinvn lvln lvl gnd gnd sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
xmplatep1 platex1 lvln vdd vdd sg13_lv_pmos w=3u l=0.13u ng=1 ad=1.02p as=1.02p pd=6.68u ps=6.68u
xmplatep2 platex2 s00 platex1 vdd sg13_lv_pmos w=3u l=0.13u ng=1 ad=1.02p as=1.02p pd=6.68u ps=6.68u
xmplatep3 plateon s00d platex2 vdd sg13_lv_pmos w=3u l=0.13u ng=1 ad=1.02p as=1.02p pd=6.68u ps=6.68u
xmplaten1 plateon lvln gnd gnd sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
xmplaten2 plateon s00 gnd gnd sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
xmplaten3 plateon s00d gnd gnd sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
xmplateinvp plateoff plateon vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
xmplateinvn plateoff plateon gnd gnd sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u

* TRACK SWITCHES
* widths follow the capacitors, so each level takes the same injected
* voltage and the step V01 - Vth keeps none of it
xs00 buffer s00d threshold gnd sg13_lv_nmos w=8u l=0.13u ng=2 ad=1.52p as=2.72p pd=8.76u ps=17.4u
xs11 buffer s11d level11 gnd sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
xs01 buffer s01d level01 gnd sg13_lv_nmos w=9u l=0.13u ng=2 ad=1.71p as=3.06p pd=9.76u ps=19.4u
* the share switch settles 89 fF of series capacitance in about 0.1 ns, so the
* threshold rises about as fast as C01 tracks V01 and the comparator sees no spike
xsshare level11 share threshold gnd sg13_lv_nmos w=1.5u l=0.13u ng=1 ad=0.51p as=0.51p pd=3.68u ps=3.68u

* HOLD CAPACITORS
* 8C less about 60 fF of comparator input, which tracks with the 00 level; its
* bottom plate is the span plate
xc00 threshold plate cap_cmim w=22.2u l=22.2u
* unit C of 100 fF
xc11 level11 gnd cap_cmim w=8.1u l=8.1u
xc01 level01 gnd cap_cmim w=24.5u l=24.5u

* SPAN PLATE
* Lifting the bottom plate of C00 from ground to vspan adds vspan, times the share
* of C00 in the threshold node, to the held V00. 40 ohm switches leave the plate's
* settling to vspan's own 170 ohm, about 0.15 ns.
xplatelow plate plateoff gnd gnd sg13_lv_nmos w=8u l=0.13u ng=2 ad=1.52p as=2.72p pd=8.76u ps=17.4u
xplatehigh vspan plateon plate gnd sg13_lv_nmos w=8u l=0.13u ng=2 ad=1.52p as=2.72p pd=8.76u ps=17.4u

* SWAP
xswapdirp level01 swpn inp gnd sg13_lv_nmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
xswapdirn threshold swpn inn gnd sg13_lv_nmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
xswapcrossp threshold swp inp gnd sg13_lv_nmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
xswapcrossn level01 swp inn gnd sg13_lv_nmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u

* WIRE ESTIMATES
cwbuffer buffer gnd 15f
cwfollow follow gnd 5f
cwcoupled coupled gnd 5f
cwthreshold threshold gnd 5f
cwlevel11 level11 gnd 3f
cwlevel01 level01 gnd 5f
cwinp inp gnd 3f
cwinn inn gnd 3f
cwplate plate gnd 5f
.ends loira_sampler
