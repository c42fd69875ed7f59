# -----------------------------------------------------------------------------
# test_compositions.py   generated SPICE compositions match their script
# -----------------------------------------------------------------------------

import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]


def test_dco_composition_is_current(tmp_path):
    subprocess.run([sys.executable, str(ROOT / "spice/compose_dco.py"), str(tmp_path)], check=True)
    for name in ("dco_core.spice", "wires_dco.spice"):
        assert (tmp_path / name).read_text() == (ROOT / "spice" / name).read_text(), name


def test_dco_composition_needs_a_folder():
    result = subprocess.run([sys.executable, str(ROOT / "spice/compose_dco.py")], capture_output=True)
    assert result.returncode != 0
