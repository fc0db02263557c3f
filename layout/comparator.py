# ==============================================================================
# comparator.py           Receive comparator and coil bias layout
# ==============================================================================

import math
import pathlib
import sys

import gdstk

# ------------------------------------------------------------------------------
# Layers
# ------------------------------------------------------------------------------

ACTIV     = (1, 0)
GATPOLY   = (5, 0)
CONT      = (6, 0)
NSD       = (7, 0)
METAL1    = (8, 0)
METAL2    = (10, 0)
PSD       = (14, 0)
VIA1      = (19, 0)
SALBLOCK  = (28, 0)
VIA2      = (29, 0)
METAL3    = (30, 0)
NWELL     = (31, 0)
MIM       = (36, 0)
VIA3      = (49, 0)
METAL4    = (50, 0)
VIA4      = (66, 0)
METAL5    = (67, 0)
EXTBLOCK  = (111, 0)
TOPVIA1   = (125, 0)
TOPMETAL1 = (126, 0)
POLYRES   = (128, 0)
VMIM      = (129, 0)

PIN_TYPE  = 2
TEXT_TYPE = 25

GRID         = 0.005
TRACK_PITCH  = 0.45
METAL_SPACE  = 0.21


def snap(value):
    return round(round(value / GRID) * GRID, 4)


# ------------------------------------------------------------------------------
# Shapes
# ------------------------------------------------------------------------------

class Drawing:
    """One cell's shapes, the pins left to route and the routed wires."""

    def __init__(self, name):
        self.cell = gdstk.Cell(name)
        self.pins = []
        self.wires = []
        self.landings = {}

    def box(self, layer, x0, y0, x1, y1):
        self.cell.add(gdstk.rectangle((snap(min(x0, x1)), snap(min(y0, y1))),
                                      (snap(max(x0, x1)), snap(max(y0, y1))),
                                      layer=layer[0], datatype=layer[1]))

    def square(self, layer, x, y, size):
        self.box(layer, x - size / 2, y - size / 2, x + size / 2, y + size / 2)

    def wire(self, layer, net, x0, y0, x1, y1):
        self.box(layer, x0, y0, x1, y1)
        self.wires.append((layer, net, min(x0, x1), min(y0, y1), max(x0, x1), max(y0, y1)))

    def label(self, layer, text, x, y):
        self.cell.add(gdstk.Label(text, (snap(x), snap(y)), layer=layer[0], texttype=TEXT_TYPE))
        self.box((layer[0], PIN_TYPE), x - 0.1, y - 0.1, x + 0.1, y + 0.1)

    def pin(self, net, x, y, level):
        self.pins.append((net, snap(x), snap(y), level))

    def place(self, other, x, y, flip=False, mirror=False, nets=None):
        """Reference another drawing; flip turns it over in y, mirror in x."""
        if mirror:
            reference = gdstk.Reference(other.cell, (x, y), rotation=math.pi, x_reflection=True)
        else:
            reference = gdstk.Reference(other.cell, (x, y), x_reflection=flip)
        self.cell.add(reference)
        nets = nets or {}

        def move(px, py):
            if mirror:
                return x - px, y + py
            if flip:
                return x + px, y - py
            return x + px, y + py

        for net, px, py, level in other.pins:
            self.pin(nets.get(net, net), *move(px, py), level)
        for layer, net, x0, y0, x1, y1 in other.wires:
            (ax, ay), (bx, by) = move(x0, y0), move(x1, y1)
            self.wires.append((layer, nets.get(net, net), min(ax, bx), min(ay, by),
                               max(ax, bx), max(ay, by)))


def contacts(span0, span1, size=0.16, enclosure=0.07, pitch=0.34):
    """Contact centres along one edge, spread like the kit's cells."""
    room = span1 - span0 - 2 * enclosure - size
    count = int(room / pitch + 1e-6) + 1
    if count == 1:
        return [snap((span0 + span1) / 2)]
    step = math.floor(room / (count - 1) / GRID + 1e-6) * GRID
    start = snap((span0 + span1) / 2 - step * (count - 1) / 2)
    return [snap(start + index * step) for index in range(count)]


# ------------------------------------------------------------------------------
# Vias
# ------------------------------------------------------------------------------

def via1(drawing, x, y, net=None):
    drawing.square(VIA1, x, y, 0.19)
    drawing.box(METAL1, x - 0.15, y - 0.15, x + 0.15, y + 0.15)
    drawing.wire(METAL2, net, x - 0.1, y - 0.145, x + 0.1, y + 0.145)


def via2(drawing, x, y, net=None):
    drawing.square(VIA2, x, y, 0.19)
    drawing.wire(METAL2, net, x - 0.1, y - 0.145, x + 0.1, y + 0.145)
    drawing.wire(METAL3, net, x - 0.145, y - 0.1, x + 0.145, y + 0.1)


def via3(drawing, x, y, net=None):
    drawing.square(VIA3, x, y, 0.19)
    drawing.wire(METAL3, net, x - 0.145, y - 0.1, x + 0.145, y + 0.1)
    drawing.wire(METAL4, net, x - 0.1, y - 0.145, x + 0.1, y + 0.145)


def via4(drawing, x, y, net=None):
    drawing.square(VIA4, x, y, 0.19)
    drawing.wire(METAL4, net, x - 0.19, y - 0.19, x + 0.19, y + 0.19)
    drawing.box(METAL5, x - 0.19, y - 0.19, x + 0.19, y + 0.19)


def gate_stack(drawing, x, y, net):
    """Metal1 to Metal4 on a gate contact, pads wide enough for the area rules."""
    drawing.square(VIA1, x, y, 0.19)
    drawing.square(VIA2, x, y, 0.19)
    drawing.square(VIA3, x, y, 0.19)
    drawing.wire(METAL2, net, x - 0.19, y - 0.19, x + 0.19, y + 0.19)
    drawing.wire(METAL3, net, x - 0.19, y - 0.19, x + 0.19, y + 0.19)
    drawing.wire(METAL4, net, x - 0.1, y - 0.145, x + 0.1, y + 0.145)


def cut_array(drawing, cut, x0, y0, x1, y1, size=0.19, space=0.29, margin=0.1):
    pitch = size + space
    columns = max(1, int((x1 - x0 - 2 * margin - size) / pitch + 1e-6) + 1)
    rows = max(1, int((y1 - y0 - 2 * margin - size) / pitch + 1e-6) + 1)
    left = snap((x0 + x1) / 2 - pitch * (columns - 1) / 2)
    bottom = snap((y0 + y1) / 2 - pitch * (rows - 1) / 2)
    for column in range(columns):
        for row in range(rows):
            drawing.square(cut, left + column * pitch, bottom + row * pitch, size)


