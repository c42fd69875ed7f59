# -----------------------------------------------------------------------------
# test_fit_gains.py   sampled-loop fit and gain numerator tests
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
BUILT = fit_gains.package()["INTEGRATOR_DELAY"]


# -----------------------------------------------------------------------------
# Hand-worked z-domain cases
# -----------------------------------------------------------------------------

def test_proportional_loop_by_hand():
    # alpha 0.1, rho 0: H = (0.05 z + 0.05) / (z^3 - z^2 + 0.05 z + 0.05)
    numerator, characteristic = fit_gains.loop_polynomials(0.1, 0.0, BUILT)
    assert np.trim_zeros(characteristic, "b") == pytest.approx([1, -1, 0.05, 0.05])
    assert np.trim_zeros(numerator, "b") == pytest.approx([0, 0, 0.05, 0.05])

    # z = 1, z = j (25 MHz): 0.05 (1 + j) / (1.05 - 0.95 j), z = -1 (50 MHz)
    response = fit_gains.closed_loop([0.0, 25e6, 50e6], 0.1, 0.0, BUILT)
    assert response[0] == pytest.approx(1.0)
    assert response[1] == pytest.approx(0.0024938 + 0.0498753j, abs=1e-7)
    assert abs(response[2]) < 1e-12


@pytest.mark.parametrize("integrator_delay, characteristic", [
    # (1 - x)^2 + (0.1 (1 - x) + 0.01 x^D)(0.5 x^2 + 0.5 x^3)
    (0, [1, -2, 1.055, 0.005, -0.05]),
    (1, [1, -2, 1.05, 0.005, -0.045]),
    (2, [1, -2, 1.05, 0.0, -0.045, 0.005]),
])
def test_integral_loop_by_hand(integrator_delay, characteristic):
    _, found = fit_gains.loop_polynomials(0.1, 0.01, integrator_delay)
    assert np.trim_zeros(found, "b") == pytest.approx(characteristic, abs=1e-12)
    assert fit_gains.closed_loop(0.0, 0.1, 0.01, integrator_delay) == pytest.approx(1.0)
    assert np.max(np.abs(fit_gains.poles(0.1, 0.01, integrator_delay))) < 1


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
        fit_gains.response(1.0, 0.1, BUILT)


# -----------------------------------------------------------------------------
# Fit
# -----------------------------------------------------------------------------

@pytest.mark.parametrize("alpha, rho, bandwidth, peaking", [
    (0.163, 6.6e-3,  5.0e6, 1.65),
    (0.090, 1.03e-3, 2.0e6, 0.80),
])
def test_starting_values_without_integrator_delay(alpha, rho, bandwidth, peaking):
    measured_bandwidth, measured_peaking = fit_gains.response(alpha, rho, 0)
    assert measured_bandwidth == pytest.approx(bandwidth, rel=0.03)
    assert measured_peaking == pytest.approx(peaking, rel=0.03)


def test_one_period_of_integrator_delay_raises_acquisition_peaking():
    # refitted to 5 MHz, the acquisition peaking moves from 1.65 to 1.78 dB
    assert fit_gains.fit(ACQ, 0).peaking == pytest.approx(1.65, abs=0.02)
    assert fit_gains.fit(ACQ, 1).peaking == pytest.approx(1.78, abs=0.02)


@pytest.mark.parametrize("gear", [ACQ, TRK])
def test_fit_each_gear_as_built(gear):
    gains = fit_gains.fit(gear, BUILT)
    assert gains.bandwidth == pytest.approx(gear.bandwidth, rel=1e-4)
    assert 0 < gains.peaking < gear.peaking
    assert gains.alpha / (2 * np.sqrt(gains.rho)) == pytest.approx(gear.damping)
    assert fit_gains.response(gains.alpha, gains.rho, BUILT)[0] == pytest.approx(gear.bandwidth, rel=1e-4)


def test_integrator_delay_needs_more_gain():
    assert fit_gains.fit(ACQ, 2).alpha > fit_gains.fit(ACQ, 1).alpha > fit_gains.fit(ACQ, 0).alpha


def test_delay_lowers_the_gain():
    plain = fit_gains.fit(ACQ, BUILT)
    delayed = fit_gains.fit(ACQ, BUILT, delay=1e-9)
    assert delayed.alpha < plain.alpha
    assert delayed.bandwidth == pytest.approx(ACQ.bandwidth, rel=1e-4)


