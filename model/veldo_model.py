"""Behavioural model of the VELDO loop, its parameters from block runs at one corner."""

import math
from dataclasses import dataclass, field

import numpy as np

# controller, as in the RTL
FINE_UNITS = 8
LOW_UNITS = 4
LOW_WEIGHT = 8
LOW_SPAN = FINE_UNITS + LOW_UNITS * LOW_WEIGHT
STEP_LIMIT = 8
FIRE_LINES = 4
CLOCK_PERIOD = 250e-9

# window ladder: sixteen equal units a side, tap at 15/16
WINDOW_TAP = 15 / 16

# load edge of the benches
LOAD_EDGE = 3e-9

# EN rises at 0.2 us in the benches, and the reset synchroniser lets the loop go two falling clock
# edges later; the first comparator clock follows at 1 us
RELEASE = 1e-6


class ModelError(Exception):
    pass


# unit current

@dataclass
class UnitTable:
    """Current of one LSB finger against its gate voltage and VOUT, drain on VIN."""
    gates: np.ndarray
    vouts: np.ndarray
    current: np.ndarray          # [gate, vout], amperes

    def __call__(self, gate, vout):
        gate = float(np.clip(gate, self.gates[0], self.gates[-1]))
        vout = float(np.clip(vout, self.vouts[0], self.vouts[-1]))
        i = min(int(np.searchsorted(self.gates, gate, side="right")) - 1, len(self.gates) - 2)
        j = min(int(np.searchsorted(self.vouts, vout, side="right")) - 1, len(self.vouts) - 2)
        u = (gate - self.gates[i]) / (self.gates[i + 1] - self.gates[i])
        v = (vout - self.vouts[j]) / (self.vouts[j + 1] - self.vouts[j])
        c = self.current
        return float((1 - u) * (1 - v) * c[i, j] + u * (1 - v) * c[i + 1, j]
                     + (1 - u) * v * c[i, j + 1] + u * v * c[i + 1, j + 1])

    def slope(self, gate, vout, delta=1e-3):
        """dI/dVOUT of one LSB (negative for a follower)."""
        return (self(gate, vout + delta) - self(gate, vout - delta)) / (2 * delta)


def table_from_sweep(vout, current, gate):
    """A unit table from the flat columns of a nested DC sweep (VOUT inner, gate outer)."""
    vout, current, gate = (np.asarray(column, dtype=float) for column in (vout, current, gate))
    if not (vout.size == current.size == gate.size) or vout.size < 4:
        raise ModelError("unit sweep: columns of unequal length or too short")
    if not np.all(np.isfinite(current)):
        raise ModelError("unit sweep: a current is not finite")
    vouts = np.unique(vout)
    gates = np.unique(gate)
    if vouts.size * gates.size != vout.size:
        raise ModelError(f"unit sweep: {vout.size} points are no grid of {gates.size} x {vouts.size}")
    grid = np.empty((gates.size, vouts.size))
    grid[np.searchsorted(gates, gate), np.searchsorted(vouts, vout)] = current
    return UnitTable(gates, vouts, grid)


def settled_vout(table, units, gate, load, low=0.2, high=None):
    """VOUT at which `units` LSB at gate voltage `gate` carry `load`, by bisection."""
    high = table.vouts[-1] if high is None else high
    if units <= 0 or units * table(gate, low) < load:
        return low
    for _ in range(60):
        middle = 0.5 * (low + high)
        if units * table(gate, middle) > load:
            low = middle
        else:
            high = middle
    return 0.5 * (low + high)


def lsb_step(table, units, gate, load):
    """VOUT step of one more LSB at a steady load."""
    return settled_vout(table, units + 1, gate, load) - settled_vout(table, units, gate, load)


def static_bound(table, gate, vref, load, offset, hysteresis):
    """Worst |VOUT - VREF| of a limit cycle one LSB wide about the comparator's threshold: the LSB
    step at that load, plus the offset and half the hysteresis."""
    units = max(1, round(load / table(gate, vref)))
    return lsb_step(table, units, gate, load) + abs(offset) + abs(hysteresis) / 2


