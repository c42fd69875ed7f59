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


def test_frequency_hysteresis_skips_a_runt(tmp_path, capsys):
    # A 30 ps runt through zero near the top of one period adds a crossing
    # unless the measure waits for a dip below -hysteresis
    time = np.arange(0, 20e-9, 2e-12)
    value = np.sin(2 * np.pi * 800e6 * time)
    value[(time > 10.4e-9) & (time < 10.43e-9)] = -0.05
    path = write_wave(tmp_path / "w.dat", time, **{"v(d)": value})
    assert cli("frequency", path, "--column", "v(d)") == 0
    assert cli("frequency", path, "--column", "v(d)", "--hysteresis", 0.1) == 0
    plain, schmitt = numbers(capsys)
    assert schmitt == pytest.approx(800e6, rel=1e-4)
    assert plain == pytest.approx(800e6 * 16 / 15, rel=0.01)


def test_frequency_span_over_a_modulated_period(tmp_path, capsys):
    # 800 MHz whose period is 8% long in the first 1.25 ns of every 10 ns and
    # short for the rest, 800 MHz on average over each 10 ns; a window from
    # 1 ns to 21 ns read by its crossings alone is biased, read over the span
    # it is exact
    time = np.arange(0, 40e-9, 1e-12)
    phase_in = np.mod(time, 10e-9)
    rate = np.where(phase_in < 1.25e-9, 800e6 / 1.08, 0.0)
    rate = np.where(phase_in >= 1.25e-9, (8 - 1.25e-9 * 800e6 / 1.08) / (10e-9 - 1.25e-9), rate)
    theta = np.concatenate(([0.0], np.cumsum(rate[:-1] * np.diff(time)))) + 0.37
    path = write_wave(tmp_path / "w.dat", time, **{"v(d)": np.sin(2 * np.pi * theta)})
    assert cli("frequency", path, "--column", "v(d)", "--start", 10e-9, "--stop", 30e-9, "--span") == 0
    assert cli("frequency", path, "--column", "v(d)", "--start", 10e-9, "--stop", 30e-9) == 0
    spanned, counted = numbers(capsys)
    assert spanned == pytest.approx(800e6, rel=2e-4)
    assert abs(counted / 800e6 - 1) > 1e-3
    assert "between two" in fails(capsys, "frequency", path, "--column", "v(d)", "--start", 0.0,
                                  "--stop", 20e-9, "--span")


def test_frequency_windows_over_their_span(tmp_path, capsys):
    # periods alternately 1% long and 1% short, 400 MHz on average: a window
    # of 2.5 cycles holds one or two periods, four whole cycles over their
    # span read the mean
    periods = np.tile([2.5e-9 * 1.01, 2.5e-9 * 0.99], 12)
    rises = np.concatenate(([0.2e-9], 0.2e-9 + np.cumsum(periods)))
    time = np.arange(0, rises[-1], 1e-12)
    theta = np.interp(time, rises, np.arange(len(rises)))
    path = write_wave(tmp_path / "w.dat", time, **{"v(d)": np.sin(2 * np.pi * theta)})
    windows = [[str(start), str(start + 10e-9)] for start in (5.1e-9, 26.3e-9)]
    arguments = [word for window in windows for word in ["--window", *window]]
    assert cli("frequency", path, "--column", "v(d)", "--span", *arguments) == 0
    assert numbers(capsys) == [pytest.approx(400e6, rel=2e-4)] * 2
    short = [word for start in (5.25e-9, 7.75e-9) for word in ["--window", str(start), str(start + 6.25e-9)]]
    assert cli("frequency", path, "--column", "v(d)", *short) == 0
    counted = numbers(capsys)
    assert max(counted) / min(counted) > 1.015
    assert "between two" in fails(capsys, "frequency", path, "--column", "v(d)", "--span",
                                  "--window", "0", "10e-9")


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
# Band history
# -----------------------------------------------------------------------------

def history_file(path, rows):
    """Rows of band, ramp, below, above and the frequency at the gain code."""
    lines = ["# band ramp below above high (Hz)"]
    lines += [" ".join(str(field) for field in row) for row in rows]
    path.write_text("\n".join(lines) + "\n")
    return path


def test_history_known_spread(tmp_path, capsys):
    # Band 1: gain 0.75 MHz a code, spread 801.5 - 799.0 MHz = 3.333 LSB.
    # Bands 0 and 2 spread 0.2 and 0.5 MHz at 1 MHz a code.
    rows = [(0, 900e6, "-", 900.2e6, 908e6),
            (1, 800e6, 801.5e6, 799e6, 806e6),
            (2, 700e6, 700.5e6, "-", 708e6)]
    path = history_file(tmp_path / "history.txt", rows)
    assert cli("history", path, "--bands", 3, "--codes", 8) == 0
    assert numbers(capsys) == pytest.approx([2.5e6 / 0.75e6, 1, 0.75e6])

    # A code step read as 16 halves the gain and doubles the spread
    assert cli("history", path, "--bands", 3, "--codes", 16) == 0
    assert numbers(capsys)[0] == pytest.approx(2 * 2.5e6 / 0.75e6)


