.subckt loira_leveldac l4 l3 l2 l1 l0 iref vlevel vcc15 gnd

* LEVEL SHIFT
* The bits come from the 1.2 V logic and drive the high side of each steering pair
* directly. One sg13_hv inverter a bit on vcc15 drives the low side.
xminvertn0 low0 l0 gnd gnd sg13_hv_nmos w=2u l=0.45u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u ; a 1.14 V high leaves the pmos off, so no fight
xminvertp0 low0 l0 vcc15 vcc15 sg13_hv_pmos w=4u l=0.45u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u ; off with a 1.14 V gate since vcc15 - 1.14 V is below its threshold, wide so the low side turns on within tens of picoseconds
xminvertn1 low1 l1 gnd gnd sg13_hv_nmos w=2u l=0.45u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xminvertp1 low1 l1 vcc15 vcc15 sg13_hv_pmos w=4u l=0.45u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xminvertn2 low2 l2 gnd gnd sg13_hv_nmos w=2u l=0.45u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xminvertp2 low2 l2 vcc15 vcc15 sg13_hv_pmos w=4u l=0.45u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xminvertn3 low3 l3 gnd gnd sg13_hv_nmos w=2u l=0.45u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xminvertp3 low3 l3 vcc15 vcc15 sg13_hv_pmos w=4u l=0.45u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xminvertn4 low4 l4 gnd gnd sg13_hv_nmos w=2u l=0.45u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xminvertp4 low4 l4 vcc15 vcc15 sg13_hv_pmos w=4u l=0.45u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u

* REFERENCE MIRRORS
* One unit is 3.125 uA, a sixteenth of iref. sg13_hv at L = 2 um sets the step
* current; the sg13_lv copies feed vlevel, where only 0.25 V of headroom is left.
xmreference iref iref gnd gnd sg13_hv_nmos w=32u l=2u ng=4 as=8.48p ad=6.08p ps=50.12u pd=33.52u ; 16 units, takes iref
xmbiasfeed pbias iref gnd gnd sg13_hv_nmos w=32u l=2u ng=4 as=8.48p ad=6.08p ps=50.12u pd=33.52u ; 16 units into the pmos reference
xmpbias pbias pbias vcc15 vcc15 sg13_hv_pmos w=64u l=2u ng=8 as=14.56p ad=12.16p ps=83.64u pd=67.04u ; 16 units
xmsourcefeed sourcebias iref gnd gnd sg13_hv_nmos w=32u l=2u ng=4 as=8.48p ad=6.08p ps=50.12u pd=33.52u ; 16 units into the output source reference
xmsourcebias sourcebias sourcebias vcc15 vcc15 sg13_lv_pmos w=16u l=0.5u ng=4 as=4.24p ad=3.04p ps=26.12u pd=17.52u ; 16 units
xmsinkfeed sinkbias pbias vcc15 vcc15 sg13_hv_pmos w=64u l=2u ng=8 as=14.56p ad=12.16p ps=83.64u pd=67.04u ; 16 units into the output sink reference
xmsinkbias sinkbias sinkbias gnd gnd sg13_lv_nmos w=8u l=0.5u ng=4 as=2.12p ad=1.52p ps=14.12u pd=9.52u ; 16 units

* EXPONENTIAL STEP
* Each bit steers its tail from step_top when high and from step_bottom when low, so
* the step resistor carries 31 - code units and the step diode a fixed 12 units.
xmpsum step_top pbias vcc15 vcc15 sg13_hv_pmos w=124u l=2u ng=16 as=25.89p ad=23.56p ps=146.2u pd=130.1u ; 31 units, the five tails together
xmpa step_bottom pbias vcc15 vcc15 sg13_hv_pmos w=48u l=2u ng=4 as=12.72p ad=9.12p ps=74.12u pd=49.52u ; 12 units into the step diode
xmtail0 tail0 iref gnd gnd sg13_hv_nmos w=2u l=2u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u ; 1 unit
xmtail1 tail1 iref gnd gnd sg13_hv_nmos w=4u l=2u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u ; 2 units
xmtail2 tail2 iref gnd gnd sg13_hv_nmos w=8u l=2u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u ; 4 units
xmtail3 tail3 iref gnd gnd sg13_hv_nmos w=16u l=2u ng=2 as=5.44p ad=3.04p ps=33.36u pd=16.76u ; 8 units
xmtail4 tail4 iref gnd gnd sg13_hv_nmos w=32u l=2u ng=4 as=8.48p ad=6.08p ps=50.12u pd=33.52u ; 16 units
xmsteerhigh0 step_top l0 tail0 gnd sg13_hv_nmos w=2u l=0.45u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u ; on when the bit is high, four times the low side as its gate reaches only the logic high
xmsteerlow0 step_bottom low0 tail0 gnd sg13_hv_nmos w=0.5u l=0.45u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u ; on when the bit is low
xmsteerhigh1 step_top l1 tail1 gnd sg13_hv_nmos w=2u l=0.45u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xmsteerlow1 step_bottom low1 tail1 gnd sg13_hv_nmos w=0.5u l=0.45u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xmsteerhigh2 step_top l2 tail2 gnd sg13_hv_nmos w=4u l=0.45u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xmsteerlow2 step_bottom low2 tail2 gnd sg13_hv_nmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmsteerhigh3 step_top l3 tail3 gnd sg13_hv_nmos w=8u l=0.45u ng=2 as=2.72p ad=1.52p ps=17.36u pd=8.76u
xmsteerlow3 step_bottom low3 tail3 gnd sg13_hv_nmos w=2u l=0.45u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xmsteerhigh4 step_top l4 tail4 gnd sg13_hv_nmos w=16u l=0.45u ng=4 as=4.24p ad=3.04p ps=26.12u pd=17.52u
xmsteerlow4 step_bottom low4 tail4 gnd sg13_hv_nmos w=4u l=0.45u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xrstep step_top step_bottom gnd rppd w=2u l=7.2u ; 965 ohm, 3.0 mV a code
xqstep step_bottom step_bottom gnd gnd npn13G2 Nx=8 ; 37.5 uA diode
xqgrow grow step_top gnd gnd npn13G2 Nx=8 ; 37.5 uA at code 31 to 1 mA at code 0
xmgrowdiode grow grow vcc15 vcc15 sg13_lv_pmos w=120u l=0.26u ng=24 as=24.3p ad=22.8p ps=139.7u pd=129.1u ; 0.26 um keeps the copy within 5% over 0.8 V of drain voltage
xmgrowout vlevel grow vcc15 vcc15 sg13_lv_pmos w=120u l=0.26u ng=24 as=24.3p ad=22.8p ps=139.7u pd=129.1u ; feeds vlevel

