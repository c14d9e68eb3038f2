.subckt loira_lo lo lop lon gnd

* INPUT PAD
* 0.5 dB T pad; it keeps a resistive input if the balun detunes, and costs
* little of the drive the slow_hot corner needs
xrpadin lo padmid gnd rsil w=10u l=0.77u
xrpadshunt padmid gnd gnd rppd w=1u l=3.1u
xrpadout padmid pad gnd rsil w=10u l=0.77u

* LATTICE BALUN
* designed at X = 18 ohm with 4 to 5.5 ohm loads for a 30 to 50 ohm input and a
* 2 to 3 ohm source at the bases, then trimmed with the core attached

* LO+ arm, series L then shunt C
xcblockp pad blockp cap_cmim w=20u l=20u
* 20 pH with the DC block's 1.9 ohm, Q = 15 (1.3 ohm)
lplus blockp plusi 20p
rplus plusi lop 1.3
* bases give 57 fF of the 63 fF arm capacitance
xcplus lop gnd cap_cmim w=2u l=2u

* LO- arm, series C then shunt L
xcminus pad lon cap_cmim w=7.5u l=7.5u
* 45 pH against the 19 fF of the neutralizing paths, Q = 15 (2.6 ohm)
lminus lon minusi 45p
rminus minusi gnd 2.6

* LOADS
* 6.2 ohm beside the 47 ohm of the bases, AC coupled because LO+ carries Vbb;
* the arm then runs at 5.5 ohm, 0.5 dB short of a match but 1 dB more drive
xrloadp lop loadp gnd rsil w=10u l=7.6u
xcloadp loadp gnd cap_cmim w=20u l=20u
* 3.1 ohm sets LO- below LO+, which matches the 2.1 fF minimum neutralizing
* capacitor to the upper device's Cbc; trimmed for the least code-00 output
* at tt and slow_hot together
xrloadm lon gnd gnd rsil w=10u l=3.2u

* WIRE ESTIMATES
cwpad pad gnd 4f
cwlop lop gnd 4f
cwlon lon gnd 3f
.ends loira_lo
