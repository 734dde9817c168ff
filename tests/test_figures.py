import importlib.util
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"

spec = importlib.util.spec_from_file_location("figures", ROOT / "doc" / "figures.py")
figures = importlib.util.module_from_spec(spec)
spec.loader.exec_module(figures)

CORNERS = ["tt", "ss_cold", "ss_hot", "ff_cold", "ff_hot"]


def test_worst_sample_at_each_corner():
    values = figures.load_values(CASES / "figures_values.csv", CORNERS)
    row = {"name": "quad_phase_mismatch", "figure": "quad.phase_err_deg", "max": 3, "unit": "deg"}
    header, lines = figures.table([row], CORNERS, values, {"quad_phase_mismatch"})
    assert lines[0][2] == "2.5"
    assert lines[0][4] == "3.958 *"
    assert lines[0][-2] == "extracted"
    assert lines[0][-1] == "listed"


def test_two_sided_row_takes_the_nearer_bound():
    row = {"min": 1.746, "max": 1.854}
    assert figures.worst(row, [(1.80, ""), (1.84, ""), (1.75, "")]) == 1.75


def test_unknown_corner_fails(tmp_path):
    path = tmp_path / "values.csv"
    path.write_text("row,where,value,unit,netlist\nldo_vddc_settled,nocorner,1.8,V,schematic\n")
    with pytest.raises(figures.FigureError):
        figures.load_values(path, CORNERS)


def test_unreadable_value_fails(tmp_path):
    path = tmp_path / "values.csv"
    path.write_text("row,where,value,unit,netlist\nldo_vddc_settled,tt,n/a,V,schematic\n")
    with pytest.raises(figures.FigureError):
        figures.load_values(path, CORNERS)