# ------------------------------------------------------------------------------
# Devices
# ------------------------------------------------------------------------------
# A device is drawn with its active from y = 0 up and its left edge at x, gate
# contacts below and source and drain pins above. Each returns its width.

def gate_contact(drawing, x, y, net):
    drawing.square(CONT, x, y, 0.16)
    drawing.box(METAL1, x - 0.15, y - 0.15, x + 0.15, y + 0.15)
    gate_stack(drawing, x, y, net)
    drawing.pin(net, x, y, 4)


def mos(drawing, x, kind, width, length, strips, gates):
    """MOS fingers of one width; strips name the diffusions left to right
    (None for an uncontacted series node), gates one net or one per finger."""
    fingers = len(strips) - 1
    if isinstance(gates, str):
        gates = [gates] * fingers
    narrow = width < 0.3
    gap = 0.07 if narrow else 0.04
    pitch = snap(0.3 + 2 * gap + length)
    total = snap(fingers * pitch + 0.3)
    height = max(width, 0.3)
    bottom = snap((0.3 - width) / 2) if narrow else 0.0

    # active
    drawing.box(ACTIV, x, bottom, x + total, bottom + width)
    for index, net in enumerate(strips):
        left = x + index * pitch
        if narrow:
            drawing.box(ACTIV, left, 0, left + 0.3, 0.3)
        if net is None:
            continue
        centre = left + 0.15
        for y in contacts(0, height):
            drawing.square(CONT, centre, y, 0.16)
        drawing.box(METAL1, left + 0.07, 0.02 if narrow else 0, left + 0.23, height)
        drawing.box(METAL1, left, height, left + 0.3, height + 0.3)
        via1(drawing, centre, height + 0.15, net)
        drawing.pin(net, centre, height + 0.15, 2)

    # gates: one contact on a bar, two nets each on its own Metal1 bus, or
    # one contact a finger in two staggered rows
    centres = [snap(x + 0.3 + gap + index * pitch + length / 2) for index in range(fingers)]
    top = bottom + width + 0.18
    half = length / 2
    nets = sorted(set(gates), key=gates.index)
    if len(nets) == 1:
        for centre in centres:
            drawing.box(GATPOLY, centre - half, -0.5, centre + half, top)
        middle = snap((centres[0] + centres[-1]) / 2)
        drawing.box(GATPOLY, min(centres[0] - half, middle - 0.15), -0.5,
                    max(centres[-1] + half, middle + 0.15), -0.2)
        gate_contact(drawing, middle, -0.35, gates[0])
    elif len(nets) == 2 and fingers > 2:
        middle = (centres[0] + centres[-1]) / 2
        for level, net in enumerate(nets):
            y = -0.35 - 0.65 * level
            own = [centre for centre, gate in zip(centres, gates) if gate == net]
            for centre in own:
                drawing.box(GATPOLY, centre - half, y - 0.15, centre + half, top)
                drawing.box(GATPOLY, centre - 0.15, y - 0.15, centre + 0.15, y + 0.15)
                drawing.square(CONT, centre, y, 0.16)
            drawing.box(METAL1, own[0] - 0.15, y - 0.15, own[-1] + 0.15, y + 0.15)
            nearest = min(own, key=lambda centre: (round(abs(centre - middle), 3),
                                                   centre * (1 - 2 * level)))
            gate_stack(drawing, nearest, y, net)
            drawing.pin(net, nearest, y, 4)
    else:
        for index, centre in enumerate(centres):
            y = -0.35 - 0.65 * (index % 2)
            drawing.box(GATPOLY, centre - half, y - 0.15, centre + half, top)
            drawing.box(GATPOLY, centre - 0.15, y - 0.15, centre + 0.15, y + 0.15)
            gate_contact(drawing, centre, y, gates[index])

    # implant and well
    if kind == "pmos":
        drawing.box(PSD, x - 0.18, -0.3, x + total + 0.18, height + 0.3)
        drawing.box(NWELL, x - 0.31, -0.31, x + total + 0.31, height + 0.31)
    return total


def tap(drawing, x, kind, net, height=1.0):
    """Substrate (ptap) or well (ntap) tie strip."""
    drawing.box(ACTIV, x, 0, x + 0.3, height)
    for y in contacts(0, height):
        drawing.square(CONT, x + 0.15, y, 0.16)
    drawing.box(METAL1, x + 0.07, 0, x + 0.23, height)
    drawing.box(METAL1, x, height, x + 0.3, height + 0.3)
    via1(drawing, x + 0.15, height + 0.15, net)
    drawing.pin(net, x + 0.15, height + 0.15, 2)
    if kind == "ptap":
        drawing.box(PSD, x - 0.03, -0.03, x + 0.33, height + 0.03)
    else:
        drawing.box(NWELL, x - 0.31, -0.31, x + 0.61, height + 0.31)
    return 0.3


def resistor(drawing, x, y, kind, width, length, nets, segments=1, space=1.0, mirror=False):
    """Poly resistor along x; segments fold it, joined by Metal1 at the heads.
    The first pin is on the left head, or the right one when mirrored."""
    step = width + space
    for index in range(segments):
        bottom = y + index * step
        top = bottom + width
        drawing.box(GATPOLY, x - 0.43, bottom, x + length + 0.43, top)
        drawing.box(POLYRES, x, bottom, x + length, top)
        drawing.box(SALBLOCK, x, bottom - 0.2, x + length, top + 0.2)
        drawing.box(EXTBLOCK, x - 0.61, bottom - 0.2, x + length + 0.61, top + 0.2)
        drawing.box(PSD, x - 0.61, bottom - 0.18, x + length + 0.61, top + 0.18)
        if kind == "rhigh":
            drawing.box(NSD, x - 0.61, bottom - 0.18, x + length + 0.61, top + 0.18)
        for head in (x - 0.28, x + length + 0.28):
            drawing.box(CONT, head - 0.08, bottom + 0.07, head + 0.08, top - 0.07)
            drawing.box(METAL1, head - 0.15, bottom + 0.02, head + 0.15, top - 0.02)

    # fold links
    left, right = x - 0.28, x + length + 0.28
    if mirror:
        left, right = right, left
    for index in range(segments - 1):
        head = right if index % 2 == 0 else left
        drawing.box(METAL1, head - 0.15, y + index * step + 0.02, head + 0.15,
                    y + (index + 1) * step + width - 0.02)

    # terminals
    first = (left, y + width - 0.17)
    last = (right if segments % 2 == 1 else left, y + (segments - 1) * step + width - 0.17)
    for net, (pin_x, pin_y) in zip(nets, (first, last)):
        via1(drawing, pin_x, pin_y, net)
        drawing.pin(net, pin_x, pin_y, 2)
    return length + 0.86


