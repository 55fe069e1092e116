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
UNIT_PITCH = 1.85

# Devices of cells/quantizer.sp: name, finger width, length, fingers, drain, gate, source.
# A device of several fingers is drawn as single-finger transistors, which LVS merges.
NMOS = [
    ("xenan", 0.3, 0.13, 1, "ENAB", "ENA", "VSS"),
    ("xdoff", 0.3, 0.13, 1, "D", "ENAB", "VSS"),
    ("xd2off", 0.3, 0.13, 1, "D2", "ENAB", "VSS"),
    ("xrepsn", 2.0, 0.13, 4, "r1", "ENA", "D"),
    ("xrep2s", 1.0, 0.13, 1, "r2", "ENA", "D2"),
    ("xrep2n", 0.3, 0.5, 1, "D2", "D2", "VSS"),
    ("xrepn", 1.0, 8.0, 2, "D", "D", "VSS"),
]
PMOS = [
    ("xenap", 0.6, 0.13, 1, "ENAB", "ENA", "VIN"),
    ("xrepsp", 2.0, 0.13, 4, "r1", "ENAB", "D"),
    ("xrep2p", 0.6, 0.2, 1, "r2", "D", "VIN"),
]

# One group a comparator, its NMOS and PMOS parts starting at the same x, so that its inner
# nets stay short. The centre comparator comes first, next to the common-centroid group that
# holds its input device.
GROUPS = []
for index in (3, 0, 1, 2, 4, 5, 6):
    nmos = [(f"xld{index}", 1.0, 8.0, 2 if index == 3 else 1, f"x{index}", "D", "VSS")]
    pmos = [] if index == 3 else [(f"xin{index}", 1.5, 2.0, 1, f"x{index}", f"tap{index}", "VIN")]
    nmos += [
        (f"xload{index}", 0.3, 0.5, 1, f"y{index}", "D2", "VSS"),
        (f"xyoff{index}", 0.3, 0.13, 1, f"y{index}", "ENAB", "VSS"),
        (f"xthn{index}", 0.6, 0.13, 1, f"z{index}", f"y{index}", "VSS"),
        (f"xdrn{index}", 0.3, 0.13, 1, f"DT{index}", f"z{index}", "VSS"),
    ]
    pmos += [
        (f"xgain{index}", 0.6, 0.2, 1, f"y{index}", f"x{index}", "VIN"),
        (f"xthp{index}", 0.3, 0.6, 1, f"z{index}", f"y{index}", "VIN"),
        (f"xdrp{index}", 0.6, 0.13, 1, f"DT{index}", f"z{index}", "VIN"),
    ]
    GROUPS.append((nmos, pmos))

# Replica and centre input as A B B A between dummies, since their match sets the centre
# threshold.
CENTROID = [
    ("VIN", "VIN", "VIN"),
    ("r1", "VREF", "VIN"),
    ("x3", "tap3", "VIN"),
    ("x3", "tap3", "VIN"),
    ("r1", "VREF", "VIN"),
    ("VIN", "VIN", "VIN"),
]

# ladder: tap nets by units above VSS
UNITS = 128
TAPS = {"TAPH3": 56, "tap6": 57, "TAPH2": 58, "tap5": 60, "TAPH1": 61, "tap4": 62, "tap3": 64,
        "tap2": 66, "TAPL1": 67, "tap1": 68, "TAPL2": 71, "tap0": 73, "TAPL3": 75}

# Tap capacitors, the side of the cap to VOUT and of the cap to VSS in um. The bottom
# plates of a pair are the tap, so the pair shares one Metal5 plate.
CAPS = [("TAPL3", 12.45, 9.62), ("tap0", 8.67, 5.67), ("TAPL2", 12.11, 10.05), ("tap1", 8.36, 6.22),
        ("TAPL1", 11.76, 10.45), ("tap2", 8.24, 6.37), ("tap3", 9.95, 7.61), ("tap4", 7.98, 6.49),
        ("TAPH1", 11.22, 11.24), ("tap5", 7.85, 6.70), ("TAPH2", 10.94, 11.51), ("tap6", 7.65, 6.39),
        ("TAPH3", 10.75, 11.70), ("FB", 8.11, 7.34)]

# channel tracks from the bottom; VOUT lowest, because it is reached from below at x > 0. The
# comparators' inner nets share four tracks, one net a group, since their groups do not overlap.
# X lies next to the PMOS row, where most of its stubs start, because every fF of wiring on X
# slows a comparator, and 13 fF had slowed the extracted centre one from 3 to 13 ns.
LOCAL = {f"{kind}{index}": kind for kind in ("x", "y", "z", "DT") for index in range(7)}
TRACKS = ["VOUT", "VSS", "FB", "TAPL1", "TAPL2", "TAPL3", "TAPH1", "TAPH2", "TAPH3"] + \
    [f"tap{index}" for index in range(7)] + ["VREF", "D", "D2", "r1", "r2", "ENA", "DT", "ENAB"] + \
    ["z", "VIN", "y", "x"]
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
        rows = {name: bottom + TRACK_PITCH * (number + 0.5) for number, name in enumerate(TRACKS)}
        self.y = {net: rows[row] for net, row in LOCAL.items()}
        self.y.update({net: y for net, y in rows.items() if net not in ("x", "y", "z", "DT")})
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


