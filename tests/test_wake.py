import numpy as np
import pytest

from meas import wake
from meas.waves import MeasureError

SWEEP = """pd_latency_ns = 183.1290
amp_latency_ns = 120.5000
pd_latency_cycles = 2.9975
amp_latency_cycles = 1.9723
phase_failures = 0
"""


def test_latencies_are_read_from_the_sweep():
    found = wake.icarus_latencies(SWEEP)
    assert found == {"pd_latency_ns": pytest.approx(183.129), "amp_latency_ns": pytest.approx(120.5)}


@pytest.mark.parametrize("text", [SWEEP.replace("amp_latency_ns", "amp_latency"),
                                  SWEEP.replace("phase_failures = 0", "phase_failures = 2"),
                                  SWEEP.replace("183.1290", "nan"), "", "pd_latency_ns = 0\namp_latency_ns = 5\n"
                                  "phase_failures = 0\n"])
def test_a_missing_or_wrong_sweep_fails(text):
    with pytest.raises(MeasureError):
        wake.icarus_latencies(text)


def test_total_adds_the_steps_and_takes_the_slower_start():
    latencies = {"pd_latency_ns": 183.0, "amp_latency_ns": 180.0}
    ldo_start = wake.LDO_START_CYCLES * wake.PERIOD * 1e9
    fast = {"ldo_start_ns": 100.0, "core_to_amp_ok_ns": 150.0}
    slow = {"ldo_start_ns": 100.0, "core_to_amp_ok_ns": 200.0}
    expected = 183.0 + ldo_start + 200.0 + 180.0
    assert wake.total_ns(latencies, [fast, slow]) == pytest.approx(expected)
    assert wake.total_ns(latencies, [slow, fast]) == pytest.approx(expected)


def test_a_slow_regulator_counts_in_place_of_its_slot():
    latencies = {"pd_latency_ns": 183.0, "amp_latency_ns": 180.0}
    late = {"ldo_start_ns": 400.0, "core_to_amp_ok_ns": 150.0}
    assert wake.total_ns(latencies, [late]) == pytest.approx(183.0 + 400.0 + 150.0 + 180.0)


def test_rail_entry_is_the_first_time_inside_the_band():
    t = np.linspace(0, 1e-6, 10001)
    rail = 1.8 * (1 - np.exp(-t / 100e-9))
    expected = -100e-9 * np.log(0.01)
    assert wake.rail_entry(t, rail, 1.8, 0.01, 0.0) == pytest.approx(expected, abs=0.2e-9)
    with pytest.raises(MeasureError):
        wake.rail_entry(t, 0.5 * rail, 1.8, 0.01, 0.0)


def shifter_columns(delay_rise, delay_fall, stuck=False):
    t = np.linspace(0, 600e-9, 60001)
    step = lambda at: (t >= at).astype(float)  # noqa: E731
    en = 1.6 * (step(50e-9) - step(450e-9))
    fast = 1.6 * (step(50e-9) - step(233e-9))
    columns = {"time": t, "en_ldo": en, "ref_fast": fast, "vddc": np.full_like(t, 1.8)}
    for name, rise, fall in (("en", 50e-9, 450e-9), ("fast", 50e-9, 233e-9)):
        high = 3.6 * (step(rise + delay_rise) - step(fall + delay_fall))
        columns[f"{name}_hv"] = 0.5 * high if stuck else high
        columns[f"{name}_hvb"] = 3.6 - high
    return columns


def test_shifter_delay_is_the_slowest_edge():
    found = wake.shifter_figures(shifter_columns(3e-9, 1e-9), 3.6, 1.6)
    assert found["shift_delay_ns"] == pytest.approx(3.0, abs=0.02)
    found = wake.shifter_figures(shifter_columns(1e-9, 3e-9), 3.6, 1.6)
    assert found["shift_delay_ns"] == pytest.approx(3.0, abs=0.02)


