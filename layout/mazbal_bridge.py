#!/usr/bin/env python3
"""Draw mazbal_bridge with gdstk from the sizes in its netlists."""

import argparse
import math
import re
import sys
from pathlib import Path

import gdstk
import numpy
from scipy.sparse import coo_matrix
from scipy.sparse.linalg import spsolve

ROOT = Path(__file__).resolve().parent.parent
BRIDGE = ROOT / "cells" / "mazbal_bridge.sp"
SWITCH = ROOT / "cells" / "mazbal_switch.sp"
GDS = ROOT / "build" / "gds" / "mazbal_bridge.gds"

LAYERS = {
    "dnwell": (64, 18), "nwell": (64, 20), "diff": (65, 20), "tap": (65, 44), "poly": (66, 20),
    "polyres": (66, 13), "licon": (66, 44), "li": (67, 20), "mcon": (67, 44), "met1": (68, 20),
    "via1": (68, 44), "met2": (69, 20), "via2": (69, 44), "met3": (70, 20), "via3": (70, 44),
    "met4": (71, 20), "via4": (71, 44), "met5": (72, 20), "capm": (89, 44), "nsdm": (93, 44), "psdm": (94, 20), "npc": (95, 20),
    "rpm": (86, 20), "hvi": (75, 20), "hvntm": (125, 20),
}
LABELS = {"met2": (69, 5), "met3": (70, 5), "met4": (71, 5), "met5": (72, 5)}

GRID = 0.005
STRIP = 0.58          # contacted strip between gates, as the schematic's junction areas assume
FINGERS_PER_ROW = 24  # every n diffusion within 15 um of the body ring
FEED_PITCH = 2.6      # resistor pitch, over the rpm spacing
STRAP = 4.0           # a and b straps of a switch, metal 3 under metal 4
IMPLANT = 0.125       # nsdm or psdm past every edge of its diffusion or tap, the kit's least enclosure

# unit mim columns
MIM_SPACE = 1.8       # capm to capm, so a neighbour's plate keeps 1.34 um from capm
PLATE = 0.3           # metal 3 around capm


# wiring resistance from the extract section of the kit's Magic tech file (sky130A.tech, its resist and
# contact lines in milliohm): sheet in ohm per square, cuts in ohm each
SHEET = {"met1": 0.125, "met2": 0.125, "met3": 0.047, "met4": 0.047, "met5": 0.029}
CUT = {"via1": 4.5, "via2": 3.41, "via3": 3.41, "via4": 0.38}
# cut size, cut space and the metal margin round an array, in um
CUT_RULES = {"via1": (0.15, 0.17, 0.1), "via2": (0.2, 0.2, 0.1), "via3": (0.2, 0.2, 0.1), "via4": (0.8, 0.8, 0.32)}
CUT_LAYERS = {"via1": ("met1", "met2"), "via2": ("met2", "met3"), "via3": ("met3", "met4"), "via4": ("met4", "met5")}

# bank current shares: the kit's mim capacitance (camimc 2 fF/um2, cpmimc 0.19 fF/um at tt) and an off leg's
# 11.3 fF per unit from the bank bench; the plate and its via3 cuts are inside the kit's mim model, so the
# wiring starts at the plate's edge
MIM_AREA = 2.0e-15
MIM_EDGE = 0.19e-15
OFF_PER_UNIT = 11.3e-15
CODES = (1, 8, 15)
MIDDLE_GAP = 4.0      # capm to capm between the two a columns, which a row of one bank crosses in metal 3
SIDE_PORT = -20.0     # ant and bal labels, between the fixed mims and bit 3, where the trunks carry least


class LayoutError(Exception):
    pass


def snap(value):
    return round(round(value / GRID) * GRID, 3)


# netlists

def _number(text, params):
    text = text.strip("{}")
    if text in params:
        return params[text]
    try:
        return float(text)
    except ValueError:
        raise LayoutError(f"cannot read the size '{text}'") from None


def read_bridge(path=BRIDGE):
    """Ports, mims as (name, top, bottom, w, l) and switches as (name, nets, sizes)."""
    text = path.read_text()
    params, ports, mims, switches = {}, None, [], []
    for raw in text.splitlines():
        line = raw.strip()
        if not line or line.startswith("*"):
            continue
        words = line.split()
        if words[0].lower() == ".subckt" and words[1] == "mazbal_bridge":
            ports = [word for word in words[2:] if "=" not in word]
        elif words[0].lower() == ".param":
            for key, value in re.findall(r"(\w+)\s*=\s*(\S+)", line[6:]):
                params[key] = _number(value, params)
        elif words[0].lower().startswith("x"):
            nets = [word for word in words[1:] if "=" not in word]
            sizes = {key: _number(value, params) for key, value in re.findall(r"(\w+)=(\S+)", line)}
            model = nets.pop()
            if model == "sky130_fd_pr__cap_mim_m3_1":
                if len(nets) != 2 or "w" not in sizes or "l" not in sizes:
                    raise LayoutError(f"garbled mim line: {line}")
                mims.append((words[0], nets[0], nets[1], sizes["w"], sizes["l"]))
            elif model == "mazbal_switch_drawn":
                missing = {"w", "nf", "wff", "wsd", "lsd", "wg", "lg", "wb", "lb", "wdn", "ldn"} - set(sizes)
                if len(nets) != 6 or missing:
                    raise LayoutError(f"garbled switch line: {line}")
                switches.append((words[0], nets, sizes))
            else:
                raise LayoutError(f"the script draws no {model} ({words[0]})")
    if not ports or not mims or not switches:
        raise LayoutError(f"{path} holds no mazbal_bridge with mims and switches")
    return ports, mims, switches


def read_switch(path=SWITCH):
    """The stack's gate length, checked against the elements the drawing makes."""
    text = path.read_text()
    match = re.search(r"^\.subckt mazbal_switch_core (.*?)^\.ends", text, re.M | re.S)
    if not match:
        raise LayoutError(f"{path} has no mazbal_switch_core")
    names = {line.split()[0] for line in match.group(1).splitlines() if line[:1] in ("x", "X")}
    expected = {"xm1", "xm2", "xff1", "xff2", "xff3", "xff4", "xrg1", "xrg2", "xra", "xrm", "xrb", "xrbody", "xrdnw"}
    if names != expected:
        raise LayoutError(f"mazbal_switch_core holds {sorted(names)}, the drawing makes {sorted(expected)}")
    lengths = set(re.findall(r"nfet_g5v0d10v5 .*?\bl=([0-9.]+)", match.group(1)))
    if len(lengths) != 1:
        raise LayoutError("the two devices of the stack differ in length")
    return {"l": float(lengths.pop())}


# drawing