def transistor(drawing, channel, kind, width, length, x, edge, upward, drain, gate, source):
    """One finger whose gate edge faces the channel at y = edge; returns the next free x."""
    sign = 1 if upward else -1
    base = edge - width if upward else edge + width
    drawing.pcell(kind, {"w": f"{width}u", "l": f"{length}u", "ng": 1}, x, base, mirror=not upward)
    stub = "m2" if upward else "m4"
    source_x = x + 0.15
    drain_x = x + 0.53 + length
    gate_x = drain_x + SLOT_GAP

    # source and drain
    pad_y = edge - sign * max(min(width / 2, 0.5), 0.165)
    for net, strip in ((source, source_x), (drain, drain_x)):
        drawing.via(1, strip, pad_y)
        if not upward:
            drawing.stack(strip, pad_y, 2, 4)
        channel.drop(net, strip, pad_y, stub)

    # gate contact beyond the active area
    left = x + 0.34
    centre = left + length / 2
    drawing.box("poly", left, edge, left + length, edge + sign * 0.2)
    drawing.box("poly", centre - 0.15, edge + sign * 0.2, centre + 0.15, edge + sign * 0.5)
    drawing.box("cont", centre - 0.08, edge + sign * 0.27, centre + 0.08, edge + sign * 0.43)
    drawing.box("m1", centre - 0.15, edge + sign * 0.2, gate_x + 0.155, edge + sign * 0.5)
    gate_y = edge + sign * 0.35
    drawing.via(1, gate_x, gate_y)
    if not upward:
        drawing.stack(gate_x, gate_y, 2, 4)
    channel.drop(gate, gate_x, gate_y, stub)
    return gate_x + SLOT_GAP


def draw_rows(drawing, channel):
    """NMOS row below the channel, PMOS row above it, each with its body ties."""
    edge_n = channel.bottom - 1.0
    edge_p = channel.top + 1.0

    def place(devices, kind, x, edge, upward):
        for name, width, length, fingers, drain, gate, source in devices:
            for _ in range(fingers):
                x = transistor(drawing, channel, kind, width, length, x, edge, upward, drain, gate, source)
        return x

    # shared bias and enable devices, and the common-centroid group
    x_n = place(NMOS, "nmos", 0.0, edge_n, True)
    x_p = place(PMOS, "pmos", 0.0, edge_p, False)
    for drain, gate, source in CENTROID:
        x_p = transistor(drawing, channel, "pmos", 1.5, 2.0, x_p, edge_p, False, drain, gate, source)

    # comparator groups, aligned in both rows
    for nmos, pmos in GROUPS:
        start = max(x_n, x_p)
        x_n = place(nmos, "nmos", start, edge_n, True)
        x_p = place(pmos, "pmos", start, edge_p, False)
    right = max(x_n, x_p)

    # substrate ties under the NMOS row
    tie_y = edge_n - 2.0 - 1.6
    for tie_x in range(0, int(right) + 1, 15):
        drawing.pcell("ptap1", {"w": "1u", "l": "1u"}, tie_x, tie_y)
    drawing.box("m1", -1.3, tie_y + 0.08, right + 1.0, tie_y + 0.92)
    drawing.via(1, -1.0, tie_y + 0.5)
    channel.drop("VSS", -1.0, tie_y + 0.5, "m2")

    # well and its ties over the PMOS row
    tie_y = edge_p + 2.0 + 1.0
    drawing.box("nwell", -1.8, edge_p - 0.5, right + 1.0, tie_y + 1.5)
    for tie_x in range(0, int(right) + 1, 15):
        drawing.pcell("ntap1", {"w": "1u", "l": "1u"}, tie_x, tie_y)
    drawing.box("m1", -1.3, tie_y + 0.08, right + 1.0, tie_y + 0.92)
    drawing.via(1, -1.0, tie_y + 0.5)
    drawing.stack(-1.0, tie_y + 0.5, 2, 4)
    channel.drop("VIN", -1.0, tie_y + 0.5, "m4")
    return right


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
    nmos = NMOS + [device for group in GROUPS for device in group[0]]
    pmos = PMOS + [device for group in GROUPS for device in group[1]]
    print(f"draw_quantizer: {sum(d[3] for d in nmos)} NMOS and {sum(d[3] for d in pmos) + len(CENTROID)} "
          f"PMOS fingers, {UNITS} ladder units and {len(CAPS)} capacitor pairs")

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