* LINEAR STEP
* A fixed 265 units into vlevel, less nine units for each code step, so vlevel
* receives 9 (29.4 - code) units. The sinks steer to vcc15 when their bit is low.
xmlinearsource vlevel sourcebias vcc15 vcc15 sg13_lv_pmos w=265u l=0.5u ng=53 as=51.1p ad=51.1p ps=290.4u pd=290.4u ; 265 units
xmsink0 sink0 sinkbias gnd gnd sg13_lv_nmos w=4.5u l=0.5u ng=1 as=1.53p ad=1.53p ps=9.68u pd=9.68u ; 9 units
xmsink1 sink1 sinkbias gnd gnd sg13_lv_nmos w=9u l=0.5u ng=2 as=3.06p ad=1.71p ps=19.36u pd=9.76u ; 18 units
xmsink2 sink2 sinkbias gnd gnd sg13_lv_nmos w=18u l=0.5u ng=4 as=4.77p ad=3.42p ps=29.12u pd=19.52u ; 36 units
xmsink3 sink3 sinkbias gnd gnd sg13_lv_nmos w=36u l=0.5u ng=8 as=8.19p ad=6.84p ps=48.64u pd=39.04u ; 72 units
xmsink4 sink4 sinkbias gnd gnd sg13_lv_nmos w=72u l=0.5u ng=16 as=15.03p ad=13.68p ps=87.68u pd=78.08u ; 144 units
xmsinkon0 vlevel l0 sink0 gnd sg13_hv_nmos w=4u l=0.45u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u ; on when the bit is high, four times the low side so a 1.14 V gate leaves the sink its headroom
xmsinkoff0 vcc15 low0 sink0 gnd sg13_hv_nmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; on when the bit is low
xmsinkon1 vlevel l1 sink1 gnd sg13_hv_nmos w=8u l=0.45u ng=2 as=2.72p ad=1.52p ps=17.36u pd=8.76u
xmsinkoff1 vcc15 low1 sink1 gnd sg13_hv_nmos w=2u l=0.45u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xmsinkon2 vlevel l2 sink2 gnd sg13_hv_nmos w=16u l=0.45u ng=4 as=4.24p ad=3.04p ps=26.12u pd=17.52u
xmsinkoff2 vcc15 low2 sink2 gnd sg13_hv_nmos w=4u l=0.45u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xmsinkon3 vlevel l3 sink3 gnd sg13_hv_nmos w=32u l=0.45u ng=8 as=7.28p ad=6.08p ps=43.64u pd=35.04u
xmsinkoff3 vcc15 low3 sink3 gnd sg13_hv_nmos w=8u l=0.45u ng=2 as=2.72p ad=1.52p ps=17.36u pd=8.76u
xmsinkon4 vlevel l4 sink4 gnd sg13_hv_nmos w=64u l=0.45u ng=16 as=13.36p ad=12.16p ps=78.68u pd=70.08u
xmsinkoff4 vcc15 low4 sink4 gnd sg13_hv_nmos w=16u l=0.45u ng=4 as=4.24p ad=3.04p ps=26.12u pd=17.52u

* OUTPUT
* vlevel is the Vgs of a replica of the shunts plus the drop across a resistor. The
* replica starts code 31 at 0.33 V, below the shunts' threshold, at every corner. The
* linear part gives the large first steps and the even middle ones through the
* replica's weak inversion, the exponential part the growing steps that the shunts
* need once they reach strong inversion.
xroutput vlevel replica gnd rppd w=2u l=1.3u ; 205 ohm
xmreplica replica replica gnd gnd sg13_lv_nmos w=124u l=0.13u ng=62 as=24.16p ad=23.56p ps=152.2u pd=147.6u ; same length and about the width of the shunts
.ends loira_leveldac
