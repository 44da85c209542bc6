#!/usr/bin/env python3
"""Draws the VELDO core (array, gate drivers, NAP with R_B and C_C) through Magic into build/layout."""

import copy
import math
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
TAP = (-0.06, 0.35)


def row_levels(width):
    """Heights in a row of array fingers of the given width, from its tap strip at y = 0: the
    finger diffusion, a drain bus and a source bus across it in metal2, and the gate strip."""
    if width < 1.0:
        raise ValueError(f"array fingers of {width} um leave no room for both buses")
    top = 0.75 + width
    return {"diff": (0.75, top), "sd_contact": (0.85, top - 0.1), "sd_metal": (0.79, top - 0.04),
            "drain_via": 0.95, "source_via": top - 0.3, "gate_poly": (top + 0.18, top + 0.51),
            "gate_contact": (top + 0.26, top + 0.43), "gate_metal": (top + 0.23, top + 0.46),
            "gate_via": top + 0.345, "pitch": top + 0.95}


def r2(value):
    """A coordinate on Magic's 5 nm grid."""
    return f"{round(value / 0.005) * 0.005:.3f}"


class Magic:
    """Paint commands for one cell, in um."""

    def __init__(self, cell):
        self.cell = cell
        self.generated = 0
        self.flip = None
        self.lines = [f"load {cell} -force", "drc off", "box 0 0 0 0"]

    def paint(self, layer, x1, y1, x2, y2):
        if self.flip is not None:
            y1, y2 = self.flip - y2, self.flip - y1
        self.lines.append(f"box {r2(x1)}um {r2(y1)}um {r2(x2)}um {r2(y2)}um; paint {layer}")

    def via(self, kind, xc, yc):
        if self.flip is not None:
            yc = self.flip - yc
        size = {"via1": 0.26, "via2": 0.28, "via3": 0.32}[kind]
        half = size / 2
        self.lines.append(f"box {r2(xc - half)}um {r2(yc - half)}um {r2(xc + half)}um {r2(yc + half)}um; "
                          f"sky130::{kind}_draw")

    def stack(self, xc, yc, top):
        """Vias from metal1 up to metal2 or metal3 at one point."""
        self.via("via1", xc, yc)
        if top >= 3:
            self.via("via2", xc, yc)

    def generate(self, model, xc, yc, parameters):
        """One of the kit's device generators in a subcell of its own, centred on (xc, yc). The
        generators draw about the origin, whatever the box."""
        name = f"{self.cell}_{model[len(KIT):]}_{self.generated}"
        self.generated += 1
        x, y = round(xc / 0.005), round(yc / 0.005)
        self.lines += [f"load {name} -force", "box 0 0 0 0",
                       f"sky130::{model}_draw [dict merge [sky130::{model}_defaults] {{{parameters}}}]",
                       "select top cell", "set bb [box values]", f"save {name}", f"load {self.cell}",
                       f"box [expr {{{x} + [lindex $bb 0]}}]i [expr {{{y} + [lindex $bb 1]}}]i "
                       f"[expr {{{x} + [lindex $bb 2]}}]i [expr {{{y} + [lindex $bb 3]}}]i",
                       f"getcell {name}"]

    def label(self, text, layer, x1, y1, x2, y2):
        self.lines.append(f"box {r2(x1)}um {r2(y1)}um {r2(x2)}um {r2(y2)}um; "
                          f"label {text} c {layer}; port make")


# netlist

KIT = "sky130_fd_pr__"


def read_subckts(paths):
    """Subcircuits of SPICE files: name -> (ports, element lines), continuation lines joined."""
    subckts, current = {}, None
    for path in paths:
        lines = []
        for raw in open(path):
            line = raw.split(";")[0].rstrip()
            if line.startswith("+") and lines:
                lines[-1] += " " + line[1:]
            elif line and not line.startswith("*"):
                lines.append(line)
        for line in lines:
            fields = line.split()
            head = fields[0].lower()
            if head == ".subckt":
                current = fields[1]
                subckts[current] = (fields[2:], [])
            elif head == ".ends":
                current = None
            elif current is not None:
                subckts[current][1].append(fields)
    return subckts


def flatten(subckts, name, nets, prefix=""):
    """Kit devices of a subcircuit, with nets renamed to the caller's: (name, model, nets, params)."""
    ports, elements = subckts[name]
    mapping = dict(zip(ports, nets))
    devices = []
    for fields in elements:
        words = [field for field in fields if "=" not in field]
        params = dict(field.split("=") for field in fields if "=" in field)
        model = words[-1]
        local = [mapping[net] if net in mapping else prefix + net for net in words[1:-1]]
        if model.startswith(KIT):
            devices.append((prefix + words[0], model, local, params))
        else:
            devices += flatten(subckts, model, local, prefix + words[0] + "/")
    return devices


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
        folds = int(params.get("nf", 1))
        fingers = folds * int(params.get("m", 1))
        units.append((fields[0][1:], fields[2], fingers, float(params["w"]) / folds, float(params["l"])))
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


