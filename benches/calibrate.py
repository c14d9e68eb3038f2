import os
import pathlib
import sys

import numpy as np

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent))
import measure  # noqa: E402

CARRIER = 140e9
CYCLES = 20
HOLD_CYCLES = 10
SLOT_ENDS = (57.6e-9, 58.6e-9, 59.6e-9, 60.6e-9)  # codes 00, 01, 10 and 11
COLUMNS = ("done", "endstop", "top", "level", "trim", "first", "second")


def code_at_end(bits, vdd):
    return sum(int(column[-1] > vdd / 2) << (4 - index) for index, column in enumerate(bits))


def falling_edges(t, control, vdd):
    high = control > vdd / 2
    return t[1:][high[:-1] & ~high[1:]]


def held(t, vdet, edge):
    """vdet over the carrier cycles before a track switch opens."""
    return measure.mean_over(t, vdet, edge - HOLD_CYCLES / CARRIER, edge)


def main():
    folder = pathlib.Path(os.environ["SIGNOFF_DIR"])
    vdd = float(os.environ["SIGNOFF_VDD"])
    t, rfout, vdet, q, cclk, s00, s11, s01, lvl = measure.read_wrdata(folder / "calibrate.txt", 8)
    columns = measure.read_wrdata(folder / "codes.txt", 23)[1:]
    done, endstop, at_top = columns[0], columns[1], columns[2]
    if done[-1] < vdd / 2:
        raise measure.MeasureError("the search never raised done")

    # CODES
    level = code_at_end(columns[3:8], vdd)
    print(f"level_code = {level}")
    print(f"level_top = {int(at_top[-1] > vdd / 2)}")
    print(f"code_final = {code_at_end(columns[8:13], vdd)}")
    print(f"code_first = {code_at_end(columns[13:18], vdd)}")
    print(f"code_second = {code_at_end(columns[18:23], vdd)}")
    print(f"endstop = {int(endstop[-1] > vdd / 2)}")

    # MISSION LEVELS AT THE FINAL CODES
    amplitudes, detected = [], []
    for end in SLOT_ENDS:
        amplitudes.append(measure.fourier_amplitude(t, rfout, CARRIER, CYCLES, end=end))
        detected.append(measure.mean_over(t, vdet, end - CYCLES / CARRIER, end))
    print(f"ratio_cal = {measure.spacing_ratio(amplitudes):.4f}")
    for name, amplitude in zip(("00", "01", "10", "11"), amplitudes):
        print(f"cal_p{name}_dbm = {measure.power_dbm(amplitude):.3f}")
    print(f"cal_span_mv = {1e3 * (detected[3] - detected[0]):.3f}")
    print(f"cal_span10_mv = {1e3 * (detected[2] - detected[0]):.3f}")

    # SELF-HEATING
    # both trim passes start at code 16 with the level code frozen, so their first
    # bits hold the same levels about 20 ns apart
    trim_pass = lvl < vdd / 2
    tracks = {name: falling_edges(t, control, vdd) for name, control in (("00", s00), ("11", s11), ("01", s01))}
    start = t[np.argmax(trim_pass & (t > t[np.argmax(lvl > vdd / 2)]))]
    early, late = [], []
    for name in ("00", "11", "01"):
        edges = tracks[name][tracks[name] > start]
        if edges.size < 6:
            raise measure.MeasureError(f"fewer than six trim cycles tracked code {name}")
        early.append(held(t, vdet, edges[0]))
        late.append(held(t, vdet, edges[5]))
    span_early = early[1] - early[0]
    if span_early <= 0:
        raise measure.MeasureError("the held code-11 level is not above code 00")
    margin_early = early[2] - (early[0] + (early[1] - early[0]) / 9)
    margin_late = late[2] - (late[0] + (late[1] - late[0]) / 9)
    print(f"selfheat_span_pct = {100 * ((late[1] - late[0]) / span_early - 1):.3f}")
    print(f"selfheat_margin_mv = {1e3 * (margin_late - margin_early):.4f}")


if __name__ == "__main__":
    try:
        main()
    except measure.MeasureError as error:
        print(f"calibrate: {error}", file=sys.stderr)
        sys.exit(1)