class Drawing:
    def __init__(self, cell):
        self.cell = cell

    def box(self, layer, x0, y0, x1, y1):
        x0, x1 = sorted((snap(x0), snap(x1)))
        y0, y1 = sorted((snap(y0), snap(y1)))
        if x1 > x0 and y1 > y0:
            layer_number, datatype = LAYERS[layer]
            self.cell.add(gdstk.rectangle((x0, y0), (x1, y1), layer=layer_number, datatype=datatype))

    def pad(self, layer, x, y, half_x, half_y=None):
        x, y = snap(x), snap(y)
        half_y = half_x if half_y is None else half_y
        self.box(layer, x - half_x, y - half_y, x + half_x, y + half_y)

    def label(self, layer, text, x, y):
        layer_number, texttype = LABELS[layer]
        self.cell.add(gdstk.Label(text, (snap(x), snap(y)), layer=layer_number, texttype=texttype))

    # via stacks, each with its metal pads

    def mcon(self, x, y):
        self.pad("mcon", x, y, 0.085)
        self.pad("li", x, y, 0.165)
        self.pad("met1", x, y, 0.145)

    def via1(self, x, y):
        self.pad("via1", x, y, 0.075)
        self.pad("met1", x, y, 0.16)
        self.pad("met2", x, y, 0.16)

    def via2(self, x, y):
        self.pad("via2", x, y, 0.1)
        self.pad("met2", x, y, 0.185)
        self.pad("met3", x, y, 0.3)

    def via3(self, x, y):
        self.pad("via3", x, y, 0.1)
        self.pad("met3", x, y, 0.3)
        self.pad("met4", x, y, 0.19)

    def via4(self, x, y):
        self.pad("via4", x, y, 0.4)
        self.pad("met4", x, y, 0.59)
        self.pad("met5", x, y, 0.71)

    def ring(self, layer, x0, y0, x1, y1, width):
        self.box(layer, x0 - width, y0 - width, x1 + width, y0)
        self.box(layer, x0 - width, y1, x1 + width, y1 + width)
        self.box(layer, x0 - width, y0, x0, y1)
        self.box(layer, x1, y0, x1 + width, y1)

    def tap_ring(self, x0, y0, x1, y1, implant):
        """A contacted tap ring 0.45 um wide whose inner edge is the box given, with li over it."""
        width = 0.45
        self.ring("tap", x0, y0, x1, y1, width)
        self.ring(implant, x0 + IMPLANT, y0 + IMPLANT, x1 - IMPLANT, y1 - IMPLANT, width + 2 * IMPLANT)
        self.ring("li", x0, y0, x1, y1, width)
        middle = width / 2
        for xa, ya, xb, yb in ((x0 - width, y0 - middle, x1 + width, y0 - middle), (x0 - width, y1 + middle, x1 + width, y1 + middle),
                               (x0 - middle, y0, x0 - middle, y1), (x1 + middle, y0, x1 + middle, y1)):
            length = math.hypot(xb - xa, yb - ya)
            count = int((length - 0.6) / 0.5)
            for n in range(count):
                t = (0.3 + 0.085 + n * 0.5) / length
                self.pad("licon", xa + t * (xb - xa), ya + t * (yb - ya), 0.085)


class Wiring:
    """Straps and via arrays as drawn, each kept as a resistor between two nodes (net, layer, x, y)."""

    def __init__(self):
        self.resistors = []

    def strap(self, d, layer, net, points, width, square=True):
        """A straight strap through the points, drawn as one box, with a resistor between neighbouring points.
        A square strap runs half its width past its end points, a flat one stops at them."""
        points = [(snap(x), snap(y)) for x, y in points]
        xs, ys = {x for x, _ in points}, {y for _, y in points}
        if len(xs) > 1 and len(ys) > 1:
            raise LayoutError(f"{net} strap on {layer} is not straight: {points}")
        if layer not in SHEET or width <= 0:
            raise LayoutError(f"{net} strap on {layer} is {width} um wide")
        half = width / 2
        if square:
            d.box(layer, min(xs) - half, min(ys) - half, max(xs) + half, max(ys) + half)
        elif len(xs) > 1:
            d.box(layer, min(xs), min(ys) - half, max(xs), max(ys) + half)
        else:
            d.box(layer, min(xs) - half, min(ys), max(xs) + half, max(ys))
        ordered = sorted(set(points))
        for one, two in zip(ordered, ordered[1:]):
            length = abs(two[0] - one[0]) + abs(two[1] - one[1])
            self.resistors.append(((net, layer, *one), (net, layer, *two), SHEET[layer] * length / width,
                                   layer, (min(xs) - half, min(ys) - half, max(xs) + half, max(ys) + half)))

    def cuts(self, d, kind, net, x, y):
        """One via from layer to layer, drawn by the Drawing's own stack."""
        if kind not in CUT:
            raise LayoutError(f"{net} via {kind} is not a via")
        getattr(d, kind)(x, y)
        lower, upper = CUT_LAYERS[kind]
        x, y = snap(x), snap(y)
        self.resistors.append(((net, lower, x, y), (net, upper, x, y), CUT[kind], kind, (x - 0.1, y - 0.1, x + 0.1, y + 0.1)))

    def array(self, d, kind, net, box, at=None):
        """A via array filling a box whose metals the caller draws, kept as its cuts in parallel at one node."""
        size, space, margin = CUT_RULES[kind]
        x0, y0, x1, y1 = box
        columns = int((x1 - x0 - 2 * margin - size) / (size + space) + 1e-6) + 1
        rows = int((y1 - y0 - 2 * margin - size) / (size + space) + 1e-6) + 1
        if x1 - x0 < 2 * margin + size or y1 - y0 < 2 * margin + size:
            raise LayoutError(f"{net} {kind} array does not fit {box}")
        left = snap((x0 + x1) / 2 - ((columns - 1) * (size + space)) / 2)
        bottom = snap((y0 + y1) / 2 - ((rows - 1) * (size + space)) / 2)
        for i in range(columns):
            for j in range(rows):
                d.pad(kind, left + i * (size + space), bottom + j * (size + space), size / 2)
        lower, upper = CUT_LAYERS[kind]
        x, y = (snap(v) for v in (at or ((x0 + x1) / 2, (y0 + y1) / 2)))
        self.resistors.append(((net, lower, x, y), (net, upper, x, y), CUT[kind] / (columns * rows), kind, box))
        return columns * rows

    def column(self, d, kind, net, x, low, high, node):
        """Vias one above another from low to high on a strip, kept as their cuts in parallel at the node."""
        size, space, margin = CUT_RULES[kind]
        enclosure = 0.085 if kind == "via1" else margin
        count = int((high - low - 2 * enclosure - size) / (size + space) + 1e-6) + 1
        if high - low < 2 * enclosure + size:
            raise LayoutError(f"{net} {kind} column does not fit {low} to {high}")
        bottom = snap((low + high) / 2 - (count - 1) * (size + space) / 2)
        for n in range(count):
            d.pad(kind, x, bottom + n * (size + space), size / 2)
        lower, upper = CUT_LAYERS[kind]
        x, y = snap(node[0]), snap(node[1])
        self.resistors.append(((net, lower, x, y), (net, upper, x, y), CUT[kind] / count, kind,
                               (x - size / 2, low, x + size / 2, high)))

    def moved(self, place, names):
        """The same resistors under a placement and a renaming of nets."""
        def node(item):
            net, layer, x, y = item
            return (names.get(net, net), layer, *(snap(v) for v in place(x, y)))
        other = Wiring()
        for one, two, ohms, layer, box in self.resistors:
            corners = [place(box[0], box[1]), place(box[2], box[3])]
            box = (min(c[0] for c in corners), min(c[1] for c in corners), max(c[0] for c in corners), max(c[1] for c in corners))
            other.resistors.append((node(one), node(two), ohms, layer, box))
        return other


def net_power(resistors, currents):
    """Power in a resistive net that takes the currents {node: amps in} from outside, which sum to zero."""
    if abs(sum(currents.values())) > 1e-9 * max(1.0, max(abs(v) for v in currents.values())):
        raise LayoutError("the currents into a net do not sum to zero")
    nodes = sorted({node for r in resistors for node in r[:2]} | set(currents))
    index = {node: n for n, node in enumerate(nodes)}
    neighbours = {node: set() for node in nodes}
    rows, columns, values = [], [], []
    for one, two, ohms, *_ in resistors:
        if ohms <= 0:
            raise LayoutError(f"resistor of {ohms} ohm between {one} and {two}")
        i, j = index[one], index[two]
        rows += [i, j, i, j]
        columns += [i, j, j, i]
        values += [1 / ohms, 1 / ohms, -1 / ohms, -1 / ohms]
        neighbours[one].add(two)
        neighbours[two].add(one)

    # every node that takes current must reach the reference
    reference = next(iter(currents))
    seen, front = {reference}, [reference]
    while front:
        node = front.pop()
        for other in neighbours[node] - seen:
            seen.add(other)
            front.append(other)
    stranded = [node for node in currents if node not in seen]
    if stranded:
        raise LayoutError(f"no drawn path from {reference} to {stranded[0]}")
    kept = [index[node] for node in nodes if node in seen and node != reference]
    injected = numpy.array([currents.get(nodes[n], 0.0) for n in kept])
    if not kept:
        return 0.0
    conductance = coo_matrix((values, (rows, columns)), shape=(len(nodes), len(nodes))).tocsr()[kept][:, kept]
    voltages = numpy.atleast_1d(spsolve(conductance.tocsc(), injected))
    return float(injected @ voltages)


