#!/usr/bin/env python3
"""Figures of the whole-circuit benches, from the waveforms that each deck writes with wrdata."""

import os
import sys

import numpy as np

WAVES = "waves.txt"


class MeasureError(Exception):
    pass


def read_waves(path):
    """Columns of an ngspice wrdata file written with wr_singlescale and wr_vecnames."""
    if not os.path.exists(path):
        raise MeasureError(f"no waveform file {path}")
    with open(path) as handle:
        header = handle.readline().split()
        rows = []
        for number, line in enumerate(handle, start=2):
            fields = line.split()
            if not fields:
                continue
            if len(fields) != len(header):
                raise MeasureError(f"{path}:{number}: {len(fields)} columns, header has {len(header)}")
            try:
                rows.append([float(field) for field in fields])
            except ValueError:
                raise MeasureError(f"{path}:{number}: unreadable number in '{line.strip()}'")
    if not header or header[0] != "time":
        raise MeasureError(f"{path}: header does not start with time")
    if len(rows) < 2:
        raise MeasureError(f"{path}: fewer than two rows")
    data = np.array(rows)
    if not np.all(np.isfinite(data)):
        raise MeasureError(f"{path}: a value is not finite")
    if np.any(np.diff(data[:, 0]) < 0):
        raise MeasureError(f"{path}: time runs backwards")
    return {name.lower(): data[:, column] for column, name in enumerate(header)}


def column(waves, name):
    key = name.lower()
    if key not in waves:
        raise MeasureError(f"no column {name}")
    return waves[key]


def window(time, start, stop):
    mask = (time >= start) & (time <= stop)
    if np.count_nonzero(mask) < 2:
        raise MeasureError(f"fewer than two samples from {start:.4g} to {stop:.4g} s")
    return mask


def crossings(time, value, level, rising):
    """Times at which value crosses level upwards (rising) or downwards, interpolated."""
    above = value > level
    if rising:
        index = np.nonzero(~above[:-1] & above[1:])[0]
    else:
        index = np.nonzero(above[:-1] & ~above[1:])[0]
    t0, t1 = time[index], time[index + 1]
    v0, v1 = value[index], value[index + 1]
    return t0 + (level - v0) * (t1 - t0) / (v1 - v0)


def steps(time, setting, slope=1e5, gap=100e-9):
    """Start times of load steps: where the load setting v(set), 1 V a milliampere, moves faster
    than slope (V/s). The setting is read rather than the load current, which also moves while a
    discharged rail comes up."""
    rate = np.abs(np.diff(setting)) / np.maximum(np.diff(time), 1e-15)
    fast = np.nonzero(rate > slope)[0]
    starts = []
    for index in fast:
        if not starts or time[index] - starts[-1][1] > gap:
            starts.append([time[index], time[index + 1]])
        else:
            starts[-1][1] = time[index + 1]
    return [start for start, _ in starts]


def mean(time, value, start, stop):
    mask = window(time, start, stop)
    return float(np.trapezoid(value[mask], time[mask]) / (time[mask][-1] - time[mask][0]))


def worst_error(time, value, target, start, stop):
    """Largest |value - target| from start to stop, with its sign kept."""
    mask = window(time, start, stop)
    error = value[mask] - target[mask]
    return float(error[np.argmax(np.abs(error))])


def settle_time(time, value, target, band, start, stop):
    """Time from start until value is within band of target and stays there until stop.
    None when it is outside the band at stop."""
    mask = window(time, start, stop)
    t, error = time[mask], np.abs(value[mask] - target[mask])
    outside = np.nonzero(error > band)[0]
    if outside.size == 0:
        return 0.0
    last = outside[-1]
    if last == t.size - 1:
        return None
    return float(t[last + 1] - start)


def peak(time, value, start, stop, lowest):
    mask = window(time, start, stop)
    return float(np.min(value[mask]) if lowest else np.max(value[mask]))


def edge(waves, name, level, rising, index=0):
    times = crossings(column(waves, "time"), column(waves, name), level, rising)
    if times.size <= index:
        raise MeasureError(f"{name} has no {'rising' if rising else 'falling'} edge number {index + 1}")
    return float(times[index])


# benches

SETTLE_BAND = 0.025
WAKE_BAND = 0.020
BEFORE = 2e-6
TAIL = 4e-6
# windows end just ahead of the next event, whose first sample already belongs to it
GUARD = 1e-9


