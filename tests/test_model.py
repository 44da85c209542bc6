import math
import os
import sys

import numpy as np
import pytest

HERE = os.path.dirname(__file__)
sys.path.insert(0, os.path.join(HERE, "..", "model"))
import bench  # noqa: E402
import spice  # noqa: E402
import veldo_model as vm  # noqa: E402

CASES = os.path.join(HERE, "cases")
WEIGHTS = (43, 46, 50, 54, 59, 63, 68, 74, 80, 87, 94, 101, 110, 119, 128, 139)


# square-law follower: I = K (gate - vout - VT)^2 above threshold
K = 50e-6
VT = 0.4


def square_law_table():
    gates = np.arange(0.0, 2.0001, 0.01)
    vouts = np.arange(0.3, 0.9501, 0.005)
    grid_gate, grid_vout = np.meshgrid(gates, vouts, indexing="ij")
    current = K * np.clip(grid_gate - grid_vout - VT, 0, None) ** 2
    return vm.UnitTable(gates, vouts, current)


# unit current

def test_table_from_sweep_known_grid():
    gates = np.array([1.0, 1.2, 1.4])
    vouts = np.array([0.5, 0.6, 0.7, 0.8])
    vout = np.tile(vouts, gates.size)
    gate = np.repeat(gates, vouts.size)
    table = vm.table_from_sweep(vout, 1e-6 * (10 * gate - vout), gate)
    assert table(1.2, 0.6) == pytest.approx(1e-6 * (12 - 0.6))
    assert table(1.3, 0.65) == pytest.approx(1e-6 * (13 - 0.65))
    # the current falls as VOUT rises, so the slope is negative
    assert table.slope(1.2, 0.65) == pytest.approx(-1e-6, rel=1e-6)


def test_table_from_sweep_refuses_garbled():
    with pytest.raises(vm.ModelError):
        vm.table_from_sweep([0.5, 0.6, 0.7], [1e-6, 2e-6], [1.0, 1.0, 1.0])
    with pytest.raises(vm.ModelError):
        vm.table_from_sweep([0.5, 0.6, 0.5, 0.6], [1e-6, float("nan"), 1e-6, 1e-6], [1.0, 1.0, 1.2, 1.2])
    with pytest.raises(vm.ModelError):
        vm.table_from_sweep([0.5, 0.6, 0.7, 0.5, 0.6], [1e-6] * 5, [1.0, 1.0, 1.0, 1.2, 1.2])


def test_settled_vout_square_law():
    table = square_law_table()
    # 40 units at gate 1.4 V carrying 0.2 mA: overdrive sqrt(0.2m / (40 K)) = 0.316 V
    expected = 1.4 - VT - math.sqrt(0.2e-3 / (40 * K))
    assert vm.settled_vout(table, 40, 1.4, 0.2e-3) == pytest.approx(expected, abs=1e-3)


def test_lsb_step_square_law():
    table = square_law_table()
    expected = math.sqrt(0.2e-3 / (40 * K)) - math.sqrt(0.2e-3 / (41 * K))
    step = vm.lsb_step(table, 40, 1.4, 0.2e-3)
    assert step > 0
    assert step == pytest.approx(expected, rel=0.05)


def test_static_bound_adds_offset_and_half_hysteresis():
    table = square_law_table()
    step = vm.lsb_step(table, 40, 1.4, 40 * table(1.4, 0.7))
    bound = vm.static_bound(table, 1.4, 0.7, 40 * table(1.4, 0.7), -2e-3, 1e-3)
    assert bound == pytest.approx(step + 2.5e-3, rel=1e-6)


# VOUT node

def test_rc_discharge_time_constant():
    # 1 kOhm and 100 pF from 1 V, one time constant in 1,000 steps
    vout = 1.0
    for _ in range(1000):
        vout = vm.node_step(vout, 0.1e-9, 100e-12, -vout / 1e3, -1 / 1e3)
    assert vout == pytest.approx(math.exp(-1), rel=2e-3)


