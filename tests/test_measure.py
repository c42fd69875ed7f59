# -----------------------------------------------------------------------------
# test_measure.py   known-answer tests of bench/measure.py
# -----------------------------------------------------------------------------

import importlib.util
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest
from scipy.special import jv

SCRIPT = Path(__file__).resolve().parent.parent / "bench" / "measure.py"
spec = importlib.util.spec_from_file_location("measure", SCRIPT)
measure = importlib.util.module_from_spec(spec)
spec.loader.exec_module(measure)

# First lines of a file written by ngspice 'wrdata' with wr_singlescale and wr_vecnames
NGSPICE_SAMPLE = """\
 time            v(a)            v(b)            i(v1)          
 0.00000000e+00  0.00000000e+00  0.00000000e+00  0.00000000e+00 
 1.00000000e-13  0.00000000e+00  0.00000000e+00  0.00000000e+00 
 2.00000000e-13  0.00000000e+00  0.00000000e+00  0.00000000e+00 
"""


# -----------------------------------------------------------------------------
# Helpers
# -----------------------------------------------------------------------------

def write_wave(path, time, **columns):
    """Waveform file in the layout ngspice writes."""
    names = ["time"] + list(columns)
    data = np.column_stack([time] + list(columns.values()))
    lines = [" " + "".join(f"{name:<16}" for name in names)]
    lines += [" " + "  ".join(f"{value:.8e}" for value in row) + " " for row in data]
    path.write_text("\n".join(lines) + "\n")
    return path


def cli(*args):
    """Runs main() in this process; returns exit code and printed numbers."""
    return measure.main([str(arg) for arg in args])


def numbers(capsys):
    return [float(line) for line in capsys.readouterr().out.split()]


def fails(capsys, *args):
    code = cli(*args)
    error = capsys.readouterr().err
    assert code != 0
    assert error.strip()
    return error


def trapezoid(time, period, high, low_level=0.0, high_level=1.8, edge=50e-12, delay=0.0):
    """Clock with linear edges, 'high' seconds at the top level, like a SPICE pulse."""
    phase = np.mod(time - delay, period)
    up = np.clip(phase / edge, 0, 1)
    down = np.clip((phase - edge - high) / edge, 0, 1)
    return low_level + (high_level - low_level) * (up - down)


# -----------------------------------------------------------------------------
# File format
# -----------------------------------------------------------------------------

def test_reads_ngspice_header(tmp_path):
    path = tmp_path / "probe.dat"
    path.write_text(NGSPICE_SAMPLE)
    wave = measure.read_wave(path)
    assert list(wave) == ["time", "v(a)", "v(b)", "i(v1)"]
    assert wave["time"][1] == pytest.approx(1e-13)


def test_missing_file_fails(tmp_path, capsys):
    error = fails(capsys, "frequency", tmp_path / "none.dat", "--column", "v(a)")
    assert "none.dat" in error


def test_missing_column_fails(tmp_path, capsys):
    time = np.linspace(0, 10e-9, 1001)
    path = write_wave(tmp_path / "w.dat", time, **{"v(a)": np.sin(2e9 * np.pi * time)})
    assert "v(tap0)" in fails(capsys, "frequency", path, "--column", "v(tap0)")


def test_garbled_row_fails(tmp_path, capsys):
    time = np.linspace(0, 10e-9, 1001)
    path = write_wave(tmp_path / "w.dat", time, **{"v(a)": np.sin(2e9 * np.pi * time)})
    lines = path.read_text().splitlines()
    lines[500] = " 4.99000000e-09  0.1234x678e-01 "
    path.write_text("\n".join(lines) + "\n")
    assert ":501:" in fails(capsys, "frequency", path, "--column", "v(a)")


def test_short_row_and_nan_fail(tmp_path, capsys):
    time = np.linspace(0, 10e-9, 1001)
    signal = np.sin(2e9 * np.pi * time)
    path = write_wave(tmp_path / "w.dat", time, **{"v(a)": signal, "v(b)": signal})
    lines = path.read_text().splitlines()
    lines[10] = " 9.00000000e-11  1.0 "
    path.write_text("\n".join(lines) + "\n")
    fails(capsys, "frequency", path, "--column", "v(a)")

    signal[300] = np.nan
    path = write_wave(tmp_path / "n.dat", time, **{"v(a)": signal})
    assert "NaN" in fails(capsys, "frequency", path, "--column", "v(a)")