# -----------------------------------------------------------------------------
# Numerators and gain count
# -----------------------------------------------------------------------------

CONSTANTS = {"INTEGRATOR_DELAY": 2, "COEFF_FRAC": 12, "GAIN_CYCLES": 24,
             "GAIN_FINE_LOW": 32, "GAIN_FINE_HIGH": 96}


def test_numerator_by_hand():
    # 0.163 * 8 * 24 * 64 / 16 * 4096 = 0.163 * 3145728 = 512753.7
    assert fit_gains.numerator(0.163, CONSTANTS) == 512754
    assert fit_gains.numerator(1.03e-3, CONSTANTS) == 3240
    with pytest.raises(fit_gains.FitError):
        fit_gains.numerator(0.0, CONSTANTS)


def test_gain_count_by_hand():
    # 0.63 MHz / 100 MHz * 8 * 24 * 64 = 77.4
    assert fit_gains.gain_count(0.63e6, CONSTANTS) == 77
    assert fit_gains.gain_count(1.26e6, CONSTANTS) == 155
    with pytest.raises(fit_gains.FitError):
        fit_gains.gain_count(-1.0, CONSTANTS)


def test_coefficient_follows_gain():
    # the RTL divides NUM by gain_count, so twice the gain halves it
    num = fit_gains.numerator(0.163, CONSTANTS)
    assert (num + 38) // 77 == pytest.approx(2 * ((num + 77) // 154), abs=1)


# -----------------------------------------------------------------------------
# Package and command line
# -----------------------------------------------------------------------------

def test_package_constants_read(tmp_path):
    path = tmp_path / "pkg.sv"
    path.write_text("package p;\n" + "".join(f"  localparam int {name} = {value};\n"
                                              for name, value in CONSTANTS.items()) + "endpackage\n")
    fit_gains.package.cache_clear()
    try:
        assert fit_gains.package(path) == CONSTANTS
    finally:
        fit_gains.package.cache_clear()


@pytest.mark.parametrize("text", [
    "localparam int COEFF_FRAC = 12;\n",
    "localparam int INTEGRATOR_DELAY = -1; localparam int COEFF_FRAC = 12;\n",
    "",
])
def test_garbled_package_fails(tmp_path, text):
    path = tmp_path / "pkg.sv"
    path.write_text(text.replace("; ", ";\n"))
    fit_gains.package.cache_clear()
    try:
        with pytest.raises(fit_gains.FitError):
            fit_gains.package(path)
        with pytest.raises(fit_gains.FitError):
            fit_gains.package(tmp_path / "missing.sv")
    finally:
        fit_gains.package.cache_clear()


def test_written_package_reads_back(tmp_path):
    path = tmp_path / "gains.svh"
    assert fit_gains.main(["--write", str(path)]) == 0
    text = path.read_text()
    assert "vintap_gains.svh" in text.splitlines()[1]
    assert "Generated by model/fit_gains.py" in text

    values = fit_gains.read_localparams(path)
    constants = fit_gains.package()
    fits = fit_gains.fit_all(constants["INTEGRATOR_DELAY"])
    assert values == fit_gains.numerators(fits, constants)
    assert values["ALPHA_ACQ_NUM"] == round(fits[0].alpha * 3145728)
    assert values["RHO_TRK_NUM"] == round(fits[1].rho * 3145728)


def test_repository_package_is_current():
    assert (ROOT / "rtl" / "vintap_gains.svh").read_text() == fit_gains.package_text()


def test_gain_count_command(capsys):
    assert fit_gains.main(["--gain-count", "630e3"]) == 0
    assert capsys.readouterr().out.split() == ["77"]


@pytest.mark.parametrize("argv", [
    ["--gain-count", "0.63MHz"],
    ["--gain-count", "-630e3"],
    ["--gain-count"],
    ["--delay", "soon"],
    ["--write", "x.svh", "--gain-count", "630e3"],
    ["--terms", "630e3"],
])
def test_garbled_arguments_fail(argv, capsys):
    with pytest.raises(SystemExit) as stop:
        fit_gains.main(argv)
    assert stop.value.code != 0
    assert capsys.readouterr().err