def test_constant_current_slope():
    # 5 mA out of 100 pF: 50 mV/ns, down
    vout = 0.7
    for _ in range(10):
        vout = vm.node_step(vout, 0.1e-9, 100e-12, -5e-3, 0.0)
    assert vout == pytest.approx(0.7 - 0.05, abs=1e-9)


def test_load_edge_and_floor():
    assert vm.load_current(0.0, 0.2e-3, 5.2e-3, 1e-9) == pytest.approx(0.2e-3)
    assert vm.load_current(2.5e-9, 0.2e-3, 5.2e-3, 1e-9) == pytest.approx(2.7e-3)
    assert vm.load_current(10e-9, 0.2e-3, 5.2e-3, 1e-9) == pytest.approx(5.2e-3)
    assert vm.load_current(10e-9, 0.2e-3, 5.2e-3, 1e-9, vout=0.1) == pytest.approx(2.6e-3)


# NAP

def test_sense_gate_on_a_ramp():
    # 50 mV/ns past a 50 mV trip: the excess integrates to rate t^2 / 2
    rate, trip, charge = 50e6, 0.05, 100e-12
    gate = vm.SenseGate(trip, charge)
    dt, time = 1e-12, 0.0
    while not gate.advance(rate * time, dt):
        time += dt
    assert time == pytest.approx(trip / rate + math.sqrt(2 * charge / rate), abs=5e-12)


def test_sense_gate_discharges_on_return():
    gate = vm.SenseGate(0.05, 1e-12)
    assert not gate.advance(0.06, 50e-12)
    assert not gate.advance(0.04, 1e-12)
    assert not gate.advance(0.06, 50e-12)
    assert gate.advance(0.06, 60e-12)


def test_trip_charge_parabola():
    # with no trip point, the dip's integral over its 3 ns parabola: 50 mV/ns x t^3 / (3 x 6 ns)
    assert vm.trip_charge(0.0, 3e-9) == pytest.approx(50e6 * (3e-9) ** 3 / (6 * 3e-9), rel=1e-4)
    assert vm.trip_charge(0.2, 3e-9) == 0.0


def test_high_pass_time_known():
    tau, ramp_time, rate = 50e-6, 1e-6, 50e3
    trip = rate * ramp_time
    drop = 0.9 * rate * tau * (1 - math.exp(-ramp_time / tau))
    assert vm.high_pass_time(drop, trip, ramp_time, 0.9) == pytest.approx(tau, rel=1e-3)
    with pytest.raises(vm.ModelError):
        vm.high_pass_time(-0.01, trip, ramp_time, 0.9)


# controller

def run(control, decisions, fired=()):
    counts = []
    for fine, low, high in decisions:
        control.decide(fine, low, high, fired)
        counts.append(control.count())
    return counts


def test_controller_inside_window_sequence():
    # worked by hand from the RTL: doubling from the third decision of a run, halving after a reversal
    control = vm.Controller(WEIGHTS)
    up, down = (False, False, False), (True, False, False)
    counts = run(control, [up, up, up, up, up, down, down, up])
    assert counts == [1, 2, 4, 8, 16, 12, 10, 11]
    assert (control.low, control.fine) == (1, 3)
    assert control.arm


def test_controller_outside_window_takes_coarse_high():
    control = vm.Controller(WEIGHTS)
    # the step doubles at once outside the window, but never more than doubles the count
    low = (False, True, False)
    counts = run(control, [low] * 7)
    assert counts == [1, 2, 4, 8, 16, 32, 64]
    assert control.high[0] and not any(control.high[1:])
    assert (control.low, control.fine) == (2, 5)
    assert not control.arm


def test_controller_high_window_steps_down():
    control = vm.Controller(WEIGHTS)
    run(control, [(False, True, False)] * 7)
    counts = run(control, [(True, False, True)] * 2)
    assert counts[0] < 64 and counts[1] < counts[0]