def test_command_line_exit_code(tmp_path):
    time = np.linspace(0, 10e-9, 1001)
    path = write_wave(tmp_path / "w.dat", time, **{"v(a)": np.sin(2e9 * np.pi * time)})
    good = subprocess.run([sys.executable, SCRIPT, "frequency", path, "--column", "v(a)"],
                          capture_output=True, text=True)
    assert good.returncode == 0 and good.stderr == ""
    assert float(good.stdout) == pytest.approx(1e9, rel=1e-6)
    bad = subprocess.run([sys.executable, SCRIPT, "frequency", path, "--column", "v(b)"],
                         capture_output=True, text=True)
    assert bad.returncode != 0 and bad.stdout == "" and "v(b)" in bad.stderr


# -----------------------------------------------------------------------------
# Frequency and duty cycle
# -----------------------------------------------------------------------------

def test_frequency_differential(tmp_path, capsys):
    time = np.arange(0, 20e-9, 10e-12)
    phase = 2 * np.pi * 800e6 * time + 0.3
    path = write_wave(tmp_path / "w.dat", time, **{"v(tap0)": 0.9 + 0.3 * np.sin(phase),
                                                   "v(tap4)": 0.9 - 0.3 * np.sin(phase)})
    assert cli("frequency", path, "--column", "v(tap0)", "--minus", "v(tap4)") == 0
    assert numbers(capsys) == [pytest.approx(800e6, rel=1e-6)]

    # Both taps stay above 0 V, so the single-ended default level finds nothing
    assert "rising crossings" in fails(capsys, "frequency", path, "--column", "v(tap0)")
    assert cli("frequency", path, "--column", "v(tap0)", "--level", 0.9) == 0
    assert numbers(capsys) == [pytest.approx(800e6, rel=1e-6)]


def test_frequency_window(tmp_path, capsys):
    # 400 MHz up to 20 ns, then 700 MHz, phase continuous
    time = np.arange(0, 40e-9, 5e-12)
    frequency = np.where(time < 20e-9, 400e6, 700e6)
    phase = 2 * np.pi * np.concatenate(([0], np.cumsum(frequency[:-1] * np.diff(time))))
    path = write_wave(tmp_path / "w.dat", time, **{"v(a)": np.sin(phase)})
    assert cli("frequency", path, "--column", "v(a)", "--start", 21e-9) == 0
    assert cli("frequency", path, "--column", "v(a)", "--stop", 19e-9) == 0
    assert numbers(capsys) == [pytest.approx(700e6, rel=1e-5), pytest.approx(400e6, rel=1e-5)]
    assert "not after" in fails(capsys, "frequency", path, "--column", "v(a)",
                                "--start", 30e-9, "--stop", 21e-9)


def test_duty_forty_percent(tmp_path, capsys):
    period = 1.25e-9
    time = np.arange(0, 30 * period, 5e-12)
    clock = trapezoid(time, period, 0.4 * period - 50e-12, delay=0.37e-9)
    path = write_wave(tmp_path / "w.dat", time, **{"v(out)": clock})
    assert cli("duty", path, "--column", "v(out)", "--level", 0.9) == 0
    assert cli("duty", path, "--column", "v(out)", "--level", 0.9, "--start", 5e-9, "--stop", 20e-9) == 0
    assert numbers(capsys) == [pytest.approx(40.0, abs=0.05)] * 2

    assert cli("frequency", path, "--column", "v(out)", "--level", 0.9) == 0
    assert numbers(capsys) == [pytest.approx(800e6, rel=1e-6)]


def test_duty_needs_a_whole_period(tmp_path, capsys):
    time = np.arange(0, 1.5e-9, 5e-12)
    clock = trapezoid(time, 1.25e-9, 0.5e-9, delay=0.3e-9)
    path = write_wave(tmp_path / "w.dat", time, **{"v(out)": clock})
    fails(capsys, "duty", path, "--column", "v(out)", "--level", 0.9)


# -----------------------------------------------------------------------------
# Band overlap
# -----------------------------------------------------------------------------

def test_overlap_each_pair_in_order(tmp_path, capsys):
    # Pair (0,1): 100 * 30 / 55, pair (1,2): 100 * 20 / 60
    path = tmp_path / "bands.txt"
    path.write_text("0 760 840\n1 700 790\n2 650 720\n")
    assert cli("overlap", path) == 0
    assert numbers(capsys) == pytest.approx([3000 / 55, 2000 / 60])

    # The smaller overlap first
    path.write_text("# band f_fine0_mhz f_fine127_mhz\n0 760 840\n1 720 780\n2 640 750\n")
    assert cli("overlap", path) == 0
    assert numbers(capsys) == pytest.approx([2000 / 50, 3000 / 55])


