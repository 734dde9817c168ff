import pytest

from meas import tune
from meas.waves import MeasureError


def frequencies(shift=0.0):
    """LO frequencies in Hz for every case: code 0 highest, code 255 lowest, VCTRL raising f."""
    base = {0: 1.90e9, 127: 1.60e9, 128: 1.58e9, 255: 1.35e9}
    freq = {}
    for code, f in base.items():
        freq[f"c{code}_v0"] = f - 40e6 + shift
        freq[f"c{code}_v18"] = f + 40e6 + shift
    for name, volts in (("02", 0.2), ("04", 0.4), ("08", 0.8), ("10", 1.0), ("14", 1.4), ("16", 1.6)):
        freq[f"c128_v{name}"] = 1.58e9 + 50e6 * (volts - 0.9) * (1 if volts < 1.2 else 0.5)
    return freq


def test_band_edges_and_overlap():
    figures = tune.figures(frequencies())
    assert figures["f_low_ghz"] == pytest.approx(1.31)
    assert figures["f_high_ghz"] == pytest.approx(1.94)
    # top of code 128 (1.62 GHz) against the bottom of code 127 (1.56 GHz)
    assert figures["msb_overlap_mhz"] == pytest.approx(60.0)


def test_kvco_at_each_control_voltage():
    figures = tune.figures(frequencies())
    assert figures["kvco_0p3_mhz_per_v"] == pytest.approx(50.0)
    assert figures["kvco_0p9_mhz_per_v"] == pytest.approx(50.0)
    assert figures["kvco_1p5_mhz_per_v"] == pytest.approx(25.0)


def test_gap_between_codes_reads_negative():
    freq = frequencies()
    freq["c127_v0"] += 100e6
    freq["c127_v18"] += 100e6
    assert tune.figures(freq)["msb_overlap_mhz"] == pytest.approx(-40.0)


def test_edges_do_not_depend_on_which_end_is_lower():
    freq = frequencies()
    swapped = dict(freq)
    for code in (0, 127, 128, 255):
        swapped[f"c{code}_v0"], swapped[f"c{code}_v18"] = freq[f"c{code}_v18"], freq[f"c{code}_v0"]
    assert tune.figures(swapped)["f_low_ghz"] == tune.figures(freq)["f_low_ghz"]
    assert tune.figures(swapped)["f_high_ghz"] == tune.figures(freq)["f_high_ghz"]


def test_missing_case_fails():
    freq = frequencies()
    del freq["c255_v18"]
    with pytest.raises(MeasureError, match="c255_v18"):
        tune.figures(freq)


def test_missing_run_folder_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert tune.main() == 1
