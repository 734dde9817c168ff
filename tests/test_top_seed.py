import numpy as np
import pytest

from meas import top
from meas.waves import MeasureError


def test_seeds_are_the_last_means_and_sit_before_control(tmp_path):
    (tmp_path / "run.sp").write_text("* title\nR1 a 0 1\n.control\nop\n.endc\n.end\n")
    t = np.linspace(0, 10e-9, 1001)
    voltages = {"xdut.vb": 0.75 + 0.01 * np.sin(2 * np.pi * 1e9 * t), "xdut.vddc": np.full_like(t, 1.8),
                "xdut.xcore.nvb3": np.where(t > 7e-9, 1.5, 0.0), "refclk": np.zeros_like(t)}
    name = top.seeded_deck(tmp_path, voltages, t)
    text = (tmp_path / name).read_text()
    head, tail = text.split(".control", 1)
    assert ".nodeset v(xdut.vb)=0.75" in head
    assert ".nodeset v(xdut.xcore.nvb3)=1.5" in head
    assert "refclk" not in head
    assert "nodeset" not in tail


def test_deck_without_control_fails(tmp_path):
    (tmp_path / "run.sp").write_text("* title\nR1 a 0 1\n.end\n")
    t = np.linspace(0, 1e-9, 11)
    with pytest.raises(MeasureError):
        top.seeded_deck(tmp_path, {"xdut.vb": np.ones_like(t)}, t)
