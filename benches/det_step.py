import os
import pathlib
import sys

import numpy as np

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent))
import level_search  # noqa: E402
import link  # noqa: E402
import measure  # noqa: E402
import top  # noqa: E402

STEP_AT = 250e-12
SETTLED_CYCLES = 20


def main():
    header = os.environ["SIGNOFF_HEADER"]
    cells = os.environ["SIGNOFF_NETLIST"]
    folder = pathlib.Path(os.environ["SIGNOFF_DIR"])

    # LEVEL SEARCH
    level, at_top, span = level_search.search(header, cells, folder / "search")
    level_search.report(level, at_top, span)

    # STEP
    deck = top.mission_deck("* loira_top, data step from code 00 to 11", header, cells, level, "det_step.inc")
    work = top.run(folder / "step", deck)
    t, vdet = measure.read_wrdata(work / "vdet.txt", 1)
    top.check_bias(measure.read_wrdata(work / "bias.txt", 1)[1][-1], work.name)
    period = 1 / link.CARRIER
    before = measure.mean_over(t, vdet, STEP_AT - SETTLED_CYCLES * period, STEP_AT)
    after = measure.mean_over(t, vdet, t[-1] - SETTLED_CYCLES * period, t[-1])

    # rise on the carrier-period average, which removes the ripple but adds
    # under 4 ps to a 10-90% time
    grid, envelope = link.carrier_average(t, vdet)
    rise = measure.rise_time(grid, envelope, before, after, after=STEP_AT)

    window = t >= t[-1] - SETTLED_CYCLES * period
    ripple = np.ptp(vdet[window])
    print(f"rise_ps = {1e12 * rise:.2f}")
    print(f"residue_db = {measure.residue_db(after - before, ripple):.2f}")
    print(f"step_mv = {1e3 * (after - before):.2f}")
    print(f"vdet00_v = {before:.4f}")
    print(f"vdet11_v = {after:.4f}")


if __name__ == "__main__":
    try:
        main()
    except (measure.MeasureError, top.BenchError, KeyError, OSError, ValueError) as error:
        print(f"det_step: {error}", file=sys.stderr)
        sys.exit(1)
