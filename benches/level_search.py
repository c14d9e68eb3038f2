import os
import pathlib

import measure
import top

CARRIER = 140e9
TOP_CODE = 2 ** top.BITS - 1

# phase ends of one decision, as the logic runs it: code 00 tracked on s00, code 10 on
# s11, then the comparator strobed with lvl high; the phases are a quarter of the
# logic's 1 ns because vdet settles within 0.1 mV in under 200 ps
CLAMP_END = 30e-12
TRACK00_END = 250e-12
TRACK10_END = 500e-12
STROBE_AT = 520e-12
STOP = 650e-12
AVERAGE_CYCLES = 10


def decision_deck(header, netlist, level):
    ps = 1e12
    return f"""* level decision at code {level}
{top.includes(header, netlist)}
{top.bit_params("lbit", level)}

* SUPPLIES
vcc25 vcc25 0 {{vcc25}}
vcc15 vcc15 0 {{vcc15}}
vdd vdd 0 {{vdd}}

* CARRIER
vlo loemf 0 dc 0 sin(0 0.6325 140g)
rlo loemf lo 50

* DATA AT CODE 00
vd1p d1pemf 0 0.9
rd1p d1pemf d1p 50
vd1n d1nemf 0 1.5
rd1n d1nemf d1n 50
vd0p d0pemf 0 0.9
rd0p d0pemf d0p 50
vd0n d0nemf 0 1.5
rd0n d0nemf d0n 50

* LOGIC
* the controls of one level decision from 50 ohm with 30 ps edges
vsel selemf 0 {{vdd}}
rsel selemf sel 50
vclamp clampemf 0 pwl(0 {{vdd}} {CLAMP_END * ps:.1f}p {{vdd}} {CLAMP_END * ps + 30:.1f}p 0)
rclamp clampemf clamp 50
vs00 s00emf 0 pwl(0 {{vdd}} {TRACK00_END * ps:.1f}p {{vdd}} {TRACK00_END * ps + 30:.1f}p 0)
rs00 s00emf s00 50
vs11 s11emf 0 pwl(0 0 {TRACK00_END * ps + 10:.1f}p 0 {TRACK00_END * ps + 40:.1f}p {{vdd}} {TRACK10_END * ps:.1f}p {{vdd}} {TRACK10_END * ps + 30:.1f}p 0)
rs11 s11emf s11 50
vfrc1 frc1emf 0 pwl(0 0 {TRACK00_END * ps + 10:.1f}p 0 {TRACK00_END * ps + 40:.1f}p {{vdd}})
rfrc1 frc1emf frc1 50
vlvl lvlemf 0 {{vdd}}
rlvl lvlemf lvl 50
vcclk cclkemf 0 pwl(0 0 {STROBE_AT * ps:.1f}p 0 {STROBE_AT * ps + 30:.1f}p {{vdd}})
rcclk cclkemf cclk 50
vfrc0 frc0 0 0
vs01 s01 0 0
vswp swp 0 0

* CODES
vl4 l4 0 {{vdd * lbit4}}
vl3 l3 0 {{vdd * lbit3}}
vl2 l2 0 {{vdd * lbit2}}
vl1 l1 0 {{vdd * lbit1}}
vl0 l0 0 {{vdd * lbit0}}
vt4 t4 0 {{vdd}}
vt3 t3 0 0
vt2 t2 0 0
vt1 t1 0 0
vt0 t0 0 0

rload rfout 0 50
{top.TOP_LINE}
.nodeset v(xtop.xbias.mirror_gate)={{vcc15 - 0.95}} v(xtop.xbias.core_base)=0.8 v(xtop.xbias.startup_sense)={{vcc15}}

.options method=gear reltol=1e-3
.control
set num_threads=1
save v(vdet) v(q) v({top.BIAS_NODE})
tran 0.3p {STOP * ps:.0f}p 0 0.3p
wrdata decision.dat v(vdet) v(q) v({top.BIAS_NODE})
.endc
.end
"""


def decide(header, netlist, folder, level, vdd):
    """Run one decision at a level code; returns (span above reference, V00, V10)."""
    work = top.run(pathlib.Path(folder) / f"level{level:02d}", decision_deck(header, netlist, level))
    t, vdet, q, bias = measure.read_wrdata(work / "decision.dat", 3)
    top.check_bias(bias[-1], work.name)
    period = AVERAGE_CYCLES / CARRIER
    v00 = measure.mean_over(t, vdet, TRACK00_END - period, TRACK00_END)
    v10 = measure.mean_over(t, vdet, TRACK10_END - period, TRACK10_END)
    final = q[-1]
    if abs(final - vdd / 2) < 0.25 * vdd:
        raise top.BenchError(f"the comparator gave no clear decision at level code {level} (q = {final:.3f} V)")
    return final > vdd / 2, v00, v10


def search(header, netlist, folder, vdd=None):
    """Successive approximation of the level code, MSB first, as the start-up logic runs it.

    A bit stays set while the held code-10 span is still below the span reference.
    Returns the code, whether it ended at the top, and the code-10 span at that code
    in volts, from a run at the final code.
    """
    vdd = float(os.environ["SIGNOFF_VDD"]) if vdd is None else vdd
    code = 0
    spans = {}
    for bit in reversed(range(top.BITS)):
        trial = code | (1 << bit)
        above, v00, v10 = decide(header, netlist, folder, trial, vdd)
        spans[trial] = (v10 - v00, above)
        print(f"level search: code {trial:2d} span {1e3 * (v10 - v00):7.2f} mV, "
              f"{'above' if above else 'below'} the reference")
        if not above:
            code = trial
    if code not in spans:
        above, v00, v10 = decide(header, netlist, folder, code, vdd)
        spans[code] = (v10 - v00, above)
        print(f"level search: final code {code:2d} span {1e3 * (v10 - v00):7.2f} mV, "
              f"{'above' if above else 'below'} the reference")
    return code, code == TOP_CODE, spans[code][0]


def report(code, top, span):
    print(f"level_code = {code}")
    print(f"level_top = {int(top)}")
    print(f"span10_mv = {1e3 * span:.3f}")