def standing_resistor(drawing, x, y, kind, width, length, nets):
    """Poly resistor along y, its first pin on the lower head."""
    drawing.box(GATPOLY, x, y - 0.43, x + width, y + length + 0.43)
    drawing.box(POLYRES, x, y, x + width, y + length)
    drawing.box(SALBLOCK, x - 0.2, y, x + width + 0.2, y + length)
    drawing.box(EXTBLOCK, x - 0.2, y - 0.61, x + width + 0.2, y + length + 0.61)
    drawing.box(PSD, x - 0.18, y - 0.61, x + width + 0.18, y + length + 0.61)
    if kind == "rhigh":
        drawing.box(NSD, x - 0.18, y - 0.61, x + width + 0.18, y + length + 0.61)
    for net, head in zip(nets, (y - 0.28, y + length + 0.28)):
        drawing.box(CONT, x + 0.07, head - 0.08, x + width - 0.07, head + 0.08)
        drawing.box(METAL1, x + 0.02, head - 0.15, x + width - 0.02, head + 0.15)
        via1(drawing, x + width / 2, head, net)
        drawing.pin(net, x + width / 2, head, 2)


def mim(drawing, x, y, size):
    """cap_cmim: MIM between the Metal5 plate and the TopMetal1 plate."""
    drawing.box(MIM, x, y, x + size, y + size)
    drawing.box(METAL5, x - 0.6, y - 0.6, x + size + 0.6, y + size + 0.6)
    edge = {5: 0.02, 10: 0.04, 15: 0.06}[size]
    drawing.box(TOPMETAL1, x - edge, y - edge, x + size + edge, y + size + edge)
    count = int((size - 2 * 0.36 - 0.42) / 1.26 + 1e-6) + 1
    start = snap((size - (count - 1) * 1.26 - 0.42) / 2)
    for column in range(count):
        for row in range(count):
            left = x + start + column * 1.26
            bottom = y + start + row * 1.26
            drawing.box(VMIM, left, bottom, left + 0.42, bottom + 0.42)


def top_plate_pad(drawing, x, y, net):
    """Metal5 island under a TopMetal1 tab, with a Metal4 pin below it."""
    drawing.box(METAL5, x - 0.9, y - 0.9, x + 0.9, y + 0.9)
    drawing.box(TOPMETAL1, x - 0.9, y - 0.9, x + 0.9, y + 0.9)
    drawing.square(TOPVIA1, x + 0.2, y, 0.42)
    via4(drawing, x - 0.45, y, net)
    drawing.pin(net, x - 0.45, y, 4)


# ------------------------------------------------------------------------------
# Rows
# ------------------------------------------------------------------------------
# Items are packed left to right with the gap their neighbours need: well edges
# between MOS kinds, implant edges at taps and resistor heads.

GAPS = {
    ("n", "n"): 0.35, ("p", "p"): 0.35, ("n", "p"): 0.8, ("p", "n"): 0.8,
    ("n", "pt"): 0.4, ("pt", "n"): 0.4, ("p", "pt"): 0.9, ("pt", "p"): 0.9,
    ("p", "nt"): 0.45, ("nt", "p"): 0.45, ("n", "nt"): 0.8, ("nt", "n"): 0.8,
    ("pt", "nt"): 0.9, ("nt", "pt"): 0.9, ("pt", "pt"): 0.4, ("nt", "nt"): 0.4,
}


class Row:
    def __init__(self, drawing, x=0.0):
        self.drawing = drawing
        self.x = x
        self.last = None
        self.well = None

    def close(self):
        """Draw the open well as one rectangle, so that steps leave no notch."""
        if self.well:
            left, right, top = self.well
            self.drawing.box(NWELL, left - 0.31, -0.31, right + 0.31, top + 0.31)
        self.well = None

    def grow(self, left, height):
        if self.well:
            self.well = [self.well[0], self.x, max(self.well[2], height)]
        else:
            self.well = [left, self.x, height]

    def start(self, kind):
        if kind not in ("p", "nt"):
            self.close()
        if self.last is not None:
            if "r" in (kind, self.last):
                self.x += 1.0 if "p" in (kind, self.last) else 0.8
            else:
                self.x += GAPS[(self.last, kind)]
        self.last = kind
        self.x = snap(self.x)
        return self.x

    def end(self, width):
        self.x = snap(self.x + width)

    def nmos(self, width, length, strips, gates):
        left = self.start("n")
        self.end(mos(self.drawing, left, "nmos", width, length, strips, gates))
        return left

    def pmos(self, width, length, strips, gates):
        left = self.start("p")
        self.end(mos(self.drawing, left, "pmos", width, length, strips, gates))
        self.grow(left, max(width, 0.3))
        return left

    def ptap(self):
        self.end(tap(self.drawing, self.start("pt"), "ptap", "vss"))

    def ntap(self):
        left = self.start("nt")
        self.end(tap(self.drawing, left, "ntap", "vdd"))
        self.grow(left, 1.0)

    def resistor(self, kind, width, length, nets, segments=1, mirror=False):
        left = self.start("r")
        self.end(resistor(self.drawing, left + 0.43, 0, kind, width, length, nets, segments,
                          mirror=mirror))
        return left

    def pair(self, kind, width, lengths, upper, lower):
        """Two resistors side by side; the lower one sits 1 um along."""
        if not isinstance(lengths, tuple):
            lengths = (lengths, lengths)
        left = self.start("r")
        resistor(self.drawing, left + 0.43, width + 1.0, kind, width, lengths[0], upper)
        resistor(self.drawing, left + 1.43, 0, kind, width, lengths[1], lower)
        self.end(max(lengths[0], lengths[1] + 1.0) + 0.86)
        return left


# ------------------------------------------------------------------------------
# Routing
# ------------------------------------------------------------------------------
# Every pin runs straight to its net's Metal3 track: source, drain and
# resistor pins on Metal2, gates and plates on Metal4. Placements and tracks
# are chosen so that no two stubs of different nets meet; check() proves it.

def route(drawing, pins, tracks, reach=None):
    """Stubs from pins to the tracks; returns the x reach of each track.
    A stub that lands beside another of its net's on one track and layer
    shares that one's via through a short bridge, and a stub is drawn at
    least 0.72 um long for the metal area rules."""
    reach = {} if reach is None else reach
    for net, x, y, level in pins:
        track = tracks[net]
        if track is None:
            drawing.wire(METAL2, net, x - 0.1, y - 0.145, x + 0.1, y + 0.6)
            continue
        layer = METAL2 if level == 2 else METAL4
        low, high = min(y, track), max(y, track)
        if high - low < 0.72:
            middle = (low + high) / 2
            low, high = middle - 0.36, middle + 0.36
        drawing.wire(layer, net, x - 0.1, low, x + 0.1, high)
        landings = drawing.landings.setdefault((net, track, level), [])
        beside = [other for other in landings if abs(other - x) < 0.45]
        if beside:
            drawing.wire(layer, net, min(x, beside[0]) - 0.1, track - 0.145,
                         max(x, beside[0]) + 0.1, track + 0.145)
            continue
        if level == 2:
            via2(drawing, x, track, net)
        else:
            via3(drawing, x, track, net)
        landings.append(x)
        reach.setdefault((net, track), []).append(x)
    return reach


