import shutil
from pathlib import Path

import numpy as np
import pytest

from meas import osc, top
from meas.waves import MeasureError

CASES = Path(__file__).parent / "cases"
PERIOD = 1 / top.REFCLK_HZ
F_TANK = 3.15e9
T_PD = 50e-9
T_LDO = 200e-9
T_READY = 560e-9
VDDL = 1.8


def ramp(t, start, rising=True, edge=0.2e-9):
    """0 to 1 (or 1 to 0) with a linear edge starting at start."""
    step = np.clip((t - start) / edge, 0.0, 1.0)
    return step if rising else 1.0 - step


def pulse(t, start, stop):
    return ramp(t, start) - ramp(t, stop)


def run_signals(ldo_cycles=4, ref_cycles=3, vb_cycles=20, tank=0.3, f_lo=F_TANK / 2, qn_swing=0.81, ivin_ma=5.0,
                q_lag_deg=90.0):
    """Waveforms of a made-up top run: sequencer steps, a tank, the LO and the supplies."""
    t = np.concatenate((np.arange(0, T_READY, 1e-9), np.arange(T_READY, T_READY + 20e-9, 2e-12)))
    core = T_LDO + ldo_cycles * PERIOD
    on = ramp(t, core, edge=1e-9)
    phase = 2 * np.pi * f_lo * t
    lo = {"lo_ip": 0.9 + 0.9 * np.tanh(5 * np.sin(phase)), "lo_in": 0.9 - 0.9 * np.tanh(5 * np.sin(phase)),
          "lo_qp": 0.9 + 0.9 * np.tanh(5 * np.sin(phase - np.radians(q_lag_deg))),
          "lo_qn": 0.9 - qn_swing * np.tanh(5 * np.sin(phase - np.radians(q_lag_deg)))}
    ring = tank * np.sin(2 * np.pi * F_TANK * t) * on
    return t, {
        "time": t,
        "v(refclk)": VDDL * (np.sin(2 * np.pi * t / PERIOD) > 0),
        "v(pd)": VDDL * ramp(t, T_PD, rising=False, edge=1e-9),
        "v(en_ldo)": VDDL * ramp(t, T_LDO),
        "v(ref_fast)": VDDL * pulse(t, T_LDO, T_LDO + ref_cycles * PERIOD),
        "v(en_core)": VDDL * ramp(t, core),
        "v(vb_fast)": VDDL * pulse(t, core, core + vb_cycles * PERIOD),
        "v(lo_ready)": VDDL * ramp(t, T_READY),
        "v(xdut.vddc)": 1.8 - 0.1 * pulse(t, core + 5e-9, core + 15e-9),
        "v(xdut.vb)": np.full_like(t, 0.8),
        "v(xdut.g1)": 0.8 + ring,
        "v(xdut.g2)": 0.8 - ring,
        "v(vin)": np.full_like(t, 3.3),
        "i(vvin)": -1e-3 * (ivin_ma + np.sin(2 * np.pi * f_lo * t)),
        **{f"v({name})": np.where(t > core, wave, 0.0) for name, wave in lo.items()},
    }


def write_raw(path, columns):
    names = list(columns)
    points = len(columns[names[0]])
    header = ["Title: test", "Date: today", "Plotname: Transient Analysis", "Flags: real",
              f"No. Variables: {len(names)}", f"No. Points: {points}", "Variables:"]
    header += [f"\t{number}\t{name}\t{'time' if name == 'time' else 'voltage'}" for number, name in enumerate(names)]
    table = np.column_stack([np.asarray(columns[name], dtype="<f8") for name in names])
    path.write_bytes(("\n".join(header) + "\nBinary:\n").encode() + table.tobytes())


@pytest.fixture
def folder(tmp_path, monkeypatch):
    shutil.copy(CASES / "top_run.sp", tmp_path / "run.sp")
    (tmp_path / "run.log").write_text("Total analysis time (seconds) = 123.4\n")
    monkeypatch.setattr(top, "run_settled", lambda where, deck="run.sp", **options: {"vddc": 1.81, "vb": 0.8})
    return tmp_path


def measure(folder, **changes):
    write_raw(folder / "top.raw", run_signals(**changes)[1])
    return top.figures(folder, VDDL)


