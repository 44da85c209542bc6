import os
import sys

import numpy as np
import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "benches"))
import measure  # noqa: E402

CASES = os.path.join(os.path.dirname(__file__), "cases")
VDD = 0.85
TAIL = 2e-6
GATE = measure.VG


def write(path, columns):
    names = list(columns)
    data = np.column_stack([columns[name] for name in names])
    with open(path, "w") as handle:
        handle.write(" ".join(names) + "\n")
        for row in data:
            handle.write(" ".join(f"{value:.9e}" for value in row) + "\n")
    return path


def ramp(time, start, stop, low, high, edge=3e-9):
    """Load current from low to high at start and back at stop, with linear edges."""
    up = np.clip((time - start) / edge, 0, 1)
    down = np.clip((time - stop) / edge, 0, 1)
    return low + (high - low) * (up - down)


def step_waves(undershoot, overshoot, settle, tmp_path, settle_back=None):
    """VOUT dips by undershoot at 10 us and recovers linearly within settle, then peaks by overshoot
    at 30 us and recovers within settle_back (half of settle unless given)."""
    settle_back = settle / 2 if settle_back is None else settle_back
    time = np.linspace(0, 50e-6, 50001)
    vout = np.full_like(time, 0.70)
    dip = (time >= 10e-6) & (time < 10e-6 + settle)
    vout[dip] -= undershoot * (1 - (time[dip] - 10e-6) / settle)
    bump = (time >= 30e-6) & (time < 30e-6 + settle_back)
    vout[bump] += overshoot * (1 - (time[bump] - 30e-6) / settle_back)
    columns = {"time": time, "v(vout)": vout, "v(vref)": np.full_like(time, 0.70),
               "v(set)": ramp(time, 10e-6, 30e-6, 0.2, 5.2), GATE: np.full_like(time, 1.30)}
    return measure.read_waves(write(tmp_path / "waves.txt", columns))


def test_step_known_answer(tmp_path):
    figures = measure.step_response(step_waves(0.150, 0.080, 4e-6, tmp_path), overshoot=True, tail=TAIL)
    assert figures["undershoot_mv"] == pytest.approx(150, abs=1)
    assert figures["overshoot_mv"] == pytest.approx(80, abs=1)
    # 150 mV falling linearly to 0 over 4 us is inside 25 mV after 4 us x (1 - 25/150)
    assert figures["settle_us"] == pytest.approx(4 * (1 - 25 / 150), abs=0.01)


def test_step_sign_and_order(tmp_path):
    small_first = measure.step_response(step_waves(0.050, 0.200, 2e-6, tmp_path, 3e-6), overshoot=True, tail=TAIL)
    assert small_first["undershoot_mv"] == pytest.approx(50, abs=1)
    assert small_first["overshoot_mv"] == pytest.approx(200, abs=1)
    # the overshoot step settles later here, and the worst settle must come from it
    assert small_first["settle_us"] == pytest.approx(3 * (1 - 25 / 200), abs=0.01)


def test_step_not_settled_has_no_settle(tmp_path):
    figures = measure.step_response(step_waves(0.150, 0.080, 60e-6, tmp_path), overshoot=True, tail=TAIL)
    assert "settle_us" not in figures
    assert figures["undershoot_mv"] == pytest.approx(150, abs=1)


def test_worst_error_keeps_either_sign():
    time = np.linspace(0, 1, 11)
    target = np.zeros(11)
    high_first = np.array([0, 0.03, 0, -0.02, 0, 0, 0, 0, 0, 0, 0])
    assert measure.worst_error(time, high_first, target, 0, 1) == pytest.approx(0.03)
    assert measure.worst_error(time, -high_first, target, 0, 1) == pytest.approx(-0.03)
    low_first = np.array([0, -0.02, 0, 0.03, 0, 0, 0, 0, 0, 0, 0])
    assert measure.worst_error(time, low_first, target, 0, 1) == pytest.approx(0.03)


