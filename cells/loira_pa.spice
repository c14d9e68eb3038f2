.subckt loira_pa in dump vlevel out vcc25 vcc15 gnd

* CORE LOAD CHOKE
* The core collectors sit at vcc25 through this choke, so it also tunes out their 22 fF.
* The core sees under 50 ohm because each unit that turns on lowers the collector
* impedance; at 115 ohm the code-11 level came out 7% short of three LSB steps.
lcore in core_loss 38p ; with xcin and the stage 1 input leaves about 47 ohm real at in, Q 15 at 140 GHz
rcore core_loss vcc25 2.23

* DUMP LOAD CHOKE
* the dump twins' collectors see what the core sees, 50 pH with Q = 15 and 120 ohm
ldump vcc25 dump_loss 50p
rdumpq dump_loss dump 2.9
xrdump vcc25 dump gnd rppd w=2u l=0.66u

* INPUT MATCH
xcin in base1 cap_cmim w=5.5u l=5.5u ; 46 fF series, light step-up from the base
lbase1 base1 base1_loss 65p ; tunes the base capacitance, Q 15 at 140 GHz
rbase1 base1_loss base1_return 3.81
* The damping resistors hold mu above 1.1 even if the drawn inductors reach Q 30.
* Without them the margin rests on the inductor loss, and fast_cold fell to mu 0.2 near 75 GHz at Q 30.
xrdamping1 base1_return bypass1 gnd rsil w=4u l=1.83u ; 5.4 ohm
xcbypass1 bypass1 gnd cap_cmim w=18.2u l=18.2u ; 0.5 pF, RF ground for the base feed

* STAGE 1 BIAS
* loira_leveldac sets the base voltage, so the stage current follows the level code
xrbase1 vlevel bypass1 gnd rppd w=4u l=0.5u ; 50 ohm, loira_leveldac's reference carries five times it

* STAGE 1
* Both stages run at 1.2 to 1.6 mA per emitter, below peak fT, because fT then rises
* with the swing and offsets the compression of the junction.
xq1 collector1 base1 gnd gnd npn13G2 Nx=5 ; 6 mA
lcollector1 collector1 collector1_loss 25p ; collector feed, low interstage impedance, Q 15 at 140 GHz
rcollector1 collector1_loss vcc15 1.47

* NEUTRALIZATION
* The inductor resonates with the 9 fF base-collector capacitance of xq1 at 140 GHz.
* It raises the gain by about 3.5 dB and lets the level code take stage 1 down by
* 18 dB; without it the feedthrough held the gain within 13 dB of the top.
lneutral collector1 neutral_loss 150p ; Q 15 at 140 GHz
rneutral neutral_loss neutral_block 8.79
xcneutral neutral_block base1 cap_cmim w=18.2u l=18.2u ; 0.5 pF DC block

* INTERSTAGE
xcinterstage collector1 base2 cap_cmim w=6.38u l=6.38u ; 62 fF series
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
.ends loira_pa
