import os
import pathlib
import sys

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent))
import measure  # noqa: E402
import netlist  # noqa: E402

CARRIER = 140e9
CYCLES = 20
CODES = ("00", "01", "10", "11")
TOP_LINE = ("xtop lo d1p d1n d0p d0n sel frc1 frc0 clamp s00 s11 s01 swp cclk t4 t3 t2 t1 t0 q "
            "rfout vdet vcc25 vcc15 vdd 0 loira_top")


def vce_max(folder):
    text = (folder / "cells.spice").read_text() + (folder / "run.sp").read_text()
    devices = list(netlist.instances(text, TOP_LINE))
    if not devices:
        raise measure.MeasureError("no npn13G2 found below loira_top")
    worst = (0.0, "", "")
    for code in CODES:
        voltages = netlist.read_op(folder / f"op{code}.txt")
        if not voltages:
            raise measure.MeasureError(f"op{code}.txt holds no node voltages")
        voltages["0"] = 0.0
        for path, (collector, _base, emitter, _bulk) in devices:
            try:
                vce = voltages[collector] - voltages[emitter]
            except KeyError as missing:
                raise measure.MeasureError(f"{path}: node {missing} not in op{code}.txt") from None
            if vce > worst[0]:
                worst = (vce, path, code)
    return worst


def main():
    folder = pathlib.Path(os.environ["SIGNOFF_DIR"])
    amplitudes = []
    for code in CODES:
        t, v = measure.read_wrdata(folder / f"rfout{code}.txt", 1)
        amplitude = measure.fourier_amplitude(t, v, CARRIER, CYCLES)
        amplitudes.append(amplitude)
        print(f"p{code}_dbm = {measure.power_dbm(amplitude):.3f}")
    print(f"supp00_db = {measure.power_dbm(amplitudes[3]) - measure.power_dbm(amplitudes[0]):.3f}")
    print(f"ratio_raw = {measure.spacing_ratio(amplitudes):.4f}")
    vce, path, code = vce_max(folder)
    print(f"vce_max_v = {vce:.4f}")
    print(f"# highest Vce in {path} at code {code}")


if __name__ == "__main__":
    try:
        main()
    except measure.MeasureError as error:
        print(f"tx_levels: {error}", file=sys.stderr)
        sys.exit(1)