def test_a_shifter_that_does_not_reach_vin_fails():
    with pytest.raises(MeasureError):
        wake.shifter_figures(shifter_columns(3e-9, 1e-9, stuck=True), 3.6, 1.6)


def oscillating_run(f_tank=3.15e9, growth_at=400e-9, shift=0.0):
    """Signals of one start: the tank grows from growth_at to 0.5 V, the LO follows at half the tank frequency."""
    t = np.arange(0, 900e-9, 5e-12)
    envelope = 0.5 * np.clip((t - growth_at) / 100e-9, 0, 1)
    f = f_tank * (1 + shift * (t < 700e-9))
    phase = 2 * np.pi * np.cumsum(f) * 5e-12
    signals = {"g1": 0.8 + 0.5 * envelope * np.sin(phase), "g2": 0.8 - 0.5 * envelope * np.sin(phase),
               "lo_ip": 0.9 + 0.8 * np.sin(phase / 2), "vddc": np.where(t > 100e-9, 1.8, 0.0),
               "vb": np.where(t > 400e-9, 0.75, 0.0)}
    signals["lo_in"] = 1.8 - signals["lo_ip"]
    return t, signals


def test_start_figures_read_the_amplitude_share_and_the_frequency():
    t, s = oscillating_run(shift=1e-3)
    marks = {"release": 10e-9, "en_ldo": 100e-9, "en_core": 400e-9, "amp_ok": 450e-9, "ready": 650e-9, "end": 900e-9}
    steady = wake.osc.tank_lock(t, s["g1"], s["g2"], s["lo_ip"], s["lo_in"], 850e-9, 900e-9, 0.1)
    found = wake.start_figures(t, s, 0.9, marks, {"vddc": 1.8, "vb": 0.75}, steady)
    assert found["amp_ok_share_pct"] == pytest.approx(50.0, abs=2.0)
    assert found["f_ready_dev_mhz"] == pytest.approx(1.575, rel=0.05)
    assert found["core_to_amp_ok_ns"] == pytest.approx(50.0)
    assert found["ready_ns"] == pytest.approx(640.0)
    assert found["vddc_min_v"] == pytest.approx(1.8)


def test_start_peak_counts_ldo_start_alone():
    t, s = oscillating_run()
    s["vddc"] = np.where(t > 100e-9, 1.8, 0.0) + 0.15 * np.exp(-((t - 200e-9) / 10e-9) ** 2) \
        + 0.3 * np.exp(-((t - 600e-9) / 10e-9) ** 2) + 0.5 * np.exp(-((t - 50e-9) / 5e-9) ** 2)
    marks = {"release": 10e-9, "en_ldo": 100e-9, "en_core": 400e-9, "amp_ok": 450e-9, "ready": 650e-9, "end": 900e-9}
    steady = wake.osc.tank_lock(t, s["g1"], s["g2"], s["lo_ip"], s["lo_in"], 850e-9, 900e-9, 0.1)
    found = wake.start_figures(t, s, 0.9, marks, {"vddc": 1.8, "vb": 0.75}, steady)
    assert found["vddc_start_peak_v"] == pytest.approx(1.95, abs=1e-3)
    assert found["vddc_max_v"] == pytest.approx(2.1, abs=1e-3)


def ldo_start_columns(peak=0.1, enabled=1.81):
    """EN_LDO from 50 to 450 ns; VDDC ramps from 150 to 190 ns, then a bump of the given height at 260 ns."""
    t = np.arange(0, 600e-9, 0.1e-9)
    en = 1.6 * ((t >= 50e-9) & (t < 450e-9))
    rail = enabled * np.clip((t - 150e-9) / 40e-9, 0, 1) * (t < 450e-9)
    bump = peak * np.exp(-((t - 260e-9) / 8e-9) ** 2)
    late = 0.4 * np.exp(-((t - 500e-9) / 8e-9) ** 2)
    return {"time": t, "en_ldo": en, "vddc": rail + bump + late}