def series_resistance(resistors, flows):
    """Power-equivalent series resistance for one ampere through the bank: flows are (net, {node: amps in})."""
    total = 0.0
    for net, currents in flows:
        total += net_power([r for r in resistors if r[0][0] == net], currents)
    return total


def mim_capacitance(w, l):
    return MIM_AREA * w * l + MIM_EDGE * 2 * (w + l)


def draw_resistor(d, x, y_top, width, length):
    """A straight res_high_po whose upper head's contact centre is at (x, y_top); returns the lower head's."""
    half = width / 2
    y_body_top = y_top - 1.0
    y_body_bottom = y_body_top - length
    head = 2.08
    d.box("poly", x - half, y_body_bottom - head, x + half, y_body_top + head)
    d.box("polyres", x - half, y_body_bottom, x + half, y_body_top)
    for edge, sign in ((y_body_top, 1), (y_body_bottom, -1)):
        d.box("licon", x - 0.095, edge, x + 0.095, edge + sign * 2.0)
        d.box("li", x - half, edge - sign * 0.08, x + half, edge + sign * 2.08)
        d.box("met1", x - 0.165, edge - sign * 0.055, x + 0.165, edge + sign * 2.05)
        for n in range(6):
            d.pad("mcon", x, edge + sign * (0.095 + n * 0.36), 0.085)
    for layer, grow_x, grow_y in (("rpm", 0.46, 0.2), ("psdm", 0.46, 0.2), ("npc", 0.095, 0.095)):
        d.box(layer, x - half - grow_x, y_body_bottom - head - grow_y, x + half + grow_x, y_body_top + head + grow_y)
    return y_body_bottom - 1.0


def split_rows(fingers):
    rows = max(1, math.ceil(fingers / FINGERS_PER_ROW))
    if fingers % 2:
        raise LayoutError(f"{fingers} fingers: each row needs an even count, with the shared node on both ends")
    pairs = fingers // 2
    base, extra = divmod(pairs, rows)
    return [2 * (base + (1 if n < extra else 0)) for n in range(rows)]


