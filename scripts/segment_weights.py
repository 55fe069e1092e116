#!/usr/bin/env python3
"""Segment weight tables of the controller, from the async array and bleeder cells."""

import argparse
import os
import re
import subprocess
import sys
import tempfile
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CELLS = ROOT / "cells"
PACKAGE = ROOT / "rtl" / "controller_pkg.sv"
KIT = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2" / "libs.tech" / "ngspice"

CLASSES = 8
SEGMENTS = 3
DROPOUT = (0.10, 0.17, 0.25, 0.32)
CLASS_STEP = 1.27
ONE_UNIT = 1024

# process of each strength code offset, and the temperatures averaged for it
PROCESSES = (("ss", (0, 85)), ("tt", (27,)), ("ff", (0, 85)))

BEGIN = "  // begin generated segment weights"
END = "  // end generated segment weights"


def micrometres(text):
    return float(text.rstrip("u")) if text.endswith("u") else float(text) * 1e6


def coarse_unit_width():
    """Width of the coarse unit's pass device in um."""
    text = (CELLS / "coarse_unit.sp").read_text()
    found = re.search(r"^xpass\s.*\bw=([\d.]+u?)", text, re.MULTILINE)
    if not found:
        sys.exit("segment_weights: no pass device in coarse_unit.sp")
    return micrometres(found.group(1))


def async_widths():
    """Enabled pass width in um of each segment at each class."""
    text = (CELLS / "async_array.sp").read_text()
    widths = [[0.0] * CLASSES for _ in range(SEGMENTS)]
    pattern = re.compile(r"^xg(\d)_\w+ \S+ \S+ (\S+) .*\basync_group\b.*\bwidth=([\d.]+u)", re.MULTILINE)
    found = set()
    for segment, enable, width in pattern.findall(text):
        # A group on disable_j is enabled while SEL <= j, one on enw_b always.
        last = CLASSES - 1 if enable == "enw_b" else int(enable.removeprefix("disable"))
        for select in range(last + 1):
            widths[int(segment) - 1][select] += micrometres(width)
        found.add((int(segment), last))
    if len(found) != SEGMENTS * CLASSES:
        sys.exit(f"segment_weights: async_array.sp has groups for {len(found)} of {SEGMENTS * CLASSES} segment classes")
    return widths


def operating_deck(process, temperature):
    """Deck that prints each bleeder segment and one coarse unit at every RANGE entry."""
    lines = [
        f"segment weights at {process}, {temperature} C",
        f".lib {KIT}/models/cornerMOSlv.lib mos_{process}",
        f".include {CELLS}/bleeder.sp",
        f".include {CELLS}/coarse_unit.sp",
        f".temp {temperature}",
        "",
        "vin vin 0 1.1",
        "venw enw 0 1.1",
        "vsel0 sel0 0 0",
        "vsel1 sel1 0 0",
        "vsel2 sel2 0 0",
    ]
    lines += [f"vrise{k} rise{k} 0 0" for k in range(1, SEGMENTS + 1)]
    lines += [f"vclrb{k} clrb{k} 0 1.1" for k in range(1, SEGMENTS + 1)]
    lines += [
        "vsink sink 0 1.0",
        "vunit unit 0 1.0",
        "xbleed rise1 rise2 rise3 clrb1 clrb2 clrb3 enw sel0 sel1 sel2 vin sink 0 bleed1 bleed2 bleed3 bleeder",
        "xunit enw vin unit 0 coarse_unit",
        "",
        ".control",
        "set num_threads=1",
    ]
    offset = [name for name, _ in PROCESSES].index(process)
    for range_select, dropout in enumerate(DROPOUT):
        supply = 1.0 + dropout
        select = range_select + offset
        lines += [f"alter {name} dc = {supply}" for name in ("vin", "venw")]
        lines += [f"alter vsel{bit} dc = {supply if select >> bit & 1 else 0}" for bit in range(3)]
        for segment in range(1, SEGMENTS + 1):
            # hold the other segments cleared so no latch is left set by the op
            for other in range(1, SEGMENTS + 1):
                lines.append(f"alter vrise{other} dc = {supply if other == segment else 0}")
                lines.append(f"alter vclrb{other} dc = {0 if other == segment else supply}")
            lines += [
                "op",
                "let sink_current = -i(vsink)",
                "let unit_current = i(vunit)",
                f'echo "weight {range_select} {select} {segment} $&sink_current $&unit_current"',
            ]
    lines += [".endc", ".end", ""]
    return "\n".join(lines)


