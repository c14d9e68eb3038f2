* loira_pa small-signal stability from 1 to 300 GHz at level codes 0, 16 and 31
.include cells/loira_leveldac.spice

* SUPPLIES
vsupply25 vcc25 0 {vcc25}
vsupply15 vcc15 0 {vcc15}

* CODE 0
* each amplifier has its own reference and level DAC, so one operating point serves both
xbias_low core_low det_low dac_low level_low span_low vcc15 0 loira_bias
vcore_low core_low 0 0.8
vdet_low det_low 0 0.8
vdac_low dac_low 0 0.6
xlevel_low 0 0 0 0 0 level_low vlevel_low vcc15 0 loira_leveldac
xamplifier_low in_low dump_low vlevel_low out_low vcc25 vcc15 0 loira_pa

* CODE 16
xbias_middle core_middle det_middle dac_middle level_middle span_middle vcc15 0 loira_bias
vcore_middle core_middle 0 0.8
vdet_middle det_middle 0 0.8
vdac_middle dac_middle 0 0.6
xlevel_middle bits 0 0 0 0 level_middle vlevel_middle vcc15 0 loira_leveldac
xamplifier_middle in_middle dump_middle vlevel_middle out_middle vcc25 vcc15 0 loira_pa

* CODE 31
xbias_top core_top det_top dac_top level_top span_top vcc15 0 loira_bias
vcore_top core_top 0 0.8
vdet_top det_top 0 0.8
vdac_top dac_top 0 0.6
vbits bits 0 {vdd}
xlevel_top bits bits bits bits bits level_top vlevel_top vcc15 0 loira_leveldac
xamplifier_top in_top dump_top vlevel_top out_top vcc25 vcc15 0 loira_pa

* PORTS
* ports 1 and 3 hold vcc25 so the core load chokes carry no DC through them
vport1 in_low 0 dc {vcc25} ac 1 portnum 1 z0 50
vport2 out_low 0 dc 0 ac 1 portnum 2 z0 50
vport3 in_top 0 dc {vcc25} ac 1 portnum 3 z0 50
vport4 out_top 0 dc 0 ac 1 portnum 4 z0 50
vport5 in_middle 0 dc {vcc25} ac 1 portnum 5 z0 50
vport6 out_middle 0 dc 0 ac 1 portnum 6 z0 50

* STARTING POINT
* Without it the operating point falls back on gmin stepping: the sg13_hv mirror
* diodes start from zero volts, where their model gives Newton no usable slope.
.nodeset v(xbias_low.mirror_gate)={vcc15 - 0.95} v(xbias_low.core_base)=0.8 v(xbias_low.startup_sense)={vcc15}
.nodeset v(xbias_middle.mirror_gate)={vcc15 - 0.95} v(xbias_middle.core_base)=0.8 v(xbias_middle.startup_sense)={vcc15}
.nodeset v(xbias_top.mirror_gate)={vcc15 - 0.95} v(xbias_top.core_base)=0.8 v(xbias_top.startup_sense)={vcc15}
.nodeset v(level_low)=0.85 v(xlevel_low.pbias)=0.55 v(xlevel_low.step_top)=0.78 v(xlevel_low.step_bottom)=0.72 v(xlevel_low.grow)=1.0 v(vlevel_low)=0.6
.nodeset v(level_middle)=0.85 v(xlevel_middle.pbias)=0.55 v(xlevel_middle.step_top)=0.78 v(xlevel_middle.step_bottom)=0.72 v(xlevel_middle.grow)=1.0 v(vlevel_middle)=0.6
.nodeset v(level_top)=0.85 v(xlevel_top.pbias)=0.55 v(xlevel_top.step_top)=0.78 v(xlevel_top.step_bottom)=0.72 v(xlevel_top.grow)=1.0 v(vlevel_top)=0.6

.control
set num_threads=1
sp lin 599 1G 300G

