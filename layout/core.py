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
    different nets keep STUB_PITCH apart, so they never touch; one net's columns may coincide
    exactly."""

    def __init__(self):
        self.columns = []

    def free(self, wanted):
        return all(abs(x - other) >= STUB_PITCH or (net == other_net and abs(x - other) < 0.001)
                   for x, net in wanted for other, _, other_net in self.columns)

    def add(self, x, y, net):
        self.columns.append((x, y, net))


def mos_geometry(x0, device):
    """Fingers, finger width, diffusion right edge and stub columns (x, net, terminal) of a
    transistor whose diffusion starts at x0."""
    _, model, (drain, gate, source, body), params = device
    width, length = float(params["w"]) * int(params.get("m", 1)), float(params["l"])
    fingers = int(max(1, -(-width // FINGER_MAX)))
    finger = round(width / fingers / 0.005) * 0.005
    x1 = x0 + SD + fingers * (SD + length)
    left = x0 + SD - 0.09
    right = max(x1 - SD + 0.09, left + 0.42)
    columns = [(x1 + 0.15, drain, "d"), ((left + right) / 2, gate, "g")]
    if source != body:
        columns.append((x0 - 0.15, source, "s"))
    return fingers, finger, x1, left, right, columns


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
        stubs.add(stub["s"], y_d - 0.4, source)
    magic.paint("m1", drain_left, top + 0.25, stub["d"] + 0.18, top + 0.55)
    magic.via("via1", stub["d"], top + 0.4)
    stubs.add(stub["d"], top + 0.4, drain)

    # gate strip with a contact over every finger
    magic.paint("poly", left, top + 0.75, right, top + 1.08)
    magic.paint("li", left + 0.01, top + 0.75, right - 0.01, top + 1.08)
    magic.paint("m1", left, top + 0.8, right, top + 1.03)
    for column in range(fingers):
        xc = x0 + SD + column * step + length / 2
        magic.paint("polycont", xc - 0.085, top + 0.83, xc + 0.085, top + 1.0)
        magic.paint("mcon", xc - 0.085, top + 0.83, xc + 0.085, top + 1.0)
    magic.via("via1", stub["g"], top + 0.915)
    stubs.add(stub["g"], top + 0.915, gate)
    return x1, top + 1.1


def draw_row(magic, stubs, devices, x_start, y_base, rail_net):
    """One row of transistors on a tap strip that is also the rail of their body net: a p-tap on
    VSS for nfets, an n-tap in an n-well around the whole row for pfets. Each pfet is first tried
    right above a device already placed whose gate stub carries its gate net, so complementary
    pairs share their stubs."""
    pmos = MOS_TYPES[devices[0][1][len(KIT):]][1] == "pdiff"
    magic.via("via1", x_start + 0.4, y_base + 0.145)
    stubs.add(x_start + 0.4, y_base + 0.145, rail_net)
    y_d = y_base + 1.2
    placed = []
    x_next = x_start + 1.0
    row_top = y_d

    def fits(x0, device):
        _, _, x1, _, _, columns = mos_geometry(x0, device)
        low = min([x0] + [x for x, _, _ in columns]) - 0.35
        high = max(x1, max(x for x, _, _ in columns)) + 0.35
        if low < x_start + 0.5 or any(low < right and left < high for left, right in placed):
            return None
        if not stubs.free([(x, net) for x, net, _ in columns]):
            return None
        return low, high

    for device in devices:
        x0 = None
        if pmos:
            gate = device[2][1]
            offset = mos_geometry(0.0, device)[5][1][0]
            for x, _, net in sorted(stubs.columns):
                if net == gate and fits(x - offset, device):
                    x0 = x - offset
                    break
        if x0 is None:
            x0 = x_start + 1.0
            while not fits(x0, device):
                x0 += 0.05
        span = fits(x0, device)
        placed.append(span)
        x1, top = draw_mos(magic, stubs, round(x0 / 0.005) * 0.005, y_d, y_base + 0.1, device)
        x_next = max(x_next, span[1] + 0.5)
        row_top = max(row_top, top)
    x_end = max(high for _, high in placed) + 1.0

    # tap strip and rail, tied to the channel at its left end
    if pmos:
        tap_strip(magic, x_start, x_end, y_base, "nsubdiff", "nsubdiffcont")
    else:
        tap_strip(magic, x_start, x_end, y_base)
    if pmos:
        magic.paint("nwell", x_start - 0.2, y_base - 0.25, x_end + 0.2, y_d + max(
            mos_geometry(0.0, device)[1] for device in devices) + 0.18)
    return x_end, row_top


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


def draw_channel(magic, stubs, y_base, ports):
    """One metal3 track a net, each stub a metal2 column from its terminal to the track. Nets that
    reach down to the array take the lowest tracks; the others follow from the longest to the
    shortest, so the short local nets of the rows get the shortest stubs."""

    def order(net):
        columns = [(x, y) for x, y, other in stubs.columns if other == net]
        span = max(x for x, _ in columns) - min(x for x, _ in columns)
        return (0 if any(y < y_base for _, y in columns) else 1, -span)

    nets = sorted({net for _, _, net in stubs.columns}, key=lambda net: (order(net), net))
    tracks = {}
    for index, net in enumerate(nets):
        y = y_base + index * TRACK_PITCH
        xs = [x for x, _, other in stubs.columns if other == net]
        left, right = min(xs) - 0.3, max(max(xs) + 0.3, min(xs) + 0.7)
        magic.paint("m3", left, y - 0.17, right, y + 0.17)
        tracks[net] = (y, left, right)
        if net in ports:
            magic.label(net, "metal3", min(xs) - 0.3, y - 0.17, min(xs) + 0.1, y + 0.17)
    for x, y, net in stubs.columns:
        y_track = tracks[net][0]
        low, high = sorted((y, y_track))
        magic.paint("m2", x - 0.14, low - 0.14, x + 0.14, high + 0.14)
        magic.via("via2", x, y_track)
    return tracks, y_base + len(nets) * TRACK_PITCH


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
    nets = {net for device in logic for net in device[2]} | {net for device in resistors for net in device[2][:2]}
    nets |= set(geometry["tracks"]) | {"vss"}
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

    tracks, channel_top = draw_channel(magic, stubs, channel, set(ports))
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