def draw_tracks(drawing, reach, widths=None):
    widths = widths or {}
    for (net, track), xs in reach.items():
        half = widths.get((net, track), widths.get(net, 0.2)) / 2
        left, right = min(xs) - 0.2, max(xs) + 0.2
        if right - left < 1.0:
            right = left + 1.0
        drawing.wire(METAL3, net, left, track - half, right, track + half)


def label_tracks(drawing, reach, names):
    for net in names:
        track, xs = min(((track, xs) for (name, track), xs in reach.items() if name == net),
                        key=lambda item: min(item[1]))
        drawing.label(METAL3, net, min(xs), track)


def check(drawing):
    """Report routed shapes of different nets closer than the metal space."""
    faults = []
    for layer in (METAL2, METAL3, METAL4):
        shapes = sorted((wire for wire in drawing.wires if wire[0] == layer and wire[1]),
                        key=lambda wire: wire[2])
        for index, first in enumerate(shapes):
            for second in shapes[index + 1:]:
                if second[2] >= first[4] + METAL_SPACE:
                    break
                if first[1] == second[1]:
                    continue
                if second[3] < first[5] + METAL_SPACE and first[3] < second[5] + METAL_SPACE:
                    faults.append((layer, first, second))
    for layer, first, second in faults[:40]:
        print("conflict", layer, first[1:], second[1:], file=sys.stderr)
    return len(faults)


# ------------------------------------------------------------------------------
# Substrate ties
# ------------------------------------------------------------------------------
# LU.b: every part of N+ active outside NWell lies within 20 um of a substrate
# tie. The kit's deck flags a shape only where no part of it is in reach, so
# the middle of a long row can pass it unseen; this measures every part, in
# straight-line distance (a 256-point circle, under 2 nm inside the true one).

TIE_REACH = 20.0


def untied(cell, reach=TIE_REACH):
    """Parts of N+ active outside NWell farther than reach from a substrate
    tie, that is active under pSD outside NWell."""
    def polygons(layer):
        return cell.get_polygons(layer=layer[0], datatype=layer[1])

    active = polygons(ACTIV)
    if not active:
        raise ValueError("%s has no active to check" % cell.name)
    outside = gdstk.boolean(active, polygons(NWELL), "not")
    implant = polygons(PSD)
    ties = gdstk.boolean(outside, implant, "and")
    n_active = gdstk.boolean(outside, implant, "not")
    if not ties:
        return n_active
    cover = gdstk.offset(ties, reach, join="round", tolerance=256, use_union=True)
    return gdstk.boolean(n_active, cover, "not")


def check_ties(drawing):
    """Report N+ active out of a substrate tie's reach."""
    parts = untied(drawing.cell)
    for part in parts:
        (x0, y0), (x1, y1) = part.bounding_box()
        print("untied N+ active in %s at (%.3f, %.3f; %.3f, %.3f)"
              % (drawing.cell.name, x0, y0, x1, y1), file=sys.stderr)
    return len(parts)


def stack_tracks(base, names, pitch=TRACK_PITCH):
    return {name: snap(base + index * pitch) for index, name in enumerate(names)}


def level_tracks(base, levels, pitch=TRACK_PITCH):
    """Track table by level; nets on one level must not overlap in x."""
    return {name: snap(base + index * pitch) for index, names in enumerate(levels)
            for name in names}


# ------------------------------------------------------------------------------
# Coil bias
# ------------------------------------------------------------------------------

def coil_bias():
    drawing = Drawing("coil_bias")
    row = Row(drawing)

    # damping resistors and switch
    row.ptap()
    row.resistor("rppd", 4.0, 1.0, ["coil_a", "vmid"])
    row.resistor("rppd", 4.0, 1.0, ["coil_b", "vmid"])
    row.nmos(2.0, 0.13, ["vss", "foot", "vss"], "en")

    # divider legs side by side
    row.pair("rppd", 0.5, (22.8, 22.45), ["vdd", "vmid"], ["vmid", "foot"])
    row.ptap()

    # decoupling MIM beside the row: Metal5 plate on vss, TopMetal1 on vmid
    tracks = {"vss": 6.0, "en": 7.0, "foot": 7.6, "coil_a": 8.2, "coil_b": 8.8,
              "vmid": 9.4, "vdd": 10.3}
    cap_x = row.x + 2.0
    mim(drawing, cap_x, 0.0, 15)
    for offset in (2.0, 3.0, 4.0):
        via4(drawing, cap_x + offset, tracks["vss"], "vss")
        drawing.pin("vss", cap_x + offset, tracks["vss"], 4)
    pad_x = cap_x + 17.7
    top_plate_pad(drawing, pad_x, tracks["vmid"] + 0.3, "vmid")
    drawing.box(TOPMETAL1, cap_x + 10, tracks["vmid"] - 0.6, pad_x, tracks["vmid"] + 1.2)

    reach = route(drawing, drawing.pins, tracks)
    draw_tracks(drawing, reach, {"vss": 1.0, "vdd": 1.0})
    label_tracks(drawing, reach, ["en", "coil_a", "coil_b", "vmid", "vdd", "vss"])
    return drawing


# ------------------------------------------------------------------------------
# Lobe detector
# ------------------------------------------------------------------------------
# Drawn for the set detector, its inputs at the right-hand end that faces the
# block's axis; the reset detector is the same cell mirrored. Signal tracks are
# grouped by phase (ga xb yb z rise with a, gb xa ya m fall), with the static
# nets between the groups, so that no anti-phase pair runs side by side.

DETECTOR_PORTS = ["a", "b", "fire", "fireb", "th5", "th4", "th3", "th2", "th1", "th0",
                  "nb", "vcas", "vdd", "vss"]

# Tracks by level. The DAC's drain nets lie left of the signal stages, and
# the outputs' nets left of the gain stages, so each shares a level.
DETECTOR_TRACKS = [["ga", "d0", "fireb"], ["xb", "d1", "fire"], ["yb", "d2"], ["z", "d3"],
                   ["gb", "d4"], ["xa", "d5"], ["ya"], ["m"], ["s1"], ["s2"], ["s4"], ["s3"],
                   ["dsum"]]

