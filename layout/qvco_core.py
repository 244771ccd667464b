#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# qvco_core.py  floorplan and wiring of the drawn quadrature core
# ---------------------------------------------------------------------------
"""Draw qvco_core (without its inductors) into build/layout/qvco_core.gds.

The kit's PCells run in KLayout's Python module, so the Python that runs this
script must have it.
"""

import math
import os
import sys

import gdstk

PDK_PYTHON = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"),
                          "ihp-sg13g2", "libs.tech", "klayout", "python")
sys.path[:0] = [PDK_PYTHON, os.path.join(PDK_PYTHON, "pycell4klayout-api", "source", "python")]

import klayout.db as kdb          # noqa: E402
import sg13g2_pycell_lib          # noqa: E402,F401  registers the library SG13_dev

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
OUT = os.path.join(ROOT, "build", "layout", "qvco_core.gds")
PCELLS = os.path.join(ROOT, "build", "layout", "pcells")

GRID = 0.005

# ---------------------------------------------------------------------------
# Layers
# ---------------------------------------------------------------------------

LAYER = {
    "activ": (1, 0),   "poly": (5, 0),    "cont": (6, 0),    "nwell": (31, 0),
    "m1": (8, 0),      "via1": (19, 0),   "m2": (10, 0),     "via2": (29, 0),
    "m3": (30, 0),     "via3": (49, 0),   "m4": (50, 0),     "via4": (66, 0),
    "m5": (67, 0),     "topvia1": (125, 0), "tm1": (126, 0),
    "topvia2": (133, 0), "tm2": (134, 0),
}
PIN = {"m1": 8, "m2": 10, "m3": 30, "m4": 50, "m5": 67, "tm1": 126, "tm2": 134}

# cut, size, space, enclosure by the metal below and above
VIA = {
    ("m1", "m2"):   ("via1", 0.19, 0.29, 0.05, 0.05),
    ("m2", "m3"):   ("via2", 0.19, 0.29, 0.05, 0.05),
    ("m3", "m4"):   ("via3", 0.19, 0.29, 0.05, 0.05),
    ("m4", "m5"):   ("via4", 0.19, 0.29, 0.05, 0.05),
    ("m5", "tm1"):  ("topvia1", 0.42, 0.42, 0.10, 0.42),
    ("tm1", "tm2"): ("topvia2", 0.90, 1.06, 0.50, 0.50),
}
STACK = ["m1", "m2", "m3", "m4", "m5", "tm1", "tm2"]


def snap(value):
    return round(value / GRID) * GRID


def rect(cell, layer, x0, y0, x1, y1):
    x0, x1 = sorted((snap(x0), snap(x1)))
    y0, y1 = sorted((snap(y0), snap(y1)))
    layer_number, datatype = LAYER[layer]
    cell.add(gdstk.rectangle((x0, y0), (x1, y1), layer=layer_number, datatype=datatype))


def label(cell, layer, text, x0, y0, x1, y1):
    number = PIN[layer]
    x0, x1 = sorted((snap(x0), snap(x1)))
    y0, y1 = sorted((snap(y0), snap(y1)))
    cell.add(gdstk.rectangle((x0, y0), (x1, y1), layer=number, datatype=2))
    cell.add(gdstk.Label(text, (snap((x0 + x1) / 2), snap((y0 + y1) / 2)),
                         layer=number, texttype=25))


# ---------------------------------------------------------------------------
# Vias
# ---------------------------------------------------------------------------

