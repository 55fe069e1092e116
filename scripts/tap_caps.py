#!/usr/bin/env python3
"""Tap capacitor sizes with the extracted tap wiring counted."""

import argparse
import re
import sys
from collections import Counter
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
SCHEMATIC = ROOT / "cells" / "quantizer.sp"
DRAWING = ROOT / "scripts" / "draw_quantizer.py"

# cap_cmim of the kit at its typical corner, per um2 and per um of edge
AREA_F = 1.5e-15
EDGE_F = 40e-18
ESTIMATED_WIRING_F = 2e-15

# Sides in um of each tap's cap to VOUT and cap to VSS as designed on the schematic, with the
# gate loads and an estimate of 2 fF of wiring counted. The drawn sizes come from these less the extracted wiring.
DESIGNED = {
    "TAPL3": (12.45, 9.86), "tap0": (8.67, 6.22), "TAPL2": (12.11, 10.27), "tap1": (8.36, 6.62),
    "TAPL1": (11.76, 10.67), "tap2": (8.24, 6.77), "tap3": (9.95, 8.03), "tap4": (7.98, 7.07),
    "TAPH1": (11.22, 11.48), "tap5": (7.85, 7.22), "TAPH2": (10.94, 11.74), "tap6": (7.65, 7.43),
    "TAPH3": (10.75, 11.92), "FB": (8.11, 7.82),
}


def capacitance(side):
    return AREA_F * side * side + EDGE_F * 4 * side


def side_for(value):
    # solve AREA_F s^2 + 4 EDGE_F s = value
    a, b = AREA_F, 4 * EDGE_F
    return (-b + (b * b + 4 * a * value) ** 0.5) / (2 * a)


def wiring(extracted, taps):
    """Extracted capacitance from each tap to every net that does not follow V_OUT."""
    tap_names = {net.lower() for net in taps}
    moving = tap_names | {"vout"}
    found = Counter()
    for line in Path(extracted).read_text().splitlines():
        fields = line.split()
        if len(fields) < 4 or fields[0][0] not in "Cc" or fields[0].lower().startswith("cap"):
            continue
        value = float(re.sub(r"[fF]$", "e-15", fields[3]))
        first, second = fields[1], fields[2]
        for net, other in ((first, second), (second, first)):
            if net.lower() in tap_names and other.lower() not in moving:
                found[net.lower()] += value
    return found


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("extracted", help="flat extracted netlist of the drawn quantizer")
    parser.add_argument("--write", action="store_true", help="rewrite the schematic and the drawing script")
    arguments = parser.parse_args()

    loads = wiring(arguments.extracted, DESIGNED)

    # shrink each lower cap by the wiring that the extraction adds
    sizes = {}
    for net, (upper, lower) in DESIGNED.items():
        extra = loads[net.lower()]
        new = side_for(capacitance(lower) - extra + ESTIMATED_WIRING_F)
        sizes[net] = (upper, round(new, 2))
        print(f"tap_caps: {net:6s} wiring {extra * 1e15:5.1f} fF, lower cap {lower:.2f} -> {new:.2f} um")
    if not arguments.write:
        return

    # rewrite the lower caps in both files
    text = SCHEMATIC.read_text()
    for net, (_, lower) in sizes.items():
        text, count = re.subn(rf"^(x(?:cd\d+|fbd) VSS {net} cap_cmim) w=[\d.]+u l=[\d.]+u",
                              rf"\g<1> w={lower:.2f}u l={lower:.2f}u", text, flags=re.M)
        if count != 1:
            sys.exit(f"tap_caps: no single lower cap on {net} in {SCHEMATIC.name}")
    SCHEMATIC.write_text(text)
    drawing = DRAWING.read_text()
    for net, (upper, lower) in sizes.items():
        drawing, count = re.subn(rf'\("{net}", ([\d.]+), [\d.]+\)', rf'("{net}", \g<1>, {lower:.2f})', drawing)
        if count != 1:
            sys.exit(f"tap_caps: no single CAPS entry for {net} in {DRAWING.name}")
    DRAWING.write_text(drawing)
    print("tap_caps: wrote the lower caps into the schematic and the drawing script")


if __name__ == "__main__":
    main()
