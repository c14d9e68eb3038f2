.param b1=0 b0=0

* DATA
* static bits from 50 ohm sources, 600 mVppd at the terminated inputs
vd1p d1pemf 0 {1.2 + 0.3 * (2 * b1 - 1)}
rd1p d1pemf d1p 50
vd1n d1nemf 0 {1.2 - 0.3 * (2 * b1 - 1)}
rd1n d1nemf d1n 50
vd0p d0pemf 0 {1.2 + 0.3 * (2 * b0 - 1)}
rd0p d0pemf d0p 50
vd0n d0nemf 0 {1.2 - 0.3 * (2 * b0 - 1)}
rd0n d0nemf d0n 50

.control
set num_threads=1

* DC OPERATING POINTS
* every node of each code, for the Vce check
foreach code 00 01 10 11
  if $code = 00
    alterparam b1 = 0
    alterparam b0 = 0
  end
  if $code = 01
    alterparam b1 = 0
    alterparam b0 = 1
  end
  if $code = 10
    alterparam b1 = 1
    alterparam b0 = 0
  end
  if $code = 11
    alterparam b1 = 1
    alterparam b0 = 1
  end
  reset
  op
  set opfile = "op{$code}.txt"
  print all > $opfile
  destroy all
end

* CARRIER RUNS
* 300 ps settles the matching networks; the post step takes the last 20 cycles
save v(rfout) v(vdet)
foreach code 00 01 10 11
  if $code = 00
    alterparam b1 = 0
    alterparam b0 = 0
  end
  if $code = 01
    alterparam b1 = 0
    alterparam b0 = 1
  end
  if $code = 10
    alterparam b1 = 1
    alterparam b0 = 0
  end
  if $code = 11
    alterparam b1 = 1
    alterparam b0 = 1
  end
  reset
  tran 0.3p 300p 0 0.3p
  wrdata rfout{$code}.txt v(rfout) v(vdet)
  destroy all
end
.endc
