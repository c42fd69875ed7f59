# -----------------------------------------------------------------------------
# test_model_plant.py   DCO, samplers, count and capture decode
# -----------------------------------------------------------------------------

import math
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "model"))

import plant  # noqa: E402


def harness_word(theta):
    """Sampler word of the RTL testbench harness: bit j high for frac in (0, 1/2)."""
    word = 0
    for j in range(8):
        after = (theta - j / 8) % 1.0
        if 0 < after < 0.5:
            word |= 1 << j
    return word


# -----------------------------------------------------------------------------
# Oscillator
# -----------------------------------------------------------------------------

def test_table_points_and_parabola():
    table = np.tile([500e6, 540e6, 570e6], (64, 1))
    oscillator = plant.Oscillator(table)
    assert oscillator.frequency(7, [0, 64, 127]) == pytest.approx([500e6, 540e6, 570e6])
    assert oscillator.at(7, 64) == pytest.approx(540e6)
    # slope falls along the bowed band: steeper at the low end
    assert oscillator.gain(7, 0) > oscillator.gain(7, 127) > 0
    assert oscillator.fine_for(7, 540e6) == pytest.approx(64)
    assert oscillator.fine_for(7, 490e6) < 0
    assert oscillator.fine_for(7, 580e6) > 127


def test_nominal_table_spans_the_ring():
    oscillator = plant.Oscillator(plant.nominal_table())
    assert oscillator.at(63, 0) == pytest.approx(330e6)
    assert oscillator.at(0, 127) == pytest.approx(960e6)
    assert np.all(np.diff(oscillator.table[:, 1]) < 0)
    band = min(range(64), key=lambda b: abs(oscillator.at(b, 64) - 800e6))
    assert oscillator.lsb(band) == pytest.approx(0.76e6, rel=0.05)


@pytest.mark.parametrize("change", ["shape", "negative", "falling"])
def test_garbled_table_fails(change):
    table = plant.nominal_table()
    if change == "shape":
        table = table[:63]
    elif change == "negative":
        table[5, 1] = -1.0
    else:
        table[9] = table[9][::-1]
    with pytest.raises(plant.PlantError):
        plant.Oscillator(table)


def partial_table(kept=range(2, 10)):
    table = plant.nominal_table()
    blank = np.ones(64, dtype=bool)
    blank[list(kept)] = False
    table[blank] = np.nan
    return table


def test_partial_table_keeps_its_measured_bands():
    full = plant.Oscillator(plant.nominal_table())
    oscillator = plant.Oscillator(partial_table())
    assert full.complete and not oscillator.complete
    assert oscillator.bands == list(range(2, 10))
    assert oscillator.frequency(5, [0, 64, 127]) == pytest.approx(plant.nominal_table()[5])
    assert oscillator.at(5, 53.5) == pytest.approx(full.at(5, 53.5), rel=1e-12)
    assert oscillator.gain(9, 127) == pytest.approx(full.gain(9, 127), rel=1e-12)
    assert oscillator.lsb(2) == pytest.approx(full.lsb(2), rel=1e-12)
    assert oscillator.fine_for(5, 800e6) == pytest.approx(full.fine_for(5, 800e6), abs=1e-9)
    assert oscillator.fine_for(5, 800e6) == pytest.approx(53, abs=1)


@pytest.mark.parametrize("ask", [
    lambda oscillator: oscillator.frequency(20, 64),
    lambda oscillator: oscillator.frequency([5, 20], 64),
    lambda oscillator: oscillator.at(20, 64),
    lambda oscillator: oscillator.gain(20, 64),
    lambda oscillator: oscillator.lsb(20),
    lambda oscillator: oscillator.fine_for(20, 800e6),
])
def test_unmeasured_band_is_named(ask):
    with pytest.raises(plant.PlantError, match="band 20 was not measured"):
        ask(plant.Oscillator(partial_table()))


