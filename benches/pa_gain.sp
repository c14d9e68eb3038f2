* loira_pa gain and compression at 140 GHz

* CORE STAND-IN
* the stacked units are a 140 GHz current source with 22 fF of collector capacitance
.param carrier=140e9
.param drive=2m
icore core 0 dc 0 sin(0 {drive} {carrier})
ccore core 0 22f
vsense core in 0
xamplifier in dump out vcc25 vcc15 0 loira_pa
rload out 0 50
vsupply25 vcc25 0 {vcc25}
vsupply15 vcc15 0 {vcc15}

* SAME AT 20 DB LESS DRIVE
icore_small core_small 0 dc 0 sin(0 {drive/10} {carrier})
ccore_small core_small 0 22f
vsense_small core_small in_small 0
xamplifier_small in_small dump_small out_small vcc25_small vcc15_small 0 loira_pa
rload_small out_small 0 50
vsupply25_small vcc25_small 0 {vcc25}
vsupply15_small vcc15_small 0 {vcc15}

* SAME WITH NO DRIVE
ccore_idle in_idle 0 22f
xamplifier_idle in_idle dump_idle out_idle vcc25_idle vcc15_idle 0 loira_pa
rload_idle out_idle 0 50
vsupply25_idle vcc25_idle 0 {vcc25}
vsupply15_idle vcc15_idle 0 {vcc15}

.control
set num_threads=1

* CARRIER RUN
* the step is 1/144 of a carrier cycle so whole cycles hold whole numbers of points
set settle_cycles = 80
set cycles = 20
let step = 1/140e9/144
let stop = 1/140e9*($settle_cycles + $cycles)
tran $&step $&stop 0 $&step
linearize v(in) i(vsense) v(out) v(in_small) i(vsense_small) v(out_small) i(vsupply15) i(vsupply15_idle) i(vsupply25_idle) v(xamplifier_idle.collector1) v(xamplifier_idle.collector2) v(xamplifier_idle.bias1) v(xamplifier_idle.bias2)

* FOURIER AT 140 GHZ OVER WHOLE CYCLES
let period = 1/140e9
let first = $settle_cycles*144
let last = ($settle_cycles + $cycles)*144 - 1
let phase = 2*pi*time[first,last]/period
let c = cos(phase)
let s = sin(phase)
let vin_c = 2*mean(v(in)[first,last]*c)
let vin_s = 2*mean(v(in)[first,last]*s)
let iin_c = 2*mean(i(vsense)[first,last]*c)
let iin_s = 2*mean(i(vsense)[first,last]*s)
let vout_c = 2*mean(v(out)[first,last]*c)
let vout_s = 2*mean(v(out)[first,last]*s)
let vins_c = 2*mean(v(in_small)[first,last]*c)
let vins_s = 2*mean(v(in_small)[first,last]*s)
let iins_c = 2*mean(i(vsense_small)[first,last]*c)
let iins_s = 2*mean(i(vsense_small)[first,last]*s)
let vouts_c = 2*mean(v(out_small)[first,last]*c)
let vouts_s = 2*mean(v(out_small)[first,last]*s)

* POWERS
let pin_w = 0.5*(vin_c*iin_c + vin_s*iin_s)
let pout_w = 0.5*(vout_c^2 + vout_s^2)/50
let pin_small_w = 0.5*(vins_c*iins_c + vins_s*iins_s)
let pout_small_w = 0.5*(vouts_c^2 + vouts_s^2)/50
let pin_dbm = 10*log10(pin_w/1e-3)
let pout_dbm = 10*log10(pout_w/1e-3)
let gain_db = pout_dbm - pin_dbm
let pout_small_dbm = 10*log10(pout_small_w/1e-3)
let gain_small_db = pout_small_dbm - 10*log10(pin_small_w/1e-3)
* compression is read on output per unit of core current, which is what the level spacing sees
let compression_db = pout_small_dbm + 20 - pout_dbm

* SUPPLY CURRENTS AND COLLECTOR VOLTAGES
* idle figures come from the undriven copy after settling, not from an operating point
let icc15_ma = -mean(i(vsupply15_idle)[first,last])*1e3
let icc25_ma = -mean(i(vsupply25_idle)[first,last])*1e3
let icc15_drive_ma = -mean(i(vsupply15)[first,last])*1e3
let vce_list = vector(4)
let vce_list[0] = mean(v(xamplifier_idle.collector1)[first,last])
let vce_list[1] = mean(v(xamplifier_idle.collector2)[first,last])
let vce_list[2] = mean(v(xamplifier_idle.bias1)[first,last])
let vce_list[3] = mean(v(xamplifier_idle.bias2)[first,last])
let vce_max_v = vecmax(vce_list)
echo "pin_dbm = $&pin_dbm"
echo "pout_dbm = $&pout_dbm"
echo "gain_db = $&gain_db"
echo "gain_small_db = $&gain_small_db"
echo "compression_db = $&compression_db"
echo "icc15_ma = $&icc15_ma"
echo "icc25_ma = $&icc25_ma"
echo "icc15_drive_ma = $&icc15_drive_ma"
echo "vce_max_v = $&vce_max_v"
.endc
.end
