* DATA
* bit levels 0 to 1 with 20 ps 20-80% edges, written by benches/link_stimulus.py
apattern %v([bit1 bit0]) pattern
.model pattern filesource (file="$ROOT/build/link/stimulus.txt" amploffset=[0 0] amplscale=[1 1] timerelative=false amplstep=false)
ed1p d1pemf 0 value={1.2 + 0.3 * (2 * v(bit1) - 1)}
rd1p d1pemf d1p 50
ed1n d1nemf 0 value={1.2 - 0.3 * (2 * v(bit1) - 1)}
rd1n d1nemf d1n 50
ed0p d0pemf 0 value={1.2 + 0.3 * (2 * v(bit0) - 1)}
rd0p d0pemf d0p 50
ed0n d0nemf 0 value={1.2 - 0.3 * (2 * v(bit0) - 1)}
rd0n d0nemf d0n 50

.control
set num_threads=1
save v(vdet) v(bit1) v(bit0) i(vcc25) i(vcc15) i(vdd) v(xtop.xbias.core_emitter)
tran 0.3p 4.55n 0 0.3p
wrdata link.txt v(vdet) v(bit1) v(bit0) i(vcc25) i(vcc15) i(vdd)
wrdata bias.txt v(xtop.xbias.core_emitter)
.endc
