import os
import pathlib
import sys

import numpy as np

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent))
import link  # noqa: E402
import measure  # noqa: E402

STEP_AT = 400e-12
SETTLED_CYCLES = 20


def main():
    folder = pathlib.Path(os.environ["SIGNOFF_DIR"])
    t, vdet = measure.read_wrdata(folder / "vdet.txt", 1)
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
    except measure.MeasureError as error:
        print(f"det_step: {error}", file=sys.stderr)
        sys.exit(1)
