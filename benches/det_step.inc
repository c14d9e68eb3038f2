* DATA
* both bits rise together at 250 ps, 20-80% in 20 ps
vbit bit 0 pwl(0 0 233.3p 0 266.7p 1)
ed1p d1pemf 0 value={1.2 + 0.3 * (2 * v(bit) - 1)}
rd1p d1pemf d1p 50
ed1n d1nemf 0 value={1.2 - 0.3 * (2 * v(bit) - 1)}
rd1n d1nemf d1n 50
ed0p d0pemf 0 value={1.2 + 0.3 * (2 * v(bit) - 1)}
rd0p d0pemf d0p 50
ed0n d0nemf 0 value={1.2 - 0.3 * (2 * v(bit) - 1)}
rd0n d0nemf d0n 50

.control
set num_threads=1
save v(vdet) v(xtop.xbias.core_emitter)
tran 0.3p 900p 0 0.3p
wrdata vdet.txt v(vdet)
wrdata bias.txt v(xtop.xbias.core_emitter)
.endc