* EDWARDS-SINSKY MU OF EACH AMPLIFIER
let delta_low = S_1_1*S_2_2 - S_1_2*S_2_1
let cross_real_low = real(S_2_2) - (real(delta_low)*real(S_1_1) + imag(delta_low)*imag(S_1_1))
let cross_imag_low = imag(S_2_2) - (imag(delta_low)*real(S_1_1) - real(delta_low)*imag(S_1_1))
let mu_low = real((1 - mag(S_1_1)^2) / (sqrt(cross_real_low^2 + cross_imag_low^2) + mag(S_1_2*S_2_1)))
let delta_top = S_3_3*S_4_4 - S_3_4*S_4_3
let cross_real_top = real(S_4_4) - (real(delta_top)*real(S_3_3) + imag(delta_top)*imag(S_3_3))
let cross_imag_top = imag(S_4_4) - (imag(delta_top)*real(S_3_3) - real(delta_top)*imag(S_3_3))
let mu_top = real((1 - mag(S_3_3)^2) / (sqrt(cross_real_top^2 + cross_imag_top^2) + mag(S_3_4*S_4_3)))
let delta_middle = S_5_5*S_6_6 - S_5_6*S_6_5
let cross_real_middle = real(S_6_6) - (real(delta_middle)*real(S_5_5) + imag(delta_middle)*imag(S_5_5))
let cross_imag_middle = imag(S_6_6) - (imag(delta_middle)*real(S_5_5) - real(delta_middle)*imag(S_5_5))
let mu_middle = real((1 - mag(S_5_5)^2) / (sqrt(cross_real_middle^2 + cross_imag_middle^2) + mag(S_5_6*S_6_5)))

* LEAST MU AND THE CARRIER POINT
let mu_low_least = vecmin(mu_low)
let mu_top_least = vecmin(mu_top)
let mu_middle_least = vecmin(mu_middle)
let mu_least = mu_low_least
if mu_top_least < mu_least
  let mu_least = mu_top_least
end
if mu_middle_least < mu_least
  let mu_least = mu_middle_least
end
let hertz = real(frequency)
let index = 0
let least_index = 0
let carrier_index = 0
while index < length(hertz)
  if mu_low[index] <= mu_least
    let least_index = index
  end
  if mu_top[index] <= mu_least
    let least_index = index
  end
  if mu_middle[index] <= mu_least
    let least_index = index
  end
  if abs(hertz[index] - 140e9) < abs(hertz[carrier_index] - 140e9)
    let carrier_index = index
  end
  let index = index + 1
end
let mu_frequency = hertz[least_index]/1e9

* GAIN AND INPUT AT 140 GHZ
* operating power gain into 50 ohm, and the input with the 22 fF of the core collectors
let carrier_ghz = hertz[carrier_index]/1e9
let s11 = S_3_3[carrier_index]
let s21 = S_4_3[carrier_index]
let gain_top = 10*log10(mag(s21)^2/(1 - mag(s11)^2))
let admittance = (1 - s11)/(1 + s11)/50
let resistance_top = 1/real(admittance)
let reactive_ratio_top = (imag(admittance) + 2*pi*hertz[carrier_index]*22e-15)/real(admittance)
let s11 = S_1_1[carrier_index]
let s21 = S_2_1[carrier_index]
let gain_low = 10*log10(mag(s21)^2/(1 - mag(s11)^2))
let admittance = (1 - s11)/(1 + s11)/50
let resistance_low = 1/real(admittance)
let reactive_ratio_low = (imag(admittance) + 2*pi*hertz[carrier_index]*22e-15)/real(admittance)
let resistance_shift = resistance_low - resistance_top

echo "mu_min = $&mu_least"
echo "mu_min_frequency_ghz = $&mu_frequency"
echo "mu_min_code0 = $&mu_low_least"
echo "mu_min_code16 = $&mu_middle_least"
echo "mu_min_code31 = $&mu_top_least"
echo "sp_carrier_ghz = $&carrier_ghz"
echo "sp_gain_db = $&gain_top"
echo "sp_gain_code0_db = $&gain_low"
echo "sp_input_ohm = $&resistance_top"
echo "sp_input_code0_ohm = $&resistance_low"
echo "sp_input_shift_ohm = $&resistance_shift"
echo "sp_input_b_over_g = $&reactive_ratio_top"
echo "sp_input_code0_b_over_g = $&reactive_ratio_low"
.endc
.end
