#!/usr/bin/env python3
"""Sweep the array unit and gate-rail replica per corner; derive weights and cells/array.spice."""

import os
import subprocess
import sys
import tempfile
from concurrent.futures import ThreadPoolExecutor

import numpy as np

HERE = os.path.dirname(os.path.abspath(__file__))
ROOT = os.path.dirname(HERE)
SCRIPT = "sizing/size_array.py"
KIT = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "sky130A/libs.tech/combined")

# name: process, temperature, VIN, VREF, VCP (as the pump holds it under its bench load),
# resistor corner
CORNERS = {
    "tt": ("tt", 27, 0.85, 0.70, 1.65, "nom"),
    "ss_cold": ("ss", 0, 0.80, 0.70, 1.54, "high"),
    "ff_cold": ("ff", 0, 0.90, 0.60, 1.75, "low"),
    "ff_hot": ("ff", 70, 0.90, 0.60, 1.75, "low"),
}

# unit geometry
# W = 1.5 fingers carry 1.3 times the current per micrometre of a W = 1 finger at ss_cold
# (narrow-width effect), which the array needs in dropout there.
FINGER_W = 1.5        # um, every unit is made of these fingers
UNIT_L = 0.15
MIN_W = 0.42          # narrowest lvt with a model; swept for reference

# replica of the gate rail: a series stack of unit fingers, fed from the rail's bias branch
REPLICA_N = 32
BIAS_L = 7500         # um of res_high_po_0p35 from VCP into the bias diode
BIAS_DIODE_W, BIAS_DIODE_L, BIAS_DIODE_M = 0.5, 2, 2
REPLICA_MIRROR = 1.0  # replica sink over bias branch
DROPOUT = 0.005       # V, pass device drop with its gate at VSS
ERROR_LOW = 0.010     # V, capacity is taken with VOUT this far under VREF

# ratio of the unit current at the strongest corner to the weakest
RC_TARGET = 2.0

# weights
FINE_COUNT, LOW_COUNT, HIGH_COUNT = 8, 4, 16
LOW_WEIGHT = 8
GAP_LIMIT = 10e-3     # V, worst carry cost
LOAD_MAX = 5.2e-3
CAPACITY_MARGIN = 1.25
TOTAL_TARGET = 1350   # LSB

VG_START, VG_STOP, VG_STEP = 0.9, 2.0, 0.005
DVS = 0.005           # source step for the follower's output conductance


def junction(w):
    """Drain and source area and perimeter of one finger (0.29 um diffusion)."""
    return f"ad={w * 0.29:.4g} as={w * 0.29:.4g} pd={2 * w + 0.58:.4g} ps={2 * w + 0.58:.4g}"