def run_corner(folder, process, temperature):
    """Return {(range, select, segment): sink current over unit current}."""
    deck = folder / f"weights_{process}_{temperature}.sp"
    deck.write_text(operating_deck(process, temperature))
    print(f"segment_weights: {process} at {temperature} C", file=sys.stderr)
    result = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, capture_output=True, text=True)
    log = result.stdout + result.stderr
    (folder / f"{deck.stem}.log").write_text(log)
    rows = re.findall(r"^weight (\d) (\d) (\d) (\S+) (\S+)$", log, re.MULTILINE)
    if result.returncode != 0 or "rror" in log or len(rows) != len(DROPOUT) * SEGMENTS:
        sys.exit(f"segment_weights: ngspice failed at {process}, {temperature} C, see {folder / deck.stem}.log")
    ratios = {}
    for range_select, select, segment, sink, unit in rows:
        if float(unit) <= 0 or float(sink) <= 0:
            sys.exit(f"segment_weights: no current at {process}, {temperature} C, RANGE {range_select}")
        ratios[int(range_select), int(select), int(segment)] = float(sink) / float(unit)
    return ratios


def bleed_table(folder):
    """Bleeder weights in U6.10 by RANGE and class, segment 1 first."""
    table = [[[0] * SEGMENTS for _ in range(CLASSES)] for _ in DROPOUT]
    for offset, (process, temperatures) in enumerate(PROCESSES):
        corners = [run_corner(folder, process, temperature) for temperature in temperatures]
        for range_select in range(len(DROPOUT)):
            for segment in range(1, SEGMENTS + 1):
                key = (range_select, range_select + offset, segment)
                ratio = sum(corner[key] for corner in corners) / len(corners)
                table[range_select][range_select + offset][segment - 1] = ratio
    # extend to the classes that a RANGE entry never meets
    for range_select in range(len(DROPOUT)):
        row = table[range_select]
        for select in range(CLASSES):
            nearest = min(max(select, range_select), range_select + 2)
            if nearest != select:
                row[select] = [value / CLASS_STEP ** (select - nearest) for value in row[nearest]]
        table[range_select] = [[round(value * ONE_UNIT) for value in weights] for weights in row]
    return table


def weights_text(select, weights):
    entries = ", ".join(f"16'd{weight}" for weight in reversed(weights))
    label = "default" if select == CLASSES - 1 else f"3'd{select}"
    return f"{label}: return {{{entries}}};"


def package_text(async_table, bleed):
    lines = [
        BEGIN,
        "  // Generated by scripts/segment_weights.py from cells/async_array.sp, cells/bleeder.sp",
        "  // and cells/coarse_unit.sp. Rerun it after a change to those cells.",
        "",
        "  // An async weight is the enabled pass width over the coarse unit's width.",
        "  function automatic logic [3:1][CODE_BITS-1:0] async_weights(input logic [2:0] select);",
        "    case (select)",
    ]
    lines += [f"      {weights_text(select, async_table[select])}" for select in range(CLASSES)]
    lines += [
        "    endcase",
        "  endfunction",
        "",
        "  // A bleeder weight is the sink current at V_OUT = 1.0 V over one coarse unit's current",
        "  // at V_SD = V_DO, both at VIN = 1.0 V + V_DO, from operating points at the class's",
        "  // process (ss and ff averaged over 0 and 85 C, tt at 27 C). Classes a RANGE entry",
        f"  // never meets extend the table by {CLASS_STEP} a class.",
        "  function automatic logic [3:1][CODE_BITS-1:0] bleed_weights(input logic [1:0] range_select,",
        "                                                              input logic [2:0] select);",
        "    case (range_select)",
    ]
    for range_select in range(len(DROPOUT)):
        label = "default" if range_select == len(DROPOUT) - 1 else f"2'd{range_select}"
        lines += [f"      {label}:", "        case (select)"]
        lines += [f"          {weights_text(select, bleed[range_select][select])}" for select in range(CLASSES)]
        lines.append("        endcase")
    lines += ["    endcase", "  endfunction", END]
    return "\n".join(lines)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--write", action="store_true", help="replace the tables in rtl/controller_pkg.sv")
    arguments = parser.parse_args()

    # count the async widths
    unit = coarse_unit_width()
    async_table = [[round(width / unit * ONE_UNIT) for width in widths] for widths in zip(*async_widths())]
    print(f"segment_weights: coarse unit {unit} um", file=sys.stderr)

    # simulate the bleeder against one coarse unit
    with tempfile.TemporaryDirectory(prefix="segment_weights_") as name:
        folder = Path(name)
        init = KIT / ".spiceinit"
        if not init.exists():
            sys.exit(f"segment_weights: no kit start-up file at {init}")
        os.environ["PDK"] = "ihp-sg13g2"
        (folder / ".spiceinit").write_text(init.read_text())
        bleed = bleed_table(folder)

    text = package_text(async_table, bleed)
    if not arguments.write:
        print(text)
        return
    package = PACKAGE.read_text()
    if BEGIN not in package or END not in package:
        sys.exit(f"segment_weights: no generated block in {PACKAGE}")
    start = package.index(BEGIN)
    stop = package.index(END) + len(END)
    PACKAGE.write_text(package[:start] + text + package[stop:])
    print(f"segment_weights: wrote {PACKAGE.relative_to(ROOT)}", file=sys.stderr)


if __name__ == "__main__":
    main()
