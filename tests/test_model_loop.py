# -----------------------------------------------------------------------------
# test_model_loop.py   sampled loop, sequencer and relay response
# -----------------------------------------------------------------------------

import sys
from pathlib import Path

import numpy as np
import pytest
from scipy.signal import lfilter

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "model"))

import corner  # noqa: E402
import loop    # noqa: E402
import package  # noqa: E402
import run     # noqa: E402

CASES = ROOT / "tests" / "cases"


@pytest.fixture(scope="module")
def constants():
    return package.load(CASES / "model_pkg.sv", CASES / "model_gains.svh")


@pytest.fixture(scope="module")
def nominal():
    return corner.parse(corner.nominal())


def scaled(data, factor):
    """Corner dictionary with every frequency and gain scaled."""
    data = dict(data)
    data["bands_hz"] = [[value * factor for value in row] for row in data["bands_hz"]]
    data["gain_hz"] = [value * factor for value in data["gain_hz"]]
    return corner.parse(data)


# -----------------------------------------------------------------------------
# Hand-worked z-domain cases
# -----------------------------------------------------------------------------

def test_proportional_loop_by_hand():
    # alpha 0.1, lag 1.5: H = 0.05 (x^2 + x^3) / (1 - x + 0.05 x^2 + 0.05 x^3)
    numerator, characteristic = loop.loop_polynomials(0.1, 0.0, 1.5)
    assert np.trim_zeros(characteristic, "b") == pytest.approx([1, -1, 0.05, 0.05])
    assert np.trim_zeros(numerator, "b") == pytest.approx([0, 0, 0.05, 0.05])

    # x = -j at fref / 4: 0.05 (-1 + j) / (0.95 + 1.05 j); x = -1 at fref / 2
    response = loop.closed_loop([0.0, 25e6, 50e6], 0.1, 0.0, 1.5, 100e6)
    assert response[0] == pytest.approx(1.0)
    assert response[1] == pytest.approx(0.0024938 + 0.0498753j, abs=1e-7)
    assert abs(response[2]) < 1e-12


def test_delayed_integrator_by_hand():
    # filter (0.1 - 0.09 x) / (1 - x): (1 - x)^2 + (0.1 - 0.09 x)(0.5 x^2 + 0.5 x^3)
    _, characteristic = loop.loop_polynomials(0.1, 0.01, 1.5)
    assert characteristic == pytest.approx([1, -2, 1.05, 0.005, -0.045])
    assert loop.closed_loop(0.0, 0.1, 0.01, 1.5, 100e6) == pytest.approx(1.0)
    assert np.max(np.abs(loop.poles(0.1, 0.01, 1.5))) < 1


def test_integrator_two_periods_behind_by_hand():
    # filter (0.1 - 0.1 x + 0.01 x^2) / (1 - x):
    # (1 - x)^2 + (0.1 - 0.1 x + 0.01 x^2)(0.5 x^2 + 0.5 x^3)
    _, characteristic = loop.loop_polynomials(0.1, 0.01, 1.5, delay=2)
    assert characteristic == pytest.approx([1, -2, 1.05, 0, -0.045, 0.005])
    assert loop.closed_loop(0.0, 0.1, 0.01, 1.5, 100e6, delay=2) == pytest.approx(1.0)


def test_driver_delay_moves_the_split():
    numerator, _ = loop.dco_polynomials(1.75)
    assert numerator == pytest.approx([0, 0, 0.25, 0.75])
    numerator, _ = loop.dco_polynomials(2.0)
    assert numerator == pytest.approx([0, 0, 0, 1, 0])


def test_unstable_loop_fails():
    with pytest.raises(loop.LoopError, match="unstable"):
        loop.linear_response(1.5, 0.1, 1.5, 100e6)


def test_coefficient_division_rounds_half_up():
    # C = floor((NUM + floor(g / 2)) / g)
    assert loop.divide(100, 8) == 13
    assert loop.divide(99, 8) == 12
    assert loop.divide(92, 8) == 12