@pytest.mark.parametrize("band, fine, value, message", [
    (4,  1, np.nan, "band 4: row is only partly measured"),
    (30, 2, 1e9,    "band 30: row is only partly measured"),
    (6,  2, 600e6,  "band 6: frequency does not rise"),
    (7,  0, -1.0,   "not a positive number"),
    (8,  1, np.inf, "not a positive number"),
])
def test_garbled_partial_table_fails(band, fine, value, message):
    table = partial_table()
    table[band, fine] = value
    with pytest.raises(plant.PlantError, match=message):
        plant.Oscillator(table)


def test_table_without_a_measured_band_fails():
    with pytest.raises(plant.PlantError, match="measures no band"):
        plant.Oscillator(partial_table(kept=[]))


# -----------------------------------------------------------------------------
# Detector and capture
# -----------------------------------------------------------------------------

def test_word_and_count_follow_the_harness():
    detector = plant.Detector()
    for theta in np.random.default_rng(3).uniform(0, 200, 4000):
        assert detector.word(theta) == harness_word(theta)
        assert detector.count(theta) == (math.floor(theta) + int(theta % 1 > 0.5)) % 32


def test_offset_moves_both_decisions():
    detector = plant.Detector(offsets=[0.02, 0, 0, 0, 0, 0, 0, 0])
    assert not detector.word(0.015) & 1
    assert detector.word(0.025) & 1
    assert detector.word(0.475) & 1
    assert not detector.word(0.485) & 1


def test_segment_of_clean_and_bubbled_words():
    assert plant.segment(0b0000_1111) == (3, True)
    assert plant.segment(0b1000_0111) == (2, True)
    assert plant.segment(0b0001_1110) == (4, True)
    assert plant.segment(0b0001_0110)[1] is False


@pytest.mark.parametrize("retime", [0.0, 0.1, -0.1])
@pytest.mark.parametrize("ratio", [8 + 1 / 64, 4 - 1 / 64, 6.3719, 5.0077])
def test_capture_reads_the_phase(retime, ratio):
    detector = plant.Detector(retime_ui=retime)
    word = round(ratio)
    for running in (False, True):
        capture = plant.Capture()
        theta = 0.00317
        for k in range(200):
            rv = capture(detector.word(theta), detector.count(theta), running=running, word_n=word)
            if k >= 3:
                assert rv == (2 * math.floor(8 * theta)) % 512, (k, theta)
            theta += ratio


def test_bubbled_word_reads_the_prediction():
    capture = plant.Capture()
    detector = plant.Detector()
    theta = 0.2
    for _ in range(4):
        capture(detector.word(theta), detector.count(theta), running=True, word_n=8)
        theta += 8
    assert capture.decode(0b0101_1110, detector.count(theta)) == capture.predicted


# -----------------------------------------------------------------------------
# DCO stepping
# -----------------------------------------------------------------------------

def test_code_reaches_the_ring_after_the_delay():
    table = np.tile([500e6, 600e6, 700e6], (64, 1))
    oscillator = plant.Oscillator(table)
    dco = plant.Plant(oscillator, delay_s=1e-9)
    dco.preset(3, 64)
    dco.apply(15e-9, 3, 127)
    dco.sample(10e-9)
    assert dco.phase == pytest.approx(6.0)
    # 600 MHz until 16 ns, then 700 MHz
    dco.sample(20e-9)
    assert dco.phase == pytest.approx(6.0 + 0.6 * 6 + 0.7 * 4)


def test_ring_starts_after_its_start_up():
    oscillator = plant.Oscillator(np.tile([500e6, 600e6, 700e6], (64, 1)))
    dco = plant.Plant(oscillator, delay_s=0.0, start_s=30e-9)
    dco.apply(5e-9, 0, 64, True)
    dco.sample(30e-9)
    assert dco.phase == 0.0
    dco.sample(45e-9)
    assert dco.phase == pytest.approx(0.6 * 10)
    dco.apply(50e-9, 0, 64, False)
    dco.sample(60e-9)
    assert dco.phase == pytest.approx(0.6 * 15)
