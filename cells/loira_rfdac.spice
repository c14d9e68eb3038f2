.subckt loira_rfdac lop lon d1 d1b d0 d0b out dump vbias vcc25 gnd

* VBB NETWORK
* 0.5 mA stack; the series resistor lifts Vbb to about 1.95 V so that the
* upper devices stay below 1.6 V Vce with their collectors at vcc25, and an off
* unit's middle node, which floats one leakage Vbe below Vbb, stays below 1.6 V at
* fast_cold
xrtop vcc25 vbias gnd rppd w=1u l=3.3u
xrstack vbias stack1 gnd rppd w=1u l=1.5u
xqbias1 stack1 stack1 stack2 gnd npn13G2 Nx=1
xqbias2 stack2 stack2 gnd gnd npn13G2 Nx=1
* decoupling, 2.3 ohm at 140 GHz
xcbias vbias gnd cap_cmim w=18u l=18u

* BASE FEED
* 1 kohm keeps the feed far above the few-ohm LO+ node
xrfeed vbias lop gnd rppd w=1u l=3.6u

* MSB UNIT A
* Nx = 1 has the highest gm per Cbc; the middle-node capacitor is 1.2 times
* 2 gm/omega at 1.75 mA, no more, because the unit turns on only after its switch
* has drained it and turns off along I/(1 + I t/(C VT))
xquppera out lop middlea gnd npn13G2 Nx=1
xqswitcha middlea d1 emittera gnd npn13G2 Nx=1
* 50 ohm degeneration, as in the driver's replica
xrdegena emittera gnd gnd rppd w=4u l=0.5u
xcmiddlea middlea gnd cap_cmim w=11u l=11u
* neutralization from LO-, which runs at about 0.75 of LO+, so 2.2 fF cancels the upper
* device's Cbc; 59 ohm with the joint's 1.3 fF of wiring copies the lag of the feedthrough.
* It is the smallest cap_cmim that the MIM area rule allows, because the collectors feed
* current back into LO- through these capacitors, and that current turns with the
* transistor corners; a larger LO- swing dilutes it.
xcneutrala neutrala out cap_cmim w=1.15u l=1.15u
xrneutrala lon neutrala gnd rppd w=3.4u l=0.5u

* LSB UNIT
xqupperl out lop middlel gnd npn13G2 Nx=1
xqswitchl middlel d0 emitterl gnd npn13G2 Nx=1
xrdegenl emitterl gnd gnd rppd w=4u l=0.5u
xcmiddlel middlel gnd cap_cmim w=11u l=11u
xcneutrall neutrall out cap_cmim w=1.15u l=1.15u
xrneutrall lon neutrall gnd rppd w=3.4u l=0.5u

* MSB UNIT B
xqupperb out lop middleb gnd npn13G2 Nx=1
xqswitchb middleb d1 emitterb gnd npn13G2 Nx=1
xrdegenb emitterb gnd gnd rppd w=4u l=0.5u
xcmiddleb middleb gnd cap_cmim w=11u l=11u
xcneutralb neutralb out cap_cmim w=1.15u l=1.15u
xrneutralb lon neutralb gnd rppd w=3.4u l=0.5u

* DUMP UNITS
* each unit has a twin on the complementary data that steers its current into
* the dump load, so the LO+ load and the Miller current stay the same in every code
xqdumpa dump lop dmiddlea gnd npn13G2 Nx=1
xqdswitcha dmiddlea d1b demittera gnd npn13G2 Nx=1
xrddegena demittera gnd gnd rppd w=4u l=0.5u
xcdmiddlea dmiddlea gnd cap_cmim w=11u l=11u
xcdneutrala dneutrala dump cap_cmim w=1.15u l=1.15u
xrdneutrala lon dneutrala gnd rppd w=3.4u l=0.5u

xqdumpl dump lop dmiddlel gnd npn13G2 Nx=1
xqdswitchl dmiddlel d0b demitterl gnd npn13G2 Nx=1
xrddegenl demitterl gnd gnd rppd w=4u l=0.5u
xcdmiddlel dmiddlel gnd cap_cmim w=11u l=11u
xcdneutrall dneutrall dump cap_cmim w=1.15u l=1.15u
xrdneutrall lon dneutrall gnd rppd w=3.4u l=0.5u

xqdumpb dump lop dmiddleb gnd npn13G2 Nx=1
xqdswitchb dmiddleb d1b demitterb gnd npn13G2 Nx=1
xrddegenb demitterb gnd gnd rppd w=4u l=0.5u
xcdmiddleb dmiddleb gnd cap_cmim w=11u l=11u
xcdneutralb dneutralb dump cap_cmim w=1.15u l=1.15u
xrdneutralb lon dneutralb gnd rppd w=3.4u l=0.5u

.ends loira_rfdac
