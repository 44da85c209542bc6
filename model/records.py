#!/usr/bin/env python3
"""Model records at typical, too long for CI: CSVs in the build folder, plots in doc/plots."""

import csv
import dataclasses
import multiprocessing
import os
import re
import subprocess
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))

import bench  # noqa: E402
import spice  # noqa: E402

NOMINAL = (0.85, 0.70)
SUPPLIES = (0.80, 0.85, 0.90)
REFERENCES = (0.60, 0.65, 0.70, 0.75)
LOADS = (0.2e-3, 0.5e-3, 1e-3, 1.5e-3, 2e-3, 2.5e-3, 3e-3, 3.5e-3, 4e-3, 4.5e-3, 5e-3)
STEPS = (1e-3, 2e-3, 3e-3, 4e-3, 5e-3)
CAPACITANCES = (50e-12, 100e-12, 150e-12, 200e-12)


def signoff_run(build):
    """The model bench at typical through signoff: its header and netlist serve the block runs.
    signoff exits non-zero when a row is missed, so the bench's own log decides whether it ran."""
    out = os.path.join(build, "signoff")
    result = subprocess.run(["signoff", "sim", "signoff/veldo.toml", "model", "--corner", "tt", "--out", out],
                            capture_output=True, text=True)
    with open(os.path.join(build, "signoff.log"), "w") as handle:
        handle.write(result.stdout + result.stderr)
    folder = os.path.join(out, "spec", "model", "tt")
    header, netlist = os.path.join(folder, "header.spice"), os.path.join(folder, "cells.spice")
    log = os.path.join(folder, "command.log")
    if not all(os.path.isfile(path) for path in (header, netlist, log)):
        raise spice.SimulationError(f"signoff sim of the model bench failed; see {build}/signoff.log")
    with open(log) as handle:
        text = handle.read()
    if not re.search(r"^undershoot_error_mv = ", text, re.M):
        raise spice.SimulationError(f"the model bench printed no comparison; see {log}")
    return header, netlist, text


def case_parameters(task):
    """Block runs at one VIN and VREF, in a folder of their own, on a header with those values."""
    build, header, netlist, supply, reference = task
    folder = os.path.abspath(os.path.join(build, f"vin{supply:.2f}_vref{reference:.2f}"))
    os.makedirs(folder, exist_ok=True)
    with open(header) as handle:
        text = handle.read()
    text, supplies = re.subn(r"^\.param vdd=.*$", f".param vdd={supply}", text, flags=re.M)
    text, references = re.subn(r"^\.param vref=.*$", f".param vref={reference}", text, flags=re.M)
    if supplies != 1 or references != 1:
        raise spice.SimulationError(f"{header}: no single vdd and vref parameter")
    case_header = os.path.join(folder, "header.spice")
    with open(case_header, "w") as handle:
        handle.write(text)
    os.environ.update(SIGNOFF_HEADER=case_header, SIGNOFF_NETLIST=os.path.abspath(netlist), SIGNOFF_DIR=folder)
    loop, _ = bench.block_parameters(folder, reference, os.getcwd())
    return (supply, reference), loop


