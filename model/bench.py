#!/usr/bin/env python3
"""Model bench: block runs, the model's predictions and, at typical, the transistor step beside them."""

import os
import sys

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", "benches"))

import spice  # noqa: E402
import veldo_model as vm  # noqa: E402

WEIGHTS = "sizing/weights.txt"
# C_C's bottom plate on VOUT, the estimate of the top level's wiring
C_C_BOTTOM = 1.5e-12

# the controller's output bridge drives the comparator clock with 200 ps edges
BRIDGE_HALF_EDGE = 0.1e-9

# start of the forced dip in the NAP run
DIP_START = 5e-6
SECOND_GROUP_LEAD = 0.3e-9

# The step bench writes every time point of the simulator, and its undershoot is the lowest of
# them. The model's whole dip is compared with it, and the model's dip on a 0.25 ns grid is
# printed beside it.
OUTPUT_GRID = 0.25e-9

STEP_TIME = 8e-6
STEP_END = 16e-6
LOAD_LOW = 0.2e-3
LOAD_HIGH = 5.2e-3
STATIC_LOADS = (0.2e-3, 1e-3, 2.5e-3, 5e-3)
STATIC_RUN = 20e-6
STATIC_TAIL = 2e-6


def read_columns(path):
    if not os.path.isfile(path):
        raise spice.SimulationError(f"no file {path}")
    with open(path) as handle:
        header = handle.readline().split()
        try:
            data = np.loadtxt(handle, ndmin=2)
        except ValueError as error:
            raise spice.SimulationError(f"{path}: {error}")
    if data.shape[0] < 2 or data.shape[1] != len(header):
        raise spice.SimulationError(f"{path}: {data.shape[0]} rows of {data.shape[1]} columns under {len(header)} names")
    if not np.all(np.isfinite(data)):
        raise spice.SimulationError(f"{path}: a value is not finite")
    return {name.lower(): data[:, index] for index, name in enumerate(header)}


def read_weights(root):
    with open(os.path.join(root, WEIGHTS)) as handle:
        weights = [int(line) for line in handle if line.strip() and not line.startswith("#")]
    if len(weights) != 16:
        raise vm.ModelError(f"{WEIGHTS}: {len(weights)} weights, 16 expected")
    return tuple(weights)


# block runs

def unit_block(folder):
    figures = spice.run("benches/model_unit.sp", "model_unit")
    c_out, c_load = spice.need(figures, "model_unit", ["c_out_pf", "c_load_pf"])
    sweep = read_columns(os.path.join(folder, "model_unit", "unit_iv.txt"))
    table = vm.table_from_sweep(sweep["v-sweep"], sweep["i(vout_pin)"], sweep["v(gate)"])
    return table, c_out * 1e-12, c_load * 1e-12


def rails_block():
    figures = spice.run("benches/model_rails.sp", "model_rails")
    names = ["vcp_v", "vg_rail_v", "pump_kohm", "rail_kohm", "burst_dip_mv", "recovery_us", "disarmed_drop_mv"]
    return dict(zip(names, spice.need(figures, "model_rails", names)))


def nap_block(folder, recovery):
    names = ["trip0_mv", "trip1_mv", "fire_delay0_ns", "fire_delay1_ns", "c0", "h0", "h1", "vg_v", "alpha",
             "sense_drop0_mv", "ramp_time0_us"]
    figures = dict(zip(names, spice.need(spice.run("benches/model_nap.sp", "model_nap"), "model_nap", names)))
    drive = read_columns(os.path.join(folder, "model_nap", "drive.txt"))
    nap = drive_templates(drive, figures, recovery)
    figures["trip_to_1ma_ns"] = 1e9 * (first_rise(drive["time"], drive["i(vmeter0)"], 1e-3, figures["c0"])
                                       - figures["c0"])
    return nap, figures


def first_rise(time, value, level, after):
    """First time after `after` at which value rises through level, interpolated."""
    index = np.nonzero((time[:-1] >= after) & (value[:-1] < level) & (value[1:] >= level))[0]
    if index.size == 0:
        raise vm.ModelError(f"never rises through {level:g} after {after:g} s")
    k = index[0]
    return float(time[k] + (level - value[k]) * (time[k + 1] - time[k]) / (value[k + 1] - value[k]))


