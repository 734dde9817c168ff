"""Fits of the LO model's parameters from block runs, and the model's own figures from its LO edges."""

import math
import re

import numpy as np
from scipy.optimize import least_squares
from scipy.special import jv

from .waves import MeasureError, crossings

BITS = 8
NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"


def _finite(name, *arrays):
    out = [np.asarray(array, dtype=float) for array in arrays]
    if not all(np.all(np.isfinite(array)) for array in out):
        raise MeasureError(f"{name}: NaN or infinite input")
    return out


# tank

def tank_capacitance(f_lo, inductance):
    """Capacitance of one tank half that resonates with the inductance at twice the LO frequency."""
    f_lo, = _finite("tank capacitance", f_lo)
    if inductance <= 0 or np.any(f_lo <= 0):
        raise MeasureError("the inductance and the LO frequency must be positive")
    return 1.0 / (inductance * (4 * math.pi * f_lo) ** 2)


def bank_capacitance(code, unit, off):
    """The bank at a code: bit k holds 2**k units, and a bit that is off leaves its units in series
    with the parasitic capacitance `off` of its plates."""
    total = 0.0
    for bit in range(BITS):
        units = unit * 2 ** bit
        total += units if (int(code) >> bit) & 1 else units * off / (units + off)
    return total


def fit_bank(codes, capacitances):
    """(fixed, unit, off) from the tank capacitance at three codes or more: fixed + bank_capacitance."""
    codes = [int(code) for code in codes]
    capacitances, = _finite("bank fit", capacitances)
    if len(set(codes)) < 3 or len(codes) != len(capacitances):
        raise MeasureError("the bank fit needs the capacitance at three distinct codes or more")
    if any(not 0 <= code < 2 ** BITS for code in codes):
        raise MeasureError(f"a code lies outside 0 to {2 ** BITS - 1}")
    slope, intercept = np.polyfit(codes, capacitances, 1)
    if slope <= 0:
        raise MeasureError("the tank capacitance does not rise with the code")

    def error(x):
        return [x[0] + bank_capacitance(code, x[1], x[2]) - value for code, value in zip(codes, capacitances)]

    # Scaled to femtofarads, so the solver's steps suit the problem.
    scale = 1e15
    found = least_squares(lambda x: np.array(error(x / scale)) * scale,
                          [intercept * scale, slope * scale, 4 * slope * scale],
                          bounds=([0, 0, 0], [np.inf, np.inf, np.inf]))
    if not found.success:
        raise MeasureError(f"the bank fit did not converge: {found.message}")
    fixed, unit, off = found.x / scale
    if unit <= 0 or off <= 0:
        raise MeasureError("the bank fit gives no positive unit or off-state capacitance")
    return fixed, unit, off


def varactor_capacitance(vctrl, span, middle, width):
    return 0.5 * span * np.tanh((np.asarray(vctrl, dtype=float) - middle) / width)


def fit_varactor(vctrl, capacitances):
    """(level, span, middle, width): level + varactor_capacitance over the VCTRL sweep at one code."""
    vctrl, capacitances = _finite("varactor fit", vctrl, capacitances)
    if len(vctrl) < 5 or len(vctrl) != len(capacitances) or len(set(vctrl)) != len(vctrl):
        raise MeasureError("the varactor fit needs five distinct VCTRL values or more")
    order = np.argsort(vctrl)
    vctrl, capacitances = vctrl[order], capacitances[order]
    low, high = vctrl[0], vctrl[-1]
    scale = 1e15

    def error(x):
        level, span, middle, width = x
        return level + varactor_capacitance(vctrl, span, middle, width) - capacitances * scale

    start = [capacitances.mean() * scale, (capacitances[-1] - capacitances[0]) * scale, 0.5 * (low + high),
             0.25 * (high - low)]
    found = least_squares(error, start, bounds=([-np.inf, -np.inf, low - (high - low), 0.02 * (high - low)],
                                                [np.inf, np.inf, high + (high - low), 4 * (high - low)]))
    if not found.success:
        raise MeasureError(f"the varactor fit did not converge: {found.message}")
    level, span, middle, width = found.x
    return level / scale, span / scale, middle, width


