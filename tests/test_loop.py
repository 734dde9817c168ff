import numpy as np
import pytest

from meas import loop, runs
from meas.waves import MeasureError

F = np.logspace(1, 10, 9 * 200 + 1)
POLE = 2 * np.pi * 1e6


def equal_poles(gain, f=F, pole=POLE):
    s = 2j * np.pi * f
    return gain / (1 + s / pole) ** 3


def equal_pole_margins(gain):
    # three equal poles: -180 deg where each gives 60 deg, unity where |1 + j w/p| = gain^(1/3)
    unity = np.sqrt(gain ** (2 / 3) - 1)
    return 180 - 3 * np.degrees(np.arctan(unity)), 20 * np.log10(8 / gain)


def shaped(gain_points, phase_points):
    """A loop gain whose dB and degrees follow straight lines in log frequency between (Hz, value) points."""
    x = np.log10(F)
    gain_db = np.interp(x, np.log10([f for f, _ in gain_points]), [value for _, value in gain_points])
    phase = np.interp(x, np.log10([f for f, _ in phase_points]), [value for _, value in phase_points])
    return 10 ** (gain_db / 20) * np.exp(1j * np.radians(phase))


def test_three_equal_poles():
    found = loop.margins(F, equal_poles(2.0))
    pm, gm = equal_pole_margins(2.0)
    assert found["pm_deg"] == pytest.approx(pm, abs=0.2)
    assert found["gm_db"] == pytest.approx(gm, abs=0.05)
    assert found["f_180_hz"] == pytest.approx(np.sqrt(3) * 1e6, rel=0.01)
    assert found["dc_gain_db"] == pytest.approx(20 * np.log10(2.0), abs=0.01)


def test_twice_the_gain_reads_less_margin():
    found = loop.margins(F, equal_poles(4.0))
    pm, gm = equal_pole_margins(4.0)
    assert found["pm_deg"] == pytest.approx(pm, abs=0.2)
    assert found["gm_db"] == pytest.approx(gm, abs=0.05)
    assert found["gm_db"] == pytest.approx(loop.margins(F, equal_poles(2.0))["gm_db"] - 6.02, abs=0.05)


def test_dominant_pole_loop():
    s = 2j * np.pi * F
    t = 1000 / ((1 + s / (2 * np.pi * 1e3)) * (1 + s / (2 * np.pi * 3e6)) * (1 + s / (2 * np.pi * 30e6)))
    w = 2 * np.pi * F
    # reference by bisection on the closed-form magnitude and phase
    def magnitude(w):
        return 1000 / np.sqrt((1 + (w / 2e3 / np.pi) ** 2) * (1 + (w / 6e6 / np.pi) ** 2) * (1 + (w / 60e6 / np.pi) ** 2))

    def phase(w):
        return -np.degrees(np.arctan(w / 2e3 / np.pi) + np.arctan(w / 6e6 / np.pi) + np.arctan(w / 60e6 / np.pi))

    def solve(function, low, high):
        for _ in range(200):
            middle = np.sqrt(low * high)
            low, high = (middle, high) if function(middle) > 0 else (low, middle)
        return low

    w_unity = solve(lambda w: magnitude(w) - 1, w[0], w[-1])
    w_180 = solve(lambda w: phase(w) + 180, w[0], w[-1])
    found = loop.margins(F, t)
    assert found["pm_deg"] == pytest.approx(180 + phase(w_unity), abs=0.2)
    assert found["gm_db"] == pytest.approx(-20 * np.log10(magnitude(w_180)), abs=0.05)
    assert found["f_unity_hz"] == pytest.approx(w_unity / 2 / np.pi, rel=0.01)


def test_double_injection_gives_the_return_ratio():
    s = 2j * np.pi * F
    g = equal_poles(4.0)
    z_in = 12.6e3 * np.ones_like(F)
    z_out = 2.0 + 1 / (s * 50e-12) + s * 1e-9
    tv = g + z_out / z_in
    ti = (g + 1) * z_in / z_out
    assert np.allclose(loop.loop_gain(tv, ti), g * z_in / (z_in + z_out), rtol=1e-9)

    # equal impedances halve the gain of the controlled source, which shows in both margins
    found = loop.margins(F, loop.loop_gain(g + 1, g + 1))
    pm, gm = equal_pole_margins(2.0)
    assert found["pm_deg"] == pytest.approx(pm, abs=0.2)
    assert found["gm_db"] == pytest.approx(gm, abs=0.05)


def test_positive_feedback_fails():
    with pytest.raises(MeasureError, match="sign"):
        loop.margins(F, -equal_poles(2.0))


def test_loop_that_never_reaches_180_fails():
    s = 2j * np.pi * F
    with pytest.raises(MeasureError, match="-180"):
        loop.margins(F, 100 / ((1 + s / 2e4) * (1 + s / 2e7)))


def test_loop_that_never_crosses_unity_fails():
    with pytest.raises(MeasureError, match="0 dB"):
        loop.margins(F, equal_poles(0.5))


def unity_twice(first, second):
    # down through 0 dB at 20 kHz, back up near 460 kHz, down again at 3 MHz
    gain = [(10, 40), (2e4, 0), (1e5, -10), (1e6, 5), (3e6, 0), (1e10, -60)]
    phase = [(10, 0), (2e4, -180 + first), (3e5, -100), (3e6, -180 + second), (1e10, -250)]
    return shaped(gain, phase)