def draw_switch(lib, name, sizes, gate_length, wiring, taps=()):
    """One switch stack in its deep n-well: the first device's rows at the left and the second's at the right of a
    body tap, both sharing each row's middle bus, the a strap outside the left and the b strap outside the right,
    the feeds below and the feed-forward mims above. taps are heights where the straps meet wiring outside."""
    cell = lib.new_cell(name)
    d = Drawing(cell)
    fingers = int(round(sizes["nf"]))
    finger_width = snap(sizes["w"] / fingers)
    counts = split_rows(fingers)
    row_height = snap(finger_width + 4.8)
    length = snap(gate_length)
    pitch = length + STRIP
    block = max(counts) * pitch + STRIP
    second = snap(block + 1.65)
    strips = {"a": [], "b": [], "m1": [], "m2": []}
    buses = {"a": [], "b": [], "mid": []}
    gates = {"g1": [], "g2": []}

    # device rows: even strips to the middle bus below the row, odd strips to the outer bus above it
    for k, count in enumerate(counts):
        y0 = k * row_height
        diff_bottom, diff_top = y0 + 2.0, y0 + 2.0 + finger_width
        row_width = count * pitch + STRIP
        middle = []
        for device, outer, gate, x0 in (("m1", "a", "g1", 0.0), ("m2", "b", "g2", second)):
            d.box("diff", x0, diff_bottom, x0 + row_width, diff_top)
            outers = []
            for strip in range(count + 1):
                xs = x0 + strip * pitch + STRIP / 2
                licons = int((finger_width - 0.24 - 0.17) / 0.34) + 1
                first = snap(diff_bottom + (finger_width - (licons - 1) * 0.34) / 2)
                last = first + (licons - 1) * 0.34
                for n in range(licons):
                    d.pad("licon", xs, first + n * 0.34, 0.085)
                mcons = int((last - first) / 0.38) + 1
                for n in range(mcons):
                    d.pad("mcon", xs, first + n * 0.38, 0.085)
                d.box("li", xs - 0.085, first - 0.165, xs + 0.085, last + 0.165)
                if strip % 2 == 0:
                    d.box("met1", xs - 0.16, y0 + 0.18, xs + 0.16, last + 0.145)
                    wiring.column(d, "via1", "mid", xs, y0 + 0.18, y0 + 1.5, (xs, y0 + 0.75))
                    middle.append(xs)
                    strips[device].append(("mid", "met1", snap(xs), snap(y0 + 0.75)))
                else:
                    d.box("met1", xs - 0.16, first - 0.145, xs + 0.16, diff_top + 2.35)
                    wiring.column(d, "via1", outer, xs, diff_top + 1.0, diff_top + 2.35, (xs, diff_top + 1.675))
                    outers.append(xs)
                    strips[outer].append((outer, "met1", snap(xs), snap(diff_top + 1.675)))
            for finger in range(count):
                xg = x0 + finger * pitch + STRIP
                d.box("poly", xg, diff_bottom - 0.3, xg + length, diff_top + 0.85)
            if device == "m1":
                d.box("poly", -1.3, diff_top + 0.35, row_width - STRIP, diff_top + 0.85)
                contact = -0.9
            else:
                d.box("poly", x0 + STRIP, diff_top + 0.35, x0 + row_width + 1.3, diff_top + 0.85)
                contact = x0 + row_width + 0.9
            d.pad("licon", contact, diff_top + 0.6, 0.085)
            d.pad("npc", contact, diff_top + 0.6, 0.185)
            d.mcon(contact, diff_top + 0.6)
            gates[gate].append((diff_top + 0.6, contact))
            buses[outer].append((diff_top + 1.675, diff_top + 1.0, diff_top + 2.35, outers))
        buses["mid"].append((y0 + 0.75, y0, y0 + 1.5, middle))
    rows_top = len(counts) * row_height - 0.45
    last_top = (len(counts) - 1) * row_height + 2.0 + finger_width
    for x0 in (0.0, second):
        d.box("nsdm", x0 - IMPLANT, 2.0 - IMPLANT, x0 + block + IMPLANT, last_top + IMPLANT)
        d.box("hvntm", x0 - 0.185, 1.815, x0 + block + 0.185, last_top + 0.185)

    # rings: body tap with a tap strip between the devices, deep n-well with its n-tap, substrate guard
    inner = (-2.0, -0.6, second + block + 2.0, rows_top + 0.6)
    d.tap_ring(*inner, "psdm")
    tap_x = (block + 0.6, block + 1.05)
    d.box("tap", tap_x[0], inner[1] - 0.45, tap_x[1], inner[3] + 0.45)
    d.box("li", tap_x[0], inner[1] - 0.45, tap_x[1], inner[3] + 0.45)
    d.box("psdm", tap_x[0] - IMPLANT, inner[1] - 0.45 - IMPLANT, tap_x[1] + IMPLANT, inner[3] + 0.45 + IMPLANT)
    for n in range(int((inner[3] - inner[1] - 0.6) / 0.5)):
        d.pad("licon", (tap_x[0] + tap_x[1]) / 2, inner[1] + 0.385 + n * 0.5, 0.085)
    body_ring = (inner[0] - 0.45, inner[1] - 0.45, inner[2] + 0.45, inner[3] + 0.45)
    well = tuple(v + s * 0.9 for v, s in zip(body_ring, (-1, -1, 1, 1)))
    d.ring("nwell", *well, 1.9)
    dnwell = tuple(v + s * 1.3 for v, s in zip(well, (-1, -1, 1, 1)))
    d.box("dnwell", *dnwell)
    ntap = tuple(v + s * 0.7 for v, s in zip(well, (-1, -1, 1, 1)))
    d.tap_ring(*ntap, "nsdm")
    ntap_ring = (ntap[0] - 0.45, ntap[1] - 0.45, ntap[2] + 0.45, ntap[3] + 0.45)
    guard = tuple(v + s * 2.5 for v, s in zip(well, (-1, -1, 1, 1)))
    guard = (guard[0] - 1.9, guard[1] - 1.9, guard[2] + 1.9, guard[3] + 1.9)
    d.tap_ring(*guard, "psdm")
    guard_ring = (guard[0] - 0.45, guard[1] - 0.45, guard[2] + 0.45, guard[3] + 0.45)
    d.box("hvi", guard_ring[0] - 0.3, guard_ring[1] - 0.3, guard_ring[2] + 0.3, guard_ring[3] + 0.3)

    # straps and lanes: a and b straps outside the guard ring, gate lanes in metal 1 inside the body ring,
    # the middle strap over the tap strip
    straps = {"a": (guard_ring[0] - 1.0 - STRAP, guard_ring[0] - 1.0), "b": (guard_ring[2] + 1.0, guard_ring[2] + 1.0 + STRAP)}
    x = {"a": sum(straps["a"]) / 2, "b": sum(straps["b"]) / 2, "mid": sum(tap_x) / 2, "g1": -1.6, "g2": second + block + 1.6}
    head_y = guard_ring[1] - 2.5
    ff_y = guard_ring[3] + 2.0
    side = snap(sizes["wff"])
    ff_middle = ff_y + side / 2

    # row buses between the rows, in metal 2, 3 and 4, cut to each other along every strip
    for net, items in buses.items():
        for y, low, high, xs in items:
            if net == "mid":
                ends = (min(xs) - 0.3, max(xs) + 0.3)
            elif net == "a":
                ends = (straps["a"][0], max(xs) + 0.3)
            else:
                ends = (min(xs) - 0.3, straps["b"][1])
            stitch = [v + pitch / 2 for v in xs[:-1]] if net == "mid" else [v - pitch / 2 for v in xs] + [xs[-1] + pitch / 2]
            stitch = [v for v in stitch if ends[0] + 0.3 < v < ends[1] - 0.3 and (net != "mid" or abs(v - x["mid"]) > 0.6)]
            width = high - low
            for layer in ("met2", "met3", "met4"):
                d.box(layer, ends[0], low, ends[1], high)
            outside = [(x[net], y)] if net in x else []
            wiring.strap(d, "met2", net, [(v, y) for v in xs + stitch] + outside, width, square=False)
            wiring.strap(d, "met3", net, [(v, y) for v in xs + stitch] + outside, width, square=False)
            wiring.strap(d, "met4", net, [(v, y) for v in xs] + outside, width, square=False)
            for v in stitch:
                wiring.column(d, "via2", net, v, low, high, (v, y))
            for v in xs:
                wiring.column(d, "via3", net, v, low, high, (v, y))
            if net in ("a", "b"):
                wiring.array(d, "via2", net, (straps[net][0], low, straps[net][1], high), (x[net], y))

    for net in ("g1", "g2"):
        for y, contact in gates[net]:
            d.box("met1", min(x[net], contact), y - 0.15, max(x[net], contact), y + 0.15)
        d.box("met1", x[net] - 0.25, head_y, x[net] + 0.25, ff_middle + 0.3)

    # a and b straps, metal 3 under metal 4 with via3 at every bus and tap
    for net in ("a", "b"):
        heights = sorted({snap(item[0]) for item in buses[net]} | {snap(y) for y in taps})
        for layer in ("met3", "met4"):
            d.box(layer, straps[net][0], head_y - 0.5, straps[net][1], ff_middle + 0.3)
            wiring.strap(d, layer, net, [(x[net], y) for y in heights], STRAP)
        stitched = []
        for y in heights:
            if not stitched or y - stitched[-1] >= 1.2:
                wiring.array(d, "via3", net, (straps[net][0], y - 0.5, straps[net][1], y + 0.5), (x[net], y))
                stitched.append(y)
    d.box("met3", x["mid"] - 0.5, head_y - 0.5, x["mid"] + 0.5, ff_middle + 0.3)
    wiring.strap(d, "met3", "mid", [(x["mid"], item[0]) for item in buses["mid"]], 1.0)

    # ring access points at the bottom side, for the body and deep n-well feeds
    access = {"body": (inner[0] + 4.0, (inner[1] + body_ring[1]) / 2),
              "dnw": (inner[0] + 4.0 + FEED_PITCH, (ntap[1] + ntap_ring[1]) / 2),
              "vss": (inner[0] + 4.0 + 2 * FEED_PITCH, (guard[1] + guard_ring[1]) / 2)}
    for net, (xa, ya) in access.items():
        d.mcon(xa, ya)
        d.via1(xa, ya)
        d.via2(xa, ya)

    # feeds below the guard ring, each under the strap, lane or access point it serves
    feeds = [("a", "bias", "sd"), ("g1", "gate", "g"), ("body", "vss", "b"), ("dnw", "vddh", "dn"), ("mid", "bias", "sd"),
             ("g2", "gate", "g"), ("b", "bias", "sd")]
    lowest = head_y
    ends = []
    for inside, outside, key in feeds:
        xf = x[inside] if inside in x else access[inside][0]
        if inside in access:
            d.box("met3", xf - 0.5, head_y, xf + 0.5, access[inside][1])
        if inside not in ("g1", "g2"):
            d.via2(xf, head_y)
            d.via1(xf, head_y)
        bottom = draw_resistor(d, xf, head_y - 0.04, sizes["w" + key], sizes["l" + key])
        ends.append((xf, bottom, outside))
        lowest = min(lowest, bottom)

    # port buses in metal 2 below the feeds
    ports = ["gate", "bias", "vss", "vddh"]
    bus_y = {net: lowest - 2.0 - n * 1.2 for n, net in enumerate(ports)}
    left, right = straps["a"][0], straps["b"][1]
    for net, y in bus_y.items():
        d.box("met2", left, y - 0.3, right, y + 0.3)
    for xf, bottom, net in ends:
        d.box("met1", xf - 0.165, bus_y[net], xf + 0.165, bottom)
        d.via1(xf, bus_y[net])
    x_vss = access["vss"][0]
    d.box("met3", x_vss - 0.5, bus_y["vss"], x_vss + 0.5, access["vss"][1])
    d.via2(x_vss, bus_y["vss"])

    # feed-forward mims in one row above the guard ring, each between the two lanes it joins
    places = [("a", "g1"), ("g1", "mid"), ("mid", "g2"), ("g2", "b")]
    for top, bottom in places:
        if top == "a":
            x_mim = straps["a"][1] + 1.5
        elif bottom == "b":
            x_mim = straps["b"][0] - 1.4 - side
        else:
            x_mim = x[top] + 2.0
        d.box("capm", x_mim, ff_y, x_mim + side, ff_y + side)
        d.box("met3", x_mim - PLATE, ff_y - PLATE, x_mim + side + PLATE, ff_y + side + PLATE)
        d.box("met4", x_mim + 0.2, ff_y + 0.2, x_mim + side - 0.2, ff_y + side - 0.2)
        d.pad("via3", x_mim + side / 2, ff_middle, 0.1)
        # top plate left in metal 4, bottom plate right in metal 3
        target = straps["a"][1] - 0.5 if top == "a" else x[top]
        d.box("met4", target - 0.3, ff_middle - 0.3, x_mim + side / 2, ff_middle + 0.3)
        if bottom == "b":
            # the plate meets the wide strap over its whole height, so that no narrow neck joins two wide shapes
            d.box("met3", x_mim, ff_y - PLATE, straps["b"][1], ff_y + side + PLATE)
        else:
            d.box("met3", x_mim + side, ff_middle - 0.3, x[bottom] + 0.3, ff_middle + 0.3)
        if top in ("g1", "g2", "mid"):
            d.via3(x[top], ff_middle)
        if bottom in ("g1", "g2"):
            d.via2(x[bottom], ff_middle)
            d.via1(x[bottom], ff_middle)
    for net in ("g1", "g2"):
        d.via2(x[net], ff_middle)
        d.via1(x[net], ff_middle)

    box = (left, bus_y["vddh"] - 0.3, right, ff_y + side + PLATE)
    return cell, {"box": box, "buses": bus_y, "straps": straps, "x": x, "rows": (0.0, rows_top), "strips": strips,
                  "head": head_y}


