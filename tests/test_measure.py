import os
import sys

import numpy as np
import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "benches"))
import measure  # noqa: E402

CASES = os.path.join(os.path.dirname(__file__), "cases")
VDD = 0.85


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
               "v(set)": ramp(time, 10e-6, 30e-6, 0.2, 5.2)}
    return measure.read_waves(write(tmp_path / "waves.txt", columns))


def test_step_known_answer(tmp_path):
    figures = measure.step_response(step_waves(0.150, 0.080, 4e-6, tmp_path), overshoot=True)
    assert figures["undershoot_mv"] == pytest.approx(150, abs=1)
    assert figures["overshoot_mv"] == pytest.approx(80, abs=1)
    # 150 mV falling linearly to 0 over 4 us is inside 25 mV after 4 us x (1 - 25/150)
    assert figures["settle_us"] == pytest.approx(4 * (1 - 25 / 150), abs=0.01)


def test_step_sign_and_order(tmp_path):
    small_first = measure.step_response(step_waves(0.050, 0.200, 2e-6, tmp_path, 3e-6), overshoot=True)
    assert small_first["undershoot_mv"] == pytest.approx(50, abs=1)
    assert small_first["overshoot_mv"] == pytest.approx(200, abs=1)
    # the overshoot step settles later here, and the worst settle must come from it
    assert small_first["settle_us"] == pytest.approx(3 * (1 - 25 / 200), abs=0.01)


def test_step_not_settled_has_no_settle(tmp_path):
    figures = measure.step_response(step_waves(0.150, 0.080, 60e-6, tmp_path), overshoot=True)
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
               "v(set)": ramp(time, 20e-6, 1.0, 1.0, 0.2)}
    return measure.read_waves(write(tmp_path / "waves.txt", columns))


def test_regulate_known_answer(tmp_path):
    figures = measure.regulate(regulate_waves(tmp_path, 0.004, -0.012), VDD)
    # 0.70 V ramp over 5 us enters 20 mV of VREF at 5 us x 0.68/0.70
    assert figures["wake_us"] == pytest.approx(5 * 0.68 / 0.70, abs=0.01)
    assert figures["error_mv"] == pytest.approx(4, abs=0.1)
    assert figures["static_error_mv"] == pytest.approx(12, abs=0.1)


def test_regulate_worst_plateau_either_order(tmp_path):
    figures = measure.regulate(regulate_waves(tmp_path, -0.015, 0.005), VDD)
    assert figures["error_mv"] == pytest.approx(15, abs=0.1)
    assert figures["static_error_mv"] == pytest.approx(15, abs=0.1)


def test_quiescent_current(tmp_path):
    time = np.linspace(0, 30e-6, 3001)
    columns = {"time": time, "i(vsup)": np.full_like(time, -6e-6), "i(vrefsup)": np.full_like(time, -0.5e-6)}
    figures = measure.quiescent(measure.read_waves(write(tmp_path / "waves.txt", columns)))
    assert figures["iq_ua"] == pytest.approx(6.5, abs=0.01)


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
        measure.step_response(waves, overshoot=True)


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
    columns = {"time": time, "v(vout)": vout, "v(vref)": np.full_like(time, 0.70), "v(en)": en}
    figures = measure.wake_again(measure.read_waves(write(tmp_path / "waves.txt", columns)), VDD)
    assert figures["wake_us"] == pytest.approx(4.0, abs=0.01)


def test_speed_toggle_counts_fires_after_the_toggle(tmp_path):
    time = np.linspace(0, 25e-6, 25001)
    speed = np.where((time > 10e-6) & (time < 15e-6), 0.0, VDD)
    columns = {"time": time, "v(vout)": np.full_like(time, 0.70), "v(vref)": np.full_like(time, 0.70),
               "v(speed)": speed}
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
