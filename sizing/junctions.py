import re
import sys

END = 0.34e-6
SHARED = 0.38e-6
UNIT = {"u": 1e-6, "n": 1e-9, "p": 1e-12, "": 1.0}


def value(text):
    match = re.fullmatch(r"([0-9.eE+-]+)([unp]?)", text)
    return float(match.group(1)) * UNIT[match.group(2)]


def junctions(width, fingers):
    finger = width / fingers
    if fingers % 2:
        inner = (fingers - 1) / 2
        area = finger * (END + inner * SHARED)
        perimeter = 2 * (finger * (inner + 1) + END + inner * SHARED)
        return area, area, perimeter, perimeter
    inner = max(0, (fingers - 2) / 2)
    source_area = finger * (2 * END + inner * SHARED)
    drain_area = finger * SHARED / 2 * fingers
    source_perimeter = 2 * (finger * (2 + inner) + 2 * END + inner * SHARED)
    drain_perimeter = (finger + SHARED) * fingers
    return drain_area, source_area, drain_perimeter, source_perimeter


def fix_line(line):
    if not re.search(r"\bsg13_(lv|hv)_(n|p)mos\b", line):
        return line
    body, _, comment = line.partition(";")
    width = value(re.search(r"\bw=(\S+)", body).group(1))
    fingers_match = re.search(r"\bng=(\d+)", body)
    fingers = int(fingers_match.group(1)) if fingers_match else 1
    body = re.sub(r"\s+(ad|as|pd|ps)=\S+", "", body.rstrip())
    ad, as_, pd, ps = junctions(width, fingers)
    body += f" ad={ad * 1e12:.3g}p as={as_ * 1e12:.3g}p pd={pd * 1e6:.3g}u ps={ps * 1e6:.3g}u"
    return body + (" ;" + comment if comment else "")


def main(paths):
    for path in paths:
        with open(path) as handle:
            lines = handle.read().splitlines()
        with open(path, "w") as handle:
            handle.write("\n".join(fix_line(line) for line in lines) + "\n")


if __name__ == "__main__":
    main(sys.argv[1:])
