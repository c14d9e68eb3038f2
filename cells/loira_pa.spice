.subckt loira_pa in dump vlevel out vcc25 vcc15 gnd

* CORE LOAD CHOKE
* The core collectors sit at vcc25 through this choke, so it also tunes out their 22 fF
* and the off-state capacitance of the level shunts.
lcore in core_loss 11.3p ; with xcin and the stage 1 input leaves about 50 ohm real at in at the top code, Q 15 at 140 GHz
rcore core_loss vcc25 0.66

* DUMP LOAD CHOKE
* the dump twins' collectors see what the core sees, 50 pH with Q = 15 and 120 ohm
ldump vcc25 dump_loss 50p
rdumpq dump_loss dump 2.9
xrdump vcc25 dump gnd rppd w=2u l=0.66u

* LEVEL SHUNTS
* The level code sets the gain by how much of the core current these shunts take ahead
* of stage 1, so both stages keep their bias and stage 1 sees less drive at the lower
* codes. A stage bias cannot do this: at the landing codes stage 1 must still carry the
* 140 GHz current that the output needs, which is larger than a reduced bias.
* vlevel is the shared gate voltage from loira_leveldac, 0.3 V (off) to 1.2 V.
xrgate vlevel gate gnd rppd w=1u l=1.65u ; 490 ohm, leaves the gates floating at 140 GHz
* The floating gates follow about half the drain swing through Cgd, which keeps the
* channel conductance steady over the cycle; with the gates held at RF ground the
* shunts added up to 0.5 dB of expansion near threshold at slow_hot.
xcshunt in shunt cap_cmim w=25.8u l=25.8u ; 1 pF DC block, in sits at vcc25
xrshunt shunt gnd gnd rppd w=1u l=5u ; 1.35 kohm, holds the drain at ground
xmshunt shunt gate gnd gnd sg13_lv_nmos w=170u l=0.13u ng=86 as=32.89p ad=32.3p ps=207.2u pd=202.7u ; about 5 ohm at 1.15 V, 20 dB below the top code
xcbaseshunt base1 baseshunt cap_cmim w=18.3u l=18.3u ; 0.5 pF DC block
xrbaseshunt baseshunt gnd gnd rppd w=1u l=5u ; 1.35 kohm, holds the drain at ground
xmbaseshunt baseshunt gate gnd gnd sg13_lv_nmos w=8u l=0.13u ng=4 as=2.12p ad=1.52p ps=14.12u pd=9.52u ; takes base current too, adds about 1 dB of range at code 0

* INPUT MATCH
xcin in base1 cap_cmim w=5.36u l=5.36u ; 43 fF series, light step-up from the base
lbase1 base1 base1_loss 110p ; tunes the base and shunt capacitance, Q 15 at 140 GHz
rbase1 base1_loss base1_return 6.45
* The damping resistors take the low-frequency dip that fell to mu 0.2 near 75 GHz at
* fast_cold with the inductors at Q 30. Near the band mu still rests on the inductor
* loss, and at Q 30 fast_cold falls to 0.98 at 140 GHz (pa_sp with every inductor's
* series resistance halved).
xrdamping1 base1_return bypass1 gnd rsil w=4u l=1.83u ; 5.4 ohm
xcbypass1 bypass1 gnd cap_cmim w=18.2u l=18.2u ; 0.5 pF, RF ground for the base feed

* STAGE 1 BIAS
xrreference1 vcc15 bias1 gnd rppd w=4u l=8.6u ; 575 ohm, 1.1 mA into the diode
xqdiode1 bias1 bias1 gnd gnd npn13G2 Nx=1 ; mirrors about 1:5.5 into xq1
xrbase1 bias1 bypass1 gnd rppd w=1u l=0.51u ; 200 ohm

* STAGE 1
* Both stages run at 1.2 to 1.6 mA per emitter, below peak fT, because fT then rises
* with the swing and offsets the compression of the junction.
xq1 collector1 base1 gnd gnd npn13G2 Nx=5 ; 6 mA
lcollector1 collector1 collector1_loss 25p ; collector feed, low interstage impedance, Q 15 at 140 GHz
rcollector1 collector1_loss vcc15 1.47

* NEUTRALIZATION
* The inductor resonates with the 9 fF base-collector capacitance of xq1 at 140 GHz.
lneutral collector1 neutral_loss 150p ; Q 15 at 140 GHz
rneutral neutral_loss neutral_block 8.79
xcneutral neutral_block base1 cap_cmim w=18.2u l=18.2u ; 0.5 pF DC block

* INTERSTAGE
* mu near the band follows this capacitor. At 62 fF the +10% of wcs MIM capacitors, with
* ff transistors at -40 C, took mu down to 0.95 at 134 GHz.
xcinterstage collector1 base2 cap_cmim w=6.12u l=6.12u ; 57 fF series, mu 1.12 at that crossing and tt gain within 0.05 dB
lbase2 base2 base2_loss 99p ; tunes the stage 2 input, Q 15 at 140 GHz
rbase2 base2_loss base2_return 5.81
xrdamping2 base2_return bypass2 gnd rsil w=2u l=1.25u ; 8.8 ohm
xcbypass2 bypass2 gnd cap_cmim w=18.2u l=18.2u ; 0.5 pF

* STAGE 2 BIAS
xrreference2 vcc15 bias2 gnd rppd w=8u l=11.28u ; 375 ohm, 1.6 mA into the diode
xqdiode2 bias2 bias2 gnd gnd npn13G2 Nx=1 ; mirrors 1:10 into xq2
xrbase2 bias2 bypass2 gnd rppd w=1u l=0.51u ; 200 ohm

* STAGE 2
xq2 collector2 base2 gnd gnd npn13G2 Nx=10 ; 16 mA, output P1dB near +9 dBm
lcollector2 collector2 collector2_loss 89p ; collector feed and output tuning, Q 15 at 140 GHz
rcollector2 collector2_loss vcc15 5.22

* OUTPUT MATCH
xcoutput collector2 out cap_cmim w=11.49u l=11.49u ; 200 fF DC block
* The pad return keeps mu above 1 below the band, where the DC block alone leaves the output lossless.
loutput out output_loss 63p ; pad return and collector tuning, Q 15 at 140 GHz
routput output_loss output_return 3.69
xrdamping3 output_return gnd gnd rsil w=8u l=1.18u ; 2.2 ohm

* SUPPLY DECOUPLING
xcdecouple15 vcc15 gnd cap_cmim w=29.95u l=29.95u ; 1.35 pF
xcdecouple25 vcc25 gnd cap_cmim w=29.95u l=29.95u ; 1.35 pF

* WIRES
cwin in gnd 3f ; wire estimate
cwbase1 base1 gnd 3f ; wire estimate
cwcollector1 collector1 gnd 3f ; wire estimate
cwbase2 base2 gnd 3f ; wire estimate
cwcollector2 collector2 gnd 3f ; wire estimate
cwout out gnd 3f ; wire estimate
cwshunt shunt gnd 3f ; wire estimate
.ends loira_pa
