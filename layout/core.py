#!/usr/bin/env python3
"""Draws the VELDO core (array, gate drivers, NAP with R_B and C_C) through Magic into build/layout."""

import os
import re
import subprocess
import sys

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
OUT = os.path.join(ROOT, "build", "layout")

# array finger, in um: contacted source/drain region, gate length, gap between segments
SD = 0.33
PITCH = 0.48
SEGMENT_GAP = 0.6
ROWS = 8
ROW_PITCH = 2.7

# rows are stacked from y = 0: tap strip, finger diffusion, gate strip
TAP = (-0.06, 0.35)
DIFF = (0.75, 1.75)
SD_CONTACT = (0.85, 1.65)
SD_METAL = (0.79, 1.71)
DRAIN_VIA_Y = 0.95
SOURCE_VIA_Y = 1.45
GATE_POLY = (1.93, 2.26)
GATE_CONTACT = (2.01, 2.18)
GATE_METAL = (1.98, 2.21)
GATE_VIA_Y = 2.095


def r2(value):
    return f"{value:.3f}"


class Magic:
    """Paint commands for one cell, in um."""

    def __init__(self, cell):
        self.lines = [f"load {cell} -force", "drc off", "box 0 0 0 0"]

    def paint(self, layer, x1, y1, x2, y2):
        self.lines.append(f"box {r2(x1)}um {r2(y1)}um {r2(x2)}um {r2(y2)}um; paint {layer}")

    def via(self, kind, xc, yc):
        size = {"via1": 0.26, "via2": 0.28, "via3": 0.32}[kind]
        half = size / 2
        self.lines.append(f"box {r2(xc - half)}um {r2(yc - half)}um {r2(xc + half)}um {r2(yc + half)}um; "
                          f"sky130::{kind}_draw")

    def stack(self, xc, yc, top):
        """Vias from metal1 up to metal2 or metal3 at one point."""
        self.via("via1", xc, yc)
        if top >= 3:
            self.via("via2", xc, yc)

    def label(self, text, layer, x1, y1, x2, y2):
        self.lines.append(f"box {r2(x1)}um {r2(y1)}um {r2(x2)}um {r2(y2)}um; "
                          f"label {text} c {layer}; port make")


# netlist

def array_units(path):
    """Units of the array in netlist order: (name, gate net, fingers, finger width, length)."""
    text = open(path).read().replace("\n+", " ")
    header = re.search(r"^\.subckt array (.*)$", text, re.M).group(1).split()
    units = []
    for line in text.splitlines():
        fields = line.split()
        if not fields or not fields[0].lower().startswith("xg"):
            continue
        params = dict(field.split("=") for field in fields[6:])
        fingers = int(params.get("nf", 1))
        units.append((fields[0][1:], fields[2], fingers, float(params["w"]) / fingers, float(params["l"])))
    return header, units


# array

def split_unit(fingers, halves, rows):
    """Fingers of a unit in each (half, row) slot, spread so that the halves mirror about the centre."""
    slots = halves * rows
    base, extra = divmod(fingers, slots)
    counts = [[base] * rows for _ in range(halves)]
    order = []
    for row in range(rows):
        order.append((0, row))
        if halves == 2:
            order.append((1, rows - 1 - row))
    for half, row in order[:extra]:
        counts[half][row] += 1
    return counts


