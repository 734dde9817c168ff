import pytest

from meas import runs
from meas.waves import MeasureError


@pytest.mark.parametrize("line", ["Error: -923.4 out of range for cosh", "doAnalyses: TRAN:  Timestep too small",
                                  "tran simulation(s) aborted"])
def test_error_lines_fail_the_run(tmp_path, line):
    with pytest.raises(MeasureError, match="see out.log"):
        runs.run(["echo", line], tmp_path, "out.log", "the test run", 1)
    assert line in (tmp_path / "out.log").read_text()


@pytest.mark.parametrize("line", ["Note: Transient op started", "Warning: source stepping failed"])
def test_fallbacks_fail_only_when_asked(tmp_path, line):
    assert line in runs.run(["echo", line], tmp_path, "out.log", "the test run", 1)
    with pytest.raises(MeasureError):
        runs.run(["echo", line], tmp_path, "out.log", "the test run", 1, fallback_fails=True)


def test_exit_status_and_missing_program_fail(tmp_path):
    with pytest.raises(MeasureError, match="failed"):
        runs.run(["false"], tmp_path, "out.log", "the test run", 1)
    with pytest.raises(MeasureError, match="did not run"):
        runs.run(["no-such-program-here"], tmp_path, "out.log", "the test run", 1)
    assert runs.run(["echo", "vb = 0.77"], tmp_path, "out.log", "the test run", 1) == "vb = 0.77\n"


def test_report_prints_figures_and_failures(capsys):
    assert runs.report("wake", {"total_ns": 668.5, "stress_device": "xm1 d-s 98 %"}, []) == 0
    out = capsys.readouterr().out
    assert "total_ns = 668.5\n" in out and "stress_device: xm1 d-s 98 %\n" in out
    assert runs.report("wake", {"total_ns": 700.0}, ["stress: no rating"]) == 1
    assert "wake failed: stress: no rating" in capsys.readouterr().err
