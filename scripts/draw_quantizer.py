#!/usr/bin/env python3
"""Quantizer layout"""

import os
import sys

import klayout.db as db

LAYERS = {
    "activ": (1, 0), "poly": (5, 0), "cont": (6, 0), "nwell": (31, 0),
    "m1": (8, 0), "via1": (19, 0), "m2": (10, 0), "via2": (29, 0), "m3": (30, 0),
    "via3": (49, 0), "m4": (50, 0), "via4": (66, 0), "m5": (67, 0), "topvia1": (125, 0),
    "tm1": (126, 0),
}
TEXT = {"m3": (30, 25), "tm1": (126, 25)}

TRACK_PITCH = 0.6
SLOT_GAP = 1.0
KIND_GAP = 2.0
UNIT_PITCH = 1.85

# Devices of cells/quantizer.sp: name, finger width, length, fingers, drain, gate, source and
# an optional style. A device of several fingers is drawn as single-finger transistors, which
# LVS merges. "flip" puts the drain on the left strip, "shared" draws two fingers as one PCell
# with their drain in the middle.
STARTUP_PMOS = [
    ("xsus", 1.0, 0.13, 1, "stack", "ENAB", "VIN"),
    ("xsusb", 1.0, 0.13, 1, "feed", "ENAB", "stack"),
    ("xsup", 0.3, 1.6, 1, "sense", "VREF", "feed"),
]
BIAS_NMOS = [
    ("xinj", 2.0, 0.13, 1, "feed", "sense", "D"),
    ("xsoff", 0.3, 0.13, 1, "sense", "ENAB", "VSS"),
    ("xsun", 0.3, 8.0, 1, "sense", "D", "VSS"),
    ("xenan", 0.3, 0.13, 1, "ENAB", "ENA", "VSS"),
    ("xdoff", 0.3, 0.13, 1, "D", "ENAB", "VSS"),
    ("xd2off", 0.3, 0.13, 1, "D2", "ENAB", "VSS"),
    ("xrepsn", 2.0, 0.13, 4, "r1", "ENA", "D"),
    ("xrep2s", 1.0, 0.13, 1, "r2", "ENA", "D2"),
    ("xrep2n", 0.3, 0.5, 1, "D2", "D2", "VSS"),
    ("xrepn", 1.0, 8.0, 2, "D", "D", "VSS"),
]
BIAS_PMOS = [
    ("xenap", 0.6, 0.13, 1, "ENAB", "ENA", "VIN"),
    ("xrepsp", 2.0, 0.13, 4, "r1", "ENAB", "D"),
    ("xrep2p", 0.6, 0.2, 1, "r2", "D", "VIN"),
]

# Replica and centre input as A B B A between dummies, since their match sets the centre
# threshold. The centre input's two fingers share one drain, and the halves mirror each other.
CENTROID = [
    ("xdummy", 1.5, 2.0, 1, "VIN", "VIN", "VIN"),
    ("xrepp", 1.5, 2.0, 1, "r1", "VREF", "VIN"),
    ("xin3", 1.5, 2.0, 2, "x3", "tap3", "VIN", "shared"),
    ("xrepp", 1.5, 2.0, 1, "r1", "VREF", "VIN", "flip"),
    ("xdummy", 1.5, 2.0, 1, "VIN", "VIN", "VIN"),
]


def stages(index):
    """Second stage and output inverters of one comparator, PMOS then NMOS."""
    pmos = [
        (f"xgain{index}", 0.6, 0.2, 1, f"y{index}", f"x{index}", "VIN"),
        (f"xthp{index}", 0.3, 0.2, 1, f"z{index}", f"y{index}", "VIN"),
        (f"xdrp{index}", 0.6, 0.13, 1, f"DT{index}", f"z{index}", "VIN"),
    ]
    nmos = [
        (f"xdrn{index}", 0.3, 0.13, 1, f"DT{index}", f"z{index}", "VSS"),
        (f"xthn{index}", 0.6, 0.13, 1, f"z{index}", f"y{index}", "VSS"),
        (f"xyoff{index}", 0.3, 0.13, 1, f"y{index}", "ENAB", "VSS"),
        (f"xload{index}", 0.3, 0.5, 1, f"y{index}", "D2", "VSS"),
    ]
    return pmos, nmos