def deck(corner):
    process, temp, vin, vref, vcp, res = CORNERS[corner]
    fw = junction(FINGER_W)
    mw = junction(MIN_W)
    chain = ["d"] + [f"r{k}" for k in range(REPLICA_N - 1)] + ["sr"]
    stack = [f"xr{k} {chain[k]} g {chain[k + 1]} 0 sky130_fd_pr__nfet_01v8_lvt "
             f"w={FINGER_W} l={UNIT_L} {fw}" for k in range(REPLICA_N)]
    rescap = "res_typical__cap_typical" if res == "nom" else f"res_{res}__cap_{res}"
    models = [f"parameters_fet_{process}", f"parameters_res_{res}", f"parameters_cap_{res}"]
    models += [f"models_{kind}" for kind in
               ("global", "fet", "bjt", "diodes", "resistors", "capacitors")]
    lines = [f"* {corner} unit and replica sweep"]
    lines += [f".param {name}={value}" for name, value in
              (("MC_MM_SWITCH", 0), ("MC_PR_SWITCH", 0), ("corner_factor", 1),
               ("process_mc_factor", 1), ("mismatch_factor", 1))]
    lines += [f".include {KIT}/continuous/{name}.spice" for name in models]
    lines += [
        f".include {KIT}/corners/{process}.spice",
        f".include {KIT}/corners/{process}/specialized_cells.spice",
        f".include {KIT}/rescap/{rescap}.spice",
        f".include {KIT}/rescap/{rescap}__lin.spice",
        f".temp {temp}",
        f"vd d 0 {vin}",
        f"vs s 0 {vref}",
        f"vsb sb 0 {vref + DVS}",
        f"vsm sm 0 {vref}",
        f"vsr sr 0 {vref}",
        f"vsl sl 0 {vref - ERROR_LOW}",
        f"vcpb cpb 0 {vcp}",
        f"xrb cpb b 0 sky130_fd_pr__res_high_po_0p35 l={BIAS_L}",
        f"xbd b b 0 0 sky130_fd_pr__nfet_01v8_lvt w={BIAS_DIODE_W} l={BIAS_DIODE_L} "
        f"m={BIAS_DIODE_M} ad=0.15 as=0.15 pd=1.6 ps=1.6",
        f"xul d g sl 0 sky130_fd_pr__nfet_01v8_lvt w={FINGER_W} l={UNIT_L} {fw}",
        f"vp vpd 0 {vin}",
        "vg g 0 1.4",
        f"xu d g s 0 sky130_fd_pr__nfet_01v8_lvt w={FINGER_W} l={UNIT_L} {fw}",
        f"xub d g sb 0 sky130_fd_pr__nfet_01v8_lvt w={FINGER_W} l={UNIT_L} {fw}",
        f"xum d g sm 0 sky130_fd_pr__nfet_01v8_lvt w={MIN_W} l={UNIT_L} {mw}",
    ] + stack + [
        ".control",
        "set num_threads=1",
        f"dc vg {VG_START} {VG_STOP} {VG_STEP}",
        "set wr_singlescale",
        "set wr_vecnames",
        "wrdata sweep.txt i(vs) i(vsb) i(vsm) i(vsr) i(vsl) i(vcpb)",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def run_corner(corner):
    with tempfile.TemporaryDirectory() as work:
        with open(os.path.join(work, ".spiceinit"), "w") as f:
            f.write("set ngbehavior=hsa\nset ng_nomodcheck\n")
        with open(os.path.join(work, "sweep.sp"), "w") as f:
            f.write(deck(corner))
        result = subprocess.run(["ngspice", "-b", "sweep.sp"], cwd=work,
                                capture_output=True, text=True)
        path = os.path.join(work, "sweep.txt")
        if result.returncode != 0 or not os.path.exists(path):
            sys.exit(f"ngspice failed at {corner}:\n{result.stdout[-2000:]}{result.stderr[-2000:]}")
        data = np.loadtxt(path, skiprows=1)
    vg = data[:, 0]
    unit, unit_up, unit_min, replica, unit_low, bias = data[:, 1:7].T
    return {"vg": vg, "unit": unit, "g_out": (unit - unit_up) / DVS,
            "unit_min": unit_min, "replica": replica, "unit_low": unit_low,
            "bias": float(-bias[0])}


def interp_log(x, xs, ys):
    """Interpolate ys (positive, rising) at x on a log scale."""
    return float(np.exp(np.interp(x, xs, np.log(np.maximum(ys, 1e-18)))))


def vg_for(current, vg, ys):
    return float(np.interp(np.log(current), np.log(np.maximum(ys, 1e-18)), vg))


def write_table(corner, t):
    gm = np.gradient(t["unit"], t["vg"])
    gm_min = np.gradient(t["unit_min"], t["vg"])
    gm_rep = np.gradient(t["replica"], t["vg"])
    process, temp, vin, vref, _, _ = CORNERS[corner]
    path = os.path.join(HERE, f"unit_iv_{corner}.csv")
    with open(path, "w") as f:
        f.write(f"# generated by {SCRIPT}; do not edit\n")
        f.write(f"# {corner}: {process}, {temp} C, drain {vin} V, source {vref} V, bulk 0; "
                f"unit w={FINGER_W} l={UNIT_L}, min w={MIN_W} l={UNIT_L}, "
                f"replica {REPLICA_N} unit fingers in series\n")
        f.write("vg_v,id_unit_a,gm_id_unit,gout_id_unit,id_min_a,gm_id_min,id_replica_a,gm_id_replica\n")
        for k in range(0, len(t["vg"]), 2):
            f.write(f"{t['vg'][k]:.3f},{t['unit'][k]:.4e},{gm[k] / t['unit'][k]:.3f},"
                    f"{t['g_out'][k] / t['unit'][k]:.3f},{t['unit_min'][k]:.4e},"
                    f"{gm_min[k] / t['unit_min'][k]:.3f},{t['replica'][k]:.4e},"
                    f"{gm_rep[k] / t['replica'][k]:.3f}\n")


def gap_weights(vov_half, lsb, first_on, slope):
    """Coarse-high weights growing as first_on + slope x turn-on load, capped by the gap rule.

    vov_half[c] is I/g_out of the unit (the follower's Vov/2) at corner c, lsb[c] the
    unit current, first_on the load in LSB at which the first coarse-high unit turns on.
    """
    weights = []
    load = first_on
    for _ in range(HIGH_COUNT):
        limit = int(np.floor(first_on + slope * load))
        for c in CORNERS:
            if load * lsb[c] <= LOAD_MAX * 1.05:
                limit = min(limit, int(np.floor(first_on + GAP_LIMIT * load / vov_half[c])))
        weights.append(limit)
        load += limit
    return weights


def carry_costs(weights, vov_half, lsb, first_on):
    rows = []
    load = first_on
    for i, w in enumerate(weights):
        cost = {c: (vov_half[c] * (w - first_on) / load if load * lsb[c] <= LOAD_MAX * 1.05 else None)
                for c in CORNERS}
        rows.append((i, w, load, cost))
        load += w
    return rows


def array_netlist(fingers):
    out = [f"* generated by {SCRIPT}; do not edit",
           "* nfet_01v8_lvt source followers, every weight drawn from the same finger",
           ".subckt array vin vout vss " + " ".join(
               [f"gf{i}" for i in range(FINE_COUNT)] + [f"gl{i}" for i in range(LOW_COUNT)]
               + [f"gh{i}" for i in range(HIGH_COUNT)])]
    j = junction(FINGER_W)
    out.append("* Fingers are m copies of one W = %g device, not nf: ngspice picks the model bin by the"
               % FINGER_W)
    out.append("* total width, so a wide nf device is a W >= 7 bin evaluated at the finger width.")
    groups = (("fine", "gf", FINE_COUNT, 1), ("coarse low", "gl", LOW_COUNT, LOW_WEIGHT))
    for label, gate, count, weight in groups:
        out.append("")
        out.append(f"* {label}, {weight} finger{'s' if weight > 1 else ''} each")
        for i in range(count):
            out.append(f"x{gate}{i} vin {gate}{i} vout vss sky130_fd_pr__nfet_01v8_lvt "
                       f"w={FINGER_W:g} l={UNIT_L} m={weight} {j}")
    out.append("")
    out.append("* coarse high, graded by the gap rule")
    for i, weight in enumerate(fingers):
        out.append(f"xgh{i} vin gh{i} vout vss sky130_fd_pr__nfet_01v8_lvt "
                   f"w={FINGER_W:g} l={UNIT_L} m={weight} {j}")
    out.append(".ends array")
    return "\n".join(out) + "\n"


def main():
    with ThreadPoolExecutor(max_workers=2) as pool:
        tables = dict(zip(CORNERS, pool.map(run_corner, CORNERS)))
    for corner, t in tables.items():
        write_table(corner, t)

    # unit currents: gates at VCP where the replica cannot reach, else the rail's level
    lsb, lsb_low, vg_unit, vov_half, replica_vg, replica_i = {}, {}, {}, {}, {}, {}
    for corner, t in tables.items():
        vcp = CORNERS[corner][4]
        replica_i[corner] = REPLICA_MIRROR * t["bias"]
        vg_rep = vg_for(replica_i[corner], t["vg"], t["replica"])
        replica_vg[corner] = vg_rep
        vg = min(vg_rep, vcp - DROPOUT)
        vg_unit[corner] = vg
        lsb[corner] = interp_log(vg, t["vg"], t["unit"])
        lsb_low[corner] = interp_log(vg, t["vg"], t["unit_low"])
        vov_half[corner] = lsb[corner] / float(np.interp(vg, t["vg"], t["g_out"]))

    weakest = min(lsb, key=lsb.get)
    strongest = max(lsb, key=lsb.get)
    ratio = lsb[strongest] / lsb[weakest]

    first_on = FINE_COUNT + LOW_COUNT * LOW_WEIGHT
    # the gentlest growth that reaches the total
    low, high = 0.0, 1.0
    for _ in range(40):
        slope = 0.5 * (low + high)
        if first_on + sum(gap_weights(vov_half, lsb, first_on, slope)) < TOTAL_TARGET:
            low = slope
        else:
            high = slope
    weights = gap_weights(vov_half, lsb, first_on, high)
    total = first_on + sum(weights)
    costs = carry_costs(weights, vov_half, lsb, first_on)

    with open(os.path.join(HERE, "weights.txt"), "w") as f:
        f.write(f"# generated by {SCRIPT}; coarse-high weights in LSB, unit 0 first\n")
        for w in weights:
            f.write(f"{w}\n")

    with open(os.path.join(HERE, "summary.txt"), "w") as f:
        f.write(f"# generated by {SCRIPT}\n")
        f.write(f"unit: nfet_01v8_lvt w={FINGER_W} l={UNIT_L} per LSB finger\n")
        f.write(f"replica: {REPLICA_N} unit fingers in series, "
                f"bias {BIAS_L} um of res_high_po_0p35 from VCP\n")
        f.write(f"capacity: every unit on, VOUT {ERROR_LOW * 1e3:.0f} mV under VREF\n")
        f.write("corner,i_replica_na,vg_replica_v,vg_v,i_lsb_ua,i_over_g_mv,capacity_ma\n")
        for c in CORNERS:
            f.write(f"{c},{replica_i[c] * 1e9:.0f},{replica_vg[c]:.3f},{vg_unit[c]:.3f},"
                    f"{lsb[c] * 1e6:.2f},{vov_half[c] * 1e3:.1f},{total * lsb_low[c] * 1e3:.2f}\n")
        f.write(f"r_c ({strongest}/{weakest}) = {ratio:.2f} (target {RC_TARGET})\n")
        f.write(f"total = {total} LSB\n")
        f.write("unit,weight,turn_on_lsb," + ",".join(f"cost_{c}_mv" for c in CORNERS) + "\n")
        for i, w, load, cost in costs:
            f.write(f"{i},{w},{load}," + ",".join(
                "" if cost[c] is None else f"{cost[c] * 1e3:.2f}" for c in CORNERS) + "\n")

    with open(os.path.join(ROOT, "cells", "array.spice"), "w") as f:
        f.write(array_netlist(weights))

    with open(os.path.join(HERE, "summary.txt")) as f:
        sys.stdout.write(f.read())
    for c in CORNERS:
        if total * lsb_low[c] < LOAD_MAX * CAPACITY_MARGIN:
            print(f"warning: capacity at {c} {total * lsb_low[c] * 1e3:.2f} mA "
                  f"under {LOAD_MAX * CAPACITY_MARGIN * 1e3:.2f} mA")


if __name__ == "__main__":
    main()