@pytest.mark.parametrize("early, late", [(3e6, 1e6), (1e6, 3e6)])
def test_history_takes_the_worse_band(tmp_path, capsys, early, late):
    rows = [(0, 900e6, "-", 900e6 + early, 908e6),
            (1, 800e6, 800e6 - late, "-", 808e6)]
    path = history_file(tmp_path / "history.txt", rows)
    assert cli("history", path, "--bands", 2, "--codes", 8) == 0
    worst, band, gain = numbers(capsys)
    assert worst == pytest.approx(max(early, late) / 1e6)
    assert band == (0 if early > late else 1)


def test_history_bad_tables_fail(tmp_path, capsys):
    path = tmp_path / "history.txt"
    good = [(0, 900e6, "-", 900e6, 908e6), (1, 800e6, 800e6, "-", 808e6)]

    # Gain with the wrong sign
    history_file(path, [good[0], (1, 800e6, 800e6, "-", 792e6)])
    assert "falls" in fails(capsys, "history", path, "--bands", 2, "--codes", 8)

    # A missing band, a band given twice, a band outside the bank
    history_file(path, good[:1])
    assert "no row for band 1" in fails(capsys, "history", path, "--bands", 2, "--codes", 8)
    history_file(path, good + good[1:])
    fails(capsys, "history", path, "--bands", 2, "--codes", 8)
    history_file(path, good + [(2, 700e6, 700e6, "-", 708e6)])
    fails(capsys, "history", path, "--bands", 2, "--codes", 8)

    # A history left out where it exists, or given where it cannot
    history_file(path, [good[0], (1, 800e6, "-", "-", 808e6)])
    fails(capsys, "history", path, "--bands", 2, "--codes", 8)
    history_file(path, [(0, 900e6, 901e6, 900e6, 908e6), good[1]])
    fails(capsys, "history", path, "--bands", 2, "--codes", 8)

    # Garbled, short, zero or missing input
    history_file(path, [good[0], (1, "8o0e6", 800e6, "-", 808e6)])
    fails(capsys, "history", path, "--bands", 2, "--codes", 8)
    history_file(path, [good[0], (1, 800e6, 800e6, "-")])
    fails(capsys, "history", path, "--bands", 2, "--codes", 8)
    history_file(path, [good[0], (1, 800e6, 0, "-", 808e6)])
    fails(capsys, "history", path, "--bands", 2, "--codes", 8)
    history_file(path, good)
    fails(capsys, "history", path, "--bands", 2, "--codes", 0)
    fails(capsys, "history", tmp_path / "none.txt", "--bands", 2, "--codes", 8)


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


def test_wander_stop_takes_earlier_cycles(tmp_path, capsys):
    # Ten cycles ending at 100 ns hold the whole ramp from the edge at 3 ns,
    # ten cycles ending at the last edge none of it
    path = wander_file(tmp_path / "w.dat", 0.0)
    args = ("wander", path, "--ref", "v(fref)", "--dco", "v(tap0)", "--dco-minus", "v(tap4)",
            "--ratio", 8, "--cycles", 10)
    assert cli(*args, "--stop", 100e-9) == 0
    assert cli(*args) == 0
    early, late = numbers(capsys)
    assert early == pytest.approx(8 * 0.5 * (1 - 3e-9 / 50e-9), abs=0.01)
    assert late == pytest.approx(0.0, abs=2e-3)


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


def test_spur_window_ends_at_stop(tmp_path, capsys):
    # Sidebands only in the first half; a window ending there sees them
    beta = 0.02
    time = spur_time()
    phase = 2 * np.pi * 800e6 * time + beta * np.sin(2 * np.pi * 100e6 * time) * (time < 150e-9)
    path = write_wave(tmp_path / "w.dat", time, **{"v(clk)": np.sin(phase)})
    assert cli("spur", path, "--column", "v(clk)", "--fref", 100e6, "--cycles", 10,
               "--stop", 150e-9) == 0
    assert cli("spur", path, "--column", "v(clk)", "--fref", 100e6, "--cycles", 10) == 0
    early, late = numbers(capsys)
    assert early == pytest.approx(20 * np.log10(jv(1, beta) / jv(0, beta)), abs=0.5)
    assert late < -100
    fails(capsys, "spur", path, "--column", "v(clk)", "--fref", 100e6, "--stop", 400e-9)
    fails(capsys, "spur", path, "--column", "v(clk)", "--fref", 100e6, "--cycles", 10,
          "--start", 60e-9, "--stop", 150e-9)


# -----------------------------------------------------------------------------
# Peak at the reference edges
# -----------------------------------------------------------------------------

