# ==============================================================================
# comparator.py           Receive comparator and coil bias layout
# ==============================================================================

import math
import pathlib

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

GRID = 0.005


def snap(value):
    return round(round(value / GRID) * GRID, 4)


# ------------------------------------------------------------------------------
# Shapes
# ------------------------------------------------------------------------------

class Drawing:
    """Shapes of one cell, with the pins that the routing reaches."""

    def __init__(self, name):
        self.cell = gdstk.Cell(name)
        self.pins = []

    def box(self, layer, x0, y0, x1, y1):
        self.cell.add(gdstk.rectangle((snap(min(x0, x1)), snap(min(y0, y1))),
                                      (snap(max(x0, x1)), snap(max(y0, y1))),
                                      layer=layer[0], datatype=layer[1]))

    def square(self, layer, x, y, size):
        self.box(layer, x - size / 2, y - size / 2, x + size / 2, y + size / 2)

    def label(self, layer, text, x, y):
        self.cell.add(gdstk.Label(text, (snap(x), snap(y)), layer=layer[0], texttype=TEXT_TYPE))

    def pin(self, net, x, y, level):
        self.pins.append((net, snap(x), snap(y), level))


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
# Via stacks
# ------------------------------------------------------------------------------

def via1(drawing, x, y):
    drawing.square(VIA1, x, y, 0.19)
    drawing.box(METAL1, x - 0.15, y - 0.15, x + 0.15, y + 0.15)
    drawing.box(METAL2, x - 0.1, y - 0.145, x + 0.1, y + 0.145)


def via2(drawing, x, y):
    drawing.square(VIA2, x, y, 0.19)
    drawing.box(METAL2, x - 0.1, y - 0.145, x + 0.1, y + 0.145)
    drawing.box(METAL3, x - 0.145, y - 0.1, x + 0.145, y + 0.1)


def via3(drawing, x, y):
    drawing.square(VIA3, x, y, 0.19)
    drawing.box(METAL3, x - 0.145, y - 0.1, x + 0.145, y + 0.1)
    drawing.box(METAL4, x - 0.1, y - 0.145, x + 0.1, y + 0.145)


def via4(drawing, x, y):
    drawing.square(VIA4, x, y, 0.19)
    drawing.box(METAL4, x - 0.145, y - 0.145, x + 0.145, y + 0.145)
    drawing.box(METAL5, x - 0.145, y - 0.145, x + 0.145, y + 0.145)


def gate_stack(drawing, x, y):
    """Metal1 to Metal4 on one gate contact; the pads meet the area rules."""
    drawing.square(VIA1, x, y, 0.19)
    drawing.square(VIA2, x, y, 0.19)
    drawing.square(VIA3, x, y, 0.19)
    drawing.square(METAL2, x, y, 0.38)
    drawing.square(METAL3, x, y, 0.38)
    drawing.box(METAL4, x - 0.1, y - 0.145, x + 0.1, y + 0.145)


def via_array(drawing, cut, x0, y0, x1, y1, size=0.19, space=0.29, margin=0.1):
    """Cuts filling a rectangle, for wide straps."""
    pitch = size + space
    columns = max(1, int((x1 - x0 - 2 * margin - size) / pitch + 1e-6) + 1)
    rows = max(1, int((y1 - y0 - 2 * margin - size) / pitch + 1e-6) + 1)
    left = (x0 + x1) / 2 - pitch * (columns - 1) / 2
    bottom = (y0 + y1) / 2 - pitch * (rows - 1) / 2
    for column in range(columns):
        for row in range(rows):
            drawing.square(cut, left + column * pitch, bottom + row * pitch, size)


# ------------------------------------------------------------------------------
# Devices
# ------------------------------------------------------------------------------
# Every device is drawn with its lower active edge at y = 0 and its left edge
# at x = 0, gate contacts below and source and drain pins above. A drawn
# device returns its width.

