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
import plant    # noqa: E402
import run      # noqa: E402

CASES = ROOT / "tests" / "cases"
KEPT  = range(2, 10)       # bands around 800 MHz in the nominal table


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


def test_ring_noise_is_the_sum_of_its_groups():
    read = corner.parse(corner.nominal())
    noise = read.ring_noise
    assert noise.names == ["switching", "bias"]
    assert noise.white_hz2_per_hz == pytest.approx(150.0)
    assert noise.flicker_hz3 == pytest.approx(50e6)
    assert noise.group("bias").frequency_psd(1e6) == pytest.approx(50.0 + 30.0)
    assert noise.group("switching").flicker_hz3 == pytest.approx(20e6)

    # scaled to twice the frequency, every group grows four times
    scaled = noise.at(1.6e9)
    assert scaled.group("bias").white_hz2_per_hz == pytest.approx(200.0)
    assert scaled.frequency_psd(1e6) == pytest.approx(4 * 200.0)
    with pytest.raises(KeyError):
        noise.group("tails")


def test_group_behind_a_low_pass():
    data = json.loads(json.dumps(corner.nominal()))
    data["ring_noise"]["groups"]["bias"]["corner_hz"] = 100e3
    noise = corner.parse(data).ring_noise
    bias = noise.group("bias")

    # 50 + 30e6 / f, a quarter of it 3 corners up and all of it well below
    assert bias.frequency_psd(300e3) == pytest.approx((50 + 100) / 10)
    assert bias.frequency_psd(1e3) == pytest.approx((50 + 30e3) / 1.0001)
    assert noise.frequency_psd(300e3) == pytest.approx(100 + 20e6 / 300e3 + 15.0)

    # the corner does not move with the ring frequency
    assert noise.at(1.6e9).group("bias").frequency_psd(300e3) == pytest.approx(4 * 15.0)
    assert noise.group("switching").frequency_psd(300e3) == pytest.approx(100 + 20e6 / 300e3)

    data["ring_noise"]["groups"]["bias"]["corner_hz"] = 0.0
    with pytest.raises(corner.CornerError, match="corner_hz"):
        corner.parse(data)


def test_corner_command_line_groups(tmp_path):
    data = corner.nominal()
    rows = [f"{band} {' '.join(map(str, row))} {gain}"
            for band, (row, gain) in enumerate(zip(data["bands_hz"], data["gain_hz"]))]
    (tmp_path / "bands.txt").write_text("\n".join(rows) + "\n")
    command = [sys.executable, str(ROOT / "model" / "corner.py"), str(tmp_path / "tt.json"),
               "--corner", "tt", "--bands", str(tmp_path / "bands.txt"), "--offsets", *["0"] * 8,
               "--noise-frequency", "8e8", "--noise-group", "tails", "30", "1e6",
               "--noise-group", "bias", "70", "4e6", "--bias-start", "1e-7", "--dco-start", "2e-8",
               "--driver-delay", "3e-10"]
    subprocess.run(command, check=True)
    noise = corner.read(tmp_path / "tt.json").ring_noise
    assert noise.names == ["tails", "bias"]
    assert noise.white_hz2_per_hz == pytest.approx(100.0)
    assert noise.flicker_hz3 == pytest.approx(5e6)

    subprocess.run([*command, "--noise-corner", "bias", "1e5"], check=True)
    noise = corner.read(tmp_path / "tt.json").ring_noise
    assert noise.group("bias").frequency_psd(1e5) == pytest.approx((70 + 40) / 2)
    assert noise.group("tails").frequency_psd(1e5) == pytest.approx(30 + 10)

    for extra, message in ((["--noise-group", "bias", "1", "1"], "given twice"),
                           (["--noise-group", "mirrors", "fast", "1"], "not a number"),
                           (["--noise-corner", "mirrors", "1e5"], "no noise group"),
                           (["--noise-corner", "bias", "1e5", "--noise-corner", "bias", "2e5"],
                            "given twice"),
                           (["--noise-corner", "bias", "0"], "corner_hz")):
        result = subprocess.run([*command, *extra], capture_output=True, text=True)
        assert result.returncode == 1 and message in result.stderr


