import shutil
from pathlib import Path

import numpy as np
import pytest

from meas import quad
from meas.waves import MeasureError

CASES = Path(__file__).parent / "cases"

F_LO = 1.57542e9
VDDC = 1.8
EDGE = 0.04


def output(t, delay, duty, f=F_LO):
    """Trapezoid LO output: rising at delay (in periods), high for `duty` of each period at VDDC/2."""
    phase = (t * f - delay + EDGE / 2) % 1.0
    return np.interp(phase, [0, EDGE, duty, duty + EDGE, 1], [0, VDDC, VDDC, 0, 0])


def table(delays=(0, 0.25, 0.5, 0.75), duties=(0.5, 0.5, 0.5, 0.5), f_tank=2 * F_LO, tank=0.6, growth=0.0):
    t = np.arange(0, 25e-9, 1e-12)
    swing = tank * (1 + growth * t / t[-1])
    oscillation = swing * np.sin(2 * np.pi * f_tank * t)
    columns = {
        "time": t,
        "vddc": np.full_like(t, VDDC),
        "vb": np.full_like(t, 0.75),
        "g1": 0.75 + 0.5 * oscillation,
        "g2": 0.75 - 0.5 * oscillation,
        "ibuf": np.full_like(t, 2.0e-3),
        "isup": np.full_like(t, -7e-3),
    }
    for name, delay, duty in zip(quad.OUTPUTS, delays, duties):
        columns[name] = output(t, delay, duty)
    return columns


def write(folder, columns):
    names = ["time", *quad.COLUMNS]
    header = " ".join(["time", *quad.COLUMNS.values()])
    np.savetxt(folder / "quad.txt", np.column_stack([columns[name] for name in names]), header=header, comments=" ")
    (folder / "run.log").write_text("No. of Data Rows : 25000\nTotal elapsed time (seconds) = 21.450 \n")


def run_post(folder, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(folder))
    status = quad.main()
    captured = capsys.readouterr()
    figures = {}
    for line in captured.out.splitlines():
        name, value = line.split(" = ")
        figures[name] = float(value)
    return status, figures, captured.err


def test_ideal_quadrature(tmp_path, monkeypatch, capsys):
    write(tmp_path, table())
    status, figures, _ = run_post(tmp_path, monkeypatch, capsys)
    assert status == 0
    assert figures["phase_err_deg"] == pytest.approx(0.0, abs=0.05)
    assert figures["duty_min_pct"] == pytest.approx(50.0, abs=0.05)
    assert figures["duty_max_pct"] == pytest.approx(50.0, abs=0.05)
    assert figures["f_lo_mhz"] == pytest.approx(F_LO / 1e6, rel=1e-4)
    assert figures["tank_amp_v"] == pytest.approx(0.6, rel=1e-3)
    assert figures["ibuf_ma"] == pytest.approx(2.0)
    assert figures["ivddc_ma"] == pytest.approx(7.0)
    assert figures["elapsed_s"] == pytest.approx(21.45)


def test_known_phase_and_duty():
    # Q 2.4 degrees late, QN 4.8 degrees late; I at 47 % and Q at 53 %
    figures = quad.measure(table(delays=(0, 0.25 + 2.4 / 360, 0.5, 0.75 + 4.8 / 360), duties=(0.47, 0.53, 0.5, 0.5)))
    assert figures["step_qp_deg"] == pytest.approx(92.4, abs=0.05)
    assert figures["step_in_deg"] == pytest.approx(180.0, abs=0.05)
    assert figures["step_qn_deg"] == pytest.approx(274.8, abs=0.05)
    assert figures["phase_err_deg"] == pytest.approx(4.8, abs=0.05)
    assert figures["duty_ip_pct"] == pytest.approx(47.0, abs=0.05)
    assert figures["duty_qp_pct"] == pytest.approx(53.0, abs=0.05)


def test_pair_errors_from_fundamentals():
    # the Q pair 2 degrees late as a whole, and LO_IN 3 degrees late within the I pair
    figures = quad.measure(table(delays=(0, 0.25 + 2 / 360, 0.5 + 3 / 360, 0.75 + 2 / 360)))
    assert figures["skew_i_deg"] == pytest.approx(3.0, abs=0.05)
    assert figures["skew_q_deg"] == pytest.approx(0.0, abs=0.05)
    assert figures["iq_err_deg"] == pytest.approx(2.0 - 1.5, abs=0.05)


def test_pair_errors_keep_their_sign():
    figures = quad.measure(table(delays=(0, 0.25 - 2 / 360, 0.5, 0.75 - 6 / 360)))
    assert figures["skew_q_deg"] == pytest.approx(-4.0, abs=0.05)
    assert figures["skew_i_deg"] == pytest.approx(0.0, abs=0.05)
    assert figures["iq_err_deg"] == pytest.approx(-4.0, abs=0.05)


def test_early_output_counts_as_error():
    figures = quad.measure(table(delays=(0, 0.25 - 1.5 / 360, 0.5, 0.75)))
    assert figures["step_qp_deg"] == pytest.approx(88.5, abs=0.05)
    assert figures["phase_err_deg"] == pytest.approx(1.5, abs=0.05)


def test_q_leading_reads_about_180():
    figures = quad.measure(table(delays=(0, 0.75, 0.5, 0.25)))
    assert figures["phase_err_deg"] == pytest.approx(180.0, abs=0.5)


@pytest.mark.parametrize("errors", [(2.0, -3.0), (-3.0, 2.0)])
def test_worst_phase_in_both_orders(errors):
    qp, qn = errors
    figures = quad.measure(table(delays=(0, 0.25 + qp / 360, 0.5, 0.75 + qn / 360)))
    assert figures["phase_err_deg"] == pytest.approx(3.0, abs=0.05)