# VOUT node

def node_step(vout, dt, capacitance, current, conductance):
    """One backward-Euler step of C dV/dt = I(V), linearised about V: I(V + dV) = I + G dV with
    G = dI/dV (negative for followers), so the step stays stable at any dt."""
    return vout + dt * current / (capacitance - dt * conductance)


def load_current(time, before, after, start, vout=1.0):
    """The benches' load: a 3 ns edge, and like the logic it stands for it gives up its current
    below 0.2 V."""
    if time <= start:
        setting = before
    elif time >= start + LOAD_EDGE:
        setting = after
    else:
        setting = before + (after - before) * (time - start) / LOAD_EDGE
    return setting * min(1.0, max(0.0, vout / 0.2))


# NAP

def calibration_dip(time):
    """Dip of the 100 pF node under a 5 mA load edge of 3 ns with no response: a parabola to
    75 mV at 3 ns, then 50 mV/ns. The NAP run forces VOUT along it."""
    time = np.asarray(time, dtype=float)
    rate = 50e6
    return np.where(time < LOAD_EDGE, rate * np.clip(time, 0, None) ** 2 / (2 * LOAD_EDGE),
                    rate * (time - LOAD_EDGE / 2))


def trip_charge(trip, fire_time, dip=calibration_dip, points=2001):
    """Integrated excess of a dip over a trip point (V s), from time zero until the fire line fell."""
    time = np.linspace(0, fire_time, points)
    return float(np.trapezoid(np.clip(dip(time) - trip, 0, None), time))


def high_pass_time(drop, trip, ramp_time, alpha):
    """Time constant of C_C with R_B from the slow ramp: the sense node followed a ramp of rate
    trip / ramp_time for ramp_time and fell by drop, which is alpha r tau (1 - exp(-T / tau))."""
    if ramp_time <= 0 or trip <= 0 or alpha <= 0:
        raise ModelError("slow ramp: no trip time, trip or coupling")
    ratio = drop / (alpha * trip)
    if ratio >= 1:
        return math.inf
    if ratio <= 0:
        raise ModelError("slow ramp: the sense node did not follow VOUT")
    low, high = 1e-6, 1e6
    for _ in range(200):
        middle = math.sqrt(low * high)
        if (1 - math.exp(-middle)) / middle > ratio:
            low = middle
        else:
            high = middle
    return ramp_time / math.sqrt(low * high)


@dataclass
class NapParameters:
    """Trip points referred to VOUT, the integrated excess at which each sense gate fired on the
    calibrating dip, the coupling's time constant, and the gate and VG waveforms after a fire line
    falls (time from the fall, gate as a share of VG, VG's dip)."""
    trips: tuple                 # V of dip below the armed level, sense gates 0 and 1
    charges: tuple               # V s
    high_pass: float = math.inf  # s, R_B C_C
    recovery: float = math.inf   # s, the gate rail's 63 % recovery after a burst
    drive_time: np.ndarray = field(default_factory=lambda: np.array([0.0, 1e-9]))
    drive_share: tuple = (np.array([0.0, 1.0]), np.array([0.0, 1.0]))
    vg_dip: tuple = (np.array([0.0, 0.0]), np.array([0.0, 0.0]))

    def share(self, gate, since):
        return float(np.interp(since, self.drive_time, self.drive_share[gate], left=0.0))

    def vg_drop(self, gate, since):
        drop = float(np.interp(since, self.drive_time, self.vg_dip[gate], left=0.0))
        beyond = since - self.drive_time[-1]
        return drop * math.exp(-beyond / self.recovery) if beyond > 0 else drop


class SenseGate:
    """Trips when the integral of the dip's excess over the trip point reaches the charge that the
    calibrating dip needed; any return above the trip point discharges it."""

    def __init__(self, trip, charge):
        self.trip, self.charge, self.level = trip, charge, 0.0

    def advance(self, dip, dt):
        excess = dip - self.trip
        self.level = self.level + excess * dt if excess > 0 else 0.0
        return self.level >= self.charge

    def reset(self):
        self.level = 0.0


