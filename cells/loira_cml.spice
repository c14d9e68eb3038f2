.subckt loira_cml inp inn frc sel lvl out outb vcc15 vdd gnd

* INPUT TERMINATION
* 50 ohm each side to vdd, which is the input common mode
xrtermp inp vdd gnd rsil w=2u l=12.9u
xrtermn inn vdd gnd rsil w=2u l=12.9u

* PREAMPLIFIER
* two pairs share the 250 ohm loads and sel picks the tail that runs, so the
* output pair sees one source in mission mode and in calibration; the data pair
* lifts the 300 mV single-ended input to a 500 mV swing, 20 um carries 1 mA a side
xmprep prem inp tailinput gnd sg13_lv_nmos w=20u l=0.13u ng=2 ad=3.8p as=6.8p pd=20.76u ps=41.36u
xmpren prep inn tailinput gnd sg13_lv_nmos w=20u l=0.13u ng=2 ad=3.8p as=6.8p pd=20.76u ps=41.36u
* the forced pair sees full CMOS levels and steers completely
xmfrcp prem frcp tailforce gnd sg13_lv_nmos w=10u l=0.13u ng=2 ad=1.9p as=3.4p pd=10.8u ps=21.4u
xmfrcn prep frcn tailforce gnd sg13_lv_nmos w=10u l=0.13u ng=2 ad=1.9p as=3.4p pd=10.8u ps=21.4u
xrprep vdd prep gnd rppd w=2u l=1.67u
xrpren vdd prem gnd rppd w=2u l=1.67u
* 2 mA each, eight times the bias diode
xmtailinput tailinput gateinput gnd gnd sg13_lv_nmos w=64u l=0.26u ng=2 ad=12.16p as=21.76p pd=64.76u ps=129.4u
xmtailforce tailforce gateforce gnd gnd sg13_lv_nmos w=64u l=0.26u ng=2 ad=12.16p as=21.76p pd=64.76u ps=129.4u

* FORCED BIT
* four times a minimum inverter, since at slow_hot a 2 um nmos took 0.2 ns to pull
* the force pair's gate and wires down
xmfrcinvp frcn frc vdd vdd sg13_lv_pmos w=16u l=0.13u ng=2 ad=3.04p as=5.44p pd=16.76u ps=33.36u
xmfrcinvn frcn frc gnd gnd sg13_lv_nmos w=8u l=0.13u ng=2 ad=1.52p as=2.72p pd=8.76u ps=17.36u
xmfrcbufp frcp frcn vdd vdd sg13_lv_pmos w=16u l=0.13u ng=2 ad=3.04p as=5.44p pd=16.76u ps=33.36u
xmfrcbufn frcp frcn gnd gnd sg13_lv_nmos w=8u l=0.13u ng=2 ad=1.52p as=2.72p pd=8.76u ps=17.36u

* OUTPUT HUB
* the hub carries the replica, so an output whose pull-down is off sits at the
* unit's Vbe plus degeneration and the core unit copies the replica current
* four 50/0.5 um units carry the 1 mA mid-code DAC current, which keeps the
* lvl node fast enough for a new trim code to settle within a clock cycle;
* the mirror fingers are 25 to 34 um tall, within reach of the well ties above and below
xmlvl lvl lvl vcc15 vcc15 sg13_hv_pmos w=200u l=0.5u ng=6 ad=38p as=48p pd=202.3u ps=269.5u
* 17 units into the hub, 4.25 mA at mid code
xmhub hub lvl vcc15 vcc15 sg13_hv_pmos w=850u l=0.5u ng=25 ad=166.6p as=166.6p pd=893.8u ps=893.8u
* replica of one core switch with its 50 ohm degeneration; takes 1.75 mA
xqreplica hub hub replicae gnd npn13G2 Nx=1
xrreplica replicae gnd gnd rppd w=4u l=0.5u
* holds the hub through output edges
xchub hub gnd cap_cmim w=26u l=26u

* OUTPUT LOADS
* 260 ohm keeps the low level 0.43 V below the high level at slow_hot, where the
* tail gives only 1.65 mA. With 220 ohm the off switch leaked tens of uA at 105 C,
* its upper device conducted at the carrier peaks to feed it, and that current
* turned the code-00 leakage 15 degrees away from what the neutralization cancels.
xrloadp hub out gnd rppd w=2u l=1.75u
xrloadn hub outb gnd rppd w=2u l=1.75u

* OUTPUT PAIR
* the on device works as a triode switch, so its tail sits below the output low
* level; 10 um keeps the drain load on the core's switch bases small
xmoutp outb prep tailout gnd sg13_lv_nmos w=10u l=0.13u ng=2 ad=1.9p as=3.4p pd=10.8u ps=21.4u
xmoutn out prem tailout gnd sg13_lv_nmos w=10u l=0.13u ng=2 ad=1.9p as=3.4p pd=10.8u ps=21.4u
xmtailout tailout bias gnd gnd sg13_lv_nmos w=80u l=0.26u ng=2 ad=15.2p as=27.2p pd=80.76u ps=161.4u

* TAIL BIAS
* one hub unit into a diode a tenth of the output tail, so the swing follows
* the trimmed current
xmbiasfeed bias lvl vcc15 vcc15 sg13_hv_pmos w=50u l=0.5u ng=2 ad=9.5p as=17p pd=50.76u ps=101.4u
xmbias bias bias gnd gnd sg13_lv_nmos w=8u l=0.26u ng=1 ad=2.72p as=2.72p pd=16.7u ps=16.7u
xcbias bias gnd cap_cmim w=10u l=10u

* SELECT
* sel = 1 moves the tail bias from the input pair to the forced pair
xmselinvp seln sel vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
xmselinvn seln sel gnd gnd sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
xmpassdatan bias seln gateinput gnd sg13_lv_nmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
xmpassdatap bias sel gateinput vdd sg13_lv_pmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
xmoffdata gateinput sel gnd gnd sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
xmpassforcen bias sel gateforce gnd sg13_lv_nmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
xmpassforcep bias seln gateforce vdd sg13_lv_pmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
xmoffforce gateforce seln gnd gnd sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u

.ends loira_cml
