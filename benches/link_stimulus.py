import argparse
import pathlib

SYMBOL = 100e-12
EDGE = 20e-12 / 0.6          # 20-80% in 20 ps on a straight edge
PREAMBLE = [(0, 2), (3, 2)]  # level, symbols


def symbols(pattern_path):
    words = pathlib.Path(pattern_path).read_text().split()
    levels = [int(word) for word in words]
    if not levels or any(level not in (0, 1, 2, 3) for level in levels):
        raise ValueError(f"{pattern_path}: levels must be 0 to 3")
    return levels


def sequence(levels):
    out = []
    for level, count in PREAMBLE:
        out += [level] * count
    return out + levels


def waveform(sequence_levels):
    points = [(0.0, sequence_levels[0])]
    for index in range(1, len(sequence_levels)):
        start = index * SYMBOL - EDGE / 2
        points.append((start, sequence_levels[index - 1]))
        points.append((start + EDGE, sequence_levels[index]))
    points.append((len(sequence_levels) * SYMBOL, sequence_levels[-1]))
    return points


def main():
    parser = argparse.ArgumentParser(description="Write the link bench's data waveforms from the PAM-4 pattern in tests/cases")
    parser.add_argument("pattern")
    parser.add_argument("output")
    args = parser.parse_args()
    points = waveform(sequence(symbols(args.pattern)))
    lines = [f"{time:.6e} {level >> 1} {level & 1}" for time, level in points]
    output = pathlib.Path(args.output)
    output.parent.mkdir(parents=True, exist_ok=True)
    output.write_text("\n".join(lines) + "\n")


if __name__ == "__main__":
    main()