def array_plan(units):
    """Columns of the array from left to right: (gate net, [fingers per row])."""
    fine = [unit for unit in units if unit[0].startswith("gf")]
    low = [unit for unit in units if unit[0].startswith("gl")]
    high = [unit for unit in units if unit[0].startswith("gh")]
    left, right = [], []
    for unit in high:
        counts = split_unit(unit[2], 2, ROWS)
        left.insert(0, (unit[1], counts[0]))
        right.append((unit[1], counts[1]))
    for index, unit in enumerate(low):
        # a coarse-low unit takes one finger a row, half its rows on either side
        upper = index % 2 == 0
        side_rows = unit[2] // 2
        left_counts = [1 if (row >= ROWS - side_rows) == upper else 0 for row in range(ROWS)]
        right_counts = [1 - count for count in left_counts]
        left.append((unit[1], left_counts))
        right.insert(0, (unit[1], right_counts))
    # fine units on a diagonal at the centre, one finger each, so each has a gate track of its own
    centre = []
    for index, unit in enumerate(fine):
        counts = [0] * ROWS
        counts[(index + (ROWS - len(fine)) // 2) % ROWS] = unit[2]
        centre.append((unit[1], counts))
    return left + centre + right


def draw_segment(magic, x0, y0, fingers, gate_net, dummy=False):
    """One row segment of parallel fingers sharing a gate. Even contact columns are sources (VOUT
    bus), odd ones drains (VIN bus); a dummy ties both to the VSS bus below it. Returns the gate
    via point."""
    width = SD + fingers * PITCH
    magic.paint("ndiff", x0, y0 + DIFF[0], x0 + width, y0 + DIFF[1])
    for column in range(fingers + 1):
        xs = x0 + column * PITCH
        magic.paint("ndiffc", xs + 0.08, y0 + SD_CONTACT[0], xs + 0.25, y0 + SD_CONTACT[1])
        magic.paint("li", xs + 0.08, y0 + DIFF[0], xs + 0.25, y0 + DIFF[1])
        magic.paint("mcon", xs + 0.08, y0 + SD_CONTACT[0], xs + 0.25, y0 + SD_CONTACT[1])
        magic.paint("m1", xs + 0.05, y0 + SD_METAL[0], xs + 0.28, y0 + SD_METAL[1])
        if dummy:
            magic.paint("m1", xs + 0.05, y0 + 0.03, xs + 0.28, y0 + SD_METAL[1])
        else:
            source = column % 2 == 0
            magic.via("via1", xs + 0.165, y0 + (SOURCE_VIA_Y if source else DRAIN_VIA_Y))
        if column < fingers:
            xg = xs + SD
            magic.paint("nmoslvt", xg, y0 + DIFF[0], xg + 0.15, y0 + DIFF[1])
            magic.paint("poly", xg, y0 + DIFF[0] - 0.13, xg + 0.15, y0 + DIFF[0])
            magic.paint("poly", xg, y0 + DIFF[1], xg + 0.15, y0 + GATE_POLY[0])
    # gate strip: poly, contacts over each finger, li, metal1
    left = x0 + 0.2
    right = max(x0 + SD + (fingers - 1) * PITCH + 0.15 + 0.09, x0 + 0.62)
    magic.paint("poly", left, y0 + GATE_POLY[0], right, y0 + GATE_POLY[1])
    magic.paint("li", left + 0.01, y0 + GATE_POLY[0], right - 0.01, y0 + GATE_POLY[1])
    magic.paint("m1", left, y0 + GATE_METAL[0], right, y0 + GATE_METAL[1])
    for finger in range(fingers):
        xc = x0 + SD + finger * PITCH + 0.075
        magic.paint("polycont", xc - 0.085, y0 + GATE_CONTACT[0], xc + 0.085, y0 + GATE_CONTACT[1])
        magic.paint("mcon", xc - 0.085, y0 + GATE_CONTACT[0], xc + 0.085, y0 + GATE_CONTACT[1])
    return x0 + SD + 0.075, y0 + GATE_VIA_Y, right


def draw_array(magic, units):
    plan = array_plan(units)
    widths = []
    for net, counts in plan:
        most = max(max(counts), 1)
        widths.append(SD + most * PITCH + SEGMENT_GAP)
    dummy_width = SD + PITCH + SEGMENT_GAP
    x_start = 3.0
    columns, x = [], x_start + dummy_width
    for width in widths:
        columns.append(x)
        x += width
    x_end = x + dummy_width
    tracks = {}

    for row in range(ROWS):
        y0 = row * ROW_PITCH
        # tap strip with the VSS bus
        magic.paint("psubdiff", x_start - 2.0, y0 + TAP[0], x_end + 2.0, y0 + TAP[1])
        x = x_start - 1.8
        while x + 0.17 < x_end + 1.8:
            magic.paint("psubdiffcont", x, y0 + 0.06, x + 0.17, y0 + 0.23)
            magic.paint("mcon", x, y0 + 0.06, x + 0.17, y0 + 0.23)
            x += 0.5
        magic.paint("li", x_start - 1.9, y0 + 0.06, x_end + 1.9, y0 + 0.23)
        magic.paint("m1", x_start - 2.0, y0 + 0.03, x_end + 2.0, y0 + 0.26)

        # dummies at both ends, gates on VSS
        for xd in (x_start, x_end - dummy_width):
            _, _, right = draw_segment(magic, xd, y0, 1, None, dummy=True)
        magic.paint("m1", x_start - 2.0, y0 + GATE_METAL[0], x_start + 0.3, y0 + GATE_METAL[1])
        magic.paint("m1", x_end - dummy_width + 0.3, y0 + GATE_METAL[0], x_end + 2.0, y0 + GATE_METAL[1])

        for (net, counts), x0 in zip(plan, columns):
            count = counts[row]
            if count == 0:
                continue
            xv, yv, _ = draw_segment(magic, x0, y0, count, net)
            magic.stack(xv, yv, 3)
            tracks.setdefault(net, set()).add(round(xv, 3))

        # VIN and VOUT buses along the row, out to the straps at the ends
        magic.paint("m2", x_start - 5.0, y0 + DRAIN_VIA_Y - 0.18, x_end - 0.2, y0 + DRAIN_VIA_Y + 0.18)
        magic.paint("m2", x_start + 0.2, y0 + SOURCE_VIA_Y - 0.18, x_end + 5.0, y0 + SOURCE_VIA_Y + 0.18)
        for offset in (0.0, 0.6, 1.2):
            magic.via("via2", x_start - 4.6 + offset, y0 + DRAIN_VIA_Y)
            magic.via("via2", x_end + 3.4 + offset, y0 + SOURCE_VIA_Y)

    top = ROWS * ROW_PITCH
    # closing tap strip
    magic.paint("psubdiff", x_start - 2.0, top + TAP[0], x_end + 2.0, top + TAP[1])
    x = x_start - 1.8
    while x + 0.17 < x_end + 1.8:
        magic.paint("psubdiffcont", x, top + 0.06, x + 0.17, top + 0.23)
        magic.paint("mcon", x, top + 0.06, x + 0.17, top + 0.23)
        x += 0.5
    magic.paint("li", x_start - 1.9, top + 0.06, x_end + 1.9, top + 0.23)
    magic.paint("m1", x_start - 2.0, top + 0.03, x_end + 2.0, top + 0.26)

    # straps: VSS on metal1 at both ends, VIN and VOUT on metal3
    magic.paint("m1", x_start - 2.0, TAP[0], x_start - 0.8, top + 0.26)
    magic.paint("m1", x_end + 0.8, TAP[0], x_end + 2.0, top + 0.26)
    magic.paint("m3", x_start - 5.0, TAP[0], x_start - 3.0, top + 0.3)
    magic.paint("m3", x_end + 3.0, TAP[0], x_end + 5.0, top + 0.3)

    # gate tracks on metal3 over the rows, and above them one metal4 line a unit joining its halves
    crossbar = top + 1.0
    for line, (net, points) in enumerate(sorted(tracks.items(), key=lambda item: min(item[1]))):
        y_line = crossbar + line * 0.8
        for xv in points:
            magic.paint("m3", xv - 0.19, GATE_VIA_Y - 0.19, xv + 0.19, crossbar + len(tracks) * 0.8)
        if len(points) > 1:
            magic.paint("m4", min(points) - 0.2, y_line - 0.2, max(points) + 0.2, y_line + 0.2)
            for xv in points:
                magic.via("via3", xv, y_line)
    top = crossbar + len(tracks) * 0.8
    return {"x_start": x_start, "x_end": x_end, "top": top, "tracks": tracks}


def main(argv):
    cell = argv[1] if len(argv) > 1 else "core"
    os.makedirs(OUT, exist_ok=True)
    header, units = array_units(os.path.join(ROOT, "cells", "array.spice"))
    magic = Magic(cell)
    geometry = draw_array(magic, units)
    x_start, x_end, top = geometry["x_start"], geometry["x_end"], geometry["top"]
    magic.label("vss", "metal1", x_start - 2.0, 0.0, x_start - 0.8, 1.0)
    magic.label("vin", "metal3", x_start - 5.0, 0.0, x_start - 3.0, 1.0)
    magic.label("vout", "metal3", x_end + 3.0, 0.0, x_end + 5.0, 1.0)
    for net, points in geometry["tracks"].items():
        xv = min(points)
        magic.label(net, "metal3", xv - 0.19, top - 0.5, xv + 0.19, top)
    magic.lines += ["drc on", "select top cell", "drc check", "drc catchup",
                    'puts "drc_count [drc list count total]"',
                    'foreach {why boxes} [drc listall why] { puts "drc: $why : [llength $boxes] [lrange $boxes 0 2]" }',
                    f"save {cell}", f"gds write {cell}.gds", "quit -noprompt"]
    script = os.path.join(OUT, f"{cell}.tcl")
    with open(script, "w") as handle:
        handle.write("\n".join(magic.lines) + "\n")
    rcfile = os.path.join(os.environ["PDK_ROOT"], "sky130A", "libs.tech", "magic", "sky130A.magicrc")
    for stale in (f"{cell}.mag", f"{cell}.gds"):
        if os.path.exists(os.path.join(OUT, stale)):
            os.remove(os.path.join(OUT, stale))
    result = subprocess.run(["magic", "-dnull", "-noconsole", "-rcfile", rcfile, f"{cell}.tcl"], cwd=OUT,
                            capture_output=True, text=True, timeout=1800)
    with open(os.path.join(OUT, "magic.log"), "w") as handle:
        handle.write(result.stdout + result.stderr)
    report = [line for line in result.stdout.splitlines() if line.startswith("drc")]
    print("\n".join(report))
    if result.returncode != 0 or not os.path.exists(os.path.join(OUT, f"{cell}.gds")):
        print("layout: magic failed, see build/layout/magic.log", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
