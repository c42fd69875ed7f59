# -----------------------------------------------------------------------------
# test_model_ring_noise.py   sensitivity from kicks and noise combination
# -----------------------------------------------------------------------------

import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "model"))

import ring_noise  # noqa: E402

NODES = [f"v(xdco.{name})" for name in ("p0", "p1", "p2", "p3", "n0", "n1", "n2", "n3")]
LAGS  = [0, 0.125, 0.25, 0.375, 0.5, 0.625, 0.75, 0.875]


def kicked_ring(isf, charge=1e-15, frequency=800e6, kicks=20, spacing=4):
    """Eight sine nodes whose phase steps by isf(x) * charge at each kick."""
    period = 1 / frequency
    times = [40e-9 + k * (spacing + 1 / kicks) * period for k in range(kicks)]
    time = np.arange(0, times[-1] + (spacing + 1) * period, period / 200)
    theta = frequency * time
    shift = 0.0
    for kick in times:
        x = (frequency * kick + shift) % 1.0
        shift += isf(x) * charge
        theta = theta + isf(x) * charge * (time >= kick)
    columns = {"time": time}
    for node, lag in zip(NODES, LAGS):
        columns[node] = 0.9 + 0.3 * np.sin(2 * np.pi * (theta - lag))
    return columns, times, period


def test_sensitivity_of_a_known_curve():
    def isf(x):
        return 2e12 + 6e12 * np.sin(2 * np.pi * x) - 3e12 * np.cos(4 * np.pi * x)

    columns, times, period = kicked_ring(isf)
    result = ring_noise.sensitivity(columns, times, 1e-15, NODES, period * 1.03, 8)
    assert result["frequency_hz"] == pytest.approx(800e6, rel=1e-6)
    coefficients = result["isf"]
    assert coefficients[0] == pytest.approx(2e12, rel=0.03)
    assert coefficients[2] == pytest.approx(6e12, rel=0.03)
    assert coefficients[3] == pytest.approx(-3e12, rel=0.05)
    assert [result["lags"][node] for node in NODES] == pytest.approx(LAGS, abs=2e-3)

    # weights of node n at bias phase x are isf(x - lag_n)
    point = result["points"][3]
    for node, lag in zip(NODES, LAGS):
        assert point["weights"][node] == pytest.approx(isf(point["phase"] - lag), rel=0.05, abs=2e11)


def test_sign_of_the_step():
    # a kick that advances the phase gives a positive sensitivity
    columns, times, period = kicked_ring(lambda x: 5e12)
    result = ring_noise.sensitivity(columns, times, 1e-15, NODES, period, 8)
    assert result["isf"][0] == pytest.approx(5e12, rel=0.02)


def test_too_few_kicks_fail():
    columns, times, period = kicked_ring(lambda x: 5e12, kicks=4)
    with pytest.raises(ring_noise.NoiseError, match="too few"):
        ring_noise.sensitivity(columns, times, 1e-15, NODES, period, 8)


def test_combination_of_white_and_flicker():
    frequency = np.geomspace(1e3, 1e9, 31)
    flat = (frequency, np.sqrt(200.0 + 4e6 / frequency))
    assert ring_noise.combine([flat, flat], 1e3, 200e6) == pytest.approx((200.0, 4e6), rel=1e-3)

    # flicker of two bias points adds in amplitude: ((1 + 3) / 2)^2 = 4
    first = (frequency, np.sqrt(100.0 + 1e6 / frequency))
    second = (frequency, np.sqrt(300.0 + 9e6 / frequency))
    white, flicker = ring_noise.combine([first, second], 1e3, 200e6)
    assert white == pytest.approx(200.0, rel=1e-3)
    assert flicker == pytest.approx(4e6, rel=1e-3)
    assert ring_noise.phase_noise_dbc(200.0, 0.0, 1e6) == pytest.approx(-100.0)

    # white alone, flicker alone
    assert ring_noise.fit_spectrum(frequency, np.full(31, 10.0), 1e3, 200e6) == pytest.approx((100.0, 0.0), abs=1e-6)
    white, flicker = ring_noise.fit_spectrum(frequency, np.sqrt(5e9 / frequency), 1e3, 200e6)
    assert white == pytest.approx(0.0, abs=1e-3) and flicker == pytest.approx(5e9, rel=1e-6)