# one half of the threshold DAC's drain strips; each strip serves two units
DAC_HALF = ["d5", "d4", "d5", "d3", "d5", "d4", "d5", "d2", "d5", "d4", "d5", "d3", "d5", "d4", "d5"]


LOAD_BOTTOM = 7.2
LOAD_GAP    = 2.6


def loads(drawing, row, nets):
    for index, net in enumerate(nets):
        standing_resistor(drawing, row.x + 0.45 + 1.5 * index, LOAD_BOTTOM, "rppd", 0.5, 9.5,
                          [net, "vdd"])
    row.x = snap(row.x + LOAD_GAP)


def detector(standalone=False):
    drawing = Drawing("comparator_detector")
    row = Row(drawing)

    # threshold DAC, common centroid in two halves with d1 at the centre
    row.ptap()
    strips = ["d0"]
    for net in DAC_HALF:
        strips += ["vss", net]
    row.nmos(0.2, 0.5, strips + ["vss", "d1"], "nb")
    row.ptap()
    strips = ["d1"]
    for net in reversed(DAC_HALF):
        strips += ["vss", net]
    row.nmos(0.2, 0.5, strips + ["vss"], "nb")
    row.ptap()

    # DAC switches
    for bit, width in ((5, 2.0), (4, 1.0), (3, 0.5), (2, 0.5), (1, 0.5), (0, 0.5)):
        row.nmos(width, 0.13, ["dsum", "d%d" % bit], "th%d" % bit)
    row.ptap()

    # tails, kept out of the signal path
    row.nmos(2.0, 0.5, ["vss", "s1"] * 5, "nb")
    row.nmos(2.0, 0.5, ["vss", "s2"] * 5, "nb")
    row.nmos(1.35, 0.5, ["vss", "s4", "vss"], "nb")
    row.nmos(2.0, 0.5, ["vss", "s3"] * 4 + ["vss"], "nb")
    row.ptap()

    # output inverters and differential to CMOS
    row.nmos(0.5, 0.13, ["vss", "fire"], "fireb")
    row.nmos(2.0, 0.13, ["vss", "fireb"], "z")
    row.pmos(2.0, 0.13, ["vdd", "fire"], "fireb")
    row.pmos(1.0, 0.13, ["vdd", "fireb"], "z")
    row.ntap()
    row.pmos(2.0, 0.13, ["vdd", "z"], "m")
    row.pmos(1.0, 0.13, ["vdd", "m"], "m")
    row.nmos(1.0, 0.13, ["m", "s3", "z"], ["yb", "ya"])

    # gain stages, each pair of load resistors standing in a gap beside its
    # stage with vdd at the upper heads, so that no stub passes their pins
    row.nmos(0.5, 0.13, ["ya", "s4", "yb"], ["yb", "ya"])
    loads(drawing, row, ["ya", "yb"])
    row.nmos(1.0, 0.16, ["ya", "s2", "yb", "s2", "ya"], ["xb", "xa", "xa", "xb"])
    loads(drawing, row, ["xa", "xb"])
    row.nmos(1.0, 0.16, ["xa", "s1", "xb", "s1", "xa"], ["ga", "gb", "gb", "ga"])
    row.ptap()

    # threshold shift, the inputs outermost
    row.nmos(1.0, 0.13, ["dsum", "ga"], "vcas")
    row.nmos(1.0, 0.13, ["dsum_dummy", "gb"], "vss")
    row.pair("rppd", 0.5, 4.5, ["ga", "a"], ["gb", "b"])
    row.ptap()
    width = row.x

    tracks = level_tracks(3.0, DETECTOR_TRACKS)
    tracks["dsum_dummy"] = None
    inner = [pin for pin in drawing.pins if pin[0] not in DETECTOR_PORTS]
    ports = [pin for pin in drawing.pins if pin[0] in DETECTOR_PORTS]
    if standalone:
        tracks.update(stack_tracks(3.0 + len(DETECTOR_TRACKS) * TRACK_PITCH + 0.6,
                                   ["vss", "vdd"], 1.2))
        tracks.update(stack_tracks(tracks["vdd"] + 1.0, DETECTOR_PORTS[:-2]))
        reach = route(drawing, drawing.pins, tracks)
        draw_tracks(drawing, reach, {"vss": 0.8, "vdd": 0.8})
        label_tracks(drawing, reach, DETECTOR_PORTS)
        drawing.pins = []
    else:
        # The outputs' pins are joined on the lowest tracks, and one stub each
        # leaves from a drain, so that the block's wiring sees one pin.
        outputs = [pin for pin in ports if pin[0] in ("fire", "fireb")]
        ports = [pin for pin in ports if pin not in outputs]
        draw_tracks(drawing, route(drawing, inner + outputs, tracks))
        for net, pick in (("fireb", min), ("fire", max)):
            x = pick(pin[1] for pin in outputs if pin[0] == net and pin[3] == 2)
            ports.append((net, x, tracks[net], 2))
        drawing.pins = ports
    return drawing, width


# ------------------------------------------------------------------------------
# Logic cells
# ------------------------------------------------------------------------------
# Gates alternate NMOS-PMOS and PMOS-NMOS, so that neighbours share a well and
# one well tie. Series stacks share uncontacted diffusion; parallel devices
# share their output strip. The logic row lies mid-way between the detectors,
# up to 22 um from their taps where LU.b allows 20 um, so each pair of its
# NMOS halves shares a substrate tie too, and each end has one. The controls,
# four gates with a substrate tie 5 um away on each side, have well ties only.

def inverter(row, order, a, y, p_width=1.0, n_width=0.5):
    devices = {"n": lambda: row.nmos(n_width, 0.13, ["vss", y], a),
               "p": lambda: row.pmos(p_width, 0.13, ["vdd", y], a)}
    for kind in order:
        devices[kind]()


def nand(row, order, inputs, y, p_width, n_width):
    strips = ["vdd"]
    for index in range(len(inputs)):
        strips.append(y if index % 2 == 0 else "vdd")
    devices = {"n": lambda: row.nmos(n_width, 0.13, [y] + [None] * (len(inputs) - 1) + ["vss"],
                                     inputs),
               "p": lambda: row.pmos(p_width, 0.13, strips, inputs)}
    for kind in order:
        devices[kind]()


def nor(row, order, a, b, y):
    devices = {"n": lambda: row.nmos(0.5, 0.13, ["vss", y, "vss"], [a, b]),
               "p": lambda: row.pmos(2.0, 0.13, ["vdd", None, y], [a, b])}
    for kind in order:
        devices[kind]()


def delay_cell(row, order, a, y, mid):
    devices = {"n": lambda: (row.nmos(1.5, 0.13, ["vss", mid], a),
                             row.nmos(2.0, 0.13, ["vss", y], mid)),
               "p": lambda: (row.pmos(3.0, 0.13, ["vdd", mid], a),
                             row.pmos(4.0, 0.13, ["vdd", y], mid))}
    for kind in order:
        devices[kind]()


