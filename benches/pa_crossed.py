import os
import pathlib
import re
import sys

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent))
import top  # noqa: E402

# The corner gives the transistors, supplies and temperature; the passives take their
# worst-case models, the crossing that once took mu below 1 at fast_cold.
PASSIVES = {"cornerRES.lib": "res_wcs", "cornerCAP.lib": "cap_wcs"}


def crossed_header(text):
    lines = []
    for line in text.splitlines():
        for library, section in PASSIVES.items():
            if line.lower().startswith(".lib") and library in line:
                line = f"{line.rsplit(None, 1)[0]} {section}"
        lines.append(line)
    return "\n".join(lines) + "\n"


def main():
    folder = pathlib.Path(os.environ["SIGNOFF_DIR"]) / "crossed"
    folder.mkdir(parents=True, exist_ok=True)
    header = pathlib.Path(os.environ["SIGNOFF_HEADER"]).read_text()
    if not all(library in header for library in PASSIVES):
        raise RuntimeError("the corner header names no resistor or capacitor library")
    (folder / "header.spice").write_text(crossed_header(header))

    # PA_SP DECK
    # its own include of the level DAC gives way to the listed cells
    body = [line for line in (top.ROOT / "benches/pa_sp.sp").read_text().splitlines()[1:]
            if not line.lower().startswith(".include")]
    deck = ["* loira_pa stability at the corner with worst-case passives",
            f".include {folder / 'header.spice'}",
            f".include {os.environ['SIGNOFF_NETLIST']}"] + body
    text = (top.run(folder, "\n".join(deck) + "\n") / "run.log").read_text()
    found = re.search(r"^mu_min = (\S+)$", text, re.M)
    if not found:
        raise RuntimeError("the deck printed no mu_min")
    print(f"mu_min = {float(found.group(1)):.4f}")


if __name__ == "__main__":
    try:
        main()
    except (OSError, RuntimeError, KeyError, ValueError) as error:
        print(f"pa_crossed: {error}", file=sys.stderr)
        sys.exit(1)
