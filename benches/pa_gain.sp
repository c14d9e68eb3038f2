* loira_pa gain and compression at 140 GHz at level codes 0, 16 and 31
.include cells/loira_leveldac.spice

.param carrier=140e9
.param drive=2m

* LEVEL CHAIN
* reference, level DAC and amplifier, driven by the core stand-in: the stacked units
* are a 140 GHz current source with 22 fF of collector capacitance
.subckt level_chain l4 l3 l2 l1 l0 in out vcc25 vcc15 gnd amplitude=0
xbias core det dac level span vcc15 gnd loira_bias
vcore core gnd 0.8
vdet det gnd 0.8
vdac dac gnd 0.6
xlevel l4 l3 l2 l1 l0 level vlevel vcc15 gnd loira_leveldac
icore source gnd dc 0 ac 1m sin(0 {amplitude} {carrier})
csource source gnd 22f
vsense source in 0
xamplifier in dump vlevel out vcc25 vcc15 gnd loira_pa
rload out gnd 50
.ends level_chain

* SUPPLIES
vsupply25 vcc25 0 {vcc25}
vsupply15 vcc15 0 {vcc15}
vhigh high 0 {vdd}

* CODES 0, 16 AND 31 AT THE CORE STAND-IN DRIVE
xdrive0 0 0 0 0 0 drive_in0 drive_out0 vcc25 vcc15 0 level_chain amplitude={drive}
xdrive16 high 0 0 0 0 drive_in16 drive_out16 vcc25 vcc15 0 level_chain amplitude={drive}
xdrive31 high high high high high drive_in31 drive_out31 vcc25 vcc15 0 level_chain amplitude={drive}

.control
set num_threads=1

* OPERATING POINT AND STAGE CURRENTS
op
let stage1_code0_ma = @q.xdrive0.xamplifier.xq1.qnpn13g2[ic]*1e3
let stage1_code16_ma = @q.xdrive16.xamplifier.xq1.qnpn13g2[ic]*1e3
let stage1_code31_ma = @q.xdrive31.xamplifier.xq1.qnpn13g2[ic]*1e3
let stage2_ma = @q.xdrive31.xamplifier.xq2.qnpn13g2[ic]*1e3
echo "stage1_code0_ma = $&stage1_code0_ma"
echo "stage1_code16_ma = $&stage1_code16_ma"
echo "stage1_code31_ma = $&stage1_code31_ma"
echo "stage2_ma = $&stage2_ma"

* SMALL-SIGNAL GAIN AT 140 GHZ
* operating power gain, and output at 1 mA of core current, 6 dB below the stand-in's 2 mA
ac lin 1 140G 140G
let vin = v(drive_in0)
let iin = i(v.xdrive0.vsense)
let power_out = 0.5*mag(v(drive_out0))^2/50
let gain_code0 = 10*log10(power_out/(0.5*real(vin*conj(iin))))
let small_code0 = 10*log10(power_out/1e-3)
let input_code0 = 1/real(iin/vin)
let vin = v(drive_in16)
let iin = i(v.xdrive16.vsense)
let power_out = 0.5*mag(v(drive_out16))^2/50
let gain_code16 = 10*log10(power_out/(0.5*real(vin*conj(iin))))
let small_code16 = 10*log10(power_out/1e-3)
let input_code16 = 1/real(iin/vin)
let vin = v(drive_in31)
let iin = i(v.xdrive31.vsense)
let power_out = 0.5*mag(v(drive_out31))^2/50
let gain_code31 = 10*log10(power_out/(0.5*real(vin*conj(iin))))
let small_code31 = 10*log10(power_out/1e-3)
let input_code31 = 1/real(iin/vin)
let level_range_db = gain_code31 - gain_code0
echo "gain_code0_db = $&gain_code0"
echo "gain_code16_db = $&gain_code16"
echo "gain_code31_db = $&gain_code31"
echo "level_range_db = $&level_range_db"
echo "input_code0_ohm = $&input_code0"
echo "input_code31_ohm = $&input_code31"