# The controls that drive the front end and the bias sit in the front row.
CONTROLS = [
    (inverter, "os4", "os4b"),
    (inverter, "en", "enb"),
    (nor, "enb", "cal", "run"),
    (inverter, "run", "runb"),
]

# From the left: cal readout, hold-off delay, output stage, then the latch
# beside the gating gates, which sit over the detectors' output inverters.
# The latch's q and qb are kept short, because the hold-off cuts sb as soon
# as w has risen, and the latch must hold by then.
LOGIC = [
    (nand, ["en", "cal", "sel"], "calb", 1.0, 1.5),
    (nand, ["ns", "nr"], "sel", 1.0, 1.0),
    (inverter, "short", "shortb"),
    (delay_cell, "w", "d", "hold_mid"),
    (inverter, "d", "db"),
    (nand, ["w", "db"], "wl", 1.0, 1.0),
    (nand, ["sb", "rb", "wl"], "w", 2.0, 3.0),
    (inverter, "sb", "sbi"),
    (inverter, "sbi", "sbd", 2.0, 1.0),
    (nand, ["sbd", "qb", "calb"], "out", 2.0, 3.0),
    (nand, ["w", "qb"], "go_set", 1.0, 1.0),
    (nand, ["w", "q"], "go_reset", 1.0, 1.0),
    (nand, ["sb", "qb"], "q", 2.0, 2.0),
    (nand, ["rb", "q", "run"], "qb", 2.0, 3.0),
    (nand, ["set", "shortb"], "ns", 1.0, 1.0),
    (nand, ["set", "go_set", "resetb", "run"], "sb", 1.0, 5.0),
    (nand, ["reset", "go_reset", "setb", "run"], "rb", 1.0, 5.0),
    (nand, ["resetb", "short"], "nr", 1.0, 1.0),
]


def gates(row, cells, substrate=False):
    """Place cells in turn; substrate adds a tie before each NMOS-PMOS cell
    and after a row that ends on NMOS."""
    for index, (cell, *nets) in enumerate(cells):
        order = "np" if index % 2 == 0 else "pn"
        if substrate and order == "np":
            row.ptap()
        cell(row, order, *nets)
        if order == "np":
            row.ntap()
    if substrate and len(cells) % 2 == 0:
        row.ptap()


def link_gates(drawing, net, y=-1.65):
    """Join a net's gate pins on Metal3 beyond the gates, leaving one pin."""
    own = [pin for pin in drawing.pins if pin[0] == net and pin[3] == 4]
    xs = [x for _, x, _, _ in own]
    for _, x, pin_y, _ in own:
        drawing.wire(METAL4, net, x - 0.1, y, x + 0.1, pin_y)
        via3(drawing, x, y, net)
    drawing.wire(METAL3, net, min(xs) - 0.145, y - 0.1, max(xs) + 0.145, y + 0.1)
    drawing.pins = [pin for pin in drawing.pins if pin not in own] + [(net, max(xs), y, 4)]


def logic():
    """Output, hold-off, latch, gating and cal readout, one row. The set
    detector's outputs reach their gates through one stub each."""
    drawing = Drawing("comparator_logic")
    row = Row(drawing)
    gates(row, LOGIC, substrate=True)
    row.close()
    for net in ("set", "setb"):
        link_gates(drawing, net)
    return drawing, row.x


# ------------------------------------------------------------------------------
# Comparator
# ------------------------------------------------------------------------------
# The reset detector lies turned over above the set detector, and the logic
# row, also turned over, lies between them with its gating gates over the
# detectors' output inverters. Each detector's rails and output tracks face
# the logic, and its DAC and bias gates run on its outer side. The front end
# with its input network, the controls and the bias sit in one row to the
# right of the detectors' input ends. The input side is drawn as a mirror
# image about the front end's axis, gp left, gn right.

BIAS_TRACKS   = ["bn", "pb", "sr", "st", "e0", "e1", "e2", "e3", "os0", "os1", "os2", "os3"]
CENTRE_TRACKS = {"fen": 3.7, "ft": 4.6, "fep": 5.5, "gp": 10.9, "gn": 10.9}
FRONT_SPACER  = 3.0
CAP_PINS      = (1.0, 5.0, 9.0)
CONTROL_SPACE = 5.0
INPUT_SHIELD  = 8.0
OUTER_TRACKS  = ["nb", "th0", "th1", "th2", "th3", "th4", "th5"]

# Tracks on each side of the logic by level, the set detector's below it and
# the reset detector's above. Output and input nets share levels, being apart
# in x, and vbias runs between fep and fen.
LOW_TRACKS  = [["setb", "fep"], ["set", "vbias"], ["fen"]]
HIGH_TRACKS = [["resetb", "fep"], ["reset", "vbias"], ["fen"]]

# The logic's nets and the front end's control and bias nets by level,
# packed so that nets on one level do not meet in x. They run under the logic
# row, which has no Metal3 below its gates.
BAND_TRACKS = [["vbias", "calb", "go_set"],
               ["tsum", "sel", "short"],
               ["nb", "ns"],
               ["nr"],
               ["en"],
               ["cal"],
               ["shortb", "runb"],
               ["w", "run"],
               ["hold_mid", "db", "sb", "os4", "enb"],
               ["d", "wl", "sbi", "out", "go_reset", "os4b"],
               ["rb"],
               ["sbd", "q"],
               ["qb"]]

LOGIC_END      = 107.0        # from the detectors' left end
BAND_PITCH     = 0.6
SUPPLY_WIDTH   = 2.0
DETECTOR_RAIL  = 1.2
STRAP_SPACE    = 0.4


