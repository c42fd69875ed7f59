#!/usr/bin/env python3
# -----------------------------------------------------------------------------
# ring_noise.py   ring phase noise from kicks and .noise
# -----------------------------------------------------------------------------
"""Impulse sensitivity of the ring from charge kicks, and its noise.

The kicks land on ring node p0. The sensitivity s(x) is the lasting phase
step (UI) per coulomb against x, the phase after p0 rises through its mid
level. Every other ring node n has the same function delayed by its own lag,
s(x - lag_n), because every node carries the same load. At each bias point
the ring nodes are held at their voltages of that phase, and .noise gives
the spectrum of sum_n s(x - lag_n) i_n, the noise current into each node
weighted by its sensitivity, in Hz^2/Hz of frequency noise. Its white part
averages over the cycle. Flicker noise is slow against the cycle, so its
sensitivities add in amplitude before they are squared; taken as one
coherent source this is an upper estimate.
"""

import argparse
import json
import math
import sys
from pathlib import Path

import numpy as np
from scipy.optimize import nnls

HARMONICS = 3
SETTLE    = 1.5          # periods after a kick before its offset is fitted
MAX_GAP   = 0.25         # cycle share that the kick phases may leave unsampled


class NoiseError(Exception):
    pass


class KickGapError(NoiseError):
    """Kick phases that miss part of the cycle; period is the ring's own."""

    def __init__(self, message, period):
        super().__init__(message)
        self.period = period


# -----------------------------------------------------------------------------
# Waveforms
# -----------------------------------------------------------------------------

def read_columns(path):
    """wrdata file with a header of vector names, as name -> array."""
    try:
        lines = Path(path).read_text().splitlines()
    except OSError as error:
        raise NoiseError(f"cannot read {path}: {error.strerror}")
    if len(lines) < 3:
        raise NoiseError(f"{path} holds no data")
    names = lines[0].split()
    try:
        data = np.array([[float(word) for word in line.split()] for line in lines[1:] if line.strip()])
    except ValueError:
        raise NoiseError(f"{path} holds a line that is not numbers")
    if data.ndim != 2 or data.shape[1] != len(names):
        raise NoiseError(f"{path}: rows do not match the header {names}")
    return {name: data[:, index] for index, name in enumerate(names)}


def column(columns, name):
    for key in (name, f"v({name})"):
        if key in columns:
            return columns[key]
    raise NoiseError(f"no vector {name} in the waveform")


def rising_crossings(time, value, level):
    """Times at which value rises through level, linearly interpolated."""
    above = value >= level
    index = np.flatnonzero(~above[:-1] & above[1:])
    share = (level - value[index]) / (value[index + 1] - value[index])
    return time[index] + share * (time[index + 1] - time[index])


# -----------------------------------------------------------------------------
# Sensitivity from kicks
# -----------------------------------------------------------------------------

def kick_steps(crossings, kicks, period_guess):
    """Period and lasting time shift (s) of the crossings at each kick.

    Crossings settle on lines t = a_j + m T between kicks. One common T and
    one offset a_j per interval are fitted by least squares.
    """
    kicks = np.sort(np.asarray(kicks, dtype=float))
    edges = np.concatenate(([-np.inf], kicks, [np.inf]))
    rows, times, segments = [], [], []
    count = np.arange(len(crossings))
    for segment in range(len(kicks) + 1):
        start = edges[segment] + SETTLE * period_guess if segment else kicks[0] - 4 * period_guess
        stop = edges[segment + 1] - 0.2 * period_guess
        chosen = np.flatnonzero((crossings > start) & (crossings < stop))
        if not len(chosen):
            raise NoiseError(f"interval {segment} after a kick holds no settled crossing")
        for index in chosen:
            rows.append((segment, count[index]))
            times.append(crossings[index])
        segments.append(segment)
    matrix = np.zeros((len(rows), len(segments) + 1))
    for row, (segment, number) in enumerate(rows):
        matrix[row, segment] = 1.0
        matrix[row, -1] = number
    solution, *_ = np.linalg.lstsq(matrix, np.array(times), rcond=None)
    period = solution[-1]
    if not 0.5 * period_guess < period < 2 * period_guess:
        raise NoiseError(f"fitted period {period:g} s is far from {period_guess:g} s")

    # a ring whose bias still settles shows as a trend in the fit's residuals
    residual = np.array(times) - matrix @ solution
    if np.max(np.abs(residual)) > 0.01 * period:
        raise NoiseError(f"crossings stray {np.max(np.abs(residual)) / period:.3f} periods from "
                         "steady lines; the ring is still settling or a kick is too large")
    return period, np.diff(solution[:-1])