def comparator(index):
    """One comparator as load, PMOS part and NMOS part along its row, so that X, Y and Z stay
    inside the group and reach the channel only on its nearest tracks."""
    pmos, nmos = stages(index)
    if index == 3:
        load = [("xld3", 1.0, 8.0, 2, "x3", "D", "VSS", "shared")]
    else:
        load = [(f"xld{index}", 1.0, 8.0, 1, f"x{index}", "D", "VSS")]
        pmos = [(f"xin{index}", 1.5, 2.0, 1, f"x{index}", f"tap{index}", "VIN", "flip")] + pmos
    return [("nmos", load), ("pmos", pmos), ("nmos", nmos)]


# Rows as parts of one device kind, from the left. The centre comparator sits in the lower row
# under the common-centroid group, whose shared drain drops straight onto its X track.
# The start-up devices come first in the lower row, so that sense and feed stay short.
LOWER = [("pmos", STARTUP_PMOS), ("nmos", BIAS_NMOS)] + comparator(3) + comparator(0) + comparator(1)
UPPER = [("pmos", BIAS_PMOS)] + comparator(4) + [("pmos", CENTROID)] + comparator(5) + \
    comparator(6) + comparator(2)
LOWER_GROUPS = (3, 0, 1)
UPPER_GROUPS = (4, 5, 6, 2)

# ladder: tap nets by units above VSS
UNITS = 128
TAPS = {"TAPH3": 56, "tap6": 57, "TAPH2": 58, "tap5": 60, "TAPH1": 61, "tap4": 62, "tap3": 64,
        "tap2": 66, "TAPL1": 67, "tap1": 68, "TAPL2": 71, "tap0": 73, "TAPL3": 75}

# Tap capacitors, the side of the cap to VOUT and of the cap to VSS in um. The bottom
# plates of a pair are the tap, so the pair shares one Metal5 plate.
CAPS = [("TAPL3", 12.45, 9.61), ("tap0", 8.67, 3.95), ("TAPL2", 12.11, 10.04), ("tap1", 8.36, 6.15),
        ("TAPL1", 11.76, 10.43), ("tap2", 8.24, 6.27), ("tap3", 9.95, 7.60), ("tap4", 7.98, 6.59),
        ("TAPH1", 11.22, 11.24), ("tap5", 7.85, 6.74), ("TAPH2", 10.94, 11.45), ("tap6", 7.65, 6.33),
        ("TAPH3", 10.75, 11.66), ("FB", 8.11, 7.53)]

# Channel tracks from the bottom, a tuple for nets whose spans never overlap and so share a
# height. Each row's comparators keep X, Z, DT and Y on the tracks next to that row, X nearest,
# because every fF on X or Y slows a comparator. Y runs between tracks that are empty over the
# comparators, away from Z, which moves the other way, and from DT, whose coupling onto Y made
# the output edge regenerative and stopped three mismatch runs with timestep too small. The
# ladder and cap nets lie left of the transistors and share those heights.
LOCAL = {f"{kind}{index}": f"{kind}_{row}" for row, groups in (("low", LOWER_GROUPS), ("up", UPPER_GROUPS))
         for kind in ("x", "y", "z", "DT") for index in groups}
TRACKS = [("x_low", "TAPL1"), ("z_low", "TAPL2"), ("DT_low", "TAPL3"), ("sense", "FB"), ("y_low", "TAPH1", "feed"),
          "VOUT", "VSS"] + [f"tap{index}" for index in range(7)] + ["VREF", "D", "D2", "r1", "r2", "ENAB", "VIN"] + \
    [("TAPH2", "stack"), "y_up", ("ENA", "TAPH3"), "DT_up", "z_up", "x_up"]
PORTS = ["VIN", "VSS", "VOUT", "VREF", "ENA", "FB", "TAPL1", "TAPL2", "TAPL3", "TAPH1", "TAPH2", "TAPH3"] + \
    [f"DT{index}" for index in range(7)]


def um(value):
    return int(round(value * 1000))