def draw_segment(magic, levels, x0, y0, fingers, dummy=False):
    """One row segment of parallel fingers sharing a gate. Even contact columns are sources (VOUT
    bus), odd ones drains (VIN bus); a dummy ties both to the VSS bus below it. Returns the gate
    via point."""
    width = SD + fingers * PITCH
    magic.paint("ndiff", x0, y0 + levels["diff"][0], x0 + width, y0 + levels["diff"][1])
    for column in range(fingers + 1):
        xs = x0 + column * PITCH
        magic.paint("ndiffc", xs + 0.08, y0 + levels["sd_contact"][0], xs + 0.25, y0 + levels["sd_contact"][1])
        magic.paint("li", xs + 0.08, y0 + levels["diff"][0], xs + 0.25, y0 + levels["diff"][1])
        magic.paint("mcon", xs + 0.08, y0 + levels["sd_contact"][0], xs + 0.25, y0 + levels["sd_contact"][1])
        magic.paint("m1", xs + 0.05, y0 + levels["sd_metal"][0], xs + 0.28, y0 + levels["sd_metal"][1])
        if dummy:
            magic.paint("m1", xs + 0.05, y0 + 0.03, xs + 0.28, y0 + levels["sd_metal"][1])
        else:
            source = column % 2 == 0
            magic.via("via1", xs + 0.165, y0 + (levels["source_via"] if source else levels["drain_via"]))
        if column < fingers:
            xg = xs + SD
            magic.paint("nmoslvt", xg, y0 + levels["diff"][0], xg + 0.15, y0 + levels["diff"][1])
            magic.paint("poly", xg, y0 + levels["diff"][0] - 0.13, xg + 0.15, y0 + levels["diff"][0])
            magic.paint("poly", xg, y0 + levels["diff"][1], xg + 0.15, y0 + levels["gate_poly"][0])
    # gate strip: poly, contacts over each finger, li, metal1
    left = x0 + 0.2
    right = max(x0 + SD + (fingers - 1) * PITCH + 0.15 + 0.09, x0 + 0.62)
    magic.paint("poly", left, y0 + levels["gate_poly"][0], right, y0 + levels["gate_poly"][1])
    magic.paint("li", left + 0.01, y0 + levels["gate_poly"][0], right - 0.01, y0 + levels["gate_poly"][1])
    magic.paint("m1", left, y0 + levels["gate_metal"][0], right, y0 + levels["gate_metal"][1])
    for finger in range(fingers):
        xc = x0 + SD + finger * PITCH + 0.075
        magic.paint("polycont", xc - 0.085, y0 + levels["gate_contact"][0], xc + 0.085, y0 + levels["gate_contact"][1])
        magic.paint("mcon", xc - 0.085, y0 + levels["gate_contact"][0], xc + 0.085, y0 + levels["gate_contact"][1])
    return x0 + SD + 0.075, y0 + levels["gate_via"], right


def tap_strip(magic, left, right, y0, tap="psubdiff", contact="psubdiffcont"):
    """A substrate or well tap along a row, with its metal1 rail on top."""
    magic.paint(tap, left, y0 + TAP[0], right, y0 + TAP[1])
    x = left + 0.2
    while x + 0.17 < right - 0.2:
        magic.paint(contact, x, y0 + 0.06, x + 0.17, y0 + 0.23)
        magic.paint("mcon", x, y0 + 0.06, x + 0.17, y0 + 0.23)
        x += 0.5
    magic.paint("li", left + 0.1, y0 + 0.06, right - 0.1, y0 + 0.23)
    magic.paint("m1", left, y0 + 0.03, right, y0 + 0.26)


def draw_array(magic, units):
    widths_um = {round(unit[3], 3) for unit in units}
    if len(widths_um) != 1:
        raise ValueError(f"array units of several finger widths: {sorted(widths_um)}")
    levels = row_levels(widths_um.pop())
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
        y0 = row * levels["pitch"]
        tap_strip(magic, x_start - 2.0, x_end + 2.0, y0)

        # dummies at both ends, gates on VSS
        for xd in (x_start, x_end - dummy_width):
            draw_segment(magic, levels, xd, y0, 1, dummy=True)
        magic.paint("m1", x_start - 2.0, y0 + levels["gate_metal"][0], x_start + 0.3, y0 + levels["gate_metal"][1])
        magic.paint("m1", x_end - dummy_width + 0.3, y0 + levels["gate_metal"][0], x_end + 2.0, y0 + levels["gate_metal"][1])

        for (net, counts), x0 in zip(plan, columns):
            count = counts[row]
            if count == 0:
                continue
            xv, yv, _ = draw_segment(magic, levels, x0, y0, count)
            magic.stack(xv, yv, 3)
            tracks.setdefault(net, set()).add(round(xv, 3))

        # VIN and VOUT buses along the row, out to the straps at the ends
        magic.paint("m2", x_start - 5.0, y0 + levels["drain_via"] - 0.18, x_end - 0.2, y0 + levels["drain_via"] + 0.18)
        magic.paint("m2", x_start + 0.2, y0 + levels["source_via"] - 0.18, x_end + 5.0, y0 + levels["source_via"] + 0.18)
        for offset in (0.0, 0.6, 1.2):
            magic.via("via2", x_start - 4.6 + offset, y0 + levels["drain_via"])
            magic.via("via2", x_end + 3.4 + offset, y0 + levels["source_via"])

    top = ROWS * levels["pitch"]
    tap_strip(magic, x_start - 2.0, x_end + 2.0, top)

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
            magic.paint("m3", xv - 0.19, levels["gate_via"] - 0.19, xv + 0.19, crossbar + len(tracks) * 0.8)
        if len(points) > 1:
            magic.paint("m4", min(points) - 0.2, y_line - 0.2, max(points) + 0.2, y_line + 0.2)
            for xv in points:
                magic.via("via3", xv, y_line)
    top = crossbar + len(tracks) * 0.8
    return {"x_start": x_start, "x_end": x_end, "top": top, "tracks": tracks}