@pytest.mark.parametrize("first, second", [(3.0, -5.0), (-5.0, 3.0)])
def test_peak_takes_larger_magnitude(tmp_path, capsys, first, second):
    time = np.arange(0, 100e-9, 0.1e-9)
    fref = trapezoid(time, 10e-9, 5e-9, delay=1e-9)
    value = np.where(time < 50e-9, first, second) + 0 * time
    value[(time > 80e-9)] = 9.0
    path = write_wave(tmp_path / "w.dat", time, **{"v(fref)": fref, "phase_error": value})
    assert cli("peak", path, "--ref", "v(fref)", "--column", "phase_error", "--stop", 78e-9) == 0
    assert cli("peak", path, "--ref", "v(fref)", "--column", "phase_error", "--start", 20e-9,
               "--stop", 45e-9) == 0
    assert numbers(capsys) == [5.0, abs(first)]
    fails(capsys, "peak", path, "--ref", "v(fref)", "--column", "phase_error", "--start", 91.5e-9,
          "--stop", 95e-9)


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


# -----------------------------------------------------------------------------
# Windows, settling and start-up
# -----------------------------------------------------------------------------

def step_file(path):
    """400 MHz up to 20 ns, then 700 MHz, phase continuous."""
    time = np.arange(0, 40e-9, 5e-12)
    hertz = np.where(time < 20e-9, 400e6, 700e6)
    phase = 2 * np.pi * np.concatenate(([0], np.cumsum(hertz[:-1] * np.diff(time))))
    return write_wave(path, time, **{"v(a)": np.sin(phase)})


def test_frequency_windows_in_given_order(tmp_path, capsys):
    path = step_file(tmp_path / "w.dat")
    assert cli("frequency", path, "--column", "v(a)", "--window", 21e-9, 39e-9,
               "--window", 1e-9, 19e-9) == 0
    assert numbers(capsys) == [pytest.approx(700e6, rel=1e-5), pytest.approx(400e6, rel=1e-5)]
    assert cli("frequency", path, "--column", "v(a)", "--window", 1e-9, 19e-9,
               "--window", 21e-9, 39e-9) == 0
    assert numbers(capsys) == [pytest.approx(400e6, rel=1e-5), pytest.approx(700e6, rel=1e-5)]
    fails(capsys, "frequency", path, "--column", "v(a)", "--window", 1e-9, 19e-9, "--start", 0)
    fails(capsys, "frequency", path, "--column", "v(a)", "--window", 1e-9, 1.5e-9)


def test_settle_of_an_exponential(tmp_path, capsys):
    # 1% of the final value is reached 4.6 time constants after the start;
    # a dip after the window is not seen
    time = np.linspace(0, 200e-9, 20001)
    value = 0.9 * (1 - np.exp(-np.clip(time - 10e-9, 0, None) / 8e-9))
    value[(time > 150e-9) & (time < 152e-9)] = 0.8
    path = write_wave(tmp_path / "w.dat", time, **{"v(vbn)": value})
    assert cli("settle", path, "--column", "v(vbn)", "--after", 10e-9, "--stop", 140e-9) == 0
    assert cli("settle", path, "--column", "v(vbn)", "--after", 10e-9, "--tolerance", 0.1, "--stop", 140e-9) == 0
    assert cli("settle", path, "--column", "v(vbn)", "--after", 10e-9) == 0
    assert numbers(capsys) == [pytest.approx(8e-9 * np.log(100), rel=0.01),
                               pytest.approx(8e-9 * np.log(10), rel=0.01),
                               pytest.approx(142e-9, abs=0.1e-9)]


def test_settle_needs_a_final_value(tmp_path, capsys):
    time = np.linspace(0, 100e-9, 1001)
    path = write_wave(tmp_path / "w.dat", time, **{"v(a)": time / 100e-9})
    assert "not settled" in fails(capsys, "settle", path, "--column", "v(a)", "--after", 0)
    path = write_wave(tmp_path / "z.dat", time, **{"v(a)": np.zeros_like(time)})
    fails(capsys, "settle", path, "--column", "v(a)", "--after", 0)


def test_start_of_a_growing_ring(tmp_path, capsys):
    # 1 GHz whose swing grows linearly over 20 ns from 5 ns: the cycle that
    # opens at 23 ns is the first whose middle lies past 90% of the swing
    time = np.arange(0, 60e-9, 2e-12)
    swing = np.clip((time - 5e-9) / 20e-9, 0.02, 1)
    path = write_wave(tmp_path / "w.dat", time, **{"v(p)": swing * np.sin(2e9 * np.pi * time)})
    assert cli("start", path, "--column", "v(p)", "--after", 5e-9) == 0
    assert numbers(capsys) == [pytest.approx(18e-9, abs=0.5e-9)]
    fails(capsys, "start", path, "--column", "v(p)", "--after", 57e-9)


def test_start_judged_before_a_wider_swing(tmp_path, capsys):
    # Full swing 0.6 from 5 ns to 12 ns, then a slower code at twice the
    # swing from 40 ns: with --stop at 40 ns the start is read on the first
    # code, without it no cycle of the first code counts as full swing
    time = np.arange(0, 80e-9, 2e-12)
    swing = np.where(time < 40e-9, 0.6 * np.clip((time - 5e-9) / 7e-9, 0.02, 1), 1.2)
    path = write_wave(tmp_path / "w.dat", time, **{"v(p)": swing * np.sin(2e9 * np.pi * time)})
    assert cli("start", path, "--column", "v(p)", "--after", 5e-9, "--stop", 40e-9) == 0
    assert cli("start", path, "--column", "v(p)", "--after", 5e-9) == 0
    early, late = numbers(capsys)
    assert early == pytest.approx(6e-9, abs=0.6e-9)
    assert late == pytest.approx(35e-9, abs=0.6e-9)
    fails(capsys, "start", path, "--column", "v(p)", "--after", 5e-9, "--stop", 8e-9)


