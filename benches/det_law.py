import math
import os
import pathlib
import sys

import numpy as np

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent))
import level_search  # noqa: E402
import top  # noqa: E402
from measure import MeasureError, fourier_amplitude, law_error_db, mean_over, read_wrdata  # noqa: E402

ROOT = pathlib.Path(__file__).resolve().parent.parent

CARRIER_HZ = 140e9
# four levels gave the law error of eight within 0.004 dB at tt, in half the time
LEVELS = 4
RAMP_CYCLES = 10
# 40 settling cycles moved the law error by 0.04 dB at tt against 60, in 80% of the time
SETTLE_CYCLES = 40
AVERAGE_CYCLES = 20
STEPS_PER_CYCLE = 70
RELTOLS = (1e-6, 1e-5, 1e-4)


CODE_RANGE = """* DATA
.param bits=0
vd1p d1pemf 0 {1.2 + 0.3 * (2 * bits - 1)}
rd1p d1pemf d1p 50
vd1n d1nemf 0 {1.2 - 0.3 * (2 * bits - 1)}
rd1n d1nemf d1n 50
vd0p d0pemf 0 {1.2 + 0.3 * (2 * bits - 1)}
rd0p d0pemf d0p 50
vd0n d0nemf 0 {1.2 - 0.3 * (2 * bits - 1)}
rd0n d0nemf d0n 50
* the fixture's trapezoidal integration holds the carrier's amplitude at 0.3 ps
.control
set num_threads=1
save v(rfout)
tran 0.3p 300p 0 0.3p
wrdata rfout00.dat v(rfout)
alterparam bits = 1
reset
tran 0.3p 300p 0 0.3p
wrdata rfout11.dat v(rfout)
.endc
"""


def code_range(header, netlist, folder, level):
    """RFOUT amplitudes of codes 00 and 11 at the corner and level code, V peak."""
    deck = top.mission_deck("* loira_top at codes 00 and 11", header, netlist, level, CODE_RANGE)
    work = top.run(folder / "top", deck)
    amplitudes = []
    for code in ("00", "11"):
        time, rfout = read_wrdata(work / f"rfout{code}.dat", 1)
        amplitudes.append(fourier_amplitude(time, rfout, CARRIER_HZ, AVERAGE_CYCLES))
    return amplitudes


def deck(amplitude, header, netlist, reltol):
    """The detector at one static level; at zero amplitude the run gives the baseline."""
    period = 1 / CARRIER_HZ
    start = SETTLE_CYCLES * period
    stop = (SETTLE_CYCLES + AVERAGE_CYCLES) * period
    step = period / STEPS_PER_CYCLE
    ramp = RAMP_CYCLES * period
    return f"""* loira_det static level, {amplitude:.6g} V peak at the node
.include {header}
.include {netlist}
xdut rf vdet ibias vcc15 0 loira_det
vcc vcc15 0 {{vcc15}}
vvdd vdd 0 {{vdd}}

* REFERENCE
xbias core_out ibias dac_out level_out vspan vcc15 0 loira_bias
xload_core core_out core_out 0 0 sg13_lv_nmos w=4u l=1u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xload_dac dac_out dac_out 0 0 sg13_lv_nmos w=4u l=1u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xload_level level_out level_out 0 0 sg13_lv_nmos w=4u l=1u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u

* SAMPLER AND COMPARATOR
* mission mode, so vdet sees the open input switch
xsampler vdet 0 0 0 0 0 0 0 vspan cmpp cmpn vdd 0 loira_sampler
xcmp cmpp cmpn 0 q vdd 0 loira_cmp

* OPERATING POINT
* Newton at these tolerances needs a start near the running state: the reference's
* start-up loop and the detector's filtered tail bases are set near it, and a loose
* operating point solved first hands its solution to the tight one.
.nodeset v(xbias.mirror_gate)={{vcc15 - 0.95}} v(xbias.core_base)=0.8 v(xbias.startup_sense)={{vcc15}}
.nodeset v(ibias)=0.85 v(xdut.first_tail_base)=0.85 v(xdut.second_tail_base)=0.85

* the carrier fades in over a few cycles so the coupling capacitors get no DC kick
bsrc src 0 v={2 * amplitude:.9g}*(time<{ramp:.6g} ? 0.5-0.5*cos({math.pi / ramp:.9g}*time) : 1)*sin({2 * math.pi * CARRIER_HZ:.9g}*time)
rsrc src rf 50
rload rf 0 50
* The lowest level moves vdet by well under 0.1 mV, so Newton must converge far below
* that: vntol of 1e-10 left 13 uV at that level, 0.8 dB of false law error. Gear with a
* looser reltol leaves errors of a few microvolts.
.options method=trap reltol=1e-6 abstol=1e-16 vntol=1e-12 chgtol=1e-18
.control
set num_threads=1
option reltol=1e-3 vntol=1e-6 abstol=1e-12
op
option reltol={reltol:g} vntol=1e-12 abstol=1e-16
save v(vdet) v(rf)
tran {step:.6g} {stop:.9g} {start:.9g} {step:.6g}
wrdata level.dat v(vdet) v(rf)
.endc
.end
"""


