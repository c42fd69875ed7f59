#!/usr/bin/env python3
# -----------------------------------------------------------------------------
# fit_gains.py    loop filter gains fitted on the sampled loop
# -----------------------------------------------------------------------------
"""Proportional-integral gains of the sampled loop as built, and their
numerators in the RTL gain package.

Polynomials are NumPy ascending coefficient arrays in x = z^-1. The filter
output is y[k] = alpha p[k] + I[k - D] with I[k] = I[k-1] + rho p[k], so its
transfer is alpha + rho x^D / (1 - x), where D is INTEGRATOR_DELAY of the
RTL package. The code reaches the DCO 1.5 reference periods after its
sample, plus the driver and DAC delay.
"""

import argparse
import functools
import re
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np
from numpy.polynomial import polynomial as P
from scipy.optimize import brentq, minimize_scalar

ROOT         = Path(__file__).resolve().parent.parent
PACKAGE      = ROOT / "rtl" / "vintap_pkg.sv"
F_REF        = 100e6      # Hz
LATENCY      = 1.5        # reference periods, sampling edge to new code
STEPS_PER_UI = 16         # phi_E LSB is 1/16 UI
HALF_POWER   = 1 / np.sqrt(2)


class FitError(Exception):
    pass


@dataclass(frozen=True)
class Gear:
    name:      str
    label:     str
    bandwidth: float      # Hz
    damping:   float      # alpha / (2 sqrt(rho))
    peaking:   float      # dB, limit


@dataclass(frozen=True)
class Gains:
    gear:      Gear
    alpha:     float
    rho:       float
    bandwidth: float      # Hz
    peaking:   float      # dB


GEARS = (
    Gear("acq", "acquisition", 5e6, 1.0, 3.0),
    Gear("trk", "tracking",    2e6, 1.4, 1.5),
)

NAMES = ("INTEGRATOR_DELAY", "COEFF_FRAC", "GAIN_CYCLES", "GAIN_FINE_LOW", "GAIN_FINE_HIGH")


# -----------------------------------------------------------------------------
# RTL package
# -----------------------------------------------------------------------------

def read_localparams(path):
    """Integer localparams of a SystemVerilog file, one a line."""
    values = {}
    pattern = re.compile(r"^\s*localparam\s+int\s+(\w+)\s*=\s*(-?\d+)\s*;")
    for line in Path(path).read_text().splitlines():
        match = pattern.match(line)
        if match:
            values[match.group(1)] = int(match.group(2))
    return values


@functools.lru_cache(maxsize=None)
def package(path=PACKAGE):
    """Constants of the RTL package that the fit and the numerators use."""
    try:
        values = read_localparams(path)
    except OSError as error:
        raise FitError(f"cannot read {path}: {error.strerror}")
    missing = [name for name in NAMES if name not in values]
    if missing:
        raise FitError(f"{path} has no {', '.join(missing)}")
    if values["INTEGRATOR_DELAY"] < 0:
        raise FitError(f"INTEGRATOR_DELAY {values['INTEGRATOR_DELAY']} is negative")
    return {name: values[name] for name in NAMES}


def code_span(constants):
    """Phase advance in 1/8 UI per (UI per cycle per code) over the gain count."""
    return 8 * constants["GAIN_CYCLES"] * (constants["GAIN_FINE_HIGH"] - constants["GAIN_FINE_LOW"])


# -----------------------------------------------------------------------------
# Sampled loop
# -----------------------------------------------------------------------------

def filter_polynomials(alpha, rho, integrator_delay):
    """y / phi_E = alpha + rho x^D / (1 - x) as numerator, denominator."""
    if rho == 0:
        return np.array([alpha]), np.array([1.0])
    numerator = np.zeros(max(integrator_delay, 1) + 1)
    numerator[0] += alpha
    numerator[1] -= alpha
    numerator[integrator_delay] += rho
    return numerator, np.array([1.0, -1.0])


def plant_polynomials(delay=0.0, fref=F_REF):
    """phi / y as numerator, denominator.

    The code sampled at edge k is applied LATENCY + delay periods later and
    held for one period, so the phase step over each period is split between
    the two codes active in it. For 1.5 periods this is
    (0.5 x^2 + 0.5 x^3) / (1 - x).
    """
    if delay < 0:
        raise FitError(f"driver delay {delay:g} s is negative")
    lag = LATENCY + delay * fref
    whole = int(np.floor(lag))
    part = lag - whole
    numerator = np.zeros(whole + 3)
    numerator[whole + 1] = 1 - part
    numerator[whole + 2] = part
    return numerator, np.array([1.0, -1.0])


