from pathlib import Path

import numpy as np
import pytest
from scipy.special import jv

from meas import model
from meas.waves import MeasureError, crossings

CASES = Path(__file__).parent / "cases"
L_TANK = 2.222e-9
CODES = [0, 64, 192, 255]


def bank_lo(code, fixed=740e-15, unit=3.0e-15, off=12e-15):
    return model.tank_lo(L_TANK, fixed + model.bank_capacitance(code, unit, off))


def test_tank_capacitance_is_at_twice_the_lo():
    # 1.149 pF on 2.222 nH rings at 3.15 GHz, so the LO is 1.575 GHz
    assert model.tank_capacitance(1.575e9, L_TANK) == pytest.approx(1.149e-12, rel=2e-3)
    assert model.tank_lo(L_TANK, model.tank_capacitance(1.6e9, L_TANK)) == pytest.approx(1.6e9, rel=1e-12)


def test_bank_off_bits_keep_part_of_their_units():
    assert model.bank_capacitance(0, 3e-15, 1e-9) == pytest.approx(255 * 3e-15, rel=1e-5)
    assert model.bank_capacitance(255, 3e-15, 12e-15) == pytest.approx(255 * 3e-15, rel=1e-12)
    assert model.bank_capacitance(1, 3e-15, 12e-15) - model.bank_capacitance(0, 3e-15, 12e-15) == \
        pytest.approx(3e-15 ** 2 / 15e-15, rel=1e-12)


def test_bank_fit_finds_its_parameters_and_code_128():
    capacitances = [model.tank_capacitance(bank_lo(code), L_TANK) for code in CODES]
    fixed, unit, off = model.fit_bank(CODES, capacitances)
    assert (fixed, unit, off) == pytest.approx((740e-15, 3.0e-15, 12e-15), rel=1e-4)
    fitted = model.tank_lo(L_TANK, fixed + model.bank_capacitance(128, unit, off))
    assert fitted == pytest.approx(bank_lo(128), rel=1e-6)


def test_bank_fit_ignores_the_order_of_codes():
    capacitances = [model.tank_capacitance(bank_lo(code, unit=2.6e-15, off=5e-15), L_TANK) for code in CODES]
    forward = model.fit_bank(CODES, capacitances)
    backward = model.fit_bank(CODES[::-1], capacitances[::-1])
    assert backward == pytest.approx(forward, rel=1e-6)
    assert forward[1] == pytest.approx(2.6e-15, rel=1e-4)


def test_bank_fit_needs_three_codes_and_a_rising_capacitance():
    with pytest.raises(MeasureError, match="three distinct codes"):
        model.fit_bank([0, 255], [0.8e-12, 1.5e-12])
    with pytest.raises(MeasureError, match="does not rise"):
        model.fit_bank(CODES, [1.5e-12, 1.2e-12, 1.0e-12, 0.8e-12])
    with pytest.raises(MeasureError, match="NaN"):
        model.fit_bank(CODES, [0.8e-12, float("nan"), 1.2e-12, 1.5e-12])


def test_varactor_fit_finds_a_tanh_either_way_round():
    vctrl = np.array([0.0, 0.3, 0.6, 0.9, 1.2, 1.5, 1.8])
    for span in (-98e-15, 60e-15):
        capacitances = 980e-15 + model.varactor_capacitance(vctrl, span, 0.83, 0.63)
        level, found_span, middle, width = model.fit_varactor(vctrl[::-1], capacitances[::-1])
        assert (level, found_span, middle, width) == pytest.approx((980e-15, span, 0.83, 0.63), rel=1e-4)


def test_varactor_fit_needs_five_points():
    with pytest.raises(MeasureError, match="five distinct"):
        model.fit_varactor([0, 0.9, 1.8], [1e-12, 0.98e-12, 0.96e-12])


def test_line_regulation():
    vin = np.array([3.0, 3.3, 3.6])
    slope, at = model.line_regulation(vin, 1.8 + 2.5e-3 * (vin - 3.3), 3.3)
    assert slope == pytest.approx(2.5e-3, rel=1e-9)
    assert at == pytest.approx(1.8, abs=1e-12)
    with pytest.raises(MeasureError, match="outside"):
        model.line_regulation(vin, 1.8 + 0 * vin, 3.8)
    with pytest.raises(MeasureError, match="rising"):
        model.line_regulation(vin[::-1], 1.8 + 0 * vin, 3.3)


def test_ripple_path_meets_the_sweep_at_the_ripple():
    frequency = np.logspace(3, 8, 101)
    gain = model.ripple_magnitude(frequency, 2.5e-3, 0.4, 10e6)
    ripple_gain, corner = model.ripple_path(frequency, gain, 2.5e-3, 1e6)
    assert corner == pytest.approx(10e6, rel=0.02)
    assert ripple_gain == pytest.approx(0.4, rel=0.02)
    assert model.ripple_magnitude(1e6, 2.5e-3, ripple_gain, corner) == pytest.approx(
        model.magnitude_at(frequency, gain, 1e6), rel=1e-9)


def test_ripple_path_below_the_line_regulation_fails():
    frequency = np.logspace(3, 8, 101)
    with pytest.raises(MeasureError, match="no corner"):
        model.ripple_path(frequency, np.full_like(frequency, 1e-7), 2.5e-3, 1e6)