def test_overlap_bad_tables_fail(tmp_path, capsys):
    path = tmp_path / "bands.txt"
    path.write_text("0 760 840\n1 700 7x0\n")
    fails(capsys, "overlap", path)
    path.write_text("0 760 840\n")
    fails(capsys, "overlap", path)
    path.write_text("0 700 790\n1 760 840\n")
    assert "not below" in fails(capsys, "overlap", path)


# -----------------------------------------------------------------------------
# Wander
# -----------------------------------------------------------------------------

def wander_file(path, amplitude_ui, ratio=8):
    """800 MHz DCO with a 5 MHz sinusoidal phase deviation seen by 100 MHz edges.

    The first five reference cycles carry an extra 0.5 UI ramp that the last
    20 edges must not see.
    """
    first = 3e-9
    time = np.arange(0, first + 24.6e-9 * 10, 10e-12)
    ramp = 0.5 * np.clip(time / 50e-9, 0, 1)
    theta = 8e8 * time + amplitude_ui * np.sin(2 * np.pi * 5e6 * (time - first)) + ramp
    fref = 0.9 + 0.9 * np.sin(2 * np.pi * 1e8 * (time - first))
    dco = 0.3 * np.sin(2 * np.pi * theta)
    return write_wave(path, time, **{"v(fref)": fref, "v(tap0)": 0.9 + dco, "v(tap4)": 0.9 - dco})


def test_wander_known_modulation(tmp_path, capsys):
    # 0.125 UI peak deviation is 0.25 UI peak to peak, 2 steps of 1/8 UI
    path = wander_file(tmp_path / "w.dat", 0.125)
    assert cli("wander", path, "--ref", "v(fref)", "--dco", "v(tap0)", "--dco-minus", "v(tap4)",
               "--ratio", 8) == 0
    assert cli("wander", path, "--ref", "v(fref)", "--dco", "v(tap0)", "--dco-minus", "v(tap4)",
               "--ratio", 8, "--cycles", 20, "--ref-level", 0.9, "--level", 0) == 0
    assert numbers(capsys) == [pytest.approx(2.0, abs=2e-3)] * 2


def test_wander_locked_carrier_is_zero(tmp_path, capsys):
    path = wander_file(tmp_path / "w.dat", 0.0)
    assert cli("wander", path, "--ref", "v(fref)", "--dco", "v(tap0)", "--dco-minus", "v(tap4)",
               "--ratio", 8) == 0
    assert numbers(capsys) == [pytest.approx(0.0, abs=2e-3)]

    # A wrong ratio gives one UI a cycle, and 25 cycles reach into the early ramp
    assert cli("wander", path, "--ref", "v(fref)", "--dco", "v(tap0)", "--dco-minus", "v(tap4)",
               "--ratio", 7) == 0
    assert cli("wander", path, "--ref", "v(fref)", "--dco", "v(tap0)", "--dco-minus", "v(tap4)",
               "--ratio", 8, "--cycles", 25) == 0
    assert numbers(capsys) == [pytest.approx(8 * 19, abs=0.01), pytest.approx(8 * 0.47, abs=0.01)]


def test_wander_too_few_edges(tmp_path, capsys):
    path = wander_file(tmp_path / "w.dat", 0.1)
    fails(capsys, "wander", path, "--ref", "v(fref)", "--dco", "v(tap0)", "--dco-minus", "v(tap4)",
          "--ratio", 8, "--cycles", 26)


# -----------------------------------------------------------------------------
# Reference spur
# -----------------------------------------------------------------------------

def spur_time():
    return np.arange(0, 300e-9, 20e-12)


def test_spur_phase_modulation(tmp_path, capsys):
    # Sidebands of a phase-modulated carrier stand at J1(beta) / J0(beta)
    beta = 0.02
    time = spur_time()
    phase = 2 * np.pi * 800e6 * time + beta * np.sin(2 * np.pi * 100e6 * time + 0.7)
    path = write_wave(tmp_path / "w.dat", time, **{"v(p)": 0.9 + 0.3 * np.sin(phase),
                                                   "v(n)": 0.9 - 0.3 * np.sin(phase)})
    assert cli("spur", path, "--column", "v(p)", "--minus", "v(n)", "--fref", 100e6) == 0
    expected = 20 * np.log10(jv(1, beta) / jv(0, beta))
    assert numbers(capsys) == [pytest.approx(expected, abs=0.5)]
    assert expected == pytest.approx(-40.0, abs=0.01)