def drive_templates(drive, figures, recovery):
    """Gate share and VG dip after each fire line's fall, from the forced-dip copy."""
    time, vg = drive["time"], drive["v(vgf)"]
    fall = (figures["h0"], figures["h1"])
    if not fall[0] < fall[1]:
        raise vm.ModelError("the deeper sense gate fired first")
    span = np.arange(-0.5e-9, 12e-9, 10e-12)
    shares = []
    vg_before = float(np.interp(fall[0] - 1e-9, time, vg))
    # the first group's dip ends just before the second group's gates start to draw
    first_dip = vg_before - np.interp(np.minimum(fall[0] + span, fall[1] - SECOND_GROUP_LEAD), time, vg)
    for k, column in enumerate(("v(ghf0)", "v(ghf2)")):
        at = fall[k] + span
        shares.append(np.clip(np.interp(at, time, drive[column]) / np.interp(at, time, vg), 0, 1))
    second_dip = (vg_before - np.interp(fall[1] + span, time, vg)) - first_dip[-1]
    dips = (first_dip, np.maximum(second_dip, 0.0))
    trips = (figures["trip0_mv"] * 1e-3, figures["trip1_mv"] * 1e-3)
    charges = tuple(vm.trip_charge(trips[k], fall[k] - DIP_START) for k in range(2))
    high_pass = vm.high_pass_time(figures["sense_drop0_mv"] * 1e-3, trips[0], figures["ramp_time0_us"] * 1e-6,
                                  figures["alpha"])
    return vm.NapParameters(trips=trips, charges=charges, high_pass=high_pass, recovery=recovery,
                            drive_time=span, drive_share=tuple(shares), vg_dip=dips)


def comparator_block(folder):
    names = ["decide_ns", "integrate_ns", "shift_ns"]
    decide, integrate, shift = spice.need(spice.run("benches/model_comparator.sp", "model_comparator"),
                                          "model_comparator", names)
    ramp = read_columns(os.path.join(folder, "model_comparator", "ramp.txt"))
    offset, hysteresis = ramp_thresholds(ramp, integrate * 1e-9)
    noise = read_columns(os.path.join(folder, "model_comparator", "noise.txt"))
    noise_rms = vm.integrated_noise(noise["frequency"], noise["inoise_spectrum"], noise["onoise_spectrum"],
                                    integrate * 1e-9)
    parameters = vm.ComparatorParameters(offset=offset, hysteresis=hysteresis, decide=decide * 1e-9,
                                         integrate=integrate * 1e-9, clock_delay=shift * 1e-9 + BRIDGE_HALF_EDGE)
    return parameters, noise_rms


def ramp_thresholds(ramp, integrate):
    """Offset and hysteresis from the ramp run: the input at mid-integration of each decision from
    1.25 us on, and the output just before the next clock edge."""
    time, clock, output = ramp["time"], ramp["v(clk)"], ramp["v(out)"]
    difference = ramp["v(inp)"] - ramp["v(vref)"]
    high = 0.5 * float(np.max(clock))
    edges = rising_crossings(time, clock, high)
    edges = edges[edges > 1.25e-6]
    edges = edges[edges + vm.CLOCK_PERIOD - 2e-9 < time[-1]]
    if edges.size < 40:
        raise vm.ModelError(f"ramp run: {edges.size} clock edges")
    inputs = np.interp(edges + integrate / 2, time, difference)
    outputs = np.interp(edges + vm.CLOCK_PERIOD - 2e-9, time, output)
    rising, falling = vm.thresholds(inputs, outputs, 0.5 * float(np.max(output)))
    if not rising or not falling:
        raise vm.ModelError("ramp run: the output did not change both ways")
    up, down = float(np.mean(rising)), float(np.mean(falling))
    return -(up + down) / 2, up - down


def rising_crossings(time, value, level):
    above = value > level
    index = np.nonzero(~above[:-1] & above[1:])[0]
    return time[index] + (level - value[index]) * (time[index + 1] - time[index]) / (value[index + 1] - value[index])


# transistor step at typical

def transistor_step(folder):
    """The step_fast deck on this run's header and netlist, measured as the step bench measures it."""
    import measure
    spice.run("benches/step_fast.sp", "step_fast")
    waves = measure.read_waves(os.path.join(folder, "step_fast", measure.WAVES))
    figures = measure.step_response(waves, overshoot=True, tail=measure.FAST_TAIL)
    if "undershoot_mv" not in figures:
        raise vm.ModelError("the transistor step was not regulating before the step")
    return figures


