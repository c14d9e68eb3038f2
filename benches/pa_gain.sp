* loira_pa level law over all 32 codes, and compression at 140 GHz where code 11 lands
.include cells/loira_leveldac.spice

.param carrier=140e9
* about -6 dBm at code 11 into 47.5 ohm, the core's drive at tt
.param drive=3.2m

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
vdrive drive_value 0 {drive}

* FOUR CHAINS
* The bits are set from the control section: chain a sweeps all codes, then the four
* chains run the carrier at the codes where code 11 lands in the -6 to +2 dBm window.
va4 a4 0 0
va3 a3 0 0
va2 a2 0 0
va1 a1 0 0
va0 a0 0 0
vb4 b4 0 0
vb3 b3 0 0
vb2 b2 0 0
vb1 b1 0 0
vb0 b0 0 0
vc4 c4 0 0
vc3 c3 0 0
vc2 c2 0 0
vc1 c1 0 0
vc0 c0 0 0
vd4 d4 0 0
vd3 d3 0 0
vd2 d2 0 0
vd1 d1 0 0
vd0 d0 0 0
xchaina a4 a3 a2 a1 a0 in_a out_a vcc25 vcc15 0 level_chain amplitude={drive}
xchainb b4 b3 b2 b1 b0 in_b out_b vcc25 vcc15 0 level_chain amplitude={drive}
xchainc c4 c3 c2 c1 c0 in_c out_c vcc25 vcc15 0 level_chain amplitude={drive}
xchaind d4 d3 d2 d1 d0 in_d out_d vcc25 vcc15 0 level_chain amplitude={drive}

* STARTING POINT
* Without it the operating point falls back on gmin stepping: the sg13_hv mirror
* diodes start from zero volts, where their model gives Newton no usable slope.
.nodeset v(xchaina.xbias.mirror_gate)={vcc15 - 0.95} v(xchaina.xbias.core_base)=0.8 v(xchaina.xbias.startup_sense)={vcc15}
.nodeset v(xchainb.xbias.mirror_gate)={vcc15 - 0.95} v(xchainb.xbias.core_base)=0.8 v(xchainb.xbias.startup_sense)={vcc15}
.nodeset v(xchainc.xbias.mirror_gate)={vcc15 - 0.95} v(xchainc.xbias.core_base)=0.8 v(xchainc.xbias.startup_sense)={vcc15}
.nodeset v(xchaind.xbias.mirror_gate)={vcc15 - 0.95} v(xchaind.xbias.core_base)=0.8 v(xchaind.xbias.startup_sense)={vcc15}
.nodeset v(xchaina.level)=0.85 v(xchaina.xlevel.pbias)=0.55 v(xchaina.xlevel.step_top)=0.78 v(xchaina.xlevel.step_bottom)=0.72 v(xchaina.xlevel.grow)=1.0 v(xchaina.vlevel)=0.6
.nodeset v(xchainb.level)=0.85 v(xchainb.xlevel.pbias)=0.55 v(xchainb.xlevel.step_top)=0.78 v(xchainb.xlevel.step_bottom)=0.72 v(xchainb.xlevel.grow)=1.0 v(xchainb.vlevel)=0.6
.nodeset v(xchainc.level)=0.85 v(xchainc.xlevel.pbias)=0.55 v(xchainc.xlevel.step_top)=0.78 v(xchainc.xlevel.step_bottom)=0.72 v(xchainc.xlevel.grow)=1.0 v(xchainc.vlevel)=0.6
.nodeset v(xchaind.level)=0.85 v(xchaind.xlevel.pbias)=0.55 v(xchaind.xlevel.step_top)=0.78 v(xchaind.xlevel.step_bottom)=0.72 v(xchaind.xlevel.grow)=1.0 v(xchaind.vlevel)=0.6

.control
set num_threads=1
op
setplot const
let high = op1.v(high)
let drive_db = 20*log10(op1.v(drive_value)/1e-3)

