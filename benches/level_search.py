import pathlib

import measure
import top

CARRIER = 140e9
TOP_CODE = 2 ** top.BITS - 1

# Each level is a static code run from the operating point, with the carrier from
# t = 0. vdet reaches its level within about 300 ps at tt; from three windows of three
# cycles at the end we estimate what is left and add it. A run whose remainder
# exceeds SETTLED of the step, or of vspan, runs again for the longer time, then
# fails. 5% of the span is 0.2 dB, under a third of a level step, and the estimate
# at 250 ps lands within 0.4% of a 500 ps run (tx_levels, tt). At slow_hot the
# amplifier's base feeds take about 100 ps to follow the carrier's rectified current.
STOPS = (250e-12, 500e-12)
WINDOW_CYCLES = 3
SETTLED = 0.05
SPAN_NODE = "xtop.vspan"


def level_deck(header, netlist, level, stop):
    """loira_top with code 10 forced as the logic forces it, the carrier from t = 0."""
    ps = 1e12
    return f"""* detected code-10 level at level code {level}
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
* code 10 forced through sel; the sampler and the comparator stay idle
vsel sel 0 {{vdd}}
vfrc1 frc1 0 {{vdd}}
vfrc0 frc0 0 0
vclamp clamp 0 0
vs00 s00 0 0
vs11 s11 0 0
vs01 s01 0 0
vswp swp 0 0
vlvl lvl 0 0
vcclk cclk 0 0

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

* trapezoidal integration keeps the carrier's amplitude, where gear damped it enough
* at 0.3 ps to lower vdet's step by 15%; the default solver finds this operating
* point in a fifth of KLU's iterations
.options method=trap reltol=1e-3
.control
set num_threads=1
save v(vdet) v({SPAN_NODE}) v({top.BIAS_NODE})
tran 0.3p {stop * ps:.0f}p 0 0.3p
wrdata level.dat v(vdet) v({SPAN_NODE}) v({top.BIAS_NODE})
.endc
.end
"""


def detected(header, netlist, folder, level):
    """The code-00 and code-10 levels of vdet and vspan from one static run at code 10.

    The code-00 level is vdet at the operating point, before the carrier starts: with
    the carrier, code 00 sits 0.15 mV above it at tt, since its leakage is 35 dB below
    code 11. Fails where vdet is still moving at the end.
    """
    name = f"level{level:02d}"
    for stop in STOPS:
        work = top.run(pathlib.Path(folder) / name, level_deck(header, netlist, level, stop))
        t, vdet, vspan, bias = measure.read_wrdata(work / "level.dat", 3)
        top.check_bias(bias[-1], name)
        window = WINDOW_CYCLES / CARRIER
        end = t[-1]
        first, middle, last = (measure.mean_over(t, vdet, end - k * window, end - (k - 1) * window)
                               for k in (3, 2, 1))
        remainder = measure.settling_remainder(first, middle, last)
        scale = max(vspan[-1], abs(last - vdet[0]))
        if abs(remainder) <= SETTLED * scale:
            break
        print(f"# {name}: {1e3 * remainder:.2f} mV left to settle after {1e12 * stop:.0f} ps, running longer")
    else:
        raise top.BenchError(f"vdet in {name} has {1e3 * remainder:.2f} mV left to settle at the end, "
                             f"more than {100 * SETTLED:.0f}% of {1e3 * scale:.1f} mV")
    print(f"# {name}: vdet {1e3 * vdet[0]:.2f} mV at code 00 and {1e3 * last:.2f} mV at code 10, "
          f"{1e3 * remainder:.2f} mV estimated left to settle")
    return vdet[0], last + remainder, vspan[-1]


def search(header, netlist, folder):
    """Successive approximation of the level code, MSB first, as the start-up logic runs it.

    A bit stays set while the code-10 span is still below vspan. The logic compares
    held levels through loira_sampler and loira_cmp; here the decision is taken on vdet
    itself, and the sampler's level-mode offset, the difference between the two, is
    the sampler_offset bench's row. Returns the code, whether it ended at the top,
    and the code-10 span at that code in volts.
    """
    code = 0
    spans = {}
    for bit in reversed(range(top.BITS)):
        trial = code | (1 << bit)
        v00, v10, vspan = detected(header, netlist, folder, trial)
        above = v10 - v00 > vspan
        spans[trial] = v10 - v00
        print(f"level search: code {trial:2d} span {1e3 * (v10 - v00):7.2f} mV, "
              f"{'above' if above else 'below'} vspan {1e3 * vspan:.2f} mV")
        if not above:
            code = trial
    if code not in spans:
        v00, v10, vspan = detected(header, netlist, folder, code)
        spans[code] = v10 - v00
        print(f"level search: final code {code:2d} span {1e3 * (v10 - v00):7.2f} mV")
    return code, code == TOP_CODE, spans[code]


def report(code, top, span):
    print(f"level_code = {code}")
    print(f"level_top = {int(top)}")
    print(f"span10_mv = {1e3 * span:.3f}")
