.subckt loira_lo lo lop lon gnd

* INPUT PAD
* 0.5 dB T pad; it keeps a resistive input if the balun detunes
xrpadin lo padmid gnd rsil w=10u l=0.84u
xrpadshunt padmid gnd gnd rppd w=1u l=2.07u
xrpadout padmid pad gnd rsil w=10u l=0.84u

* LO+ ARM
* 53 fF series; with the shunt inductor LO+ leads the input by about 30 degrees and
* reaches about 135 mV peak
xcplus pad lop cap_cmim w=5.8u l=5.8u
* 30 pH, Q = 15 (1.76 ohm), tunes out most of the bases' capacitance; to ground through
* a DC block, because LO+ carries Vbb
lplus lop plusi 30p
rplus plusi plusblock 1.76
xcblockp plusblock gnd cap_cmim w=20u l=20u
* 35 ohm swamp, AC coupled; it holds the arm's load steady while the bases' real part
* moves over the corners and between codes
xrloadp lop loadp gnd rsil w=10u l=48.7u
xcloadp loadp gnd cap_cmim w=20u l=20u

* LO- ARM
* The series inductor puts LO- about 150 degrees behind the input, 176 degrees from LO+.
* The ratio of LO- to LO+ moves a third as much over the corners as with the lattice,
* whose LO- arm rode on the product of a cap_cmim and an rsil load.
* 53 pH, Q = 15 (3.11 ohm)
lminus pad minusi 53p
rminus minusi lon 3.11
* 45 fF and 19 ohm set LO- near 0.75 of LO+, which the 2.2 fF neutralizing capacitors
* need; rppd, because an rsil load moved LO- by 20% over the corners with its
* temperature coefficient
xcminus lon gnd cap_cmim w=5.4u l=5.4u
xrloadm lon gnd gnd rppd w=11.4u l=0.57u

* WIRE ESTIMATES
cwpad pad gnd 4f
cwlop lop gnd 4f
cwlon lon gnd 3f
.ends loira_lo