@pytest.mark.parametrize("duties", [(0.475, 0.5, 0.5, 0.515), (0.515, 0.5, 0.5, 0.475)])
def test_worst_duty_in_both_orders(duties):
    figures = quad.measure(table(duties=duties))
    assert figures["duty_min_pct"] == pytest.approx(47.5, abs=0.05)
    assert figures["duty_max_pct"] == pytest.approx(51.5, abs=0.05)


def test_silent_tank_fails():
    with pytest.raises(MeasureError, match="not ringing"):
        quad.measure(table(tank=0.02))


def test_free_running_divider_fails():
    with pytest.raises(MeasureError, match="not locked"):
        quad.measure(table(f_tank=2.1 * F_LO))


def test_growing_tank_fails():
    with pytest.raises(MeasureError, match="not settled"):
        quad.measure(table(growth=0.2))


def test_run_shorter_than_window_fails():
    short = {name: values[:5000] for name, values in table().items()}
    with pytest.raises(MeasureError, match="shorter"):
        quad.measure(short)


def test_missing_table_fails(tmp_path, monkeypatch, capsys):
    status, figures, error = run_post(tmp_path, monkeypatch, capsys)
    assert status != 0
    assert not figures
    assert "quad.txt" in error


def test_unset_folder_fails(monkeypatch, capsys):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    assert quad.main() != 0


@pytest.mark.parametrize("case", ["quad_garbled.txt", "quad_swapped_columns.txt", "quad_cut_row.txt", "quad_empty.txt"])
def test_garbled_table_fails(case, tmp_path, monkeypatch, capsys):
    write(tmp_path, table())
    shutil.copy(CASES / case, tmp_path / "quad.txt")
    status, figures, _ = run_post(tmp_path, monkeypatch, capsys)
    assert status != 0
    assert not figures


def test_log_without_rusage_fails(tmp_path, monkeypatch, capsys):
    write(tmp_path, table())
    (tmp_path / "run.log").write_text("No. of Data Rows : 25000\n")
    status, figures, error = run_post(tmp_path, monkeypatch, capsys)
    assert status != 0
    assert "elapsed" in error


def latches(t, q_late=0.0):
    """Latch outputs around 1.2 V: IN the complement of IP, Q a quarter period later plus q_late degrees."""
    ip = 1.2 + 0.5 * (output(t, 0, 0.5) / VDDC - 0.5)
    qp = 1.2 + 0.5 * (output(t, 0.25 + q_late / 360, 0.5) / VDDC - 0.5)
    return {"time": t, "ip": ip, "in": 2.4 - ip, "qp": qp, "qn": 2.4 - qp}


def test_split_between_latches_and_buffers():
    # the latches put Q 1.5 degrees late, the outputs show 2.4 degrees: the buffers add 0.9
    columns = table(delays=(0, 0.25 + 2.4 / 360, 0.5, 0.75 + 2.4 / 360))
    figures = quad.measure(columns)
    split = quad.latch_split(latches(columns["time"], q_late=1.5), figures)
    assert split["latch_err_qp_deg"] == pytest.approx(1.5, abs=0.05)
    assert split["latch_err_qn_deg"] == pytest.approx(1.5, abs=0.05)
    assert split["latch_err_in_deg"] == pytest.approx(0.0, abs=0.05)
    assert split["buffer_err_qp_deg"] == pytest.approx(0.9, abs=0.05)
    assert split["buffer_err_in_deg"] == pytest.approx(0.0, abs=0.05)


def test_split_written_only_with_the_option(tmp_path, monkeypatch, capsys):
    write(tmp_path, table())
    status, figures, _ = run_post(tmp_path, monkeypatch, capsys)
    assert status == 0
    assert "latch_err_qp_deg" not in figures


def test_garbled_split_fails(tmp_path, monkeypatch, capsys):
    write(tmp_path, table())
    shutil.copy(CASES / "quad_garbled.txt", tmp_path / "quad_split.txt")
    status, figures, _ = run_post(tmp_path, monkeypatch, capsys)
    assert status != 0
    assert not figures


def test_seeds_read(tmp_path):
    path = tmp_path / "seeds.txt"
    path.write_text("* Intermediate Transient Solution\n* Circuit: x\n.ic v(vddc) = 1.79\n.ic v(xldo.pg) = 1.6747\n")
    assert quad.read_seeds(path) == {"vddc": 1.79, "xldo.pg": 1.6747}


@pytest.mark.parametrize("text", ["", "* only a comment\n", ".ic v(vddc) = 1.79\nnot a seed\n", ".ic v(vddc) = abc\n"])
def test_seeds_garbled(tmp_path, text):
    path = tmp_path / "seeds.txt"
    path.write_text(text)
    with pytest.raises(MeasureError):
        quad.read_seeds(path)


def test_seeds_missing(tmp_path):
    with pytest.raises(MeasureError):
        quad.read_seeds(tmp_path / "none.txt")


def test_deck_nodesets(tmp_path):
    deck = tmp_path / "run.sp"
    deck.write_text("title\n.nodeset v(xcore.NB0)={1.8*(1-code_bit0)} v(code0)=0\nR1 a b 1\n.NODESET V(vb)=0.7\n")
    assert quad.deck_nodesets(deck) == {"xcore.nb0", "code0", "vb"}


def test_fixed_code():
    quad.check_fixed_code(1575.42 * 1.009)
    quad.check_fixed_code(1575.42 * 0.991)
    for f_lo in (1575.42 * 1.011, 1575.42 * 0.989, 2 * 1575.42):
        with pytest.raises(MeasureError):
            quad.check_fixed_code(f_lo)


def test_unknown_argument(capsys):
    assert quad.main(["--seed"]) != 0
