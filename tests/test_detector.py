# -----------------------------------------------------------------------------
# test_detector.py  known-answer tests of bench/detector.py
# -----------------------------------------------------------------------------

import importlib.util
from pathlib import Path

import numpy as np
import pytest

SCRIPT = Path(__file__).resolve().parent.parent / "bench" / "detector.py"
spec = importlib.util.spec_from_file_location("detector", SCRIPT)
detector = importlib.util.module_from_spec(spec)
spec.loader.exec_module(detector)

VDD = 1.8
EDGE = 30e-12


# -----------------------------------------------------------------------------
# Helpers
# -----------------------------------------------------------------------------

def ramp(time, moments, levels):
    """Level that moves to levels[k] over EDGE from moments[k]."""
    value = np.full_like(time, levels[0], dtype=float)
    for moment, before, after in zip(moments[1:], levels[:-1], levels[1:]):
        share = np.clip((time - moment) / EDGE, 0, 1)
        value += (after - before) * share
    return value


def counter(period=1e-9, delay=0.3e-9, cycles=80, start=2, late=None, skip=None):
    """Clock, inverted clock and five counter bits with a fixed clock-to-bit delay.

    late = (edge, bit, extra) delays one bit change; skip = edge holds the count.
    """
    time = np.arange(0, (cycles + 2) * period, 5e-12)
    rises = period * (np.arange(cycles + 1) + 0.25)
    clock = np.zeros_like(time)
    for rise in rises:
        clock += np.clip((time - rise) / EDGE, 0, 1) - np.clip((time - rise - period / 2) / EDGE, 0, 1)
    clock *= VDD
    sample = VDD - clock

    values = [start]
    for edge in range(1, len(rises)):
        values.append(values[-1] + (0 if edge == skip else 1))
    bits = []
    for bit in range(5):
        levels = [VDD * ((value >> bit) & 1) for value in values]
        moments = [0.0] + list(rises[1:] + delay)
        if late is not None and late[1] == bit:
            moments[late[0]] += late[2]
        bits.append(ramp(time, moments, levels))
    return time, clock, sample, bits


def write_wave(path, time, **columns):
    names = ["time"] + list(columns)
    data = np.column_stack([time] + list(columns.values()))
    lines = [" " + "".join(f"{name:<16}" for name in names)]
    lines += [" " + "  ".join(f"{value:.8e}" for value in row) + " " for row in data]
    path.write_text("\n".join(lines) + "\n")
    return path


# -----------------------------------------------------------------------------
# Edge counter
# -----------------------------------------------------------------------------

def test_clean_count():
    time, clock, sample, bits = counter()
    steps, misses, settle, hertz = detector.count(time, clock, sample, bits, VDD / 2)
    assert misses == 0
    assert steps == 80
    assert settle == pytest.approx(0.3, abs=0.01)
    assert hertz == pytest.approx(1e9, rel=1e-6)


def test_settle_scales_with_period():
    time, clock, sample, bits = counter(period=2e-9)
    steps, misses, settle, hertz = detector.count(time, clock, sample, bits, VDD / 2)
    assert misses == 0
    assert settle == pytest.approx(0.15, abs=0.01)
    assert hertz == pytest.approx(5e8, rel=1e-6)


def test_swapped_bits_miss():
    time, clock, sample, bits = counter()
    assert detector.count(time, clock, sample, bits[::-1], VDD / 2)[1] > 0
    swapped = [bits[1], bits[0]] + bits[2:]
    assert detector.count(time, clock, sample, swapped, VDD / 2)[1] > 0


def test_held_count_is_one_miss():
    time, clock, sample, bits = counter(skip=40)
    assert detector.count(time, clock, sample, bits, VDD / 2)[1] == 1


def test_bit_after_sample_edge_misses():
    # bit 2 of step 38 (39 to 40) settles 0.6 ns late, after the sample edge
    time, clock, sample, bits = counter(late=(38, 2, 0.6e-9))
    steps, misses, settle, hertz = detector.count(time, clock, sample, bits, VDD / 2)
    assert misses == 2
    assert settle == pytest.approx(0.9, abs=0.01)


def test_wrap_from_31_to_0():
    time, clock, sample, bits = counter(start=20)
    assert detector.count(time, clock, sample, bits, VDD / 2)[1] == 0


