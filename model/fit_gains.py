#!/usr/bin/env python3
# -----------------------------------------------------------------------------
# fit_gains.py    loop filter gains fitted on the sampled loop
# -----------------------------------------------------------------------------
"""Proportional-integral gains of the sampled loop and their RTL encoding.

Polynomials are NumPy ascending coefficient arrays in x = z^-1. The filter
updates its integrator before the sum, y[k] = alpha phi_E[k] + I[k] with
I[k] = I[k-1] + rho phi_E[k], so its transfer is alpha + rho / (1 - z^-1).
"""

import argparse
import functools
import itertools
import re
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np
from numpy.polynomial import polynomial as P
from scipy.optimize import brentq, minimize_scalar

F_REF        = 100e6      # Hz
K_NOMINAL    = 0.63e6     # Hz per fine LSB at 800 MHz
LATENCY      = 1.5        # reference periods, sampling edge to new code
STEPS_PER_UI = 16         # phi_E LSB is 1/16 UI
TERM_UNIT    = 2.0 ** -14 # fine codes per phi_E step, term of shift 0
TERMS        = 3
MAX_SHIFT    = 31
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


# -----------------------------------------------------------------------------
# Sampled loop
# -----------------------------------------------------------------------------

def filter_polynomials(alpha, rho):
    """y / phi_E = alpha + rho / (1 - x) as numerator, denominator."""
    if rho == 0:
        return np.array([alpha]), np.array([1.0])
    return np.array([alpha + rho, -alpha]), np.array([1.0, -1.0])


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


def loop_polynomials(alpha, rho, delay=0.0, fref=F_REF):
    """Numerator and characteristic polynomial of phi / phi_R = L / (1 + L)."""
    filter_num, filter_den = filter_polynomials(alpha, rho)
    plant_num, plant_den = plant_polynomials(delay, fref)
    open_num = P.polymul(filter_num, plant_num)
    open_den = P.polymul(filter_den, plant_den)
    return open_num, P.polyadd(open_den, open_num)


def closed_loop(frequency, alpha, rho, delay=0.0, fref=F_REF):
    """Complex phi / phi_R at frequency (Hz)."""
    numerator, characteristic = loop_polynomials(alpha, rho, delay, fref)
    x = np.exp(-2j * np.pi * np.asarray(frequency, dtype=float) / fref)
    return P.polyval(x, numerator) / P.polyval(x, characteristic)


def poles(alpha, rho, delay=0.0, fref=F_REF):
    """Closed-loop poles in z (ascending x coefficients are descending z)."""
    _, characteristic = loop_polynomials(alpha, rho, delay, fref)
    return np.roots(characteristic)


def response(alpha, rho, delay=0.0, fref=F_REF):
    """-3 dB bandwidth (Hz) and peaking (dB) of the closed loop."""
    if np.max(np.abs(poles(alpha, rho, delay, fref))) >= 1:
        raise FitError(f"loop unstable at alpha {alpha:g}, rho {rho:g}")

    def magnitude(frequency):
        return np.abs(closed_loop(frequency, alpha, rho, delay, fref))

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
def fit(gear, delay=0.0, fref=F_REF):
    """Gains that put the gear's bandwidth on target at its damping."""
    def error(alpha):
        return response(*gear_gains(alpha, gear), delay, fref)[0] - gear.bandwidth

    low, high = 1e-3, 2e-3
    while error(high) < 0:
        low, high = high, 1.5 * high
        if high > 2:
            raise FitError(f"{gear.label}: no gain reaches {gear.bandwidth / 1e6:g} MHz")
    alpha = brentq(error, low, high, xtol=1e-9)
    alpha, rho = gear_gains(alpha, gear)
    bandwidth, peaking = response(alpha, rho, delay, fref)
    if peaking > gear.peaking:
        raise FitError(f"{gear.label}: peaking {peaking:.2f} dB above {gear.peaking:g} dB")
    return Gains(gear, alpha, rho, bandwidth, peaking)


def fit_all(delay=0.0, fref=F_REF):
    return [fit(gear, delay, fref) for gear in GEARS]


# -----------------------------------------------------------------------------
# Term encoding
# -----------------------------------------------------------------------------

@functools.lru_cache(maxsize=None)
def signed_digit_table():
    """Every sum of up to three signed powers of two with distinct shifts.

    Values are sorted and unique, and each keeps its shortest form.
    """
    values, forms = [0], [()]
    for count in range(1, TERMS + 1):
        for shifts in itertools.combinations(range(MAX_SHIFT, -1, -1), count):
            for signs in itertools.product((1, -1), repeat=count):
                values.append(sum(sign << shift for sign, shift in zip(signs, shifts)))
                forms.append(tuple(zip(signs, shifts)))
    values = np.array(values, dtype=np.int64)
    order = np.argsort(values, kind="stable")
    unique, first = np.unique(values[order], return_index=True)
    return unique, [forms[order[index]] for index in first]


def encode(value):
    """Three term bytes nearest to value (units of TERM_UNIT)."""
    table, forms = signed_digit_table()
    if not np.isfinite(value) or abs(value) > table[-1]:
        raise FitError(f"coefficient {value:g} is outside the term range")
    index = int(np.searchsorted(table, value))
    candidates = [i for i in (index - 1, index) if 0 <= i < len(table)]
    best = min(candidates, key=lambda i: abs(table[i] - value))
    terms = [0x80 | (0x40 if sign < 0 else 0) | shift for sign, shift in forms[best]]
    return terms + [0] * (TERMS - len(terms))