def tank_lo(inductance, capacitance):
    if inductance <= 0 or capacitance <= 0:
        raise MeasureError("the tank needs a positive inductance and capacitance")
    return 1.0 / (4 * math.pi * math.sqrt(inductance * capacitance))


# LDO

def line_regulation(vin, vddc, at):
    """(slope of VDDC against VIN by least squares, VDDC at the VIN `at`) from a DC sweep."""
    vin, vddc = _finite("line regulation", vin, vddc)
    if len(vin) < 2 or len(vin) != len(vddc) or np.any(np.diff(vin) <= 0):
        raise MeasureError("the line regulation needs two VIN values or more, rising")
    if not vin[0] <= at <= vin[-1]:
        raise MeasureError(f"VIN {at:g} V is outside the sweep")
    return float(np.polyfit(vin, vddc, 1)[0]), float(np.interp(at, vin, vddc))


def magnitude_at(frequency, gain, at):
    """|gain| at one frequency, interpolated on log scales."""
    frequency, = _finite("gain", frequency)
    magnitude = np.abs(np.asarray(gain, dtype=complex))
    if len(frequency) < 2 or np.any(np.diff(frequency) <= 0) or frequency[0] <= 0 or np.any(magnitude <= 0):
        raise MeasureError("the sweep needs rising positive frequencies and a non-zero gain")
    if not frequency[0] <= at <= frequency[-1]:
        raise MeasureError(f"{at:g} Hz is outside the sweep")
    return float(np.exp(np.interp(np.log(at), np.log(frequency), np.log(magnitude))))


def ripple_magnitude(frequency, line_reg, ripple_gain, corner):
    """|VDDC/VIN| of the model: line_reg through a pole at the corner, ripple_gain above it."""
    x = np.asarray(frequency, dtype=float) / corner
    return np.sqrt((line_reg ** 2 + (ripple_gain * x) ** 2) / (1 + x ** 2))


def ripple_path(frequency, gain, line_reg, f_ripple):
    """(ripple_gain, corner) of the model's VIN path.

    The magnitude matches the sweep exactly at f_ripple, and the corner is the one whose curve lies
    nearest the sweep on log scales.
    """
    frequency, = _finite("ripple path", frequency)
    target = magnitude_at(frequency, gain, f_ripple)
    measured = np.abs(np.asarray(gain, dtype=complex))
    if line_reg == 0:
        raise MeasureError("the line regulation must not be zero")
    best = None
    for corner in np.logspace(np.log10(frequency[0]), np.log10(frequency[-1]), 400):
        x = f_ripple / corner
        square = (target ** 2 * (1 + x ** 2) - line_reg ** 2) / x ** 2
        if square <= 0:
            continue
        ripple_gain = math.sqrt(square)
        cost = np.sum(np.log(ripple_magnitude(frequency, line_reg, ripple_gain, corner) / measured) ** 2)
        if best is None or cost < best[0]:
            best = (cost, ripple_gain, corner)
    if best is None:
        raise MeasureError(f"no corner gives {target:.3g} V/V at {f_ripple:g} Hz from {line_reg:.3g} V/V at DC")
    return best[1], best[2]


def corner_frequency(frequency, gain):
    """Where |gain| first falls to its low-frequency value over sqrt(2); the sweep must start flat."""
    frequency, = _finite("corner", frequency)
    magnitude = np.abs(np.asarray(gain, dtype=complex))
    if len(frequency) < 3 or np.any(np.diff(frequency) <= 0) or frequency[0] <= 0 or magnitude[0] <= 0:
        raise MeasureError("the sweep needs rising positive frequencies and a non-zero gain")
    if abs(magnitude[1] / magnitude[0] - 1) > 0.01:
        raise MeasureError("the sweep does not start below the corner")
    level = magnitude[0] / math.sqrt(2)
    below = np.nonzero(magnitude < level)[0]
    if len(below) == 0:
        raise MeasureError("the gain never falls by 3 dB within the sweep")
    i = below[0]
    fraction = (magnitude[i - 1] - level) / (magnitude[i - 1] - magnitude[i])
    return float(10 ** (np.log10(frequency[i - 1]) + fraction * np.log10(frequency[i] / frequency[i - 1])))