# -----------------------------------------------------------------------------
# Code-to-frequency delay
# -----------------------------------------------------------------------------

def delay_file(path, before, after, change):
    time = np.arange(0, 60e-9, 5e-12)
    hertz = np.where(time < change, before, after)
    phase = 2 * np.pi * np.concatenate(([0], np.cumsum(hertz[:-1] * np.diff(time))))
    return write_wave(path, time, **{"v(p)": np.sin(phase + 0.4), "v(n)": -np.sin(phase + 0.4)})


@pytest.mark.parametrize("before, after", [(800e6, 830e6), (830e6, 800e6)])
def test_delay_of_a_frequency_step(tmp_path, capsys, before, after):
    path = delay_file(tmp_path / "w.dat", before, after, 30.7e-9)
    windows = ["--before", 5e-9, 29e-9, "--after", 33e-9, 58e-9]
    assert cli("delay", path, "--column", "v(p)", "--minus", "v(n)", "--at", 30e-9, *windows) == 0
    assert cli("delay", path, "--column", "v(p)", "--minus", "v(n)", "--at", 31e-9, *windows) == 0
    assert numbers(capsys) == [pytest.approx(0.7e-9, abs=5e-12), pytest.approx(-0.3e-9, abs=5e-12)]


def test_delay_without_a_step_fails(tmp_path, capsys):
    path = delay_file(tmp_path / "w.dat", 800e6, 800e6, 30e-9)
    fails(capsys, "delay", path, "--column", "v(p)", "--at", 30e-9,
          "--before", 5e-9, 29e-9, "--after", 33e-9, 58e-9)
    fails(capsys, "delay", path, "--column", "v(p)", "--at", 30e-9,
          "--before", 5e-9, 6e-9, "--after", 33e-9, 58e-9)


# -----------------------------------------------------------------------------
# Sampler offsets and threshold
# -----------------------------------------------------------------------------

def tap_file(path, shifts):
    """Eight taps one eighth of a period apart at 800 MHz, tap j moved up by shifts[j]."""
    time = np.arange(0, 30e-9, 5e-12)
    taps = {f"v(tap{j})": np.sin(2 * np.pi * (8e8 * time - j / 8)) + shifts[j] for j in range(8)}
    return write_wave(path, time, **taps)


def test_offsets_from_tap_levels(tmp_path, capsys):
    # A difference raised by d passes zero early going up and late going down:
    # the high time grows by 2 asin(d / 2) / (2 pi), so o = -asin(d / 2) / (2 pi)
    shifts = [0.2, 0, 0, 0, 0, 0, -0.1, 0]
    path = tap_file(tmp_path / "w.dat", shifts)
    taps = [f"v(tap{j})" for j in range(8)]
    assert cli("offsets", path, "--taps", *taps) == 0
    expected = [-np.arcsin((shifts[j] - shifts[(j + 4) % 8]) / 2) / (2 * np.pi) for j in range(8)]
    assert numbers(capsys) == pytest.approx(expected, abs=2e-4)
    assert expected[0] == pytest.approx(-0.0159, abs=1e-4) and expected[2] == pytest.approx(-0.0080, abs=1e-4)


def test_offsets_need_eight_taps(tmp_path, capsys):
    path = tap_file(tmp_path / "w.dat", [0] * 8)
    with pytest.raises(SystemExit):
        cli("offsets", path, "--taps", *[f"v(tap{j})" for j in range(7)])
    fails(capsys, "offsets", path, "--taps", *[f"v(tap{j})" for j in range(7)], "v(tap9)")


def threshold_file(path, offset, flips=()):
    """Sampler clocked at 200 MHz on a triangle of +-3 mV; it decides high above offset.

    The decisions of the clock edges in flips are inverted, as a sampler near
    its threshold can do.
    """
    time = np.arange(0, 400e-9, 20e-12)
    clock = trapezoid(time, 5e-9, 2.4e-9, delay=1e-9)
    ramp = 3e-3 * (1 - np.abs(time - 200e-9) / 100e-9)
    edges = measure.crossings(time, clock, 0.9)
    decided = np.interp(edges, time, ramp) > offset
    decided[list(flips)] = ~decided[list(flips)]
    last = np.searchsorted(edges, time - 1e-9) - 1
    held = np.where(last >= 0, decided[np.maximum(last, 0)], False)
    return write_wave(path, time, clk=clock, inp=ramp, out=1.8 * held)


@pytest.mark.parametrize("offset", [0.7e-3, -1.1e-3])
def test_threshold_both_directions(tmp_path, capsys, offset):
    path = threshold_file(tmp_path / "w.dat", offset)
    assert cli("threshold", path, "--clock", "clk", "--column", "inp", "--output", "out") == 0
    assert numbers(capsys) == [pytest.approx(offset, abs=0.1e-3)]