@pytest.mark.parametrize("first, second", [(70, 40), (40, 70)])
def test_worst_phase_margin_in_either_order(first, second):
    found = loop.margins(F, unity_twice(first, second))
    assert found["pm_deg"] == pytest.approx(40, abs=1)


def phase_crosses_twice(first, second):
    gain = [(10, 40), (1e4, 0), (1e5, -first), (1e6, -first), (1e7, -second), (1e10, -second)]
    phase = [(10, 0), (1e4, -120), (3e5, -200), (3e6, -160), (3e7, -200), (1e10, -220)]
    return shaped(gain, phase)


@pytest.mark.parametrize("first, second", [(12, 25), (25, 12)])
def test_worst_gain_margin_in_either_order(first, second):
    found = loop.margins(F, phase_crosses_twice(first, second))
    assert found["gm_db"] == pytest.approx(12, abs=0.5)


def test_gain_above_unity_at_minus_180_reads_negative():
    gain = [(10, 40), (1e7, 3), (1e8, -20), (1e10, -60)]
    phase = [(10, 0), (1e6, -170), (1e7, -190), (1e10, -260)]
    found = loop.margins(F, shaped(gain, phase))
    assert found["gm_db"] < 0
    assert found["pm_deg"] < 0


def test_garbled_or_short_input_fails():
    with pytest.raises(MeasureError):
        loop.margins(F[:5], equal_poles(2.0, F[:5]))
    t = equal_poles(2.0)
    t[100] = np.nan
    with pytest.raises(MeasureError):
        loop.margins(F, t)
    with pytest.raises(MeasureError):
        loop.margins(F[::-1], equal_poles(2.0))


@pytest.mark.parametrize("case", ["loop_garbled.txt", "loop_cut.txt"])
def test_garbled_file_fails(case):
    with pytest.raises(MeasureError):
        loop.read_loop(f"tests/cases/{case}")


def test_missing_file_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert loop.main() == 1
    with pytest.raises(MeasureError):
        loop.read_loop(tmp_path / "loop_load.txt")


def test_file_round_trip(tmp_path):
    t = equal_poles(2.0)
    tv, ti = t + 1, t + 1
    table = np.column_stack([F, tv.real, tv.imag, ti.real, ti.imag])
    np.savetxt(tmp_path / "loop.txt", table, header="frequency tv_re tv_im ti_re ti_im", comments=" ")
    f, found = loop.read_loop(tmp_path / "loop.txt")
    assert np.allclose(f, F)
    assert np.allclose(found, t / 2)


def ascii_raw(names, rows):
    lines = ["Title: settle", "Date: now", "Plotname: Transient Analysis", "Flags: real",
             f"No. Variables: {len(names) + 1}", f"No. Points: {len(rows)}", "Variables:", "\t0\ttime\ttime"]
    lines += [f"\t{number + 1}\t{name}\tvoltage" for number, name in enumerate(names)]
    lines.append("Values:")
    for index, row in enumerate(rows):
        lines.append(f" {index}\t{row[0]:g}")
        lines += [f"\t{value:g}" for value in row[1:]]
    return "\n".join(lines) + "\n"


NETS = ["v(g1)", "v(g2)", "v(vddc)", "v(vddc_load)", "v(xldo_core.pgate)", "i(vsup_core)"]


def test_seeds_cover_every_net_and_sit_before_control(tmp_path):
    (tmp_path / "settle.raw").write_text(ascii_raw(NETS, [[0, 0, 0, 0, 0, 0, 0], [1e-9, 0.77, 0.77, 1.8, 1.81, 1.76, -5e-3]]))
    (tmp_path / "run.sp").write_text("* title\nR1 a 0 1\n.control\nop\n.endc\n.end\n")
    voltages = loop.settled_voltages(tmp_path)
    assert voltages["xldo_core.pgate"] == pytest.approx(1.76)
    assert "vsup_core" not in " ".join(voltages)
    head, tail = (tmp_path / runs.nodeset_deck(tmp_path, voltages, "run.sp", "seeded.sp")).read_text().split(".control", 1)
    assert ".nodeset v(xldo_core.pgate)=1.76" in head
    assert ".nodeset v(vddc)=1.8" in head
    assert "nodeset" not in tail


def test_unbalanced_tank_seeds_nothing(tmp_path):
    (tmp_path / "settle.raw").write_text(ascii_raw(NETS, [[0, 0, 0, 0, 0, 0, 0], [1e-9, 0.6, 0.9, 1.8, 1.81, 1.76, -5e-3]]))
    with pytest.raises(MeasureError, match="balanced"):
        loop.settled_voltages(tmp_path)


def test_deck_without_control_fails(tmp_path):
    (tmp_path / "run.sp").write_text("* title\nR1 a 0 1\n.end\n")
    with pytest.raises(MeasureError):
        runs.nodeset_deck(tmp_path, {"vddc": 1.8}, "run.sp", "seeded.sp")


def test_printed_figures_are_read_and_missing_ones_fail():
    log = "v(vddc_load) = 1.807520e+00\nv(vddc) = 1.799530e+00\ni(vsup_core) = -5.48e-03\n"
    assert loop.printed(log, "v(vddc)") == pytest.approx(1.79953)
    assert loop.printed(log, "i(vsup_core)") == pytest.approx(-5.48e-3)
    with pytest.raises(MeasureError):
        loop.printed(log, "v(vb)")
