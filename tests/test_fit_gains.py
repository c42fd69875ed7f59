# -----------------------------------------------------------------------------
# test_fit_gains.py   sampled-loop fit and term encoding tests
# -----------------------------------------------------------------------------

import importlib.util
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
spec = importlib.util.spec_from_file_location("fit_gains", ROOT / "model" / "fit_gains.py")
fit_gains = importlib.util.module_from_spec(spec)
spec.loader.exec_module(fit_gains)

ACQ, TRK = fit_gains.GEARS


# -----------------------------------------------------------------------------
# Hand-worked z-domain cases
# -----------------------------------------------------------------------------

def test_proportional_loop_by_hand():
    # alpha 0.1, rho 0: H = (0.05 z + 0.05) / (z^3 - z^2 + 0.05 z + 0.05)
    numerator, characteristic = fit_gains.loop_polynomials(0.1, 0.0)
    assert np.trim_zeros(characteristic, "b") == pytest.approx([1, -1, 0.05, 0.05])
    assert np.trim_zeros(numerator, "b") == pytest.approx([0, 0, 0.05, 0.05])

    # z = 1, z = j (25 MHz): 0.05 (1 + j) / (1.05 - 0.95 j), z = -1 (50 MHz)
    response = fit_gains.closed_loop([0.0, 25e6, 50e6], 0.1, 0.0)
    assert response[0] == pytest.approx(1.0)
    assert response[1] == pytest.approx(0.0024938 + 0.0498753j, abs=1e-7)
    assert abs(response[2]) < 1e-12


def test_integral_loop_by_hand():
    # alpha 0.1, rho 0.01: (1 - x)^2 + (0.11 - 0.1 x)(0.5 x^2 + 0.5 x^3)
    _, characteristic = fit_gains.loop_polynomials(0.1, 0.01)
    assert characteristic == pytest.approx([1, -2, 1.055, 0.005, -0.05])
    assert fit_gains.closed_loop(0.0, 0.1, 0.01) == pytest.approx(1.0)
    assert np.max(np.abs(fit_gains.poles(0.1, 0.01))) < 1


def test_driver_delay_shifts_the_split():
    numerator, _ = fit_gains.plant_polynomials(delay=0.0)
    assert numerator == pytest.approx([0, 0, 0.5, 0.5])
    numerator, _ = fit_gains.plant_polynomials(delay=2.5e-9)
    assert numerator == pytest.approx([0, 0, 0.25, 0.75])
    numerator, _ = fit_gains.plant_polynomials(delay=5e-9)
    assert numerator == pytest.approx([0, 0, 0, 1, 0])
    with pytest.raises(fit_gains.FitError):
        fit_gains.plant_polynomials(delay=-1e-9)


def test_unstable_loop_fails():
    with pytest.raises(fit_gains.FitError, match="unstable"):
        fit_gains.response(1.0, 0.1)


# -----------------------------------------------------------------------------
# Fit
# -----------------------------------------------------------------------------

@pytest.mark.parametrize("alpha, rho, bandwidth, peaking", [
    (0.163, 6.6e-3,  5.0e6, 1.65),
    (0.090, 1.03e-3, 2.0e6, 0.80),
])
def test_starting_values(alpha, rho, bandwidth, peaking):
    measured_bandwidth, measured_peaking = fit_gains.response(alpha, rho)
    assert measured_bandwidth == pytest.approx(bandwidth, rel=0.03)
    assert measured_peaking == pytest.approx(peaking, rel=0.03)


@pytest.mark.parametrize("gear, alpha, rho", [(ACQ, 0.163, 6.6e-3), (TRK, 0.090, 1.03e-3)])
def test_fit_each_gear(gear, alpha, rho):
    gains = fit_gains.fit(gear)
    assert gains.bandwidth == pytest.approx(gear.bandwidth, rel=1e-4)
    assert 0 < gains.peaking < gear.peaking
    assert gains.alpha == pytest.approx(alpha, rel=0.03)
    assert gains.rho == pytest.approx(rho, rel=0.03)
    assert gains.alpha / (2 * np.sqrt(gains.rho)) == pytest.approx(gear.damping)


def test_delay_lowers_the_gain():
    plain = fit_gains.fit(ACQ)
    delayed = fit_gains.fit(ACQ, delay=1e-9)
    assert delayed.alpha < plain.alpha
    assert delayed.bandwidth == pytest.approx(ACQ.bandwidth, rel=1e-4)


