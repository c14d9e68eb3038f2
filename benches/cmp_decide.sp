Loira comparator decisions at 0.5 mV, decision time and kickback on held levels
* two held inputs on 0.85 pF around vcm; each 3 ns period strobes once, then tracks
* both inputs to vcm (the sampler's 00 cycle) and then to vcm +- dv/2 with the sign
* alternating; after eight periods the pair stays held for four more strobes
.param vcm=0.3 dv=0.5m per=3n

* DEVICE UNDER TEST
xcmp inp inn cclk q vdd 0 loira_cmp
vvdd vdd 0 {vdd}

* HELD INPUTS
bsetp setp 0 v={vcm + (floor(time/per) - 2*floor(time/per/2) > 0.5 ? -dv/2 : dv/2)}
bsetm setm 0 v={vcm - (floor(time/per) - 2*floor(time/per/2) > 0.5 ? -dv/2 : dv/2)}
vcm cmsrc 0 {vcm}
* common track in the second ns of each period, final track in the third
vtc trkc 0 pulse(0 {vdd} 1.02n 20p 20p 0.96n {per})
vtf trkf 0 pulse(0 {vdd} 2.02n 20p 20p 0.98n {per})
vstop stop 0 pwl(0 {vdd} 24.5n {vdd} 24.52n 0)
xs1 cmsrc trkc ca 0 sg13_lv_nmos w=4u l=0.13u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u
xs2 cmsrc trkc cb 0 sg13_lv_nmos w=4u l=0.13u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u
xs3 setp trkf ca 0 sg13_lv_nmos w=4u l=0.13u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u
xs4 setm trkf cb 0 sg13_lv_nmos w=4u l=0.13u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u
xs5 ca stop inp 0 sg13_lv_nmos w=20u l=0.13u ng=4 ad=3.8p as=5.3p pd=21.5u ps=32.1u
xs6 cb stop inn 0 sg13_lv_nmos w=20u l=0.13u ng=4 ad=3.8p as=5.3p pd=21.5u ps=32.1u
rca ca 0 1g
rcb cb 0 1g
xchp inp 0 cap_cmim w=23.5u l=23.5u
xchn inn 0 cap_cmim w=23.5u l=23.5u

* STROBE
* 1 ns high every 3 ns from 3 ns, through 1 kohm and 20 fF
vclk clkd 0 pulse(0 {vdd} 3n 40p 40p 0.96n {per})
rclk clkd cclk 1k
cclk cclk 0 20f

.ic v(q)=0 v(xcmp.qb)={vdd}
.options method=gear reltol=1e-4
.control
set num_threads=1
save v(q) v(inp) v(inn) v(cclk) v(vdd) i(vvdd)
tran 5p 38n
meas tran vsupply find v(vdd) at=1n
let vhalf = vsupply/2

* DECISIONS
* q is read 0.9 ns after each rising edge, from the second strobe on
let k = 1
let wrong = 0
let decision_ps = 0
while k < 8
  let tin = 2.99e-9 + 3e-9*k
  let tq = 3.9e-9 + 3e-9*k
  let tedge = 3.02e-9 + 3e-9*k
  meas tran vp find v(inp) at=$&tin
  meas tran vn find v(inn) at=$&tin
  meas tran qv find v(q) at=$&tq
  if ((vp - vn)*(qv - vhalf) < 0)
    let wrong = wrong + 1
  end
  if (vp > vn)
    meas tran tcross when v(q)=$&vhalf rise=1 from=$&tedge
  else
    meas tran tcross when v(q)=$&vhalf fall=1 from=$&tedge
  end
  let delay = (tcross - tedge)*1e12 + 20
  if delay > decision_ps
    let decision_ps = delay
  end
  let k = k + 1
end

* KICKBACK
* drift of the held difference and of the held common mode per strobe
let difference = v(inp) - v(inn)
let common = (v(inp) + v(inn))/2
meas tran d0 find difference at=26.99n
meas tran d3 find difference at=35.99n
meas tran c0 find common at=26.99n
meas tran c3 find common at=35.99n
let drift_uv = abs(d3 - d0)/3*1e6
let cm_drift_uv = abs(c3 - c0)/3*1e6
meas tran idd avg i(vvdd) from=6n to=24n
let idd_ua = -idd*1e6
echo wrong = $&wrong
echo decision_ps = $&decision_ps
echo drift_uv = $&drift_uv
echo cm_drift_uv = $&cm_drift_uv
echo idd_ua = $&idd_ua
.endc
.end