def regulate_waves(tmp_path, offset_first, offset_last):
    """EN at 1 us, VOUT reaches VREF at 6 us, a 1 mA plateau to 20 us and a 0.2 mA one to 40 us."""
    time = np.linspace(0, 40e-6, 40001)
    vref = np.full_like(time, 0.70)
    vout = np.where(time < 1e-6, 0.0, np.minimum(0.70, 0.70 * (time - 1e-6) / 5e-6))
    vout = vout + np.where((time > 6e-6) & (time < 20e-6), offset_first, 0.0)
    vout = vout + np.where(time >= 20e-6, offset_last, 0.0)
    columns = {"time": time, "v(vout)": vout, "v(vref)": vref,
               "v(en)": np.where(time < 1e-6, 0.0, VDD), "v(speed)": np.full_like(time, VDD),
               "v(set)": ramp(time, 20e-6, 1.0, 1.0, 0.2), GATE: np.full_like(time, 1.30)}
    return measure.read_waves(write(tmp_path / "waves.txt", columns))


def test_regulate_known_answer(tmp_path):
    figures = measure.regulate(regulate_waves(tmp_path, 0.004, -0.012), VDD, TAIL)
    # 0.70 V ramp over 5 us enters 20 mV of VREF at 5 us x 0.68/0.70
    assert figures["wake_us"] == pytest.approx(5 * 0.68 / 0.70, abs=0.01)
    assert figures["error_mv"] == pytest.approx(4, abs=0.1)
    assert figures["static_error_mv"] == pytest.approx(12, abs=0.1)


def test_regulate_worst_plateau_either_order(tmp_path):
    figures = measure.regulate(regulate_waves(tmp_path, -0.015, 0.005), VDD, TAIL)
    assert figures["error_mv"] == pytest.approx(15, abs=0.1)
    assert figures["static_error_mv"] == pytest.approx(15, abs=0.1)


def iq_waves(tmp_path, dip_at=None):
    time = np.linspace(0, 30e-6, 3001)
    vout = np.full_like(time, 0.70)
    if dip_at is not None:
        vout[(time > dip_at) & (time < dip_at + 0.5e-6)] = 0.66
    columns = {"time": time, "v(vout)": vout, "v(vref)": np.full_like(time, 0.70),
               "i(vsup)": np.where(time < 25e-6, -6e-6, -8e-6), "i(vrefsup)": np.full_like(time, -0.5e-6),
               GATE: np.full_like(time, 1.30)}
    return measure.read_waves(write(tmp_path / "waves.txt", columns))


def test_quiescent_current(tmp_path):
    # last 10 us: half at 6.5 uA, half at 8.5 uA
    figures = measure.quiescent(iq_waves(tmp_path))
    assert figures["iq_ua"] == pytest.approx(7.5, abs=0.02)


def test_quiescent_current_needs_regulation(tmp_path):
    assert measure.quiescent(iq_waves(tmp_path, dip_at=25e-6)) == {}
    # a dip before the averaging window does not matter
    assert "iq_ua" in measure.quiescent(iq_waves(tmp_path, dip_at=5e-6))


def test_load_steps_found_in_order():
    time = np.linspace(0, 50e-6, 50001)
    setting = ramp(time, 10e-6, 30e-6, 0.2, 5.2)
    found = measure.steps(time, setting)
    assert found == pytest.approx([10e-6, 30e-6], abs=2e-9)


def test_small_load_step_found():
    # 0.2 to 0.25 mA, the regulate plateau next to the first carry
    time = np.linspace(0, 20e-6, 20001)
    found = measure.steps(time, ramp(time, 8e-6, 1.0, 0.2, 0.25))
    assert found == pytest.approx([8e-6], abs=2e-9)


def test_missing_file_fails(tmp_path):
    with pytest.raises(measure.MeasureError):
        measure.read_waves(str(tmp_path / "absent.txt"))


@pytest.mark.parametrize("name", ["waves_garbled.txt", "waves_nan.txt"])
def test_garbled_file_fails(name):
    with pytest.raises(measure.MeasureError):
        measure.read_waves(os.path.join(CASES, name))


def test_missing_column_fails(tmp_path):
    time = np.linspace(0, 1e-6, 11)
    waves = measure.read_waves(write(tmp_path / "waves.txt", {"time": time, "v(vout)": time}))
    with pytest.raises(measure.MeasureError):
        measure.step_response(waves, overshoot=True, tail=TAIL)