def test_threshold_with_mixed_decisions(tmp_path, capsys):
    # Edges 23 and 56 lie next to the threshold of 0.5 mV on the way up and
    # down; flipping them widens the band on either side of it alike
    edges = measure.crossings(np.arange(0, 400e-9, 20e-12),
                              trapezoid(np.arange(0, 400e-9, 20e-12), 5e-9, 2.4e-9, delay=1e-9), 0.9)
    ramp = 3e-3 * (1 - np.abs(edges - 200e-9) / 100e-9)
    up = int(np.flatnonzero(np.diff((ramp > 0.5e-3).astype(int)) > 0)[0])
    down = int(np.flatnonzero(np.diff((ramp > 0.5e-3).astype(int)) < 0)[0])
    path = threshold_file(tmp_path / "w.dat", 0.5e-3, flips=(up + 1, down + 1))
    assert cli("threshold", path, "--clock", "clk", "--column", "inp", "--output", "out") == 0
    assert numbers(capsys) == [pytest.approx(0.5e-3, abs=0.1e-3)]


def test_threshold_without_a_turn_fails(tmp_path, capsys):
    path = threshold_file(tmp_path / "w.dat", 5e-3)
    assert "never turns" in fails(capsys, "threshold", path, "--clock", "clk", "--column", "inp",
                                  "--output", "out")

    # Decisions that scatter over the whole ramp give no threshold
    path = threshold_file(tmp_path / "s.dat", 0.5e-3, flips=range(0, 80, 7))
    fails(capsys, "threshold", path, "--clock", "clk", "--column", "inp", "--output", "out")


# -----------------------------------------------------------------------------
# Locked window, code and model comparison
# -----------------------------------------------------------------------------

def status_file(path, lock_from, gear_from, cycles=60, dropped=(), **extra):
    """100 MHz reference, edge k at k * 10 ns + 1 ns up to cycles - 1; flags set on falling edges."""
    time = np.arange(0, cycles * 10e-9 - 4e-9, 50e-12)
    ref = trapezoid(time, 10e-9, 5e-9, delay=1e-9)
    cycle = np.floor((time - 6e-9) / 10e-9) + 1
    lock = (cycle >= lock_from) & ~np.isin(cycle, dropped)
    gear = cycle >= gear_from
    columns = {"v(fref)": ref, "v(v_lock)": 1.0 * lock, "v(v_gear)": 1.0 * gear}
    columns.update({name: function(cycle) for name, function in extra.items()})
    return write_wave(path, time, **columns)


@pytest.mark.parametrize("lock_from, gear_from", [(30, 25), (25, 30)])
def test_locked_window_takes_the_later_flag(tmp_path, capsys, lock_from, gear_from):
    path = status_file(tmp_path / "w.dat", lock_from, gear_from)
    assert cli("locked", path, "--ref", "v(fref)", "--lock", "v(v_lock)", "--gear", "v(v_gear)") == 0
    count, first, last = numbers(capsys)
    assert count == 30
    assert first == pytest.approx(30 * 10e-9 + 1.05e-9, abs=0.1e-9)
    assert last == pytest.approx(59 * 10e-9 + 1.05e-9, abs=0.1e-9)


def test_locked_window_restarts_after_a_drop(tmp_path, capsys):
    path = status_file(tmp_path / "w.dat", 10, 10, dropped=(35, 36))
    assert cli("locked", path, "--ref", "v(fref)", "--lock", "v(v_lock)", "--gear", "v(v_gear)") == 0
    assert numbers(capsys)[0] == 23
    path = status_file(tmp_path / "l.dat", 10, 10, dropped=(40, 41))
    assert "20 needed" in fails(capsys, "locked", path, "--ref", "v(fref)", "--lock", "v(v_lock)",
                                "--gear", "v(v_gear)")


def test_locked_window_missing_flag_fails(tmp_path, capsys):
    path = status_file(tmp_path / "w.dat", 10, 10)
    assert "no column v(lock)" in fails(capsys, "locked", path, "--ref", "v(fref)", "--lock", "v(lock)",
                                        "--gear", "v(v_gear)")
    path = status_file(tmp_path / "n.dat", 50, 10)
    fails(capsys, "locked", path, "--ref", "v(fref)", "--lock", "v(v_lock)", "--gear", "v(v_gear)")


@pytest.mark.parametrize("early, late", [(24, -9), (-9, 24)])
def test_before_lock_takes_larger_magnitude(tmp_path, capsys, early, late):
    # Errors set on the falling edges of cycles 5 and 12, lock from cycle 30;
    # the 40 after lock must not count
    def error(cycle):
        return np.select([cycle >= 30, cycle >= 12, cycle >= 5], [40.0, late, early], 1.0)
    path = status_file(tmp_path / "w.dat", 30, 30, phase_error=error)
    assert cli("before-lock", path, "--ref", "v(fref)", "--column", "phase_error",
               "--lock", "v(v_lock)") == 0
    peak, rise = numbers(capsys)
    assert peak == 24
    assert rise == pytest.approx(30 * 10e-9 + 1.05e-9, abs=0.1e-9)


