import argparse
import json
import math
import os
import re
import subprocess
import sys
from collections import Counter
from pathlib import Path

import gdstk

ROOT = Path(__file__).resolve().parent.parent
KIT = Path(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2", "libs.tech", "klayout")
TOP = "loira_txcore"
SOURCES = ["cells/loira_txcore.spice", "cells/loira_rfdac.spice", "cells/loira_cml.spice", "cells/loira_trimdac.spice"]

# LAYERS
ACTIV, GATPOLY, CONT, PSD, NWELL, THICKOX = (1, 0), (5, 0), (6, 0), (14, 0), (31, 0), (44, 0)
METAL = {1: (8, 0), 2: (10, 0), 3: (30, 0), 4: (50, 0), 5: (67, 0)}
VIA = {1: (19, 0), 2: (29, 0), 3: (49, 0), 4: (66, 0)}
TOPVIA1, TOPMETAL1, MIM = (125, 0), (126, 0), (36, 0)
LABEL_PURPOSE = 25

# RULES AND PITCHES IN UM
GRID = 0.005
WIRE = 0.3  # stubs, tracks and spines
PAD = 0.4  # metal around a lone via, above the minimum area
PITCH = 0.8  # tracks in a channel, slots in a spine zone
MARGIN = 1.0  # from a row's top to its channel's first track, and from the last track to the next row
GAP = 2.5  # between parts in a row, above the spacing of wells of different nets
ZONE = 0.8  # from a block's left edge to its first spine
SUPPLIES = {"gnd", "vdd", "vcc15", "vcc25"}
SUPPLY_WIRE = 1.6  # supply tracks and spines
RF = {"lop", "lon", "out", "dump"}  # the carrier's nets keep this far from other tracks
RF_SPACE = 3.0
RF_ORDER = {"lop": 0, "out": 1, "dump": 1, "lon": 2}
COLLECTORS = {"out", "dump"}
DATA = {"d1", "d1b", "d0", "d0b", "outb"}  # the switches' drive, whose edges the wiring slows
DATA_SPACE = 1.5

# ROW PLANS
# Devices named here go into these rows, bottom first. Any other device joins rows by kind below them.
# The driver's output stage is on top, so that its outputs leave the block straight up towards the core.
PLANS = {
    "loira_cml": [
        ["xchub", "xcbias"],
        ["xmlvl", "xmhub", "xmbiasfeed"],
        ["xmfrcinvp", "xmfrcbufp", "xmselinvp", "xmpassdatap", "xmpassforcep"],
        ["xmtailinput", "xmtailforce", "xmtailout", "xmbias", "xmfrcinvn", "xmfrcbufn", "xmselinvn", "xmpassdatan", "xmoffdata",
         "xmpassforcen", "xmoffforce"],
        ["xrtermp", "xrtermn", "xmprep", "xmpren", "xmfrcp", "xmfrcn", "xrprep", "xrpren", "xqreplica", "xrreplica"],
        ["xrloadp", "xmoutn", "xmoutp", "xrloadn"],
    ],
}

MODELS = {"sg13_lv_nmos": "nmos", "sg13_lv_pmos": "pmos", "sg13_hv_pmos": "pmosHV", "npn13g2": "npn13G2",
          "rppd": "rppd", "rsil": "rsil", "cap_cmim": "cmim"}


def snap(value):
    return round(value / GRID) * GRID


# NETLISTS

class Element:
    def __init__(self, name, nodes, model, params):
        self.name, self.nodes, self.model, self.params = name, nodes, model, params

    @property
    def kind(self):
        return MODELS.get(self.model.lower())


def read_subcircuits(paths):
    """Each subcircuit's ports and elements, from SPICE files with continuation lines joined."""
    subcircuits, current = {}, None
    for path in paths:
        text = re.sub(r"\n\+", " ", (ROOT / path).read_text())
        for line in text.splitlines():
            line = line.split(";")[0].strip()
            if not line or line.startswith("*"):
                continue
            words = line.split()
            if words[0].lower() == ".subckt":
                current = subcircuits[words[1]] = ([word for word in words[2:] if "=" not in word], [])
            elif words[0].lower() == ".ends":
                current = None
            elif current is not None and words[0][0] in "xX":
                plain = [word for word in words[1:] if "=" not in word]
                params = dict(word.split("=", 1) for word in words[1:] if "=" in word)
                current[1].append(Element(words[0], plain[:-1], plain[-1], params))
    return subcircuits


# PCELLS

def pcell_params(element):
    """The PCell's parameters, as strings, from the element's own values."""
    kind, values = element.kind, {key.lower(): value for key, value in element.params.items()}
    if kind in ("nmos", "pmos", "pmosHV"):
        return {"w": values["w"], "l": values["l"], "ng": values.get("ng", "1")}
    if kind == "npn13G2":
        return {"Nx": int(values.get("nx", "1"))}
    if kind in ("rppd", "rsil"):
        return {"w": values["w"], "l": values["l"], "b": "0"}
    if kind == "cmim":
        return {"w": values["w"], "l": values["l"]}
    raise SystemExit(f"{element.name}: no PCell for the model {element.model}")


def variant_name(element):
    params = pcell_params(element)
    text = "_".join(f"{key}{value}" for key, value in sorted(params.items()))
    return f"{TOP}_{element.kind}_{re.sub(r'[^A-Za-z0-9]+', '_', text)}"


def kit_environment(folder):
    """KLayout with the kit's PCells, and a temporary folder of this build's own.

    The kit's PCell library writes each preprocessed module to a fixed name in the
    temporary folder and deletes it after loading, so two builds that share /tmp can
    delete each other's file."""
    for name in ("klayout_home", "tmp"):
        (folder / name).mkdir(parents=True, exist_ok=True)
    return dict(os.environ, KLAYOUT_PATH=str(KIT), KLAYOUT_HOME=str(folder / "klayout_home"), TMPDIR=str(folder / "tmp"))


def make_pcells(elements, folder):
    """Each variant generated once in KLayout, as a gdstk cell by its name."""
    variants = {variant_name(one): (one.kind, pcell_params(one)) for one in elements}
    spec, gds = folder / "pcells.json", folder / "pcells.gds"
    spec.write_text(json.dumps(variants, indent=1, sort_keys=True))
    gds.unlink(missing_ok=True)
    environment = kit_environment(folder)
    run = subprocess.run(["klayout", "-zz", "-r", str(ROOT / "layout" / "pcells.py"), "-rd", f"spec={spec}", "-rd", f"out={gds}"],
                         env=environment, capture_output=True, text=True)
    if run.returncode or not gds.exists():
        raise SystemExit(f"KLayout did not generate the PCells:\n{run.stdout}\n{run.stderr}")
    library = gdstk.read_gds(str(gds))
    cells = {cell.name: cell for cell in library.cells}
    missing = set(variants) - set(cells)
    if missing:
        raise SystemExit(f"KLayout left out the PCells {sorted(missing)}")
    return cells


def boxes(cell, layer):
    """Bounding boxes of a cell's polygons on one layer, each once, since PCells draw some twice."""
    found = set()
    for polygon in cell.polygons:
        if (polygon.layer, polygon.datatype) == layer:
            (x0, y0), (x1, y1) = polygon.bounding_box()
            found.add(tuple(snap(value) for value in (x0, y0, x1, y1)))
    return sorted(found)


# SHAPES

class Shapes:
    """Rectangles, references and pins in a part's own coordinates, before it is moved to the origin."""

    def __init__(self):
        self.rects, self.refs, self.pins = [], [], []

    def rect(self, layer, x0, y0, x1, y1):
        self.rects.append((layer, snap(min(x0, x1)), snap(min(y0, y1)), snap(max(x0, x1)), snap(max(y0, y1))))

    def square(self, layer, x, y, size):
        self.rect(layer, x - size / 2, y - size / 2, x + size / 2, y + size / 2)

    def via(self, lower, x, y, pads=True):
        """A via from metal lower to metal lower + 1, with pads on both metals."""
        self.square(VIA[lower], x, y, 0.19)
        if pads:
            self.square(METAL[lower], x, y, PAD)
            self.square(METAL[lower + 1], x, y, PAD)

    def stack(self, lower, upper, x, y):
        for level in range(lower, upper):
            self.via(level, x, y)

    def pin(self, terminal, x, y):
        """A Metal2 stub from (x, y) up to the part's top edge."""
        self.pins.append((terminal, snap(x), snap(y)))

    def part(self, name, top_margin=0.4):
        """The finished part, its shapes moved so that its bounding box starts at the origin."""
        xs, ys = [], []
        for _, x0, y0, x1, y1 in self.rects:
            xs += [x0, x1]
            ys += [y0, y1]
        for cell, (dx, dy) in self.refs:
            (x0, y0), (x1, y1) = cell.bounding_box()
            xs += [x0 + dx, x1 + dx]
            ys += [y0 + dy, y1 + dy]
        for _, x, y in self.pins:
            xs += [x - WIRE / 2, x + WIRE / 2]
            ys.append(y + top_margin)
        left, bottom, right, top = min(xs), min(ys), max(xs), max(ys) + top_margin
        for _, x, y in self.pins:
            self.rect(METAL[2], x - WIRE / 2, y - WIRE / 2, x + WIRE / 2, top)
        cell = gdstk.Cell(name)
        for placed_cell, (dx, dy) in self.refs:
            cell.add(gdstk.Reference(placed_cell, (snap(dx - left), snap(dy - bottom))))
        for layer, x0, y0, x1, y1 in self.rects:
            cell.add(gdstk.rectangle((snap(x0 - left), snap(y0 - bottom)), (snap(x1 - left), snap(y1 - bottom)), layer=layer[0], datatype=layer[1]))
        pins = [(terminal, snap(x - left)) for terminal, x, _ in self.pins]
        return Part(cell, snap(right - left), snap(top - bottom), pins)


class Part:
    """A placeable cell whose pins are Metal2 stubs that end on its top edge."""

    def __init__(self, cell, width, height, pins, children=(), tracks=None, mirrored=False):
        self.cell, self.width, self.height, self.pins = cell, width, height, pins
        self.children = list(children)  # (Part, mapping, (x, y)) with the part's own mirroring
        self.tracks = tracks or {}  # Metal3 boxes by net
        self.mirrored = mirrored

    def mirror(self):
        """The same cell turned over left to right."""
        pins = [(terminal, snap(self.width - x)) for terminal, x in self.pins]
        return Part(self.cell, self.width, self.height, pins, self.children, self.tracks, not self.mirrored)

    def reference(self, x, y):
        if self.mirrored:
            return gdstk.Reference(self.cell, (snap(x + self.width), snap(y)), rotation=math.pi, x_reflection=True)
        return gdstk.Reference(self.cell, (snap(x), snap(y)))

    def outward(self, box, origin):
        """A box in the part's cell, in the coordinates of the cell that places the part at origin."""
        x0, y0, x1, y1 = box
        if self.mirrored:
            x0, x1 = self.width - x1, self.width - x0
        return (x0 + origin[0], y0 + origin[1], x1 + origin[0], y1 + origin[1])


# DEVICE PARTS

def tap(shapes, x0, x1, y, well):
    """A substrate tie (well False) or an NWell tie along x, contacted all along."""
    shapes.rect(ACTIV, x0, y - 0.3, x1, y + 0.3)
    shapes.rect(METAL[1], x0 + 0.02, y - 0.2, x1 - 0.02, y + 0.2)
    count = int((x1 - x0 - 0.4) / 0.5) + 1
    start = (x0 + x1) / 2 - (count - 1) * 0.25
    for n in range(count):
        shapes.square(CONT, start + n * 0.5, y, 0.16)
    if not well:
        shapes.rect(PSD, x0 - 0.2, y - 0.5, x1 + 0.2, y + 0.5)


def mos_part(name, cell, kind):
    """Sources joined below the channel, drains above it, gates in a poly bar on top, and a body tie below all."""
    shapes = Shapes()
    shapes.refs.append((cell, (0, 0)))
    strips = sorted(boxes(cell, METAL[1]))
    fingers = sorted(boxes(cell, GATPOLY))
    finger_top = max(box[3] for box in strips)
    sources, drains = strips[0::2], strips[1::2]
    left, right = strips[0][0], strips[-1][2]
    # SOURCES
    source_x, bar = left - 1.0, (-0.62, -0.32)
    for x0, _, x1, _ in sources:
        shapes.rect(METAL[1], x0, bar[0], x1, 0.05)
    shapes.rect(METAL[1], source_x - 0.2, bar[0], sources[-1][2], bar[1])
    shapes.via(1, source_x, sum(bar) / 2)
    shapes.pin("s", source_x, sum(bar) / 2)
    # DRAINS
    drain_x, bar = right + 1.0, (finger_top + 0.32, finger_top + 0.62)
    for x0, _, x1, _ in drains:
        shapes.rect(METAL[1], x0, finger_top - 0.05, x1, bar[1])
    shapes.rect(METAL[1], drains[0][0], bar[0], drain_x + 0.2, bar[1])
    shapes.via(1, drain_x, sum(bar) / 2)
    shapes.pin("d", drain_x, sum(bar) / 2)
    # GATES
    bar = (finger_top + 0.92, finger_top + 1.32)
    gate_x = (fingers[0][0] + fingers[-1][2]) / 2
    for x0, _, x1, y1 in fingers:
        shapes.rect(GATPOLY, x0, y1 - 0.05, x1, bar[1])
    shapes.rect(GATPOLY, min(fingers[0][0], gate_x - 0.25), bar[0], max(fingers[-1][2], gate_x + 0.25), bar[1])
    shapes.square(CONT, gate_x, sum(bar) / 2, 0.16)
    shapes.rect(METAL[1], gate_x - 0.18, sum(bar) / 2 - 0.18, gate_x + 0.18, finger_top + 2.0)
    shapes.via(1, gate_x, finger_top + 1.75)
    shapes.pin("g", gate_x, finger_top + 1.75)
    # BODY TIE
    well = kind != "nmos"
    body_x, tie_y = left - 1.8, -1.65
    tap(shapes, body_x - 0.35, right + 0.3, tie_y, well)
    shapes.via(1, body_x, tie_y)
    shapes.pin("b", body_x, tie_y)
    top = finger_top + 1.6
    if finger_top > 18.0:
        # a second tie above the gates brings the upper part of a tall finger within
        # the 20 um of a tie that the latch-up rules allow
        top_tie = finger_top + 2.6
        tap(shapes, body_x - 0.35, right + 0.3, top_tie, well)
        top = top_tie + 1.0
    if well:
        # 0.62 around a tie is what a thick-oxide well needs
        outline = (body_x - 1.05, tie_y - 1.0, drain_x + 0.6, top)
        shapes.rect(NWELL, *outline)
        if kind == "pmosHV":
            shapes.rect(THICKOX, *outline)
    return shapes.part(name)


def npn_part(name, cell):
    """Collector and base brought out beside the emitter, whose Metal2 the PCell draws."""
    shapes = Shapes()
    shapes.refs.append((cell, (0, 0)))
    bars = sorted(boxes(cell, METAL[1]), key=lambda box: box[1])
    base, collector = bars[0], bars[-1]
    emitter = boxes(cell, METAL[2])[0]
    # Collector and base stubs lie well apart, since on the upper devices they carry out and LO+.
    # COLLECTOR
    y = (collector[1] + collector[3]) / 2
    shapes.rect(METAL[1], collector[2] - 0.1, collector[1], emitter[2] + 1.9, collector[3])
    shapes.via(1, emitter[2] + 1.7, y)
    shapes.pin("c", emitter[2] + 1.7, y)
    # BASE
    y = (base[1] + base[3]) / 2
    shapes.rect(METAL[1], emitter[0] - 1.9, base[1], base[0] + 0.1, base[3])
    shapes.via(1, emitter[0] - 1.7, y)
    shapes.pin("b", emitter[0] - 1.7, y)
    # EMITTER
    shapes.pin("e", (emitter[0] + emitter[2]) / 2, (emitter[1] + emitter[3]) / 2)
    return shapes.part(name)


def resistor_part(name, cell):
    """The upper head's pin above it, the lower head's beside it on the left."""
    shapes = Shapes()
    shapes.refs.append((cell, (0, 0)))
    heads = sorted(boxes(cell, METAL[1]), key=lambda box: box[1])
    lower, upper = heads[0], heads[-1]
    # UPPER HEAD
    x, y = (upper[0] + upper[2]) / 2, (upper[1] + upper[3]) / 2
    shapes.via(1, x, y, pads=False)
    shapes.square(METAL[2], x, y, PAD)
    shapes.pin("p", x, y)
    # LOWER HEAD
    x, y = lower[0] - 1.25, (lower[1] + lower[3]) / 2
    shapes.rect(METAL[1], x - 0.2, lower[1], lower[0] + 0.1, lower[3])
    shapes.via(1, x, y)
    shapes.pin("n", x, y)
    return shapes.part(name)


def cap_part(name, cell):
    """Top plate up through TopMetal1 to a Metal5 pad above the cap, bottom plate from a Metal5 tab on its left."""
    shapes = Shapes()
    shapes.refs.append((cell, (0, 0)))
    mim = boxes(cell, MIM)[0]
    plate = boxes(cell, METAL[5])[0]
    top_plate = boxes(cell, TOPMETAL1)[0]
    # TOP PLATE
    # the landing pad keeps 1.5 um from the bottom plate, whose coupling would add to the cap
    x, pad_y = (mim[0] + mim[2]) / 2, plate[3] + 1.5 + 0.9
    # The feed covers the whole top plate, which is narrower than TopMetal1's minimum on a small cap.
    shapes.rect(TOPMETAL1, x - 0.82, top_plate[1], x + 0.82, pad_y + 1.0)
    shapes.rect(METAL[5], x - 0.82, pad_y - 0.9, x + 0.82, pad_y + 0.9)
    shapes.square(TOPVIA1, x, pad_y + 0.35, 0.42)
    shapes.stack(2, 5, x, pad_y - 0.45)
    shapes.pin("t", x, pad_y - 0.45)
    # BOTTOM PLATE
    x, y = plate[0] - 0.8, plate[3] - 0.6
    shapes.rect(METAL[5], plate[0] - 1.4, plate[3] - 1.2, plate[0] + 0.05, plate[3])
    shapes.stack(2, 5, x, y)
    shapes.pin("b", x, y)
    return shapes.part(name, top_margin=0.5)


def neutral_pair_part(name, cap_cell, resistor_cell):
    """The neutralizing capacitor and its series resistor, joined on TopMetal1.

    The node between them sees the carrier from both sides, and capacitance to ground there turns the
    neutralizing current away from the wanted phase, so it is kept off the routing channels.
    """
    shapes = Shapes()
    shapes.refs.append((cap_cell, (0, 0)))
    mim = boxes(cap_cell, MIM)[0]
    plate = boxes(cap_cell, METAL[5])[0]
    top_plate = boxes(cap_cell, TOPMETAL1)[0]
    heads = sorted(boxes(resistor_cell, METAL[1]), key=lambda box: box[1])
    lower, upper = heads[0], heads[-1]
    (left, _), _ = resistor_cell.bounding_box()
    # RESISTOR
    # its upper head level with the middle of the capacitor, right of the bottom plate
    middle = (mim[1] + mim[3]) / 2
    dx, dy = plate[2] + 2.0 - left, middle - (upper[1] + upper[3]) / 2
    shapes.refs.append((resistor_cell, (dx, dy)))
    head_x = dx + (upper[0] + upper[2]) / 2
    # JOINT
    shapes.stack(1, 5, head_x, middle)
    shapes.square(METAL[5], head_x, middle, 1.0)
    shapes.square(TOPVIA1, head_x, middle, 0.42)
    centre = (top_plate[0] + top_plate[2]) / 2, (top_plate[1] + top_plate[3]) / 2
    # TopMetal1 covers the whole top plate, which is narrower than TopMetal1's minimum on a small cap
    shapes.rect(TOPMETAL1, min(top_plate[0], centre[0] - 0.82), min(top_plate[1], centre[1] - 0.82),
                max(top_plate[2], centre[0] + 0.82), max(top_plate[3], centre[1] + 0.82))
    shapes.rect(TOPMETAL1, centre[0], middle - 0.82, head_x + 0.82, middle + 0.82)
    # FEED END
    x, y = dx + lower[2] + 1.25, dy + (lower[1] + lower[3]) / 2
    shapes.rect(METAL[1], dx + lower[2] - 0.1, dy + lower[1], x + 0.2, dy + lower[3])
    shapes.via(1, x, y)
    shapes.pin("r", x, y)
    # BOTTOM PLATE
    x, y = plate[0] - 0.8, plate[3] - 0.6
    shapes.rect(METAL[5], plate[0] - 1.4, plate[3] - 1.2, plate[0] + 0.05, plate[3])
    shapes.stack(2, 5, x, y)
    shapes.pin("b", x, y)
    return shapes.part(name, top_margin=0.5)


TERMINALS = {"nmos": "d g s b", "pmos": "d g s b", "pmosHV": "d g s b", "npn13G2": "c b e", "rppd": "p n", "rsil": "p n", "cmim": "t b"}


def device_parts(elements, cells):
    """One part for each PCell variant, by the variant's name."""
    parts = {}
    for element in elements:
        name = variant_name(element)
        if name in parts:
            continue
        kind, cell = element.kind, cells[name]
        if kind in ("nmos", "pmos", "pmosHV"):
            parts[name] = mos_part(f"{name}_part", cell, kind)
        elif kind == "npn13G2":
            parts[name] = npn_part(f"{name}_part", cell)
        elif kind in ("rppd", "rsil"):
            parts[name] = resistor_part(f"{name}_part", cell)
        else:
            parts[name] = cap_part(f"{name}_part", cell)
    return parts


def placed(element, parts, nets=None):
    """The element's part and its nets by terminal. A net given in nets replaces every node."""
    terminals = TERMINALS[element.kind].split()
    nodes = [nets or node for node in element.nodes]
    return parts[variant_name(element)], dict(zip(terminals, nodes))


# ROUTING

def width_of(net):
    return SUPPLY_WIRE if net in SUPPLIES else WIRE


def space_between(one, other):
    if one in RF or other in RF:
        return RF_SPACE
    if one in DATA or other in DATA:
        return DATA_SPACE
    return PITCH - WIRE


def positions(start, nets):
    """Centre lines of wires laid side by side from start, each net at its own width and spacing."""
    found, edge, previous = {}, start, None
    for net in nets:
        if previous is not None:
            edge += space_between(previous, net)
        found[net] = edge + width_of(net) / 2
        edge, previous = edge + width_of(net), net
    return found, edge


def track_order(net, nets):
    """A net's place in its channel, counted from the row. Ground shields LO+ where a collector shares the channel."""
    if net == "gnd" and "lop" in nets and COLLECTORS & set(nets):
        return 0.5
    return RF_ORDER.get(net, 3 if net in DATA else 4)


def route_block(name, rows, external):
    """Rows of parts, each with a channel of Metal3 tracks above it, one a net.

    A net in more than one channel gets a slot in the zone on the left, where a Metal4 spine joins its tracks.
    An external net leaves the block as a Metal2 stub up from its top track: over one of its pins in the top
    row where it has one, else from its slot.
    """
    channels = []
    for row in rows:
        nets = []
        for part, mapping in row:
            for terminal, _ in part.pins:
                if mapping[terminal] not in nets:
                    nets.append(mapping[terminal])
        channels.append(nets)
    for net in external:
        if net not in channels[-1]:
            channels[-1].append(net)
    top_pins = {mapping[terminal] for part, mapping in rows[-1] for terminal, _ in part.pins}
    seen = list(dict.fromkeys(net for nets in channels for net in nets))
    spans = {net: [k for k, nets in enumerate(channels) if net in nets] for net in seen}
    # An external net with a single pin, in the top row, needs no track. Its stub goes straight through.
    count = Counter(mapping[terminal] for row in rows for part, mapping in row for terminal, _ in part.pins)
    through = {net for net in external if count[net] == 1 and net in top_pins}
    channels[-1] = [net for net in channels[-1] if net not in through]
    # The carrier's nets lie nearest their row, so that their stubs are the shortest. Ground runs between LO+
    # and the collectors, since their coupling adds to the Cbc leakage without following its corners; unshielded,
    # LO+ and the output shared 1.1 fF. LO- lies beyond the collector, as its coupling joins the neutralization.
    channels = [sorted(nets, key=lambda net: track_order(net, nets)) for nets in channels]
    zone = [net for net in seen if len(spans[net]) > 1 or (net in external and net not in top_pins)]
    slot, zone_edge = positions(ZONE, zone)
    start = zone_edge + GAP if zone else 0.0

    cell, shapes, children, tracks = gdstk.Cell(name), Shapes(), [], {}
    track_y, exits, y, right = {}, {}, 0.0, start
    for k, row in enumerate(rows):
        # Parts hang from their row's top, so that the stubs of the lower ones stay short.
        x, stubs = start, []
        row_top = y + max(part.height for part, _ in row)
        for part, mapping in row:
            children.append((part, mapping, (snap(x), snap(row_top - part.height))))
            stubs += [(mapping[terminal], x + pin_x, row_top) for terminal, pin_x in part.pins]
            x += part.width + GAP
        right = max(right, x - GAP)
        centres, edge = positions(row_top + MARGIN - WIRE / 2, channels[k])
        track_y.update({(k, net): centre for net, centre in centres.items()})
        # STUBS
        for net, pin_x, pin_top in stubs:
            if net in through:
                exits[net] = pin_x
                shapes.rect(METAL[2], pin_x - WIRE / 2, pin_top - 0.05, pin_x + WIRE / 2, edge)
                continue
            level = track_y[k, net]
            shapes.rect(METAL[2], pin_x - WIRE / 2, pin_top - 0.05, pin_x + WIRE / 2, level + WIRE / 2)
            shapes.via(2, pin_x, level, pads=False)
            if k == len(rows) - 1 and net in external and net not in exits:
                exits[net] = pin_x
        # TRACKS
        for net in channels[k]:
            places = [pin_x for stub_net, pin_x, _ in stubs if stub_net == net] + ([slot[net]] if net in slot else [])
            level, half = track_y[k, net], width_of(net) / 2
            box = (min(places) - max(WIRE, half), level - half, max(places) + max(WIRE, half), level + half)
            shapes.rect(METAL[3], *box)
            tracks.setdefault(net, []).append(tuple(map(snap, box)))
        y = edge + MARGIN - WIRE / 2
    top = y
    # SPINES
    for net in zone:
        levels = [track_y[k, net] for k in spans[net]]
        if len(levels) > 1:
            half = width_of(net) / 2
            shapes.rect(METAL[4], slot[net] - half, min(levels) - half, slot[net] + half, max(levels) + half)
            for level in levels:
                shapes.via(3, slot[net], level, pads=False)
    # EXITS
    pins = []
    for net in external:
        x = exits.get(net, slot.get(net))
        if net in through:
            shapes.rect(METAL[2], x - WIRE / 2, top - 1.0, x + WIRE / 2, top)
        else:
            level = track_y[len(rows) - 1, net]
            shapes.rect(METAL[2], x - WIRE / 2, level - WIRE / 2, x + WIRE / 2, top)
            if net not in exits:
                shapes.via(2, x, level, pads=False)
        pins.append((net, snap(x)))

    for layer, x0, y0, x1, y1 in shapes.rects:
        cell.add(gdstk.rectangle((x0, y0), (x1, y1), layer=layer[0], datatype=layer[1]))
    for part, _, (x, y) in children:
        cell.add(part.reference(x, y))
    return Part(cell, snap(right), snap(top), pins, children, tracks)


def find_track(part, net):
    """A Metal3 track of the net in the part or below it, in the part's own coordinates."""
    if net in part.tracks:
        return part.tracks[net][0]
    for child, mapping, origin in part.children:
        inner = {outer: inner for inner, outer in mapping.items()}
        if net in inner and child.children:
            found = find_track(child, inner[net])
            if found:
                return child.outward(found, origin)
    return None


# FLOOR PLAN

def uses(elements):
    return Counter(node for element in elements for node in set(element.nodes))


def auto_rows(elements, parts, width=160.0):
    """Devices grouped by kind, in netlist order, in rows no wider than width. Passives share their rows."""
    rows = []
    for kinds in (("nmos",), ("pmos",), ("pmosHV",), ("npn13G2", "rppd", "rsil", "cmim")):
        row, used = [], 0.0
        for element in [one for one in elements if one.kind in kinds]:
            part = placed(element, parts)
            if row and used + part[0].width > width:
                rows.append(row)
                row, used = [], 0.0
            row.append(part)
            used += part[0].width + GAP
        if row:
            rows.append(row)
    return rows


def subcircuit_block(name, model, ports, elements, parts, external):
    """The subcircuit's rows after its plan, if it has one. Devices that the plan does not name go first, by kind."""
    by_name = {element.name: element for element in elements}
    planned = [[by_name[one] for one in row if one in by_name] for row in PLANS.get(model, [])]
    named = {id(element) for row in planned for element in row}
    rest = [element for element in elements if id(element) not in named]
    rows = (auto_rows(rest, parts) if rest else []) + [[placed(element, parts) for element in row] for row in planned if row]
    return route_block(name, rows, [port for port in ports if port in external])


def units(elements):
    """The core's units, each its elements by role, found from their wiring with the upper device on lop."""
    npns = [one for one in elements if one.kind == "npn13G2"]
    found = []
    for upper in [one for one in npns if one.nodes[1] == "lop"]:
        middle = upper.nodes[2]
        switch = next(one for one in npns if one.nodes[0] == middle)
        emitter = switch.nodes[2]
        degeneration = next(one for one in elements if one.kind in ("rppd", "rsil") and emitter in one.nodes[:2])
        # a unit drawn without its middle-node capacitor keeps its place in the row
        middle_cap = next((one for one in elements if one.kind == "cmim" and middle in one.nodes[:2]), None)
        found.append({"upper": upper, "switch": switch, "degeneration": degeneration, "middle": middle_cap})
    # NEUTRALIZING PAIRS
    # lon feeds a resistor, then a capacitor onto the collector net
    for collector in dict.fromkeys(unit["upper"].nodes[0] for unit in found):
        caps = [one for one in elements if one.kind == "cmim" and one.nodes[1] == collector]
        mine = [unit for unit in found if unit["upper"].nodes[0] == collector]
        for unit, cap in zip(mine, caps):
            unit["neutral"] = cap
            unit["feed"] = next(one for one in elements if one.kind in ("rppd", "rsil") and cap.nodes[0] in one.nodes[:2]
                                and "lon" in one.nodes[:2])
    return found


def unit_block(name, unit, parts, cells, pairs, external, dummy=False):
    def one(role):
        return placed(unit[role], parts, "gnd" if dummy else None)

    # UPPER ROW
    # Left to right the pins run LO+, middle, out, out, LO-, so no net crosses another there.
    cap, resistor = unit["neutral"], unit["feed"]
    pair_name = f"{variant_name(cap)}_with{variant_name(resistor).removeprefix(TOP)}"
    if pair_name not in pairs:
        pairs[pair_name] = neutral_pair_part(pair_name, cells[variant_name(cap)], cells[variant_name(resistor)])
    feed_end = next(node for node in resistor.nodes[:2] if node not in cap.nodes)
    pair = [(pairs[pair_name], {"b": cap.nodes[1], "r": feed_end})]
    if dummy:  # shorted dummies need every terminal on ground, the joint too
        pair = [one("neutral"), one("feed")]
    middle = [[one("middle")]] if unit["middle"] is not None else []
    rows = [[one("switch"), one("degeneration")], *middle, [one("upper"), *pair]]
    return route_block(name, rows, ["gnd"] if dummy else external)


def rfdac_block(ports, elements, parts, cells, external):
    """Vbb network below, then the dump row, then the output row, each row M L M between dummy units."""
    found = units(elements)
    pairs = {}
    taken = {id(element) for unit in found for element in unit.values() if element is not None}
    count = uses(elements)
    rows = []
    rest = [one for one in elements if id(one) not in taken]
    # The base feed sits at the left end of the output row, so that LO+ does not reach down to the Vbb row.
    feeds = [one for one in rest if "lop" in one.nodes or "lon" in one.nodes]
    rows.append([placed(one, parts) for one in rest if one not in feeds])
    for collector in ("dump", "out"):
        mine = [unit for unit in found if unit["upper"].nodes[0] == collector]
        msb = [unit for unit in mine if unit["switch"].nodes[1] in ("d1", "d1b")]
        lsb = [unit for unit in mine if unit["switch"].nodes[1] in ("d0", "d0b")]
        if len(msb) != 2 or len(lsb) != 1:
            raise SystemExit(f"the core's {collector} row needs two MSB units and one LSB unit, and has {len(msb)} and {len(lsb)}")
        dummy = unit_block(f"loira_txcore_dummy_{collector}", mine[0], parts, cells, pairs, [], dummy=True)
        blocks = []
        for index, unit in enumerate([msb[0], lsb[0], msb[1]]):
            inner = [element for element in unit.values() if element is not None]
            local = Counter(node for element in inner for node in set(element.nodes))
            outside = [net for net in dict.fromkeys(node for element in inner for node in element.nodes)
                       if count[net] > local[net] or net in ports]
            block = unit_block(f"loira_txcore_unit_{collector}_{index}", unit, parts, cells, pairs, outside)
            blocks.append((block, {net: net for net in outside}))
        # the second MSB unit and the right dummy are mirror images of the first and the left
        row = [(dummy, {"gnd": "gnd"}), blocks[0], blocks[1], (blocks[2][0].mirror(), blocks[2][1]), (dummy.mirror(), {"gnd": "gnd"})]
        if collector == "out":
            row = [placed(one, parts) for one in feeds] + row
        rows.append(row)
    return route_block("loira_txcore_rfdac", rows, [port for port in ports if port in external])


def build(subcircuits, parts, cells):
    ports, instances = subcircuits[TOP]
    shared = uses(instances)
    top_row, blocks = [], {}
    local_rf = {"lop", "lon", "out", "dump", "vbias", "vcc25"}
    order = {"loira_trimdac": 0, "loira_cml": 1, "loira_rfdac": 2}
    # The MSB driver lies left of the core and the LSB driver right of it. The MSB side is mirrored, so
    # that both drivers' spine zones face the core.
    msb = [one for one in instances if one.model in ("loira_trimdac", "loira_cml") and "msb" in one.name]
    lsb = [one for one in instances if one.model in ("loira_trimdac", "loira_cml") and "msb" not in one.name]
    core = [one for one in instances if one.model == "loira_rfdac"]
    sequence = sorted(msb, key=lambda one: order[one.model]) + core + sorted(lsb, key=lambda one: -order[one.model])
    for instance in sequence:
        mirrored = instance in msb
        child_ports, elements = subcircuits[instance.model]
        mapping = dict(zip(child_ports, instance.nodes))
        if instance.model == "loira_rfdac":
            external = [port for port in child_ports if not (mapping[port] in local_rf and shared[mapping[port]] == 1)]
            block = rfdac_block(child_ports, elements, parts, cells, external)
        else:
            if instance.model not in blocks:
                blocks[instance.model] = subcircuit_block(f"loira_txcore_{instance.model.removeprefix('loira_')}", instance.model,
                                                          child_ports, elements, parts, child_ports)
            block = blocks[instance.model]
        top_row.append((block.mirror() if mirrored else block, mapping))
    whole = route_block(TOP, [top_row], [])
    return whole, ports, [instance.name for instance in sequence]


def label_ports(whole, ports):
    missing = []
    for port in ports:
        box = find_track(whole, port)
        if box is None:
            missing.append(port)
            continue
        x, y = box[0] + WIRE, (box[1] + box[3]) / 2
        whole.cell.add(gdstk.Label(port, (snap(x), snap(y)), layer=METAL[3][0], texttype=LABEL_PURPOSE))
    if missing:
        raise SystemExit(f"no metal found for the ports {missing}")


def all_tracks(part):
    """One track of each net in the part and below it. Nets that a child does not export keep their names."""
    found = {net: boxes[0] for net, boxes in part.tracks.items()}
    for child, mapping, origin in part.children:
        if child.children:
            for net, box in all_tracks(child).items():
                found.setdefault(mapping.get(net, net), child.outward(box, origin))
    return found


def label_inner_nets(whole, names):
    """Name each block's own nets after the schematic's flat names, which the symmetric units would otherwise lose."""
    for (child, mapping, origin), name in zip(whole.children, names):
        for net, box in sorted(all_tracks(child).items()):
            if net not in mapping:
                x0, y0, x1, y1 = child.outward(box, origin)
                whole.cell.add(gdstk.Label(f"{name}/{net}", (snap(x0 + WIRE), snap((y0 + y1) / 2)), layer=METAL[3][0], texttype=LABEL_PURPOSE))


# OUTPUT

def all_elements(subcircuits):
    return [element for name in subcircuits for element in subcircuits[name][1] if element.kind]


def snapshot(gds, png, folder):
    environment = kit_environment(folder)
    run = subprocess.run(["klayout", "-zz", "-r", str(ROOT / "layout" / "snapshot.py"), "-rd", f"gds={gds}", "-rd", f"png={png}",
                          "-rd", "width_px=1600"], env=environment, capture_output=True, text=True)
    if run.returncode or not Path(png).exists():
        raise SystemExit(f"KLayout did not draw the picture:\n{run.stdout}\n{run.stderr}")


def main():
    parser = argparse.ArgumentParser(description="Draw loira_txcore with the kit's PCells, and write its GDS and a picture.")
    parser.add_argument("--gds", default="build/gds/loira_txcore.gds")
    parser.add_argument("--png", default="doc/txcore_layout.png")
    parser.add_argument("--spice", nargs="*", default=SOURCES, help="the cells' files")
    parser.add_argument("--cell", default=TOP, help="a single subcircuit of plain devices, drawn alone")
    args = parser.parse_args()
    folder = ROOT / "build" / "layout"
    folder.mkdir(parents=True, exist_ok=True)
    subcircuits = read_subcircuits(args.spice)
    elements = all_elements(subcircuits)
    cells = make_pcells(elements, folder)
    parts = device_parts(elements, cells)
    if args.cell == TOP:
        whole, ports, names = build(subcircuits, parts, cells)
        label_inner_nets(whole, names)
    else:
        ports, inner = subcircuits[args.cell]
        whole = route_block(args.cell, auto_rows(inner, parts), [])
    label_ports(whole, ports)
    library = gdstk.Library(args.cell, unit=1e-6, precision=1e-9)
    library.add(whole.cell, *whole.cell.dependencies(True))
    gds = ROOT / args.gds
    gds.parent.mkdir(parents=True, exist_ok=True)
    library.write_gds(str(gds))
    print(f"wrote {args.gds}: {whole.width:.1f} x {whole.height:.1f} um")
    if args.png:
        snapshot(gds, ROOT / args.png, folder)
        print(f"wrote {args.png}")


if __name__ == "__main__":
    sys.exit(main())
