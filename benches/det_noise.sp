Loira detector noise in the sampling band
* An estimate from .noise: ngspice transients carry no device noise.
xdut rf vdet ibias vcc15 0 loira_det
vcc vcc15 0 {vcc15}
vvdd vdd 0 {vdd}

* REFERENCE
xbias core_out ibias dac_out level_out vspan vcc15 0 loira_bias
xload_core core_out core_out 0 0 sg13_lv_nmos w=4u l=1u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xload_dac dac_out dac_out 0 0 sg13_lv_nmos w=4u l=1u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xload_level level_out level_out 0 0 sg13_lv_nmos w=4u l=1u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u

* INPUT
vsrc src 0 dc 0 ac 1
rsrc src rf 50
rload rf 0 50

* SAMPLER
* in calibration, sel high and every track switch open, so vdet sees the input
* switch, the coupling capacitor and the follower
xsampler vdet vdd 0 0 0 0 0 0 vspan cmpp cmpn vdd 0 loira_sampler
xcmp cmpp cmpn 0 q vdd 0 loira_cmp

.nodeset v(xbias.mirror_gate)={vcc15 - 0.95} v(xbias.core_base)=0.8 v(xbias.startup_sense)={vcc15}

.control
set num_threads=1
* noise below 0.25 GHz is nearly the same in the three samples of one bit, which lie
* within 3 ns, and the track switches and hold capacitors close the band near 1.6 GHz
noise v(vdet) vsrc lin 200 0.25e9 1.6e9
let sample_noise_mv = 1e3 * onoise_total
echo "sample_noise_mv = $&sample_noise_mv"
.endc
.end