class Drawing:
    def __init__(self, name):
        self.layout = db.Layout()
        self.layout.dbu = 0.001
        self.layout.technology_name = "sg13g2"
        self.top = self.layout.create_cell(name)
        self.library = db.Library.library_by_name("SG13_dev")
        if self.library is None:
            sys.exit("draw_quantizer: the SG13_dev PCell library is not loaded; set KLAYOUT_PATH")
        self.layers = {key: self.layout.layer(*pair) for key, pair in LAYERS.items()}
        self.texts = {key: self.layout.layer(*pair) for key, pair in TEXT.items()}

    def box(self, layer, x1, y1, x2, y2):
        self.top.shapes(self.layers[layer]).insert(
            db.Box(um(min(x1, x2)), um(min(y1, y2)), um(max(x1, x2)), um(max(y1, y2))))

    def label(self, layer, text, x, y):
        self.top.shapes(self.texts[layer]).insert(db.Text(text, db.Trans(db.Point(um(x), um(y)))))

    def pcell(self, name, parameters, x, y, mirror=False):
        declaration = self.library.layout().pcell_declaration(name)
        variant = self.layout.add_pcell_variant(self.library, declaration.id(), parameters)
        transform = db.Trans(db.Trans.M0 if mirror else db.Trans.R0, db.Point(um(x), um(y)))
        self.top.insert(db.CellInstArray(variant, transform))

    def via(self, lower, x, y, pads=True):
        """A cut from Metal`lower` up, with a square Metal1 pad and upright pads above it of the
        least area. A cut onto a track or a stub needs no pads, since the wire encloses it."""
        cut = {1: "via1", 2: "via2", 3: "via3", 4: "via4"}[lower]
        self.box(cut, x - 0.095, y - 0.095, x + 0.095, y + 0.095)
        if not pads:
            return
        for layer in (f"m{lower}", f"m{lower + 1}"):
            if layer == "m1":
                self.box(layer, x - 0.155, y - 0.155, x + 0.155, y + 0.155)
            else:
                self.box(layer, x - 0.1, y - 0.375, x + 0.1, y + 0.375)

    def stack(self, x, y, low, high):
        for level in range(low, high):
            self.via(level, x, y)

    def topvia(self, x, y):
        self.box("topvia1", x - 0.21, y - 0.21, x + 0.21, y + 0.21)
        self.box("m5", x - 0.82, y - 0.82, x + 0.82, y + 0.82)
        self.box("tm1", x - 0.82, y - 0.82, x + 0.82, y + 0.82)

    def vertical(self, layer, x, y1, y2):
        self.box(layer, x - 0.1, min(y1, y2) - 0.19, x + 0.1, max(y1, y2) + 0.19)


class Channel:
    """Horizontal Metal3 tracks, one a net. Stubs reach a track on Metal2 from below and on
    Metal4 from above, so the two rows never meet."""

    def __init__(self, drawing, bottom):
        self.drawing = drawing
        rows = {}
        for number, names in enumerate(TRACKS):
            for name in names if isinstance(names, tuple) else (names,):
                rows[name] = bottom + TRACK_PITCH * (number + 0.5)
        self.y = {net: rows[row] for net, row in LOCAL.items()}
        self.y.update({net: y for net, y in rows.items() if net not in LOCAL.values()})
        self.bottom = bottom
        self.top = bottom + TRACK_PITCH * len(TRACKS)
        self.used = []

    def drop(self, net, x, y, layer):
        track = self.y[net]
        low, high = min(y, track) - 0.4, max(y, track) + 0.4
        for other_net, other_x, other_low, other_high, other_layer in self.used:
            if other_layer == layer and other_net != net and abs(other_x - x) < 0.45 \
                    and other_low < high and low < other_high:
                sys.exit(f"draw_quantizer: the {net} stub at x = {x:.2f} meets the {other_net} stub")
        self.used.append((net, x, low, high, layer))
        self.drawing.vertical(layer, x, y, track)
        self.drawing.via(2 if layer == "m2" else 3, x, track, pads=False)

    def draw(self):
        """Each track runs only between its outermost stubs, because a track across the whole
        block put about 90 fF on every comparator's inner nodes and slowed the extracted
        comparators to about 40 ns."""
        spans = {}
        for net, y in self.y.items():
            places = [x for stub_net, x, *_ in self.used if stub_net == net]
            if not places:
                sys.exit(f"draw_quantizer: the {net} track has no stub")
            spans[net] = (min(places) - 0.2, max(places) + 0.2, y)
        for net, (left, right, y) in spans.items():
            for other, (other_left, other_right, other_y) in spans.items():
                if other != net and other_y == y and other_left < right + 0.25 and left < other_right + 0.25:
                    sys.exit(f"draw_quantizer: the {net} and {other} tracks meet")
            self.drawing.box("m3", left, y - 0.1, right, y + 0.1)
            if net in PORTS:
                self.drawing.label("m3", net, left + 0.1, y)