def level(amplitude, header, netlist, folder, index, reltol):
    work = top.run(folder / f"level{index}", deck(amplitude, header, netlist, reltol))
    time, vdet, rf = read_wrdata(work / "level.dat", 2)
    period = 1 / CARRIER_HZ
    start = SETTLE_CYCLES * period
    stop = start + AVERAGE_CYCLES * period
    if time[-1] < stop * (1 - 1e-6):
        raise RuntimeError(f"the run at {amplitude:.4g} V stopped early")
    return mean_over(time, vdet, time[0], time[-1]), fourier_amplitude(time, rf, CARRIER_HZ, AVERAGE_CYCLES - 1)


def levels(a00, a11, header, netlist, folder, reltol):
    """The baseline and the levels from a00 to a11 (V peak at the node), all at one reltol.

    The baseline is a run at zero amplitude over the same window, so the run's own
    offset from the operating point cancels. At slow_hot that offset was 0.49 mV at a
    reltol of 1e-5, beside a code-00 step of 0.35 mV.
    """
    baseline, _node = level(0.0, header, netlist, folder, 0, reltol)
    outputs, nodes = [], []
    # The tap loads the node a little, so the lowest level measures that loading
    # and the higher levels drive the source harder to land on their amplitude.
    loading = 1.0
    for index, amplitude in enumerate(np.linspace(a00, a11, LEVELS), start=1):
        output, node = level(amplitude / loading, header, netlist, folder, index, reltol)
        if index == 1:
            loading = node / amplitude
        outputs.append(output)
        nodes.append(node)
        print(f"level {index}: node {node:.4f} V for {amplitude:.4f} V, vdet {output:.6f} V")
    print(f"baseline vdet {baseline:.6f} V")
    return baseline, outputs, nodes


def law_error(a00, a11, header, netlist, folder):
    """The law error in dB between the code-00 and code-11 amplitudes.

    At slow_hot a run at a reltol of 1e-6, and with the detector's Nx = 1 output
    stage also at 1e-5, fails its first time step in the detector's devices, so every
    run of the set goes again at the next looser reltol.
    """
    for reltol in RELTOLS:
        try:
            baseline, outputs, nodes = levels(a00, a11, header, netlist, folder, reltol)
            break
        except top.BenchError as problem:
            if reltol == RELTOLS[-1] or "timestep too small" not in str(problem).lower():
                raise
            print(f"# a run at a reltol of {reltol:g} failed, every level runs again at a looser one")
    deltas = np.array(outputs) - baseline
    powers = np.array(nodes) ** 2 / (2 * 50)
    return law_error_db(powers, deltas)


def main():
    header = os.environ["SIGNOFF_HEADER"]
    netlist = os.environ["SIGNOFF_NETLIST"]
    folder = pathlib.Path(os.environ["SIGNOFF_DIR"])
    level, at_top, span = level_search.search(header, netlist, folder / "search")
    level_search.report(level, at_top, span)
    a00, a11 = code_range(header, netlist, folder, level)
    print(f"code 00 at {a00:.5f} V and code 11 at {a11:.5f} V peak on RFOUT")
    if not 0 < a00 < a11:
        raise ValueError(f"amplitudes out of order: {a00} and {a11}")
    error = law_error(a00, a11, header, netlist, folder)
    if not math.isfinite(error):
        raise RuntimeError("law error is not a number")
    print(f"law_error_db = {error:.4f}")


if __name__ == "__main__":
    try:
        main()
    except (RuntimeError, ValueError, KeyError, OSError, MeasureError, top.BenchError) as problem:
        print(f"det_law: {problem}", file=sys.stderr)
        sys.exit(1)