* CARRIER RUN
* the step is 1/144 of a carrier cycle so whole cycles hold whole numbers of points
set settle_cycles = 40
set cycles = 8
let tstep = 1/140e9/144
let tstop = 1/140e9*($settle_cycles + $cycles)
tran $&tstep $&tstop 0 $&tstep
linearize v(drive_in0) i(v.xdrive0.vsense) v(drive_out0) v(drive_in16) i(v.xdrive16.vsense) v(drive_out16) v(drive_in31) i(v.xdrive31.vsense) v(drive_out31)

* FOURIER AT 140 GHZ OVER WHOLE CYCLES
let period = 1/140e9
let first = $settle_cycles*144
let last = ($settle_cycles + $cycles)*144 - 1
let phase = 2*pi*time[first,last]/period
let c = cos(phase)
let s = sin(phase)
let vin_c = 2*mean(v(drive_in0)[first,last]*c)
let vin_s = 2*mean(v(drive_in0)[first,last]*s)
let iin_c = 2*mean(i(v.xdrive0.vsense)[first,last]*c)
let iin_s = 2*mean(i(v.xdrive0.vsense)[first,last]*s)
let vout_c = 2*mean(v(drive_out0)[first,last]*c)
let vout_s = 2*mean(v(drive_out0)[first,last]*s)
let pin_dbm_0 = 10*log10(0.5*(vin_c*iin_c + vin_s*iin_s)/1e-3)
let pout_dbm_0 = 10*log10(0.5*(vout_c^2 + vout_s^2)/50/1e-3)
let vin_c = 2*mean(v(drive_in16)[first,last]*c)
let vin_s = 2*mean(v(drive_in16)[first,last]*s)
let iin_c = 2*mean(i(v.xdrive16.vsense)[first,last]*c)
let iin_s = 2*mean(i(v.xdrive16.vsense)[first,last]*s)
let vout_c = 2*mean(v(drive_out16)[first,last]*c)
let vout_s = 2*mean(v(drive_out16)[first,last]*s)
let pin_dbm_16 = 10*log10(0.5*(vin_c*iin_c + vin_s*iin_s)/1e-3)
let pout_dbm_16 = 10*log10(0.5*(vout_c^2 + vout_s^2)/50/1e-3)
let vin_c = 2*mean(v(drive_in31)[first,last]*c)
let vin_s = 2*mean(v(drive_in31)[first,last]*s)
let iin_c = 2*mean(i(v.xdrive31.vsense)[first,last]*c)
let iin_s = 2*mean(i(v.xdrive31.vsense)[first,last]*s)
let vout_c = 2*mean(v(drive_out31)[first,last]*c)
let vout_s = 2*mean(v(drive_out31)[first,last]*s)
let pin_dbm_31 = 10*log10(0.5*(vin_c*iin_c + vin_s*iin_s)/1e-3)
let pout_dbm_31 = 10*log10(0.5*(vout_c^2 + vout_s^2)/50/1e-3)

* COMPRESSION
* read on output per unit of core current, which is what the level spacing sees
let compression_code0_db = ac1.small_code0 + 20*log10(2) - pout_dbm_0
let compression_code16_db = ac1.small_code16 + 20*log10(2) - pout_dbm_16
let compression_code31_db = ac1.small_code31 + 20*log10(2) - pout_dbm_31
let gain_db = pout_dbm_31 - pin_dbm_31
echo "pin_dbm = $&pin_dbm_31"
echo "pout_dbm = $&pout_dbm_31"
echo "gain_db = $&gain_db"
echo "pout_code0_dbm = $&pout_dbm_0"
echo "pout_code16_dbm = $&pout_dbm_16"
echo "compression_code0_db = $&compression_code0_db"
echo "compression_code16_db = $&compression_code16_db"
echo "compression_code31_db = $&compression_code31_db"
.endc
.end