def largest_gap(phase):
    """Largest stretch of the cycle (0 to 1) between kick phases, wrapping."""
    phase = np.sort(np.mod(np.asarray(phase, dtype=float), 1.0))
    if not len(phase):
        raise NoiseError("no kick phases")
    return float(np.max(np.diff(np.concatenate((phase, [phase[0] + 1.0])))))


def fourier_fit(phase, values, harmonics=HARMONICS):
    """Coefficients [c0, a1, b1, ...] of c0 + sum a_h cos 2 pi h x + b_h sin 2 pi h x."""
    harmonics = min(harmonics, (len(phase) - 1) // 2 - 1)
    if harmonics < 1:
        raise NoiseError(f"{len(phase)} kicks are too few for a sensitivity curve")
    basis = [np.ones_like(phase)]
    for h in range(1, harmonics + 1):
        basis += [np.cos(2 * np.pi * h * phase), np.sin(2 * np.pi * h * phase)]
    coefficients, *_ = np.linalg.lstsq(np.array(basis).T, values, rcond=None)
    return coefficients


def fourier_value(coefficients, phase):
    phase = np.asarray(phase, dtype=float)
    value = np.full_like(phase, coefficients[0])
    for h in range(1, (len(coefficients) - 1) // 2 + 1):
        value = value + coefficients[2 * h - 1] * np.cos(2 * np.pi * h * phase)
        value = value + coefficients[2 * h] * np.sin(2 * np.pi * h * phase)
    return value


def sensitivity(columns, kicks, charge, nodes, period_guess, points):
    """Sensitivity curve, node lags and bias points of one kicked transient."""
    time = column(columns, "time")
    kicked = column(columns, nodes[0])
    levels = {node: 0.5 * (np.max(column(columns, node)) + np.min(column(columns, node)))
              for node in nodes}
    reference = rising_crossings(time, kicked, levels[nodes[0]])
    reference = reference[reference > time[0] + 10 * period_guess]
    if len(reference) < 4:
        raise NoiseError("the ring does not oscillate in the kicked transient")

    # lasting phase step of each kick, timed on the third node, away from the kick
    quiet = nodes[min(2, len(nodes) - 1)]
    crossings = rising_crossings(time, column(columns, quiet), levels[quiet])
    crossings = crossings[crossings > reference[0]]
    period, shifts = kick_steps(crossings, kicks, period_guess)
    steps = -shifts / period

    # phase of each kick after the last rising crossing of the kicked node
    phases = []
    for kick in kicks:
        before = reference[reference < kick]
        if not len(before):
            raise NoiseError(f"kick at {kick:g} s comes before the ring settles")
        phases.append(((kick - before[-1]) / period) % 1.0)
    phases = np.array(phases)
    coefficients = fourier_fit(phases, steps / charge)
    gap = largest_gap(phases)
    if gap > MAX_GAP:
        raise KickGapError(f"the kicks leave {gap:.3f} of the cycle unsampled, more than {MAX_GAP}, "
                           f"with a ring period of {period:.6e} s against {period_guess:.6e} s",
                           period)

    # node lags and voltages on one cycle ahead of the first kick
    start = reference[reference < min(kicks) - 2 * period][-1]
    lags = {}
    for node in nodes:
        rises = rising_crossings(time, column(columns, node), levels[node])
        rises = rises[rises >= start - 1e-15]
        lags[node] = float(((rises[0] - start) / period) % 1.0)
    bias = []
    for point in range(points):
        x = (point + 0.5) / points
        at = start + x * period
        bias.append({
            "phase":    x,
            "voltages": {node: float(np.interp(at, time, column(columns, node))) for node in nodes},
            "weights":  {node: float(fourier_value(coefficients, x - lags[node]))
                         for node in nodes},
        })
    return {
        "frequency_hz": 1 / period,
        "charge_c":     charge,
        "kick_phase":   phases.tolist(),
        "kick_step_ui": steps.tolist(),
        "isf":          coefficients.tolist(),
        "lags":         lags,
        "points":       bias,
    }


# -----------------------------------------------------------------------------
# Noise of the bias points
# -----------------------------------------------------------------------------

def fit_spectrum(frequency, density, low, high):
    """White W and flicker F of S = W + F / f, fitted from low to high Hz.

    Each point is weighted by its own size, so the fit holds in relative
    terms over the decades; both parts are kept non-negative.
    """
    frequency = np.asarray(frequency, dtype=float)
    power = np.asarray(density, dtype=float) ** 2
    if not np.all(np.isfinite(power)):
        raise NoiseError("a noise spectrum holds a value that is not finite")
    inside = (frequency >= low) & (frequency <= high)
    if np.count_nonzero(inside) < 3:
        raise NoiseError(f"fewer than 3 spectrum points from {low:g} to {high:g} Hz")
    rows = np.array([1 / power[inside], 1 / (frequency[inside] * power[inside])]).T
    (white, flicker), _ = nnls(rows, np.ones(np.count_nonzero(inside)))
    return float(white), float(flicker)


def combine(spectra, low, high):
    """White (Hz^2/Hz) and coherent flicker bound (Hz^3) of S_f from the points.

    spectra holds (frequency, density in Hz/sqrt(Hz)) for each bias point.
    """
    if not spectra:
        raise NoiseError("no bias point spectra")
    parts = np.array([fit_spectrum(frequency, density, low, high) for frequency, density in spectra])
    return float(np.mean(parts[:, 0])), float(np.mean(np.sqrt(parts[:, 1])) ** 2)


def signed_flicker(flicker, transfers):
    """Flicker (Hz^3) with the signs of the tail and bias paths kept.

    flicker holds F at each bias point, transfers the signed transfer (Hz
    per A) of each source node at each point. The flicker current of each
    group of alike nodes (tail, latch, vbn, ...) is fitted to F by
    non-negative least squares, and its cycle-averaged transfer squared
    gives its share. What the groups leave unexplained is added as the
    coherent bound. Returns the estimate and the share of F explained.
    """
    flicker = np.asarray(flicker, dtype=float)
    names = sorted(transfers[0])
    if any(sorted(point) != names for point in transfers):
        raise NoiseError("bias points list different source nodes")
    groups = sorted({name.rstrip("0123456789") for name in names})
    values = np.array([[point[name] for name in names] for point in transfers])
    member = np.array([[name.rstrip("0123456789") == group for group in groups] for name in names])
    design = (values ** 2) @ member
    scale = np.where(flicker > 0, flicker, 1.0)
    currents, _ = nnls(design / scale[:, None], flicker / scale)
    model = design @ currents
    residual = np.maximum(flicker - model, 0.0)
    averaged = (np.mean(values, axis=0) ** 2) @ member
    estimate = float(averaged @ currents + np.mean(np.sqrt(residual)) ** 2)
    explained = float(np.sum(np.minimum(model, flicker)) / np.sum(flicker)) if np.sum(flicker) else 1.0
    return estimate, explained


def read_transfers(path):
    transfers = {}
    try:
        lines = Path(path).read_text().splitlines()
    except OSError as error:
        raise NoiseError(f"cannot read {path}: {error.strerror}")
    for line in lines:
        words = line.split()
        if len(words) != 2:
            raise NoiseError(f"{path}: not a transfer line: {line!r}")
        try:
            transfers[words[0]] = float(words[1])
        except ValueError:
            raise NoiseError(f"{path}: not a number: {line!r}")
    if not transfers:
        raise NoiseError(f"{path} holds no transfer")
    return transfers


def phase_noise_dbc(white, flicker, offset):
    return 10 * math.log10((white + flicker / offset) / (2 * offset ** 2))


# -----------------------------------------------------------------------------
# Command line
# -----------------------------------------------------------------------------

def main(argv=None):
    parser = argparse.ArgumentParser(prog="ring_noise.py", description="ring phase noise")
    commands = parser.add_subparsers(dest="command", required=True)

    kicks = commands.add_parser("kicks", help="sensitivity and bias points from a kicked transient")
    kicks.add_argument("wave")
    kicks.add_argument("--kicks", required=True, help="kick times in s, comma separated")
    kicks.add_argument("--charge", required=True, type=float, help="charge of each kick in C")
    kicks.add_argument("--nodes", required=True, help="ring node vectors, the kicked node first")
    kicks.add_argument("--period", required=True, type=float, help="expected period in s")
    kicks.add_argument("--points", type=int, default=8)
    kicks.add_argument("--out", required=True)

    noise = commands.add_parser("combine", help="frequency noise from the bias point spectra")
    noise.add_argument("isf")
    noise.add_argument("spectra", nargs="+")
    noise.add_argument("--low", type=float, default=1e3, help="lowest frequency of the fit")
    noise.add_argument("--high", type=float, default=200e6, help="highest frequency of the fit")
    options = parser.parse_args(argv)

    try:
        if options.command == "kicks":
            times = [float(word) for word in options.kicks.split(",") if word]
            nodes = [word for word in options.nodes.split(",") if word]
            result = sensitivity(read_columns(options.wave), times, options.charge, nodes,
                                 options.period, options.points)
            Path(options.out).write_text(json.dumps(result, indent=1) + "\n")
            steps = np.abs(result["kick_step_ui"])
            print(f"ring_frequency_hz = {result['frequency_hz']:.6e}")
            print(f"kick_step_max_ui = {np.max(steps):.4e}")
            print(f"isf_dc_ui_per_c = {result['isf'][0]:.4e}")
        else:
            isf = json.loads(Path(options.isf).read_text())
            spectra, transfers = [], []
            for path in options.spectra:
                columns = read_columns(path)
                spectra.append((column(columns, "frequency"), column(columns, "onoise_spectrum")))
                transfers.append(read_transfers(Path(path).with_suffix(".transfer")))
            white, bound = combine(spectra, options.low, options.high)
            points = [fit_spectrum(f, d, options.low, options.high)[1] for f, d in spectra]
            flicker, explained = signed_flicker(points, transfers)
            print(f"frequency_hz = {isf['frequency_hz']:.6e}")
            print(f"white_hz2_per_hz = {white:.6e}")
            print(f"flicker_hz3 = {flicker:.6e}")
            print(f"flicker_bound_hz3 = {bound:.6e}")
            print(f"flicker_explained = {explained:.3f}")
            print(f"phase_noise_1mhz_dbc = {phase_noise_dbc(white, flicker, 1e6):.2f}")
    except KickGapError as error:
        # exit 3: a second kick train can be timed on this period
        print(f"ring_noise: {error}", file=sys.stderr)
        print(f"ring_period_s = {error.period:.6e}")
        return 3
    except (NoiseError, OSError, ValueError, KeyError) as error:
        print(f"ring_noise: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