def test_garbled_files_fail(tmp_path):
    (tmp_path / "wave.txt").write_text("time v(xdco.p0)\n0 1\n1e-12 x\n2e-12 1\n")
    with pytest.raises(ring_noise.NoiseError, match="not numbers"):
        ring_noise.read_columns(tmp_path / "wave.txt")
    with pytest.raises(ring_noise.NoiseError, match="cannot read"):
        ring_noise.read_columns(tmp_path / "none.txt")
    columns = {"time": np.arange(10.0), NODES[0]: np.zeros(10)}
    with pytest.raises(ring_noise.NoiseError, match="no vector"):
        ring_noise.column(columns, NODES[1])


def test_flicker_of_a_path_whose_sign_turns_cancels():
    # tail path: transfer of alternate sign whose mean is zero, bias path constant
    points = 8
    tail = [(1 + (p // 2) / 2) * (1e12 if p % 2 else -1e12) for p in range(points)]
    bias = [2e11] * points
    transfers = [{"tail0": tail[p], "vbn": bias[p]} for p in range(points)]
    currents = {"tail": 1e-21, "vbn": 4e-21}
    flicker = [tail[p] ** 2 * currents["tail"] + bias[p] ** 2 * currents["vbn"] for p in range(points)]
    estimate, explained = ring_noise.signed_flicker(flicker, transfers)
    assert explained == pytest.approx(1.0)
    assert estimate == pytest.approx(bias[0] ** 2 * currents["vbn"], rel=1e-6)
    bound = np.mean(np.sqrt(flicker)) ** 2
    assert estimate < 0.2 * bound


def test_transfer_file_must_be_numbers(tmp_path):
    (tmp_path / "point0.transfer").write_text("tail0 1e12\nvbn fast\n")
    with pytest.raises(ring_noise.NoiseError, match="not a number"):
        ring_noise.read_transfers(tmp_path / "point0.transfer")


def test_kicks_at_one_phase_fail():
    # A kick every four periods exactly lands at one phase of the cycle
    columns, times, period = kicked_ring(lambda x: 1e12 + 0 * x, kicks=16)
    times = [40e-9 + k * 4 * period for k in range(16)]
    with pytest.raises(ring_noise.NoiseError, match="unsampled"):
        ring_noise.sensitivity(columns, times, 1e-15, NODES, period, 8)


def test_largest_gap_wraps_around():
    assert ring_noise.largest_gap([0.1, 0.2, 0.9]) == pytest.approx(0.7)
    assert ring_noise.largest_gap([0.95, 0.05, 0.5]) == pytest.approx(0.45)
    assert ring_noise.largest_gap(np.arange(16) / 16) == pytest.approx(1 / 16)


def test_kick_gap_gives_the_ring_period(tmp_path, capsys):
    # Kicks at one phase of a ring 3.4% slower than the guess; the error
    # carries the ring's own period and the command exits 3 with it
    columns, _, period = kicked_ring(lambda x: 1e12 + 0 * x, kicks=16)
    guess = period / 1.034
    times = [40e-9 + k * 4 * period for k in range(16)]
    with pytest.raises(ring_noise.KickGapError) as caught:
        ring_noise.sensitivity(columns, times, 1e-15, NODES, guess, 8)
    assert caught.value.period == pytest.approx(period, rel=1e-4)

    wave = tmp_path / "kicks.txt"
    names = list(columns)
    rows = np.array([columns[name] for name in names]).T
    wave.write_text(" ".join(names) + "\n" + "\n".join(" ".join(f"{v:.9e}" for v in row) for row in rows) + "\n")
    code = ring_noise.main(["kicks", str(wave), "--kicks", ",".join(f"{t:.9e}" for t in times),
                            "--charge", "1e-15", "--nodes", ",".join(NODES), "--period", f"{guess:.9e}",
                            "--out", str(tmp_path / "isf.json")])
    assert code == 3
    printed = capsys.readouterr().out
    value = float(printed.split("ring_period_s = ")[1].split()[0])
    assert value == pytest.approx(period, rel=1e-4)
    assert not (tmp_path / "isf.json").exists()