@pytest.mark.parametrize("lower, upper", [(0.01, 0.003), (0.003, 0.01)])
def test_spur_takes_larger_sideband(tmp_path, capsys, lower, upper):
    time = spur_time()
    carrier = 2 * np.pi * 700e6 * time
    signal = (np.sin(carrier) + lower * np.sin(carrier - 2 * np.pi * 100e6 * time)
              + upper * np.sin(carrier + 2 * np.pi * 100e6 * time + 1.0))
    path = write_wave(tmp_path / "w.dat", time, **{"v(clk)": signal})
    assert cli("spur", path, "--column", "v(clk)", "--fref", 100e6, "--cycles", 16) == 0
    assert numbers(capsys) == [pytest.approx(-40.0, abs=0.5)]


def test_spur_unlocked_or_short_fails(tmp_path, capsys):
    time = spur_time()
    path = write_wave(tmp_path / "w.dat", time, **{"v(clk)": np.sin(2 * np.pi * 815e6 * time)})
    assert "not a multiple" in fails(capsys, "spur", path, "--column", "v(clk)", "--fref", 100e6)
    fails(capsys, "spur", path, "--column", "v(clk)", "--fref", 100e6, "--cycles", 40)


# -----------------------------------------------------------------------------
# Power
# -----------------------------------------------------------------------------

def jumps_file(path, ratio, error_at=None, error=0.0):
    """Phase word stepping by ratio per 10 ns reference cycle, quantised to 1/8."""
    time = np.arange(0, 1.3e-6, 0.05e-9)
    ref = trapezoid(time, 10e-9, 5e-9, delay=1e-9)
    cycle = np.floor((time - 6.5e-9) / 10e-9)
    word = np.floor(8 * ((cycle * ratio) % 32)) / 8
    if error_at is not None:
        word = np.where(cycle == error_at, (word + error) % 32, word)
    return write_wave(path, time, fref=ref, rv=word)


def test_jumps_none_across_wrap(tmp_path, capsys):
    path = jumps_file(tmp_path / "w.txt", 8 + 1 / 64)
    assert cli("jumps", path, "--ref", "fref", "--phase", "rv", "--ratio", 8 + 1 / 64) == 0
    assert numbers(capsys) == [0]


@pytest.mark.parametrize("error", [1.0, -1.0])
def test_jumps_counts_a_misread_cycle(tmp_path, capsys, error):
    path = jumps_file(tmp_path / "w.txt", 8 + 1 / 64, error_at=60, error=error)
    assert cli("jumps", path, "--ref", "fref", "--phase", "rv", "--ratio", 8 + 1 / 64) == 0
    assert numbers(capsys) == [2]


def test_jumps_wrong_ratio_counts_every_cycle(tmp_path, capsys):
    path = jumps_file(tmp_path / "w.txt", 4 + 1 / 64)
    assert cli("jumps", path, "--ref", "fref", "--phase", "rv", "--ratio", 8 + 1 / 64) == 0
    assert numbers(capsys)[0] > 100


def test_jumps_too_few_edges_fail(tmp_path, capsys):
    time = np.arange(0, 30e-9, 0.05e-9)
    path = write_wave(tmp_path / "w.txt", time, fref=trapezoid(time, 10e-9, 5e-9, delay=1e-9),
                      rv=np.zeros_like(time))
    fails(capsys, "jumps", path, "--ref", "fref", "--phase", "rv", "--ratio", 8)


def test_power_known_current(tmp_path, capsys):
    # Supply current ramps from 1 to 2 mA on an uneven time axis, name in any case
    time = np.sort(np.concatenate(([0, 1e-6], np.random.default_rng(1).uniform(0, 1e-6, 400))))
    current = -(1e-3 + 1e-3 * time / 1e-6)
    path = write_wave(tmp_path / "w.dat", time, **{"i(vdd)": current})
    assert cli("power", path, "--current", "i(Vdd)", "--vdd", 1.8) == 0
    assert cli("power", path, "--current", "i(vdd)", "--vdd", 1.8,
               "--start", 0.5e-6, "--stop", 1e-6) == 0
    assert numbers(capsys) == pytest.approx([1.8 * 1.5, 1.8 * 1.75], rel=1e-7)


def test_power_wrong_sign_or_window_fails(tmp_path, capsys):
    time = np.linspace(0, 1e-6, 101)
    path = write_wave(tmp_path / "w.dat", time, **{"i(vdd)": np.full_like(time, 2e-3)})
    assert "sign" in fails(capsys, "power", path, "--current", "i(vdd)", "--vdd", 1.8)

    path = write_wave(tmp_path / "w.dat", time, **{"i(vdd)": np.full_like(time, -2e-3)})
    fails(capsys, "power", path, "--current", "i(vdd)", "--vdd", 1.8, "--stop", 2e-6)
    fails(capsys, "power", path, "--current", "i(vdd)", "--vdd", 1.8,
          "--start", 0.8e-6, "--stop", 0.2e-6)