def transistor(drawing, channel, kind, width, length, x, edge, upward, drain, gate, source, style="", local=()):
    """One finger, or two sharing their drain, whose gate edge faces the channel at y = edge.
    Strips on a net in local get no stub, because a strap joins them to the tie bar. Returns
    the next free x and the diffusion strips as (x, net)."""
    sign = 1 if upward else -1
    fingers = 2 if style == "shared" else 1
    base = edge - width if upward else edge + width
    drawing.pcell(kind, {"w": f"{width * fingers}u", "l": f"{length}u", "ng": fingers}, x, base,
                  mirror=not upward)
    stub = "m2" if upward else "m4"
    pitch = length + 0.38
    nets = [source, drain, source] if style == "shared" else [drain, source] if style == "flip" else [source, drain]
    strips = [(x + 0.15 + number * pitch, net) for number, net in enumerate(nets)]
    gate_x = strips[-1][0] + SLOT_GAP

    # source and drain
    pad_y = edge - sign * max(min(width / 2, 0.5), 0.165)
    for strip, net in strips:
        if net in local:
            continue
        drawing.via(1, strip, pad_y)
        if not upward:
            drawing.stack(strip, pad_y, 2, 4)
        channel.drop(net, strip, pad_y, stub)

    # gate contact beyond the active area, with a poly bar across a shared drain
    left = x + 0.34
    centre = left + length / 2
    drawing.box("poly", left, edge, left + length, edge + sign * 0.2)
    drawing.box("poly", centre - 0.15, edge + sign * 0.2, centre + 0.15, edge + sign * 0.5)
    if fingers == 2:
        drawing.box("poly", left + pitch, edge, left + pitch + length, edge + sign * 0.2)
        drawing.box("poly", centre, edge + sign * 0.2, centre + pitch, edge + sign * 0.5)
    drawing.box("cont", centre - 0.08, edge + sign * 0.27, centre + 0.08, edge + sign * 0.43)
    drawing.box("m1", centre - 0.15, edge + sign * 0.2, gate_x + 0.155, edge + sign * 0.5)
    gate_y = edge + sign * 0.35
    drawing.via(1, gate_x, gate_y)
    if not upward:
        drawing.stack(gate_x, gate_y, 2, 4)
    channel.drop(gate, gate_x, gate_y, stub)
    return gate_x + SLOT_GAP, strips


def place_row(drawing, channel, parts, edge, upward, starts=None):
    """Places a row of parts from x = 0, with a gap where the device kind changes. Returns one
    span for each run of one kind: kind, left, right and its strips as (x, net, width)."""
    starts = starts or {}
    spans = []
    x = 0.0
    for kind, devices in parts:
        if spans and spans[-1][0] != kind:
            x += KIND_GAP
        x = max(x, starts.get(id(devices), x))
        if not spans or spans[-1][0] != kind:
            spans.append([kind, x, x, []])
        supply = "VSS" if kind == "nmos" else "VIN"
        for name, width, length, fingers, drain, gate, source, *style in devices:
            style = style[0] if style else ""
            for _ in range(1 if style == "shared" else fingers):
                # the first supply strip of a span carries its tie bar to the channel
                local = (supply,) if any(net == supply for _, net, _ in spans[-1][3]) else ()
                x, strips = transistor(drawing, channel, kind, width, length, x, edge, upward,
                                       drain, gate, source, style, local)
                spans[-1][3] += [(strip, net, width) for strip, net in strips]
        spans[-1][2] = x
    return spans


def tie_row(drawing, spans, edge, upward):
    """Body ties beyond the devices of a row: substrate ties under NMOS, well ties in the well
    over PMOS, each run on its own Metal1 bar. Every supply source strip is strapped to the bar,
    which keeps supply stubs away from the comparators' inner nets."""
    sign = 1 if upward else -1
    tie_y = edge - 2.0 - 1.6 if upward else edge + 2.0 + 1.0
    for kind, left, right, strips in spans:
        tie, supply = ("ptap1", "VSS") if kind == "nmos" else ("ntap1", "VIN")
        places = [left + step for step in range(0, max(int(right - left - 1.0), 1), 12)]
        for place in places:
            drawing.pcell(tie, {"w": "1u", "l": "1u"}, place, tie_y)
        drawing.box("m1", left, tie_y + 0.08, max(right - 0.5, places[-1] + 1.0), tie_y + 0.92)
        for strip, net, width in strips:
            if net == supply:
                drawing.box("m1", strip - 0.08, edge - sign * width, strip + 0.08, tie_y + 0.5)
        if kind == "pmos":
            low, high = (tie_y - 0.5, edge + 0.5) if upward else (edge - 0.5, tie_y + 1.5)
            drawing.box("nwell", left - 0.5, low, right - 0.2, high)


