import importlib.util
import math
from pathlib import Path

import numpy as np
import pytest

from meas import pn
from meas.waves import MeasureError

BOLTZMANN = 1.380649e-23
CASES = Path(__file__).parent / "cases"


def binary_noise_raw(path, columns):
    """A spectral noise plot as ngspice writes it in binary, from {name: values}."""
    names = list(columns)
    points = len(columns[names[0]])
    header = ["Title: pn test", "Date: none", "Plotname: Noise Spectral Density Curves", "Flags: real",
              f"No. Variables: {len(names)}", f"No. Points: {points}", "Variables:"]
    header += [f"\t{index}\t{name}\tvoltage-density" for index, name in enumerate(names)]
    table = np.array([columns[name] for name in names], dtype="<f8").T
    path.write_bytes(("\n".join(header) + "\nBinary:\n").encode() + table.tobytes())
    return path


# LTI term

def test_lti_of_a_parallel_tank_by_hand():
    # 1 kohm across 1 pF at 300 K, 1 V peak, 1 MHz offset:
    # S = 4kT/R = 1.6568e-23 A^2/Hz, v^2 = S / (2C * 2 pi fm)^2 = 1.0492e-13, so -129.79 dBc/Hz
    current = 4 * BOLTZMANN * 300 / 1e3
    assert pn.lti_dbc(current, 2e-12, 1.0, 1e6) == pytest.approx(-129.79, abs=0.01)


def test_lti_matches_the_dissertation_for_the_primary_resistance():
    # Equation 3-25: L = 2kT Rlp / V^2 (w0/dw)^2 with Rlp 9.237 ohm, V 0.5 V, 3.15 GHz, 1 MHz: -115.18 dBc/Hz.
    # Across the tank, Rlp in each half is a current 2kT Rlp / (w0 Lp)^2 and the slope is 1/(w0^2 Lp).
    omega = 2 * math.pi * 3.15e9
    inductance = 2.222e-9
    current = 2 * BOLTZMANN * 300 * 9.237 / (omega * inductance) ** 2
    slope = 1 / (omega ** 2 * inductance)
    assert pn.lti_dbc(current, slope, 0.5, 1e6) == pytest.approx(-115.18, abs=0.01)


def test_lti_scales_with_amplitude_and_slope():
    base = pn.lti_dbc(1e-22, 1e-12, 0.5, 1e6)
    assert pn.lti_dbc(1e-22, 1e-12, 1.0, 1e6) == pytest.approx(base - 6.02, abs=0.01)
    assert pn.lti_dbc(1e-22, 2e-12, 0.5, 1e6) == pytest.approx(base - 6.02, abs=0.01)
    assert pn.lti_dbc(2e-22, 1e-12, 0.5, 1e6) == pytest.approx(base + 3.01, abs=0.01)


def test_divider_takes_6_db():
    assert pn.divided(-110.0) == pytest.approx(-116.02, abs=0.01)


@pytest.mark.parametrize("arguments", [(0, 1e-12, 0.5, 1e6), (1e-22, 0, 0.5, 1e6), (1e-22, 1e-12, 0, 1e6)])
def test_lti_without_noise_slope_or_swing_fails(arguments):
    with pytest.raises(MeasureError):
        pn.lti_dbc(*arguments)


# FM terms

def test_fm_term_by_hand():
    # 30 MHz/V and 40 nV/rtHz: 1.2 Hz/rtHz of frequency noise, / (sqrt 2 * 1 MHz), squared: -121.43 dBc/Hz
    assert pn.fm_dbc(30e6, (40e-9) ** 2, 1e6) == pytest.approx(-121.43, abs=0.01)


def test_fm_term_equals_frequency_noise_over_twice_the_offset_squared():
    sensitivity, density, offset = 200e6, (8e-9) ** 2, 1e6
    assert pn.fm_dbc(sensitivity, density, offset) == pytest.approx(
        10 * math.log10(sensitivity ** 2 * density / (2 * offset ** 2)), abs=1e-9)


def test_fm_term_ignores_the_sign_and_doubles_by_6_db():
    assert pn.fm_dbc(-30e6, 1e-15, 1e6) == pytest.approx(pn.fm_dbc(30e6, 1e-15, 1e6))
    assert pn.fm_dbc(60e6, 1e-15, 1e6) - pn.fm_dbc(30e6, 1e-15, 1e6) == pytest.approx(6.02, abs=0.01)


def test_fm_term_without_noise_fails():
    with pytest.raises(MeasureError):
        pn.fm_dbc(30e6, 0.0, 1e6)


def test_sensitivity_keeps_its_sign():
    assert pn.sensitivity(1555e6, 1553e6, 0.02) == pytest.approx(50e6)
    assert pn.sensitivity(1553e6, 1555e6, 0.02) == pytest.approx(-50e6)


# sum of terms

def test_sum_by_hand_in_both_orders():
    terms = [-116.2, -121.1, -127.0]
    assert pn.total_dbc(terms) == pytest.approx(-114.72, abs=0.01)
    assert pn.total_dbc(reversed(terms)) == pytest.approx(-114.72, abs=0.01)