def moved_node(node, place, names):
    net, layer, x, y = node
    return (names.get(net, net), layer, *(snap(v) for v in place(x, y)))


class Bridge:
    """The drawn bridge: its library and top cell, the wiring as resistors, and each bank's legs."""

    def __init__(self, lib, top, wiring, sources):
        self.lib, self.top, self.wiring, self.sources = lib, top, wiring, sources

    def resistance(self, bank, code):
        return bank_resistance(self.wiring.resistors, bank_legs(*self.sources)[bank], code)

    def centres(self):
        """Centre and area of every mim's capm as drawn, found under the centre that the drawing recorded."""
        mims, _, plates, _ = self.sources
        key = LAYERS["capm"]
        shapes = [p for p in self.top.polygons if (p.layer, p.datatype) == key]
        found = {}
        for name, *_ in mims:
            if name not in plates:
                continue
            x, y = plates[name][0][2:]
            hits = [p for p in shapes if p.contain((x, y))]
            if len(hits) != 1:
                raise LayoutError(f"{len(hits)} capm shapes under {name}")
            (x0, y0), (x1, y1) = hits[0].bounding_box()
            found[name] = ((x0 + x1) / 2, (y0 + y1) / 2, hits[0].area())
        return found

    def centroids(self):
        return centroid_offsets(self.sources[0], self.centres())


def bank_legs(mims, placed, plates, port_nodes):
    """Per bank: its ports' nodes, and each leg's bit, capacitance when on and off, and its current's path."""
    legs = {}
    for bank, far in (("c1", "ant"), ("c2", "bal")):
        if "tx" not in port_nodes or far not in port_nodes:
            raise LayoutError(f"bank {bank} lacks a tx or {far} port label")
        legs[bank] = {"tx": port_nodes["tx"], "far": port_nodes[far], "legs": []}
    for mim in mims:
        name, top, bottom, w, l = mim
        if {top, bottom} in ({"tx", "ant"}, {"tx", "bal"}):
            bank = "c1" if "ant" in (top, bottom) else "c2"
            tx_plate, far_plate = plates[name] if top == "tx" else plates[name][::-1]
            legs[bank]["legs"].append({"bit": None, "on": mim_capacitance(w, l), "off": mim_capacitance(w, l),
                                       "units": [(tx_plate, far_plate)], "switch": None})
    for bank, name, nets, info in placed:
        a, b = nets[:2]
        sides = {}
        for side in (a, b):
            sides[side] = [m for m in mims if side in (m[1], m[2])]
            if not sides[side]:
                raise LayoutError(f"{name} has no unit mim on {side}")
        count = len(sides[a])
        if len(sides[b]) != count:
            raise LayoutError(f"{name} has {count} units on {a} and {len(sides[b])} on {b}")
        units = []
        for one, two in zip(sides[a], sides[b]):
            for mim in (one, two):
                if mim[0] not in plates:
                    raise LayoutError(f"{mim[0]} is not drawn")
            tx_plate = plates[one[0]][0] if one[1] == "tx" else plates[one[0]][1]
            a_plate = plates[one[0]][1] if one[1] == "tx" else plates[one[0]][0]
            b_plate = plates[two[0]][0] if two[1] == b else plates[two[0]][1]
            far_plate = plates[two[0]][1] if two[1] == b else plates[two[0]][0]
            units.append((tx_plate, a_plate, b_plate, far_plate))
        unit = mim_capacitance(sides[a][0][3], sides[a][0][4])
        legs[bank]["legs"].append({"bit": int(name[-1]), "on": count * unit / 2, "off": count * OFF_PER_UNIT,
                                   "units": units, "switch": info["placed"], "nets": (a, b, f"{name}_mid")})
    return legs


def bank_resistance(resistors, bank, code):
    """Series wiring resistance of a bank from tx to its far port, each path weighted by its share of the
    bank current at the code squared (the power it dissipates for one ampere through the bank)."""
    shares = []
    for leg in bank["legs"]:
        on = leg["bit"] is None or (code >> leg["bit"]) & 1
        shares.append(leg["on"] if on else leg["off"])
    total = sum(shares)
    tx_net, far_net = bank["tx"][0], bank["far"][0]
    flows = {tx_net: {bank["tx"]: 1.0}, far_net: {bank["far"]: -1.0}}

    def add(net, node, amps):
        if node[0] != net:
            raise LayoutError(f"node {node} is not on {net}")
        flows.setdefault(net, {})
        flows[net][node] = flows[net].get(node, 0.0) + amps

    for leg, share in zip(bank["legs"], shares):
        current = share / total
        if leg["switch"] is None:
            tx_plate, far_plate = leg["units"][0]
            add(tx_net, tx_plate, -current)
            add(far_net, far_plate, current)
            continue
        a, b, mid = leg["nets"]
        per_unit = current / len(leg["units"])
        for tx_plate, a_plate, b_plate, far_plate in leg["units"]:
            add(tx_net, tx_plate, -per_unit)
            add(a, a_plate, per_unit)
            add(b, b_plate, -per_unit)
            add(far_net, far_plate, per_unit)
        strips = leg["switch"]
        for net, key, sign in ((a, "a", -1), (mid, "m1", 1), (mid, "m2", -1), (b, "b", 1)):
            if not strips[key]:
                raise LayoutError(f"{net} has no drawn strip")
            for node in strips[key]:
                add(net, node, sign * current / len(strips[key]))
    return series_resistance(resistors, flows.items())


def a_rows(active, units):
    """Owner of every active slot in the two a columns, as (bank, mim) by (column, slot). A bit whose unit count is a
    multiple of four fills whole rows of one bank in the order c1 c2 c2 c1, so both banks' a units share their
    centroid; a smaller bit keeps c1 in the left column and c2 in the right."""
    owners = {}
    for bit, rows in active.items():
        first, second = list(units["c1", bit]), list(units["c2", bit])
        if len(first) != len(rows) or len(second) != len(rows):
            raise LayoutError(f"bit {bit} has {len(first)} and {len(second)} a units for {len(rows)} rows")
        if len(rows) % 4:
            for n, one, two in zip(sorted(rows), first, second):
                owners["c1a", n], owners["c2a", n] = ("c1", one), ("c2", two)
            continue
        for k, n in enumerate(sorted(rows)):
            bank, pool = ("c1", first) if k % 4 in (0, 3) else ("c2", second)
            owners["c1a", n], owners["c2a", n] = (bank, pool.pop(0)), (bank, pool.pop(0))
    return owners


def mim_groups(mims):
    """Unit and fixed mims by bank and group, from the netlist's names (xc1f, xc13a0, xc23b7)."""
    groups = {}
    for mim in mims:
        match = re.fullmatch(r"xc([12])(?:(f)|([0-3])([ab])\d+)", mim[0])
        if not match:
            raise LayoutError(f"{mim[0]} is not a fixed or unit mim name")
        bank, fixed, bit, side = match.groups()
        key = "fixed" if fixed else f"{side}{bit}"
        groups.setdefault(key, {}).setdefault("c" + bank, []).append(mim)
    return groups


