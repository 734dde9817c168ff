from pathlib import Path

import pytest

from meas.parasitics import net_capacitance, value
from meas.waves import MeasureError

CASES = Path(__file__).parent / "cases"


def test_values_with_and_without_suffix():
    assert value("3.5e-16") * 1e15 == pytest.approx(0.35)
    assert value("0.35f") * 1e15 == pytest.approx(0.35)
    assert value("2p") * 1e12 == pytest.approx(2.0)


def test_garbled_value_fails():
    with pytest.raises(MeasureError):
        value("fF3")


def test_each_net_sums_its_capacitors():
    found = net_capacitance(CASES / "parasitics_core.spice", "moolo_core", ["ip", "in", "qp", "vss"])
    femto = {net: farads * 1e15 for net, farads in found.items()}
    assert femto == pytest.approx({"ip": 3.5, "in": 1.5, "qp": 0.0, "vss": 3.0})


def test_cell_that_is_not_there_fails():
    with pytest.raises(MeasureError):
        net_capacitance(CASES / "parasitics_core.spice", "absent_core", ["ip"])
