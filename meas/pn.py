"""Phase-noise arithmetic of the pn bench: the LTI term from .noise, the FM terms and their sum."""

import math
import re

import numpy as np

from .raw import read_raw
from .waves import MeasureError

# ngspice lines that void a run, and the fallbacks that leave an operating point that is not a DC solution
LOG_PROBLEMS = re.compile(
    r"(?im)^\s*(error\b.*|fatal\b.*|.*simulation\(s\) aborted.*|.*timestep too small.*|.*stepping failed.*|"
    r"note: transient op started.*|warning: noise input source.*|warning from checkvalid.*|"
    r".*no such (vector|plot|command).*|.*could not find a valid modelname.*|.*unknown subckt.*)$")


def log_problems(text):
    """The lines of an ngspice log that make its results worthless."""
    return [match.group(0).strip() for match in LOG_PROBLEMS.finditer(text)]


def noise_plot(path, points=None):
    """The spectral plot of a .noise run written with sqrnoise set: {name: array}, densities in V^2/Hz.

    Every generator and device contribution must be finite and non-negative. The kit gives a fully-on
    nfet_g5v0d10v5 negative thermal noise, which would otherwise make the total read low.
    """
    try:
        plots = [plot for plot in read_raw(path) if "frequency" in plot and "onoise_spectrum" in plot]
    except OSError as error:
        raise MeasureError(f"{path}: {error}") from None
    if not plots:
        raise MeasureError(f"{path}: no noise spectrum")
    plot = plots[0]
    frequency = np.real(plot["frequency"])
    if points is not None and len(frequency) != points:
        raise MeasureError(f"{path}: {len(frequency)} frequencies, expected {points}")
    contributions = [name for name in plot if name.startswith("onoise") and name != "onoise_spectrum"]
    if not contributions:
        raise MeasureError(f"{path}: no contribution of any device; the noise run needs its summary count")
    bad = [name for name, values in plot.items() if name != "frequency" and not np.all(np.isfinite(values))]
    if bad:
        raise MeasureError(f"{path}: NaN or infinite noise in {', '.join(bad[:5])}")
    negative = [name for name in contributions + ["onoise_spectrum", "inoise_spectrum"]
                if name in plot and np.any(np.real(plot[name]) < 0)]
    if negative:
        raise MeasureError(f"{path}: negative noise from {', '.join(negative[:5])}"
                           + (f" and {len(negative) - 5} more" if len(negative) > 5 else ""))
    return {name: np.real(values) for name, values in plot.items()}


def device_density(plot, instances, index=0):
    """Output noise of the given devices at one frequency point, in V^2/Hz.

    The device totals are the contributions whose names end in the model after the instance path
    (onoise.m.xcore.xm1.msky130_fd_pr__nfet_01v8).
    """
    if not instances:
        raise MeasureError("no device to take the noise of")
    found = 0.0
    for instance in instances:
        pattern = re.compile(rf"onoise\.m\.{re.escape(instance)}\.m\w+")
        names = [name for name in plot if pattern.fullmatch(name)]
        if len(names) != 1:
            raise MeasureError(f"expected one noise contribution of {instance}, found {len(names)}")
        found += plot[names[0]][index]
    return found


def referred_density(plot, instances, index=0):
    """Noise of the given devices referred to the noise run's input source, at one frequency point;
    the gain is the run's output over its input noise."""
    total, referred = plot["onoise_spectrum"][index], plot["inoise_spectrum"][index]
    if total <= 0 or referred <= 0:
        raise MeasureError("the noise run has no output or input noise")
    return device_density(plot, instances, index) * referred / total


def admittance_slope(frequency, impedance):
    """|dY/d(omega)| at the middle of three frequencies, from the impedance seen by a test current.

    Near resonance this is twice the tank's capacitance. It hardly depends on the net conductance,
    so the slope taken at the operating point serves for the steady oscillation too.
    """
    frequency = np.asarray(frequency, dtype=float)
    impedance = np.asarray(impedance, dtype=complex)
    if frequency.shape != (3,) or impedance.shape != (3,):
        raise MeasureError("the admittance slope needs exactly three frequencies")
    if not np.all(np.isfinite(impedance)) or np.any(impedance == 0) or not frequency[0] < frequency[1] < frequency[2]:
        raise MeasureError("impedance samples are not usable")
    admittance = 1.0 / impedance
    return float(abs(admittance[2] - admittance[0]) / (2 * math.pi * (frequency[2] - frequency[0])))


def lti_dbc(current_density, slope, amplitude, offset):
    """Tank phase noise from the LTI model, in dBc/Hz at the tank's carrier.

    current_density is the noise of every device referred to a differential current across the tank
    (A^2/Hz), slope is |dY/d(omega)| there, amplitude the differential peak swing. At steady state the
    net admittance is zero at the carrier, so an offset of d(omega) sees Y = j slope d(omega). Half of
    the noise is AM and is removed, the rest is taken against the carrier's power, as in the
    dissertation's equation 3-25.
    """
    if current_density <= 0 or slope <= 0 or amplitude <= 0 or offset <= 0:
        raise MeasureError("the LTI term needs a positive noise, slope, amplitude and offset")
    noise_voltage = current_density / (slope * 2 * math.pi * offset) ** 2
    return 10 * math.log10(noise_voltage / amplitude ** 2)


def fm_dbc(sensitivity, voltage_density, offset):
    """Narrowband FM: L = (K sqrt(S) / (sqrt(2) fm))^2 in dBc/Hz, K in Hz/V, S in V^2/Hz."""
    if voltage_density <= 0 or offset <= 0 or sensitivity == 0:
        raise MeasureError("the FM term needs a non-zero sensitivity and positive noise and offset")
    return 20 * math.log10(abs(sensitivity) * math.sqrt(voltage_density) / (math.sqrt(2) * offset))


def divided(dbc, ratio=2):
    """Phase noise after an ideal divider: the phase deviation falls by the ratio."""
    return dbc - 20 * math.log10(ratio)


def total_dbc(terms):
    """Power sum of uncorrelated terms in dBc/Hz."""
    values = list(terms)
    if not values or not all(math.isfinite(value) for value in values):
        raise MeasureError("every term must be a finite dBc/Hz value")
    return 10 * math.log10(sum(10 ** (value / 10) for value in values))


def sensitivity(f_up, f_down, step):
    """Central difference in Hz/V from the frequencies with a rail moved by +step and -step."""
    if step <= 0:
        raise MeasureError("the step must be positive")
    return (f_up - f_down) / (2 * step)