def test_controller_adopts_fired_units_then_disarms():
    control = vm.Controller(WEIGHTS)
    run(control, [(False, False, False)] * 3)
    assert not control.arm and control.count() == 4
    # arms at the first reversal inside the window
    control.decide(True, False, False)
    assert control.arm
    control.decide(False, False, False, fired_lines=(0, 1))
    assert [i for i, on in enumerate(control.high) if on] == [0, 1, 4, 5, 8, 9, 12, 13]
    assert control.state == "clearing" and control.arm
    control.decide(True, False, False)
    assert control.state == "disarmed" and not control.arm


def test_controller_needs_sixteen_weights():
    with pytest.raises(vm.ModelError):
        vm.Controller(WEIGHTS[:15])


# comparators

def test_thresholds_and_hysteresis():
    # a comparator that goes high above +1.05 mV and low below -1.05 mV, on a triangle of 0.1 mV steps
    inputs = np.concatenate([np.arange(-3, 3.01, 0.1), np.arange(3, -3.01, -0.1)]) * 1e-3
    outputs, state = [], False
    for value in inputs:
        state = value > 1.05e-3 if not state else value > -1.05e-3
        outputs.append(1.6 if state else 0.0)
    rising, falling = vm.thresholds(inputs, outputs, 0.8)
    assert np.mean(rising) == pytest.approx(1.05e-3, abs=1e-5)
    assert np.mean(falling) == pytest.approx(-1.05e-3, abs=1e-5)


def test_comparator_offset_and_hysteresis_sign():
    sample = vm.Comparators(vm.ComparatorParameters(offset=2e-3, hysteresis=0.0), 0.7)
    assert sample.sample(0.6985)[0]
    assert not sample.sample(0.6975)[0]
    window = vm.Comparators(vm.ComparatorParameters(), 0.7)
    assert window.sample(0.65)[1:] == (True, False)
    assert window.sample(0.75)[1:] == (False, True)
    slow = vm.Comparators(vm.ComparatorParameters(decide=200e-9), 0.7)
    assert slow.sample(0.7) is None


def test_integrated_noise_white():
    # white input noise of 10 nV/rtHz behind a gain of 10: variance S / (2 T)
    frequency = np.logspace(0, 12, 20001)
    integrate = 5e-9
    sigma = vm.integrated_noise(frequency, np.full_like(frequency, 10e-9), np.full_like(frequency, 100e-9),
                                integrate)
    assert sigma == pytest.approx(10e-9 * math.sqrt(1 / (2 * integrate)), rel=0.02)


def test_integrated_noise_refuses_garbled():
    with pytest.raises(vm.ModelError):
        vm.integrated_noise([1e3, 1e2], [1e-8, 1e-8], [1e-7, 1e-7], 5e-9)
    with pytest.raises(vm.ModelError):
        vm.integrated_noise([1e2, 1e3], [0.0, 1e-8], [1e-7, 1e-7], 5e-9)


# figures of a trace

def trace(values, step_time=2e-6):
    time = np.linspace(0, 4e-6, values.size)
    return vm.Trace(time, values, [], step_time)


def test_undershoot_known_dip():
    values = np.full(4001, 0.70)
    values[2500] = 0.55
    dip, level = vm.undershoot(trace(values))
    assert dip == pytest.approx(0.150)
    assert level == pytest.approx(0.70)
    with pytest.raises(vm.ModelError):
        vm.undershoot(trace(values, step_time=0.0))


def test_resample_misses_a_narrow_dip():
    time = np.linspace(0, 4e-6, 400001)
    values = np.full_like(time, 0.70)
    values[(time > 3.0003e-6) & (time < 3.0007e-6)] = 0.50
    fine = vm.Trace(time, values, [], 2e-6)
    assert vm.undershoot(fine)[0] == pytest.approx(0.20)
    assert vm.undershoot(vm.resample(fine, 2e-9))[0] == pytest.approx(0.0, abs=1e-9)
    assert vm.undershoot(vm.resample(fine, 0.1e-9))[0] == pytest.approx(0.20)