def test_known_run(folder):
    found, failures = measure(folder)
    assert failures == []
    assert found["ldo_start_cycles"] == pytest.approx(4, abs=0.01)
    assert found["ref_fast_cycles"] == pytest.approx(3, abs=0.01)
    assert found["ready_ns"] == pytest.approx(560.1 - 50.5, abs=0.01)
    assert found["f_lo_mhz"] == pytest.approx(1575.0, rel=1e-3)
    assert found["swing_pct"] == pytest.approx(90.0, abs=0.5)
    assert found["swing_output"] == "lo_qn"
    assert found["ivin_ma"] == pytest.approx(5.0, rel=0.01)
    assert found["vddc_min_after_en_core_v"] == pytest.approx(1.7, abs=1e-3)
    assert found["vddc_ready_err_pct"] == pytest.approx(100 * (1.8 - 1.81) / 1.81, rel=1e-3)
    assert found["vb_ready_err_pct"] == pytest.approx(0.0, abs=1e-6)
    assert found["stress_pct"] == pytest.approx(100 * 1.8 / 1.95, rel=1e-3)
    assert found["cpu_s"] == pytest.approx(123.4)
    assert found["step_qp_deg"] == pytest.approx(90.0, abs=0.2)
    assert found["step_in_deg"] == pytest.approx(180.0, abs=0.2)
    assert found["step_err_deg"] == pytest.approx(0.0, abs=0.3)


@pytest.mark.parametrize("lag, error", [(93.0, 3.0), (87.5, 2.5)])
def test_quadrature_step_both_ways(folder, lag, error):
    found, failures = measure(folder, q_lag_deg=lag)
    assert failures == []
    assert found["step_qp_deg"] == pytest.approx(lag, abs=0.2)
    assert found["step_err_deg"] == pytest.approx(error, abs=0.3)


def test_q_leading_i_reads_180(folder):
    found, failures = measure(folder, q_lag_deg=-90.0)
    assert found["step_qp_deg"] == pytest.approx(270.0, abs=0.2)
    assert found["step_err_deg"] == pytest.approx(180.0, abs=0.3)


def test_double_counted_refclk_fails(folder):
    found, failures = measure(folder, ldo_cycles=2, ref_cycles=1)
    assert found["ldo_start_cycles"] == pytest.approx(2, abs=0.01)
    assert any("sequencer" in failure and "ldo_start" in failure for failure in failures)


def test_silent_tank_beside_free_running_divider_fails(folder):
    found, failures = measure(folder, tank=0.0, f_lo=1.913e9)
    assert "f_lo_mhz" not in found
    assert any("not ringing" in failure for failure in failures)


def test_divider_off_half_the_tank_fails(folder):
    found, failures = measure(folder, f_lo=1.913e9)
    assert "f_lo_mhz" not in found
    assert any("not locked" in failure for failure in failures)


def test_unsettled_bias_withholds_the_lo(folder, monkeypatch):
    monkeypatch.setattr(top, "run_settled", lambda where, deck="run.sp", **options: {"vddc": 1.81, "vb": 0.82})
    found, failures = measure(folder)
    assert found["vb_ready_err_pct"] == pytest.approx(100 * (0.8 - 0.82) / 0.82)
    assert "f_lo_mhz" not in found
    assert any("settled" in failure for failure in failures)


def test_supply_current_sign(folder):
    found, _ = measure(folder, ivin_ma=6.0)
    assert found["ivin_ma"] == pytest.approx(6.0, rel=0.01)


def test_sequencer_cycles_follow_edges():
    t, columns = run_signals()
    cycles = top.sequencer_cycles(t, columns["v(en_ldo)"], columns["v(ref_fast)"], columns["v(en_core)"],
                                  columns["v(vb_fast)"], VDDL / 2, PERIOD)
    top.check_cycles(cycles)
    inverted = VDDL - columns["v(ref_fast)"]
    with pytest.raises(MeasureError):
        top.sequencer_cycles(t, columns["v(en_ldo)"], inverted, columns["v(en_core)"], columns["v(vb_fast)"],
                             VDDL / 2, PERIOD)