def loop_polynomials(alpha, rho, integrator_delay, delay=0.0, fref=F_REF):
    """Numerator and characteristic polynomial of phi / phi_R = L / (1 + L)."""
    filter_num, filter_den = filter_polynomials(alpha, rho, integrator_delay)
    plant_num, plant_den = plant_polynomials(delay, fref)
    open_num = P.polymul(filter_num, plant_num)
    open_den = P.polymul(filter_den, plant_den)
    return open_num, P.polyadd(open_den, open_num)


def closed_loop(frequency, alpha, rho, integrator_delay, delay=0.0, fref=F_REF):
    """Complex phi / phi_R at frequency (Hz)."""
    numerator, characteristic = loop_polynomials(alpha, rho, integrator_delay, delay, fref)
    x = np.exp(-2j * np.pi * np.asarray(frequency, dtype=float) / fref)
    return P.polyval(x, numerator) / P.polyval(x, characteristic)


def poles(alpha, rho, integrator_delay, delay=0.0, fref=F_REF):
    """Closed-loop poles in z (ascending x coefficients are descending z)."""
    _, characteristic = loop_polynomials(alpha, rho, integrator_delay, delay, fref)
    return np.roots(np.trim_zeros(characteristic, "b"))


def response(alpha, rho, integrator_delay, delay=0.0, fref=F_REF):
    """-3 dB bandwidth (Hz) and peaking (dB) of the closed loop."""
    if np.max(np.abs(poles(alpha, rho, integrator_delay, delay, fref))) >= 1:
        raise FitError(f"loop unstable at alpha {alpha:g}, rho {rho:g}")

    def magnitude(frequency):
        return np.abs(closed_loop(frequency, alpha, rho, integrator_delay, delay, fref))

    grid = np.geomspace(1e-5 * fref, 0.5 * fref, 4001)
    values = magnitude(grid)

    # Peak refined between its grid neighbours
    top = int(np.argmax(values))
    low, high = grid[max(top - 1, 0)], grid[min(top + 1, len(grid) - 1)]
    peak = minimize_scalar(lambda f: -magnitude(f), bounds=(low, high), method="bounded",
                           options={"xatol": 1e-6 * grid[top]})
    peaking = 20 * np.log10(max(-peak.fun, values[top]))

    # First -3 dB crossing above the peak
    below = top + np.flatnonzero(values[top:] < HALF_POWER)
    if not below.size or values[below[0] - 1] < HALF_POWER:
        raise FitError(f"no -3 dB point below fref/2 at alpha {alpha:g}, rho {rho:g}")
    index = below[0]
    bandwidth = brentq(lambda f: magnitude(f) - HALF_POWER, grid[index - 1], grid[index],
                       xtol=1e-9 * fref)
    return bandwidth, peaking


# -----------------------------------------------------------------------------
# Fit
# -----------------------------------------------------------------------------

def gear_gains(alpha, gear):
    """alpha and rho at the gear's damping, rho = (alpha / 2 zeta)^2."""
    return alpha, (alpha / (2 * gear.damping)) ** 2


@functools.lru_cache(maxsize=None)
def fit(gear, integrator_delay, delay=0.0, fref=F_REF):
    """Gains that put the gear's bandwidth on target at its damping."""
    def error(alpha):
        return response(*gear_gains(alpha, gear), integrator_delay, delay, fref)[0] - gear.bandwidth

    low, high = 1e-3, 2e-3
    while error(high) < 0:
        low, high = high, 1.5 * high
        if high > 2:
            raise FitError(f"{gear.label}: no gain reaches {gear.bandwidth / 1e6:g} MHz")
    alpha = brentq(error, low, high, xtol=1e-9)
    alpha, rho = gear_gains(alpha, gear)
    bandwidth, peaking = response(alpha, rho, integrator_delay, delay, fref)
    if peaking > gear.peaking:
        raise FitError(f"{gear.label}: peaking {peaking:.2f} dB above {gear.peaking:g} dB")
    return Gains(gear, alpha, rho, bandwidth, peaking)


def fit_all(integrator_delay, delay=0.0, fref=F_REF):
    return [fit(gear, integrator_delay, delay, fref) for gear in GEARS]


# -----------------------------------------------------------------------------
# Numerators
# -----------------------------------------------------------------------------

def numerator(gain, constants):
    """NUM of a gain in UI per cycle per UI, so that NUM / gain_count is the
    coefficient in 2^-COEFF_FRAC fine codes per 1/16 UI of phase error."""
    if not np.isfinite(gain) or gain <= 0:
        raise FitError(f"gain {gain!r} is not positive")
    return round(gain * code_span(constants) / STEPS_PER_UI * 2 ** constants["COEFF_FRAC"])