def test_before_lock_fails_without_a_lock_edge(tmp_path, capsys):
    path = status_file(tmp_path / "w.dat", 70, 10, phase_error=lambda cycle: 0 * cycle + 3)
    assert "never rises" in fails(capsys, "before-lock", path, "--ref", "v(fref)", "--column",
                                  "phase_error", "--lock", "v(v_lock)")
    path = status_file(tmp_path / "a.dat", 0, 10, phase_error=lambda cycle: 0 * cycle + 3)
    assert "already high" in fails(capsys, "before-lock", path, "--ref", "v(fref)", "--column",
                                   "phase_error", "--lock", "v(v_lock)")
    assert "no column" in fails(capsys, "before-lock", path, "--ref", "v(fref)", "--column",
                                "v(pe)", "--lock", "v(v_lock)")


def test_code_mean_in_window(tmp_path, capsys):
    # code 37 up to cycle 39, then 40
    bits = {f"v(fi{j})": (lambda cycle, j=j: 1.8 * ((np.where(cycle < 40, 37, 40) >> j) & 1))
            for j in range(7)}
    path = status_file(tmp_path / "w.dat", 10, 10, **bits)
    names = [f"v(fi{j})" for j in range(7)]
    assert cli("code", path, "--ref", "v(fref)", "--bits", *names, "--start", 300e-9) == 0
    assert cli("code", path, "--ref", "v(fref)", "--bits", *names, "--start", 300e-9, "--stop", 395e-9) == 0
    assert cli("code", path, "--ref", "v(fref)", "--bits", *reversed(names), "--stop", 100e-9) == 0
    assert numbers(capsys) == [pytest.approx((10 * 37 + 20 * 40) / 30), 37.0, 82.0]
    fails(capsys, "code", path, "--ref", "v(fref)", "--bits", *names, "--start", 700e-9)


def sampler_words(codes):
    """Sampler columns whose word has its one falling end at codes(cycle)."""
    def bit(j):
        return lambda cycle: 1.8 * (((codes(cycle) - j) % 8) < 4)
    return {f"v(ph{j})": bit(j) for j in range(8)}


def test_sampler_code_takes_the_most_frequent(tmp_path, capsys):
    # code 6 up to cycle 29, then 2, whose ones wrap from bit 7 to bit 2
    path = status_file(tmp_path / "w.dat", 10, 10, **sampler_words(lambda c: np.where(c < 30, 6, 2)))
    names = [f"v(ph{j})" for j in range(8)]
    assert cli("sampler-code", path, "--ref", "v(fref)", "--bits", *names) == 0
    assert cli("sampler-code", path, "--ref", "v(fref)", "--bits", *names, "--stop", 250e-9) == 0
    assert cli("sampler-code", path, "--ref", "v(fref)", "--bits", *names, "--start", 200e-9,
               "--stop", 400e-9) == 0
    # bits in reverse order put the falling end on the other side
    assert cli("sampler-code", path, "--ref", "v(fref)", "--bits", *reversed(names), "--stop", 250e-9) == 0
    assert numbers(capsys) == [2, 30, 6, 25, 2, 11, 4, 25]


def test_sampler_code_fails_on_a_bubble_or_a_missing_bit(tmp_path, capsys):
    words = sampler_words(lambda c: np.full_like(c, 5))
    words["v(ph3)"] = lambda cycle: 1.8 * (cycle != 20)
    path = status_file(tmp_path / "w.dat", 10, 10, **words)
    names = [f"v(ph{j})" for j in range(8)]
    assert cli("sampler-code", path, "--ref", "v(fref)", "--bits", *names, "--stop", 150e-9) == 0
    assert numbers(capsys) == [5, 15]
    assert "no single falling end" in fails(capsys, "sampler-code", path, "--ref", "v(fref)",
                                            "--bits", *names)
    fails(capsys, "sampler-code", path, "--ref", "v(fref)", "--bits", *names[:7])


def response_file(path, values):
    lines = ["# cycle  time_ns  phi_e_16ths  error_ui  fine  gear  lock"]
    lines += [f"{k:5d}  {k * 10.0:9.3f}  {value:4d}  0.0  64  0  0" for k, value in enumerate(values)]
    path.write_text("\n".join(lines) + "\n")
    return path


def decay(step, cycles=60, ahead=10, level=1):
    """Model response: level for ahead cycles, then a step decaying by 0.85 a cycle."""
    return [level] * ahead + [level + int(round(step * 0.85 ** k)) for k in range(cycles)]


def phase_file(path, values):
    return status_file(path, 0, 0, cycles=len(values) + 5,
                       **{"phase_error": lambda k: np.array(values + [values[-1]] * 10)[
                           np.clip(k, 0, len(values) + 9).astype(int)]})


