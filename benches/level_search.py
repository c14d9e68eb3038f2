import pathlib

import measure
import top

CARRIER = 140e9
TOP_CODE = 2 ** top.BITS - 1

# one decision: code 00 from the start and code 10 from the end of the first phase;
# the forced bit reaches vdet about 250 ps after its edge at tt, so the second phase
# is the longer, and both end within 0.3 mV of their settled levels
TRACK00_END = 150e-12
TRACK10_END = 550e-12
AVERAGE_CYCLES = 10
SPAN_NODE = "xtop.vspan"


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
* codes forced as the logic forces them, code 10 from the end of the first phase;
* the sampler and the comparator stay idle
vsel selemf 0 {{vdd}}
rsel selemf sel 50
vfrc1 frc1emf 0 pwl(0 0 {TRACK00_END * ps:.1f}p 0 {TRACK00_END * ps + 30:.1f}p {{vdd}})
rfrc1 frc1emf frc1 50
vclamp clamp 0 0
vs00 s00 0 0
vs11 s11 0 0
vlvl lvl 0 0
vcclk cclk 0 0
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
save v(vdet) v({SPAN_NODE}) v({top.BIAS_NODE})
tran 0.3p {TRACK10_END * ps:.0f}p 0 0.3p
wrdata decision.dat v(vdet) v({SPAN_NODE}) v({top.BIAS_NODE})
.endc
.end
"""


def decide(header, netlist, folder, level):
    """Run one decision at a level code; returns (span above vspan, V00, V10, vspan).

    The logic's comparator sees the held code-10 level against the held code-00 level
    plus vspan. Here the decision is taken on vdet itself; the sampler's offset in the
    level mode, which moves the logic's decision from this one, is sampler_offset's row.
    """
    work = top.run(pathlib.Path(folder) / f"level{level:02d}", decision_deck(header, netlist, level))
    t, vdet, vspan, bias = measure.read_wrdata(work / "decision.dat", 3)
    top.check_bias(bias[-1], work.name)
    period = AVERAGE_CYCLES / CARRIER
    v00 = measure.mean_over(t, vdet, TRACK00_END - period, TRACK00_END)
    v10 = measure.mean_over(t, vdet, TRACK10_END - period, TRACK10_END)
    return v10 - v00 > vspan[-1], v00, v10, vspan[-1]


def search(header, netlist, folder):
    """Successive approximation of the level code, MSB first, as the start-up logic runs it.

    A bit stays set while the held code-10 span is still below the span reference.
    Returns the code, whether it ended at the top, and the code-10 span at that code
    in volts, from a run at the final code.
    """
    code = 0
    spans = {}
    for bit in reversed(range(top.BITS)):
        trial = code | (1 << bit)
        above, v00, v10, vspan = decide(header, netlist, folder, trial)
        spans[trial] = (v10 - v00, above)
        print(f"level search: code {trial:2d} span {1e3 * (v10 - v00):7.2f} mV, "
              f"{'above' if above else 'below'} vspan {1e3 * vspan:.2f} mV")
        if not above:
            code = trial
    if code not in spans:
        above, v00, v10, vspan = decide(header, netlist, folder, code)
        spans[code] = (v10 - v00, above)
        print(f"level search: final code {code:2d} span {1e3 * (v10 - v00):7.2f} mV, "
              f"{'above' if above else 'below'} vspan {1e3 * vspan:.2f} mV")
    return code, code == TOP_CODE, spans[code][0]


def report(code, top, span):
    print(f"level_code = {code}")
    print(f"level_top = {int(top)}")
    print(f"span10_mv = {1e3 * span:.3f}")
