import os
import pathlib
import sys

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent))
import measure  # noqa: E402

CARRIER = 140e9
CYCLES = 20
SLOT_ENDS = (42.6e-9, 43.1e-9, 43.6e-9, 44.1e-9)  # codes 00, 01, 10 and 11

def code_at_end(columns, first, vdd):
    bits = [column[-1] > vdd / 2 for column in columns[first:first + 5]]
    return sum(int(bit) << (4 - index) for index, bit in enumerate(bits))

def main():
    folder = pathlib.Path(os.environ["SIGNOFF_DIR"])
    vdd = float(os.environ["SIGNOFF_VDD"])
    t, rfout = measure.read_wrdata(folder / "calibrate.txt", 4)[:2]
    amplitudes = [measure.fourier_amplitude(t, rfout, CARRIER, CYCLES, end=end) for end in SLOT_ENDS]
    codes = measure.read_wrdata(folder / "codes.txt", 17)[1:]
    if codes[0][-1] < vdd / 2:
        raise measure.MeasureError("the search never raised done")
    print(f"ratio_cal = {measure.spacing_ratio(amplitudes):.4f}")
    print(f"code_final = {code_at_end(codes, 2, vdd)}")
    print(f"code_first = {code_at_end(codes, 7, vdd)}")
    print(f"code_second = {code_at_end(codes, 12, vdd)}")
    print(f"endstop = {int(codes[1][-1] > vdd / 2)}")
    for name, amplitude in zip(("00", "01", "10", "11"), amplitudes):
        print(f"cal_p{name}_dbm = {measure.power_dbm(amplitude):.3f}")

if __name__ == "__main__":
    try:
        main()
    except measure.MeasureError as error:
        print(f"calibrate: {error}", file=sys.stderr)
        sys.exit(1)