def test_ldo_start_reads_the_peak_and_the_entry():
    found = wake.ldo_start_figures(ldo_start_columns(0.1), 1.6)
    assert found["vddc_start_peak_v"] == pytest.approx(1.91, abs=1e-3)
    assert found["vddc_enabled_v"] == pytest.approx(1.81, abs=1e-3)
    assert found["ldo_start_ns"] == pytest.approx(1e9 * (150e-9 + 0.99 * 40e-9 - 50e-9), abs=0.3)
    flat = wake.ldo_start_figures(ldo_start_columns(0.0), 1.6)
    assert flat["vddc_start_peak_v"] == pytest.approx(1.81, abs=1e-3)


def test_an_ldo_that_does_not_start_fails():
    with pytest.raises(MeasureError):
        wake.ldo_start_figures(ldo_start_columns(0.0, enabled=0.001), 1.6)
    columns = ldo_start_columns()
    columns["en_ldo"] = np.zeros_like(columns["time"])
    with pytest.raises(MeasureError):
        wake.ldo_start_figures(columns, 1.6)


def test_worst_of_takes_the_worse_start_in_either_order():
    cold = {"ldo_start_ns": 150.0, "vddc_min_v": 1.75, "vddc_max_v": 1.82, "vddc_start_peak_v": 1.84,
            "f_ready_dev_mhz": 0.4, "amp_ok_share_pct": 80.0}
    restart = {"ldo_start_ns": 120.0, "vddc_min_v": 1.70, "vddc_max_v": 1.85, "vddc_start_peak_v": 1.81,
               "f_ready_dev_mhz": 1.2, "amp_ok_share_pct": 90.0}
    expected = {"ldo_start_ns": 150.0, "vddc_min_v": 1.70, "vddc_max_v": 1.85, "vddc_start_peak_v": 1.84,
                "f_ready_dev_mhz": 1.2, "amp_ok_share_min_pct": 80.0, "amp_ok_share_max_pct": 90.0}
    assert wake.worst_of([cold, restart]) == expected
    assert wake.worst_of([restart, cold]) == expected


def test_a_garbled_or_missing_run_fails(tmp_path):
    (tmp_path / "wake.raw").write_bytes(b"Title: wake\nNo. Variables: 3\nNo. Points: 2\nVariables:\n\t0\ttime\ttime\n"
                                        b"Values:\n0\t0\n\t1\n")
    with pytest.raises(MeasureError):
        wake.read_run(tmp_path)
    with pytest.raises(OSError):
        wake.read_run(tmp_path / "absent")


def step_signals(pulse_at):
    """Two starts as the enables give them: PD falls at 72 ns and again 30 ns after a pulse."""
    t = np.arange(0, pulse_at + 900e-9, 0.1e-9)
    high = lambda start, stop=np.inf: 1.8 * ((t >= start) & (t < stop))  # noqa: E731
    second = pulse_at + 30e-9
    s = {"pd": high(0, 72e-9) + high(pulse_at, second)}
    for name, delay in (("en_ldo", 183e-9), ("en_core", 427e-9), ("amp_ok", 490e-9), ("lo_ready", 610e-9)):
        s[name] = high(72e-9 + delay, pulse_at) + high(second + delay)
    return t, s


def test_marks_follow_both_starts():
    t, s = step_signals(1.3e-6)
    cold, restart = wake.marks_of(t, s, 0.9)
    assert cold["en_core"] - cold["release"] == pytest.approx(427e-9, abs=0.2e-9)
    assert restart["release"] == pytest.approx(1.33e-6, abs=0.2e-9)
    assert restart["ready"] - restart["release"] == pytest.approx(610e-9, abs=0.2e-9)
    assert cold["pulse"] == pytest.approx(1.3e-6, abs=0.2e-9)


def test_a_pulse_before_the_steady_stretch_fails():
    t, s = step_signals(0.9e-6)
    with pytest.raises(MeasureError):
        wake.marks_of(t, s, 0.9)