def decode(terms):
    """Value of term bytes in units of TERM_UNIT."""
    value = 0
    for term in terms:
        if term & 0x80:
            magnitude = 1 << (term & 0x1F)
            value += -magnitude if term & 0x40 else magnitude
    return value


def normalised(coefficient, k_hz, fref=F_REF):
    """Coefficient in UI per cycle per UI as TERM_UNIT steps per phi_E step."""
    if not np.isfinite(k_hz) or k_hz <= 0:
        raise FitError(f"DCO gain {k_hz!r} Hz per LSB is not positive")
    return coefficient * fref / k_hz / STEPS_PER_UI / TERM_UNIT


def term_bytes(k_hz, delay=0.0, fref=F_REF):
    """Twelve term bytes: alpha_acq, rho_acq, alpha_trk, rho_trk, T0 first."""
    terms = []
    for gains in fit_all(delay, fref):
        terms += encode(normalised(gains.alpha, k_hz, fref))
        terms += encode(normalised(gains.rho, k_hz, fref))
    return terms


# -----------------------------------------------------------------------------
# RTL package
# -----------------------------------------------------------------------------

def term_text(term):
    if not term & 0x80:
        return "off"
    return f"{'-' if term & 0x40 else '+'}2^{term & 0x1F}"


def package_text(delay=0.0, k_hz=K_NOMINAL, fref=F_REF):
    rule = "// " + "-" * 77
    fits = fit_all(delay, fref)
    terms = term_bytes(k_hz, delay, fref)
    lines = [
        rule,
        "// vintap_gains.svh   loop gains, generated by model/fit_gains.py",
        rule,
        "// Generated file, do not edit by hand. Rewrite it with",
        "//   python3 model/fit_gains.py --write rtl/vintap_gains.svh",
        "",
        "`ifndef VINTAP_GAINS_SVH",
        "`define VINTAP_GAINS_SVH",
        "",
        rule,
        "// Fitted gains",
        rule,
        f"// Sampled loop, latency {LATENCY:g} reference periods plus {delay * 1e9:g} ns of driver",
        "// and DAC delay. Gains in UI per reference cycle per UI of phase error.",
        "//",
        "// gear          alpha       rho         bandwidth   peaking",
    ]
    for gains in fits:
        lines.append(f"// {gains.gear.label:<13} {gains.alpha:<11.6f} {gains.rho:<11.4e} "
                     f"{gains.bandwidth / 1e6:5.3f} MHz   {gains.peaking:4.2f} dB")
    lines.append("")
    for gains in fits:
        for name, value in (("ALPHA", gains.alpha), ("RHO", gains.rho)):
            label = f"{name}_{gains.gear.name.upper()}_PPM"
            lines.append(f"localparam int {label:<18} = {round(value * 1e6)};")
    lines += [
        "",
        rule,
        f"// Normalised coefficients at K {k_hz / 1e6:g} MHz per fine LSB, f_ref {fref / 1e6:g} MHz",
        rule,
        "// Term byte: bit 7 enable, bit 6 negative, bits 4:0 shift s. A term is",
        "// +-2^s * 2^-14 fine codes per 1/16 UI of phase error, and a coefficient",
        "// is the sum of its three terms.",
        "",
    ]
    index = 0
    for gains in fits:
        for name, value in (("ALPHA", gains.alpha), ("RHO", gains.rho)):
            target = normalised(value, k_hz, fref)
            group = terms[index:index + TERMS]
            index += TERMS
            error = 100 * (decode(group) - target) / target
            lines.append(f"// {name.lower()} {gains.gear.label}: {target:.1f} wanted, "
                         f"{decode(group)} encoded ({error:+.2f}%)")
            for position, term in enumerate(group):
                label = f"{name}_{gains.gear.name.upper()}_T{position}"
                lines.append(f"localparam logic [7:0] {label:<12} = 8'h{term:02x};  "
                             f"// {term_text(term)}")
            lines.append("")
    lines.append("`endif")
    return "\n".join(lines) + "\n"


def read_package(path):
    """localparam values of a written package, by name."""
    values = {}
    pattern = re.compile(r"^\s*localparam\s+(?:int|logic\s*\[7:0\])\s+(\w+)\s*=\s*"
                         r"(?:8'h([0-9a-fA-F]+)|(-?\d+))\s*;")
    for line in Path(path).read_text().splitlines():
        match = pattern.match(line)
        if match:
            name, hexadecimal, decimal = match.groups()
            values[name] = int(hexadecimal, 16) if hexadecimal else int(decimal)
    return values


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
                                     description="loop filter gains of the sampled loop")
    action = parser.add_mutually_exclusive_group()
    action.add_argument("--write", metavar="SVH", help="write the RTL gain package")
    action.add_argument("--terms", metavar="K_HZ", type=positive_number,
                        help="print the 12 term bytes for a DCO gain in Hz per LSB")
    parser.add_argument("--delay", metavar="SECONDS", type=delay_seconds, default=0.0,
                        help="driver and DAC delay added to the latency")
    options = parser.parse_args(argv)

    try:
        if options.write:
            Path(options.write).write_text(package_text(options.delay))
        elif options.terms:
            for term in term_bytes(options.terms, options.delay):
                print(term)
        else:
            for gains in fit_all(options.delay):
                print(f"{gains.gear.label:<12} alpha {gains.alpha:.6f}  rho {gains.rho:.4e}  "
                      f"bandwidth {gains.bandwidth / 1e6:.3f} MHz  peaking {gains.peaking:.2f} dB")
    except (FitError, OSError) as error:
        print(f"fit_gains: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