def test_settle_time_known():
    time = np.linspace(0, 4e-6, 4001)
    values = np.where(time < 2e-6, 0.70, 0.70 - 0.1 * np.clip(1 - (time - 2e-6) / 1e-6, 0, 1))
    settled = vm.settle_time(vm.Trace(time, values, [], 2e-6), 0.7, 2e-6, 4e-6)
    assert settled == pytest.approx(0.75e-6, abs=2e-9)
    stuck = vm.Trace(time, np.where(time < 2e-6, 0.70, 0.65), [], 2e-6)
    assert vm.settle_time(stuck, 0.7, 2e-6, 4e-6) is None


def test_static_error_worst_either_sign():
    high_first = np.full(4001, 0.70)
    high_first[3000], high_first[3500] = 0.712, 0.695
    low_first = np.full(4001, 0.70)
    low_first[3000], low_first[3500] = 0.705, 0.688
    assert vm.static_error(trace(high_first), 0.7, 2.5e-6, 4e-6) == pytest.approx((0.012, 0.017))
    assert vm.static_error(trace(low_first), 0.7, 2.5e-6, 4e-6) == pytest.approx((0.012, 0.017))


# the loop on a square-law array: an undershoot of the right size, and regulation

def loop_parameters(capacitance=100e-12, trips=(0.05, 0.08)):
    nap = vm.NapParameters(trips=trips, charges=(150e-12, 230e-12), high_pass=60e-6, recovery=0.5e-6,
                           drive_time=np.array([0.0, 0.2e-9, 12e-9]),
                           drive_share=(np.array([0.0, 1.0, 1.0]), np.array([0.0, 1.0, 1.0])),
                           vg_dip=(np.zeros(3), np.zeros(3)))
    return vm.LoopParameters(unit=square_law_table(), weights=WEIGHTS, vg=1.4, vref=0.7,
                             capacitance=capacitance, nap=nap, comparators=vm.ComparatorParameters())


def test_loop_regulates_and_dips():
    # the decision rule alone regulates, with the NAP out of reach
    steady = vm.simulate(loop_parameters(trips=(1.0, 1.0)), 1e-3, 1e-3, 20e-6, 8e-6)
    error, ripple = vm.static_error(steady, 0.7, 6e-6, 8e-6)
    assert error < 0.02 and ripple < 0.02
    step = vm.simulate(loop_parameters(), 0.2e-3, 5.2e-3, 6e-6, 6.5e-6)
    dip, _ = vm.undershoot(step)
    after = [k for k, fired_at in step.fires if fired_at > 6e-6]
    assert after and after[0] == 0
    assert 0.06 < dip < 0.3


def test_loop_dip_grows_with_less_capacitance():
    large = vm.undershoot(vm.simulate(loop_parameters(200e-12), 0.2e-3, 5.2e-3, 6e-6, 6.3e-6))[0]
    small = vm.undershoot(vm.simulate(loop_parameters(50e-12), 0.2e-3, 5.2e-3, 6e-6, 6.3e-6))[0]
    assert small > large


# block-run plumbing

def test_read_columns_garbled(tmp_path):
    with pytest.raises(spice.SimulationError):
        bench.read_columns(os.path.join(CASES, "model_columns_garbled.txt"))
    with pytest.raises(spice.SimulationError):
        bench.read_columns(os.path.join(CASES, "model_columns_nan.txt"))
    with pytest.raises(spice.SimulationError):
        bench.read_columns(str(tmp_path / "missing.txt"))


def test_parse_figures_and_errors():
    log = "c_out_pf = 1.35\nnoise = 2e-3\nnote: something\n"
    assert spice.parse("deck", 0, log) == {"c_out_pf": 1.35, "noise": 2e-3}
    with pytest.raises(spice.SimulationError):
        spice.parse("deck", 1, log)
    with pytest.raises(spice.SimulationError):
        spice.parse("deck", 0, log + "Error: no such vector v(x)\n")
    with pytest.raises(spice.SimulationError):
        spice.need({"a": 1.0, "b": float("nan")}, "deck", ["a", "b"])
    with pytest.raises(spice.SimulationError):
        spice.need({"a": 1.0}, "deck", ["a", "c"])


