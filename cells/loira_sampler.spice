.subckt loira_sampler vdet sel clamp s00 s11 s01 swp lvl vspan inp inn vdd gnd

* CONTROL INVERTERS
xmselinvp seln sel vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
xmselinvn seln sel gnd gnd sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
xmclampinvp clampn clamp vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
xmclampinvn clampn clamp gnd gnd sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
xmlvlinvp lvln lvl vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
xmlvlinvn lvln lvl gnd gnd sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
xmswpinvp swpn swp vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
xmswpinvn swpn swp gnd gnd sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u

* INPUT SWITCH
* closed while sel or clamp is high; open in mission mode, so the link's vdet sees
* a few fF instead of the follower
xmconnectn vdet sel coupled gnd sg13_lv_nmos w=4u l=0.13u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u                 ; vdet's low levels
xmconnectp vdet seln coupled vdd sg13_lv_pmos w=12u l=0.13u ng=2 ad=2.28p as=4.08p pd=12.76u ps=25.36u               ; 300 ohm at 0.75 V, the gate settles with vdet
xmconnectcn vdet clamp coupled gnd sg13_lv_nmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
xmconnectcp vdet clampn coupled vdd sg13_lv_pmos w=4u l=0.13u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u
* keeps the coupling capacitor's input plate at vdet's DC level in mission mode, so
* the clamp in reset starts settled; 120 kohm into 2 pF passes no data-rate load
xrbleed vdet coupled gnd rhigh w=0.5u l=40u

* DC RESTORE
* while clamp is high the follower's gate is set so that its output sits 0.3 V
* above ground at the code-00 level, where the sink is well out of triode; the
* gate is also held whenever sel is low, which gives it a DC level in mission mode
xccouple coupled follow cap_cmim w=36.5u l=36.5u                               ; 2 pF, 1.5% lost to the gate
xmclampa restore clampn follow vdd sg13_lv_pmos w=4u l=0.13u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u              ; pmos, the gate sits near 1 V
xmclampb restore sel follow vdd sg13_lv_pmos w=4u l=0.13u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u
* replica of the follower at a twentieth of its current, source held at 0.3 V
xrrestore vdd restore gnd rppd w=1u l=9u
xmrestore restore restore restoresource gnd sg13_lv_nmos w=2u l=0.2u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
xrrestoresource restoresource gnd gnd rppd w=1u l=11u
xcrestore restore gnd cap_cmim w=10u l=10u

* BUFFER
* source follower; its offset and gain are common to all levels, and L = 0.2 um
* keeps its output conductance small beside gm
xmfollow vdd follow buffer gnd sg13_lv_nmos w=40u l=0.2u ng=8 ad=7.6p as=9.1p pd=43.04u ps=53.64u
* 2 mA sink mirrored from a 100 uA resistor-fed diode; 0.5 um keeps Vdsat near 0.15 V
xmsink buffer sinkgate gnd gnd sg13_lv_nmos w=80u l=0.5u ng=16 ad=15.2p as=16.7p pd=86.08u ps=96.68u
xmsinkref sinkgate sinkgate gnd gnd sg13_lv_nmos w=4u l=0.5u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u
xrsinkref vdd sinkgate gnd rppd w=1u l=24u
xcsinkref sinkgate gnd cap_cmim w=8u l=8u

* TRACK SWITCHES
* widths follow the capacitors, so each held level takes the same injected voltage
* and V01 - Vth keeps none of it
xs00 buffer s00 threshold gnd sg13_lv_nmos w=8u l=0.13u ng=2 ad=1.52p as=2.72p pd=8.76u ps=17.36u
xs11 buffer s11 level11 gnd sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
* C01 tracks beside C00 in every 00 cycle, so both comparator inputs start a trial
* equal and the preamplifier only follows the trial's own step. It then tracks
* whenever the capacitors share, so the comparator sees V01 (V10 in the level pass)
* live and s01 is not needed; closing with the delayed share keeps it off the 11 level.
xs01a buffer s00 level01 gnd sg13_lv_nmos w=9u l=0.13u ng=2 ad=1.71p as=3.06p pd=9.76u ps=19.36u
xs01b buffer share level01 gnd sg13_lv_nmos w=18u l=0.13u ng=4 ad=3.42p as=4.77p pd=19.52u ps=29.12u
* in the level pass C01 tracks throughout, so the comparator sees V10 live
xs01c buffer lvl level01 gnd sg13_lv_nmos w=18u l=0.13u ng=4 ad=3.42p as=4.77p pd=19.52u ps=29.12u

