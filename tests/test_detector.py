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
# Count arrival
# -----------------------------------------------------------------------------

FREF = 100e6


def pulses(time, starts, width):
    """Level at VDD for width from each start, with EDGE ramps."""
    value = np.zeros_like(time)
    for start in starts:
        value += np.clip((time - start) / EDGE, 0, 1) - np.clip((time - start - width) / EDGE, 0, 1)
    return VDD * value


def detector_wave(dco=256e6, cycles=10, retime=0.9e-9, output=0.3e-9, code=0.2e-9, extra=None,
                  skew=None):
    """FREF, retimed reference, counter clock, count and code bits of a detector.

    The retimed reference rises at the first clock edge retime or more after
    each FREF rise, the count follows it by output (plus extra = (cycle,
    seconds) in one cycle) and the code follows FREF by code, a scalar or one
    delay a cycle. With skew, every code bit toggles each cycle, bit b skew
    times b later. Returns the wave and the FREF and retiming edges.
    """
    period = 1.0 / FREF
    time = np.arange(0, (cycles + 1.2) * period, 5e-12)
    rises = period * (np.arange(cycles + 1) + 0.1)
    edges = np.arange(0.037e-9, time[-1], 1.0 / dco)
    retimes = np.array([edges[edges >= rise + retime][0] for rise in rises])
    codes = np.broadcast_to(code, (cycles + 1,))

    moments = retimes + output
    if extra is not None:
        moments[extra[0]] += extra[1]
    values = [int(np.count_nonzero(edges <= moment)) for moment in retimes]
    wave = {"v(fref)": pulses(time, rises, period / 2),
            "v(ckr)": pulses(time, retimes, period / 2),
            "v(dclk)": pulses(time, edges, 0.5 / dco)}
    for bit in range(5):
        levels = [0.0] + [VDD * ((value >> bit) & 1) for value in values]
        wave[f"v(cnt{bit})"] = ramp(time, np.concatenate(([0.0], moments)), levels)
    for bit in range(8):
        if skew is None:
            levels = [0.0] + [VDD * (((cycle * 37 + 5) >> bit) & 1) for cycle in range(cycles + 1)]
            later = 0.0
        else:
            levels = [0.0] + [VDD * ((cycle + bit + 1) & 1) for cycle in range(cycles + 1)]
            later = bit * skew
        wave[f"v(ph{bit})"] = ramp(time, np.concatenate(([0.0], rises + codes + later)), levels)
    return time, wave, rises, retimes


def arrival_of(time, wave, skip=2, setup=1e-9):
    return detector.arrival(time, wave["v(fref)"], wave["v(ckr)"], wave["v(dclk)"],
                            [wave[f"v(cnt{bit})"] for bit in range(5)],
                            [wave[f"v(ph{bit})"] for bit in range(8)], VDD / 2, skip, setup)


def test_arrival_known_answer():
    time, wave, rises, retimes = detector_wave()
    cycles, settle, bound, code, earliest, wrong_fall, wrong_rise, hertz = arrival_of(time, wave)
    delays = (retimes - rises)[2:-1]
    assert cycles == 8
    assert settle == pytest.approx(np.max(delays) + 0.3e-9, abs=5e-12)
    assert bound == pytest.approx(np.min(delays) + 1 / 256e6 + 0.3e-9, abs=5e-12)
    assert code == pytest.approx(0.2e-9, abs=5e-12)
    assert earliest == pytest.approx(0.2e-9, abs=5e-12)
    assert hertz == pytest.approx(256e6, rel=1e-3)
    assert wrong_fall == np.count_nonzero(delays + 0.3e-9 > 4e-9) > 0
    assert wrong_rise == 0


def test_arrival_reads_at_either_edge():
    time, wave, rises, retimes = detector_wave(dco=120e6, output=0.5e-9)
    _, settle, _, _, _, wrong_fall, wrong_rise, _ = arrival_of(time, wave)
    delays = (retimes - rises)[2:-1] + 0.5e-9
    assert settle > 9e-9
    assert wrong_fall == np.count_nonzero(delays > 4e-9)
    assert wrong_rise == np.count_nonzero(delays > 9e-9) > 0


@pytest.mark.parametrize("cycle", [2, 9])
def test_arrival_takes_the_worst_cycle(cycle):
    time, wave, rises, retimes = detector_wave(extra=(cycle, 5e-9))
    _, settle, bound, _, _, _, _, _ = arrival_of(time, wave)
    delays = (retimes - rises)[2:-1]
    assert settle == pytest.approx(retimes[cycle] - rises[cycle] + 5.3e-9, abs=5e-12)
    assert bound == pytest.approx(np.min(delays) + 1 / 256e6 + 5.3e-9, abs=5e-12)


@pytest.mark.parametrize("order", [1, -1])
def test_arrival_code_extremes(order):
    delays = np.linspace(0.15e-9, 0.65e-9, 11)[::order]
    time, wave, _, _ = detector_wave(code=delays, retime=1.4e-9)
    _, _, _, code, earliest, _, _, _ = arrival_of(time, wave)
    assert code == pytest.approx(np.max(delays[2:-1]), abs=5e-12)
    assert earliest == pytest.approx(np.min(delays[2:-1]), abs=5e-12)


def test_arrival_code_spread_within_a_cycle():
    time, wave, _, _ = detector_wave(skew=40e-12)
    _, _, _, code, earliest, _, _, _ = arrival_of(time, wave)
    assert code == pytest.approx(0.2e-9 + 7 * 40e-12, abs=5e-12)
    assert earliest == pytest.approx(0.2e-9, abs=5e-12)


def test_arrival_held_count_fails():
    time, wave, _, _ = detector_wave()
    for bit in range(5):
        wave[f"v(cnt{bit})"] = np.zeros_like(time)
    with pytest.raises(detector.MeasureError, match="holds"):
        arrival_of(time, wave)


def test_arrival_needs_cycles():
    time, wave, _, _ = detector_wave(cycles=3)
    with pytest.raises(detector.MeasureError, match="rising crossings"):
        arrival_of(time, wave)


def test_arrival_command_line(tmp_path, capsys):
    time, wave, _, _ = detector_wave()
    path = write_wave(tmp_path / "arrival.txt", time, **wave)
    arguments = [str(path), "--ref", "v(fref)", "--retime", "v(ckr)", "--clock", "v(dclk)",
                 "--level", "0.9", "--setup", "1e-9",
                 "--counts"] + [f"v(cnt{bit})" for bit in range(5)]
    phases = ["--phases"] + [f"v(ph{bit})" for bit in range(8)]
    assert detector.main(["arrival"] + arguments + phases) == 0
    printed = [float(line) for line in capsys.readouterr().out.split()]
    assert len(printed) == 8 and printed[0] == 8

    assert detector.main(["arrival"] + arguments + phases[:-1] + ["v(ph9)"]) == 1
    assert "v(ph9)" in capsys.readouterr().err
    assert detector.main(["arrival"] + arguments + phases[:-1]) == 1
    assert "columns needed" in capsys.readouterr().err

    lines = path.read_text().splitlines()
    lines[400] = lines[400].replace("e", "x", 1)
    path.write_text("\n".join(lines) + "\n")
    assert detector.main(["arrival"] + arguments + phases) == 1
    assert capsys.readouterr().err.strip()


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
