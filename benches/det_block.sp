Loira detector block, envelope step from code 00 to code 11 at 140 GHz
.param a00=0.011 a11=0.355 fc=140e9 lift=1.048
.param tstep={40/fc}

* DETECTOR
xdut rf vdet ibias vcc15 0 loira_det

* SUPPLIES AND BIAS
vcc vcc15 0 {vcc15}
vvdd vdd 0 {vdd}
xbias core_out ibias dac_out level_out vspan vcc15 0 loira_bias
* the bias block's other outputs into diode loads like their own
xload_core core_out core_out 0 0 sg13_lv_nmos w=4u l=1u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xload_dac dac_out dac_out 0 0 sg13_lv_nmos w=4u l=1u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xload_level level_out level_out 0 0 sg13_lv_nmos w=4u l=1u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u

* RF SOURCE
* 50 ohm into the RFOUT node, which is loaded by 50 ohm; the tap takes a few percent
* of the node amplitude, so the source is lifted to land a00 and a11 (rf11_v prints
* what landed)
venv env 0 pwl(0 {a00} {tstep} {a00} {tstep+20p} {a11})
bsrc src 0 v={2*lift}*v(env)*sin({2*3.141592653589793*fc}*time)
rsrc src rf 50
rload rf 0 50

* SAMPLER AND COMPARATOR
* mission mode: sel and clamp low, so the input switch is open
xsampler vdet 0 0 0 0 0 0 0 vspan cmpp cmpn vdd 0 loira_sampler
xcmp cmpp cmpn 0 q vdd 0 loira_cmp

* OPERATING POINT
* The start-up loop of loira_bias and the sampler's floating nodes stop Newton at
* these tolerances. Nodesets near the running state, from a run at reltol 1e-4,
* put every block on its branch; the sampler's hold nodes are tied to its restore
* level by its own closed track switches while sel is low.
.nodeset v(xbias.mirror_gate)={vcc15 - 0.95} v(xbias.core_base)=0.8 v(xbias.startup_sense)={vcc15}
.nodeset v(ibias)=0.85 v(xdut.first_tail_base)=0.85 v(xdut.second_tail_base)=0.85

* Gear with a loose reltol moves the 11 level with the time step, trap with a tight one does not
.options method=trap reltol=1e-6 abstol=1e-15 vntol=1e-10
.control
set num_threads=1
* a loose operating point first; the tight one starts from it
option reltol=1e-3 vntol=1e-6 abstol=1e-12
op
option reltol=1e-6 vntol=1e-10 abstol=1e-15
save v(vdet) v(rf) i(vcc)
tran 0.05p 714.286p 0 0.1p

* LEVELS OVER WHOLE CARRIER CYCLES, 20 TO 40 AND 80 TO 100 PERIODS
meas tran vdet00 avg v(vdet) from=142.857p to=285.714p
meas tran vdet11 avg v(vdet) from=571.429p to=714.286p
meas tran ripple11_v pp v(vdet) from=642.857p to=714.286p
meas tran rf11_pp pp v(rf) from=642.857p to=714.286p
meas tran icc00_a avg i(vcc) from=142.857p to=285.714p
meas tran icc11_a avg i(vcc) from=571.429p to=714.286p
let span = vdet11 - vdet00

* EDGE
let v10 = vdet00 + 0.1*span
let v90 = vdet00 + 0.9*span
if span > 0
  meas tran t10 when v(vdet)=$&v10 rise=1 from=285.714p
  meas tran t90 when v(vdet)=$&v90 rise=1 from=285.714p
else
  meas tran t10 when v(vdet)=$&v10 fall=1 from=285.714p
  meas tran t90 when v(vdet)=$&v90 fall=1 from=285.714p
end

let rise = (t90 - t10)*1e12
let residue = 20*log10(abs(span)/(ripple11_v/2))
let span_mv = span*1e3
let a11_node = rf11_pp/2
let icc00_ma = -icc00_a*1e3
let icc11_ma = -icc11_a*1e3
echo rise_ps = $&rise
echo residue_db = $&residue
echo span_mv = $&span_mv
echo vdet00_v = $&vdet00
echo vdet11_v = $&vdet11
echo rf11_v = $&a11_node
echo icc00_ma = $&icc00_ma
echo icc11_ma = $&icc11_ma
.endc
.end