def test_main_fails_without_waves(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_VDD", "0.85")
    assert measure.main(["measure.py", "step_fast"]) == 1
    assert "=" not in capsys.readouterr().out


def test_wake_again_counts_from_second_enable(tmp_path):
    time = np.linspace(0, 30e-6, 30001)
    en = np.where((time < 1e-6) | ((time > 12e-6) & (time < 13e-6)), 0.0, VDD)
    # VOUT falls to 0.3 V while EN is low and is back within 20 mV 4 us after the second rise
    vout = np.full_like(time, 0.70)
    vout[(time > 12e-6) & (time < 17e-6)] = 0.30
    columns = {"time": time, "v(vout)": vout, "v(vref)": np.full_like(time, 0.70), "v(en)": en,
               GATE: np.full_like(time, 1.30)}
    figures = measure.wake_again(measure.read_waves(write(tmp_path / "waves.txt", columns)), VDD)
    assert figures["wake_us"] == pytest.approx(4.0, abs=0.01)


def test_speed_toggle_counts_fires_after_the_toggle(tmp_path):
    time = np.linspace(0, 25e-6, 25001)
    speed = np.where((time > 10e-6) & (time < 15e-6), 0.0, VDD)
    columns = {"time": time, "v(vout)": np.full_like(time, 0.70), "v(vref)": np.full_like(time, 0.70),
               "v(speed)": speed, GATE: np.full_like(time, 1.30)}
    for line in range(4):
        columns[f"v(xdut.xblocks.firen{line})"] = np.full_like(time, 1.3)
    # one fire before the toggle, which does not count, and two on line 2 after it
    columns["v(xdut.xblocks.firen0)"][(time > 2e-6) & (time < 3e-6)] = 0.0
    columns["v(xdut.xblocks.firen2)"][(time > 11e-6) & (time < 12e-6)] = 0.0
    columns["v(xdut.xblocks.firen2)"][(time > 16e-6) & (time < 17e-6)] = 0.0
    columns["v(vout)"][(time > 18e-6) & (time < 18.5e-6)] = 0.66
    figures = measure.speed_toggle(measure.read_waves(write(tmp_path / "waves.txt", columns)), VDD)
    assert figures["fires"] == 2
    assert figures["error_mv"] == pytest.approx(40, abs=0.1)


def late_waves(tmp_path, late_first):
    """Steps at 10 and 30 us as in step_waves, with VOUT still 40 mV low 0.5 us before one of them."""
    waves = step_waves(0.150, 0.080, 4e-6, tmp_path)
    time, vout = waves["time"], waves["v(vout)"]
    at = 10e-6 if late_first else 30e-6
    vout[(time > at - 0.5e-6) & (time < at)] -= 0.040
    return waves


def test_step_taken_while_not_regulating_gives_nothing(tmp_path):
    assert measure.step_response(late_waves(tmp_path, late_first=True), overshoot=True, tail=TAIL) == {}


def test_second_step_not_regulating_keeps_only_the_first(tmp_path):
    figures = measure.step_response(late_waves(tmp_path, late_first=False), overshoot=True, tail=TAIL)
    assert figures == {"undershoot_mv": pytest.approx(150, abs=1)}


def plateau_waves(tmp_path, errors, loads):
    """Plateaus of 10 us with the given loads (mA) and VOUT - VREF (V), load steps in between."""
    time = np.linspace(0, 10e-6 * len(loads), 10001 * len(loads))
    setting = np.zeros_like(time)
    vout = np.full_like(time, 0.70)
    for number, (error, load) in enumerate(zip(errors, loads)):
        span = time >= 10e-6 * number
        setting[span] = load
        vout[span] = 0.70 + error
    columns = {"time": time, "v(vout)": vout, "v(vref)": np.full_like(time, 0.70), "v(set)": setting,
               GATE: np.full_like(time, 1.30)}
    return measure.read_waves(write(tmp_path / "waves.txt", columns))


def test_static_error_skips_loads_above_range(tmp_path):
    # the 5.2 mA plateau is outside the 0.2 to 5 mA range and its 20 mV does not count
    waves = plateau_waves(tmp_path, [0.003, -0.020, 0.008], [0.2, 5.2, 0.2])
    figures = measure.step_response(waves, overshoot=True, tail=TAIL)
    assert figures["static_error_mv"] == pytest.approx(8, abs=0.01)


@pytest.mark.parametrize("errors, worst", [([0.012, -0.004], 12), ([-0.004, 0.012], 12),
                                           ([0.004, -0.012], 12), ([-0.012, 0.004], 12)])
def test_static_error_worst_plateau_either_order(tmp_path, errors, worst):
    waves = plateau_waves(tmp_path, errors, [0.2, 2.2])
    figures = measure.step_response(waves, overshoot=False, tail=4e-6)
    assert figures["static_error_mv"] == pytest.approx(worst, abs=0.01)


def test_static_error_judges_only_the_tail(tmp_path):
    # 30 mV early in the last plateau, 5 mV over its last 2 us
    waves = plateau_waves(tmp_path, [0.0, 0.005], [0.2, 2.2])
    waves["v(vout)"][(waves["time"] > 12e-6) & (waves["time"] < 17e-6)] += 0.025
    figures = measure.step_response(waves, overshoot=False, tail=TAIL)
    assert figures["static_error_mv"] == pytest.approx(5, abs=0.01)


def test_regulate_first_plateau_not_settled_gives_nothing(tmp_path):
    # VOUT 30 mV low from 6.5 us to the end of the first plateau: no wake-up and no error figure
    waves = regulate_waves(tmp_path, 0.0, 0.0)
    time = waves["time"]
    waves["v(vout)"][(time > 6.5e-6) & (time < 20e-6)] -= 0.030
    assert measure.regulate(waves, VDD, TAIL) == {}


def test_regulate_later_plateau_not_settled_keeps_error(tmp_path):
    # a second step at 30 us taken while VOUT is 30 mV high: the 1 mA figure stays, the static goes
    waves = regulate_waves(tmp_path, 0.004, 0.0)
    time = waves["time"]
    waves["v(set)"][time > 30e-6] = 2.0
    waves["v(vout)"][(time > 29e-6) & (time < 30e-6)] += 0.030
    figures = measure.regulate(waves, VDD, TAIL)
    assert figures["error_mv"] == pytest.approx(4, abs=0.1)
    assert "static_error_mv" not in figures


def test_regulate_not_woken_gives_nothing(tmp_path):
    waves = regulate_waves(tmp_path, 0.0, 0.0)
    waves["v(vout)"][:] = 0.30
    assert measure.regulate(waves, VDD, TAIL) == {}


def test_wake_again_needs_regulation_before_enable_falls(tmp_path):
    time = np.linspace(0, 30e-6, 30001)
    en = np.where((time < 1e-6) | ((time > 12e-6) & (time < 13e-6)), 0.0, VDD)
    vout = np.full_like(time, 0.70)
    vout[(time > 11.5e-6) & (time < 17e-6)] = 0.30
    columns = {"time": time, "v(vout)": vout, "v(vref)": np.full_like(time, 0.70), "v(en)": en,
               GATE: np.full_like(time, 1.30)}
    assert measure.wake_again(measure.read_waves(write(tmp_path / "waves.txt", columns)), VDD) == {}


def test_speed_toggle_needs_regulation_before_the_toggle(tmp_path):
    time = np.linspace(0, 25e-6, 25001)
    speed = np.where((time > 10e-6) & (time < 15e-6), 0.0, VDD)
    columns = {"time": time, "v(vout)": np.where(time < 10e-6, 0.74, 0.70),
               "v(vref)": np.full_like(time, 0.70), "v(speed)": speed, GATE: np.full_like(time, 1.30)}
    for line in range(4):
        columns[f"v(xdut.xblocks.firen{line})"] = np.full_like(time, 1.3)
    assert measure.speed_toggle(measure.read_waves(write(tmp_path / "waves.txt", columns)), VDD) == {}


def test_main_prints_nothing_when_not_regulating(tmp_path, monkeypatch, capsys):
    waves = late_waves(tmp_path, late_first=True)
    write(tmp_path / "waves.txt", {name: waves[name] for name in ["time", "v(vout)", "v(vref)", "v(set)", GATE]})
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_VDD", "0.85")
    assert measure.main(["measure.py", "step_fast"]) == 0
    output = capsys.readouterr()
    assert "=" not in output.out
    assert "not regulating" in output.err


def test_wrong_number_of_steps_fails(tmp_path):
    waves = plateau_waves(tmp_path, [0.0, 0.0, 0.0], [0.2, 2.2, 0.2])
    with pytest.raises(measure.MeasureError):
        measure.step_response(waves, overshoot=False, tail=TAIL)


def sine(time, start, frequency, swing):
    """Ripple of the given peak-to-peak swing from start on, zero before."""
    return np.where(time >= start, 0.5 * swing * np.sin(2 * np.pi * frequency * (time - start)), 0.0)


def test_peak_to_peak_known_answer():
    time = np.linspace(0, 2e-6, 2001)
    assert measure.peak_to_peak(time, 0.70 + sine(time, 0, 1e6, 0.020), 0, 2e-6) == pytest.approx(0.020, abs=1e-5)


@pytest.mark.parametrize("first, second", [(0.006, -0.002), (-0.002, 0.006), (-0.006, 0.002), (0.002, -0.006)])
def test_peak_to_peak_either_order(first, second):
    time = np.linspace(0, 1e-6, 1001)
    value = np.where(time < 0.5e-6, first, second)
    assert measure.peak_to_peak(time, value, 0, 1e-6) == pytest.approx(0.008)


def test_ringing_vout_refused_before_the_step(tmp_path):
    # 1 MHz and 20 mV peak-to-peak centred on VREF stays inside the 25 mV band and must still be refused
    waves = step_waves(0.150, 0.080, 4e-6, tmp_path)
    waves["v(vout)"] += sine(waves["time"], 5e-6, 1e6, 0.020) * (waves["time"] < 10e-6)
    time, vout, vref, vg = measure.rails(waves, GATE)
    assert abs(measure.worst_error(time, vout, vref, 9e-6, 10e-6 - measure.GUARD)) < measure.READY_BAND
    assert not measure.ready(time, vout, vref, vg, 10e-6)
    assert measure.step_response(waves, overshoot=True, tail=TAIL) == {}


def test_limit_cycle_passes(tmp_path):
    # a clean loop: 4 mV of 4 MHz limit cycle on VOUT, and VG kicked at each decision
    waves = step_waves(0.150, 0.080, 4e-6, tmp_path)
    waves["v(vout)"] += sine(waves["time"], 0, 4e6, 0.004)
    waves[GATE] += sine(waves["time"], 0, 4e6, measure.VG_RIPPLE / 2)
    figures = measure.step_response(waves, overshoot=True, tail=TAIL)
    assert figures["undershoot_mv"] == pytest.approx(150, abs=2)
    assert figures["overshoot_mv"] == pytest.approx(80, abs=2)
    assert "settle_us" in figures and "static_error_mv" in figures


def test_ringing_gate_rail_refused(tmp_path):
    # VOUT clean, VG ringing at 1 MHz with twice its bound
    waves = step_waves(0.150, 0.080, 4e-6, tmp_path)
    waves[GATE] += sine(waves["time"], 5e-6, 1e6, 2 * measure.VG_RIPPLE) * (waves["time"] < 10e-6)
    assert measure.step_response(waves, overshoot=True, tail=TAIL) == {}


def test_ringing_before_the_second_step_keeps_the_first(tmp_path):
    waves = step_waves(0.150, 0.080, 4e-6, tmp_path)
    waves["v(vout)"] += sine(waves["time"], 25e-6, 1e6, 0.020) * (waves["time"] < 30e-6)
    figures = measure.step_response(waves, overshoot=True, tail=TAIL)
    assert figures == {"undershoot_mv": pytest.approx(150, abs=1)}


def test_missing_gate_rail_fails(tmp_path, monkeypatch, capsys):
    waves = step_waves(0.150, 0.080, 4e-6, tmp_path)
    write(tmp_path / "waves.txt", {name: waves[name] for name in ["time", "v(vout)", "v(vref)", "v(set)"]})
    with pytest.raises(measure.MeasureError):
        measure.step_response(measure.read_waves(str(tmp_path / "waves.txt")), overshoot=True, tail=TAIL)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_VDD", "0.85")
    assert measure.main(["measure.py", "step_fast"]) == 1
    assert "=" not in capsys.readouterr().out


def test_step_open_reads_its_own_gate_rail(tmp_path, monkeypatch, capsys):
    waves = step_waves(0.150, 0.080, 4e-6, tmp_path)
    time = waves["time"]
    columns = {"time": time, "v(vout)": waves["v(vout)"], "v(vref)": waves["v(vref)"],
               "v(set)": ramp(time, 10e-6, 1.0, 0.2, 5.2), measure.OPEN_VG: waves[GATE]}
    write(tmp_path / "waves.txt", columns)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_VDD", "0.85")
    assert measure.main(["measure.py", "step_open"]) == 0
    assert capsys.readouterr().out.split() == ["undershoot_mv", "=", "150"]


def test_regulate_ringing_plateau_keeps_the_first(tmp_path):
    waves = regulate_waves(tmp_path, 0.004, 0.0)
    time = waves["time"]
    waves["v(set)"][time > 30e-6] = 2.0
    waves["v(vout)"] += sine(time, 27e-6, 1e6, 0.020) * (time < 30e-6)
    figures = measure.regulate(waves, VDD, TAIL)
    assert figures["error_mv"] == pytest.approx(4, abs=0.1)
    assert "static_error_mv" not in figures


def test_quiescent_current_refused_while_gate_rail_rings(tmp_path):
    waves = iq_waves(tmp_path)
    waves[GATE] += sine(waves["time"], 22e-6, 1e6, 2 * measure.VG_RIPPLE)
    assert measure.quiescent(waves) == {}


def test_wake_again_refused_while_ringing(tmp_path):
    time = np.linspace(0, 30e-6, 30001)
    en = np.where((time < 1e-6) | ((time > 12e-6) & (time < 13e-6)), 0.0, VDD)
    vout = np.full_like(time, 0.70) + sine(time, 8e-6, 1e6, 0.020) * (time < 12e-6)
    vout[(time > 12e-6) & (time < 17e-6)] = 0.30
    columns = {"time": time, "v(vout)": vout, "v(vref)": np.full_like(time, 0.70), "v(en)": en,
               GATE: np.full_like(time, 1.30)}
    assert measure.wake_again(measure.read_waves(write(tmp_path / "waves.txt", columns)), VDD) == {}


def test_full_load_error_known_answer(tmp_path):
    waves = plateau_waves(tmp_path, [0.003, -0.014, 0.008], [0.2, 5.2, 0.2])
    figures = measure.step_response(waves, overshoot=True, tail=TAIL)
    assert figures["full_load_error_mv"] == pytest.approx(14, abs=0.01)
    assert figures["static_error_mv"] == pytest.approx(8, abs=0.01)


@pytest.mark.parametrize("early, late", [(-0.014, 0.006), (0.006, -0.014), (0.014, -0.006), (-0.006, 0.014)])
def test_full_load_error_either_order(tmp_path, early, late):
    # the full-load plateau runs from 10 to 20 us; its tail from 18 us holds early, then late after 18.5 us
    waves = plateau_waves(tmp_path, [0.0, late, 0.0], [0.2, 5.2, 0.2])
    time = waves["time"]
    waves["v(vout)"][(time > 18e-6) & (time < 18.5e-6)] = 0.70 + early
    figures = measure.step_response(waves, overshoot=True, tail=TAIL)
    assert figures["full_load_error_mv"] == pytest.approx(14, abs=0.01)


def test_full_load_error_needs_regulation_at_its_end(tmp_path):
    # ringing over the last microsecond of the 5.2 mA plateau: no full-load or static figure
    waves = plateau_waves(tmp_path, [0.0, -0.004, 0.0], [0.2, 5.2, 0.2])
    waves["v(vout)"] += sine(waves["time"], 18e-6, 1e6, 0.020) * (waves["time"] < 20e-6)
    figures = measure.step_response(waves, overshoot=True, tail=TAIL)
    assert "full_load_error_mv" not in figures and "static_error_mv" not in figures
    assert "undershoot_mv" in figures


def test_full_load_error_on_the_last_plateau_needs_regulation(tmp_path):
    # a run that ends at full load is checked over its own last microsecond
    waves = plateau_waves(tmp_path, [0.0, -0.006], [0.2, 5.2])
    assert measure.step_response(waves, overshoot=False, tail=TAIL)["full_load_error_mv"] == pytest.approx(6, abs=0.01)
    waves["v(vout)"] += sine(waves["time"], 19e-6, 1e6, 0.020)
    assert "full_load_error_mv" not in measure.step_response(waves, overshoot=False, tail=TAIL)


def test_no_full_load_error_below_the_static_range(tmp_path):
    waves = plateau_waves(tmp_path, [0.0, -0.006], [0.2, 2.2])
    assert "full_load_error_mv" not in measure.step_response(waves, overshoot=False, tail=4e-6)


@pytest.mark.parametrize("ringing_first", [True, False])
def test_swing_finds_the_ringing_microsecond(ringing_first):
    # 10 us of which 2 us ring at 1 MHz with 20 mV; the rest steps by 12 mV once, as a fine step does
    time = np.linspace(0, 10e-6, 10001)
    value = np.where(time < 5e-6, 0.70, 0.712)
    at = 1e-6 if ringing_first else 7e-6
    value = value + sine(time, at, 1e6, 0.020) * (time < at + 2e-6)
    assert measure.swing(time, value, 0, 10e-6, 1e-6) == pytest.approx(0.020, abs=2e-4)
    assert measure.peak_to_peak(time, value, 0, 10e-6) == pytest.approx(0.022, abs=2e-4)


def test_quiescent_current_with_a_fine_step_limit_cycle(tmp_path):
    # at no load one fine step lifts VOUT by 10 mV, which then drains at 4 mV/us
    waves = iq_waves(tmp_path)
    time = waves["time"]
    waves["v(vout)"] = 0.695 + 0.010 - 0.004e6 * np.mod(time, 2.5e-6)
    assert measure.quiescent(waves)["iq_ua"] == pytest.approx(7.5, abs=0.02)


def test_quiescent_current_refused_while_vout_rings(tmp_path):
    waves = iq_waves(tmp_path)
    waves["v(vout)"] += sine(waves["time"], 26e-6, 1e6, 0.020) * (waves["time"] < 28e-6)
    assert measure.quiescent(waves) == {}


def test_running_mean_of_a_ramp_on_an_uneven_grid():
    # the mean of a 1 V/us ramp over the last 50 ns lags it by 25 mV
    time = np.sort(np.concatenate([np.linspace(0, 1e-6, 301), np.linspace(0.4e-6, 0.6e-6, 97)]))
    averaged = measure.running_mean(time, 1e6 * time, 50e-9)
    late = time >= 50e-9
    assert averaged[late] == pytest.approx(1e6 * time[late] - 0.025, abs=1e-4)
    assert averaged[0] == 0


def test_running_mean_keeps_a_ring_and_drops_a_glitch():
    time = np.linspace(0, 3e-6, 30001)
    ring = 0.70 + sine(time, 0, 1e6, 0.020)
    assert measure.peak_to_peak(time, measure.running_mean(time, ring, 50e-9), 1e-6, 3e-6) > 0.0199
    glitch = np.where((time > 1.5e-6) & (time < 1.51e-6), 0.69, 0.70)
    assert measure.peak_to_peak(time, measure.running_mean(time, glitch, 50e-9), 1e-6, 3e-6) < 0.0021


def test_decision_glitch_is_no_ringing(tmp_path):
    # a 4 mV limit cycle with a 14 mV dip of 10 ns before the step, as a decision at the ff corners makes
    waves = step_waves(0.150, 0.080, 4e-6, tmp_path)
    time = waves["time"]
    waves["v(vout)"] += sine(time, 0, 4e6, 0.004)
    waves["v(vout)"][(time > 9.5e-6) & (time < 9.51e-6)] -= 0.014
    assert measure.peak_to_peak(time, waves["v(vout)"], 9e-6, 10e-6 - measure.GUARD) > measure.VOUT_RIPPLE
    assert measure.step_response(waves, overshoot=True, tail=TAIL)["undershoot_mv"] == pytest.approx(150, abs=2)


@pytest.mark.parametrize("bench", sorted(measure.BENCHES))
def test_every_bench_fails_without_its_gate_rail(tmp_path, monkeypatch, capsys, bench):
    waves = step_waves(0.150, 0.080, 4e-6, tmp_path)
    time = waves["time"]
    columns = {name: waves[name] for name in ["time", "v(vout)", "v(vref)", "v(set)"]}
    columns.update({"v(en)": np.where(time < 1e-6, 0.0, VDD), "v(speed)": np.full_like(time, VDD),
                    "i(vsup)": np.full_like(time, -6e-6), "i(vrefsup)": np.full_like(time, -0.5e-6)})
    for line in range(4):
        columns[f"v(xdut.xblocks.firen{line})"] = np.full_like(time, 1.3)
    write(tmp_path / "waves.txt", columns)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_VDD", str(VDD))
    assert measure.main(["measure.py", bench]) == 1
    output = capsys.readouterr()
    assert "=" not in output.out
    assert "no column v(xdut." in output.err and ".vg)" in output.err