# start

def growth(t, tank_diff, enable, steady):
    """(time from enable to half the steady amplitude, time constant of a logistic curve through it and 90 %)."""
    t, tank_diff = _finite("growth", t, tank_diff)
    if steady <= 0 or not t[0] <= enable < t[-1]:
        raise MeasureError("the growth needs a positive steady amplitude and an enable inside the run")
    envelope = np.abs(tank_diff)
    found = []
    for share in (0.5, 0.9):
        above = np.nonzero((t >= enable) & (envelope >= share * steady))[0]
        if len(above) == 0:
            raise MeasureError(f"the tank never reaches {100 * share:g} % of its steady amplitude")
        found.append(t[above[0]] - enable)
    half, ninety = found
    if ninety <= half:
        raise MeasureError("the tank reaches 90 % of its amplitude no later than half of it")
    return float(half), float((ninety - half) / math.log(9))


# model run

def edge_frequency(edges):
    """Mean frequency of a train of rising edges, from a straight line through their times."""
    edges, = _finite("edges", edges)
    if len(edges) < 100 or np.any(np.diff(edges) <= 0):
        raise MeasureError(f"{len(edges)} edges; a hundred or more, rising in time, are needed")
    period = np.polyfit(np.arange(len(edges)), edges, 1)[0]
    return float(1.0 / period)


def spur_dbc(edges, f_modulation, resolution):
    """Sideband at f_modulation against the carrier, in dBc, from the LO's rising-edge times.

    The edges' departure from even spacing is the phase modulation. A sine and cosine at
    f_modulation are fitted to it with the edge count, and the phase amplitude beta gives the first
    sideband J1(beta) against the carrier J0(beta). A departure below the time resolution of the
    edges is no measurement.
    """
    edges, = _finite("edges", edges)
    if len(edges) < 100 or np.any(np.diff(edges) <= 0):
        raise MeasureError(f"{len(edges)} edges; a hundred or more, rising in time, are needed")
    span = edges[-1] - edges[0]
    if span * f_modulation < 4:
        raise MeasureError(f"the edges cover {span * f_modulation:.2f} modulation periods, four or more are needed")
    angle = 2 * math.pi * f_modulation * edges
    basis = np.column_stack([np.ones(len(edges)), np.arange(len(edges)), np.sin(angle), np.cos(angle)])
    coefficients = np.linalg.lstsq(basis, edges, rcond=None)[0]
    period = coefficients[1]
    swing = math.hypot(coefficients[2], coefficients[3])
    if swing < 2 * resolution:
        raise MeasureError(f"the edges move {swing * 1e15:.2f} fs at {f_modulation:g} Hz, "
                           f"within the {resolution * 1e15:g} fs time step")
    beta = 2 * math.pi * swing / period
    return float(20 * math.log10(jv(1, beta) / jv(0, beta)))


def printed(text, name):
    """The last value printed as 'name = number'."""
    found = re.findall(rf"(?m)^{re.escape(name)}\s*=\s*({NUMBER})\s*$", text)
    if not found:
        raise MeasureError(f"no '{name} = number' line")
    return float(found[-1])


def read_edges(path):
    """One edge time to a line, in ns as Icarus writes them, returned in seconds."""
    try:
        lines = path.read_text().split()
    except OSError as error:
        raise MeasureError(f"{path.name}: {error}") from None
    try:
        return 1e-9 * np.array([float(line) for line in lines])
    except ValueError:
        raise MeasureError(f"{path.name} holds a line that is not a time") from None


def enable_time(t, enable, level):
    """The single rising edge of an enable."""
    found = crossings(t, enable, level, rising=True)
    if len(found) != 1:
        raise MeasureError(f"expected one rising enable edge, found {len(found)}")
    return float(found[0])