def test_worse_of_two_bandwidths_in_both_orders():
    assert run.worse([1.8e6, 2.3e6], 2e6) == 2.3e6
    assert run.worse([2.3e6, 1.8e6], 2e6) == 2.3e6
    assert run.worse([2.1e6, 1.6e6], 2e6) == 1.6e6
    assert run.worse([1.6e6, 2.1e6], 2e6) == 1.6e6


# -----------------------------------------------------------------------------
# Time-domain loop against the linear loop
# -----------------------------------------------------------------------------

def test_large_step_follows_the_linear_loop(constants, nominal):
    # A 1 UI step is 8 sampler steps. The quantised loop crosses half the
    # step with the linear loop and stays within two steps of it.
    system = run.cold_start(nominal, constants, 8)
    band, _, gain_count = run.lock_point(system)
    oscillator, fine = run.fraction_table(nominal, band, 8, 0.5)
    model = run.preset_loop(nominal, constants, 8, band, fine, gain_count, "acquisition",
                            oscillator=oscillator, start_error=16)
    model.run(42)
    error = np.array(model.record.error[3:], dtype=float)

    k_hz = oscillator.gain(band, fine)
    coefficients = loop.Coefficients.divided(constants, gain_count)
    alpha, rho = (loop.loop_gain(value, constants, k_hz, nominal.fref)
                  for value in coefficients.gear("acquisition"))
    lag = loop.LATENCY + nominal.driver_delay * nominal.fref
    numerator, characteristic = loop.loop_polynomials(alpha, rho, lag)
    expected = 1 - lfilter(numerator, characteristic, np.ones(len(error)))
    assert error[0] == pytest.approx(1.0, abs=0.13)
    half = int(np.argmax(error < 0.5))
    assert abs(half - int(np.argmax(expected < 0.5))) <= 1
    assert np.max(np.abs(error - expected)) < 0.25


# -----------------------------------------------------------------------------
# Relay response below one step
# -----------------------------------------------------------------------------

def test_modulation_below_one_step_is_wider(constants, nominal):
    system = run.cold_start(nominal, constants, 8)
    point = run.lock_point(system)
    band, fine, gain_count = point
    coefficients = loop.Coefficients.divided(constants, gain_count)
    linear, _ = run.linear_figures(nominal, constants, coefficients,
                                   nominal.oscillator.gain(band, fine), "tracking")
    relay, _ = run.quantised_figures(nominal, constants, point, 8, "tracking", 0.5)
    large, _ = run.quantised_figures(nominal, constants, point, 8, "tracking", 4)
    assert relay > 1.3 * linear
    assert abs(large / linear - 1) < 0.15


# -----------------------------------------------------------------------------
# Sequencer
# -----------------------------------------------------------------------------

def test_cold_start_keeps_the_nearer_band(constants, nominal):
    for word in (4, 6, 8):
        system = run.cold_start(nominal, constants, word)
        band, fine, gain_count = run.lock_point(system)
        target = word * nominal.fref
        nearest = min(range(64), key=lambda b: abs(nominal.oscillator.at(b, 64) - target))
        assert band == nearest
        assert abs(fine - nominal.oscillator.fine_for(band, target)) < 3
        ideal = loop.ideal_gain_count(constants, nominal.oscillator.lsb(band), nominal.fref)
        assert abs(gain_count - ideal) <= 3


def test_target_above_every_band_fails(constants):
    slow = scaled(corner.nominal(), 0.75)
    system = run.cold_start(slow, constants, 8)
    assert system.logic.state == "FAIL" and system.logic.cal_fail
    assert not system.logic.lock


def test_failed_start_misses_its_row(constants, monkeypatch, capsys):
    # N = 8 lies above every band of the slow corner and ends in FAIL; its
    # cold start must stand at the simulated span, not end the run
    slow = scaled(corner.nominal(), 0.75)
    monkeypatch.setattr(run, "WORDS", (6, 8))
    points, systems, failed, unsettled = run.cold_starts(slow, constants)
    lines = capsys.readouterr().out.splitlines()
    starts = [float(line.split("=")[1]) for line in lines if line.startswith("cold_start_us")]
    assert failed == [8] and list(points) == [6] and list(systems) == [6]
    assert starts[0] < 8
    assert starts[1] == pytest.approx(run.COLD_CYCLES / slow.fref * 1e6)
    assert "failed_starts = 1" in lines