def cuts(cell, lower, upper, x0, y0, x1, y1):
    """Fill the overlap x0..x1, y0..y1 of two adjacent metals with cuts."""
    name, size, space, below, above = VIA[(lower, upper)]
    margin = max(below, above)
    width, height = x1 - x0 - 2 * margin, y1 - y0 - 2 * margin
    columns = max(1, int((width - size) // (size + space)) + 1)
    rows = max(1, int((height - size) // (size + space)) + 1)
    if width < size - 1e-9 or height < size - 1e-9:
        raise ValueError(f"no room for {name} in {x1 - x0:.3f} x {y1 - y0:.3f}")
    span_x = columns * size + (columns - 1) * space
    span_y = rows * size + (rows - 1) * space
    left = (x0 + x1 - span_x) / 2
    bottom = (y0 + y1 - span_y) / 2
    for i in range(columns):
        for j in range(rows):
            cx = left + i * (size + space)
            cy = bottom + j * (size + space)
            rect(cell, name, cx, cy, cx + size, cy + size)
    return columns * rows


def stack(cell, lower, upper, x, y, width, height):
    """Via stack centred on x, y, with a pad on every metal between."""
    levels = STACK[STACK.index(lower):STACK.index(upper) + 1]
    for a, b in zip(levels, levels[1:]):
        w, h = width, height
        if b in ("tm1", "tm2"):
            w, h = max(w, 2.5), max(h, 2.5)
        for metal in (a, b):
            if metal not in (lower, upper):
                rect(cell, metal, x - w / 2, y - h / 2, x + w / 2, y + h / 2)
        cuts(cell, a, b, x - w / 2, y - h / 2, x + w / 2, y + h / 2)


# ---------------------------------------------------------------------------
# Kit devices
# ---------------------------------------------------------------------------

class Kit:
    """The kit's PCells, made one at a time and read back as gdstk cells."""

    def __init__(self, library):
        self.library = library
        self.cells = {}
        os.makedirs(PCELLS, exist_ok=True)

    def cell(self, kind, **params):
        key = (kind,) + tuple(sorted(params.items()))
        if key in self.cells:
            return self.cells[key]
        layout = kdb.Layout()
        layout.dbu = 0.001
        pcell = layout.create_cell(kind, "SG13_dev", params)
        name = f"{kind}_" + "_".join(f"{k}{v}" for k, v in sorted(params.items()))
        name = name.replace(".", "p").replace("-", "m")
        top = layout.create_cell(name)
        top.insert(kdb.CellInstArray(pcell.cell_index(), kdb.Trans()))
        top.flatten(True)
        path = os.path.join(PCELLS, name + ".gds")
        layout.write(path, kdb.SaveLayoutOptions())
        read = gdstk.read_gds(path)
        device = [c for c in read.cells if c.name == name][0]
        self.library.add(device)
        self.cells[key] = device
        return device


def shapes(cell, layer):
    number, datatype = LAYER[layer]
    boxes = []
    for polygon in cell.polygons:
        if polygon.layer == number and polygon.datatype == datatype:
            (x0, y0), (x1, y1) = polygon.bounding_box()
            boxes.append((x0, y0, x1, y1))
    return boxes


# ---------------------------------------------------------------------------
# Rows of devices with their wiring channels
# ---------------------------------------------------------------------------
# Every device reaches its nets the same way. Metal2 stubs run up from drains
# and gates and down from sources to Metal3 tracks in the channel above or
# below its row, and each net's tracks meet on one vertical Metal4 bus.

STUB = 0.29          # Metal2 stub width, a via with 0.05 enclosure
GATE_X = -0.35       # gate contact left of the first finger


class Terminal:
    def __init__(self, net, xs, y, up):
        self.net, self.xs, self.y, self.up = net, xs, y, up


def mos(cell, kit, kind, w, l, ng, x, y, nets, gate_stubs=1, common=False):
    """One transistor unit with its active's lower left corner at x, y.

    nets maps d, g and s to net names. With common, drain and source are one
    net on a single bar (the varactors).
    """
    device = kit.cell(kind, w=f"{w}u", l=f"{l}u", ng=ng)
    cell.add(gdstk.Reference(device, (x, y)))
    finger = w / ng
    strips = sorted({(b[0] + b[2]) / 2 for b in shapes(device, "m1")})
    fingers = sorted({(b[0] + b[2]) / 2 for b in shapes(device, "poly")})
    top = y + finger

    # gate bar
    rect(cell, "poly", x - 0.55, top + 0.18, x + fingers[-1] + max(l / 2, 0.15), top + 0.70)
    contacts = [GATE_X] + fingers
    for fx in contacts:
        rect(cell, "cont", x + fx - 0.08, top + 0.46, x + fx + 0.08, top + 0.62)
    rect(cell, "m1", x - 0.52, top + 0.41, x + fingers[-1] + 0.13, top + 0.67)
    gate_xs = [GATE_X]
    if gate_stubs > 1:
        gate_xs += fingers[1::2][:gate_stubs - 1]
    for fx in gate_xs:
        rect(cell, "via1", x + fx - 0.095, top + 0.445, x + fx + 0.095, top + 0.635)
    terminals = [Terminal(nets["g"], [x + fx for fx in gate_xs], top + 0.395, True)]

    # source and drain bars
    def bar(indices, y0):
        for i in indices:
            cx = x + strips[i]
            rect(cell, "m1", cx - 0.105, y0, cx + 0.105, y0 + 0.29)
            rect(cell, "via1", cx - 0.095, y0 + 0.05, cx + 0.095, y0 + 0.24)
        rect(cell, "m2", x + strips[indices[0]] - STUB / 2, y0,
             x + strips[indices[-1]] + STUB / 2, y0 + 0.29)

    if common:
        y0 = y + finger / 2 - 0.145
        bar(list(range(len(strips))), y0)
        terminals.append(Terminal(nets["s"], [x + s for s in strips[0::2]], y0 + 0.29, False))
    else:
        sources = list(range(0, len(strips), 2))
        drains = list(range(1, len(strips), 2))
        bar(sources, y + 0.10)
        bar(drains, top - 0.39)
        terminals.append(Terminal(nets["s"], [x + strips[i] for i in sources], y + 0.39, False))
        terminals.append(Terminal(nets["d"], [x + strips[i] for i in drains], top - 0.39, True))
    extent = (x - 0.6, x + strips[-1] + 0.3)
    return terminals, extent, top + 0.70


def rppd(cell, kit, w, l, x, y, nets):
    """A poly resistor standing up from x, y; nets a (bottom) and b (top)."""
    device = kit.cell("rppd", w=f"{w}u", l=f"{l}u", b=0)
    cell.add(gdstk.Reference(device, (x, y)))
    cx = x + w / 2
    for y0 in (y - 0.43, y + l + 0.13):
        rect(cell, "via1", cx - 0.095, y0 + 0.055, cx + 0.095, y0 + 0.245)
        rect(cell, "m2", cx - STUB / 2, y0 + 0.005, cx + STUB / 2, y0 + 0.295)
    terminals = [Terminal(nets["a"], [cx], y - 0.135, False),
                 Terminal(nets["b"], [cx], y + l + 0.135, True)]
    return terminals, (x - 0.3, x + w + 0.3), y + l + 0.43


TRACK_SPACE = 0.45


class Wiring:
    """Tracks and buses of one cell, drawn once every row is placed."""

    def __init__(self, cell, widths):
        self.cell = cell
        self.widths = widths
        self.tracks = {}
        self.columns = {}
        self.taps = {}
        self.landings = {}

    def width(self, net):
        return self.widths.get(net, 0.4)

    def channel(self, terminals, nets, edge, up):
        """Tracks for the terminals' nets beyond edge; returns the far edge."""
        y = edge + (0.6 if up else -0.6)
        centre = {}
        for net in nets:
            w = self.width(net)
            centre[net] = y + w / 2 if up else y - w / 2
            y += (w + TRACK_SPACE) * (1 if up else -1)
        for terminal in terminals:
            if terminal.up != up:
                continue
            ty = centre[terminal.net]
            w = self.width(terminal.net)
            for x in terminal.xs:
                far = ty + STUB / 2 if up else ty - STUB / 2
                rect(self.cell, "m2", x - STUB / 2, terminal.y, x + STUB / 2, far)
                rect(self.cell, "via2", x - 0.095, ty - 0.095, x + 0.095, ty + 0.095)
                self.add_track(terminal.net, ty, w, x - STUB / 2, x + STUB / 2)
        return y

    def add_track(self, net, y, w, x0, x1):
        for track in self.tracks.setdefault(net, []):
            if abs(track[0] - y) < 1e-6:
                track[2], track[3] = min(track[2], x0), max(track[3], x1)
                return
        self.tracks[net].append([y, w, x0, x1])

    def draw(self, spines):
        """Tracks, buses and the stacks that take p and n to the spines."""
        for net, tracks in self.tracks.items():
            if net in spines:
                x, _ = spines[net]
                for y, w, x0, x1 in tracks:
                    x0, x1 = min(x0, x - 1.25), max(x1, x + 1.25)
                    rect(self.cell, "m3", x0 - 0.1, y - w / 2, x1 + 0.1, y + w / 2)
                    stack(self.cell, "m3", "tm2", x, y, 2.5, w)
                continue
            column = self.columns.get(net)
            if column is None:
                if len(tracks) > 1 or net in self.taps:
                    raise ValueError(f"net {net} has {len(tracks)} tracks and no bus")
                y, w, x0, x1 = tracks[0]
                rect(self.cell, "m3", x0 - 0.1, y - w / 2, x1 + 0.1, y + w / 2)
                continue
            x, bw = column
            ys = [t[0] + s * (t[1] / 2 + 0.1) for t in tracks for s in (-1, 1)]
            ys += self.taps.get(net, [])
            for y, w, x0, x1 in tracks:
                x0, x1 = min(x0, x - bw / 2), max(x1, x + bw / 2)
                rect(self.cell, "m3", x0 - 0.1, y - w / 2, x1 + 0.1, y + w / 2)
                cuts(self.cell, "m3", "m4", x - bw / 2, y - w / 2, x + bw / 2, y + w / 2)
            rect(self.cell, "m4", x - bw / 2, min(ys) - 0.5, x + bw / 2, max(ys) + 0.5)


def row_width(items, gap):
    total = 0.0
    for item in items:
        if item[0] == "res":
            total += item[1] + 0.6
        else:
            _, kind, w, l, ng = item[:5]
            total += 1.05 + ng * (l + 0.38)
    return total + gap * (len(items) - 1)


def place_row(cell, kit, items, x_centre, y, gap=0.8):
    """Place items left to right, centred on x_centre; returns terminals and top."""
    x = x_centre - row_width(items, gap) / 2
    y = snap(y)
    terminals, top = [], y
    for item in items:
        x = snap(x)
        if item[0] == "res":
            _, w, l, nets = item
            found, (_, x1), t = rppd(cell, kit, w, l, x + 0.3, y, nets)
        else:
            _, kind, w, l, ng, nets = item[:6]
            options = item[6] if len(item) > 6 else {}
            found, (_, x1), t = mos(cell, kit, kind, w, l, ng, x + 0.6, y, nets, **options)
        terminals += found
        top = max(top, t)
        x = x1 + gap
    return terminals, top


# ---------------------------------------------------------------------------
# Wells and taps
# ---------------------------------------------------------------------------

def tie_strip(cell, kit, kind, x0, x1, y, terminals, net):
    """Substrate or well tie along a row, joined to net at both ends."""
    # ntap1 draws a buried layer, which NBL.a wants 1 um wide
    width = {"ptap1": 0.78, "ntap1": 1.0}[kind]
    x0, x1 = snap(x0 - 1.5), snap(x1 + 1.5)
    length = snap(x1 - x0)
    device = kit.cell(kind, w=f"{width}u", l=f"{length:.3f}u")
    cell.add(gdstk.Reference(device, (x0 + length, y), rotation=math.pi / 2))
    middle = y + width / 2
    for x in (x0 + 0.6, x1 - 0.6):
        rect(cell, "via1", x - 0.095, middle - 0.095, x + 0.095, middle + 0.095)
        rect(cell, "m2", x - STUB / 2, middle - 0.145, x + STUB / 2, middle + 0.145)
    terminals.append(Terminal(net, [x0 + 0.6, x1 - 0.6], middle + 0.145, False))


# ---------------------------------------------------------------------------
# MIM capacitors
# ---------------------------------------------------------------------------

def mim(cell, kit, side, x, y):
    """A square cap_cmim with its MIM's lower left corner at x, y."""
    device = kit.cell("cmim", w=f"{side}u", l=f"{side}u")
    cell.add(gdstk.Reference(device, (x, y)))
    (tx0, ty0, tx1, ty1), = shapes(device, "tm1")
    (bx0, by0, bx1, by1), = shapes(device, "m5")
    return (x + tx0, y + ty0, x + tx1, y + ty1), (x + bx0, y + by0, x + bx1, y + by1)


def overlap(a, b):
    return (max(a[0], b[0]), max(a[1], b[1]), min(a[2], b[2]), min(a[3], b[3]))


def to_spine(cell, plate, spine, landings):
    """TopVia2 where the spine crosses a top plate; a plate off the spine is strapped."""
    box = overlap(plate, spine)
    if box[2] - box[0] >= 2.0:
        landings.append(((box[1] + box[3]) / 2, cuts(cell, "tm1", "tm2", *box)))


def to_bus(cell, wiring, net, plate, rows=None):
    """Via4 from a bottom plate down to the net's bus, over rows or all of it."""
    x, w = wiring.columns[net]
    if x - w / 2 < plate[0] + 0.1 or x + w / 2 > plate[2] - 0.1:
        return
    y0, y1 = plate[1] + 0.3, plate[3] - 0.3
    if rows:
        centre = (y0 + y1) / 2
        y0, y1 = centre - rows / 2, centre + rows / 2
    cuts(cell, "m4", "m5", x - w / 2, y0, x + w / 2, y1)
    rect(cell, "m4", x - w / 2, y0, x + w / 2, y1)
    wiring.taps.setdefault(net, []).extend([y0 + 0.5, y1 - 0.5])


# ---------------------------------------------------------------------------
# One oscillator
# ---------------------------------------------------------------------------
# The p half sits left of the oscillator's centre line xo and the n half is
# its mirror. Every net but p and n has one Metal4 bus, either under the cap
# it serves or in the bundle on the outer side.

def pmos(w, l, ng, d, g, s, **options):
    return ("mos", "pmos", w, l, ng, {"d": d, "g": g, "s": s}, options)


def nmos(w, l, ng, d, g, s, **options):
    return ("mos", "nmos", w, l, ng, {"d": d, "g": g, "s": s}, options)


def res(w, l, a, b):
    return ("res", w, l, {"a": a, "b": b})


def mirror_n(net):
    swap = {"p": "n", "n": "p", "gvp": "gvn", "gpn": "gpp", "xcp": "xcn", "cp": "cn",
            "sp0": "sn0", "sp1": "sn1", "sp2": "sn2"}
    return swap[net]


XO = 66.0             # centre line of the oscillator
FIXED = 20.0          # fixed cap side, trimmed on the extracted core
SPINE = 22.0          # spine centre from xo
SPINE_WIDTH = 10.0

# buses under the caps, offset from xo on the p side; n side mirrored
CAP_BUS = {"gvp": (-12.0, 1.0), "gpn": (-16.0, 1.0), "xcp": (-27.0, 1.0),
           "cp": (-9.0, 1.0), "sp2": (-34.0, 2.0), "sp1": (-6.0, 2.0),
           "sp0": (-18.0, 1.0)}

# the remaining buses, outer bundle, from the outer edge inwards
BUNDLE = ["vss", "vdd", "t", "vtail", "vpg", "vtune", "en_b", "b0", "b1", "b2",
          "bb0", "bb1", "bb2", "on0", "on1", "on2", "gcpp", "gcpn", "gcnp", "gcnn"]
BUS_WIDTH = {"vss": 2.0, "vdd": 2.0, "t": 2.0, "vtune": 1.0}

TRACK_WIDTH = {"p": 1.2, "n": 1.2, "t": 1.5, "vdd": 1.0, "vss": 1.0, "vtune": 1.0,
               "gvp": 0.8, "gvn": 0.8, "sp0": 0.8, "sn0": 0.8, "sp1": 1.2, "sn1": 1.2,
               "sp2": 2.0, "sn2": 2.0}


def columns():
    placed = {}
    for net, (offset, width) in CAP_BUS.items():
        placed[net] = (XO + offset, width)
        placed[mirror_n(net)] = (XO - offset, width)
    x = 1.5
    for net in BUNDLE:
        width = BUS_WIDTH.get(net, 0.4)
        placed[net] = (x + width / 2, width)
        x += width + 0.6
    return placed


def oscillator(library, kit):
    cell = library.new_cell("qvco_osc")
    wiring = Wiring(cell, TRACK_WIDTH)
    wiring.columns = columns()
    spines = {"p": (XO - SPINE, SPINE_WIDTH), "n": (XO + SPINE, SPINE_WIDTH)}
    state = {"y": 6.0}

    def build(items, bottom_nets, top_nets, tap=None, gap=0.8):
        height = sum(wiring.width(n) + TRACK_SPACE for n in bottom_nets) + 0.6
        extra = 1.8 if tap else 0.2
        row_y = state["y"] + height + extra
        terminals, top = place_row(cell, kit, items, XO, row_y, gap)
        x0 = XO - row_width(items, gap) / 2
        x1 = x0 + row_width(items, gap)
        if tap == "ptap":
            tie_strip(cell, kit, "ptap1", x0, x1, row_y - 1.3, terminals, "vss")
        elif tap:
            tie_strip(cell, kit, "ntap1", x0, x1, row_y - 1.6, terminals, tap)
        wiring.channel(terminals, bottom_nets, row_y - extra, False)
        state["y"] = wiring.channel(terminals, top_nets, top, True)
        return x0 - 2.5, row_y - 2.2, x1 + 2.5, top + 0.6

    # bank drivers
    drivers = []
    for k in range(3):
        drivers += [nmos(0.5, 0.13, 1, f"bb{k}", f"b{k}", "vss"),
                    nmos(1, 0.13, 1, f"on{k}", f"bb{k}", "vss")]
    build(drivers, ["vss"], [f"{n}{k}" for n in ("b", "bb", "on") for k in range(3)],
          tap="ptap")
    drivers = []
    for k in range(3):
        drivers += [pmos(1, 0.13, 1, f"bb{k}", f"b{k}", "vdd"),
                    pmos(2, 0.13, 1, f"on{k}", f"bb{k}", "vdd"),
                    pmos(0.5, 0.13, 1, f"sp{k}", f"on{k}", "vdd"),
                    pmos(0.5, 0.13, 1, f"sn{k}", f"on{k}", "vdd")]
    wells = [build(drivers, ["vdd"],
                   [f"{n}{k}" for n in ("b", "bb", "on", "sp", "sn") for k in range(3)],
                   tap="vdd")]

    # bias and coupling resistors
    resistors = [res(1, 3.75, "vss", "gvp"), res(1, 8, "gcnp", "cp"),
                 res(1, 5.5, "gcpp", "xcp"), res(0.5, 7.5, "vpg", "gcpp"),
                 res(0.5, 7.5, "vpg", "gpp"), res(0.5, 7.5, "vpg", "gpn"),
                 res(0.5, 7.5, "vpg", "gcpn"), res(1, 5.5, "gcpn", "xcn"),
                 res(1, 8, "gcnn", "cn"), res(1, 3.75, "vss", "gvn")]
    build(resistors, ["vss", "gcnp", "gcpp", "vpg", "gcpn", "gcnn"],
          ["gvp", "cp", "xcp", "gcpp", "gpp", "gpn", "gcpn", "xcn", "cn", "gvn"], gap=1.2)

    # tails and PMOS pairs, one well
    tails = [pmos(10, 0.5, 2, "vdd", "vdd", "vdd")]
    tails += [pmos(70, 0.5, 14, "t", "vtail", "vdd")] * 4
    tails += [pmos(10, 0.5, 2, "vdd", "vdd", "vdd")]
    lower = build(tails, ["vdd"], ["t", "vtail", "vdd"], tap="vdd")
    units = {"A": pmos(15, 0.13, 6, "p", "gpp", "t"), "B": pmos(15, 0.13, 6, "n", "gpn", "t"),
             "C": pmos(7.5, 0.13, 3, "p", "gcpp", "t"), "D": pmos(7.5, 0.13, 3, "n", "gcpn", "t")}
    dummy = pmos(7.5, 0.13, 3, "vdd", "vdd", "vdd")
    pairs = [dummy] + [units[u] for u in "ABCDDCBAABCDDCBA"] + [dummy]
    upper = build(pairs, ["t", "vdd"], ["p", "n", "gpp", "gpn", "gcpp", "gcpn", "vdd"])
    wells.append((min(lower[0], upper[0]), lower[1], max(lower[2], upper[2]), upper[3]))

    # NMOS pairs
    units = {"A": nmos(10, 0.13, 4, "p", "n", "vss"), "B": nmos(10, 0.13, 4, "n", "p", "vss"),
             "C": nmos(5, 0.13, 2, "p", "gcnp", "vss"), "D": nmos(5, 0.13, 2, "n", "gcnn", "vss")}
    dummy = nmos(5, 0.13, 2, "vss", "vss", "vss")
    pairs = [dummy] + [units[u] for u in "ABCDDCBAABCDDCBA"] + [dummy]
    build(pairs, ["vss"], ["p", "n", "gcnp", "gcnn", "vss"], tap="ptap")

    # bank switches, hold switches and plate pull-downs
    switches = [nmos(1, 0.13, 1, "p", "en_b", "vss")]
    switches += [nmos(1, 0.13, 1, f"sp{k}", f"on{k}", "vss") for k in range(3)]
    order = [2, 1, 2, 0, 2, 1, 2]
    switches += [nmos(20, 0.13, 8, f"sp{k}", f"on{k}", f"sn{k}") for k in order]
    switches += [nmos(1, 0.13, 1, f"sn{k}", f"on{k}", "vss") for k in (2, 1, 0)]
    switches += [nmos(1, 0.13, 1, "n", "en_b", "vss")]
    build(switches, ["vss", "sn0", "sn1", "sn2"],
          ["p", "n", "en_b", "on0", "on1", "on2", "sp0", "sp1", "sp2", "sn0", "sn1", "sn2"],
          tap="ptap")

    # varactors, in their own well on vtune
    rows = []
    for k in range(4):
        varactors = [pmos(40, 0.5, 40, "vtune", "gvp", "vtune", common=True, gate_stubs=10),
                     pmos(40, 0.5, 40, "vtune", "gvn", "vtune", common=True, gate_stubs=10)]
        rows.append(build(varactors, ["vtune"], ["gvp", "gvn"], tap="vtune", gap=2.0))
    wells.append((rows[0][0], rows[0][1], rows[0][2], rows[-1][3]))
    for x0, y0, x1, y1 in wells:
        rect(cell, "nwell", x0, y0, x1, y1)
    caps_bottom = state["y"] + 3.0
    top = caps(cell, kit, wiring, spines, caps_bottom)
    return cell, wiring, spines, (caps_bottom, top)


def caps(cell, kit, wiring, spines, y):
    """The tank's caps above the varactors, p half and its mirror."""
    spine = {net: (x - w / 2, -1e9, x + w / 2, 1e9) for net, (x, w) in spines.items()}

    def place(side, x_offset, y0, top_net, bottom_net, via_rows=None):
        """A cap on each half; x_offset is the p half's MIM left edge from xo."""
        plates = {}
        for half in ("p", "n"):
            if half == "p":
                x = XO + x_offset
                top, bottom = top_net, bottom_net
            else:
                x = XO - x_offset - side
                top = mirror_n(top_net) if top_net else None
                bottom = mirror_n(bottom_net) if bottom_net else None
            plate, base = mim(cell, kit, side, x, y0)
            if top in spine:
                to_spine(cell, plate, spine[top], wiring.landings.setdefault(top, []))
            if bottom:
                to_bus(cell, wiring, bottom, base, via_rows)
            plates[half] = (plate, base)
        return plates

    # varactor coupling caps, nearest the varactors
    place(28, -36.0, y, "p", "gvp")
    y += 28 + 1.2 + 1.6

    # bank, rows of b2 b2 b1 and b0 alone under the spine
    pitch = 13.0
    for r in range(2):
        y0 = y + r * pitch
        for column, net in ((-40.4, "sp2"), (-27.4, "sp2"), (-14.4, "sp1")):
            place(10.8, column, y0, "p", net, via_rows=4.0)
        for half in (-1, 1):
            x0, x1 = XO + half * 40.04, XO + half * 3.96
            rect(cell, "tm1", x0, y0 + 0.36, x1, y0 + 10.44)
    for half in (-1, 1):
        rect(cell, "m5", XO + half * 41.0, y - 0.6, XO + half * 16.0, y + pitch + 11.4)
        rect(cell, "m5", XO + half * 15.0, y - 0.6, XO + half * 3.0, y + pitch + 11.4)
    place(10.8, -27.4, y + 2 * pitch, "p", "sp0", via_rows=4.0)
    y += 2 * pitch + 10.8 + 1.2 + 1.6

    # coupling caps, top plate on the other tank through a Metal5 island
    plates = place(14, -29.0, y, None, "xcp", via_rows=6.0)
    for half, net in (("p", "cp"), ("n", "cn")):
        plate = plates[half][0]
        x, w = wiring.columns[net]
        yc = (plate[1] + plate[3]) / 2
        if half == "p":
            rect(cell, "tm1", plate[2] - 1.0, yc - 1.25, x + 1.25, yc + 1.25)
        else:
            rect(cell, "tm1", x - 1.25, yc - 1.25, plate[0] + 1.0, yc + 1.25)
        rect(cell, "m5", x - 1.25, yc - 1.25, x + 1.25, yc + 1.25)
        cuts(cell, "m5", "tm1", x - 1.25, yc - 1.25, x + 1.25, yc + 1.25)
        cuts(cell, "m4", "m5", x - w / 2, yc - 1.25, x + w / 2, yc + 1.25)
        rect(cell, "m4", x - w / 2, yc - 1.25, x + w / 2, yc + 1.25)
        wiring.taps.setdefault(net, []).append(yc)
    y += 14 + 1.2 + 1.6

    # gate coupling caps of the PMOS pairs
    place(17, -30.5, y, "p", "gpn", via_rows=6.0)
    y += 17 + 1.2 + 1.6

    # fixed cap, top plate to the p spine, bottom plate to the n spine
    plate, base = mim(cell, kit, FIXED, XO - FIXED / 2, y)
    px = spines["p"][0] - spines["p"][1] / 2
    rect(cell, "tm1", px, plate[1] + 2.0, plate[0] + 1.0, plate[3] - 2.0)
    count = cuts(cell, "tm1", "tm2", px, plate[1] + 2.0, px + spines["p"][1], plate[3] - 2.0)
    wiring.landings["p"].append(((plate[1] + plate[3]) / 2, count))
    nx = spines["n"][0] + spines["n"][1] / 2
    rect(cell, "m5", base[2] - 1.0, plate[1] + 2.0, nx, plate[3] - 2.0)
    island = (nx - spines["n"][1], plate[1] + 2.0, nx, plate[3] - 2.0)
    rect(cell, "tm1", *island)
    cuts(cell, "m5", "tm1", *island)
    count = cuts(cell, "tm1", "tm2", *island)
    wiring.landings["n"].append(((plate[1] + plate[3]) / 2, count))
    return y + FIXED + 1.2


# ---------------------------------------------------------------------------
# Top cell
# ---------------------------------------------------------------------------
# I on the left, Q mirrored about the centre line. The shared nets leave both
# oscillators on Metal3 straps below them, and each oscillator's coupling
# inputs take the other's tank through a via stack from its spine.

GAP = 4.0
SHARED = ["vss", "vdd", "vtail", "vpg", "vtune", "b0", "b1", "b2", "en_b"]
PORT = {"b0": "band0", "b1": "band1", "b2": "band2"}


def build():
    library = gdstk.Library("powqo", unit=1e-6, precision=1e-9)
    kit = Kit(library)
    osc, wiring, spines, (caps_bottom, caps_top) = oscillator(library, kit)
    width = XO + 43.0
    centre = width + GAP / 2
    core = library.new_cell("qvco_core")

    def mirror(x):
        return 2 * centre - x

    # straps below, coupling lines above
    strap = {net: 4.0 - 1.6 * i for i, net in enumerate(SHARED)}
    for net, y in strap.items():
        wiring.taps.setdefault(net, []).append(y)
    cross = [caps_top + 3.0 + 3.5 * i for i in range(4)]
    edge = cross[-1] + 4.0
    for net in ("cp", "cn"):
        wiring.taps.setdefault(net, []).extend([cross[0], cross[-1]])

    # spines, from the lowest tank track to the top edge
    # Below the caps a spine carries only the pairs' current, so it narrows
    # there to keep its capacitance off the tank.
    low = min(t[0] for net in ("p", "n") for t in wiring.tracks[net])
    for net, (x, w) in spines.items():
        rect(osc, "tm2", x - w / 2, caps_bottom - 2.0, x + w / 2, edge)
        rect(osc, "tm2", x - 1.5, low - 2.0, x + 1.5, caps_bottom)
    wiring.draw(spines)

    core.add(gdstk.Reference(osc, (0, 0)))
    core.add(gdstk.Reference(osc, (2 * centre, 0), rotation=math.pi, x_reflection=True))

    # coupling: I takes qp, qn and Q takes in, ip
    ix = {net: wiring.columns[net][0] for net in ("cp", "cn")}
    sx = {net: spines[net][0] for net in ("p", "n")}
    lines = [(ix["cp"], mirror(sx["p"])), (ix["cn"], mirror(sx["n"])),
             (mirror(ix["cp"]), sx["n"]), (mirror(ix["cn"]), sx["p"])]
    for y, (bus, spine_x) in zip(cross, lines):
        rect(core, "m3", min(bus, spine_x) - 1.25, y - 0.5, max(bus, spine_x) + 1.25, y + 0.5)
        cuts(core, "m3", "m4", bus - 0.5, y - 0.5, bus + 0.5, y + 0.5)
        stack(core, "m3", "tm2", spine_x, y, 2.5, 1.0)

    # shared nets
    for net, y in strap.items():
        x, w = wiring.columns[net]
        rect(core, "m3", x - w / 2 - 0.1, y - 0.5, mirror(x) + w / 2 + 0.1, y + 0.5)
        for bx in (x, mirror(x)):
            cuts(core, "m3", "m4", bx - w / 2, y - 0.5, bx + w / 2, y + 0.5)

    # enable inverter under the centre line
    top_wiring = Wiring(core, {"vdd": 1.0, "vss": 1.0})
    inverter_y = min(strap.values()) - 12.0
    items = [nmos(0.5, 0.13, 1, "en_b", "en", "vss"), pmos(1, 0.13, 1, "en_b", "en", "vdd")]
    terminals, top = place_row(core, kit, items, centre, inverter_y, gap=3.0)
    x0 = centre - row_width(items, 3.0) / 2
    x1 = x0 + row_width(items, 3.0)
    tie_strip(core, kit, "ptap1", x0 - 8.0, x0 - 2.0, inverter_y - 1.3, terminals, "vss")
    tie_strip(core, kit, "ntap1", x1 + 2.0, x1 + 8.0, inverter_y - 1.6, terminals, "vdd")
    rect(core, "nwell", centre + 0.5, inverter_y - 2.2, x1 + 10.0, top + 0.6)
    top_wiring.channel(terminals, ["vss", "vdd"], inverter_y - 1.8, False)
    top_wiring.channel(terminals, ["en_b", "en"], top, True)
    top_wiring.columns = {"vss": (centre - 6.0, 1.0), "vdd": (centre + 6.0, 1.0),
                          "en_b": (centre - 1.0, 0.4)}
    for net in ("vss", "vdd", "en_b"):
        top_wiring.taps[net] = [strap[net]]
        cuts(core, "m3", "m4", top_wiring.columns[net][0] - 0.2, strap[net] - 0.4,
             top_wiring.columns[net][0] + 0.2, strap[net] + 0.4)
    top_wiring.draw({})

    # ports
    for name, x in (("ip", sx["p"]), ("in", sx["n"]), ("qp", mirror(sx["p"])), ("qn", mirror(sx["n"]))):
        label(core, "tm2", name, x - 2.0, edge - 4.0, x + 2.0, edge)
    for net, y in strap.items():
        x = wiring.columns[net][0]
        label(core, "m3", PORT.get(net, net), x - 0.2, y - 0.4, x + 0.2, y + 0.4)
    en_y = [t[0] for t in top_wiring.tracks["en"]][0]
    en_x = [t[2] for t in top_wiring.tracks["en"]][0]
    label(core, "m3", "en", en_x - 0.1, en_y - 0.2, en_x + 0.3, en_y + 0.2)
    return library, core, wiring, spines, (low, edge)


# typical-to-high sheet and cut resistance of the kit's extraction deck
SPINE_SHEET = 0.015       # TopMetal2, ohm per square
TOPVIA2_CUT = 2.2         # ohm per cut


def tank_estimate(wiring, spines, edge):
    """Series resistance and length of each tank net, port to farthest cap."""
    lines = []
    for net in ("p", "n"):
        width = spines[net][1]
        landings = wiring.landings[net]
        far = min(y for y, _ in landings)
        length = edge - far
        spine = SPINE_SHEET * length / width
        vias = max(TOPVIA2_CUT / count for _, count in landings)
        lines.append((net, length, spine + vias, len(landings)))
    return lines


def main():
    library, core, wiring, spines, (low, edge) = build()
    for net, length, resistance, caps_reached in tank_estimate(wiring, spines, edge):
        print(f"tank {net}: TopMetal2 spine {spines[net][1]:.0f} um wide, {length:.0f} um "
              f"from the inductor port to the farthest of {caps_reached} caps, "
              f"{resistance:.3f} ohm estimated")
    os.makedirs(os.path.dirname(OUT), exist_ok=True)
    library.write_gds(OUT)
    (x0, y0), (x1, y1) = core.bounding_box()
    print(f"qvco_core: {x1 - x0:.1f} x {y1 - y0:.1f} um, {OUT}")


if __name__ == "__main__":
    main()
