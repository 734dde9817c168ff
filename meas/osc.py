"""Oscillator checks: the tank must ring and the divider must be locked to half its frequency."""

import numpy as np

from .waves import MeasureError, amplitude, frequency, window

LOCK_TOLERANCE = 1e-3


def tank_lock(t, tank_p, tank_n, lo_p, lo_n, start, stop, min_amplitude, tolerance=LOCK_TOLERANCE):
    """Tank and LO figures over a window, or MeasureError when the divider is not locked.

    The tank is read differentially (gate to gate), the LO as one differential output pair.
    A silent tank, or an LO off half the tank frequency by more than the tolerance, is a failed
    run: a divider that free-runs still toggles, so its frequency alone proves nothing.
    """
    t = np.asarray(t, dtype=float)
    tank = np.asarray(tank_p, dtype=float) - np.asarray(tank_n, dtype=float)
    lo = np.asarray(lo_p, dtype=float) - np.asarray(lo_n, dtype=float)
    tw, tank_w = window(t, tank, start, stop)
    _, lo_w = window(t, lo, start, stop)
    swing = amplitude(tw, tank_w, start, stop)
    if swing < min_amplitude:
        raise MeasureError(f"tank amplitude {swing:.4g} V is below {min_amplitude:g} V: the tank is not ringing")
    f_tank = frequency(tw, tank_w - np.mean(tank_w), 0.0)
    f_lo = frequency(tw, lo_w - np.mean(lo_w), 0.0)
    error = abs(f_lo / (0.5 * f_tank) - 1.0)
    if error > tolerance:
        raise MeasureError(
            f"LO {f_lo / 1e6:.2f} MHz is not half the tank's {f_tank / 1e6:.2f} MHz "
            f"({100 * error:.3f} % off): the divider is not locked")
    return {"f_tank": f_tank, "f_lo": f_lo, "tank_amplitude": swing}


def tone(t, y, f):
    """Amplitude of the tone at f, from a Hann-windowed transform over the samples."""
    t, y = np.asarray(t, dtype=float), np.asarray(y, dtype=float)
    span = t[-1] - t[0]
    hann = 0.5 - 0.5 * np.cos(2 * np.pi * (t - t[0]) / span)
    y = y - np.trapezoid(y * hann, t) / np.trapezoid(hann, t)
    return 2 * abs(np.trapezoid(y * hann * np.exp(-2j * np.pi * f * t), t)) / np.trapezoid(hann, t)


def in_phase_share(t, tank_p, tank_n, start, stop):
    """Largest in-phase (common-mode) tone of the tank as a share of the differential tone.

    The in-phase tones are searched from a quarter to 1.75 times the oscillation frequency, so an
    in-phase mode of its own (the unbanked mode sits near 4 GHz) is caught as well as the common-mode
    part of the oscillation. The second harmonic, which the pair's rectification always puts on the
    common mode, lies outside that band.
    """
    common = 0.5 * (np.asarray(tank_p, dtype=float) + np.asarray(tank_n, dtype=float))
    differential = np.asarray(tank_p, dtype=float) - np.asarray(tank_n, dtype=float)
    tw, common_w = window(t, common, start, stop)
    _, diff_w = window(t, differential, start, stop)
    f = frequency(tw, diff_w - np.mean(diff_w), 0.0)
    span = tw[-1] - tw[0]
    if span * f < 8:
        raise MeasureError("fewer than 8 oscillation cycles in the window")
    diff_tone = tone(tw, diff_w, f)
    if diff_tone <= 0:
        raise MeasureError("no differential tone")
    grid = np.arange(0.25 * f, 1.75 * f, 0.25 / span)
    common_tone = max(tone(tw, common_w, g) for g in grid)
    return common_tone / diff_tone