* SMALL-SIGNAL LEVEL LAW OVER ALL CODES
* output at 1 mA of core current, which is what the level loop sets, the operating
* power gain and the input resistance at in, code by code on chain a
setplot const
let output_dbm = vector(32)
let gain_db = vector(32)
let input_ohm = vector(32)
let vlevel_v = vector(32)
let code = 0
while code < 32
  let bit4 = floor(code/16)
  let bit3 = floor(code/8) - 2*floor(code/16)
  let bit2 = floor(code/4) - 2*floor(code/8)
  let bit1 = floor(code/2) - 2*floor(code/4)
  let bit0 = code - 2*floor(code/2)
  let value = bit4*high
  alter va4 dc = $&value
  let value = bit3*high
  alter va3 dc = $&value
  let value = bit2*high
  alter va2 dc = $&value
  let value = bit1*high
  alter va1 dc = $&value
  let value = bit0*high
  alter va0 dc = $&value
  ac lin 1 140G 140G
  let vin = v(in_a)
  let iin = i(v.xchaina.vsense)
  let power_out = 0.5*mag(v(out_a))^2/50
  let const.output_dbm[code] = 10*log10(power_out/1e-3)
  let const.gain_db[code] = 10*log10(power_out/(0.5*real(vin*conj(iin))))
  let const.input_ohm[code] = 1/real(iin/vin)
  setplot const
  let code = code + 1
end

* STEPS
let step_max = 0
let step_min = 100
let index = 0
while index < 31
  let step = output_dbm[index + 1] - output_dbm[index]
  if step > step_max
    let step_max = step
  end
  if step < step_min
    let step_min = step
  end
  let index = index + 1
end
let level_range_db = output_dbm[31] - output_dbm[0]
let input_min = vecmin(input_ohm)
let input_max = vecmax(input_ohm)
let output_code0 = output_dbm[0]
let output_code16 = output_dbm[16]
let output_code31 = output_dbm[31]
let gain_code0 = gain_db[0]
let gain_code16 = gain_db[16]
let gain_code31 = gain_db[31]
let input_code0 = input_ohm[0]
let input_code16 = input_ohm[16]
let input_code31 = input_ohm[31]
echo "level_range_db = $&level_range_db"
echo "level_step_max_db = $&step_max"
echo "level_step_min_db = $&step_min"
echo "output_per_ma_code0_dbm = $&output_code0"
echo "output_per_ma_code16_dbm = $&output_code16"
echo "output_per_ma_code31_dbm = $&output_code31"
echo "gain_code0_db = $&gain_code0"
echo "gain_code16_db = $&gain_code16"
echo "gain_code31_db = $&gain_code31"
echo "input_code0_ohm = $&input_code0"
echo "input_code16_ohm = $&input_code16"
echo "input_code31_ohm = $&input_code31"
echo "input_min_ohm = $&input_min"
echo "input_max_ohm = $&input_max"

* CODES FOR THE CARRIER RUN
* code 31, and the highest, lowest and a middle code whose small-signal output at the
* drive lies between -6 and +2 dBm
let window_high = -1
let window_low = -1
let index = 0
while index < 32
  let level_dbm = output_dbm[index] + drive_db
  if level_dbm >= -6
    if level_dbm <= 2
      if window_low < 0
        let window_low = index
      end
      let window_high = index
    end
  end
  let index = index + 1
end
if window_low < 0
  let window_low = 0
  let window_high = 0
end
let window_middle = floor((window_low + window_high)/2)
let run_code = vector(4)
let run_code[0] = 31
let run_code[1] = window_high
let run_code[2] = window_middle
let run_code[3] = window_low
echo "window_low_code = $&window_low"
echo "window_high_code = $&window_high"

