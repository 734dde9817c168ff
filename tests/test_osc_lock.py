import numpy as np
import pytest

from meas import osc
from meas.waves import MeasureError

F_TANK = 3.15e9


def tank_and_lo(tank_amp=0.4, lo_ratio=0.5, cycles=40, points=64):
    t = np.linspace(0, cycles / F_TANK, cycles * points + 1)
    g1 = 0.75 + 0.5 * tank_amp * np.sin(2 * np.pi * F_TANK * t)
    g2 = 0.75 - 0.5 * tank_amp * np.sin(2 * np.pi * F_TANK * t)
    lo = np.where(np.sin(2 * np.pi * lo_ratio * F_TANK * t + 0.3) > 0, 1.5, 1.1)
    return t, g1, g2, lo, 2.6 - lo


def test_locked_divider_reads_half_the_tank():
    t, g1, g2, lp, ln = tank_and_lo()
    found = osc.tank_lock(t, g1, g2, lp, ln, 2e-9, t[-1], 0.05)
    assert found["f_tank"] == pytest.approx(F_TANK, rel=1e-4)
    assert found["f_lo"] == pytest.approx(F_TANK / 2, rel=1e-4)
    assert found["tank_amplitude"] == pytest.approx(0.4, rel=1e-2)


def test_free_running_divider_beside_a_silent_tank_fails():
    t, g1, g2, lp, ln = tank_and_lo(tank_amp=1e-4, lo_ratio=0.61)
    with pytest.raises(MeasureError, match="not ringing"):
        osc.tank_lock(t, g1, g2, lp, ln, 2e-9, t[-1], 0.05)


def test_divider_off_half_the_tank_fails():
    # 0.3 % off: a divider pulled near, but not locked to, half the tank frequency
    t, g1, g2, lp, ln = tank_and_lo(lo_ratio=0.5 * 1.003)
    with pytest.raises(MeasureError, match="not locked"):
        osc.tank_lock(t, g1, g2, lp, ln, 2e-9, t[-1], 0.05)


def test_divider_at_the_tank_frequency_fails():
    t, g1, g2, lp, ln = tank_and_lo(lo_ratio=1.0)
    with pytest.raises(MeasureError, match="not locked"):
        osc.tank_lock(t, g1, g2, lp, ln, 2e-9, t[-1], 0.05)


def test_in_phase_share_of_a_known_common_tone():
    t = np.linspace(0, 20e-9, 40001)
    differential = 0.5 * np.sin(2 * np.pi * F_TANK * t)
    common = 0.004 * np.sin(2 * np.pi * 4.0e9 * t) + 0.05 * np.cos(4 * np.pi * F_TANK * t)
    share = osc.in_phase_share(t, 0.75 + common + differential, 0.75 + common - differential, 2e-9, 20e-9)
    # 4 mV of in-phase tone against 1 V of differential tone; the second harmonic is left out
    assert share == pytest.approx(0.004, rel=0.05)


def test_in_phase_share_grows_with_the_common_tone():
    t = np.linspace(0, 20e-9, 40001)
    differential = 0.5 * np.sin(2 * np.pi * F_TANK * t)
    small = 0.002 * np.sin(2 * np.pi * F_TANK * t + 0.4)
    large = 0.02 * np.sin(2 * np.pi * F_TANK * t + 0.4)
    first = osc.in_phase_share(t, small + differential, small - differential, 2e-9, 20e-9)
    second = osc.in_phase_share(t, large + differential, large - differential, 2e-9, 20e-9)
    assert second / first == pytest.approx(10, rel=0.02)


def test_in_phase_share_needs_enough_cycles():
    t = np.linspace(0, 2e-9, 4001)
    differential = 0.5 * np.sin(2 * np.pi * F_TANK * t)
    with pytest.raises(MeasureError):
        osc.in_phase_share(t, differential, -differential, 0, 2e-9)
