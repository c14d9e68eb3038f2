* loira_pa small-signal stability from 1 to 300 GHz

* PORTS
* port 1 holds vcc25 so the core load choke carries no DC through it
vport1 in 0 dc {vcc25} ac 1 portnum 1 z0 50
vport2 out 0 dc 0 ac 1 portnum 2 z0 50

* SUPPLIES
vsupply25 vcc25 0 {vcc25}
vsupply15 vcc15 0 {vcc15}

xamplifier in dump out vcc25 vcc15 0 loira_pa

.control
set num_threads=1
sp lin 599 1G 300G

* EDWARDS-SINSKY MU
let delta = S_1_1*S_2_2 - S_1_2*S_2_1
let cross_real = real(S_2_2) - (real(delta)*real(S_1_1) + imag(delta)*imag(S_1_1))
let cross_imag = imag(S_2_2) - (imag(delta)*real(S_1_1) - real(delta)*imag(S_1_1))
let mu = real((1 - mag(S_1_1)^2) / (sqrt(cross_real^2 + cross_imag^2) + mag(S_1_2*S_2_1)))

* LEAST MU AND THE CARRIER POINT
let mu_least = vecmin(mu)
let hertz = real(frequency)
let index = 0
let least_index = 0
let carrier_index = 0
while index < length(mu)
  if mu[index] <= mu_least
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
let s11 = S_1_1[carrier_index]
let s21 = S_2_1[carrier_index]
let gain = 10*log10(mag(s21)^2/(1 - mag(s11)^2))
let admittance = (1 - s11)/(1 + s11)/50
let conductance = real(admittance)
let susceptance = imag(admittance) + 2*pi*hertz[carrier_index]*22e-15
let resistance = 1/conductance
let reactive_ratio = susceptance/conductance
let carrier_ghz = hertz[carrier_index]/1e9

echo "mu_min = $&mu_least"
echo "mu_min_frequency_ghz = $&mu_frequency"
echo "sp_carrier_ghz = $&carrier_ghz"
echo "sp_gain_db = $&gain"
echo "sp_input_ohm = $&resistance"
echo "sp_input_b_over_g = $&reactive_ratio"
.endc
.end
