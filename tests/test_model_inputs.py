# -----------------------------------------------------------------------------
# test_model_inputs.py   corner file, RTL constants and jitter integration
# -----------------------------------------------------------------------------

import json
import math
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "model"))

import corner   # noqa: E402
import jitter   # noqa: E402
import package  # noqa: E402

CASES = ROOT / "tests" / "cases"


# -----------------------------------------------------------------------------
# RTL constants
# -----------------------------------------------------------------------------

def test_package_constants_are_read():
    values = package.load(CASES / "model_pkg.sv", CASES / "model_gains.svh")
    assert values["UNLOCK_LIMIT"] == 32
    assert values["GAIN_FINE_HIGH"] - values["GAIN_FINE_LOW"] == 64
    assert values["RHO_TRK_NUM"] == 3240


def test_expressions_and_literals():
    known = {"WIDTH": 9}
    assert package.evaluate("2 * 16", known) == 32
    assert package.evaluate("8'h1f", known) == 31
    assert package.evaluate("(1 << WIDTH) - 1", known) == 511
    assert package.evaluate("$clog2(48 + 1)", known) == 6
    with pytest.raises(package.PackageError):
        package.evaluate("UNKNOWN + 1", known)


def test_missing_constant_is_named(tmp_path):
    text = (CASES / "model_pkg.sv").read_text().replace("PHI_CLIP ", "PHI_CLAMP ")
    (tmp_path / "pkg.sv").write_text(text)
    with pytest.raises(package.PackageError, match="PHI_CLIP"):
        package.load(tmp_path / "pkg.sv", CASES / "model_gains.svh")


def test_missing_file_fails(tmp_path):
    with pytest.raises(package.PackageError, match="cannot read"):
        package.load(tmp_path / "none.sv", CASES / "model_gains.svh")


# -----------------------------------------------------------------------------
# Corner file
# -----------------------------------------------------------------------------

def test_written_corner_reads_back(tmp_path):
    data = corner.nominal("tt")
    path = corner.write(tmp_path / "tt.json", data)
    read = corner.read(path)
    assert read.name == "tt"
    assert read.oscillator.at(0, 127) == pytest.approx(960e6)
    assert read.ring_noise.phase_noise_dbc(1e6) == pytest.approx(-100, abs=0.01)


@pytest.mark.parametrize("change, message", [
    (lambda d: d.pop("gain_hz"), "lacks gain_hz"),
    (lambda d: d.update(bands_hz=d["bands_hz"][:40]), "shape"),
    (lambda d: d.update(gain_hz=[2 * g for g in d["gain_hz"]]), "times the table"),
    (lambda d: d.update(sampler_offsets_ui=[0.2] * 8), "sampler step"),
    (lambda d: d["ring_noise"].pop("flicker_hz3"), "ring_noise needs"),
    (lambda d: d.update(driver_delay_s="fast"), "not a number"),
])
def test_garbled_corner_fails(change, message):
    data = json.loads(json.dumps(corner.nominal()))
    change(data)
    with pytest.raises(corner.CornerError, match=message):
        corner.parse(data)


def test_corner_command_line(tmp_path):
    data = corner.nominal()
    rows = [f"{band} {' '.join(map(str, row))} {gain}"
            for band, (row, gain) in enumerate(zip(data["bands_hz"], data["gain_hz"]))]
    (tmp_path / "bands.txt").write_text("# band f0 f64 f127 gain\n" + "\n".join(rows) + "\n")
    command = [sys.executable, str(ROOT / "model" / "corner.py"), str(tmp_path / "tt.json"),
               "--corner", "tt", "--bands", str(tmp_path / "bands.txt"), "--offsets",
               *["0.001"] * 8, "--noise-frequency", "8e8", "--noise-white", "150",
               "--noise-flicker", "5e7", "--bias-start", "1e-7", "--dco-start", "2e-8",
               "--driver-delay", "3e-10"]
    subprocess.run(command, check=True)
    assert corner.read(tmp_path / "tt.json").offsets == pytest.approx([0.001] * 8)

    # gains left out are taken from the table
    (tmp_path / "bands.txt").write_text("\n".join(row.rsplit(" ", 1)[0] for row in rows) + "\n")
    subprocess.run(command, check=True)
    assert corner.read(tmp_path / "tt.json").gain == pytest.approx(data["gain_hz"], rel=1e-6)

    (tmp_path / "bands.txt").write_text("\n".join(rows[:-1]) + "\n")
    result = subprocess.run(command, capture_output=True, text=True)
    assert result.returncode == 1 and "each band" in result.stderr


def test_run_fails_on_a_garbled_corner(tmp_path):
    (tmp_path / "tt.json").write_text("{\"corner\": \"tt\", \"bands_hz\": [1, 2,")
    result = subprocess.run([sys.executable, str(ROOT / "model" / "run.py"), "--corner",
                             str(tmp_path / "tt.json"), "--package", str(CASES / "model_pkg.sv"),
                             "--gains", str(CASES / "model_gains.svh")],
                            capture_output=True, text=True)
    assert result.returncode == 1 and "not JSON" in result.stderr
    assert "=" not in result.stdout


# -----------------------------------------------------------------------------
# Jitter integration
# -----------------------------------------------------------------------------

def test_white_frequency_noise_by_hand():
    # S_theta = a / (2 pi f)^2, so the rms phase from f1 to f2 is
    # sqrt(a / 4 pi^2 (1 / f1 - 1 / f2)) UI
    noise = corner.RingNoise(800e6, 400.0, 0.0)
    expected = math.sqrt(400.0 / (4 * math.pi ** 2) * (1 / 1e6 - 1 / 50e6)) / 800e6
    assert jitter.free_ring_jitter(noise, 800e6, 1e6, 50e6) == pytest.approx(expected, rel=1e-3)

    # the same from a seeded sequence, integrated over its periodogram
    cycles = 1 << 15
    steps = jitter.frequency_noise(noise, cycles, 100e6, seed=4)
    times = np.arange(cycles + 1) / 100e6
    phase = 8 * np.arange(cycles + 1) + np.concatenate(([0.0], np.cumsum(steps)))
    grid, samples = jitter.phase_samples(list(zip(times, phase)), 0.0, times[-1], 10e-9)
    measured = jitter.integrated_jitter(grid, samples, 800e6, 1e6, 50e6)
    assert measured == pytest.approx(expected, rel=0.1)


def test_short_record_fails():
    times = np.arange(1000) * 1.25e-9
    with pytest.raises(jitter.JitterError, match="too short"):
        jitter.integrated_jitter(times, np.zeros(1000), 800e6)