def test_target_below_every_band_fails(constants):
    fast = scaled(corner.nominal(), 1.45)
    system = run.cold_start(fast, constants, 4)
    assert system.logic.state == "FAIL" and system.logic.cal_fail


def test_relock_runs_band_search_again(constants, nominal):
    system = run.cold_start(nominal, constants, 6)
    band_six = system.logic.band
    system.logic.new_word(8)
    system.run(600, until=lambda state: state.lock and state.state == "TRACK")
    assert "BAND" in system.logic.log[-6:]
    assert system.logic.lock and system.logic.band < band_six


def step_rows(tmp_path, gear, error, lock_code=None):
    out = tmp_path / f"step_{gear}.txt"
    code = [] if lock_code is None else ["--lock-code", str(lock_code)]
    assert run.main(["--nominal", "--package", str(CASES / "model_pkg.sv"),
                     "--gains", str(CASES / "model_gains.svh"), "--step-response", str(out),
                     "--band", "5", "--fine", "53", "--gain-count", "93", "--gear", gear,
                     "--step-cycle", "10", "--cycles", "40", "--start-error", str(error), *code]) == 0
    if lock_code is not None:
        assert f"sampler code {lock_code} before it" in out.read_text()
    rows = [line.split() for line in out.read_text().splitlines() if not line.startswith("#")]
    return np.array([int(row[2]) for row in rows]), np.array([int(row[5]) for row in rows])


def test_step_response_gear_and_sign(tmp_path):
    # The FREF step of +1 UI reads about +16/16 UI in either gear, and the
    # tracking gear takes longer to bring it back
    acquisition, gear_a = step_rows(tmp_path, "acquisition", 1.0)
    tracking, gear_t = step_rows(tmp_path, "tracking", 1.0)
    assert not gear_a.any() and gear_t.all()
    assert 13 <= acquisition[10] <= 18 and 13 <= tracking[10] <= 18
    assert tracking[16] > acquisition[16] + 3
    negative, _ = step_rows(tmp_path, "tracking", -1.0)
    assert -18 <= negative[10] <= -13


def test_step_response_at_the_lock_code(tmp_path):
    # Locked at code 4, next to the retiming edge, a whole-UI step leaves the
    # code where it was and the count choice follows the prediction, so it
    # reads as none; at code 0 it reads in full. A step of 1.5 UI moves the
    # code by four and reads in full from either. The step is FREF early.
    whole_at_0, _ = step_rows(tmp_path, "tracking", 1.0, lock_code=0)
    whole_at_4, _ = step_rows(tmp_path, "tracking", 1.0, lock_code=4)
    half_at_0, _ = step_rows(tmp_path, "tracking", 1.5, lock_code=0)
    half_at_4, _ = step_rows(tmp_path, "tracking", 1.5, lock_code=4)
    assert 13 <= whole_at_0[10] <= 18
    assert np.max(np.abs(whole_at_4)) <= 2
    assert 22 <= half_at_0[10] <= 26 and 22 <= half_at_4[10] <= 26


def test_sigma_delta_carries_the_fraction_a_cycle_late():
    y = (60 << 8) + (5 << 4) + 3             # code 60, fraction 5/16 and a bit
    residue = fraction = 0
    codes = []
    for _ in range(33):
        code, residue, fraction = loop.dithered(y, 8, 4, residue, fraction)
        codes.append(code)
    assert codes[0] == 60
    assert set(codes) == {60, 61}
    assert sum(codes[1:]) - 60 * 32 == 10


def test_sigma_delta_off_truncates():
    y = (60 << 8) + 255
    assert loop.dithered(y, 8, 0, 0, 0) == (60, 0, 0)
    code, residue, fraction = loop.dithered(y, 8, 4, 15, 15)
    assert (code, residue, fraction) == (61, 14, 15)