# gate drivers and NAP: one row of devices above a channel of one metal3 track a net

MOS_TYPES = {"nfet_01v8": ("nmos", "ndiff", "ndiffc"), "nfet_01v8_lvt": ("nmoslvt", "ndiff", "ndiffc"),
             "pfet_01v8": ("pmos", "pdiff", "pdiffc"), "pfet_01v8_lvt": ("pmoslvt", "pdiff", "pdiffc")}
FINGER_MAX = 2.0
STUB_PITCH = 0.5
TRACK_PITCH = 0.7


class Stubs:
    """Metal2 columns that run from a terminal down to its net's track in the channel. Columns of
    different nets keep STUB_PITCH apart where their heights overlap, so they never touch; one
    net's columns may coincide exactly. While the sense block is drawn, its nets run to tracks in
    the block's own channel instead, at heights fixed beforehand."""

    def __init__(self):
        self.entries = []
        self.local_tracks = {}
        self.flip = None

    @property
    def columns(self):
        return [(x, y, net) for x, y, net, local, _ in self.entries if not local]

    @property
    def local(self):
        return [(x, y, net) for x, y, net, local, _ in self.entries if local]

    def reach(self, y, net):
        if y is None:
            return (-math.inf, math.inf)
        if net in self.local_tracks:
            return (min(y, self.local_tracks[net]) - 0.3, max(y, self.local_tracks[net]) + 0.3)
        return (-math.inf, y + 0.3)

    def free(self, wanted):
        """wanted: (x, net) or (x, net, y) with y the terminal's height."""
        for entry in wanted:
            x, net = entry[:2]
            y = entry[2] if len(entry) > 2 else None
            if y is not None and self.flip is not None:
                y = self.flip - y
            low, high = self.reach(y, net)
            for other, _, other_net, _, (other_low, other_high) in self.entries:
                if net == other_net and abs(x - other) < 0.001 or abs(x - other) >= STUB_PITCH:
                    continue
                if low < other_high and other_low < high:
                    return False
        return True

    def add(self, x, y, net):
        if self.flip is not None:
            y = self.flip - y
        self.entries.append((x, y, net, net in self.local_tracks, self.reach(y, net)))

    def bridge(self, x, net):
        """A column from a net's track in the block's channel down to the main channel."""
        y = self.local_tracks[net]
        self.entries.append((x, y, net, True, (y - 0.3, y + 0.3)))
        self.entries.append((x, y, net, False, (-math.inf, y + 0.3)))


