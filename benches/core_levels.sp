Loira transmitter core levels into the amplifier input
.include cells/loira_txcore.spice
* the blocks around the core, which a configuration that lists them replaces
.include cells/loira_lo.spice
.include cells/loira_bias.spice
.include cells/loira_leveldac.spice
.include cells/loira_pa.spice
.param b1=0 b0=0

* SUPPLIES
vcc25 vcc25 0 {vcc25}
vcc15 vcc15 0 {vcc15}
vdd vdd 0 {vdd}

* CARRIER
vlo loemf 0 dc 0 sin(0 0.6325 140g)
rlo loemf lo 50
xlo lo lop lon 0 loira_lo

* DATA
vd1p d1pemf 0 {1.2 + 0.3 * (2 * b1 - 1)}
rd1p d1pemf d1p 50
vd1n d1nemf 0 {1.2 - 0.3 * (2 * b1 - 1)}
rd1n d1nemf d1n 50
vd0p d0pemf 0 {1.2 + 0.3 * (2 * b0 - 1)}
rd0p d0pemf d0p 50
vd0n d0nemf 0 {1.2 - 0.3 * (2 * b0 - 1)}
rd0n d0nemf d0n 50

* CORE
* the MSB and LSB DACs at mid code, drivers in mission mode
xtxcore lop lon d1p d1n d0p d0n 0 0 0 vdd 0 0 0 0 irefmsb ireflsb core dump vbias vcc25 vcc15 vdd 0 loira_txcore
xbias irefmsb idet ireflsb ireflevel vspan vcc15 0 loira_bias

* AMPLIFIER
xleveldac vdd 0 0 0 0 ireflevel vlevel vcc15 0 loira_leveldac
xpa core dump vlevel rfout vcc25 vcc15 0 loira_pa
rload rfout 0 50

* BIAS REFERENCE START
.nodeset v(xbias.mirror_gate)={vcc15 - 0.95} v(xbias.core_base)=0.8 v(xbias.startup_sense)={vcc15}
* Vbb, near 0.78 vcc25 at every corner; without it the operating point at slow_hot
* failed at the Vbb stack's diodes once the LSB middle-node capacitor was missing
.nodeset v(vbias)={0.78 * vcc25}

* trapezoidal integration keeps the carrier's amplitude at a 0.3 ps step; with KLU
* the operating point of one mismatch sample at code 11 failed
.options method=trap reltol=1e-3

.control
set num_threads=1
* the core node settles within 0.1% of its level by 80 ps, so 160 ps leaves ten
* settled carrier cycles for the post step
save v(core) v(lop) v(lon)
foreach code 00 01 10 11
  if $code = 00
    alterparam b1 = 0
    alterparam b0 = 0
  end
  if $code = 01
    alterparam b1 = 0
    alterparam b0 = 1
  end
  if $code = 10
    alterparam b1 = 1
    alterparam b0 = 0
  end
  if $code = 11
    alterparam b1 = 1
    alterparam b0 = 1
  end
  reset
  tran 0.3p 160p 0 0.3p
  wrdata core{$code}.txt v(core) v(lop) v(lon)
  destroy all
end
.endc
.end
