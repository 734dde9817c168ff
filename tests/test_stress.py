from pathlib import Path

import numpy as np
import pytest

from meas import stress
from meas.waves import MeasureError

DECK = Path(__file__).parent / "cases" / "stress_deck.sp"
CELLS = Path(__file__).parent / "cases" / "stress_cells.spice"
TIME = np.linspace(0, 10e-9, 11)


def voltages(**levels):
    """Constant nets of the test deck, each overridden by a number or an array."""
    nets = {"sup": 3.3, "out": 0.0, "xdut.mid": 0.0, "xdut.gate": 0.0, **levels}
    return {name.replace("__", "."): np.broadcast_to(np.asarray(value, dtype=float), TIME.shape).copy()
            for name, value in nets.items()}


def devices():
    return stress.devices(DECK, "xdut")


def test_hierarchy_and_net_names():
    found = {device.name: device for device in devices()}
    assert sorted(found) == ["xdut.xc1", "xdut.xm1", "xdut.xm2", "xdut.xtank.xv1"]
    assert found["xdut.xm1"].nets == ("out", "xdut.mid", "0", "0")
    assert found["xdut.xm2"].nets == ("sup", "xdut.gate", "xdut.mid", "0")
    assert found["xdut.xtank.xv1"].nets == ("xdut.gate", "out", "0")
    assert found["xdut.xm1"].model == "sky130_fd_pr__nfet_01v8"


def test_cell_placed_on_its_own_ports():
    found = {device.name: device for device in stress.cell_devices(CELLS, "block", "xcore")}
    assert sorted(found) == ["xcore.xc1", "xcore.xm1", "xcore.xm2", "xcore.xtank.xv1"]
    assert found["xcore.xm2"].nets == ("vin", "xcore.gate", "xcore.mid", "vss")
    assert found["xcore.xtank.xv1"].nets == ("xcore.gate", "out", "vss")


def test_cell_that_is_not_there_fails():
    with pytest.raises(MeasureError, match="absent_block"):
        stress.cell_devices(CELLS, "absent_block", "xcore")


def test_gate_of_5v_device_is_rated_5v5():
    worst = stress.worst(devices(), voltages(sup=6.0), TIME)
    assert worst.device == "xdut.xm2"
    assert worst.terminals == "d-g"
    assert worst.share_pct == pytest.approx(100 * 6.0 / 5.5)


def test_ratings_by_terminal_pair():
    found = {device.name: device for device in devices()}
    names = ("d", "g", "s", "b")
    five = {(names[a], names[b]): rating for a, b, rating in found["xdut.xm2"].ratings()}
    assert five == {("d", "g"): 5.5, ("d", "s"): 11.0, ("d", "b"): 11.0, ("g", "s"): 5.5, ("g", "b"): 5.5, ("s", "b"): 11.0}
    assert {rating for _, _, rating in found["xdut.xm1"].ratings()} == {1.95}
    assert [rating for _, _, rating in found["xdut.xc1"].ratings()] == [5.0]
    assert {rating for _, _, rating in found["xdut.xtank.xv1"].ratings()} == {2.0}


def test_negative_peak_counts_at_its_time():
    out = np.zeros_like(TIME)
    out[7] = -1.56
    worst = stress.worst(devices(), voltages(sup=1.0, out=out), TIME)
    assert worst.device == "xdut.xm1"
    assert worst.share_pct == pytest.approx(80.0)
    assert worst.volts == pytest.approx(1.56)
    assert worst.time == pytest.approx(TIME[7])


def test_worst_pick_in_both_orders():
    gate = np.zeros_like(TIME)
    gate[2] = 1.2
    sup = np.full_like(TIME, 2.0)
    first = stress.worst(devices(), voltages(sup=sup, **{"xdut__gate": gate}), TIME)
    assert first.device == "xdut.xtank.xv1"
    assert first.share_pct == pytest.approx(60.0)

    sup[5] = 5.0
    second = stress.worst(devices(), voltages(sup=sup, **{"xdut__gate": gate}), TIME)
    assert second.device == "xdut.xm2"
    assert second.share_pct == pytest.approx(100 * 5.0 / 5.5)
    assert second.time == pytest.approx(TIME[5])


def test_mim_rating():
    mim = [device for device in devices() if device.name == "xdut.xc1"]
    worst = stress.worst(mim, voltages(**{"xdut__mid": -4.0}), TIME)
    assert worst.share_pct == pytest.approx(80.0)


def test_missing_net_fails():
    nets = voltages()
    del nets["xdut.gate"]
    with pytest.raises(MeasureError, match="xdut.gate"):
        stress.worst(devices(), nets, TIME)


def test_garbled_voltage_fails():
    nets = voltages()
    nets["out"][3] = np.nan
    with pytest.raises(MeasureError):
        stress.worst(devices(), nets, TIME)
    nets = voltages()
    nets["out"] = nets["out"][:-1]
    with pytest.raises(MeasureError):
        stress.worst(devices(), nets, TIME)


def test_unrated_devices_fail(tmp_path):
    deck = tmp_path / "deck.sp"
    deck.write_text("* title\nXdut a 0 cell\n.subckt cell A VSS\nXq1 A VSS VSS sky130_fd_pr__pnp_05v5_W3p40L3p40\n.ends\n.end\n")
    with pytest.raises(MeasureError, match="no rating"):
        stress.devices(deck, "xdut")
    deck.write_text("* title\nXdut a 0 cell\n.subckt cell A VSS\nM1 A A VSS VSS nmos\n.ends\n.end\n")
    with pytest.raises(MeasureError, match="primitive"):
        stress.devices(deck, "xdut")


def test_missing_netlist_or_prefix_fails(tmp_path):
    with pytest.raises(MeasureError):
        stress.devices(tmp_path / "absent.sp", "xdut")
    with pytest.raises(MeasureError):
        stress.devices(DECK, "xnothing")


def test_save_lines_cover_every_net():
    text = stress.save_lines(devices())
    assert all(line.startswith(".save ") for line in text.splitlines())
    assert sorted(text.replace(".save", "").split()) == ["v(out)", "v(sup)", "v(xdut.gate)", "v(xdut.mid)"]


def test_end_of_an_included_file_does_not_end_the_deck(tmp_path):
    (tmp_path / "cell.spice").write_text(
        ".subckt inv a y vdd vss\nXp y a vdd vdd sky130_fd_pr__pfet_01v8 W=1 L=0.15\n.ends\n.end\n")
    (tmp_path / "deck.sp").write_text(
        "title\n.include cell.spice\nXdut in out vdd 0 inv\nXload out 0 sky130_fd_pr__cap_mim_m3_1 W=2 L=2\n.end\n")
    found = stress.devices(tmp_path / "deck.sp", "xdut")
    assert [device.name for device in found] == ["xdut.xp"]
    assert stress.devices(tmp_path / "deck.sp", "xload")[0].kind == "mim"
