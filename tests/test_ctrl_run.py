import os
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "benches"))
import ctrl_run  # noqa: E402

CASES = os.path.join(os.path.dirname(__file__), "cases")


def read(name):
    with open(os.path.join(CASES, name)) as handle:
        return handle.read()


def test_figure_from_its_own_line():
    text = read("ctrl_log.txt")
    assert ctrl_run.figure(text, "failures") == 2
    assert ctrl_run.figure("reset: [EN held low] unknown or wrong outputs 0\nreset_unknown = 17\n",
                           "reset_unknown") == 17


def test_other_figure_is_not_taken():
    with pytest.raises(ctrl_run.BenchError):
        ctrl_run.figure(read("ctrl_log.txt"), "reset_unknown")


@pytest.mark.parametrize("case", ["ctrl_log_missing.txt", "ctrl_log_garbled.txt", "ctrl_log_twice.txt"])
def test_bad_log_fails(case):
    with pytest.raises(ctrl_run.BenchError):
        ctrl_run.figure(read(case), "failures")


def test_negative_count_is_garbled():
    with pytest.raises(ctrl_run.BenchError):
        ctrl_run.figure("failures = -1\n", "failures")


def test_compile_error_prints_no_figure(tmp_path, monkeypatch, capsys):
    monkeypatch.chdir(os.path.join(os.path.dirname(__file__), ".."))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setattr(ctrl_run, "RUNS", [("tb_veldo_ctrl", ["tests/cases/ctrl_broken.sv"], "failures")])
    assert ctrl_run.main() != 0
    assert "=" not in capsys.readouterr().out


def test_crash_after_the_figure_prints_no_figure(tmp_path, monkeypatch, capsys):
    monkeypatch.chdir(os.path.join(os.path.dirname(__file__), ".."))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setattr(ctrl_run, "RUNS", [("tb_veldo_ctrl", ["tests/cases/ctrl_fatal.sv"], "failures")])
    assert ctrl_run.main() != 0
    assert "=" not in capsys.readouterr().out


@pytest.mark.parametrize("controller, unknown", [
    (["rtl/veldo_clock_gate.sv", "rtl/veldo_ctrl.sv"], False),
    (["rtl/veldo_clock_gate.sv", "tests/cases/ctrl_unreset.sv"], True),
])
def test_reset_test_counts_unknown_outputs(tmp_path, monkeypatch, controller, unknown):
    monkeypatch.chdir(os.path.join(os.path.dirname(__file__), ".."))
    monkeypatch.setattr(ctrl_run, "RTL", controller)
    text = ctrl_run.simulate("tb_veldo_reset", ["benches/ctrl/tb_veldo_reset.sv"], tmp_path)
    assert (ctrl_run.figure(text, "reset_unknown") > 0) == unknown