def write_csv(path, names, rows):
    with open(path, "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(names)
        writer.writerows(rows)


def plot(path, x, series, xlabel, ylabel, title):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    figure, axes = plt.subplots(figsize=(4.2, 3.0), dpi=110)
    for label, values in series.items():
        axes.plot(x, values, marker="o", label=label)
    axes.set_xlabel(xlabel)
    axes.set_ylabel(ylabel)
    axes.set_title(title, fontsize=9)
    axes.grid(True, alpha=0.3)
    if len(series) > 1:
        axes.legend(fontsize=7)
    figure.tight_layout()
    figure.savefig(path)
    plt.close(figure)


def plot_step(path, time, vout, model_time, model_vout):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    figure, panels = plt.subplots(1, 2, figsize=(7.5, 3.0), dpi=110)
    for axes, span, scale, unit in ((panels[0], 40e-9, 1e9, "ns"), (panels[1], 3e-6, 1e6, "us")):
        start = bench.STEP_TIME - 0.05 * span
        shown = (time >= start) & (time <= bench.STEP_TIME + span)
        model_shown = (model_time >= start) & (model_time <= bench.STEP_TIME + span)
        axes.plot(scale * (time[shown] - bench.STEP_TIME), vout[shown], marker=".", label="transistors")
        axes.plot(scale * (model_time[model_shown] - bench.STEP_TIME), model_vout[model_shown], label="model")
        axes.set_xlabel(f"time from the step ({unit})")
        axes.set_ylabel("VOUT (V)")
        axes.grid(True, alpha=0.3)
    panels[0].legend(fontsize=7)
    figure.suptitle("0.2 to 5.2 mA in 3 ns, 100 pF, tt", fontsize=9)
    figure.tight_layout()
    figure.savefig(path)
    plt.close(figure)


def worst_static(loop):
    return max(bench.static_figures(loop, load)[0] for load in bench.STATIC_LOADS)


def main(argv):
    build = os.path.abspath(argv[1] if len(argv) > 1 else "build/records")
    plots = "doc/plots"
    os.makedirs(build, exist_ok=True)
    os.makedirs(plots, exist_ok=True)

    header, netlist, comparison = signoff_run(build)
    with open(os.path.join(build, "model_tt.txt"), "w") as handle:
        handle.write(comparison)

    cases = sorted({(s, NOMINAL[1]) for s in SUPPLIES} | {(NOMINAL[0], r) for r in REFERENCES})
    tasks = [(build, header, netlist, s, r) for s, r in cases]
    with multiprocessing.Pool(2) as pool:
        loops = dict(pool.map(case_parameters, tasks))
    nominal = loops[NOMINAL]

    # static error against load
    rows = [(1e3 * load, *(1e3 * x for x in bench.static_figures(nominal, load))) for load in LOADS]
    write_csv(os.path.join(build, "static_vs_load.csv"), ["load_ma", "static_error_mv", "ripple_mv"], rows)
    plot(os.path.join(plots, "model_static_vs_load.png"), [r[0] for r in rows],
         {"static error": [r[1] for r in rows], "ripple (p-p)": [r[2] for r in rows]},
         "load (mA)", "mV", "model, tt: static error and ripple against load")

    # static error against VIN and VREF, worst over the static loads
    rows = [(s, 1e3 * worst_static(loops[(s, NOMINAL[1])])) for s in SUPPLIES]
    write_csv(os.path.join(build, "static_vs_vin.csv"), ["vin_v", "static_error_mv"], rows)
    plot(os.path.join(plots, "model_static_vs_vin.png"), [r[0] for r in rows], {"": [r[1] for r in rows]},
         "VIN (V)", "static error (mV)", "model, tt, VREF 0.70 V: worst of 0.2 to 5 mA")
    rows = [(r, 1e3 * worst_static(loops[(NOMINAL[0], r)])) for r in REFERENCES]
    write_csv(os.path.join(build, "static_vs_vref.csv"), ["vref_v", "static_error_mv"], rows)
    plot(os.path.join(plots, "model_static_vs_vref.png"), [r[0] for r in rows], {"": [r[1] for r in rows]},
         "VREF (V)", "static error (mV)", "model, tt, VIN 0.85 V: worst of 0.2 to 5 mA")

    # the model's step beside the transistors'
    step_waves = os.path.join(build, "signoff", "spec", "model", "tt", "step_fast", "waves.txt")
    transistors = bench.read_columns(step_waves)
    _, trace = bench.step_figure(nominal)
    window = (bench.STEP_TIME - 20e-9, bench.STEP_TIME + 3e-6)
    mask = (transistors["time"] >= window[0]) & (transistors["time"] <= window[1])
    model_mask = (trace.time >= window[0]) & (trace.time <= window[1])
    write_csv(os.path.join(build, "step_model.csv"), ["time_us", "vout_v"],
              zip(1e6 * trace.time[model_mask], trace.vout[model_mask]))
    plot_step(os.path.join(plots, "model_step_tt.png"), transistors["time"][mask], transistors["v(vout)"][mask],
              trace.time[model_mask], trace.vout[model_mask])

    # undershoot against load step and load capacitance
    rows = [(1e3 * step, 1e3 * bench.step_figure(nominal, bench.LOAD_LOW, bench.LOAD_LOW + step)[0])
            for step in STEPS]
    write_csv(os.path.join(build, "undershoot_vs_step.csv"), ["step_ma", "undershoot_mv"], rows)
    plot(os.path.join(plots, "model_undershoot_vs_step.png"), [r[0] for r in rows], {"": [r[1] for r in rows]},
         "load step from 0.2 mA (mA)", "undershoot (mV)", "model, tt, 100 pF, 3 ns edge")
    on_chip = nominal.capacitance - 100e-12
    rows = []
    for capacitance in CAPACITANCES:
        loop = dataclasses.replace(nominal, capacitance=on_chip + capacitance)
        rows.append((1e12 * capacitance, 1e3 * bench.step_figure(loop)[0]))
    write_csv(os.path.join(build, "undershoot_vs_cload.csv"), ["c_load_pf", "undershoot_mv"], rows)
    plot(os.path.join(plots, "model_undershoot_vs_cload.png"), [r[0] for r in rows], {"": [r[1] for r in rows]},
         "load capacitance (pF)", "undershoot (mV)", "model, tt, 0.2 to 5.2 mA in 3 ns")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main(sys.argv))
    except Exception as error:
        print(f"records: {type(error).__name__}: {error}", file=sys.stderr)
        sys.exit(1)