def test_two_equal_terms_add_3_db():
    assert pn.total_dbc([-120.0, -120.0]) == pytest.approx(-116.99, abs=0.01)


def test_sum_with_nan_fails():
    with pytest.raises(MeasureError):
        pn.total_dbc([-116.2, float("nan")])


# admittance slope

def test_slope_of_a_parallel_tank_is_twice_its_capacitance():
    capacitance, f0 = 0.6e-12, 3.1e9
    inductance = 1 / ((2 * math.pi * f0) ** 2 * capacitance)
    frequency = f0 * np.array([0.995, 1.0, 1.005])
    omega = 2 * math.pi * frequency
    impedance = 1 / (2e-3 + 1j * omega * capacitance + 1 / (1j * omega * inductance))
    assert pn.admittance_slope(frequency, impedance) == pytest.approx(2 * capacitance, rel=1e-3)


def test_slope_needs_rising_frequencies():
    with pytest.raises(MeasureError):
        pn.admittance_slope([3.2e9, 3.1e9, 3.0e9], [300 + 10j, 300, 300 - 10j])


# noise runs

def test_noise_run_and_referred_device():
    plot = pn.noise_plot(CASES / "pn_noise.txt", points=2)
    assert plot["onoise_spectrum"][0] * 1e16 == pytest.approx(4.0)
    # the device gives 3/4 of the output; the gain squared is 4, so 0.75e-16 at the input
    referred = pn.referred_density(plot, ["xcore.xm1"])
    assert referred * 1e16 == pytest.approx(0.75)


def test_device_noise_at_the_output():
    plot = pn.noise_plot(CASES / "pn_noise.txt", points=2)
    assert pn.device_density(plot, ["xcore.xm1"]) * 1e16 == pytest.approx(3.0)


def test_device_noise_of_no_device_fails():
    plot = pn.noise_plot(CASES / "pn_noise.txt", points=2)
    with pytest.raises(MeasureError):
        pn.device_density(plot, [])


def test_referred_device_that_is_not_there_fails():
    plot = pn.noise_plot(CASES / "pn_noise.txt")
    with pytest.raises(MeasureError, match="xcore.xm2"):
        pn.referred_density(plot, ["xcore.xm2"])


def test_negative_contribution_fails():
    with pytest.raises(MeasureError, match="negative noise from onoise.m.xcore.xm1"):
        pn.noise_plot(CASES / "pn_noise_negative.txt")


def test_nan_contribution_fails(tmp_path):
    path = binary_noise_raw(tmp_path / "nan.raw", {
        "frequency": [1e6], "inoise_spectrum": [1e-16], "onoise_r1": [float("nan")], "onoise_spectrum": [4e-16]})
    with pytest.raises(MeasureError, match="NaN"):
        pn.noise_plot(path)


def test_binary_negative_generator_fails(tmp_path):
    path = binary_noise_raw(tmp_path / "negative.raw", {
        "frequency": [1e6], "inoise_spectrum": [1e-16], "onoise.m.x1.mn.id": [-1e-18],
        "onoise_r1": [4e-16], "onoise_spectrum": [3.99e-16]})
    with pytest.raises(MeasureError, match="negative"):
        pn.noise_plot(path)


def test_run_without_contributions_fails(tmp_path):
    path = binary_noise_raw(tmp_path / "bare.raw", {
        "frequency": [1e6], "inoise_spectrum": [1e-16], "onoise_spectrum": [4e-16]})
    with pytest.raises(MeasureError, match="summary"):
        pn.noise_plot(path)


def test_cut_noise_run_fails():
    with pytest.raises(MeasureError):
        pn.noise_plot(CASES / "pn_noise_cut.txt")


def test_missing_noise_run_fails(tmp_path):
    with pytest.raises(MeasureError):
        pn.noise_plot(tmp_path / "absent.raw")


def test_wrong_point_count_fails():
    with pytest.raises(MeasureError, match="frequencies"):
        pn.noise_plot(CASES / "pn_noise.txt", points=3)


# ngspice logs

def test_log_problems_are_found():
    text = ("Note: Starting source stepping\nError: -781.028 out of range for cosh\n"
            "Warning: source stepping failed\nNote: Transient op started\n")
    found = pn.log_problems(text)
    assert len(found) == 3
    assert found[0].startswith("Error: -781.028")


def test_clean_log_has_no_problems():
    text = "Doing analysis at TEMP = 27.000000\nUsing SPARSE 1.3 as Direct Linear Solver\nNo. of Data Rows : 3\n"
    assert pn.log_problems(text) == []


# the bench

def test_bench_without_its_run_folder_fails(monkeypatch):
    for name in ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST"):
        monkeypatch.delenv(name, raising=False)
    spec = importlib.util.spec_from_file_location("pn_bench", Path(__file__).parent.parent / "benches" / "pn.py")
    bench = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(bench)
    assert bench.main() == 1
