.subckt loira_lo lo lop lon gnd

* INPUT PAD
* 0.5 dB T pad; it keeps a resistive input if the balun detunes
xrpadin lo padmid gnd rsil w=10u l=0.77u
xrpadshunt padmid gnd gnd rppd w=1u l=3.1u
xrpadout padmid pad gnd rsil w=10u l=0.77u

* LATTICE BALUN
* The arms are about 42 ohm for the 25 ohm swamp beside the 45 to 150 ohm that the
* bases present over the corners. LO+ reaches about 135 mV peak, where the units give
* 4 to 5 dB more carrier than at 65 mV while the carrier feedthrough still cancels.

* LO+ arm, series L then shunt C
xcblockp pad blockp cap_cmim w=20u l=20u
* 30 pH, Q = 15 (1.76 ohm)
lplus blockp plusi 30p
rplus plusi lop 1.76
* minimum capacitor; the bases give the rest of the arm's capacitance
xcplus lop gnd cap_cmim w=1.14u l=1.14u

* LO- arm, series C then shunt L
xcminus pad lon cap_cmim w=4.5u l=4.5u
* 35 pH, Q = 15 (2.05 ohm)
lminus lon minusi 35p
rminus minusi gnd 2.05

* LOADS
* 25 ohm swamp on LO+, AC coupled because LO+ carries Vbb; it holds the arm's
* load steady while the bases' real part moves threefold over the corners
xrloadp lop loadp gnd rsil w=10u l=31u
xcloadp loadp gnd cap_cmim w=20u l=20u
* 6 ohm sets LO- near a third of LO+, which the neutralizing capacitors need
xrloadm lon gnd gnd rsil w=10u l=7.3u

* WIRE ESTIMATES
cwpad pad gnd 4f
cwlop lop gnd 4f
cwlon lon gnd 3f
.ends loira_lo
