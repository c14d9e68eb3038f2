loira_bias block bench

* DEVICE UNDER TEST
* The dc value sets the operating point run and the pwl sets the ramp from zero.
vcc vcc 0 dc {vcc15} pwl(0 0 1u {vcc15} 2u {vcc15})
xdut core_out det_out dac_out level_out span vcc 0 loira_bias
vprobe_core core_out core 0
vprobe_det det_out det 0
vprobe_dac dac_out dac 0

* NEXT STAGE STAND-INS
xload_core core core 0 0 sg13_lv_nmos w=4u l=1u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xload_dac dac dac 0 0 sg13_lv_nmos w=4u l=1u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xload_level level_out level_out 0 0 sg13_lv_nmos w=4u l=1u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
* the sampler's plate switch and its bottom plate
xload_span span 0 cap_cmim w=22.2u l=22.2u
xload_det det det det_emitter 0 npn13G2 Nx=1
xr_det det_emitter 0 0 rppd w=1u l=3.6u

* OUTPUT RESISTANCE COPIES
* Two more copies hold every output at 0.4 V and at 1.0 V.
vcc_low vcc_low 0 dc {vcc15}
xlow core_low det_low dac_low level_low span_low vcc_low 0 loira_bias
vlow_core core_low 0 0.4
vlow_det det_low 0 0.4
vlow_dac dac_low 0 0.4
vlow_level level_low 0 0.4
vcc_high vcc_high 0 dc {vcc15}
xhigh core_high det_high dac_high level_high span_high vcc_high 0 loira_bias
vhigh_core core_high 0 1.0
vhigh_det det_high 0 1.0
vhigh_dac dac_high 0 1.0
vhigh_level level_high 0 1.0

.options method=gear reltol=1e-4
.save v(core) v(det) v(dac) v(span) i(vcc) i(vprobe_core) i(vprobe_det) i(vprobe_dac)
+ i(vlow_core) i(vlow_det) i(vlow_dac) i(vhigh_core) i(vhigh_det) i(vhigh_dac)

.control
set num_threads=1

* OPERATING POINT
op
let op_core_ua = 1e6 * i(vprobe_core)
let op_dac_ua = 1e6 * i(vprobe_dac)
let op_det_ua = 1e6 * i(vprobe_det)
let op_vcc15_ua = -1e6 * i(vcc)
let core_low_ua = 1e6 * i(vlow_core)
let dac_low_ua = 1e6 * i(vlow_dac)
let det_low_ua = 1e6 * i(vlow_det)
let core_high_ua = 1e6 * i(vhigh_core)
let dac_high_ua = 1e6 * i(vhigh_dac)
let det_high_ua = 1e6 * i(vhigh_det)
let rout_core = 100 * abs(core_high_ua / core_low_ua - 1)
let rout_dac = 100 * abs(dac_high_ua / dac_low_ua - 1)
let rout_det = 100 * abs(det_high_ua / det_low_ua - 1)
let rout_error_pct = max(rout_core, max(rout_dac, rout_det))
let op_span = v(span)
let vspan_mv = 1e3 * op_span
print op_core_ua op_dac_ua op_det_ua op_vcc15_ua vspan_mv
let load_core_v = v(core)
let load_dac_v = v(dac)
let load_det_v = v(det)
print load_core_v load_dac_v load_det_v
print core_low_ua dac_low_ua det_low_ua core_high_ua dac_high_ua det_high_ua rout_error_pct

* RAMP FROM ZERO
* uic starts every node at zero; at slow_cold the transient's own operating point
* at zero supply does not converge with the span reference's diode in place
tran 2n 2u uic
let supply = -i(vcc)
meas tran ramp_core_a avg i(vprobe_core) from=1.9u to=2u
meas tran ramp_dac_a avg i(vprobe_dac) from=1.9u to=2u
meas tran ramp_det_a avg i(vprobe_det) from=1.9u to=2u
meas tran ramp_vcc15_a avg supply from=1.9u to=2u
meas tran ramp_span_v avg v(span) from=1.9u to=2u

* RAMP AGAINST OPERATING POINT
let error_core = abs(1e6 * ramp_core_a / op1.op_core_ua - 1)
let error_dac = abs(1e6 * ramp_dac_a / op1.op_dac_ua - 1)
let error_det = abs(1e6 * ramp_det_a / op1.op_det_ua - 1)
let error_span = abs(ramp_span_v / op1.op_span - 1)
let bias_error_pct = 100 * max(max(error_core, error_span), max(error_dac, error_det))
print bias_error_pct

* TIME TO 95 PERCENT
let settled = 0.95e-6 * op1.op_core_ua
meas tran ramp_settle_s when i(vprobe_core)=$&settled cross=1
.endc
.end