def test_vb_fast_low_at_ready_fails(folder):
    found, failures = measure(folder, vb_cycles=1)
    assert any("VB_FAST is low at LO_READY" in failure for failure in failures)


def test_vb_hold_counts_from_ready():
    t = np.linspace(0, 2e-6, 200001)
    ready = VDDL * ramp(t, 600e-9)
    held = VDDL * pulse(t, 400e-9, 600e-9 + 7 * PERIOD)
    assert top.vb_hold(t, held, ready, VDDL / 2, PERIOD) == pytest.approx(7, abs=0.01)
    assert top.vb_hold(t, VDDL * ramp(t, 400e-9), ready, VDDL / 2, PERIOD) is None
    with pytest.raises(MeasureError):
        top.vb_hold(t, VDDL * pulse(t, 400e-9, 500e-9), ready, VDDL / 2, PERIOD)


def test_ready_ignores_a_flag_before_release():
    t = np.linspace(0, 1e-6, 10001)
    pd = VDDL * ramp(t, 300e-9, rising=False)
    ready = VDDL * (pulse(t, 100e-9, 150e-9) + ramp(t, 700e-9))
    release, at = top.ready_times(t, pd, ready, VDDL / 2)
    assert at - release == pytest.approx(400e-9, abs=1e-10)


def test_tank_lock_directly():
    t = np.linspace(0, 20e-9, 20001)
    tank = 0.3 * np.sin(2 * np.pi * F_TANK * t)
    lo = np.sin(2 * np.pi * F_TANK / 2 * t)
    assert osc.tank_lock(t, tank, -tank, lo, -lo, 0, t[-1], 0.1)["f_lo"] == pytest.approx(F_TANK / 2, rel=1e-3)
    with pytest.raises(MeasureError):
        osc.tank_lock(t, 0 * tank, 0 * tank, lo, -lo, 0, t[-1], 0.1)


def test_cpu_time_from_log():
    assert top.cpu_seconds("x\nTotal analysis time (seconds) = 1.5\nTotal analysis time (seconds) = 99.25\n") == 99.25
    with pytest.raises(MeasureError):
        top.cpu_seconds("Total elapsed time (seconds) = 3\n")


def test_missing_inputs_fail(folder, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(folder))
    monkeypatch.setenv("SIGNOFF_VDDL", "1.8")
    assert top.main() == 1
    write_raw(folder / "top.raw", run_signals()[1])
    assert top.main() == 0
    assert "f_lo_mhz = 157" in capsys.readouterr().out
    (folder / "top.raw").write_bytes((folder / "top.raw").read_bytes()[:-5000])
    assert top.main() == 1
    monkeypatch.delenv("SIGNOFF_VDDL")
    assert top.main() == 1


def test_raw_without_a_needed_vector_fails(folder):
    columns = run_signals()[1]
    del columns["v(lo_ready)"]
    write_raw(folder / "top.raw", columns)
    with pytest.raises(MeasureError, match="lo_ready"):
        top.figures(folder, VDDL)


def test_settled_point_tries_longer_seeds(folder, monkeypatch):
    tried = []

    def settle(where, deck, flag="top_settled", result_name="top_op.raw"):
        tried.append(deck)
        if len(tried) < 2:
            raise MeasureError("the settled operating point failed (Error: 7930.8 out of range for cosh)")
        return {"vddc": 1.8, "vb": 0.8}

    monkeypatch.setattr(top, "run_settled", settle)
    write_raw(folder / "top.raw", run_signals()[1])
    t, _, voltages = top.read_run(folder)
    assert top.settled_point(folder, voltages, t) == {"vddc": 1.8, "vb": 0.8}
    assert tried == ["settled_2ns.sp", "settled_4ns.sp"]


def test_settled_point_fails_when_every_seed_fails(folder, monkeypatch):
    def settle(where, deck, flag="top_settled", result_name="top_op.raw"):
        raise MeasureError("source stepping failed")

    monkeypatch.setattr(top, "run_settled", settle)
    write_raw(folder / "top.raw", run_signals()[1])
    t, _, voltages = top.read_run(folder)
    with pytest.raises(MeasureError, match="8 ns seeds"):
        top.settled_point(folder, voltages, t)
