from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]


def test_top_saves_every_device_net():
    if not list((ROOT / "build/xschem").glob("moolo_*.spice")):
        pytest.fail("block netlists are missing: make netlists first")
    import importlib.util

    spec = importlib.util.spec_from_file_location("make_top_saves", ROOT / "benches/common/make_top_saves.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    committed = (ROOT / "benches/common/top_saves.spice").read_text()
    assert committed == module.text(), "benches/common/top_saves.spice is stale: run make saves"