def centroid_offsets(mims, centres):
    """c1's centroid less c2's, in um, for each group, from the drawn capm centres {name: (x, y, area)}."""
    offsets = {}
    for key, banks in sorted(mim_groups(mims).items()):
        if sorted(banks) != ["c1", "c2"]:
            raise LayoutError(f"group {key} is not in both banks")
        points = {}
        for bank, members in banks.items():
            missing = [m[0] for m in members if m[0] not in centres]
            if missing:
                raise LayoutError(f"{missing[0]} is not drawn")
            total = sum(centres[m[0]][2] for m in members)
            points[bank] = [sum(centres[m[0]][axis] * centres[m[0]][2] for m in members) / total for axis in (0, 1)]
        offsets[key] = (points["c1"][0] - points["c2"][0], points["c1"][1] - points["c2"][1])
    return offsets


def off_centre(offsets, tolerance):
    """The groups whose two banks' centroids lie further apart than the tolerance."""
    return sorted(key for key, (dx, dy) in offsets.items() if math.hypot(dx, dy) > tolerance)


def split_mims(mims):
    """The unit mims (the most common size) and the rest, the fixed mims."""
    sizes = [(m[3], m[4]) for m in mims]
    unit = max(set(sizes), key=sizes.count)
    return [m for m in mims if (m[3], m[4]) == unit], [m for m in mims if (m[3], m[4]) != unit]


def draw_unit(d, x, y, side, dummy=False):
    """A unit mim with capm's lower left corner at (x, y): capm, its metal-3 plate and metal-4 top plate."""
    d.box("capm", x, y, x + side, y + side)
    d.box("met3", x - PLATE, y - PLATE, x + side + PLATE, y + side + PLATE)
    d.box("met4", x + 0.2, y + 0.2, x + side - 0.2, y + side - 0.2)
    step = 0.8
    count = max(1, int((side - 0.68) / step) + 1)
    start = (side - (count - 1) * step) / 2
    for i in range(count):
        for j in range(count):
            d.pad("via3", x + start + i * step, y + start + j * step, 0.1)
    return snap(x + side / 2), snap(y + side / 2)


def top_plate_box(x, y, side, left=None):
    """The largest box on a unit's top plate, from left on, centred on one of its via3 cuts, so that via4 cuts
    1.6 um apart stand exactly over via3 cuts."""
    step = 0.8
    count = max(1, int((side - 0.68) / step) + 1)
    start = (side - (count - 1) * step) / 2
    low, high = (x + 0.2 if left is None else left), x + side - 0.2
    grid = [x + start + n * step for n in range(count)]
    cx = min(grid, key=lambda v: abs(v - (low + high) / 2))
    cy = y + start + min(range(count), key=lambda n: abs(start + n * step - side / 2)) * step
    half_x = min(cx - low, high - cx)
    half_y = min(cy - y - 0.2, y + side - 0.2 - cy)
    return (cx - half_x, cy - half_y, cx + half_x, cy + half_y)


