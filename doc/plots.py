#!/usr/bin/env python3
"""Datasheet curves, drawn from the run folders of a whole sign-off run (make check) into doc/plots/."""

import argparse
import csv
import os
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "benches"))
import measure  # noqa: E402

CORNERS = ["tt", "ss_cold", "ff_cold", "ff_hot"]
COLOURS = {"tt": "black", "ss_cold": "tab:blue", "ff_cold": "tab:orange", "ff_hot": "tab:red"}


class PlotError(Exception):
    pass


def waves(runs, bench, corner):
    path = os.path.join(runs, "spec", bench, corner, measure.WAVES)
    try:
        return measure.read_waves(path)
    except measure.MeasureError as error:
        raise PlotError(f"{bench} at {corner}: {error}")


def figure(title, ylabel):
    fig, axes = plt.subplots(figsize=(6.4, 3.6), dpi=100)
    axes.set_title(title, fontsize=10)
    axes.set_ylabel(ylabel)
    axes.grid(True, linewidth=0.3)
    return fig, axes


def save(fig, name):
    target = os.path.join(ROOT, "doc", "plots", name)
    fig.tight_layout()
    fig.savefig(target)
    plt.close(fig)
    print(f"wrote {target}")


def error_mv(data):
    return 1e3 * (measure.column(data, "v(vout)") - measure.column(data, "v(vref)"))


# step responses, VOUT - VREF around each load step
def step_plot(runs, bench, title, name, labels, before, after):
    fig, panels = plt.subplots(1, len(labels), figsize=(4.0 * len(labels) + 1.0, 3.6), dpi=100,
                               sharey=True, squeeze=False)
    panels = panels[0]
    fig.suptitle(title, fontsize=10)
    for corner in CORNERS:
        data = waves(runs, bench, corner)
        time = measure.column(data, "time")
        events = measure.steps(time, measure.column(data, "v(set)"))
        if len(events) != len(panels):
            raise PlotError(f"{bench} at {corner}: {len(events)} load steps")
        for panel, event in zip(panels, events):
            mask = (time > event - before) & (time < event + after)
            panel.plot(1e6 * (time[mask] - event), error_mv(data)[mask], color=COLOURS[corner],
                       linewidth=0.8, label=corner)
    for panel, label in zip(panels, labels):
        panel.set_title(label, fontsize=9)
        panel.set_xlabel("time from the step (us)")
        panel.grid(True, linewidth=0.3)
    panels[0].set_ylabel("VOUT - VREF (mV)")
    panels[0].legend(fontsize=8)
    save(fig, name)


def nap_open_plot(runs):
    fig, axes = figure("0.2 to 5.2 mA in 3 ns at tt, with and without the NAP", "VOUT - VREF (mV)")
    for bench, label, colour in [("step_fast", "NAP", "black"), ("step_open", "C_C open", "tab:red")]:
        data = waves(runs, bench, "tt")
        time = measure.column(data, "time")
        event = measure.steps(time, measure.column(data, "v(set)"))[0]
        mask = (time > event - 0.2e-6) & (time < event + 1.5e-6)
        axes.plot(1e9 * (time[mask] - event), error_mv(data)[mask], color=colour, linewidth=0.8,
                  label=label)
    axes.set_xlabel("time from the step (ns)")
    axes.legend(fontsize=8)
    save(fig, "step_nap_open.png")


def wake_plot(runs):
    fig, axes = figure("Wake-up from EN at 1 mA, pump discharged, fast mode", "VOUT (V)")
    for corner in CORNERS:
        data = waves(runs, "regulate", corner)
        time = measure.column(data, "time")
        enable = measure.edge(data, "v(en)", 0.5 * float(max(measure.column(data, "v(en)"))), rising=True)
        mask = (time > enable - 1e-6) & (time < enable + 18e-6)
        axes.plot(1e6 * (time[mask] - enable), measure.column(data, "v(vout)")[mask],
                  color=COLOURS[corner], linewidth=0.8, label=corner)
    axes.set_xlabel("time from EN (us)")
    axes.legend(fontsize=8)
    save(fig, "wake.png")


