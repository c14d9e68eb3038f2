.subckt loira_det rf vdet ibias vcc15 gnd

* BIAS
* ibias lands on a diode with 62 mV of emitter drop. The balun devices sit on this
* node with grounded emitters and run near 0.5 mA in Nx=1 at 27 C; the tail devices
* sit on it through their own filters at about the diode's current density.
xqbias ibias ibias bias_emitter gnd npn13G2 Nx=1                ; reference diode, 100 uA
xrbias bias_emitter gnd gnd rppd w=1u l=2.13u                   ; 620 ohm

* TAP
xcblock rf tap cap_cmim w=7u l=7u                               ; 74 fF, 15 ohm at 140 GHz
xrtap tap balun_in gnd rppd w=1u l=1.49u                        ; 450 ohm, takes about 10% of the RFOUT power
* Emitter return of the common-base device, resonant with the base input of the
* common-emitter device near 140 GHz. Q of 10 at 140 GHz.
lchoke balun_in choke 143p
rchoke choke gnd 12.6
cwin balun_in gnd 3f                                            ; wire estimate

* BALUN
* The common-emitter and common-base devices drive opposite carrier currents into
* balun_out and add their rectified currents.
xqce balun_out ce_base gnd gnd npn13G2 Nx=1                     ; smallest device, least load on balun_out
xccouple balun_in ce_base cap_cmim w=10u l=10u                  ; 150 fF, 8 ohm at 140 GHz
xrce ibias ce_base gnd rppd w=0.5u l=1.67u                      ; 1 kohm, keeps the carrier off the bias
xqcb balun_out cb_base balun_in gnd npn13G2 Nx=1                ; same as the common-emitter device
xrcb ibias cb_base gnd rppd w=0.5u l=1.67u                      ; 1 kohm
xccb cb_base gnd cap_cmim w=15u l=15u                           ; 340 fF, grounds the base at 140 GHz
* The tap drives the common-base emitter nearly as a current, so the balun's
* conversion goes as the load over the PTAT bias current. Half the load is rsil
* (+3100 ppm/K), which holds the detected span within 1.1 dB over the corners; an
* all-rsil load did better on the span but put 390 ohm on this node at slow_hot,
* where it alone took 29 ps to rise.
xrload vcc15 balun_mid gnd rppd w=2u l=0.9u                     ; 150 ohm
xrloadsil balun_mid balun_peak gnd rsil w=1u l=16.7u            ; 126 ohm
* shunt peaking, 1.4 nH with Q of 10 at 20 GHz
lpeak balun_peak balun_peak_loss 1.4n
rpeak balun_peak_loss balun_out 17.6
cwout balun_out gnd 5f                                          ; wire estimate

* REPLICA
* Same devices, bias and DC load with no carrier. rsil stands in for the loss of the
* choke and for the series loss of the peaking inductor.
xqrce replica_out replica_ce_base gnd gnd npn13G2 Nx=1
xrrce ibias replica_ce_base gnd rppd w=0.5u l=1.67u             ; 1 kohm
xqrcb replica_out replica_cb_base replica_emitter gnd npn13G2 Nx=1
xrrcb ibias replica_cb_base gnd rppd w=0.5u l=1.67u             ; 1 kohm
xcrcb replica_cb_base gnd cap_cmim w=15u l=15u                  ; 340 fF
xrremitter replica_emitter gnd gnd rsil w=2u l=2.36u            ; 12.6 ohm
xrrload vcc15 replica_mid gnd rppd w=2u l=0.9u                  ; 150 ohm, as the balun load
xrrloadsil replica_mid replica_out gnd rsil w=1u l=19.2u        ; 144 ohm, the balun's rsil and the inductor's loss
cwreplica replica_out gnd 5f                                    ; wire estimate
* A quiet base for the reference side of stage 1. Without it the tail's swing
* reaches replica_out through the base-emitter capacitance and the pair's
* second collector lags, which halved the stage's bandwidth.
xcreplica replica_out gnd cap_cmim w=25u l=25u                  ; 0.94 pF, 0.27 ns with the load