def test_expand_drops_leaves_and_inlines_levels(tmp_path):
    root = tmp_path
    (root / "cells").mkdir()
    (root / "benches").mkdir()
    (root / "cells" / "veldo.spice").write_text(".include cells/core.spice\n.include cells/pump.spice\n.subckt veldo a\n.ends\n")
    (root / "cells" / "core.spice").write_text(".subckt core a\n.ends\n")
    (root / "benches" / "deck.sp").write_text("title\n.include cells/veldo.spice\nx1 a veldo\nv1 a 0 $ROOT/x\n")
    lines = spice.expand("benches/deck.sp", str(root), {"cells/pump.spice"})
    text = "".join(lines)
    assert ".subckt core" in text and ".subckt veldo" in text
    assert "pump" not in text and ".include" not in text
    assert f"{root}/x" in text
    (root / "benches" / "bad.sp").write_text("title\n.include cells/other.spice\n")
    with pytest.raises(spice.SimulationError):
        spice.expand("benches/bad.sp", str(root), {"cells/pump.spice"})


def test_environment_missing(monkeypatch):
    monkeypatch.delenv("SIGNOFF_HEADER", raising=False)
    with pytest.raises(spice.SimulationError):
        spice.environment()


# block-run measurements

def test_rising_crossings_and_first_rise():
    time = np.linspace(0, 1e-6, 1001)
    value = np.sin(2 * np.pi * 2e6 * time)
    crossings = bench.rising_crossings(time, value, 0.5)
    assert crossings == pytest.approx([1 / 12 / 2e6, 1 / 12 / 2e6 + 0.5e-6], abs=2e-10)
    assert bench.first_rise(time, value, 0.5, 0.1e-6) == pytest.approx(1 / 12 / 2e6 + 0.5e-6, abs=2e-10)
    with pytest.raises(vm.ModelError):
        bench.first_rise(time, value, 2.0, 0.0)


def comparator_ramp(up, down, integrate=6e-9):
    """A clocked comparator that goes high above `up` and low below `down` (input minus VREF), on
    the ramp of the comparator run: 3 mV under to 3 mV over VREF and back, 10 us each way."""
    time = np.arange(0, 21e-6, 1e-9)
    phase = np.mod(time, 250e-9)
    clock = np.where((phase > 0.2e-9) & (phase < 125e-9), 1.6, 0.0)
    difference = np.interp(time, [0, 1e-6, 1.001e-6, 11e-6, 21e-6], [5e-3, 5e-3, -3e-3, 3e-3, -3e-3])
    output, state = np.zeros_like(time), True
    for edge in np.arange(0, 21e-6, 250e-9):
        level = np.interp(edge + integrate / 2, time, difference)
        state = level > down if state else level > up
        output[time >= edge + 10e-9] = 1.6 if state else 0.0
    return {"time": time, "v(clk)": clock, "v(inp)": 0.7 + difference, "v(vref)": np.full_like(time, 0.7),
            "v(out)": output}


def test_ramp_thresholds_offset_and_hysteresis():
    offset, hysteresis = bench.ramp_thresholds(comparator_ramp(1.0e-3, -0.6e-3), 6e-9)
    assert offset == pytest.approx(-0.2e-3, abs=0.1e-3)
    assert hysteresis == pytest.approx(1.6e-3, abs=0.2e-3)
    offset, hysteresis = bench.ramp_thresholds(comparator_ramp(0.6e-3, -1.0e-3), 6e-9)
    assert offset == pytest.approx(0.2e-3, abs=0.1e-3)
    assert hysteresis == pytest.approx(1.6e-3, abs=0.2e-3)


def test_ramp_thresholds_refuses_a_stuck_output():
    ramp = comparator_ramp(1.0e-3, -0.6e-3)
    ramp["v(out)"] = np.zeros_like(ramp["time"])
    ramp["v(out)"][0] = 1.6
    with pytest.raises(vm.ModelError):
        bench.ramp_thresholds(ramp, 6e-9)