# controller

class Controller:
    """The fast-mode decision rule of the RTL: the whole count moves by a step that doubles on runs
    (outside the window at once, inside from the third decision), halves at every decision after a
    reversal down to one LSB, and fired NAP units are adopted at the next decision."""

    def __init__(self, weights):
        self.weights = list(weights)
        if len(self.weights) != 16:
            raise ModelError(f"{len(self.weights)} coarse-high weights, 16 expected")
        self.fine, self.low = 0, 0
        self.high = [False] * 16
        self.step_size, self.last_up, self.run_length = 0, True, 0
        self.last_moved, self.searching = False, False
        self.state, self.arm = "disarmed", False

    def count(self, fired=()):
        high = sum(w for w, on, hit in zip(self.weights, self.high, self._fired_mask(fired)) if on or hit)
        return self.fine + LOW_WEIGHT * self.low + high

    def _fired_mask(self, fired_lines):
        return [(not on) and (index % FIRE_LINES in fired_lines) for index, on in enumerate(self.high)]

    @staticmethod
    def split_low(count):
        coarse = (count - 1) // LOW_WEIGHT if count > 0 else 0
        coarse = min(coarse, LOW_UNITS)
        return coarse, count - coarse * LOW_WEIGHT

    def decide(self, dec_fine, dec_low, dec_high, fired_lines=()):
        """One valid decision at a falling clock edge. fired_lines holds the fire lines that are low."""
        outside = dec_low or dec_high
        go_up = dec_low if outside else not dec_fine

        same = go_up == self.last_up
        grow = same and self.last_moved and (outside or (self.run_length >= 2 and not self.searching))
        search_next, size_next = self.searching, self.step_size
        run_next = 1 if not same else (3 if self.run_length == 3 else self.run_length + 1)
        if outside and grow:
            search_next = False
            if self.step_size < STEP_LIMIT:
                size_next = self.step_size + 1
        elif not same or self.searching:
            search_next = self.step_size > 1
            if self.step_size != 0:
                size_next = self.step_size - 1
            if self.searching and not search_next:
                run_next = 0
        elif grow and self.step_size < STEP_LIMIT:
            size_next = self.step_size + 1

        fired = self._fired_mask(fired_lines)
        adopted = [on or (self.arm and hit) for on, hit in zip(self.high, fired)]
        adopting = self.arm and any(fired)
        low_total = self.fine + LOW_WEIGHT * self.low
        total = low_total + sum(w for w, on in zip(self.weights, adopted) if on)

        step = 1 << size_next
        if go_up and step > total:
            step = total if total > 0 else 1
        if not go_up and step > total // 2:
            step = total // 2 if total > 1 else 1
        target = low_total + step if go_up else low_total - step

        high_next, switched = list(adopted), False
        if go_up and not adopting:
            for index, weight in enumerate(self.weights):
                if (not high_next[index] and target > LOW_SPAN
                        and (weight - target <= target - LOW_SPAN or (not switched and low_total == LOW_SPAN))):
                    high_next[index], target, switched = True, target - weight, True
        elif not adopting:
            for index in reversed(range(16)):
                weight = self.weights[index]
                if (high_next[index] and target < 0
                        and (target + weight - LOW_SPAN <= -target or (not switched and low_total == 0))):
                    high_next[index], target, switched = False, target + weight, True
        target = min(max(target, 0), LOW_SPAN)
        low_next, fine_next = self.split_low(target)
        moved = switched or target != low_total

        state_next, arm_next = self.state, self.arm
        if self.state == "armed":
            if any(fired):
                state_next = "clearing"
        elif self.state == "clearing":
            state_next, arm_next = "disarmed", False
        elif not outside and (not same or (go_up and self.count() == LOW_SPAN + sum(self.weights))):
            state_next, arm_next = "armed", True

        self.fine, self.low, self.high = fine_next, low_next, high_next
        self.step_size, self.last_up, self.run_length = size_next, go_up, run_next
        self.last_moved, self.searching = moved, search_next
        self.state, self.arm = state_next, arm_next


