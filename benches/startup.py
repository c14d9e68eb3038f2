import os
import pathlib
import re
import sys

ORDERS = 3
OUTPUTS = 4


def main():
    log = pathlib.Path(os.environ["SIGNOFF_DIR"]) / "run.log"
    errors = [float(match) for match in
              re.findall(r"^ramp_error_pct = (\S+)$", log.read_text(), re.M)]
    if len(errors) != ORDERS * OUTPUTS:
        print(f"startup: {len(errors)} of {ORDERS * OUTPUTS} errors found in run.log", file=sys.stderr)
        return 1
    print(f"bias_error_pct = {max(errors):.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
