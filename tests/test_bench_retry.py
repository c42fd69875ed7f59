# -----------------------------------------------------------------------------
# test_bench_retry.py   rerun of a deck that stops on a small time step
# -----------------------------------------------------------------------------

import os
import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]

# Stand-in for ngspice: a deck whose step is 1e-10 stops on a small time
# step, any other deck runs
FAKE = """#!/bin/sh
log=$3
deck=$4
if grep -q '^tran 1e-10 ' "$deck" || [ -n "$FAIL_ALWAYS" ]; then
    echo 'doAnalyses: TRAN:  Timestep too small; time = 6.479e-07' > "$log"
    exit 1
fi
echo 'No. of Data Rows : 10' > "$log"
"""

DECK = "* test deck\nR1 a 0 1k\n.control\ntran 1e-10 1e-9 0 1e-10\nwrdata out.txt v(a)\n.endc\n.end\n"


def run_tcl(tmp_path, body, fake_text=FAKE, **env):
    if not shutil.which("tclsh"):
        pytest.fail("tclsh is not installed")
    fake = tmp_path / "bin" / "ngspice"
    fake.parent.mkdir(exist_ok=True)
    fake.write_text(fake_text)
    fake.chmod(0o755)
    script = tmp_path / "run.tcl"
    script.write_text(f"source {ROOT / 'bench' / 'lib.tcl'}\n{body}\n")
    environment = dict(os.environ, PATH=f"{fake.parent}:{os.environ['PATH']}", **env)
    return subprocess.run(["tclsh", str(script)], capture_output=True, text=True, env=environment)


@pytest.mark.parametrize("runner", ["bench::ngspice $deck", "bench::ngspice_all [list $deck] 1"])
def test_small_step_runs_again_at_nine_tenths(tmp_path, runner):
    deck = tmp_path / "d.cir"
    deck.write_text(DECK)
    result = run_tcl(tmp_path, f"set deck {deck}\n{runner}\nputs done")
    assert result.returncode == 0, result.stderr
    assert "done" in result.stdout
    assert "tran 9e-11 1e-9 0 9e-11" in deck.read_text()
    assert "Timestep too small" in (tmp_path / "d.first.log").read_text()
    assert "Data Rows" in (tmp_path / "d.log").read_text()


@pytest.mark.parametrize("runner", ["bench::ngspice $deck", "bench::ngspice_all [list $deck] 1"])
def test_small_step_twice_fails(tmp_path, runner):
    deck = tmp_path / "d.cir"
    deck.write_text(DECK)
    result = run_tcl(tmp_path, f"set deck {deck}\n{runner}\nputs done", FAIL_ALWAYS="1")
    assert result.returncode == 1
    assert "done" not in result.stdout
    assert "ngspice failed" in result.stderr
    assert (tmp_path / "d.first.log").exists()


def test_other_failure_is_not_run_again(tmp_path):
    deck = tmp_path / "d.cir"
    deck.write_text(DECK)
    fake = FAKE.replace("Timestep too small", "singular matrix")
    result = run_tcl(tmp_path, f"set deck {deck}\nbench::ngspice $deck\nputs done", fake)
    assert result.returncode == 1
    assert "ngspice failed" in result.stderr
    assert not (tmp_path / "d.first.log").exists()
    assert "tran 1e-10 1e-9 0 1e-10" in deck.read_text()