# comparators

@dataclass
class ComparatorParameters:
    offset: float = 0.0          # V, input-referred: the fine comparator goes high above VREF - offset
    hysteresis: float = 0.0      # V between the rising and falling thresholds
    decide: float = 7e-9         # s from the comparator clock to valid
    integrate: float = 6e-9      # s of the first stage's integration
    clock_delay: float = 1e-9    # s from the CLK pin's edge to the comparator clock


class Comparators:
    def __init__(self, parameters, vref):
        self.p, self.vref, self.fine_high = parameters, vref, False

    def sample(self, vout):
        if self.p.decide >= CLOCK_PERIOD / 2:
            return None
        shift = -self.p.hysteresis / 2 if self.fine_high else self.p.hysteresis / 2
        self.fine_high = vout - self.vref > -self.p.offset + shift
        low = self.vref * WINDOW_TAP > vout
        high = vout * WINDOW_TAP > self.vref
        return self.fine_high, low, high


# whole loop

@dataclass
class LoopParameters:
    unit: UnitTable
    weights: tuple
    vg: float                    # V, the gate rail's settled level
    vref: float
    capacitance: float           # F at VOUT: load, the array's own, C_C's bottom plate
    nap: NapParameters
    comparators: ComparatorParameters
    disarmed_drop: float = 0.0   # V that VG sags by while the NAP is disarmed


@dataclass
class Trace:
    time: np.ndarray
    vout: np.ndarray
    fires: list
    step_time: float
    armed_level: float = math.nan


def simulate(p, load_before, load_after, step_time, stop, start_vout=None, fine_dt=10e-12,
             coarse_dt=1e-9, fine_window=40e-9):
    """VOUT from reset of the controller at time zero, with a load step at step_time."""
    control = Controller(p.weights)
    comparators = Comparators(p.comparators, p.vref)
    gates = [SenseGate(p.nap.trips[k], p.nap.charges[k]) for k in range(2)]
    fire_time = [None, None]
    vg_events = []
    disarm_sag = p.disarmed_drop
    armed_level = None
    armed_at_step = None
    pending = None
    vout = p.vref if start_vout is None else start_vout
    time, fires = 0.0, []
    times, values = [0.0], [vout]
    edge = p.comparators.clock_delay
    sample_at = edge + p.comparators.integrate / 2
    fall_at = edge + CLOCK_PERIOD / 2

    while time < stop:
        near_step = step_time - 1e-9 <= time <= step_time + fine_window
        firing = any(t is not None and time - t < 5e-9 for t in fire_time)
        dt = fine_dt if (near_step or firing) else coarse_dt
        dt = min(dt, max(min(sample_at, fall_at) - time, 1e-13))

        sag_target = 0.0 if control.arm else p.disarmed_drop
        disarm_sag += (sag_target - disarm_sag) * min(1.0, dt / p.nap.recovery)
        vg = p.vg - disarm_sag - sum(p.nap.vg_drop(k, time - fired_at) for k, fired_at in vg_events)
        current, conductance = 0.0, 0.0
        units = control.count()
        if units:
            current += units * p.unit(vg, vout)
            conductance += units * p.unit.slope(vg, vout)
        for k in range(2):
            if fire_time[k] is None:
                continue
            lines = (2 * k, 2 * k + 1)
            fired = sum(w for index, (w, on) in enumerate(zip(p.weights, control.high))
                        if not on and index % FIRE_LINES in lines)
            if fired:
                gate = p.nap.share(k, time - fire_time[k]) * vg
                current += fired * p.unit(gate, vout)
                conductance += fired * p.unit.slope(gate, vout)
        current -= load_current(time + dt, load_before, load_after, step_time, vout)
        vout = node_step(vout, dt, p.capacitance, current, conductance)
        if armed_at_step is None and time >= step_time:
            armed_at_step = armed_level if armed_level is not None else math.nan
        time += dt
        times.append(time)
        values.append(vout)

        if control.arm:
            if armed_level is None:
                armed_level = vout
            elif math.isfinite(p.nap.high_pass):
                armed_level += (vout - armed_level) * dt / p.nap.high_pass
            for k in range(2):
                if fire_time[k] is None and gates[k].advance(armed_level - vout, dt):
                    fire_time[k] = time
                    fires.append((k, time))
                    vg_events.append((k, time))
        else:
            armed_level = None
            for k in range(2):
                gates[k].reset()
            fire_time = [None, None]

        if time >= sample_at - 1e-15:
            pending = comparators.sample(vout) if time > RELEASE else None
            sample_at += CLOCK_PERIOD
        if time >= fall_at - 1e-15:
            if pending is not None:
                lines = tuple(line for k in range(2) if fire_time[k] is not None for line in (2 * k, 2 * k + 1))
                control.decide(*pending, fired_lines=lines)
            pending = None
            fall_at += CLOCK_PERIOD

    return Trace(np.array(times), np.array(values), fires, step_time, armed_at_step)