def front_row(top, x, edge):
    """Front end, input network and bias in one row from x, the inputs
    running down to the edge; returns the row's right end and the axis."""
    row = Row(top, x)

    # gp gate resistor, its pins on the head nearer the pair, and wake switches
    resistor_x = row.resistor("rhigh", 0.5, 10.0, ["gp", "vbias"], segments=10, mirror=True)
    row.ptap()
    wake_x = row.nmos(1.0, 0.13, ["gp", "vbias"], "runb")
    row.pmos(1.0, 0.13, ["gp", "vbias"], "run")
    row.ntap()
    wake_end = row.x

    # trim switches on fen and fep; the spacer leaves room for the gn side
    row.x += FRONT_SPACER
    row.nmos(0.5, 0.13, ["fen", "tsum", "fep"], ["os4", "os4b"])

    # front end: tail halves round the interdigitated pair on the axis
    row.nmos(6.0, 0.5, ["vss", "ft"] * 3, "nb")
    pair_x = row.nmos(2.0, 0.2, ["fen", "ft", "fep", "ft", "fen", "ft", "fep", "ft", "fen"],
                      ["gp", "gn", "gn", "gp", "gp", "gn", "gn", "gp"])
    axis = snap(pair_x + (8 * 0.58 + 0.3) / 2)
    row.nmos(6.0, 0.5, ["ft", "vss"] * 3, "nb")

    # loads standing in a gap, vdd at their upper heads
    for index, net in enumerate(["fen", "fep"]):
        standing_resistor(top, row.x + 0.5 + 1.9 * index, 7.0, "rppd", 1.0, 5.0, [net, "vdd"])
    row.x = snap(row.x + 3.8)
    row.ptap()

    # gn wake switches and gate resistor, the mirror image of the gp side
    mirror_x = snap(2 * axis - wake_end)
    row.start("nt")
    if row.x > mirror_x:
        raise SystemExit("gn side overlaps the front end by %.2f um" % (row.x - mirror_x))
    row.x = mirror_x
    row.last = None
    row.ntap()
    row.pmos(1.0, 0.13, ["vbias", "gn"], "run")
    row.nmos(1.0, 0.13, ["vbias", "gn"], "runb")
    row.ptap()
    mirror_x = snap(2 * axis - resistor_x - 10.86)
    row.start("r")
    if abs(row.x - mirror_x) > 0.001:
        raise SystemExit("gn resistor is %.2f um off its mirror place" % (row.x - mirror_x))
    row.end(resistor(top, mirror_x + 0.43, 0, "rhigh", 0.5, 10.0, ["gn", "vbias"], 10))
    row.ptap()

    # Controls well clear of the input network and of the bias. Their outputs
    # switch at a wake, and a kick into gp or gn alone, or into the slow bias
    # loop, leaves an offset that outlasts the next lobe.
    row.x += CONTROL_SPACE
    row.last = None
    gates(row, CONTROLS)
    row.close()
    row.x += CONTROL_SPACE
    row.last = None
    row.ptap()

    # constant-gm reference, start-up and power-down
    row.nmos(1.0, 0.13, ["vss", "bn"], "bn")
    row.nmos(2.0, 0.13, ["sr", "pb", "sr"], "bn")
    reference = row.resistor("rppd", 0.5, 7.5, ["sr", "vss"])
    row.nmos(2.0, 0.5, ["vss", "nb", "vss", "nb", "vss"], "nb")
    row.nmos(2.0, 0.13, ["vss", "st"], "bn")
    row.nmos(0.5, 0.13, ["vss", "st"], "enb")
    row.nmos(1.0, 0.13, ["bn", "pb"], "st")
    row.nmos(0.5, 0.13, ["vss", "bn"], "enb")
    row.nmos(0.5, 0.13, ["vss", "nb"], "enb")
    row.ptap()
    row.pmos(2.0, 0.5, ["bn", "vdd", "bn"], "pb")
    row.pmos(2.0, 0.5, ["pb", "vdd", "pb"], "pb")
    row.pmos(2.0, 0.5, ["nb", "vdd", "nb", "vdd", "nb"], "pb")
    row.pmos(0.5, 0.5, ["vdd", "st"], "enb")
    row.pmos(0.5, 0.13, ["vdd", "pb"], "en")
    row.ntap()

    # input bias divider
    row.resistor("rhigh", 0.5, 13.2, ["vbias", "vss"])
    row.resistor("rhigh", 0.5, 3.7, ["vdd", "vbias"])
    row.ptap()

    # offset trim DAC, common centroid, and its switches; only the trim
    # switches on fen and fep sit in the front end
    row.nmos(0.6, 0.5, ["e0", "vss", "e3", "vss", "e2", "vss", "e3", "vss", "e1", "vss",
                        "e3", "vss", "e2", "vss", "e3", "vss"], "nb")
    for bit, width in ((3, 1.0), (2, 0.5), (1, 0.5), (0, 0.5)):
        row.nmos(width, 0.13, ["tsum", "e%d" % bit], "os%d" % bit)
    row.ptap()

    # nb decoupling over the reference resistor
    cap_x = reference + 1.6
    mim(top, cap_x, 4.0, 5)
    via4(top, cap_x + 1.0, 4.6, "vss")
    top.pin("vss", cap_x + 1.0, 4.6, 4)
    top_plate_pad(top, cap_x + 4.0, 10.8, "nb")
    top.box(TOPMETAL1, cap_x + 3.1, 8.9, cap_x + 4.9, 10.8)

    # coupling capacitors side by side on the axis, over the front end
    bottom = 11.6
    for net, x, offsets in (("gp", axis - 11.25, CAP_PINS),
                            ("gn", axis + 1.25, [10.0 - offset for offset in CAP_PINS])):
        mim(top, x, bottom, 10)
        for offset in offsets:
            via4(top, x + offset, bottom - 0.3, net)
            top.pin(net, snap(x + offset), snap(bottom - 0.3), 4)

    # inputs on TopMetal1, parallel and of equal length to the bottom edge
    for net, x in (("inp", axis - 3.25), ("inn", axis + 1.25)):
        top.box(TOPMETAL1, x, edge, x + 2.0, bottom + 5.0)
        top.label(TOPMETAL1, net, x + 1.0, edge + 1.0)
    return row.x, axis


def jumper(drawing, reach, net, x, levels):
    """Metal2 from the lowest to the highest of a net's tracks at x."""
    drawing.wire(METAL2, net, x - 0.1, min(levels) - 0.145, x + 0.1, max(levels) + 0.145)
    for level in levels:
        via2(drawing, x, level, net)
        reach.setdefault((net, level), []).append(x)


