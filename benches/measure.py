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


def peak_to_peak(time, value, start, stop):
    mask = window(time, start, stop)
    return float(np.max(value[mask]) - np.min(value[mask]))


def running_mean(time, value, span):
    """Average of value over the span that ends at each sample (less at the start of the record)."""
    area = np.concatenate([[0.0], np.cumsum(0.5 * (value[1:] + value[:-1]) * np.diff(time))])
    earliest = np.maximum(time - span, time[0])
    width = time - earliest
    averaged = value.astype(float)
    inside = width > 0
    averaged[inside] = (area[inside] - np.interp(earliest[inside], time, area)) / width[inside]
    return averaged


def swing(time, value, start, stop, span):
    """Largest peak-to-peak over windows of span, a quarter span apart, from start to stop."""
    if stop - start <= span:
        return peak_to_peak(time, value, start, stop)
    ends = np.append(np.arange(start + span, stop, span / 4), stop)
    return max(peak_to_peak(time, value, end - span, end) for end in ends)


# benches

SETTLE_BAND = 0.025
WAKE_BAND = 0.020
# VOUT must be within READY_BAND of VREF for READY_TIME before each event
READY_BAND = 0.025
READY_TIME = 1e-6
# Peak-to-peak bounds over any READY_TIME of a regulating span. The band alone passes a rail that
# rings about VREF, so VOUT and the gate rail VG must be quiet too. Regulating runs at tt, ss_cold
# and the ff corners swung VOUT by up to 12 mV (fine steps at light load) and VG by up to 7 mV
# (the drivers' gate charge at each decision).
VOUT_RIPPLE = 0.015
VG_RIPPLE = 0.015
# Both rails are averaged over 50 ns first. A decision at ff_hot dips VOUT 8 mV for about 10 ns,
# which is no ringing, while a 1 MHz ring keeps its swing.
RIPPLE_AVERAGE = 50e-9
VG = "v(xdut.xblocks.vg)"
# highest load of the static error, in mA of the load setting
STATIC_LOAD = 5.0
# windows end just ahead of the next event, whose first sample already belongs to it
GUARD = 1e-9


def warn(message):
    print(f"measure.py: {message}", file=sys.stderr)


def rails(waves, gate):
    return (column(waves, "time"), column(waves, "v(vout)"), column(waves, "v(vref)"),
            column(waves, gate))


def quiet(time, vout, vref, vg, start, stop):
    """True when VOUT stays within READY_BAND of VREF from start to stop, and VOUT and VG swing no
    more than their ripple bounds within any READY_TIME of it."""
    error = worst_error(time, vout, vref, start, stop)
    vout_swing = swing(time, running_mean(time, vout, RIPPLE_AVERAGE), start, stop, READY_TIME)
    vg_swing = swing(time, running_mean(time, vg, RIPPLE_AVERAGE), start, stop, READY_TIME)
    seen = (f"VOUT - VREF {1e3 * error:.1f} mV, peak-to-peak VOUT {1e3 * vout_swing:.1f} mV "
            f"and VG {1e3 * vg_swing:.1f} mV in {1e6 * READY_TIME:.0f} us, "
            f"from {1e6 * start:.3f} to {1e6 * stop:.3f} us")
    if abs(error) > READY_BAND or vout_swing > VOUT_RIPPLE or vg_swing > VG_RIPPLE:
        warn(f"not regulating: {seen}")
        return False
    warn(f"regulating: {seen}")
    return True


def ready(time, vout, vref, vg, event):
    """True when VOUT and VG were quiet and VOUT near VREF for READY_TIME before the event."""
    return quiet(time, vout, vref, vg, event - READY_TIME, event - GUARD)


def loaded_plateaus(time, setting, events, tail):
    """(start, stop, load) of the judged end of each plateau, which ends at an event or at the end of
    the run."""
    stops = [event - GUARD for event in events] + [float(time[-1])]
    return [(stop - tail, stop, float(setting[np.searchsorted(time, stop) - 1])) for stop in stops]


def plateaus(time, setting, events, tail):
    """(start, stop) of the judged end of each plateau whose load is within the static error's range."""
    return [(start, stop) for start, stop, load in loaded_plateaus(time, setting, events, tail)
            if load <= STATIC_LOAD + 1e-6]


def static_error(time, vout, vref, judged):
    return 1e3 * max(abs(worst_error(time, vout, vref, start, stop)) for start, stop in judged)