# -----------------------------------------------------------------------------
# Term encoding
# -----------------------------------------------------------------------------

@pytest.mark.parametrize("value, terms", [
    (1,                             [0x80, 0, 0]),
    (1024,                          [0x8A, 0, 0]),
    (2 ** 31,                       [0x9F, 0, 0]),
    (7,                             [0x83, 0xC0, 0]),
    (2 ** 15 - 2 ** 13 + 2 ** 11,   [0x8F, 0xCD, 0x8B]),
    (-(2 ** 6 + 2 ** 2),            [0xC6, 0xC2, 0]),
    (0,                             [0, 0, 0]),
])
def test_encode_exact(value, terms):
    assert fit_gains.encode(value) == terms
    assert fit_gains.decode(terms) == value


def test_encode_sweep_error():
    values = np.geomspace(100, 1e8, 3001)
    error = [abs(fit_gains.decode(fit_gains.encode(value)) - value) / value for value in values]
    assert max(error) < 0.032
    assert fit_gains.decode(fit_gains.encode(176128.0)) == pytest.approx(176128.0, rel=0.032)


def test_encode_out_of_range_fails():
    with pytest.raises(fit_gains.FitError):
        fit_gains.encode(2.0 ** 33)
    with pytest.raises(fit_gains.FitError):
        fit_gains.encode(float("nan"))


def test_normalised_by_hand():
    # 0.163 * 100 MHz / 0.63 MHz = 25.87302 codes per UI, / 16 * 2^14
    assert fit_gains.normalised(0.163, 0.63e6) == pytest.approx(26493.97, abs=0.01)
    with pytest.raises(fit_gains.FitError):
        fit_gains.normalised(0.163, 0.0)


def test_term_bytes_follow_gain():
    nominal = fit_gains.term_bytes(fit_gains.K_NOMINAL)
    doubled = fit_gains.term_bytes(2 * fit_gains.K_NOMINAL)
    assert len(nominal) == 12
    assert all(0 <= term < 256 and not term & 0x20 for term in nominal)

    # Twice the gain halves every coefficient, one shift down
    for index in range(0, 12, 3):
        assert fit_gains.decode(doubled[index:index + 3]) * 2 == fit_gains.decode(nominal[index:index + 3])

    fits = fit_gains.fit_all()
    wanted = [fits[0].alpha, fits[0].rho, fits[1].alpha, fits[1].rho]
    for position, coefficient in enumerate(wanted):
        target = fit_gains.normalised(coefficient, fit_gains.K_NOMINAL)
        encoded = fit_gains.decode(nominal[3 * position:3 * position + 3])
        assert encoded == pytest.approx(target, rel=0.032)


# -----------------------------------------------------------------------------
# Package and command line
# -----------------------------------------------------------------------------

def test_written_package_reads_back(tmp_path):
    path = tmp_path / "gains.svh"
    assert fit_gains.main(["--write", str(path)]) == 0
    text = path.read_text()
    assert "generated by model/fit_gains.py" in text.splitlines()[1]
    assert "do not edit by hand" in text.splitlines()[3]

    values = fit_gains.read_package(path)
    names = [f"{name}_{gear}_T{index}" for gear in ("ACQ", "TRK") for name in ("ALPHA", "RHO")
             for index in range(3)]
    assert [values[name] for name in names] == fit_gains.term_bytes(fit_gains.K_NOMINAL)
    assert values["ALPHA_ACQ_PPM"] == round(fit_gains.fit(ACQ).alpha * 1e6)
    assert values["RHO_TRK_PPM"] == round(fit_gains.fit(TRK).rho * 1e6)


def test_repository_package_is_current():
    assert (ROOT / "rtl" / "vintap_gains.svh").read_text() == fit_gains.package_text()


def test_terms_command(capsys):
    assert fit_gains.main(["--terms", "630e3"]) == 0
    printed = [int(line) for line in capsys.readouterr().out.split()]
    assert printed == fit_gains.term_bytes(630e3)


@pytest.mark.parametrize("argv", [
    ["--terms", "0.63MHz"],
    ["--terms", "-630e3"],
    ["--terms"],
    ["--delay", "soon"],
    ["--write", "x.svh", "--terms", "630e3"],
    ["--gain", "630e3"],
])
def test_garbled_arguments_fail(argv, capsys):
    with pytest.raises(SystemExit) as stop:
        fit_gains.main(argv)
    assert stop.value.code != 0
    assert capsys.readouterr().err