def resample(trace, interval):
    """The trace on a uniform output grid, as ngspice's interpolated output writes it."""
    time = np.arange(0.0, trace.time[-1], interval)
    return Trace(time, np.interp(time, trace.time, trace.vout), trace.fires, trace.step_time, trace.armed_level)


def undershoot(trace):
    """From the mean VOUT over the microsecond before the step to the lowest VOUT after it."""
    time, vout = trace.time, trace.vout
    before = (time >= trace.step_time - 1e-6) & (time < trace.step_time)
    if np.count_nonzero(before) < 2:
        raise ModelError("no samples before the step")
    level = float(np.trapezoid(vout[before], time[before]) / (time[before][-1] - time[before][0]))
    after = time >= trace.step_time
    lowest = float(np.min(vout[after]))
    return level - lowest, level


def settle_time(trace, vref, start, stop, band=0.025):
    """Time from start until VOUT is within band of VREF and stays there until stop; None when it
    is outside the band at stop."""
    mask = (trace.time >= start) & (trace.time <= stop)
    if np.count_nonzero(mask) < 2:
        raise ModelError("no samples to settle in")
    time, error = trace.time[mask], np.abs(trace.vout[mask] - vref)
    outside = np.nonzero(error > band)[0]
    if outside.size == 0:
        return 0.0
    if outside[-1] == time.size - 1:
        return None
    return float(time[outside[-1] + 1] - start)


def static_error(trace, vref, start, stop):
    """Worst |VOUT - VREF| and peak-to-peak ripple from start to stop."""
    mask = (trace.time >= start) & (trace.time <= stop)
    if np.count_nonzero(mask) < 2:
        raise ModelError("no samples in the static window")
    window = trace.vout[mask]
    return float(np.max(np.abs(window - vref))), float(np.ptp(window))


# comparator noise

def integrated_noise(frequency, input_density, output_density, integrate):
    """Input-referred rms noise of an integrating first stage: the output noise weighted by the
    integration window's sinc^2 and referred to the input by the lowest frequency's gain."""
    frequency, input_density, output_density = (np.asarray(x, dtype=float) for x in
                                                (frequency, input_density, output_density))
    if frequency.size < 2 or np.any(np.diff(frequency) <= 0):
        raise ModelError("noise spectrum: frequencies not rising")
    if np.any(input_density <= 0) or np.any(output_density <= 0):
        raise ModelError("noise spectrum: a density is not positive")
    gain = output_density[0] / input_density[0]
    weight = np.sinc(frequency * integrate) ** 2
    variance = np.trapezoid(output_density ** 2 * weight, frequency) / gain ** 2
    return math.sqrt(variance)


def thresholds(inputs, outputs, high):
    """Input levels at which a clocked comparator's output changes, sampled once a period: the
    mean of the inputs at the two decisions around each change, rising and falling apart."""
    rising, falling = [], []
    for k in range(1, len(outputs)):
        was, now = outputs[k - 1] > high, outputs[k] > high
        if now != was:
            level = 0.5 * (inputs[k - 1] + inputs[k])
            (rising if now else falling).append(level)
    return rising, falling
