import numpy as np
import pytest

from meas import start
from meas.waves import MeasureError

F_TANK = 3.15e9


def growing_tank(t_enable=20e-9, tau=10e-9, final=0.6, stop=120e-9):
    t = np.linspace(0, stop, int(stop * F_TANK * 40) + 1)
    envelope = np.where(t > t_enable, final * (1 - np.exp(-(t - t_enable) / tau)), 0.0)
    diff = envelope * np.sin(2 * np.pi * F_TANK * t)
    lo = np.where(np.sin(np.pi * F_TANK * t) > 0, 1.6, 0.9)
    enable = np.where(t > t_enable, 1.8, 0.0)
    return {"time": t, "g1": 0.75 + diff / 2, "g2": 0.75 - diff / 2, "ip": lo, "in": 2.5 - lo,
            "vb": np.full_like(t, 0.75), "en": enable, "ivddc": np.full_like(t, -5e-3)}


def test_growth_time_of_a_known_envelope():
    figures = start.measure(growing_tank(tau=10e-9))
    # 90 % of an exponential approach is reached after ln(10) time constants
    assert figures["t90_ns"] == pytest.approx(10 * np.log(10), abs=0.4)
    assert figures["tank_amp_v"] == pytest.approx(0.6, rel=0.01)
    assert figures["ivddc_ma"] == pytest.approx(5.0, rel=1e-3)


def test_slower_growth_reads_longer():
    fast = start.measure(growing_tank(tau=5e-9))["t90_ns"]
    slow = start.measure(growing_tank(tau=15e-9))["t90_ns"]
    assert slow / fast == pytest.approx(3, rel=0.05)


def test_growth_time_counts_from_the_enable():
    early = start.measure(growing_tank(t_enable=20e-9))["t90_ns"]
    late = start.measure(growing_tank(t_enable=40e-9))["t90_ns"]
    assert late == pytest.approx(early, abs=0.4)


def test_silent_tank_fails():
    columns = growing_tank(final=1e-4)
    with pytest.raises(MeasureError):
        start.measure(columns)


def test_missing_enable_edge_fails():
    columns = growing_tank()
    columns["en"] = np.zeros_like(columns["time"])
    with pytest.raises(MeasureError):
        start.measure(columns)


def test_missing_file_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert start.main() == 1


def test_garbled_file_fails(tmp_path, monkeypatch):
    (tmp_path / "start.txt").write_text(open("tests/cases/wrdata_garbled.txt").read())
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert start.main() == 1