def mos(drawing, x, kind, width, length, nets, gate):
    """MOS fingers of one width; nets lists the strips left to right."""
    fingers = len(nets) - 1
    narrow = width < 0.3
    gap = 0.07 if narrow else 0.04
    pitch = 0.3 + 2 * gap + length
    total = fingers * pitch + 0.3
    height = max(width, 0.3)
    bottom = (0.3 - width) / 2 if narrow else 0.0

    # active
    drawing.box(ACTIV, x, bottom, x + total, bottom + width)
    if narrow:
        for index in range(fingers + 1):
            drawing.box(ACTIV, x + index * pitch, 0, x + index * pitch + 0.3, 0.3)

    # source and drain strips
    for index, net in enumerate(nets):
        left = x + index * pitch
        centre = left + 0.15
        for y in contacts(0, height):
            drawing.square(CONT, centre, y, 0.16)
        drawing.box(METAL1, left + 0.07, 0.02 if narrow else 0, left + 0.23,
                    0.28 if narrow else height)
        drawing.box(METAL1, left, height, left + 0.3, height + 0.3)
        via1(drawing, centre, height + 0.15)
        drawing.pin(net, centre, height + 0.15, 2)

    # gate fingers, joined below the active
    gate_left = x + 0.3 + gap
    for index in range(fingers):
        left = gate_left + index * pitch
        drawing.box(GATPOLY, left, -0.5, left + length, bottom + width + 0.18)
    gate_right = gate_left + (fingers - 1) * pitch + length
    centre = snap((gate_left + gate_right) / 2)
    drawing.box(GATPOLY, min(gate_left, centre - 0.15), -0.5, max(gate_right, centre + 0.15), -0.2)
    drawing.square(CONT, centre, -0.35, 0.16)
    drawing.box(METAL1, centre - 0.15, -0.5, centre + 0.15, -0.2)
    gate_stack(drawing, centre, -0.35)
    drawing.pin(gate, centre, -0.35, 4)

    # implant and well
    if kind == "pmos":
        drawing.box(PSD, x - 0.18, -0.55, x + total + 0.18, height + 0.3)
        drawing.box(NWELL, x - 0.31, -0.31, x + total + 0.31, height + 0.31)
    return total


def tap(drawing, x, kind, net, height=1.0):
    """Substrate (ptap) or well (ntap) tie strip."""
    drawing.box(ACTIV, x, 0, x + 0.3, height)
    for y in contacts(0, height):
        drawing.square(CONT, x + 0.15, y, 0.16)
    drawing.box(METAL1, x + 0.07, 0, x + 0.23, height)
    drawing.box(METAL1, x, height, x + 0.3, height + 0.3)
    via1(drawing, x + 0.15, height + 0.15)
    drawing.pin(net, x + 0.15, height + 0.15, 2)
    if kind == "ptap":
        drawing.box(PSD, x - 0.03, -0.03, x + 0.33, height + 0.03)
    else:
        drawing.box(NWELL, x - 0.31, -0.31, x + 0.61, height + 0.31)
    return 0.3


def resistor(drawing, x, y, kind, width, length, nets, segments=1, space=0.6):
    """Poly resistor lying along x; segments fold it, joined by Metal1 at the heads."""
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
    for index in range(segments - 1):
        head = x + length + 0.28 if index % 2 == 0 else x - 0.28
        drawing.box(METAL1, head - 0.15, y + index * step + 0.02, head + 0.15,
                    y + (index + 1) * step + width - 0.02)

    # terminals
    first = (x - 0.28, y + width - 0.17)
    end_x = x + length + 0.28 if segments % 2 == 1 else x - 0.28
    last = (end_x, y + (segments - 1) * step + width - 0.17)
    for net, (pin_x, pin_y) in zip(nets, (first, last)):
        via1(drawing, pin_x, pin_y)
        drawing.pin(net, pin_x, pin_y, 2)
    return length + 0.86


def mim(drawing, x, y, size):
    """cap_cmim square; returns the plate outline."""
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


# ------------------------------------------------------------------------------
# Routing
# ------------------------------------------------------------------------------
# Each pin runs straight up to its net's Metal3 track: source, drain and
# resistor pins on Metal2, gates on Metal4. Pins in one row never share an x,
# so the stubs cannot touch.

def route(drawing, tracks, width=None, ends=None):
    """Draw stubs to the tracks (net: y) and the tracks themselves."""
    width = width or {}
    ends = ends or {}
    spans = {}
    for net, x, y, level in drawing.pins:
        track = tracks[net]
        if level == 2:
            drawing.box(METAL2, x - 0.1, y, x + 0.1, track)
            via2(drawing, x, track)
        else:
            drawing.box(METAL4, x - 0.1, y, x + 0.1, track)
            via3(drawing, x, track)
        spans.setdefault(net, []).append(x)
    for net, track in tracks.items():
        xs = spans.get(net, []) + list(ends.get(net, []))
        half = width.get(net, 0.2) / 2
        left, right = min(xs) - 0.2, max(xs) + 0.2
        if right - left < 1.0:
            right = left + 1.0
        drawing.box(METAL3, left, track - half, right, track + half)
    return spans