def build(bridge=BRIDGE, switch=SWITCH):
    ports, mims, switches = read_bridge(bridge)
    stack = read_switch(switch)
    units, fixed = split_mims(mims)
    if len(fixed) != 2:
        raise LayoutError(f"{len(fixed)} mims differ from the unit, the drawing places the two fixed mims")
    unit = units[0][3]
    pitch = unit + MIM_SPACE
    lib = gdstk.Library("mazbal_bridge", unit=1e-6, precision=1e-9)
    top = lib.new_cell("mazbal_bridge")
    d = Drawing(top)
    wiring = Wiring()

    # legs by bit: each switch with its units on the tx side (a) and on the far side (b)
    legs = {}
    for name, nets, sizes in switches:
        if not re.fullmatch(r"xs[12][0-3]", name):
            raise LayoutError(f"switch {name} is not xs1N or xs2N")
        bank, bit = "c" + name[2], int(name[3])
        a_side = [m for m in units if nets[0] in (m[1], m[2])]
        b_side = [m for m in units if nets[1] in (m[1], m[2])]
        legs[bank, bit] = {"name": name, "nets": nets, "sizes": sizes, "a": a_side, "b": b_side}
    for bit in range(4):
        for bank in ("c1", "c2"):
            if (bank, bit) not in legs:
                raise LayoutError(f"bank {bank} has no bit-{bit} switch")
        if legs["c1", bit]["sizes"] != legs["c2", bit]["sizes"]:
            raise LayoutError(f"the two bit-{bit} switches differ, the banks are drawn alike")

    # switch outlines from a first drawing
    scratch = gdstk.Library()
    outline = {}
    for bit in range(4):
        _, info = draw_switch(scratch, f"outline{bit}", legs["c1", bit]["sizes"], stack["l"], Wiring())
        outline[bit] = info
    width = max(info["box"][2] - info["box"][0] for info in outline.values())

    # columns, left to right: ant trunk, c1 b units, vss and vddh, c1 switches, the a units of both banks in two
    # columns, c2 switches, c2 b units, vss, bal trunk; every gap beside a capm keeps 1.34 um from unrelated metal 3
    trunk = 12.0
    columns = {}
    columns["ant"] = (0.0, trunk)
    columns["c1b"] = trunk + 1.5
    columns["vss1"] = (columns["c1b"] + unit + 1.5, columns["c1b"] + unit + 2.5)
    columns["vddh1"] = (columns["vss1"][1] + 0.6, columns["vss1"][1] + 1.6)
    columns["s1"] = (columns["vddh1"][1] + 0.6, columns["vddh1"][1] + 0.6 + width)
    columns["c1a"] = columns["s1"][1] + 1.5
    columns["c2a"] = columns["c1a"] + unit + MIDDLE_GAP
    columns["s2"] = (columns["c2a"] + unit + 1.5, columns["c2a"] + unit + 1.5 + width)
    columns["c2b"] = columns["s2"][1] + 1.5
    columns["vss2"] = (columns["c2b"] + unit + 1.5, columns["c2b"] + unit + 2.5)
    columns["bal"] = (columns["vss2"][1] + 0.6, columns["vss2"][1] + 0.6 + trunk)
    centre = {key: (sum(value) / 2 if isinstance(value, tuple) else value + unit / 2) for key, value in columns.items()}
    middle_x = snap((centre["c1a"] + centre["c2a"]) / 2)

    # fixed mims in a row of their own at the top, c1's beside the ant trunk and c2's beside the bal trunk
    plates = {}
    side = max(m[3] for m in fixed)
    fixed_y = -side
    by_bank = {("c1" if "ant" in (m[1], m[2]) else "c2"): m for m in fixed}
    if sorted(by_bank) != ["c1", "c2"]:
        raise LayoutError("the fixed mims are not one from tx to ant and one from bal to tx")
    tx_row = fixed_y + side / 2
    one = by_bank["c1"]
    x1 = columns["ant"][1] + PLATE
    cx, cy = draw_unit(d, x1, fixed_y, one[3])
    wiring.strap(d, "met3", "ant", [(cx, cy), (centre["ant"], cy)], one[3] + 2 * PLATE, square=False)
    wiring.array(d, "via4", "tx", top_plate_box(x1, fixed_y, one[3], columns["ant"][1] + 2.0), (cx, cy))
    plates[one[0]] = (("tx", "met4", cx, cy), ("ant", "met3", cx, cy))
    tx_nodes = [("tx", "met5", cx, cy)]
    two = by_bank["c2"]
    x2 = columns["bal"][0] - 1.5 - two[3]
    cx, cy = draw_unit(d, x2, fixed_y, two[3])
    wiring.strap(d, "met4", "bal", [(cx, cy), (centre["bal"], cy)], two[3] - 0.4, square=False)
    island = (x2 - 4.0, fixed_y + 0.2, x2 - 1.0, fixed_y + two[3] - 0.2)
    d.box("met3", island[0] - 0.1, fixed_y - PLATE, x2, fixed_y + two[3] + PLATE)
    d.box("met4", *island)
    island_centre = (snap((island[0] + island[2]) / 2), cy)
    wiring.strap(d, "met3", "tx", [(cx, cy), island_centre], two[3] + 2 * PLATE, square=False)
    wiring.array(d, "via3", "tx", island, island_centre)
    wiring.array(d, "via4", "tx", island, island_centre)
    plates[two[0]] = (("bal", "met4", cx, cy), ("tx", "met3", cx, cy))
    tx_nodes.append(("tx", "met5", *island_centre))

    # switch bands below, bit 3 first
    top_y = fixed_y - 3.0
    y = top_y
    bands = {}
    for bit in (3, 2, 1, 0):
        x0, y0, x1, y1 = outline[bit]["box"]
        # origins on a 0.01 um grid, where the extraction names each deep n-well by its corner
        oy = math.floor((y - y1) * 100 + 1e-6) / 100
        rows = outline[bit]["rows"]
        bands[bit] = {"oy": oy, "centre": oy + (rows[0] + rows[1]) / 2, "low": oy + y0, "high": oy + y1}
        y = oy + y0 - 1.0
    bottom_y = y + 1.0
    slots = int((top_y - bottom_y + MIM_SPACE) / pitch)
    slot_y = [top_y - unit - n * pitch for n in range(slots)]

    # each bit takes the slots nearest its switch rows, the rest are dummies
    active = {}
    free = set(range(slots))
    for bit in (3, 2, 1, 0):
        count = len(legs["c1", bit]["a"])
        near = sorted(free, key=lambda n: abs(slot_y[n] + unit / 2 - bands[bit]["centre"]))[:count]
        if len(near) < count:
            raise LayoutError(f"no room for the bit-{bit} units")
        free -= set(near)
        active[bit] = sorted(near)

    # unit columns: each active unit's plate runs flat into its strap or trunk, every dummy into its supply
    strap_x = {}
    for bank in ("c1", "c2"):
        ox = columns["s1"][0] if bank == "c1" else columns["s2"][0]
        for bit in range(4):
            x0 = outline[bit]["box"][0]
            if bank == "c1":
                origin = round(ox + width - (width - (outline[bit]["box"][2] - x0)) / 2 + x0, 2)
                strap_x[bank, bit] = {"a": origin - outline[bit]["x"]["a"], "b": origin - outline[bit]["x"]["b"], "origin": origin}
            else:
                origin = round(ox + (width - (outline[bit]["box"][2] - x0)) / 2 - x0, 2)
                strap_x[bank, bit] = {"a": origin + outline[bit]["x"]["a"], "b": origin + outline[bit]["x"]["b"], "origin": origin}
    owners = a_rows(active, {key: leg["a"] for key, leg in legs.items()})
    taps = {}
    supplies = {"c1b": ("vss", "vss1"), "c2b": ("vss", "vss2")}
    for column in ("c1b", "c1a", "c2a", "c2b"):
        side_name = column[2]
        xc = columns[column]
        lane = supplies.get(column, (None, None))[1]
        used = {}
        for bit in range(4):
            if side_name == "a":
                for n in active[bit]:
                    used[n] = (owners[column, n][0], bit, owners[column, n][1])
            else:
                for n, mim in zip(active[bit], legs["c" + column[1], bit][side_name]):
                    used[n] = ("c" + column[1], bit, mim)
        for n in range(slots):
            ys = slot_y[n]
            cx, cy = draw_unit(d, xc, ys, unit)
            if n not in used and side_name == "a":
                # dummy under the tx plane: both plates on tx, joined on the side towards the middle, so the plane
                # couples to no supply there
                inward = 1 if column == "c1a" else -1
                edge = xc + unit if inward > 0 else xc
                d.box("met3", edge, ys - PLATE, edge + inward * 1.1, ys + unit + PLATE)
                d.box("met4", edge - inward * 0.2, ys + 0.2, edge + inward * 1.04, ys + unit - 0.2)
                via_x = edge + inward * 0.7
                for k in range(int((unit - 0.9) / 0.4) + 1):
                    d.pad("via3", via_x, snap(ys + 0.45 + k * 0.4), 0.1)
                Wiring().array(d, "via4", "tx", top_plate_box(xc, ys, unit))
                continue
            if n not in used:
                # dummy: plate and top plate both to the supply lane beside it
                lane_x = columns[lane]
                far = lane_x[1] if lane_x[0] > xc else lane_x[0]
                d.box("met3", min(xc, far), ys - PLATE, max(xc + unit, far), ys + unit + PLATE)
                d.box("met4", min(cx, lane_x[0]), ys + 0.2, max(cx, lane_x[1]), ys + unit - 0.2)
                d.box("via3", lane_x[0] + 0.4, ys + 1.0, lane_x[1] - 0.4, ys + 1.2)
                for k in range(int((unit - 2.0) / 0.4)):
                    d.pad("via3", sum(lane_x) / 2, ys + 1.1 + k * 0.4, 0.1)
                continue
            bank, bit, mim = used[n]
            name, top_net, bottom_net = mim[0], mim[1], mim[2]
            plates[name] = ((top_net, "met4", cx, cy), (bottom_net, "met3", cx, cy))
            taps.setdefault((bank, bit), []).append(cy)
            a_net, b_net = legs[bank, bit]["nets"][:2]
            if side_name == "a":
                # a row of one bank is joined across the middle by one strap from the far unit, through the near one
                other = "c2a" if column == "c1a" else "c1a"
                if owners[other, n][0] == bank and column != bank + "a":
                    continue
                points = [(cx, cy), (strap_x[bank, bit]["a"], cy)]
                if owners[other, n][0] == bank:
                    points.insert(0, (snap(centre[other]), cy))
                wiring.strap(d, "met3", a_net, points, unit + 2 * PLATE, square=False)
                for xu in {xc, columns[other]} if owners[other, n][0] == bank else {xc}:
                    wiring.array(d, "via4", "tx", top_plate_box(xu, ys, unit), (snap(xu + unit / 2), cy))
                    tx_nodes.append(("tx", "met5", snap(xu + unit / 2), cy))
            elif bank == "c1":
                wiring.strap(d, "met4", b_net, [(cx, cy), (strap_x[bank, bit]["b"], cy)], unit - 0.4, square=False)
                wiring.strap(d, "met3", "ant", [(cx, cy), (centre["ant"], cy)], unit + 2 * PLATE, square=False)
            else:
                wiring.strap(d, "met3", b_net, [(cx, cy), (strap_x[bank, bit]["b"], cy)], unit + 2 * PLATE, square=False)
                wiring.strap(d, "met4", "bal", [(cx, cy), (centre["bal"], cy)], unit - 0.4, square=False)

    # switches, c1 mirrored so that its a strap faces the middle
    placed = []
    for bank in ("c1", "c2"):
        for bit in range(4):
            leg = legs[bank, bit]
            oy = bands[bit]["oy"]
            inside = Wiring()
            local = [snap(value - oy) for value in taps.get((bank, bit), [])]
            cell, info = draw_switch(lib, f"mazbal_bridge_{leg['name']}", leg["sizes"], stack["l"], inside, local)
            origin = strap_x[bank, bit]["origin"]
            if bank == "c1":
                top.add(gdstk.Reference(cell, (snap(origin), snap(oy)), rotation=math.pi, x_reflection=True))
                place = lambda x, y, ox=origin, oy=oy: (ox - x, y + oy)
            else:
                top.add(gdstk.Reference(cell, (snap(origin), snap(oy))))
                place = lambda x, y, ox=origin, oy=oy: (ox + x, y + oy)
            names = {"a": leg["nets"][0], "b": leg["nets"][1], "mid": f"{leg['name']}_mid"}
            moved = inside.moved(place, names)
            wiring.resistors += moved.resistors
            info["placed"] = {key: [moved_node(node, place, names) for node in items] for key, items in info["strips"].items()}
            placed.append((bank, leg["name"], leg["nets"], info))

            # port buses: gate and bias labelled, vss and vddh out to their lanes under the unit columns
            gate, bias = leg["nets"][2:4]
            for net, key in ((gate, "gate"), (bias, "bias")):
                xs, ys = place(info["x"]["mid"], info["buses"][key])
                d.label("met2", net, xs, ys)
            ends = [place(info["box"][0], 0)[0], place(info["box"][2], 0)[0]]
            # both banks' buses meet in the middle, so one lane of each supply on the c1 side serves all
            own = {"vss": ("vss1",) if bank == "c1" else ("vss2",), "vddh": ("vddh1",) if bank == "c1" else ()}
            for net, lanes in own.items():
                ys = info["buses"][net] + oy
                reach = [ends[0], ends[1], middle_x + (0.5 if bank == "c1" else -0.5)] + [centre[lane] for lane in lanes]
                d.box("met2", min(reach), ys - 0.3, max(reach), ys + 0.3)
                for lane in lanes:
                    d.via2(centre[lane], ys)

    # trunks down to their last unit; bal's units meet it in metal 4, so it has no metal 3 and keeps the load
    # at bal below the load at ant, as the balance network expects
    layers = {"ant": ("met3", "met4", "met5"), "bal": ("met4", "met5")}
    for net in ("ant", "bal"):
        x0, x1 = columns[net]
        heights = sorted({snap(node[3]) for name, pair in plates.items() for node in pair if node[0] == net} | {snap(SIDE_PORT)})
        low = heights[0] - unit / 2 - PLATE
        for layer in layers[net]:
            d.box(layer, x0, low, x1, 0.0)
            wiring.strap(d, layer, net, [(centre[net], value) for value in heights], trunk, square=False)
        for n, value in enumerate(heights):
            gaps = [abs(value - other) for other in heights[max(0, n - 1):n + 2] if other != value]
            half = min([5.0] + [gap / 2 - 0.5 for gap in gaps])
            box = (x0, max(low + 0.1, value - half), x1, min(-0.1, value + half))
            if net == "ant":
                wiring.array(d, "via3", net, box, (centre[net], value))
            wiring.array(d, "via4", net, box, (centre[net], value))
        d.label(layers[net][0], net, centre[net], SIDE_PORT)
    for lane in ("vss1", "vddh1", "vss2"):
        d.box("met3", columns[lane][0], bottom_y, columns[lane][1], top_y)
    d.label("met3", "vss", centre["vss1"], bottom_y + 1.0)
    d.label("met3", "vddh", centre["vddh1"], bottom_y + 1.0)

    # tx: one metal-5 plane over the fixed row and the a units, kept 1.6 um from the trunks
    spine = (columns["c1a"] - 1.0, columns["c2a"] + unit + 1.0)
    d.box("met5", columns["ant"][1] + 1.6, fixed_y - PLATE, island[2], 0.0)
    d.box("met5", spine[0], bottom_y, spine[1], fixed_y)
    port = (snap(sum(spine) / 2), snap(tx_row))
    d.label("met5", "tx", *port)

    # between the fixed mims tx runs in metal 3 and 4 under the plane as well, joined at three places
    c1_top = plates[one[0]][0]
    cy = snap(tx_row)
    start = c1_top[2] + one[3] / 2 + 1.4
    wiring.strap(d, "met4", "tx", [c1_top[2:], port, island_centre], side - 0.4, square=False)
    stops = [snap((start + port[0]) / 2), port[0], snap((port[0] + island_centre[0]) / 2)]
    wiring.strap(d, "met3", "tx", [(start, cy)] + [(value, cy) for value in stops] + [island_centre], side + 2 * PLATE, square=False)
    for value in stops:
        box = (value - 6.0, fixed_y + 0.2, value + 6.0, fixed_y + side - 0.2)
        wiring.array(d, "via3", "tx", box, (value, cy))
        wiring.array(d, "via4", "tx", box, (value, cy))
    wiring.strap(d, "met5", "tx", [(value, cy) for value in stops], side, square=False)
    row = [node for node in tx_nodes if node[3] == snap(tx_row)]
    wiring.strap(d, "met5", "tx", [node[2:] for node in row] + [port], side, square=False)
    ladder = sorted({node[3] for node in tx_nodes if node not in row} | {port[1]})
    wiring.strap(d, "met5", "tx", [(port[0], value) for value in ladder], spine[1] - spine[0], square=False)
    for node in tx_nodes:
        if node not in row:
            wiring.strap(d, "met5", "tx", [node[2:], (port[0], node[3])], pitch, square=False)

    missing = [port_name for port_name in ports if port_name not in {label.text for label in top.labels}]
    if missing:
        raise LayoutError(f"ports without a label: {missing}")
    port_nodes = {"tx": ("tx", "met5", *port), "ant": ("ant", "met3", snap(centre["ant"]), snap(SIDE_PORT)),
                  "bal": ("bal", "met4", snap(centre["bal"]), snap(SIDE_PORT))}
    return Bridge(lib, top, wiring, (mims, placed, plates, port_nodes))


