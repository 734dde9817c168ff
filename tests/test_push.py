import numpy as np
import pytest

from meas import push
from meas.waves import MeasureError

STEP = 10e-12
STOP = 115e-9


def run(f_lo, f_tank=None, vddc=1.8, vref=1.5, vb=0.76, vddc_slope=0.0, tank_amplitude=0.5):
    """A run as the deck writes it: sine tank, square-ish LO from tanh edges."""
    f_tank = 2 * f_lo if f_tank is None else f_tank
    t = np.arange(0, STOP, STEP)
    tank = tank_amplitude * np.sin(2 * np.pi * f_tank * t)
    lo = 0.9 * np.tanh(4 * np.sin(2 * np.pi * f_lo * t))
    return {"time": t, "vddc": vddc + vddc_slope * t, "vb": np.full_like(t, vb), "vref": np.full_like(t, vref),
            "g1": 0.76 + tank / 2, "g2": 0.76 - tank / 2, "lo_p": 0.9 + lo / 2, "lo_n": 0.9 - lo / 2,
            "ivin": np.full_like(t, -6e-3)}


def write_run(path, columns):
    names = ["time"] + push.COLUMNS
    table = np.column_stack([columns[name] for name in names])
    np.savetxt(path, table, fmt="%.10e", header=" ".join(names), comments="")


def test_known_shift():
    figures = push.measure(run(1575.000e6), run(1575.300e6, vddc=1.8004, vref=1.5003))
    assert figures["df_khz"] == pytest.approx(300, abs=3)
    assert figures["f_lo_3v0_mhz"] == pytest.approx(1575.000, abs=0.01)
    assert figures["f_lo_3v6_mhz"] == pytest.approx(1575.300, abs=0.01)
    assert figures["dvddc_mv"] == pytest.approx(0.4, abs=1e-6)
    assert figures["dvref_mv"] == pytest.approx(0.3, abs=1e-6)


def test_either_order_reads_the_same():
    up = push.measure(run(1575.000e6), run(1575.300e6))
    down = push.measure(run(1575.300e6), run(1575.000e6))
    assert down["df_khz"] == pytest.approx(up["df_khz"], rel=1e-9)
    assert down["f_lo_3v0_mhz"] > down["f_lo_3v6_mhz"]


def test_larger_shift_reads_larger():
    small = push.measure(run(1575.0e6), run(1575.2e6))["df_khz"]
    large = push.measure(run(1575.0e6), run(1575.8e6))["df_khz"]
    assert large / small == pytest.approx(4, rel=0.03)


def test_unlocked_divider_fails():
    free = run(1575.0e6, f_tank=3.16e9)
    with pytest.raises(MeasureError, match="not locked"):
        push.measure(run(1575.0e6), free)
    with pytest.raises(MeasureError, match="not locked"):
        push.measure(free, run(1575.0e6))


def test_silent_tank_fails():
    with pytest.raises(MeasureError, match="not ringing"):
        push.measure(run(1575.0e6), run(1575.0e6, tank_amplitude=1e-3))


def test_moving_rail_fails():
    # 1 mV in 40 ns, half of it across the 20 ns window
    with pytest.raises(MeasureError, match="VDDC moves"):
        push.measure(run(1575.0e6, vddc_slope=1e-3 / 40e-9), run(1575.0e6))


def test_short_run_fails():
    short = {name: wave[:10000] for name, wave in run(1575.0e6).items()}
    with pytest.raises(MeasureError, match="crossings after"):
        push.measure(short, run(1575.0e6))


def test_files_through_main(tmp_path, monkeypatch, capsys):
    write_run(tmp_path / "push_3v0.txt", run(1575.000e6))
    write_run(tmp_path / "push_3v6.txt", run(1575.300e6))
    (tmp_path / "run.log").write_text("Total elapsed time (seconds) = 61.5\n")
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert push.main() == 0
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert float(printed["df_khz"]) == pytest.approx(300, abs=3)
    assert float(printed["elapsed_s"]) == 61.5


def test_missing_file_fails(tmp_path, monkeypatch):
    write_run(tmp_path / "push_3v0.txt", run(1575.0e6))
    (tmp_path / "run.log").write_text("Total elapsed time (seconds) = 61.5\n")
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert push.main() == 1


def test_garbled_file_fails(tmp_path, monkeypatch):
    write_run(tmp_path / "push_3v0.txt", run(1575.0e6))
    (tmp_path / "push_3v6.txt").write_text(open("tests/cases/push_garbled.txt").read())
    (tmp_path / "run.log").write_text("Total elapsed time (seconds) = 61.5\n")
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert push.main() == 1


def test_missing_column_fails(tmp_path, monkeypatch):
    write_run(tmp_path / "push_3v0.txt", run(1575.0e6))
    (tmp_path / "push_3v6.txt").write_text(open("tests/cases/push_short_row.txt").read())
    (tmp_path / "run.log").write_text("Total elapsed time (seconds) = 61.5\n")
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert push.main() == 1


def test_fallback_operating_point_fails(tmp_path, monkeypatch):
    write_run(tmp_path / "push_3v0.txt", run(1575.000e6))
    write_run(tmp_path / "push_3v6.txt", run(1575.300e6))
    (tmp_path / "run.log").write_text(open("tests/cases/push_fallback.log").read())
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert push.main() == 1