def label_nets(drawing, tracks, spans, names):
    for net in names:
        x = min(spans[net])
        drawing.label(METAL3, net, x, tracks[net])
        drawing.box((METAL3[0], PIN_TYPE), x - 0.1, tracks[net] - 0.1, x + 0.1, tracks[net] + 0.1)


# ------------------------------------------------------------------------------
# Coil bias
# ------------------------------------------------------------------------------

def coil_bias():
    drawing = Drawing("coil_bias")
    x = 0.0

    # ties and damping resistors
    x += tap(drawing, x, "ptap", "vss") + 1.0
    x += resistor(drawing, x + 0.43, 0, "rppd", 4.0, 1.0, ["coil_a", "vmid"]) + 0.8
    x += resistor(drawing, x + 0.43, 0, "rppd", 4.0, 1.0, ["coil_b", "vmid"]) + 1.0

    # switch, two 2 um fingers
    x += mos(drawing, x, "nmos", 2.0, 0.13, ["vss", "foot", "vss"], "en") + 1.0

    # divider, the two legs side by side
    resistor(drawing, x + 0.43, 2.0, "rppd", 0.5, 22.8, ["vdd", "vmid"])
    x += resistor(drawing, x + 0.43 + 1.0, 0.5, "rppd", 0.5, 22.45, ["vmid", "foot"]) + 1.6
    x += tap(drawing, x, "ptap", "vss")

    # tracks
    tracks = {
        "vss":    6.0,
        "en":     7.0,
        "foot":   7.6,
        "coil_a": 8.2,
        "coil_b": 8.8,
        "vmid":   9.4,
        "vdd":    10.3,
    }
    cap_x = x + 2.0
    spans = route(drawing, tracks, width={"vss": 1.0, "vdd": 1.0},
                  ends={"vss": [cap_x + 2.0], "vmid": [cap_x + 17.0]})

    # decoupling MIM beside the row: Metal5 plate on vss, TopMetal1 on vmid
    mim(drawing, cap_x, 0.0, 15)
    for offset in (2.0, 4.0, 6.0):
        via4(drawing, cap_x + offset, tracks["vss"])
    drawing.box(METAL4, cap_x + 1.5, tracks["vss"] - 0.4, cap_x + 6.5, tracks["vss"] + 0.4)
    via_array(drawing, VIA3, cap_x + 1.5, tracks["vss"] - 0.4, cap_x + 6.5, tracks["vss"] + 0.4)
    drawing.box(METAL3, cap_x + 1.5, tracks["vss"] - 0.5, cap_x + 6.5, tracks["vss"] + 0.5)
    pad_x = cap_x + 15.6 + 1.5
    drawing.box(METAL5, pad_x, tracks["vmid"] - 0.6, pad_x + 1.8, tracks["vmid"] + 1.2)
    drawing.box(TOPMETAL1, cap_x + 10, tracks["vmid"] - 0.6, pad_x + 1.8, tracks["vmid"] + 1.2)
    drawing.box(TOPVIA1, pad_x + 0.69, tracks["vmid"] - 0.0, pad_x + 1.11, tracks["vmid"] + 0.42)
    drawing.box(METAL4, pad_x - 0.2, tracks["vmid"] - 0.2, pad_x + 0.4, tracks["vmid"] + 0.2)
    via3(drawing, pad_x - 0.05, tracks["vmid"])
    via4(drawing, pad_x + 0.25, tracks["vmid"])

    label_nets(drawing, tracks, spans, ["en", "coil_a", "coil_b", "vmid", "vdd", "vss"])
    return drawing.cell


# ------------------------------------------------------------------------------
# Output
# ------------------------------------------------------------------------------

def write(cell, path):
    library = gdstk.Library(unit=1e-6, precision=1e-9)
    library.add(cell, *cell.dependencies(True))
    path.parent.mkdir(parents=True, exist_ok=True)
    library.write_gds(str(path))


if __name__ == "__main__":
    root = pathlib.Path(__file__).resolve().parent.parent / "build" / "gds"
    write(coil_bias(), root / "coil_bias.gds")