* SET THE FOUR CHAINS
let chain = 0
while chain < 4
  let code = run_code[chain]
  let bit4 = floor(code/16)
  let bit3 = floor(code/8) - 2*floor(code/16)
  let bit2 = floor(code/4) - 2*floor(code/8)
  let bit1 = floor(code/2) - 2*floor(code/4)
  let bit0 = code - 2*floor(code/2)
  if chain eq 0
    let value = bit4*high
    alter va4 dc = $&value
    let value = bit3*high
    alter va3 dc = $&value
    let value = bit2*high
    alter va2 dc = $&value
    let value = bit1*high
    alter va1 dc = $&value
    let value = bit0*high
    alter va0 dc = $&value
  end
  if chain eq 1
    let value = bit4*high
    alter vb4 dc = $&value
    let value = bit3*high
    alter vb3 dc = $&value
    let value = bit2*high
    alter vb2 dc = $&value
    let value = bit1*high
    alter vb1 dc = $&value
    let value = bit0*high
    alter vb0 dc = $&value
  end
  if chain eq 2
    let value = bit4*high
    alter vc4 dc = $&value
    let value = bit3*high
    alter vc3 dc = $&value
    let value = bit2*high
    alter vc2 dc = $&value
    let value = bit1*high
    alter vc1 dc = $&value
    let value = bit0*high
    alter vc0 dc = $&value
  end
  if chain eq 3
    let value = bit4*high
    alter vd4 dc = $&value
    let value = bit3*high
    alter vd3 dc = $&value
    let value = bit2*high
    alter vd2 dc = $&value
    let value = bit1*high
    alter vd1 dc = $&value
    let value = bit0*high
    alter vd0 dc = $&value
  end
  let chain = chain + 1
end

* OPERATING POINT AND STAGE CURRENTS
op
let stage1_ma = @q.xchaina.xamplifier.xq1.qnpn13g2[ic]*1e3
let stage2_ma = @q.xchaina.xamplifier.xq2.qnpn13g2[ic]*1e3
echo "stage1_ma = $&stage1_ma"
echo "stage2_ma = $&stage2_ma"
setplot const

* CARRIER RUN
* 96 points a cycle; whole cycles hold whole numbers of points
set settle_cycles = 24
set cycles = 6
let tstep = 1/140e9/96
let tstop = 1/140e9*($settle_cycles + $cycles)
tran $&tstep $&tstop 0 $&tstep
linearize v(out_a) v(out_b) v(out_c) v(out_d)

* FOURIER AT 140 GHZ OVER WHOLE CYCLES
let period = 1/140e9
let first = $settle_cycles*96
let last = ($settle_cycles + $cycles)*96 - 1
let phase = 2*pi*time[first,last]/period
let c = cos(phase)
let s = sin(phase)
let pout = vector(4)
let vout_c = 2*mean(v(out_a)[first,last]*c)
let vout_s = 2*mean(v(out_a)[first,last]*s)
let pout[0] = 10*log10(0.5*(vout_c^2 + vout_s^2)/50/1e-3)
let vout_c = 2*mean(v(out_b)[first,last]*c)
let vout_s = 2*mean(v(out_b)[first,last]*s)
let pout[1] = 10*log10(0.5*(vout_c^2 + vout_s^2)/50/1e-3)
let vout_c = 2*mean(v(out_c)[first,last]*c)
let vout_s = 2*mean(v(out_c)[first,last]*s)
let pout[2] = 10*log10(0.5*(vout_c^2 + vout_s^2)/50/1e-3)
let vout_c = 2*mean(v(out_d)[first,last]*c)
let vout_s = 2*mean(v(out_d)[first,last]*s)
let pout[3] = 10*log10(0.5*(vout_c^2 + vout_s^2)/50/1e-3)

* COMPRESSION
* read on output per unit of core current, which is what the level spacing sees;
* positive is compression, negative expansion
let compression = vector(4)
let worst = 0
let chain = 0
while chain < 4
  let code = run_code[chain]
  let compression[chain] = const.output_dbm[code] + const.drive_db - pout[chain]
  if chain > 0
    if abs(compression[chain]) > abs(worst)
      let worst = compression[chain]
    end
  end
  let chain = chain + 1
end
let rfout_top = pout[0]
let compression_top = compression[0]
let compression_high = compression[1]
let compression_middle = compression[2]
let compression_low = compression[3]
let rfout_high = pout[1]
let rfout_low = pout[3]
echo "rfout_code31_dbm = $&rfout_top"
echo "compression_code31_db = $&compression_top"
echo "rfout_window_high_dbm = $&rfout_high"
echo "rfout_window_low_dbm = $&rfout_low"
echo "compression_window_high_db = $&compression_high"
echo "compression_window_middle_db = $&compression_middle"
echo "compression_window_low_db = $&compression_low"
echo "compression_db = $&worst"
.endc
.end
