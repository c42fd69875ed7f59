# -----------------------------------------------------------------------------
# test_schematics.py   drawn schematics match their device tables
# -----------------------------------------------------------------------------

import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
SCRIPTS = sorted((ROOT / "xschem" / "draw").glob("draw_*.py"))


def test_every_family_has_a_script():
    assert [script.name for script in SCRIPTS] == ["draw_buffer.py", "draw_detector.py", "draw_oscillator.py"]


@pytest.mark.parametrize("script", SCRIPTS, ids=lambda script: script.stem)
def test_schematics_are_current(script, tmp_path):
    subprocess.run([sys.executable, "-B", str(script), str(tmp_path)], cwd=ROOT, check=True, capture_output=True)
    drawn = sorted(tmp_path.glob("*.sch"))
    assert drawn
    for path in drawn:
        committed = ROOT / "xschem" / path.name
        assert committed.read_bytes() == path.read_bytes(), \
            f"xschem/{path.name} differs from {script.name}, change the table and run make schematics"


@pytest.mark.parametrize("script", SCRIPTS, ids=lambda script: script.stem)
def test_script_needs_a_folder(script):
    result = subprocess.run([sys.executable, "-B", str(script)], cwd=ROOT, capture_output=True)
    assert result.returncode != 0