def mos_geometry(x0, device):
    """Fingers, finger width, diffusion right edge and stub columns (x, net, terminal) of a
    transistor whose diffusion starts at x0."""
    _, model, (drain, gate, source, body), params = device
    width, length = float(params["w"]) * int(params.get("m", 1)) * int(params.get("nf", 1)), float(params["l"])
    fingers = int(params.get("nf", max(1, -(-width // FINGER_MAX))))
    finger = round(width / fingers / 0.005) * 0.005
    x1 = x0 + SD + fingers * (SD + length)
    left = x0 + SD - 0.09
    right = max(x1 - SD + 0.09, left + 0.42)
    columns = [(x1 + 0.15, drain, "d"), ((left + right) / 2, gate, "g")]
    if source != body:
        columns.append((x0 - 0.15, source, "s"))
    return fingers, finger, x1, left, right, columns


def stub_height(y_d, finger, terminal):
    """Height of a terminal's via, from the bottom of the diffusion."""
    return y_d + {"s": -0.4, "d": finger + 0.4, "g": finger + 0.915}[terminal]


def draw_mos(magic, stubs, x0, y_d, y_rail, device):
    """A transistor folded into fingers of at most FINGER_MAX: sources joined by a metal1 bar below,
    drains by one above, gates by a poly strip on top. A source on the body net drops straight to
    the row's rail; other terminals get stubs."""
    name, model, (drain, gate, source, body), params = device
    gate_type, diff_type, contact_type = MOS_TYPES[model[len(KIT):]]
    length = float(params["l"])
    fingers, finger, x1, left, right, columns = mos_geometry(x0, device)
    step = SD + length
    top = y_d + finger
    to_rail = source == body

    magic.paint(diff_type, x0, y_d, x1, top)
    source_left, source_right, drain_left = x1, x0, x1
    for column in range(fingers + 1):
        xs = x0 + column * step
        magic.paint(contact_type, xs + 0.08, y_d + 0.1, xs + 0.25, top - 0.1)
        magic.paint("li", xs + 0.08, y_d, xs + 0.25, top)
        magic.paint("mcon", xs + 0.08, y_d + 0.1, xs + 0.25, top - 0.1)
        if column % 2 == 0:
            magic.paint("m1", xs + 0.05, (y_rail if to_rail else y_d - 0.55), xs + 0.28, top - 0.04)
            source_left, source_right = min(source_left, xs + 0.05), xs + 0.28
        else:
            magic.paint("m1", xs + 0.05, y_d + 0.04, xs + 0.28, top + 0.55)
            drain_left = min(drain_left, xs + 0.05)
        if column < fingers:
            xg = xs + SD
            magic.paint(gate_type, xg, y_d, xg + length, top)
            magic.paint("poly", xg, y_d - 0.13, xg + length, y_d)
            magic.paint("poly", xg, top, xg + length, top + 0.75)

    # source and drain bars, out to their stubs
    stub = {terminal: x for x, _, terminal in columns}
    if to_rail:
        if fingers > 1:
            magic.paint("m1", source_left, y_d - 0.55, source_right, y_d - 0.25)
    else:
        magic.paint("m1", stub["s"] - 0.18, y_d - 0.55, source_right, y_d - 0.25)
        magic.via("via1", stub["s"], y_d - 0.4)
        stubs.add(stub["s"], stub_height(y_d, finger, "s"), source)
    magic.paint("m1", drain_left, top + 0.25, stub["d"] + 0.18, top + 0.55)
    magic.via("via1", stub["d"], top + 0.4)
    stubs.add(stub["d"], stub_height(y_d, finger, "d"), drain)

    # gate strip with a contact over every finger
    magic.paint("poly", left, top + 0.75, right, top + 1.08)
    magic.paint("li", left + 0.01, top + 0.75, right - 0.01, top + 1.08)
    magic.paint("m1", left, top + 0.8, right, top + 1.03)
    for column in range(fingers):
        xc = x0 + SD + column * step + length / 2
        magic.paint("polycont", xc - 0.085, top + 0.83, xc + 0.085, top + 1.0)
        magic.paint("mcon", xc - 0.085, top + 0.83, xc + 0.085, top + 1.0)
    magic.via("via1", stub["g"], top + 0.915)
    stubs.add(stub["g"], stub_height(y_d, finger, "g"), gate)
    return x1, top + 1.1


def draw_row(magic, stubs, devices, x_start, y_base, rail_net, keep_order=False, positions=None):
    """One row of transistors on a tap strip that is also the rail of their body net: a p-tap on
    VSS for nfets, an n-tap in an n-well around the whole row for pfets. Each pfet is first tried
    right above a device already placed whose gate stub carries its gate net, so complementary
    pairs share their stubs. With keep_order the devices go left to right in the order given, and
    their diffusions line up at the top, so that every drain and gate via sits at one height."""
    pmos = MOS_TYPES[devices[0][1][len(KIT):]][1] == "pdiff"
    x_tie = x_start + 0.4
    while keep_order and not stubs.free([(x_tie, rail_net, y_base + 0.145)]):
        x_tie += 0.05
    magic.via("via1", x_tie, y_base + 0.145)
    stubs.add(x_tie, y_base + 0.145, rail_net)
    finger_max = max(mos_geometry(0.0, device)[1] for device in devices)
    placed = []
    row_top = y_base + 1.2

    def bottom(device):
        return y_base + 1.2 + (finger_max - mos_geometry(0.0, device)[1] if keep_order else 0.0)

    def fits(x0, device):
        _, finger, x1, _, _, columns = mos_geometry(x0, device)
        y_d = bottom(device)
        low = min([x0] + [x for x, _, _ in columns]) - 0.35
        high = max(x1, max(x for x, _, _ in columns)) + 0.35
        if low < x_start + 0.5 or any(low < right and left < high for left, right in placed):
            return None
        if not stubs.free([(x, net, stub_height(y_d, finger, terminal)) for x, net, terminal in columns]):
            return None
        return low, high

    for device in devices:
        x0 = None
        if pmos and not keep_order:
            gate = device[2][1]
            offset = mos_geometry(0.0, device)[5][1][0]
            for x, _, net in sorted(stubs.columns):
                if net == gate and fits(x - offset, device):
                    x0 = x - offset
                    break
        if x0 is None:
            x0 = placed[-1][1] + 0.35 if keep_order and placed else x_start + 1.0
            while not fits(x0, device):
                x0 += 0.05
        span = fits(x0, device)
        placed.append(span)
        if positions is not None:
            positions[device[0]] = span
        x1, top = draw_mos(magic, stubs, round(x0 / 0.005) * 0.005, bottom(device), y_base + 0.1, device)
        row_top = max(row_top, top)
    x_end = max(max(high for _, high in placed), x_tie) + 1.0

    # tap strip and rail, tied to the channel at its left end
    if pmos:
        tap_strip(magic, x_start, x_end, y_base, "nsubdiff", "nsubdiffcont")
    else:
        tap_strip(magic, x_start, x_end, y_base)
    if pmos:
        magic.paint("nwell", x_start - 0.2, y_base - 0.25, x_end + 0.2, y_base + 1.2 + finger_max + 0.18)
    return x_end, row_top


# sense gates, replica and latches: a block of their own beside the rows

# roles by the NAP's device names
SENSE_ROLES = (("sense", r"xs(\d+)[pn]\d+"), ("replica", r"xr[pn]\d+"), ("latch", r"xl(\d+)[a-z]+"),
               ("latch", r"xi(\d+)[pn]"))


def sense_roles(devices):
    """Devices of the sense block by role: {"replica": [...], ("sense", k): [...], ("latch", k): [...]}.
    A fire line buffer joins the latch whose inverter drives its gate."""
    roles, drivers = {}, {}
    for device in devices:
        leaf = device[0].split("/")[-1]
        for role, pattern in SENSE_ROLES:
            match = re.fullmatch(pattern, leaf)
            if match:
                key = role if role == "replica" else (role, int(match.group(1)))
                roles.setdefault(key, []).append(device)
                if leaf.startswith("xi"):
                    drivers[device[2][0]] = key
                break
    for device in devices:
        if re.fullmatch(r"xo\d+[pn]", device[0].split("/")[-1]) and device[2][1] in drivers:
            roles[drivers[device[2][1]]].append(device)
    return roles


def merge_parallel(devices):
    """Parallel fingers of one gate as a single folded device, one finger each of the drawn width,
    so that they share their drains."""
    merged = {}
    for name, model, nets, params in devices:
        key = (model, tuple(nets), params["w"], params["l"])
        if key in merged:
            merged[key][3]["nf"] += int(params.get("m", 1))
        else:
            merged[key] = (name, model, nets, dict(params, nf=int(params.get("m", 1)), m=1))
    return list(merged.values())


def around(groups, replica):
    """Sense gates in order with the replica's devices between and around them: an odd one in
    the middle gap, the rest in pairs from the outer ends inwards."""
    gaps = [[] for _ in range(len(groups) + 1)]
    remaining = list(replica)
    if len(remaining) % 2 == 1:
        gaps[len(groups) // 2].append(remaining.pop(0))
    outer = 0
    while remaining:
        gaps[outer].append(remaining.pop(0))
        gaps[-1 - outer].append(remaining.pop(0))
        outer = (outer + 1) % ((len(gaps) + 1) // 2)
    sequence = list(gaps[0])
    for group, gap in zip(groups, gaps[1:]):
        sequence += group + gap
    return sequence


def row_kind(device):
    """Row a device goes in: None for nfets, else the pfet's body net."""
    return None if MOS_TYPES[device[1][len(KIT):]][1] == "ndiff" else device[2][3]


def draw_sense_block(magic, stubs, roles, local, x_start, y_base):
    """Odd latches on the left, the sense gates with their replica in the middle, even latches on
    the right, each latch's input device next to its sense gate. All nfets share one row. Above it
    runs a channel for the nets that stay inside the block, and above that each group has its own
    pfet rows. Their other nets go up to a band of tracks over the block, which joins the main
    channel at the block's left edge."""
    sense_keys = sorted(key for key in roles if key != "replica" and key[0] == "sense")
    latch_keys = sorted(key for key in roles if key != "replica" and key[0] == "latch")
    if not sense_keys or not latch_keys:
        raise ValueError("no sense gates or latches found in the NAP by their names")
    outputs = {device[2][0] for key in sense_keys for device in roles[key]}
    left = [key for key in latch_keys if key[1] % 2 == 1][::-1]
    right = [key for key in latch_keys if key[1] % 2 == 0]

    def latch(key, mirror):
        devices = sorted(roles[key], key=lambda device: device[2][1] not in outputs)
        return devices[::-1] if mirror else devices

    # sense gates in the order of their latches
    order = [("sense", key[1]) for key in left + right]
    order += [key for key in sense_keys if key not in order]
    gates = [merge_parallel(roles[key]) for key in order if key in roles]
    replica = roles.get("replica", [])
    centre = []
    for kind in dict.fromkeys(row_kind(device) for device in replica + sum(gates, [])):
        centre += around([[device for device in gate if row_kind(device) == kind] for gate in gates],
                         [device for device in replica if row_kind(device) == kind])
    groups = [latch(key, True) for key in left] + [centre] + [latch(key, False) for key in right]
    devices = sum(groups, [])
    kinds = [kind for kind in dict.fromkeys(row_kind(device) for device in devices) if kind is not None]

    # middle channel: nets of the nfets alone at the bottom, of the pfets alone at the top
    def pfet_share(net):
        terminals = [row_kind(device) is not None for device in devices
                     for other in device[2][:2] + device[2][2:3] * (device[2][2] != device[2][3]) if other == net]
        return sum(terminals) / len(terminals), net

    # The latch node falls while its sense output and inverter output rise, so its track keeps a
    # spare track away from theirs: crossed coupling counts twice on the slowest nodes.
    drives = {device[2][0] for device in devices if device[2][1] in outputs}
    middle = sorted(local - drives, key=pfet_share) + [None] + sorted(local & drives, key=pfet_share)
    y_middle = y_base + 1.2 + max(mos_geometry(0.0, device)[1] for device in devices if row_kind(device) is None) + 1.6
    upper = sorted({net for device in devices if row_kind(device) is not None for net in device[2][:3]} - local)
    upper = sorted(set(upper) | set(kinds))
    nfets = [device for device in devices if row_kind(device) is None]

    def place(magic, stubs, levels):
        """Draws the block with the middle channel's nets on the given levels; returns its right
        end, its top and the span of each middle net."""
        y_pfets = y_middle + (max(levels.values()) + 1) * TRACK_PITCH

        # pfet rows of each group from the channel up, drawn upside down so that their drains
        # and gates face the channel. The row with the fewest devices goes nearest the channel,
        # because the stubs of the rows above have to find room between its columns.
        heights = []
        for group in groups:
            y_row, rows = y_pfets, []
            members = {kind: [device for device in group if row_kind(device) == kind] for kind in kinds}
            for kind in sorted((kind for kind in kinds if members[kind]), key=lambda kind: len(members[kind])):
                height = 1.2 + max(mos_geometry(0.0, device)[1] for device in members[kind]) + 1.1
                rows.append((kind, members[kind], y_row, round((2 * y_row + height) / 0.005) * 0.005))
                y_row += height + 2.0
            heights.append((rows, y_row))
        y_upper = max(top for _, top in heights) + 0.5
        middle_tracks = {net: y_middle + level * TRACK_PITCH for net, level in levels.items()}
        upper_tracks = {net: y_upper + index * TRACK_PITCH for index, net in enumerate(upper)}

        # bridges from the upper band down to the main channel, left of the rows
        stubs.local_tracks = dict(upper_tracks)
        for index, net in enumerate(upper):
            stubs.bridge(x_start + index * STUB_PITCH, net)
        x_rows = x_start + len(upper) * STUB_PITCH + 0.5

        stubs.local_tracks = dict(middle_tracks)
        positions = {}
        right_end, top = draw_row(magic, stubs, nfets, x_rows, y_base, "vss", keep_order=True, positions=positions)

        # each group's pfets over its nfets, clear of the wells already drawn at the same height
        stubs.local_tracks = dict(middle_tracks, **upper_tracks)
        wells = []
        for group, (rows, _) in zip(groups, heights):
            starts = [positions[device[0]][0] for device in group if device[0] in positions] or [x_rows]
            for index, (kind, members, y_row, flip) in enumerate(rows):
                y_top = flip - y_row + 0.3
                x_row = max([min(starts) - 0.5 - 0.5 * index] + [right + 2.0 for right, low, high in wells
                                                                   if low < y_top + 1.0 and y_row - 1.0 < high])
                magic.flip = stubs.flip = flip
                row_end, _ = draw_row(magic, stubs, members, x_row, y_row, kind, keep_order=True)
                magic.flip = stubs.flip = None
                wells.append((row_end, y_row, y_top))
                top, right_end = max(top, y_top), max(right_end, row_end)

        local_columns = stubs.local
        draw_channel(magic, [column for column in local_columns if column[2] in middle_tracks], y_middle, set(),
                     levels)
        _, band_top = draw_channel(magic, [column for column in local_columns if column[2] in upper_tracks],
                                   y_upper, set(), {net: index for index, net in enumerate(upper)})
        stubs.local_tracks = {}
        spans = {}
        for x, _, net in local_columns:
            if net in middle_tracks:
                low, high = spans.get(net, (x, x))
                spans[net] = (min(low, x), max(high, x))
        return right_end, band_top, spans

    def share(spans):
        """Levels from the bottom up in the order of middle, each net on the lowest level of its
        side of the spare track that it does not overlap."""
        levels, taken, floor = {}, [], 0
        for net in middle:
            if net is None:
                floor = len(taken) + 1
                continue
            low, high = spans[net]
            level = floor
            while level < len(taken) and any(low < other_high + 1.0 and other_low < high + 1.0
                                              for other_low, other_high in taken[level]):
                level += 1
            while len(taken) <= level:
                taken.append([])
            taken[level].append((low, high))
            levels[net] = level
        return levels

    # Nets that do not overlap share a track, which takes a trial placement to find. A trial
    # that does not settle keeps one track a net.
    apart = {net: index for index, net in enumerate(middle) if net is not None}
    levels = apart
    for _ in range(4):
        _, _, spans = place(*copy.deepcopy((magic, stubs)), levels)
        if share(spans) == levels:
            break
        levels = share(spans)
    else:
        levels = apart
    right_end, band_top, _ = place(magic, stubs, levels)
    return right_end, band_top


def draw_resistor(magic, stubs, x0, y0, device, segment_max=60.0):
    """A res_high_po as vertical segments of the kit's generator joined end to end in metal1. The
    segments add up to the schematic's length; each pair of contact heads adds about 3 kOhm."""
    name, model, (plus, minus, body), params = device
    length = float(params["l"])
    count = max(1, int(-(-length // segment_max)))
    segment = round(length / count, 3)
    width = 0.35
    pitch = 0.83
    # the generator draws the segments side by side, centred on the box
    magic.generate(model, x0, y0, f"w {width} l {segment} nx {count} guard 0")
    span = (count - 1) * pitch
    half = segment / 2 + 0.4
    xs = [x0 - span / 2 + index * pitch for index in range(count)]
    for index in range(count - 1):
        end = half if index % 2 == 0 else -half
        y = y0 + end
        magic.paint("m1", xs[index] - 0.125, y - 0.2 if end > 0 else y - 0.05,
                    xs[index + 1] + 0.125, y + 0.05 if end > 0 else y + 0.2)
    first_y = y0 - half - 0.6
    last_end = half if (count - 1) % 2 == 0 else -half
    last_y = y0 + last_end + (-0.6 if last_end < 0 else 0.6)
    for x, y, net in ((xs[0], first_y, plus), (xs[-1], last_y, minus)):
        y_pad = y0 - half if y < y0 else y0 + half
        magic.paint("m1", x - 0.125, min(y, y_pad), x + 0.125, max(y, y_pad))
        magic.via("via1", x, y)
        stubs.add(x, y, net)
    return xs[0] - 0.5, xs[-1] + 0.5, y0 - half - 1.0, y0 + half + 1.0


def draw_channel(magic, columns, y_base, ports, levels=None):
    """One metal3 track a net, each stub a metal2 column from its terminal to the track. Nets that
    reach down to the array take the lowest tracks; the others follow from the longest to the
    shortest, so the short local nets of the rows get the shortest stubs. levels, where given,
    puts each net on a track of its own index, and nets that do not overlap may share one."""

    def reach(net):
        points = [(x, y) for x, y, other in columns if other == net]
        span = max(x for x, _ in points) - min(x for x, _ in points)
        return (0 if any(y < y_base for _, y in points) else 1, -span)

    if levels is None:
        nets = sorted({net for _, _, net in columns}, key=lambda net: (reach(net), net))
        levels = {net: index for index, net in enumerate(nets)}
    tracks = {}
    for net, index in levels.items():
        y = y_base + index * TRACK_PITCH
        xs = [x for x, _, other in columns if other == net]
        if not xs:
            continue
        left, right = min(xs) - 0.3, max(max(xs) + 0.3, min(xs) + 0.7)
        magic.paint("m3", left, y - 0.17, right, y + 0.17)
        tracks[net] = (y, left, right)
        if net in ports:
            magic.label(net, "metal3", min(xs) - 0.3, y - 0.17, min(xs) + 0.1, y + 0.17)
    for x, y, net in columns:
        y_track = tracks[net][0]
        low, high = sorted((y, y_track))
        magic.paint("m2", x - 0.14, low - 0.14, x + 0.14, high + 0.14)
        magic.via("via2", x, y_track)
    return tracks, y_base + (max(levels.values(), default=-1) + 1) * TRACK_PITCH


def main(argv):
    cell = argv[1] if len(argv) > 1 else "core"
    os.makedirs(OUT, exist_ok=True)
    cells = os.path.join(ROOT, "cells")
    subckts = read_subckts([os.path.join(cells, name + ".spice") for name in ("core", "array", "drivers", "nap")])
    ports = subckts["core"][0]
    devices = flatten(subckts, "core", ports)
    header, units = array_units(os.path.join(cells, "array.spice"))

    magic = Magic(cell)
    stubs = Stubs()
    geometry = draw_array(magic, units)
    x_start, x_end, top = geometry["x_start"], geometry["x_end"], geometry["top"]

    # each array gate net climbs to the channel from its leftmost track
    for net, points in geometry["tracks"].items():
        xv = min(points)
        magic.via("via2", xv, top - 0.2)
        stubs.add(xv, top - 0.2, net)

    # channel height: one track a net, known once every stub is placed; the rows sit above it
    logic = [device for device in devices if device[1][len(KIT):] in MOS_TYPES and not device[0].startswith("xarray/")]
    resistors = [device for device in devices if "res_high_po" in device[1]]
    capacitors = [device for device in devices if "cap_mim" in device[1]]
    roles = sense_roles(logic)
    block = [device for members in roles.values() for device in members]
    logic = [device for device in logic if device not in block]
    outside = {net for device in logic + resistors + capacitors for net in device[2]}
    local = {net for device in block for net in device[2]} - outside - set(ports)
    nets = {net for device in logic + block for net in device[2]}
    nets |= {net for device in resistors for net in device[2][:2]}
    nets = (nets | set(geometry["tracks"]) | {"vss"}) - local
    channel = top + 1.0
    row_base = channel + (len(nets) + 1) * TRACK_PITCH + 1.0

    # the array's VSS strap runs up into the channel
    magic.paint("m1", x_start - 2.0, top - 1.0, x_start - 0.8, top)
    magic.via("via1", x_start - 1.4, top - 0.5)
    stubs.add(x_start - 1.4, top - 0.5, "vss")

    # nfets in one row on the VSS rail, then one row of pfets for each body net
    nfets = [device for device in logic if MOS_TYPES[device[1][len(KIT):]][1] == "ndiff"]
    bodies = []
    for device in logic:
        if MOS_TYPES[device[1][len(KIT):]][1] == "pdiff" and device[2][3] not in bodies:
            bodies.append(device[2][3])
    half = (len(nfets) + 1) // 2
    x_logic, row_top = draw_row(magic, stubs, nfets[:half], x_start - 6.0, row_base, "vss")
    right, row_top = draw_row(magic, stubs, nfets[half:], x_start - 6.5, row_top + 1.0, "vss")
    x_logic = max(x_logic, right)
    for index, body in enumerate(bodies):
        pfets = [device for device in logic if device[2][3] == body and device not in nfets]
        right, row_top = draw_row(magic, stubs, pfets, x_start - 7.0 - 0.5 * index, row_top + 2.0, body)
        x_logic = max(x_logic, right)
    right, block_top = draw_sense_block(magic, stubs, roles, local, x_logic + 4.0, row_base)
    x_logic, row_top = max(x_logic, right), max(row_top, block_top)

    # resistors above the rows, side by side, each where its two stubs find free columns
    x, y_res = x_start, row_top + 2.0
    for device in resistors:
        length = float(device[3]["l"])
        count = max(1, int(-(-length // 60.0)))
        span = (count - 1) * 0.83
        x_centre = x + 1.0 + span / 2
        while not stubs.free([(x_centre - span / 2, device[2][0]), (x_centre + span / 2, device[2][1])]):
            x_centre += 0.05
        left, right, low, high = draw_resistor(magic, stubs, x_centre, y_res + length / count / 2 + 3.0, device)
        x = right + 1.0

    tracks, channel_top = draw_channel(magic, stubs.columns, channel, set(ports))
    if channel_top > row_base:
        raise ValueError("channel runs into the device row")

    # C_C beside everything, its top plate reached by metal4 from the sense track
    width, length = float(capacitors[0][3]["w"]), float(capacitors[0][3]["l"])
    x_cap = max(x_logic, x_end, max(right for _, _, right in tracks.values())) + 8.0 + width / 2
    y_cap = (channel + channel_top) / 2
    magic.generate(capacitors[0][1], x_cap, y_cap, f"w {width} l {length}")
    y_sense, _, track_right = tracks["sense"]
    magic.via("via3", track_right - 0.2, y_sense)
    magic.paint("m4", track_right - 0.4, y_sense - 0.2, x_cap - width / 2 + 1.0, y_sense + 0.2)
    magic.label("vcc", "metal3", x_cap - width / 2 - 0.4, y_cap - 1.0, x_cap - width / 2 - 0.1, y_cap + 1.0)

    magic.label("vss", "metal1", x_start - 2.0, 0.0, x_start - 0.8, 1.0)
    magic.label("vin", "metal3", x_start - 5.0, 0.0, x_start - 3.0, 1.0)
    magic.label("vout", "metal3", x_end + 3.0, 0.0, x_end + 5.0, 1.0)
    magic.lines += ["drc on", "select top cell", "drc check", "drc catchup",
                    'puts "drc_count [drc list count total]"',
                    'foreach {why boxes} [drc listall why] { puts "drc: $why : [llength $boxes] [lrange $boxes 0 2]" }',
                    f"save {cell}", f"gds write {cell}.gds", "quit -noprompt"]
    script = os.path.join(OUT, f"{cell}.tcl")
    with open(script, "w") as handle:
        handle.write("\n".join(magic.lines) + "\n")
    rcfile = os.path.join(os.environ["PDK_ROOT"], "sky130A", "libs.tech", "magic", "sky130A.magicrc")
    # Magic's load reads an existing file of the same name, so every cell of an earlier run goes first
    for stale in os.listdir(OUT):
        if stale.startswith(cell) and stale.endswith((".mag", ".gds")):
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