def step_response(waves, overshoot, tail, gate=VG):
    """Undershoot after the first load step, overshoot after the second, the slower settling, the
    static error over the plateaus in the static range, and the error on plateaus above it. A step
    taken while VOUT was not regulating gives no figure from then on."""
    time, vout, vref, vg = rails(waves, gate)
    setting = column(waves, "v(set)")
    events = steps(time, setting)
    wanted = 2 if overshoot else 1
    if len(events) != wanted:
        raise MeasureError(f"{len(events)} load steps found, {wanted} expected")
    bounds = [event - GUARD for event in events] + [float(time[-1])]
    figures, settles = {}, []
    for number, kind in enumerate(["undershoot", "overshoot"][:wanted]):
        start, stop = events[number], bounds[number + 1]
        if not ready(time, vout, vref, vg, start):
            break
        level = mean(time, vout, start - READY_TIME, start - GUARD)
        settle = settle_time(time, vout, vref, SETTLE_BAND, start, stop)
        until = stop if settle is None else start + settle
        until = max(until, start + 50e-9)
        if kind == "undershoot":
            figures["undershoot_mv"] = 1e3 * (level - peak(time, vout, start, until, lowest=True))
        else:
            figures["overshoot_mv"] = 1e3 * (peak(time, vout, start, until, lowest=False) - level)
        settles.append(settle)
    else:
        if all(settle is not None for settle in settles):
            figures["settle_us"] = 1e6 * max(settles)
        figures["static_error_mv"] = static_error(time, vout, vref, plateaus(time, setting, events, tail))
        # plateaus that end at a step were checked before it, but the run's last one was not
        judged = loaded_plateaus(time, setting, events, tail)
        full = [(start, stop) for start, stop, load in judged if load > STATIC_LOAD + 1e-6]
        last = judged[-1][2] <= STATIC_LOAD + 1e-6 or ready(time, vout, vref, vg, judged[-1][1] + GUARD)
        if full and last:
            figures["full_load_error_mv"] = static_error(time, vout, vref, full)
    return figures


def regulate(waves, vdd, tail):
    """Wake-up from EN, the error at the end of the first plateau when it ends regulating, and the
    static error over every plateau when they all do."""
    time, vout, vref, vg = rails(waves, VG)
    setting = column(waves, "v(set)")
    enable = edge(waves, "v(en)", vdd / 2, rising=True)
    events = [t for t in steps(time, setting) if t > enable]
    events += [float(t) for t in crossings(time, column(waves, "v(speed)"), vdd / 2, rising=False)]
    events = sorted(events)
    if not events:
        raise MeasureError("no load step or speed change after EN")
    figures = {}
    wake = settle_time(time, vout, vref, WAKE_BAND, enable, events[0] - GUARD)
    if wake is None:
        warn(f"VOUT not within {1e3 * WAKE_BAND:.0f} mV of VREF before the first event")
        return figures
    figures["wake_us"] = 1e6 * wake
    settled = [ready(time, vout, vref, vg, event) for event in events]
    if settled[0]:
        figures["error_mv"] = 1e3 * abs(worst_error(time, vout, vref, events[0] - tail, events[0] - GUARD))
    if all(settled):
        figures["static_error_mv"] = static_error(time, vout, vref, plateaus(time, setting, events, tail))
    return figures


def wake_again(waves, vdd):
    """Re-wake after EN was low: from the second EN rise to VOUT within 20 mV of VREF, taken only
    when VOUT was regulating as EN fell."""
    time, vout, vref, vg = rails(waves, VG)
    fall = edge(waves, "v(en)", vdd / 2, rising=False)
    enable = edge(waves, "v(en)", vdd / 2, rising=True, index=1)
    if not ready(time, vout, vref, vg, fall):
        return {}
    wake = settle_time(time, vout, vref, WAKE_BAND, enable, float(time[-1]))
    return {} if wake is None else {"wake_us": 1e6 * wake}


IQ_WINDOW = 10e-6


def quiescent(waves):
    """Supply current from VIN and VREF averaged over the last 10 us, while the loop regulates
    throughout."""
    time, vout, vref, vg = rails(waves, VG)
    supply = -column(waves, "i(vsup)") - column(waves, "i(vrefsup)")
    stop = float(time[-1])
    start = stop - IQ_WINDOW
    if not quiet(time, vout, vref, vg, start, stop):
        return {}
    return {"iq_ua": 1e6 * mean(time, supply, start, stop)}


def speed_toggle(waves, vdd):
    time, vout, vref, vg = rails(waves, VG)
    toggles = crossings(time, column(waves, "v(speed)"), vdd / 2, rising=False)
    if toggles.size == 0:
        raise MeasureError("SPEED never falls")
    first = float(toggles[0])
    if not ready(time, vout, vref, vg, first):
        return {}
    fires = 0
    for line in range(4):
        name = f"v(xdut.xblocks.firen{line})"
        trace = column(waves, name)
        mask = time >= first
        fires += crossings(time[mask], trace[mask], 0.5 * float(np.max(trace)), rising=False).size
    return {"fires": fires, "error_mv": 1e3 * abs(worst_error(time, vout, vref, first, float(time[-1])))}


# the static error is judged over the last 2 us of a fast-mode plateau and 4 us of a slow one
FAST_TAIL = 2e-6
SLOW_TAIL = 4e-6

# step_open's DUT is the block level, one hierarchy step up
OPEN_VG = "v(xdut.vg)"


def undershoot_only(figures):
    return {name: value for name, value in figures.items() if name == "undershoot_mv"}


BENCHES = {
    "regulate": lambda waves, vdd: regulate(waves, vdd, FAST_TAIL),
    "step_fast": lambda waves, vdd: step_response(waves, overshoot=True, tail=FAST_TAIL),
    "step_slow": lambda waves, vdd: step_response(waves, overshoot=False, tail=SLOW_TAIL),
    "step_open": lambda waves, vdd: undershoot_only(
        step_response(waves, overshoot=False, tail=FAST_TAIL, gate=OPEN_VG)),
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