def picture(lib, top, path):
    """A small drawing of the metal layers for the documentation."""
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    from matplotlib.collections import PolyCollection

    flat = top.copy("picture").flatten()
    colours = {(64, 18): "#d9d2b6", (64, 20): "#c9b97f", (65, 20): "#4a9c4a", (66, 20): "#c0392b",
               (70, 20): "#5b7fbf", (71, 20): "#8e6fbf", (89, 44): "#2c3e50", (69, 20): "#9fb7d9", (72, 20): "#e0a040"}
    figure, axes = plt.subplots(figsize=(6, 6), dpi=100)
    for key, colour in colours.items():
        shapes = [polygon.points for polygon in flat.polygons if (polygon.layer, polygon.datatype) == key]
        if shapes:
            axes.add_collection(PolyCollection(shapes, facecolors=colour, edgecolors="none", alpha=0.3 if key == (72, 20) else 0.6))
    (x0, y0), (x1, y1) = flat.bounding_box()
    axes.set_xlim(x0, x1)
    axes.set_ylim(y0, y1)
    axes.set_aspect("equal")
    axes.set_xlabel("um")
    figure.tight_layout()
    path.parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(path)
    plt.close(figure)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--bridge", type=Path, default=BRIDGE)
    parser.add_argument("--switch", type=Path, default=SWITCH)
    parser.add_argument("--gds", type=Path, default=GDS)
    parser.add_argument("--picture", type=Path, help="also draw a png of the layout")
    parser.add_argument("--wiring", action="store_true", help="also print each bank's series wiring resistance")
    parser.add_argument("--centroid", action="store_true", help="also print c1's centroid less c2's for each group")
    args = parser.parse_args()
    try:
        bridge = build(args.bridge, args.switch)
    except LayoutError as error:
        print(f"mazbal_bridge: {error}", file=sys.stderr)
        return 1
    args.gds.parent.mkdir(parents=True, exist_ok=True)
    bridge.lib.write_gds(args.gds)
    (x0, y0), (x1, y1) = bridge.top.bounding_box()
    print(f"wrote {args.gds}: {x1 - x0:.1f} x {y1 - y0:.1f} um, {(x1 - x0) * (y1 - y0):.0f} um2")
    if args.picture:
        picture(bridge.lib, bridge.top, args.picture)

    # the gds is written first, so that a drawing fault still reaches lvs
    if args.centroid:
        try:
            for key, (dx, dy) in bridge.centroids().items():
                print(f"{key}_centroid_um = {dx:.3f} {dy:.3f}")
        except LayoutError as error:
            print(f"mazbal_bridge: centroid: {error}", file=sys.stderr)
            return 1
    if not args.wiring:
        return 0
    try:
        for bank in ("c1", "c2"):
            for code in CODES:
                print(f"{bank}_wire_ohm_n{code} = {bridge.resistance(bank, code):.4f}")
    except LayoutError as error:
        print(f"mazbal_bridge: wiring resistance: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
