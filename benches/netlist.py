import re


def _logical_lines(text):
    lines = []
    for raw in text.splitlines():
        line = raw.split(";", 1)[0].rstrip()
        if not line.strip() or line.lstrip().startswith("*"):
            continue
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        else:
            lines.append(line.strip())
    return lines


def subcircuits(text):
    """Map each subcircuit name to its ports and instance lines."""
    result = {}
    current = None
    for line in _logical_lines(text):
        words = line.split()
        keyword = words[0].lower()
        if keyword == ".subckt":
            current = words[1].lower()
            ports = [w.lower() for w in words[2:] if "=" not in w]
            result[current] = (ports, [])
        elif keyword == ".ends":
            current = None
        elif current and keyword.startswith("x"):
            result[current][1].append(words)
    return result


def instances(text, top_line, target="npn13g2"):
    """Yield (path, terminal nodes) for every instance of `target` below `top_line`.

    `top_line` is the deck's instance line of the top cell, such as
    'xtop lo ... gnd loira_top'. Node names follow ngspice's flattening:
    an inner net of instance x1 inside xtop is xtop.x1.net.
    """
    cells = subcircuits(text)
    words = top_line.split()
    yield from _expand(cells, words, "", {}, target)


def _expand(cells, words, prefix, parent_map, target):
    args = [w.lower() for w in words[1:] if "=" not in w]
    name = words[0].lower()
    cell = args[-1]
    nets = args[:-1]
    mapped = [_global(net, parent_map, prefix) for net in nets]
    if cell == target:
        yield prefix + name, mapped
        return
    if cell not in cells:
        return
    ports, body = cells[cell]
    if len(ports) != len(nets):
        raise ValueError(f"{name}: {len(nets)} nets for {len(ports)} ports of {cell}")
    inner_map = dict(zip(ports, mapped))
    inner_prefix = prefix + name + "."
    for line in body:
        yield from _expand(cells, line, inner_prefix, inner_map, target)


def _global(net, parent_map, prefix):
    if net in ("0", "gnd") and not parent_map:
        return "0"
    if net in parent_map:
        return parent_map[net]
    if not prefix:
        return net
    return prefix + net


def read_op(path):
    """Node voltages from an ngspice 'print all' of an operating point."""
    values = {}
    pattern = re.compile(r"^\s*(\S+)\s*=\s*([-+0-9.eE]+)\s*$")
    with open(path) as handle:
        for line in handle:
            match = pattern.match(line)
            if match:
                values[match.group(1).lower()] = float(match.group(2))
    return values