@pytest.mark.parametrize("cycle, change", [(3, 3), (15, -3), (0, 2)])
def test_model_error_known_difference(tmp_path, capsys, cycle, change):
    # The transistor run holds -3 before its step, the model +1; offsets do not count
    model = decay(16)
    measured = [-3] * 14 + [-3 - 1 + value for value in decay(16, ahead=0)]
    measured[14 + cycle] += change
    model_path = response_file(tmp_path / "model.txt", model)
    path = phase_file(tmp_path / "w.dat", measured)
    assert cli("model-error", path, "--ref", "v(fref)", "--phase", "phase_error", "--model",
               model_path, "--step", 16) == 0
    assert numbers(capsys) == [pytest.approx(100 * abs(change) / 16)]


def test_model_error_negative_step_and_wrong_sign(tmp_path, capsys):
    model = decay(-16)
    measured = [0] * 8 + [value - 1 + (2 if k == 12 else 0) for k, value in enumerate(decay(-16))]
    path = phase_file(tmp_path / "w.dat", measured)
    model_path = response_file(tmp_path / "model.txt", model)
    assert cli("model-error", path, "--ref", "v(fref)", "--phase", "phase_error",
               "--model", model_path, "--step", -16) == 0
    assert numbers(capsys) == [pytest.approx(200 / 16)]

    # A transistor step of the other sign never moves the right way
    flipped = phase_file(tmp_path / "f.dat", [-value for value in measured])
    assert "never moves" in fails(capsys, "model-error", flipped, "--ref", "v(fref)", "--phase",
                                  "phase_error", "--model", model_path, "--step", -16)


def test_model_error_slow_response_counts(tmp_path, capsys):
    # A loop that decays at half the rate is far from the model
    model = decay(16)
    measured = [1] * 10 + [1 + int(round(16 * 0.925 ** k)) for k in range(60)]
    path = phase_file(tmp_path / "w.dat", measured)
    assert cli("model-error", path, "--ref", "v(fref)", "--phase", "phase_error", "--model",
               response_file(tmp_path / "model.txt", model), "--step", 16) == 0
    assert numbers(capsys)[0] > 25


def test_model_error_bad_inputs_fail(tmp_path, capsys):
    model = decay(16)
    path = phase_file(tmp_path / "w.dat", model)
    good = response_file(tmp_path / "model.txt", model)
    arguments = ["model-error", path, "--ref", "v(fref)", "--phase", "phase_error", "--step", 16,
                 "--model"]
    assert cli(*arguments, good) == 0
    assert numbers(capsys) == [0.0]

    garbled = tmp_path / "garbled.txt"
    garbled.write_text(good.read_text().replace("   12  ", "   1x  ", 1))
    assert ":" in fails(capsys, *arguments, garbled)
    fails(capsys, *arguments, tmp_path / "none.txt")
    assert "never moves" in fails(capsys, *arguments, response_file(tmp_path / "flat.txt", [1] * 60))
    assert "fewer than" in fails(capsys, *arguments, response_file(tmp_path / "early.txt", model[8:]))
    fails(capsys, *arguments, response_file(tmp_path / "short.txt", model[:25]))
    with pytest.raises(SystemExit):
        cli("model-error", path, "--ref", "v(fref)", "--phase", "phase_error", "--model", good)


def test_mean_over_a_window(tmp_path, capsys):
    # Triangle from 0 to 1 V over 10 ns and back: 0.5 V over the whole, 0.25 V over the first quarter
    time = np.sort(np.concatenate(([0, 20e-9], np.random.default_rng(2).uniform(0, 20e-9, 500))))
    path = write_wave(tmp_path / "w.dat", time, **{"v(a)": 1 - np.abs(time - 10e-9) / 10e-9})
    assert cli("mean", path, "--column", "v(a)") == 0
    assert cli("mean", path, "--column", "v(a)", "--stop", 5e-9) == 0
    assert numbers(capsys) == [pytest.approx(0.5, abs=1e-3), pytest.approx(0.25, abs=2e-3)]
    fails(capsys, "mean", path, "--column", "v(a)", "--start", 5e-9, "--stop", 4e-9)
    fails(capsys, "mean", path, "--column", "v(a)", "--stop", 30e-9)


# -----------------------------------------------------------------------------
# Step settling
# -----------------------------------------------------------------------------

# Band 0 runs from 800 MHz at fine 0 to 876.2 MHz at fine 127 (0.6 MHz a
# code), band 63 from 300 to 325.4 MHz (0.2 MHz a code)
SETTLED_HZ = {(0, 0): 800e6, (0, 127): 876.2e6, (63, 0): 300e6, (63, 127): 325.4e6}
SETTLING_POINTS = [(0, 0), (63, 0), (63, 127), (0, 127), (0, 0)]
SETTLING_DWELL = 80e-9
SETTLING_FIRST = 100e-9


def settling_wave(path, offsets=None, release=0.0):
    """Ring of the settling schedule; offsets adds Hz at the point of that
    index, and release adds Hz to the first point from half-way through it."""
    offsets = offsets or {}
    step = 1 / 876.2e6 / 60
    time = np.arange(0, SETTLING_FIRST + len(SETTLING_POINTS) * SETTLING_DWELL, step)
    hertz = np.full_like(time, SETTLED_HZ[SETTLING_POINTS[0]])
    hertz[time >= SETTLING_FIRST / 2] += release
    for index, point in enumerate(SETTLING_POINTS):
        chosen = time >= SETTLING_FIRST + index * SETTLING_DWELL
        hertz[chosen] = SETTLED_HZ[point] + offsets.get(index, 0.0)
    phase = np.concatenate(([0.0], np.cumsum(0.5 * (hertz[1:] + hertz[:-1]) * np.diff(time))))
    value = np.sin(2 * np.pi * phase)
    return write_wave(path, time, **{"v(tap0)": value, "v(tap4)": -value})