def step_response(waves, overshoot):
    """Undershoot after the first load step, overshoot after the second, and the slower settling."""
    time, vout, vref = column(waves, "time"), column(waves, "v(vout)"), column(waves, "v(vref)")
    events = steps(time, column(waves, "v(set)"))
    if len(events) < (2 if overshoot else 1):
        raise MeasureError(f"{len(events)} load steps found")
    bounds = [event - GUARD for event in events] + [float(time[-1])]
    figures, settles = {}, []
    for number, kind in enumerate(["undershoot", "overshoot"][: 2 if overshoot else 1]):
        start, stop = events[number], bounds[number + 1]
        level = mean(time, vout, start - BEFORE, start - GUARD)
        settle = settle_time(time, vout, vref, SETTLE_BAND, start, stop)
        until = stop if settle is None else start + settle
        until = max(until, start + 50e-9)
        if kind == "undershoot":
            figures["undershoot_mv"] = 1e3 * (level - peak(time, vout, start, until, lowest=True))
        else:
            figures["overshoot_mv"] = 1e3 * (peak(time, vout, start, until, lowest=False) - level)
        settles.append(settle)
    if all(settle is not None for settle in settles):
        figures["settle_us"] = 1e6 * max(settles)
    return figures


def regulate(waves, vdd):
    time, vout, vref = column(waves, "time"), column(waves, "v(vout)"), column(waves, "v(vref)")
    enable = edge(waves, "v(en)", vdd / 2, rising=True)
    events = [t for t in steps(time, column(waves, "v(set)")) if t > enable]
    events += [float(t) for t in crossings(time, column(waves, "v(speed)"), vdd / 2, rising=False)]
    bounds = [event - GUARD for event in sorted(events)] + [float(time[-1])]
    figures = {}
    wake = settle_time(time, vout, vref, WAKE_BAND, enable, bounds[0])
    if wake is not None:
        figures["wake_us"] = 1e6 * wake
    figures["error_mv"] = 1e3 * abs(worst_error(time, vout, vref, bounds[0] - TAIL, bounds[0]))
    worst = max(abs(worst_error(time, vout, vref, stop - TAIL, stop)) for stop in bounds)
    figures["static_error_mv"] = 1e3 * worst
    return figures


def wake_again(waves, vdd):
    """Re-wake after EN was low: from the second EN rise to VOUT within 20 mV of VREF."""
    time, vout, vref = column(waves, "time"), column(waves, "v(vout)"), column(waves, "v(vref)")
    enable = edge(waves, "v(en)", vdd / 2, rising=True, index=1)
    wake = settle_time(time, vout, vref, WAKE_BAND, enable, float(time[-1]))
    return {} if wake is None else {"wake_us": 1e6 * wake}


def quiescent(waves):
    time = column(waves, "time")
    supply = -column(waves, "i(vsup)") - column(waves, "i(vrefsup)")
    return {"iq_ua": 1e6 * mean(time, supply, float(time[-1]) - 10e-6, float(time[-1]))}


def speed_toggle(waves, vdd):
    time, vout, vref = column(waves, "time"), column(waves, "v(vout)"), column(waves, "v(vref)")
    first = float(crossings(time, column(waves, "v(speed)"), vdd / 2, rising=False)[0])
    fires = 0
    for line in range(4):
        name = f"v(xdut.xblocks.firen{line})"
        trace = column(waves, name)
        mask = time >= first
        fires += crossings(time[mask], trace[mask], 0.5 * float(np.max(trace)), rising=False).size
    return {"fires": fires, "error_mv": 1e3 * abs(worst_error(time, vout, vref, first, float(time[-1])))}


BENCHES = {
    "regulate": lambda waves, vdd: regulate(waves, vdd),
    "step_fast": lambda waves, vdd: step_response(waves, overshoot=True),
    "step_slow": lambda waves, vdd: step_response(waves, overshoot=False),
    "step_open": lambda waves, vdd: step_response(waves, overshoot=False),
    "iq": lambda waves, vdd: quiescent(waves),
    "enable_toggle": lambda waves, vdd: wake_again(waves, vdd),
    "speed_toggle": lambda waves, vdd: speed_toggle(waves, vdd),
}


def main(argv):
    if len(argv) != 2 or argv[1] not in BENCHES:
        print(f"usage: measure.py {{{','.join(BENCHES)}}}", file=sys.stderr)
        return 2
    folder = os.environ.get("SIGNOFF_DIR", ".")
    try:
        vdd = float(os.environ["SIGNOFF_VDD"])
        waves = read_waves(os.path.join(folder, WAVES))
        figures = BENCHES[argv[1]](waves, vdd)
    except (MeasureError, KeyError, ValueError) as error:
        print(f"measure.py {argv[1]}: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