@pytest.mark.parametrize("change, message", [
    (lambda d: d.pop("gain_hz"), "lacks gain_hz"),
    (lambda d: d.update(bands_hz=d["bands_hz"][:40]), "shape"),
    (lambda d: d.update(gain_hz=[2 * g for g in d["gain_hz"]]), "times the table"),
    (lambda d: d.update(sampler_offsets_ui=[0.2] * 8), "sampler step"),
    (lambda d: d["ring_noise"].pop("groups"), "ring_noise needs"),
    (lambda d: d["ring_noise"]["groups"]["bias"].pop("flicker_hz3"), "group bias needs"),
    (lambda d: d["ring_noise"]["groups"]["bias"].update(white_hz2_per_hz=-1.0), "group bias"),
    (lambda d: d["ring_noise"].update(groups={}), "no source group"),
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
               *["0.001"] * 8, "--noise-frequency", "8e8", "--noise-group", "switching",
               "150", "5e7", "--bias-start", "1e-7", "--dco-start", "2e-8",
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


# -----------------------------------------------------------------------------
# Corner file of some bands
# -----------------------------------------------------------------------------

def partial(data=None):
    """Nominal corner dictionary with every band outside KEPT set to null."""
    data = json.loads(json.dumps(data or corner.nominal()))
    for band in range(64):
        if band not in KEPT:
            data["bands_hz"][band] = None
            data["gain_hz"][band] = None
    return data


def bands_file(path, data, bands):
    rows = [f"{band} {' '.join(map(str, data['bands_hz'][band]))} {data['gain_hz'][band]}"
            for band in bands]
    path.write_text("# band f0 f64 f127 gain\n" + "\n".join(rows) + "\n")
    return path


def test_partial_corner_reads_back(tmp_path):
    full = corner.nominal("tt")
    bands = [row if band in KEPT else [math.nan] * 3 for band, row in enumerate(full["bands_hz"])]
    gains = [gain if band in KEPT else math.nan for band, gain in enumerate(full["gain_hz"])]
    data = corner.build("tt", bands, gains, full["sampler_offsets_ui"], full["ring_noise"],
                        full["bias_start_s"], full["dco_start_s"], full["driver_delay_s"])
    assert data == partial(full)

    path = corner.write(tmp_path / "tt.json", data)
    text = json.loads(path.read_text())
    assert text == data and text["bands_hz"][20] is None and text["gain_hz"][20] is None
    read = corner.read(path)
    assert read.oscillator.bands == list(KEPT) and not read.oscillator.complete
    assert read.oscillator.frequency(5, [0, 64, 127]) == pytest.approx(full["bands_hz"][5])
    assert read.gain[5] == pytest.approx(full["gain_hz"][5])
    with pytest.raises(plant.PlantError, match="band 20 was not measured"):
        read.oscillator.frequency(20, 64)
    assert corner.read(corner.write(tmp_path / "full.json", full)).oscillator.complete


@pytest.mark.parametrize("change, message", [
    (lambda d: d["gain_hz"].__setitem__(5, None), "band 5 is null, but the band was measured"),
    (lambda d: d["gain_hz"].__setitem__(20, 1e6), "band 20 is given, but its bands_hz row is null"),
    (lambda d: d["bands_hz"][5].__setitem__(1, None), "not finite"),
    (lambda d: d["bands_hz"].__setitem__(20, [math.nan] * 3), "not finite"),
    (lambda d: d["bands_hz"].__setitem__(20, [5e8, 6e8]), "not a number"),
    (lambda d: d["gain_hz"].__setitem__(5, 2 * d["gain_hz"][5]), "band 5 is 2.00 times"),
    (lambda d: d["gain_hz"].__setitem__(5, -d["gain_hz"][5]), "not positive"),
    (lambda d: d.update(bands_hz=[None] * 64, gain_hz=[None] * 64), "measures no band"),
    (lambda d: d.update(bands_hz=d["bands_hz"][:63]), "shape"),
])
def test_garbled_partial_corner_fails(change, message):
    data = partial()
    change(data)
    with pytest.raises(corner.CornerError, match=message):
        corner.parse(data)


def test_partial_corner_command_line(tmp_path):
    data = corner.nominal()
    bands = bands_file(tmp_path / "bands.txt", data, KEPT)
    command = [sys.executable, str(ROOT / "model" / "corner.py"), str(tmp_path / "tt.json"),
               "--corner", "tt", "--bands", str(bands), "--offsets", *["0"] * 8,
               "--noise-frequency", "8e8", "--noise-group", "switching", "150", "5e7",
               "--bias-start", "1e-7", "--dco-start", "2e-8", "--driver-delay", "3e-10"]
    result = subprocess.run(command, capture_output=True, text=True)
    assert result.returncode == 1 and "each band" in result.stderr
    assert not (tmp_path / "tt.json").exists()

    subprocess.run([*command, "--partial"], check=True)
    read = corner.read(tmp_path / "tt.json")
    assert read.oscillator.bands == list(KEPT)
    assert read.oscillator.at(5, 64) == pytest.approx(data["bands_hz"][5][1])
    assert read.gain[KEPT] == pytest.approx(np.array(data["gain_hz"])[KEPT])
    assert np.all(np.isnan(read.gain[10:]))


@pytest.mark.parametrize("numbers, message", [
    ([5, 6, 6], "band 6 is listed twice"),
    ([5, 64],   "band 64 outside 0 to 63"),
    ([5, -1],   "band -1 outside 0 to 63"),
    ([],        "holds no band row"),
])
def test_garbled_partial_bands_file_fails(tmp_path, numbers, message):
    row = " ".join(map(str, corner.nominal()["bands_hz"][5]))
    (tmp_path / "bands.txt").write_text("".join(f"{number} {row}\n" for number in numbers))
    with pytest.raises(corner.CornerError, match=message):
        corner.table_file(tmp_path / "bands.txt", partial=True)


def model(*arguments):
    return run.main([*arguments, "--package", str(CASES / "model_pkg.sv"),
                     "--gains", str(CASES / "model_gains.svh")])


def test_model_bench_refuses_a_partial_corner(tmp_path, capsys):
    path = corner.write(tmp_path / "tt.json", partial())
    assert model("--corner", str(path), "--no-jitter") == 1
    output = capsys.readouterr()
    assert "needs every band" in output.err and "measured 8 of 64" in output.err
    assert output.out == ""


def step(out, band=5):
    return ["--step-response", str(out), "--band", str(band), "--fine", "53",
            "--gain-count", "93", "--gear", "tracking", "--step-cycle", "10", "--cycles", "40"]


def test_step_response_on_a_partial_corner(tmp_path, capsys):
    # the preset band alone gives the same response as the full table
    path = corner.write(tmp_path / "tt.json", partial())
    assert model("--corner", str(path), *step(tmp_path / "partial.txt")) == 0
    assert model("--nominal", *step(tmp_path / "full.txt")) == 0
    assert (tmp_path / "partial.txt").read_text() == (tmp_path / "full.txt").read_text()
    capsys.readouterr()

    assert model("--corner", str(path), *step(tmp_path / "outside.txt", band=20)) == 1
    assert "--band 20 was not measured" in capsys.readouterr().err
    assert not (tmp_path / "outside.txt").exists()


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
    noise = corner.RingNoise.single(800e6, 400.0, 0.0)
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


def test_phase_noise_curves_by_group(tmp_path):
    import plot_noise
    noise = corner.parse(corner.nominal()).ring_noise
    lines = plot_noise.curves(noise, np.array([1e6]))
    assert list(lines) == ["switching", "bias", "sum"]
    assert lines["sum"][0] == pytest.approx(-100.0, abs=0.01)
    assert lines["bias"][0] == pytest.approx(10 * math.log10(80.0 / 2e12), abs=0.01)
    assert lines["switching"][0] == pytest.approx(10 * math.log10(120.0 / 2e12), abs=0.01)

    (tmp_path / "tt.json").write_text("{")
    assert plot_noise.main([str(tmp_path / "tt.json"), str(tmp_path / "noise.png")]) == 1
    assert not (tmp_path / "noise.png").exists()


def test_group_parts_add_in_power():
    noise = corner.parse(corner.nominal()).ring_noise

    def error(f):
        return f / (f + 2e6)

    whole = jitter.linear_ring_jitter(noise, 800e6, error)
    parts = [jitter.linear_ring_jitter(noise.group(name), 800e6, error) for name in noise.names]
    assert math.sqrt(sum(part ** 2 for part in parts)) == pytest.approx(whole, rel=1e-9)
    assert abs(parts[0] / parts[1] - 1) > 0.05