def draw_rows(drawing, channel):
    """Lower row below the channel and upper row above it, each with its body ties. The
    common-centroid group is placed so that its shared drain lands between the centre
    comparator's load and second stage in the lower row."""
    edge_n = channel.bottom - 1.0
    edge_p = channel.top + 1.0
    lower = place_row(drawing, channel, LOWER, edge_n, True)
    x3 = next(strip for span in lower for strip, net, _ in span[3] if net == "x3")
    drain_offset = 2 * (0.53 + 2.0 + 2 * SLOT_GAP) + 0.15 + 2.0 + 0.38
    upper = place_row(drawing, channel, UPPER, edge_p, False, {id(CENTROID): x3 + 3.0 - drain_offset})
    tie_row(drawing, lower, edge_n, True)
    tie_row(drawing, upper, edge_p, False)
    return max(span[2] for span in lower + upper)


def draw_ladder(drawing, channel, top, unit_75_x):
    """The rppd row with an end dummy each side, serpentine from VSS at unit 1 to VOUT at unit 128."""
    origin = unit_75_x - 75 * UNIT_PITCH
    base = top - 1.86
    high, low = base + 1.53, base - 0.28
    rail = base - 1.0

    def unit_x(unit):
        return origin + unit * UNIT_PITCH

    # units and the VSS rail under them
    for unit in range(UNITS + 2):
        drawing.pcell("rppd", {"w": "1u", "l": "1.25u"}, unit_x(unit), base)
    drawing.box("m1", unit_x(0) - 0.8, rail - 0.15, unit_x(UNITS + 1) + 1.8, rail + 0.15)
    drawing.box("m1", unit_x(1) + 0.4, rail, unit_x(1) + 0.6, low)

    # dummies, both ends to the rail, the top one round the outside
    for dummy, outer in ((0, -0.6), (UNITS + 1, 1.4)):
        x = unit_x(dummy)
        drawing.box("m1", x + 0.4, rail, x + 0.6, low)
        drawing.box("m1", min(x + 0.5, x + outer), high - 0.15, max(x + 0.5, x + outer + 0.2), high + 0.15)
        drawing.box("m1", x + outer, rail, x + outer + 0.2, high + 0.15)

    # series joints: unit k joins unit k + 1 at the top for odd k, at the bottom for even k
    joints = {}
    for unit in range(1, UNITS):
        y = high if unit % 2 else low
        drawing.box("m1", unit_x(unit) + 0.02, y - 0.15, unit_x(unit + 1) + 0.98, y + 0.15)
        joints[unit] = ((unit_x(unit) + unit_x(unit + 1) + 1.0) / 2, y)
    end = high if (UNITS - 1) % 2 == 0 else low

    # taps up to the channel on Metal4
    for net, unit in TAPS.items():
        x, y = joints[unit]
        drawing.stack(x, y, 1, 4)
        channel.drop(net, x, y, "m4")

    # VSS from the rail, VOUT from the top unit
    drawing.stack(unit_x(0) - 0.5, rail, 1, 4)
    channel.drop("VSS", unit_x(0) - 0.5, rail, "m4")
    drawing.stack(unit_x(UNITS) + 0.5, end, 1, 4)
    channel.drop("VOUT", unit_x(UNITS) + 0.5, end, "m4")
    return origin, base, joints


def mim(drawing, side, x, y):
    """One cap_cmim of the given side with its lower left MIM corner at x, y."""
    drawing.pcell("cmim", {"w": f"{side}u", "l": f"{side}u"}, x, y)