def numerators(fits, constants):
    """Numerator names and values: alpha and rho of each gear."""
    values = {}
    for gains in fits:
        values[f"ALPHA_{gains.gear.name.upper()}_NUM"] = numerator(gains.alpha, constants)
        values[f"RHO_{gains.gear.name.upper()}_NUM"] = numerator(gains.rho, constants)
    return values


def gain_count(k_hz, constants, fref=F_REF):
    """Gain register value for a DCO gain in Hz per fine LSB."""
    if not np.isfinite(k_hz) or k_hz <= 0:
        raise FitError(f"DCO gain {k_hz!r} Hz per LSB is not positive")
    return round(k_hz / fref * code_span(constants))


# -----------------------------------------------------------------------------
# Gain package
# -----------------------------------------------------------------------------

def package_text(delay=0.0, path=PACKAGE, fref=F_REF):
    constants = package(path)
    fits = fit_all(constants["INTEGRATOR_DELAY"], delay, fref)
    rule = "// " + "-" * 77
    lines = [
        rule,
        "// vintap_gains.svh   loop gain numerators, written by fit_gains.py",
        rule,
        "// Generated by model/fit_gains.py from the sampled loop as built; do not",
        "// edit by hand. Rewrite it with",
        "//   python3 model/fit_gains.py --write rtl/vintap_gains.svh --delay SECONDS",
        "// where SECONDS is the measured code driver and DAC delay.",
        "",
        "`ifndef VINTAP_GAINS_SVH",
        "`define VINTAP_GAINS_SVH",
        "",
        rule,
        "// Fitted gains",
        rule,
        f"// Proportional latency {LATENCY:g} reference periods plus {delay * 1e9:g} ns of driver",
        f"// and DAC delay, integrator {constants['INTEGRATOR_DELAY']} cycles behind its sample. Gains in UI",
        "// per reference cycle per UI of phase error.",
        "//",
        "// gear          alpha       rho         bandwidth   peaking",
    ]
    for gains in fits:
        lines.append(f"// {gains.gear.label:<13} {gains.alpha:<11.6f} {gains.rho:<11.4e} "
                     f"{gains.bandwidth / 1e6:5.3f} MHz   {gains.peaking:4.2f} dB")
    lines += [
        "//",
        "// NUM = round(g * 8 GAIN_CYCLES (GAIN_FINE_HIGH - GAIN_FINE_LOW) / 16 * 2^COEFF_FRAC)",
        "",
    ]
    for name, value in numerators(fits, constants).items():
        lines.append(f"localparam int {name:<13} = {value};")
    lines += ["", "`endif"]
    return "\n".join(lines) + "\n"


# -----------------------------------------------------------------------------
# Command line
# -----------------------------------------------------------------------------

def positive_number(text):
    try:
        value = float(text)
    except ValueError:
        raise argparse.ArgumentTypeError(f"not a number: {text!r}")
    if not np.isfinite(value) or value <= 0:
        raise argparse.ArgumentTypeError(f"not a positive number: {text!r}")
    return value


def delay_seconds(text):
    try:
        value = float(text)
    except ValueError:
        raise argparse.ArgumentTypeError(f"not a number: {text!r}")
    if not np.isfinite(value) or value < 0:
        raise argparse.ArgumentTypeError(f"not a delay in seconds: {text!r}")
    return value


def main(argv=None):
    parser = argparse.ArgumentParser(prog="fit_gains.py",
                                     description="loop filter gains of the sampled loop as built")
    action = parser.add_mutually_exclusive_group()
    action.add_argument("--write", metavar="SVH", help="write the RTL gain package")
    action.add_argument("--gain-count", metavar="K_HZ", type=positive_number,
                        help="print the gain register value for a DCO gain in Hz per LSB")
    parser.add_argument("--delay", metavar="SECONDS", type=delay_seconds, default=0.0,
                        help="driver and DAC delay added to the latency")
    options = parser.parse_args(argv)

    try:
        constants = package()
        if options.write:
            Path(options.write).write_text(package_text(options.delay))
        elif options.gain_count:
            print(gain_count(options.gain_count, constants))
        else:
            fits = fit_all(constants["INTEGRATOR_DELAY"], options.delay)
            for gains in fits:
                print(f"{gains.gear.label:<12} alpha {gains.alpha:.6f}  rho {gains.rho:.4e}  "
                      f"bandwidth {gains.bandwidth / 1e6:.3f} MHz  peaking {gains.peaking:.2f} dB")
            for name, value in numerators(fits, constants).items():
                print(f"{name} = {value}")
    except (FitError, OSError) as error:
        print(f"fit_gains: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
