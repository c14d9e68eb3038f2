import datetime
import pathlib
import re
import subprocess
import sys

HEADER = """# Calibration runs

Each row is one run of the calibrate bench at tt (transistors, schematic), appended by
`make calibrate` through benches/record_calibration.py, failures included.

| date | commit | ratio_cal | level code | level at top | final code | first pass | second pass | end stop | minutes | result |
|---|---|---|---|---|---|---|---|---|---|---|
"""


def commit():
    try:
        head = subprocess.run(["git", "rev-parse", "--short", "HEAD"], capture_output=True,
                              text=True, check=True).stdout.strip()
    except (subprocess.CalledProcessError, FileNotFoundError):
        return "none"
    dirty = subprocess.run(["git", "status", "--porcelain", "--untracked-files=no"],
                           capture_output=True, text=True).stdout.strip()
    return head + ("+changes" if dirty else "")


def main(config, record):
    start = datetime.datetime.now(datetime.timezone.utc)
    run = subprocess.run(["signoff", "sim", config, "calibrate", "--corner", "tt"],
                         capture_output=True, text=True)
    minutes = (datetime.datetime.now(datetime.timezone.utc) - start).total_seconds() / 60
    print(run.stdout, end="")
    print(run.stderr, end="", file=sys.stderr)
    figures = dict(re.findall(r"(\w+)=([-0-9.e+]+)", run.stdout))
    needed = ("ratio_cal", "level_code", "level_top", "code_final", "code_first", "code_second", "endstop")
    passed = run.returncode == 0 and all(name in figures for name in needed)
    if passed:
        verdict = "met" if float(figures["ratio_cal"]) >= 0.75 else "below 0.75"
    else:
        verdict = "failed: " + (run.stdout.strip().splitlines() or ["no output"])[0][:80].replace("|", "/")
    cells = [start.strftime("%Y-%m-%d %H:%M"), commit()]
    cells += [figures.get(name, "-") for name in needed]
    cells += [f"{minutes:.1f}", verdict]
    path = pathlib.Path(record)
    if not path.exists():
        path.write_text(HEADER)
    with path.open("a") as handle:
        handle.write("| " + " | ".join(cells) + " |\n")
    return 0 if passed else 1


if __name__ == "__main__":
    sys.exit(main(*sys.argv[1:3]))