def draw_caps(drawing, channel, left, bottom):
    """Tap capacitor pairs in two rows of columns. Row one has its VSS caps facing the
    channel and its VOUT caps above; row two is mirrored, so both rows share the VOUT bus."""
    gap = 2.2
    bus = 1.8
    size = max(max(up, down) for _, up, down in CAPS)
    column = size + 1.2 + 2.0
    row_height = 2 * size + gap + 1.2
    vss_low = bottom + bus / 2
    row_one = bottom + bus + 1.8
    vout_bus = row_one + row_height + 1.8 + bus / 2
    row_two = vout_bus + bus / 2 + 1.8
    vss_high = row_two + row_height + 1.8 + bus / 2
    first = left + 8.0
    drops = []

    for number, (net, up, down) in enumerate(CAPS):
        row, place = divmod(number, 7)
        x = first + place * column
        if row == 0:
            lower, upper = (down, "VSS"), (up, "VOUT")
            y0 = row_one + 0.6
            via_x = x + 0.2
        else:
            lower, upper = (up, "VOUT"), (down, "VSS")
            y0 = row_two + 0.6
            via_x = x + 1.0
        y1 = y0 + lower[0] + gap
        mim(drawing, lower[0], x, y0)
        mim(drawing, upper[0], x, y1)

        # shared bottom plate and its way down to the track
        drawing.box("m5", x - 0.6, y0 + lower[0], x + max(up, down) + 0.6, y1)
        via_y = y0 + lower[0] + gap / 2
        drawing.via(4, via_x, via_y)
        channel.drop(net, via_x, via_y, "m4")
        drops.append((via_x, net))

        # top plates to their buses
        for (side, bus_net), y in ((lower, y0), (upper, y1)):
            below = (bus_net == "VSS") == (row == 0)
            target = vss_low if (row == 0 and bus_net == "VSS") else vout_bus if bus_net == "VOUT" else vss_high
            width = min(side - 0.44, 4.0)
            centre = x + side / 2
            edge = y + 1.0 if below else y + side - 1.0
            drawing.box("tm1", centre - width / 2, edge, centre + width / 2, target)

    # buses, joined at the left and dropped to the channel
    right = first + 7 * column
    drawing.box("tm1", left, vss_low - bus / 2, right, vss_low + bus / 2)
    drawing.box("tm1", left, vss_high - bus / 2, right, vss_high + bus / 2)
    drawing.box("tm1", left, vss_low - bus / 2, left + bus, vss_high + bus / 2)
    drawing.box("tm1", left + 4.0, vout_bus - bus / 2, right, vout_bus + bus / 2)
    for net, x, y in (("VSS", left + 0.9, vss_low), ("VOUT", left + 5.0, vout_bus)):
        drawing.topvia(x, y)
        drawing.via(4, x, y)
        channel.drop(net, x, y, "m4")
        drops.append((x, net))
    drawing.label("tm1", "VOUT", left + 6.0, vout_bus)
    return drops


def draw_feedback(drawing, channel, x, top):
    """The feedback filter resistor from tap3 to FB, below the ladder."""
    length = 19.0
    base = top - length - 0.5
    drawing.pcell("rppd", {"w": "0.5u", "l": f"{length}u"}, x, base)
    upper = base + length + 0.28
    lower = base - 0.28
    drawing.stack(x + 0.25, upper, 1, 4)
    channel.drop("tap3", x + 0.25, upper, "m4")
    drawing.box("m1", x + 0.05, lower - 0.15, x + 1.45, lower + 0.15)
    drawing.stack(x + 1.3, lower, 1, 4)
    channel.drop("FB", x + 1.3, lower, "m4")
    return [(x + 0.25, "tap3"), (x + 1.3, "FB")]


def main():
    output = os.environ.get("QUANTIZER_GDS", "build/layout/quantizer.gds")
    drawing = Drawing("quantizer")
    devices = [(kind, device) for kind, part in LOWER + UPPER for device in part]
    count = {kind: sum(device[3] for part_kind, device in devices if part_kind == kind) for kind in ("nmos", "pmos")}
    print(f"draw_quantizer: {count['nmos']} NMOS and {count['pmos']} PMOS fingers, {UNITS} ladder units "
          f"and {len(CAPS)} capacitor pairs")

    channel = Channel(drawing, 6.0)
    right = draw_rows(drawing, channel)
    print(f"draw_quantizer: rows {right:.1f} um wide, channel of {len(TRACKS)} tracks")
    origin, base, joints = draw_ladder(drawing, channel, channel.bottom - 6.0, -8.0)
    left = origin - 16.0
    draw_feedback(drawing, channel, origin + 46.0, base - 1.6)
    draw_caps(drawing, channel, left, channel.top + 2.0)
    channel.draw()
    drawing.layout.write(output)
    print(f"draw_quantizer: wrote {output}")


if __name__ == "__main__":
    main()