def comparator():
    top = Drawing("comparator")
    detector_drawing, detector_width = detector()
    logic_drawing, logic_width = logic()
    set_x = 10.0

    # tracks, bottom up
    outer_low = {net: snap(-1.6 - index * TRACK_PITCH) for index, net in enumerate(OUTER_TRACKS)}
    low = level_tracks(8.9, LOW_TRACKS)
    vss_a, vdd_a = 12.6, 15.0
    band = level_tracks(vdd_a + SUPPLY_WIDTH / 2 + 0.6, BAND_TRACKS, BAND_PITCH)
    row_b = snap(max(max(band.values()) + 0.6, vdd_a + SUPPLY_WIDTH / 2 + 5.6))
    high = level_tracks(row_b + 2.3, HIGH_TRACKS)
    vdd_c = snap(max(high.values()) + 1.0)
    vss_c = snap(vdd_c + 1.5)
    reset_y = snap(vss_c + DETECTOR_RAIL / 2 + 0.31 + 3.0 + 12 * TRACK_PITCH + 0.1)
    outer_high = {net: snap(reset_y + 1.6 + index * TRACK_PITCH)
                  for index, net in enumerate(OUTER_TRACKS)}

    bottom_edge = snap(min(outer_low.values()) - 0.9)
    top_edge = snap(max(outer_high.values()) + 0.9)

    # detectors, the reset one turned over above the set one
    top.place(detector_drawing, set_x, 0,
              nets={"a": "fep", "b": "fen", "fire": "set", "fireb": "setb", "vcas": "vbias"})
    pins_set = list(top.pins)
    top.place(detector_drawing, set_x, reset_y, flip=True,
              nets={"a": "fen", "b": "fep", "fire": "reset", "fireb": "resetb", "vcas": "vbias"})
    pins_reset = top.pins[len(pins_set):]

    # logic row, turned over, the gating gates over the output inverters
    logic_x = snap(set_x + LOGIC_END - logic_width)
    count = len(top.pins)
    top.place(logic_drawing, logic_x, row_b, flip=True)
    pins_logic = top.pins[count:]

    # front end and bias to the right of the detectors' input ends
    gap_x = snap(set_x + detector_width + 0.8)
    count = len(top.pins)
    right, axis = front_row(top, gap_x + 5.0, bottom_edge + 0.6)
    pins_front = top.pins[count:]

    # stubs and tracks
    reach = {}
    groups = [
        (pins_set, dict(outer_low, **low, vss=vss_a, vdd=vdd_a)),
        (pins_reset, dict(outer_high, **high, vss=vss_c, vdd=vdd_c)),
        (pins_logic, dict(band, vss=vss_a, vdd=vdd_a, set=low["set"], setb=low["setb"],
                          reset=high["reset"], resetb=high["resetb"])),
        (pins_front, dict(stack_tracks(3.7, BIAS_TRACKS), **CENTRE_TRACKS, **band,
                          vss=vss_a, vdd=vdd_a)),
    ]
    for pins, tracks in groups:
        route(top, pins, tracks, reach)

    # ground shield under gp and gn, tied where substrate-tie stubs cross it
    shield = [x for net, x, y, level in pins_front
              if net == "vss" and level == 2 and y < INPUT_SHIELD and
              min(reach[("gp", 10.9)]) - 3.0 < x < max(reach[("gn", 10.9)]) + 3.0]
    for x in shield:
        via2(top, x, INPUT_SHIELD, "vss")
    reach[("vss", INPUT_SHIELD)] = shield

    # front end's nets joined across the gap to both detectors' tracks, nb
    # between fep and fen so that they do not couple
    jumper(top, reach, "fep", gap_x, [CENTRE_TRACKS["fep"], low["fep"], high["fep"]])
    jumper(top, reach, "nb", gap_x + 1.0, [outer_low["nb"], band["nb"], outer_high["nb"]])
    jumper(top, reach, "fen", gap_x + 2.0, [CENTRE_TRACKS["fen"], low["fen"], high["fen"]])
    jumper(top, reach, "vbias", gap_x + 3.0, [low["vbias"], band["vbias"], high["vbias"]])

    # threshold code joined round the left end
    for index, net in enumerate(OUTER_TRACKS[1:]):
        jumper(top, reach, net, set_x - 0.8 - 0.55 * index, [outer_low[net], outer_high[net]])

    # supply straps at the left end, joining the two pairs of rails
    rails = {"vss": [(vss_a, SUPPLY_WIDTH), (vss_c, DETECTOR_RAIL)],
             "vdd": [(vdd_a, SUPPLY_WIDTH), (vdd_c, DETECTOR_RAIL)]}
    for x, net in ((0.0, "vss"), (SUPPLY_WIDTH + STRAP_SPACE, "vdd")):
        levels = [track for track, _ in rails[net]]
        top.wire(METAL4, net, x, min(levels) - 1.0, x + SUPPLY_WIDTH, max(levels) + 1.0)
        for track, width in rails[net]:
            cut_array(top, VIA3, x, track - width / 2, x + SUPPLY_WIDTH, track + width / 2)
            reach.setdefault((net, track), []).extend([x, x + SUPPLY_WIDTH])

    # substrate ring, tied to the lower ground rail at the left end
    ring(top, -3.0, bottom_edge, right + 3.0, top_edge)
    via1(top, -2.75, vss_a, "vss")
    via2(top, -2.75, vss_a, "vss")
    top.wire(METAL2, "vss", -2.94, vss_a - 0.19, -2.56, vss_a + 0.19)
    reach[("vss", vss_a)].append(-2.75)

    widths = {("vss", vss_a): SUPPLY_WIDTH, ("vdd", vdd_a): SUPPLY_WIDTH}
    for net in ("vss", "vdd"):
        for track, width in rails[net][1:]:
            widths[(net, track)] = width
    draw_tracks(top, reach, widths)
    label_tracks(top, reach, sorted({net for net, _ in reach}))
    return top


def ring(drawing, x0, y0, x1, y1, width=0.5):
    """ptap ring: Activ, pSD and Metal1 with contacts all round."""
    sides = [(x0, y0, x1, y0 + width), (x0, y1 - width, x1, y1),
             (x0, y0, x0 + width, y1), (x1 - width, y0, x1, y1)]
    for left, bottom, right, top in sides:
        drawing.box(ACTIV, left, bottom, right, top)
        drawing.box(PSD, left - 0.03, bottom - 0.03, right + 0.03, top + 0.03)
        drawing.box(METAL1, left + 0.05, bottom + 0.05, right - 0.05, top - 0.05)
        horizontal = right - left > top - bottom
        span = (left, right) if horizontal else (bottom + width, top - width)
        for position in contacts(span[0] + 0.3, span[1] - 0.3, pitch=0.5):
            if horizontal:
                drawing.square(CONT, position, (bottom + top) / 2, 0.16)
            else:
                drawing.square(CONT, (left + right) / 2, position, 0.16)


# ------------------------------------------------------------------------------
# Output
# ------------------------------------------------------------------------------

def write(drawing, path):
    library = gdstk.Library(unit=1e-6, precision=1e-9)
    library.add(drawing.cell, *drawing.cell.dependencies(True))
    path.parent.mkdir(parents=True, exist_ok=True)
    library.write_gds(str(path))


if __name__ == "__main__":
    folder = pathlib.Path(__file__).resolve().parent.parent / "build" / "gds"
    faults = 0
    builds = [coil_bias, comparator]
    if "--detector" in sys.argv:
        builds.append(lambda: detector(standalone=True)[0])
    for build in builds:
        drawing = build()
        faults += check(drawing) + check_ties(drawing)
        write(drawing, folder / (drawing.cell.name + ".gds"))
    sys.exit(1 if faults else 0)