def test_corner_of_an_rc_filter():
    frequency = np.logspace(0, 7, 71)
    gain = 1 / (1 + 1j * frequency / 19e3)
    assert model.corner_frequency(frequency, gain) == pytest.approx(19e3, rel=0.01)
    with pytest.raises(MeasureError, match="does not start below"):
        model.corner_frequency(frequency[40:], gain[40:])
    with pytest.raises(MeasureError, match="never falls"):
        model.corner_frequency(frequency[:30], gain[:30])


def logistic_tank(t, enable, half, rise, steady=0.5, f_tank=3.1e9):
    envelope = steady / (1 + np.exp(-(t - enable - half) / rise))
    return envelope * np.sin(2 * np.pi * f_tank * t)


def test_growth_of_a_logistic_tank():
    t = np.arange(0, 100e-9, 5e-12)
    half, rise = model.growth(t, logistic_tank(t, 5e-9, 30e-9, 4e-9), 5e-9, 0.5)
    assert half == pytest.approx(30e-9, abs=0.2e-9)
    assert rise == pytest.approx(4e-9, rel=0.05)
    later, faster = model.growth(t, logistic_tank(t, 5e-9, 40e-9, 2e-9), 5e-9, 0.5)
    assert later - half == pytest.approx(10e-9, abs=0.3e-9)
    assert faster == pytest.approx(2e-9, rel=0.05)


def test_growth_that_stops_short_fails():
    t = np.arange(0, 100e-9, 5e-12)
    with pytest.raises(MeasureError, match="never reaches 90 %"):
        model.growth(t, 0.8 * logistic_tank(t, 5e-9, 30e-9, 4e-9), 5e-9, 0.5)
    with pytest.raises(MeasureError, match="never reaches 50 %"):
        model.growth(t, logistic_tank(t, 5e-9, 30e-9, 4e-9), 5e-9, 1.5)
    with pytest.raises(MeasureError, match="enable inside"):
        model.growth(t, logistic_tank(t, 5e-9, 30e-9, 4e-9), 200e-9, 0.5)


def fm_edges(beta, f_carrier=200e6, f_modulation=1e6, stop=6e-6, step=0.125e-9):
    """Rising zero crossings of a sine whose phase swings by beta at f_modulation."""
    t = np.arange(0, stop, step)
    wave = np.sin(2 * np.pi * f_carrier * t + beta * np.sin(2 * np.pi * f_modulation * t))
    return crossings(t, wave, 0.0, rising=True)


def test_spur_of_a_synthetic_fm_wave():
    for beta in (0.02, 0.08):
        expected = 20 * np.log10(jv(1, beta) / jv(0, beta))
        assert model.spur_dbc(fm_edges(beta), 1e6, 1e-15) == pytest.approx(expected, abs=0.1)


def test_spur_doubles_with_the_swing():
    small = model.spur_dbc(fm_edges(0.02), 1e6, 1e-15)
    large = model.spur_dbc(fm_edges(0.04), 1e6, 1e-15)
    assert large - small == pytest.approx(6.02, abs=0.05)


def test_spur_ignores_a_tone_elsewhere():
    edges = fm_edges(0.05, f_modulation=3e6)
    assert model.spur_dbc(edges, 3e6, 1e-15) == pytest.approx(20 * np.log10(jv(1, 0.05) / jv(0, 0.05)), abs=0.1)
    assert model.spur_dbc(edges, 1e6, 1e-15) < -70


def test_spur_below_the_time_step_fails():
    with pytest.raises(MeasureError, match="time step"):
        model.spur_dbc(fm_edges(1e-4), 1e6, 1e-13)


def test_spur_needs_whole_modulation_periods():
    with pytest.raises(MeasureError, match="modulation periods"):
        model.spur_dbc(fm_edges(0.05, stop=2e-6), 1e6, 1e-15)
    with pytest.raises(MeasureError, match="rising in time"):
        model.spur_dbc(fm_edges(0.05)[::-1], 1e6, 1e-15)


def test_edge_frequency():
    edges = np.arange(500) / 1575.42e6 + 3e-9
    assert model.edge_frequency(edges) == pytest.approx(1575.42e6, rel=1e-12)
    with pytest.raises(MeasureError, match="a hundred"):
        model.edge_frequency(edges[:50])


def test_printed_takes_the_last_value():
    text = "vddc_3v3 = 1.7\nnote\nvddc_3v3 = 1.800061\npower_down_outputs = 0\n"
    assert model.printed(text, "vddc_3v3") == pytest.approx(1.800061)
    assert model.printed(text, "power_down_outputs") == 0
    with pytest.raises(MeasureError, match="amp_v"):
        model.printed(text, "amp_v")


def test_garbled_edges_fail():
    with pytest.raises(MeasureError, match="not a time"):
        model.read_edges(CASES / "model_edges_garbled.txt")
    with pytest.raises(MeasureError, match="missing"):
        model.read_edges(CASES / "missing.txt")


def test_model_run_cut_before_its_figures_fails():
    text = (CASES / "model_tb_cut.log").read_text()
    assert model.printed(text, "amp_ok_ns") == pytest.approx(35.121)
    with pytest.raises(MeasureError, match="vddc_3v3"):
        model.printed(text, "vddc_3v3")


def test_enable_needs_one_edge():
    t = np.linspace(0, 100e-9, 1001)
    one = np.where(t > 20e-9, 1.8, 0.0)
    assert model.enable_time(t, one, 0.9) == pytest.approx(20e-9, abs=0.1e-9)
    two = np.where((t > 20e-9) & (t < 50e-9) | (t > 70e-9), 1.8, 0.0)
    with pytest.raises(MeasureError, match="found 2"):
        model.enable_time(t, two, 0.9)