def settling_schedule(path, points=None, release=True):
    points = SETTLING_POINTS if points is None else points
    lines = ["# point band fine start stop"]
    for index, (band, fine) in enumerate(points):
        start = SETTLING_FIRST + index * SETTLING_DWELL + 50e-9
        lines.append(f"point {band} {fine} {start:.6e} {start + 20e-9:.6e}")
    if release:
        lines.append(f"release 20e-9 45e-9 {SETTLING_FIRST / 2 + 5e-9:.6e} {SETTLING_FIRST:.6e}")
    path.write_text("\n".join(lines) + "\n")
    return path


def settling_cli(closed, settled, schedule):
    return cli("settling", closed, settled, "--column", "v(tap0)", "--minus", "v(tap4)",
               "--schedule", schedule)


def test_settling_known_errors(tmp_path, capsys):
    # +0.3 MHz at band 0 (0.5 LSB) and -0.5 MHz at band 63 (-2.5 LSB), a
    # release of +0.12 MHz (0.2 LSB of band 0)
    settled = settling_wave(tmp_path / "settled.txt")
    closed = settling_wave(tmp_path / "closed.txt", {1: -0.5e6, 3: 0.3e6}, release=0.12e6)
    schedule = settling_schedule(tmp_path / "schedule.txt")
    assert settling_cli(closed, settled, schedule) == 0
    worst, step, release = numbers(capsys)
    assert worst == pytest.approx(-2.5, abs=0.01)
    assert step == 1
    assert release == pytest.approx(0.2, abs=0.01)

    # The same deck against itself has no error
    assert settling_cli(settled, settled, schedule) == 0
    assert numbers(capsys)[0] == pytest.approx(0.0, abs=1e-6)


@pytest.mark.parametrize("early, late", [(0.9e6, -0.3e6), (0.3e6, -0.9e6)])
def test_settling_takes_the_larger_error(tmp_path, capsys, early, late):
    # Both at band 0: 0.6 MHz a code
    settled = settling_wave(tmp_path / "settled.txt")
    closed = settling_wave(tmp_path / "closed.txt", {3: early, 4: late})
    assert settling_cli(closed, settled, settling_schedule(tmp_path / "schedule.txt")) == 0
    worst, step, _ = numbers(capsys)
    larger = early if abs(early) > abs(late) else late
    assert worst == pytest.approx(larger / 0.6e6, abs=0.01)
    assert step == (3 if abs(early) > abs(late) else 4)


def test_settling_bad_inputs_fail(tmp_path, capsys):
    settled = settling_wave(tmp_path / "settled.txt")
    closed = settling_wave(tmp_path / "closed.txt")
    schedule = settling_schedule(tmp_path / "schedule.txt")

    # A missing wave or schedule
    fails(capsys, "settling", tmp_path / "none.txt", settled, "--column", "v(tap0)",
          "--schedule", schedule)
    fails(capsys, "settling", closed, tmp_path / "none.txt", "--column", "v(tap0)",
          "--schedule", schedule)
    fails(capsys, "settling", closed, settled, "--column", "v(tap0)", "--schedule",
          tmp_path / "none.txt")

    # A window past the end of the wave holds no crossing
    late = settling_schedule(tmp_path / "late.txt", SETTLING_POINTS + [(0, 0)])
    assert "crossings" in fails(capsys, "settling", closed, settled, "--column", "v(tap0)",
                                "--schedule", late)

    # A settled deck whose frequency falls with the fine code
    swapped = tmp_path / "swapped.txt"
    swapped.write_text(schedule.read_text().replace("point 0 127", "point 0 999", 1)
                       .replace("point 0 0", "point 0 127", 1).replace("point 0 999", "point 0 0", 1))
    assert "falls" in fails(capsys, "settling", closed, settled, "--column", "v(tap0)",
                            "--schedule", swapped)

    # A band without both fine ends, no release row, a garbled row
    one_end = settling_schedule(tmp_path / "one.txt", [(0, 0), (63, 0), (63, 127), (0, 0)])
    assert "one fine code" in fails(capsys, "settling", closed, settled, "--column", "v(tap0)",
                                    "--schedule", one_end)
    bare = settling_schedule(tmp_path / "bare.txt", release=False)
    assert "release" in fails(capsys, "settling", closed, settled, "--column", "v(tap0)",
                              "--schedule", bare)
    garbled = tmp_path / "garbled.txt"
    garbled.write_text(schedule.read_text().replace("point 63 0", "point 63 x", 1))
    assert ":" in fails(capsys, "settling", closed, settled, "--column", "v(tap0)",
                        "--schedule", garbled)
