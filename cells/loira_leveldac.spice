.subckt loira_leveldac l4 l3 l2 l1 l0 iref vlevel vcc15 gnd

* LEVEL SHIFT
* The bits come from the 1.2 V logic. Two sg13_hv inverters on vcc15 give each bit
* and its complement at full swing, so the steering pairs switch fully at every corner.
xminvertn0 low0 l0 gnd gnd sg13_hv_nmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; strong, a 1.14 V high must win
xminvertp0 low0 l0 vcc15 vcc15 sg13_hv_pmos w=0.5u l=0.45u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u ; weak, barely on with a 1.14 V gate
xmbuffern0 high0 low0 gnd gnd sg13_hv_nmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmbufferp0 high0 low0 vcc15 vcc15 sg13_hv_pmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xminvertn1 low1 l1 gnd gnd sg13_hv_nmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xminvertp1 low1 l1 vcc15 vcc15 sg13_hv_pmos w=0.5u l=0.45u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xmbuffern1 high1 low1 gnd gnd sg13_hv_nmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmbufferp1 high1 low1 vcc15 vcc15 sg13_hv_pmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xminvertn2 low2 l2 gnd gnd sg13_hv_nmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xminvertp2 low2 l2 vcc15 vcc15 sg13_hv_pmos w=0.5u l=0.45u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xmbuffern2 high2 low2 gnd gnd sg13_hv_nmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmbufferp2 high2 low2 vcc15 vcc15 sg13_hv_pmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xminvertn3 low3 l3 gnd gnd sg13_hv_nmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xminvertp3 low3 l3 vcc15 vcc15 sg13_hv_pmos w=0.5u l=0.45u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xmbuffern3 high3 low3 gnd gnd sg13_hv_nmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmbufferp3 high3 low3 vcc15 vcc15 sg13_hv_pmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xminvertn4 low4 l4 gnd gnd sg13_hv_nmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xminvertp4 low4 l4 vcc15 vcc15 sg13_hv_pmos w=0.5u l=0.45u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xmbuffern4 high4 low4 gnd gnd sg13_hv_nmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmbufferp4 high4 low4 vcc15 vcc15 sg13_hv_pmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

* REFERENCE MIRRORS
* One unit is 3.125 uA, a sixteenth of iref. sg13_hv at L = 2 um keeps each copy
* within 0.5% over the drain voltages it sees.
xmreference iref iref gnd gnd sg13_hv_nmos w=32u l=2u ng=4 as=8.48p ad=6.08p ps=50.12u pd=33.52u ; 16 units, takes iref
xmbiasfeed pbias iref gnd gnd sg13_hv_nmos w=32u l=2u ng=4 as=8.48p ad=6.08p ps=50.12u pd=33.52u ; 16 units into the pmos reference
xmpbias pbias pbias vcc15 vcc15 sg13_hv_pmos w=64u l=2u ng=8 as=14.56p ad=12.16p ps=83.64u pd=67.04u ; 16 units

* EXPONENTIAL STEP
* Each bit steers its tail from step_top when high and from step_bottom when low, so
* the step resistor carries 31 - code units and the step diode a fixed 10 units.
xmpsum step_top pbias vcc15 vcc15 sg13_hv_pmos w=124u l=2u ng=16 as=25.885p ad=23.56p ps=146.18u pd=130.08u ; 31 units, the five tails together
xmpa step_bottom pbias vcc15 vcc15 sg13_hv_pmos w=40u l=2u ng=4 as=10.6p ad=7.6p ps=62.12u pd=41.52u ; 10 units into the step diode
xmtail0 tail0 iref gnd gnd sg13_hv_nmos w=2u l=2u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u ; 1 unit
xmtail1 tail1 iref gnd gnd sg13_hv_nmos w=4u l=2u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u ; 2 units
xmtail2 tail2 iref gnd gnd sg13_hv_nmos w=8u l=2u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u ; 4 units
xmtail3 tail3 iref gnd gnd sg13_hv_nmos w=16u l=2u ng=2 as=5.44p ad=3.04p ps=33.36u pd=16.76u ; 8 units
xmtail4 tail4 iref gnd gnd sg13_hv_nmos w=32u l=2u ng=4 as=8.48p ad=6.08p ps=50.12u pd=33.52u ; 16 units
xmsteerhigh0 step_top high0 tail0 gnd sg13_hv_nmos w=0.5u l=0.45u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u ; on when the bit is high
xmsteerlow0 step_bottom low0 tail0 gnd sg13_hv_nmos w=0.5u l=0.45u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u ; on when the bit is low
xmsteerhigh1 step_top high1 tail1 gnd sg13_hv_nmos w=0.5u l=0.45u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xmsteerlow1 step_bottom low1 tail1 gnd sg13_hv_nmos w=0.5u l=0.45u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xmsteerhigh2 step_top high2 tail2 gnd sg13_hv_nmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmsteerlow2 step_bottom low2 tail2 gnd sg13_hv_nmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmsteerhigh3 step_top high3 tail3 gnd sg13_hv_nmos w=2u l=0.45u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xmsteerlow3 step_bottom low3 tail3 gnd sg13_hv_nmos w=2u l=0.45u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xmsteerhigh4 step_top high4 tail4 gnd sg13_hv_nmos w=4u l=0.45u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xmsteerlow4 step_bottom low4 tail4 gnd sg13_hv_nmos w=4u l=0.45u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xrstep step_top step_bottom gnd rppd w=2u l=6.6u ; 888 ohm, 2.8 mV a code, a ratio of 1.113
xqstep step_bottom step_bottom gnd gnd npn13G2 Nx=4 ; 31 uA diode
xqgrow grow step_top gnd gnd npn13G2 Nx=4 ; 31 uA at code 31 to 0.86 mA at code 0
xmgrowdiode grow grow vcc15 vcc15 sg13_lv_pmos w=120u l=0.26u ng=24 as=24.3p ad=22.8p ps=139.7u pd=129.1u ; 0.26 um, a copy error under 5% at 0.8 V less drain voltage
xmgrowout vlevel grow vcc15 vcc15 sg13_lv_pmos w=120u l=0.26u ng=24 as=24.3p ad=22.8p ps=139.7u pd=129.1u ; feeds vlevel

* OUTPUT
* vlevel is the Vgs of a replica of the shunts plus the drop across a resistor. The
* replica puts code 31 at the shunts' threshold at every corner, and the resistor
* gives the growing steps that the shunts need as they reach strong inversion.
xroutput vlevel replica gnd rppd w=1u l=1.05u ; 340 ohm
xmreplica replica replica gnd gnd sg13_lv_nmos w=5.6u l=0.13u ng=2 as=1.904p ad=1.064p ps=12.56u pd=6.36u ; same length as the shunts
.ends loira_leveldac
