import os
import pathlib
import sys

import numpy as np

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent))
import level_search  # noqa: E402
import link_stimulus  # noqa: E402
import measure  # noqa: E402
import top  # noqa: E402

CARRIER = 140e9
ROOT = pathlib.Path(__file__).resolve().parent.parent


def carrier_average(t, v):
    """Mean over one carrier period ending at each point of a uniform grid."""
    step = 1 / CARRIER / 32
    grid = np.arange(t[0], t[-1], step)
    samples = np.interp(grid, t, v)
    window = 32
    kernel = np.ones(window) / window
    smooth = np.convolve(samples, kernel, mode="valid")
    return grid[window - 1:], smooth


def main():
    header = os.environ["SIGNOFF_HEADER"]
    cells = os.environ["SIGNOFF_NETLIST"]
    folder = pathlib.Path(os.environ["SIGNOFF_DIR"])

    # LEVEL SEARCH
    level, at_top, span = level_search.search(header, cells, folder / "search")
    level_search.report(level, at_top, span)

    # PATTERN
    deck = top.mission_deck("* loira_top, PAM-4 pattern at 10 Gbaud", header, cells, level, "link.inc")
    work = top.run(folder / "link", deck)
    columns = measure.read_wrdata(work / "link.txt", 6)
    top.check_bias(measure.read_wrdata(work / "bias.txt", 1)[1][-1], work.name)
    t, vdet = columns[0], columns[1]
    supplies = {"vcc25": float(os.environ["SIGNOFF_VCC25"]),
                "vcc15": float(os.environ["SIGNOFF_VCC15"]),
                "vdd": float(os.environ["SIGNOFF_VDD"])}
    levels = link_stimulus.symbols(ROOT / "tests/cases/link_pattern.txt")
    preamble = sum(count for _, count in link_stimulus.PREAMBLE)
    symbol = link_stimulus.SYMBOL
    grid, envelope = carrier_average(t, vdet)

    # LATENCY
    # the detected symbol starts late by the rise latency and ends late by the
    # fall latency, so its middle sits the mean of the two after the input's
    rise_edge = link_stimulus.PREAMBLE[0][1] * symbol
    fall_edge = preamble * symbol
    low = np.interp(rise_edge - 20e-12, grid, envelope)
    window = (grid > rise_edge) & (grid < fall_edge + symbol)
    if not np.any(window):
        raise measure.MeasureError("run is too short for the preamble")
    high = envelope[window].max()
    if high - low <= 0:
        raise measure.MeasureError("code 11 is not above code 00 in the preamble")
    middle = (low + high) / 2
    rise = measure.crossing_time(grid, envelope, middle, True, after=rise_edge) - rise_edge
    fall = measure.crossing_time(grid, envelope, middle, False, after=fall_edge) - fall_edge
    latency = (rise + fall) / 2

    # EYE
    # the sampler's switch can open at any phase of the carrier, so each symbol
    # counts with the lowest and highest vdet of the carrier period at its middle
    centres = (preamble + np.arange(len(levels)) + 0.5) * symbol + latency
    if centres[-1] + 0.5 / CARRIER > t[-1]:
        raise measure.MeasureError("run ends before the last symbol is sampled")
    lows, highs = measure.extremes_around(t, vdet, centres, 1 / CARRIER)
    opening, pair = measure.step_min(levels, lows, highs)
    print(f"step_min_mv = {1e3 * opening:.3f}")
    print(f"rise_latency_ps = {1e12 * rise:.2f}")
    print(f"fall_latency_ps = {1e12 * fall:.2f}")
    print(f"span_mv = {1e3 * (high - low):.2f}")
    print(f"# smallest opening between levels {pair} and {pair + 1}")

    # POWER
    start, end = preamble * symbol, (preamble + len(levels)) * symbol
    power = 0.0
    for (name, volts), current in zip(supplies.items(), columns[4:7]):
        power += -volts * measure.mean_over(t, current, start, end)
    print(f"power_mw = {1e3 * power:.3f}")


if __name__ == "__main__":
    try:
        main()
    except (measure.MeasureError, top.BenchError, KeyError, OSError, ValueError) as error:
        print(f"link: {error}", file=sys.stderr)
        sys.exit(1)
