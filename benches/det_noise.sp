Loira detector noise in the sampling band
* An estimate from .noise: ngspice transients carry no device noise.
xdut rf vdet ibias vcc15 0 loira_det
vcc vcc15 0 {vcc15}
* the reference current as loira_bias makes it
bbias vcc15 ibias i={100u * (temper + 273.15) / 300.15 * 260 / rsh_rppd}
vsrc src 0 dc 0 ac 1
rsrc src rf 50
rload rf 0 50
* the sampler's input, its follower gate through 2 pF
cload vdet 0 30f

.control
set num_threads=1
* noise below 0.25 GHz is nearly the same in the three samples of one bit, which lie
* within 3 ns, and the track switches and hold capacitors close the band near 1.6 GHz
noise v(vdet) vsrc lin 200 0.25e9 1.6e9
let sample_noise_mv = 1e3 * onoise_total
echo "sample_noise_mv = $&sample_noise_mv"
.endc
.end