* SHARE
* share = nor(s00, s11, lvl) joins C11 to C00 once the s11 switch is off; C01
* follows on the delayed share, after the buffer has left the 11 level. The level
* pass never shares.
xmsharep1 sharex s00 vdd vdd sg13_lv_pmos w=4u l=0.13u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u
xmsharep2 sharey s11 sharex vdd sg13_lv_pmos w=4u l=0.13u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u
xmsharep3 shareearly lvl sharey vdd sg13_lv_pmos w=4u l=0.13u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u
xmsharen1 shareearly s00 gnd gnd sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
xmsharen2 shareearly s11 gnd gnd sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
xmsharen3 shareearly lvl gnd gnd sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
xrsharedelay shareearly share gnd rppd w=0.5u l=4u                             ; 2.2 kohm into 40 fF, past the vdet latency
xcsharedelay share gnd cap_cmim w=3u l=3u
xmshareinvp shareb shareearly vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
xmshareinvn shareb shareearly gnd gnd sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
xsshare level11 shareearly threshold gnd sg13_lv_nmos w=3u l=0.13u ng=1 ad=1.02p as=1.02p pd=6.68u ps=6.68u            ; 0.6 kohm into 89 fF of series capacitance
* the dummy gives back the channel charge that the share switch takes
xsdummy threshold shareb threshold gnd sg13_lv_nmos w=3u l=0.13u ng=1 ad=1.02p as=1.02p pd=6.68u ps=6.68u
* C01 is live at the decision, so the charge that the s00 and s11 switches leave on
* the threshold is taken back by a dummy that turns on once C00 holds
xsdummyhold threshold s00lateb threshold gnd sg13_lv_nmos w=4.5u l=0.13u ng=1 ad=1.53p as=1.53p pd=9.68u ps=9.68u

* MISSION MODE
* with sel low every held node is parked on the buffer, which sits at the code-00
* level, so none floats at DC and the first trial starts settled
xmpark00 threshold seln buffer gnd sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
xmpark11 level11 seln buffer gnd sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
xmpark01 level01 seln buffer gnd sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u

* HOLD CAPACITORS
* the threshold node holds 8C with the comparator input; the span plate carries the
* share of it that equals the follower's gain, so vspan reaches the threshold
* scaled as vdet reaches the buffer
xc00 threshold plate cap_cmim w=20.3u l=20.3u
xc00ground threshold gnd cap_cmim w=8.6u l=8.6u
* unit C of 100 fF
xc11 level11 gnd cap_cmim w=8.1u l=8.1u
xc01 level01 gnd cap_cmim w=23.5u l=23.5u

* SPAN PLATE
* in the level pass the plate of C00 moves from ground to vspan once the s00 switch
* has opened, 0.35 to 0.5 ns after the clock edge, just after V10 reaches C01. The
* plate is grounded by s00 itself and the high path is closed by nor(s00, s00late), so
* the two paths overlap for one gate delay at most and do not pull vspan down.
xrplatedelay s00 s00late gnd rppd w=0.5u l=14u                                  ; 7.5 kohm into 45 fF, centres the level-mode offset
xcplatedelay s00late gnd cap_cmim w=4u l=4u
xmplatenorp1 platenorx s00 vdd vdd sg13_lv_pmos w=8u l=0.13u ng=2 ad=1.52p as=2.72p pd=8.76u ps=17.36u            ; a fast rising edge, so the RC and not the gate sets the delay
xmplatenorp2 s00lateb s00late platenorx vdd sg13_lv_pmos w=8u l=0.13u ng=2 ad=1.52p as=2.72p pd=8.76u ps=17.36u
xmplatenorn1 s00lateb s00 gnd gnd sg13_lv_nmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u              ; opens the high path as s00 rises
xmplatenorn2 s00lateb s00late gnd gnd sg13_lv_nmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
xplatehigh1 vspan lvl platex gnd sg13_lv_nmos w=8u l=0.13u ng=2 ad=1.52p as=2.72p pd=8.76u ps=17.36u
xplatehigh2 platex s00lateb plate gnd sg13_lv_nmos w=8u l=0.13u ng=2 ad=1.52p as=2.72p pd=8.76u ps=17.36u
xplatelow1 plate lvln gnd gnd sg13_lv_nmos w=4u l=0.13u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u
xplatelow2 plate s00 gnd gnd sg13_lv_nmos w=4u l=0.13u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u                 ; the plate falls with the 00 cycle's start

* SWAP
* 12 um against the comparator's input capacitance
xswapdirp level01 swpn inp gnd sg13_lv_nmos w=12u l=0.13u ng=2 ad=2.28p as=4.08p pd=12.76u ps=25.36u
xswapdirn threshold swpn inn gnd sg13_lv_nmos w=12u l=0.13u ng=2 ad=2.28p as=4.08p pd=12.76u ps=25.36u
xswapcrossp threshold swp inp gnd sg13_lv_nmos w=12u l=0.13u ng=2 ad=2.28p as=4.08p pd=12.76u ps=25.36u
xswapcrossn level01 swp inn gnd sg13_lv_nmos w=12u l=0.13u ng=2 ad=2.28p as=4.08p pd=12.76u ps=25.36u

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