def block_parameters(folder, vref, root):
    """The loop's parameters from this corner's block runs, and the block figures worth printing."""
    table, c_out, c_load = unit_block(folder)
    rails = rails_block()
    nap, nap_figures = nap_block(folder, rails["recovery_us"] * 1e-6)
    comparators, noise_rms = comparator_block(folder)
    loop = vm.LoopParameters(unit=table, weights=read_weights(root), vg=rails["vg_rail_v"], vref=vref,
                             capacitance=c_load + c_out + C_C_BOTTOM, nap=nap, comparators=comparators,
                             disarmed_drop=rails["disarmed_drop_mv"] * 1e-3)
    i_lsb = table(rails["vg_rail_v"], vref)
    figures = {
        "i_lsb_ua": 1e6 * i_lsb,
        "i_over_g_mv": -1e3 * i_lsb / table.slope(rails["vg_rail_v"], vref),
        "vg_v": rails["vg_rail_v"],
        "vcp_v": rails["vcp_v"],
        "pump_kohm": rails["pump_kohm"],
        "rail_kohm": rails["rail_kohm"],
        "rail_recovery_us": rails["recovery_us"],
        "vg_disarmed_drop_mv": rails["disarmed_drop_mv"],
        "c_out_pf": 1e12 * c_out,
        "c_load_pf": 1e12 * c_load,
        "trip0_mv": nap_figures["trip0_mv"],
        "trip1_mv": nap_figures["trip1_mv"],
        "fire_delay0_ns": nap_figures["fire_delay0_ns"],
        "fire_delay1_ns": nap_figures["fire_delay1_ns"],
        "nap_trip_to_1ma_ns": nap_figures["trip_to_1ma_ns"],
        "high_pass_us": 1e6 * nap.high_pass,
        "offset_mv": 1e3 * comparators.offset,
        "hysteresis_mv": 1e3 * comparators.hysteresis,
        "decide_ns": 1e9 * comparators.decide,
        "noise_rms_mv": 1e3 * noise_rms,
    }
    return loop, figures


def static_figures(loop, load):
    """Worst |VOUT - VREF| and ripple over the last 2 us of a 20 us run from reset at one load, by
    when the loop has settled from its climb out of reset."""
    run = vm.simulate(loop, load, load, STATIC_RUN + 1, STATIC_RUN)
    return vm.static_error(run, loop.vref, STATIC_RUN - STATIC_TAIL, STATIC_RUN)


def step_figure(loop, low=LOAD_LOW, high=LOAD_HIGH):
    trace = vm.simulate(loop, low, high, STEP_TIME, STEP_END)
    return vm.undershoot(trace)[0], trace


def main():
    root = os.getcwd()
    _, _, folder = spice.environment()
    corner = os.environ.get("SIGNOFF_CORNER", "")
    vref = float(os.environ["SIGNOFF_VREF"])

    loop, block_figures = block_parameters(folder, vref, root)

    figures = {}
    dip, trace = step_figure(loop)
    figures["predicted_undershoot_mv"] = 1e3 * dip
    figures["predicted_undershoot_grid_mv"] = 1e3 * vm.undershoot(vm.resample(trace, OUTPUT_GRID))[0]
    figures["predicted_fires"] = len([k for k, fired_at in trace.fires if fired_at >= STEP_TIME])
    figures["predicted_armed_offset_mv"] = 1e3 * (trace.armed_level - vref)
    settle = vm.settle_time(trace, vref, STEP_TIME, STEP_END)
    if settle is not None:
        figures["predicted_settle_us"] = 1e6 * settle

    errors, ripples = zip(*(static_figures(loop, load) for load in STATIC_LOADS))
    figures["predicted_static_error_mv"] = 1e3 * max(errors)
    figures["ripple_mv"] = 1e3 * max(ripples)
    figures["noise_rms_mv"] = block_figures.pop("noise_rms_mv")
    figures["static_error_with_noise_mv"] = 1e3 * max(errors) + 3 * figures["noise_rms_mv"]
    figures["static_bound_mv"] = 1e3 * max(
        vm.static_bound(loop.unit, loop.vg, vref, load, loop.comparators.offset, loop.comparators.hysteresis)
        for load in STATIC_LOADS)
    figures.update(block_figures)

    if corner == "tt":
        step = transistor_step(folder)
        figures["undershoot_mv"] = step["undershoot_mv"]
        if "settle_us" in step:
            figures["settle_us"] = step["settle_us"]
        figures["undershoot_error_mv"] = abs(figures["predicted_undershoot_mv"] - figures["undershoot_mv"])

    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    print("note: noise_rms_mv and static_error_with_noise_mv are estimates from .noise of the comparator's "
          "first stage (ngspice has no periodic noise analysis)")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except Exception as error:
        print(f"model: {type(error).__name__}: {error}".replace("=", " "), file=sys.stderr)
        sys.exit(1)
