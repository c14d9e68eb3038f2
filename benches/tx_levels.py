import os
import pathlib
import sys

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent))
import level_search  # noqa: E402
import measure  # noqa: E402
import netlist  # noqa: E402
import top  # noqa: E402

CARRIER = 140e9
CYCLES = 20
CODES = ("00", "01", "10", "11")


def vce_max(work):
    text = "".join(pathlib.Path(path).read_text() for path in top.included_files(work / "run.sp"))
    devices = list(netlist.instances(text, top.TOP_LINE))
    if not devices:
        raise measure.MeasureError("no npn13G2 found below loira_top")
    worst = (0.0, "", "")
    for code in CODES:
        voltages = netlist.read_op(work / f"op{code}.txt")
        if not voltages:
            raise measure.MeasureError(f"op{code}.txt holds no node voltages")
        voltages["0"] = 0.0
        top.check_bias(voltages.get(top.BIAS_NODE, 0.0), f"op{code}")
        for path, (collector, _base, emitter, _bulk) in devices:
            try:
                vce = voltages[collector] - voltages[emitter]
            except KeyError as missing:
                raise measure.MeasureError(f"{path}: node {missing} not in op{code}.txt") from None
            if vce > worst[0]:
                worst = (vce, path, code)
    return worst


def main():
    header = os.environ["SIGNOFF_HEADER"]
    cells = os.environ["SIGNOFF_NETLIST"]
    folder = pathlib.Path(os.environ["SIGNOFF_DIR"])

    # LEVEL SEARCH
    level, at_top, span = level_search.search(header, cells, folder / "search")
    level_search.report(level, at_top, span)

    # STATIC CODES
    deck = top.mission_deck("* loira_top at four static codes", header, cells, level, "tx_levels.inc")
    work = top.run(folder / "levels", deck)
    amplitudes, detected = [], []
    for code in CODES:
        t, rfout, vdet = measure.read_wrdata(work / f"rfout{code}.txt", 2)
        amplitude = measure.fourier_amplitude(t, rfout, CARRIER, CYCLES)
        amplitudes.append(amplitude)
        detected.append(measure.mean_over(t, vdet, t[-1] - CYCLES / CARRIER, t[-1]))
        print(f"p{code}_dbm = {measure.power_dbm(amplitude):.3f}")
    print(f"supp00_db = {measure.power_dbm(amplitudes[3]) - measure.power_dbm(amplitudes[0]):.3f}")
    print(f"ratio_raw = {measure.spacing_ratio(amplitudes):.4f}")
    print(f"landed_span10_mv = {1e3 * (detected[2] - detected[0]):.3f}")
    print(f"landed_span_mv = {1e3 * (detected[3] - detected[0]):.3f}")
    vce, path, code = vce_max(work)
    print(f"vce_max_v = {vce:.4f}")
    print(f"# highest Vce in {path} at code {code}")


if __name__ == "__main__":
    try:
        main()
    except (measure.MeasureError, top.BenchError, KeyError, OSError, ValueError) as error:
        print(f"tx_levels: {error}", file=sys.stderr)
        sys.exit(1)
