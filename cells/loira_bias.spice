.subckt loira_bias iptat_core iptat_det iref_dac iref_level vspan vcc15 gnd

* DELTA-VBE CORE
* The pmos mirror forces equal currents into one unit and eight units, so the
* emitter resistor carries VT ln(8) and the loop current is proportional to T.
xq_unit core_base core_base gnd gnd npn13G2 Nx=1              ; 50 uA, same emitter as the eight below
xq_wide1 mirror_gate core_base core_emitter gnd npn13G2 Nx=1  ; eight units around xq_unit
xq_wide2 mirror_gate core_base core_emitter gnd npn13G2 Nx=1
xq_wide3 mirror_gate core_base core_emitter gnd npn13G2 Nx=1
xq_wide4 mirror_gate core_base core_emitter gnd npn13G2 Nx=1
xq_wide5 mirror_gate core_base core_emitter gnd npn13G2 Nx=1
xq_wide6 mirror_gate core_base core_emitter gnd npn13G2 Nx=1
xq_wide7 mirror_gate core_base core_emitter gnd npn13G2 Nx=1
xq_wide8 mirror_gate core_base core_emitter gnd npn13G2 Nx=1
* rppd alone follows T/300 K within 0.4% from -40 to 105 C at typical, so no
* rhigh section is mixed in to cancel its +170 ppm/K.
xr_ptat core_emitter gnd gnd rppd w=2u l=8.4u                 ; 1.1 kohm sets 50 uA at 27 C

* MIRROR
* One unit is 200/2 um, so Vsg stays at 0.8 to 0.9 V and the wide npn keeps
* about 0.45 V of Vce at 1.425 V and -40 C. L = 2 um holds each output
* within 0.6% from 0.4 V to 1.0 V.
xm_diode mirror_gate mirror_gate vcc15 vcc15 sg13_hv_pmos w=200u l=2u ng=10 as=44p ad=38p ps=244.4u pd=203.8u
xm_feed core_base mirror_gate vcc15 vcc15 sg13_hv_pmos w=200u l=2u ng=10 as=44p ad=38p ps=244.4u pd=203.8u

* OUTPUTS
xm_core iptat_core mirror_gate vcc15 vcc15 sg13_hv_pmos w=200u l=2u ng=10 as=44p ad=38p ps=244.4u pd=203.8u  ; 50 uA
xm_dac iref_dac mirror_gate vcc15 vcc15 sg13_hv_pmos w=200u l=2u ng=10 as=44p ad=38p ps=244.4u pd=203.8u    ; 50 uA
xm_level iref_level mirror_gate vcc15 vcc15 sg13_hv_pmos w=200u l=2u ng=10 as=44p ad=38p ps=244.4u pd=203.8u  ; 50 uA
xm_det1 iptat_det mirror_gate vcc15 vcc15 sg13_hv_pmos w=200u l=2u ng=10 as=44p ad=38p ps=244.4u pd=203.8u  ; 100 uA in two units
xm_det2 iptat_det mirror_gate vcc15 vcc15 sg13_hv_pmos w=200u l=2u ng=10 as=44p ad=38p ps=244.4u pd=203.8u

* SPAN REFERENCE
* vspan = R_span (I_ptat + I_vbe), with I_vbe = (Vbe - vspan)/R_vbe. The diode's
* current rises with temperature, so its Vbe falls only about 0.75 mV/K, and an
* I_ptat R_vbe of 0.23 V cancels that slope. vspan then holds within 1% from -40 to
* 105 C. All three resistors are rppd, so the ratios hold over process. The low
* output resistance settles the hold capacitor's plate within a cycle each time the
* sampler switches it in.
xm_span vspan mirror_gate vcc15 vcc15 sg13_hv_pmos w=400u l=2u ng=20 as=86p ad=76p ps=488.8u pd=407.6u        ; 100 uA, two units
xm_vbefeed span_vbe mirror_gate vcc15 vcc15 sg13_hv_pmos w=2400u l=2u ng=120 as=516p ad=456p ps=2933u pd=2446u ; 600 uA, twelve units, so the diode is never starved at -40 C
xq_vbe span_vbe span_vbe gnd gnd npn13G2 Nx=4                 ; carries 120 to 290 uA beside the resistor's share
xr_vbe span_vbe vspan gnd rppd w=2u l=17u                     ; 2.25 kohm
xr_span vspan gnd gnd rppd w=4u l=2.6u                       ; 186 ohm, the one resistor both currents share

* START-UP
* With the core off the sense node sits at ground and xm_start feeds the
* npn bases. A tenth of the loop current lifts the sense node to vcc15
* through 590 kohm and turns xm_start off.
* The mirror gates carry 5 to 10 pF, which a 1 us ramp drags up with vcc15.
* xm_start must feed the bases hard enough that the wide npn sinks that
* charging current. At a quarter of this width the core came up only at the
* end of the ramp.
xm_sense startup_sense mirror_gate vcc15 vcc15 sg13_hv_pmos w=20u l=2u ng=2 as=6.8p ad=3.8p ps=41.36u pd=20.76u ; a tenth of one unit
xr_sense startup_sense gnd gnd rhigh w=0.5u l=200u                                                       ; 590 kohm, 2.5 uA once running
xm_start core_base startup_sense vcc15 vcc15 sg13_hv_pmos w=4u l=2u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u ; 15 to 20 uA when on

cw_gate mirror_gate gnd 20f   ; wire estimate
cw_base core_base gnd 10f     ; wire estimate
.ends loira_bias
