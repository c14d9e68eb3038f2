.subckt loira_det rf vdet ibias vcc15 gnd

* BIAS
* ibias lands on a diode with 62 mV of emitter drop, so every device whose base sits
* on this node with a grounded emitter runs near 0.55 mA in Nx=1 at 27 C
xqbias ibias ibias bias_emitter gnd npn13G2 Nx=1
xrbias bias_emitter gnd gnd rppd w=1u l=2.13u                  ; 620 ohm

* TAP
xcblock rf tap cap_cmim w=7u l=7u                              ; 74 fF, 15 ohm at 140 GHz
xrtap tap balun_in gnd rppd w=1u l=2.26u                       ; 650 ohm, takes about 7% of the RFOUT power
* Emitter return of the common-base device, resonant with the base input of the
* common-emitter device near 140 GHz. Q of 10 at 140 GHz.
lchoke balun_in choke 143p
rchoke choke gnd 12.6
cwin balun_in gnd 3f                                           ; wire estimate

* BALUN
* The common-emitter and common-base devices drive opposite carrier currents into
* balun_out and add their rectified currents. They run at high current density because
* a slow device compresses the rectified current as its bias rises.
xqce balun_out ce_base gnd gnd npn13G2 Nx=1
xccouple balun_in ce_base cap_cmim w=10u l=10u                 ; 150 fF, 8 ohm at 140 GHz
xrce ibias ce_base gnd rppd w=0.5u l=1.67u                     ; 1 kohm, keeps the carrier off the bias
xqcb balun_out cb_base balun_in gnd npn13G2 Nx=1
xrcb ibias cb_base gnd rppd w=0.5u l=1.67u                     ; 1 kohm
xccb cb_base gnd cap_cmim w=15u l=15u                          ; 340 fF, grounds the base at 140 GHz
xrload vcc15 balun_out gnd rppd w=2u l=2.04u                   ; 300 ohm, 0.32 V drop at 27 C, 0.40 V at slow_hot
cwout balun_out gnd 5f                                         ; wire estimate
* first of the two low-pass poles, with the 300 ohm load; the second is vdet's
* divider with its load
xcpole balun_out gnd cap_cmim w=2.5u l=2.5u                     ; 10 fF

* REPLICA
* Same devices, bias and load with no carrier. rsil stands in for the loss of the choke.
xqrce replica_out replica_ce_base gnd gnd npn13G2 Nx=1
xrrce ibias replica_ce_base gnd rppd w=0.5u l=1.67u            ; 1 kohm
xqrcb replica_out replica_cb_base replica_emitter gnd npn13G2 Nx=1
xrrcb ibias replica_cb_base gnd rppd w=0.5u l=1.67u            ; 1 kohm
xcrcb replica_cb_base gnd cap_cmim w=15u l=15u                 ; 340 fF
xrremitter replica_emitter gnd gnd rsil w=2u l=2.36u           ; 12.6 ohm
xrrload vcc15 replica_out gnd rppd w=2u l=2.04u                ; 300 ohm
cwreplica replica_out gnd 5f                                   ; wire estimate
xcpolereplica replica_out gnd cap_cmim w=2.5u l=2.5u            ; 10 fF, keeps the replica's pole equal

* GAIN
* Emitter-coupled pair between balun and replica. Nx=1 keeps the Miller load on
* balun_out small.
xqgain vdet balun_out gain_emitter gnd npn13G2 Nx=1
xqreference vcc15 replica_out reference_emitter gnd npn13G2 Nx=1
xrdegenerate gain_emitter reference_emitter gnd rsil w=2u l=1.61u   ; 10 ohm
cwgain gain_emitter gnd 2f                                     ; wire estimate
cwreference reference_emitter gnd 2f                           ; wire estimate

* TAILS
* Resistor tails, because the emitters sit at only 0.21 V at slow_hot and a mirror there
* saturates. The tail current then rises where the supply is high and the devices are
* fast, which offsets the PTAT drop of the balun load and holds vdet inside its window.
xrtailgain gain_emitter gnd gnd rppd w=2u l=1.58u              ; 240 ohm
xrtailreference reference_emitter gnd gnd rppd w=2u l=1.58u    ; 240 ohm

* OUTPUT
* Divider load, 380 ohm from 0.85 vcc15, so vdet stays between 0.5 and 1.05 V
xrup vcc15 vdet gnd rppd w=2u l=3.20u                          ; 450 ohm
xrdown vdet gnd gnd rppd w=1u l=9.40u                          ; 2.5 kohm
cwvdet vdet gnd 5f                                             ; wire estimate

.ends loira_det