* STAGE 1
* Undegenerated pair; its gain is its drop over VT plus the emitter resistance,
* so a PTAT tail and rppd loads keep it flat over temperature. first_minus carries
* the Miller capacitance of vdet's device and takes the larger inductor.
xq1 first_plus balun_out first_tail gnd npn13G2 Nx=1            ; Nx=1, half the load on balun_out of Nx=2
xq2 first_minus replica_out first_tail gnd npn13G2 Nx=1
xr1p vcc15 first_plus_peak gnd rppd w=2u l=2.1u                 ; 290 ohm, 0.27 V drop at 27 C
lpeak1p first_plus_peak first_plus_loss 1.2n                    ; shunt peaking, Q of 10 at 20 GHz
rpeak1p first_plus_loss first_plus 7.5
xr1m vcc15 first_minus_peak gnd rppd w=2u l=2.05u               ; 6 ohm below xr1p, for the larger inductor's loss
lpeak1m first_minus_peak first_minus_loss 2.2n                  ; Q of 10 at 20 GHz, larger for the Miller load
rpeak1m first_minus_loss first_minus 13.8
cw1p first_plus gnd 3f                                          ; wire estimate
cw1m first_minus gnd 3f                                         ; wire estimate
cw1t first_tail gnd 3f                                          ; wire estimate
* one Nx=10 tail at about twice the reference density, 1.8 mA at 27 C; two of them
* put enough collector capacitance on the tail to slow the pair
xqt1 first_tail first_tail_base first_source gnd npn13G2 Nx=10
xrt1 first_source gnd gnd rppd w=8u l=0.48u                     ; 24 ohm
xrt1base ibias first_tail_base gnd rppd w=1u l=0.5u             ; 200 ohm
* The filter keeps the second stage's tails from modulating this tail through the
* shared bias node.
xct1base first_tail_base gnd cap_cmim w=20u l=20u               ; 0.6 pF

* STAGE 2
* Emitters bridged by 12 ohm, each with its own tail, for linearity at the full
* span; vdet is the collector of the device on first_minus, so it rises with RF.
* Its base-collector capacitance, times the stage's gain, loads first_minus, and at
* Nx=2 it set most of the detector's rise. Nx=1 halves it, and its larger emitter
* resistance takes the place of most of the bridge.
xq3 vcc15 first_plus second_plus gnd npn13G2 Nx=1               ; collector to the supply, no Miller load, matches xq4
xq4 vdet first_minus second_minus gnd npn13G2 Nx=1              ; Nx=1, half the Miller load on first_minus of Nx=2
xrbridge second_plus second_minus gnd rppd w=12u l=0.3u         ; 12 ohm, near the gain of Nx=2 with 37 ohm
cw2p second_plus gnd 3f                                         ; wire estimate
cw2m second_minus gnd 3f                                        ; wire estimate
* Nx=10 tails at 1.5 times the reference density, 1.4 mA each at 27 C
xqt2p second_plus second_tail_base second_source_plus gnd npn13G2 Nx=10
xrt2p second_source_plus gnd gnd rppd w=8u l=0.75u              ; 33 ohm
xqt2m second_minus second_tail_base second_source_minus gnd npn13G2 Nx=10
xrt2m second_source_minus gnd gnd rppd w=8u l=0.75u             ; 33 ohm
xrt2base ibias second_tail_base gnd rppd w=1u l=0.5u            ; 200 ohm
xct2base second_tail_base gnd cap_cmim w=20u l=20u              ; 0.6 pF

* OUTPUT
* Divider load, 270 ohm from 0.75 vcc15. vdet then sits 0.68 to 0.87 V at code 00,
* so the top of the span stays below 1.05 V, while vdet's device keeps its
* base-collector junction within 0.5 V of forward bias.
xrup vcc15 output_peak gnd rppd w=2u l=2.56u                    ; 350 ohm
lpeakout output_peak output_loss 1n                             ; shunt peaking, Q of 10 at 20 GHz
rpeakout output_loss vdet 6.3
xrdown vdet gnd gnd rppd w=1u l=3.93u                           ; 1.09 kohm
cwvdet vdet gnd 5f                                              ; wire estimate

.ends loira_det
