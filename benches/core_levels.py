import os
import pathlib
import sys

import numpy as np

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent))
import measure  # noqa: E402

CARRIER = 140e9
CYCLES = 10
CODES = ("00", "01", "10", "11")


def main():
    folder = pathlib.Path(os.environ["SIGNOFF_DIR"])
    phasors = []
    for code in CODES:
        t, core, lop, lon = measure.read_wrdata(folder / f"core{code}.txt", 3)
        phasors.append(measure.fourier_phasor(t, core, CARRIER, CYCLES))
        plus = measure.fourier_phasor(t, lop, CARRIER, CYCLES)
        minus = measure.fourier_phasor(t, lon, CARRIER, CYCLES)
        print(f"core{code}_mv = {1e3 * abs(phasors[-1]):.3f}")
        print(f"lop{code}_mv = {1e3 * abs(plus):.2f}")
        print(f"lon{code}_mv = {1e3 * abs(minus):.2f}")
        print(f"lo_phase{code}_deg = {np.degrees(np.angle(minus / plus)):.2f}")
    amplitudes = [abs(p) for p in phasors]
    print(f"supp00_db = {20 * np.log10(amplitudes[3] / amplitudes[0]):.3f}")
    print(f"leak_phase_deg = {np.degrees(np.angle(phasors[0] / phasors[3])):.2f}")
    print(f"ratio_raw = {measure.spacing_ratio(amplitudes):.4f}")


if __name__ == "__main__":
    try:
        main()
    except measure.MeasureError as error:
        print(f"core_levels: {error}", file=sys.stderr)
        sys.exit(1)