def sweep(edge, word=6, cycles=140, start=0.05, glitch=None, bubble=None):
    """Arrival sweep read at FREF: the DCO phase at FREF advances by word + 1/64
    UI a cycle, and the count passes the retiming edge at edge UI.

    glitch = cycle whose count reads one high; bubble = cycle with a code bubble.
    """
    period = 10e-9
    time = np.arange(0, cycles * period, 50e-12)
    ref = VDD * (np.mod(time, period) < period / 2)
    phases = np.zeros((8, len(time)))
    counts = np.zeros((5, len(time)))
    for cycle in range(cycles):
        arrival = start + cycle * (word + 1 / 64)
        fraction = np.mod(arrival, 1.0)
        code = [int(0 < np.mod(fraction - j / 8, 1.0) < 0.5) for j in range(8)]
        if cycle == bubble:
            code[(int(8 * fraction) - 1) % 8] ^= 1
        value = int(np.floor(arrival - edge)) + (1 if cycle == glitch else 0)
        held = (time >= cycle * period + 2e-9) & (time < (cycle + 1) * period + 2e-9)
        for j in range(8):
            phases[j][held] = VDD * code[j]
        for bit in range(5):
            counts[bit][held] = VDD * ((value >> bit) & 1)
    return time, ref, list(phases), list(counts)


# -----------------------------------------------------------------------------
# Retiming edge
# -----------------------------------------------------------------------------

@pytest.mark.parametrize("edge, code", [(0.53, 4.24), (0.30, 2.40), (0.91, 7.28)])
def test_retime_edge_position(edge, code):
    time, ref, phases, counts = sweep(edge)
    edges, odd, bubbles = detector.retime(time, ref, phases, counts, 6, VDD / 2)
    assert len(edges) == 2
    assert edges == [pytest.approx(code, abs=0.1)] * 2
    assert odd == 0 and bubbles == 0


def test_retime_word_matters():
    time, ref, phases, counts = sweep(0.53, word=5)
    assert detector.retime(time, ref, phases, counts, 5, VDD / 2)[1] == 0
    with pytest.raises(detector.MeasureError, match="never crosses"):
        detector.retime(time, ref, phases, counts, 6, VDD / 2)


def test_retime_glitch_is_odd():
    time, ref, phases, counts = sweep(0.53, glitch=70)
    edges, odd, bubbles = detector.retime(time, ref, phases, counts, 6, VDD / 2)
    assert odd == 2
    assert edges == [pytest.approx(4.24, abs=0.1)] * 2


def test_retime_counts_bubbles():
    time, ref, phases, counts = sweep(0.53, bubble=50)
    edges, odd, bubbles = detector.retime(time, ref, phases, counts, 6, VDD / 2)
    assert bubbles == 1 and odd == 0


def test_retime_swapped_count_bits():
    time, ref, phases, counts = sweep(0.53)
    with pytest.raises(detector.MeasureError, match="never crosses"):
        detector.retime(time, ref, phases, counts[::-1], 6, VDD / 2)


# -----------------------------------------------------------------------------
# Bad input
# -----------------------------------------------------------------------------

def test_retime_needs_every_column():
    time, ref, phases, counts = sweep(0.53)
    with pytest.raises(detector.MeasureError, match="columns"):
        detector.retime(time, ref, phases[:7], counts, 6, VDD / 2)

def test_too_few_readings_fail():
    time, clock, sample, bits = counter(cycles=40)
    with pytest.raises(detector.MeasureError, match="readings"):
        detector.count(time, clock, sample, bits, VDD / 2, minimum=64)


def test_command_line(tmp_path, capsys):
    time, clock, sample, bits = counter()
    columns = {"v(dclk)": clock, "v(dclk_b)": sample}
    columns.update({f"v(c{bit})": bits[bit] for bit in range(5)})
    path = write_wave(tmp_path / "count.txt", time, **columns)
    names = [f"v(c{bit})" for bit in range(5)]
    arguments = [str(path), "--clock", "v(dclk)", "--sample", "v(dclk_b)", "--level", "0.9"]
    assert detector.main(["count"] + arguments + ["--bits"] + names) == 0
    printed = [float(line) for line in capsys.readouterr().out.split()]
    assert printed[:2] == [80, 0]
    assert printed[3] == pytest.approx(1e9, rel=1e-6)

    assert detector.main(["count"] + arguments + ["--bits", "v(c0)", "v(c9)"]) == 1
    assert "v(c9)" in capsys.readouterr().err

    lines = path.read_text().splitlines()
    lines[300] = lines[300].replace("e", "x", 1)
    path.write_text("\n".join(lines) + "\n")
    assert detector.main(["count"] + arguments + ["--bits"] + names) == 1
    assert capsys.readouterr().err.strip()
