"""The kit's Magic rules mark its own varactor's gate as an uncontacted tap (licon.16), drawn alone by
the kit's generator; the drawn core's six varactors carry the same mark in signoff's DRC."""

import os
import re
import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent


def test_lone_kit_varactor_has_the_licon16_mark(tmp_path):
    magic = shutil.which("magic")
    if magic is None:
        pytest.fail("magic is not installed")
    rc = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A" / "libs.tech" / "magic" / "sky130A.magicrc"
    done = subprocess.run([magic, "-dnull", "-noconsole", "-rcfile", str(rc), str(ROOT / "layout" / "varactor_alone.tcl")],
                          cwd=tmp_path, capture_output=True, text=True, timeout=300)
    marks = re.findall(r"^mark (\d+) (.*)$", done.stdout, re.MULTILINE)
    assert done.returncode == 0, done.stderr[-2000:]
    assert ("1", "All taps must be contacted (licon.16)") in marks, done.stdout[-2000:]