def quiescent_plot(runs):
    fig, axes = figure("Supply current, slow mode, no load, tt", "current from VIN and VREF (uA)")
    data = waves(runs, "iq", "tt")
    time = measure.column(data, "time")
    supply = 1e6 * (-measure.column(data, "i(vsup)") - measure.column(data, "i(vrefsup)"))
    axes.plot(1e6 * time, supply, color="black", linewidth=0.5)
    stop = float(time[-1])
    start = stop - measure.IQ_WINDOW
    average = measure.mean(time, supply, start, stop)
    axes.plot([1e6 * start, 1e6 * stop], [average, average], color="tab:red", linewidth=1.5,
              label=f"average {average:.2f} uA")
    axes.set_ylim(0, 4 * average)
    axes.set_xlabel("time (us)")
    axes.legend(fontsize=8)
    save(fig, "quiescent.png")


# static error against load: the model's sweep, with the transistors' plateaus at each corner
def static_plot(runs, records):
    path = os.path.join(records, "static_vs_load.csv")
    if not os.path.isfile(path):
        raise PlotError(f"no model record {path}; run make model-records first")
    with open(path) as handle:
        rows = list(csv.DictReader(handle))
    try:
        loads = [float(row["load_ma"]) for row in rows]
        errors = [float(row["static_error_mv"]) for row in rows]
    except (KeyError, ValueError):
        raise PlotError(f"{path}: unreadable")
    fig, axes = figure("Static error against load, fast mode", "|VOUT - VREF| (mV)")
    axes.plot(loads, errors, color="black", linewidth=1.0, label="model, tt")
    for corner in CORNERS:
        data = waves(runs, "regulate", corner)
        time, vout, vref = (measure.column(data, name) for name in ("time", "v(vout)", "v(vref)"))
        setting = measure.column(data, "v(set)")
        enable = measure.edge(data, "v(en)", 0.5 * float(max(measure.column(data, "v(en)"))), rising=True)
        events = [t for t in measure.steps(time, setting) if t > enable]
        points = []
        for start, stop in measure.plateaus(time, setting, events, measure.FAST_TAIL):
            load = float(setting[np.searchsorted(time, stop) - 1])
            points.append((load, 1e3 * abs(measure.worst_error(time, vout, vref, start, stop))))
        axes.plot([p[0] for p in points], [p[1] for p in points], marker="o", linestyle="none",
                  color=COLOURS[corner], label=f"transistors, {corner}")
    axes.axhline(25, color="grey", linewidth=0.8, linestyle="--")
    axes.set_xlabel("load (mA)")
    axes.legend(fontsize=7)
    save(fig, "static_vs_load.png")


def main(argv):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("runs", nargs="?", default=os.path.join(ROOT, "build", "signoff", "veldo"),
                        help="the veldo configuration's run folder")
    parser.add_argument("--records", default=os.path.join(ROOT, "build", "records"),
                        help="the model records' folder (make model-records)")
    args = parser.parse_args(argv)
    os.makedirs(os.path.join(ROOT, "doc", "plots"), exist_ok=True)
    try:
        step_plot(args.runs, "step_fast", "Fast mode, 3 ns load steps, 100 pF", "step_fast.png",
                  ["0.2 to 5.2 mA", "5.2 to 0.2 mA"], 0.5e-6, 6e-6)
        step_plot(args.runs, "step_slow", "Slow mode, 3 ns load step, 100 pF", "step_slow.png",
                  ["0.2 to 2.2 mA"], 2e-6, 30e-6)
        nap_open_plot(args.runs)
        wake_plot(args.runs)
        quiescent_plot(args.runs)
        static_plot(args.runs, args.records)
    except (PlotError, measure.MeasureError) as error:
        print(f"plots.py: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
