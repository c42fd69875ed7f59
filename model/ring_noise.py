#!/usr/bin/env python3
# -----------------------------------------------------------------------------
# ring_noise.py   ring frequency noise by source group
# -----------------------------------------------------------------------------
"""Frequency noise of the ring by source group, from the bench's decks.

The sensitivity s(x) of a kicked node is the lasting phase step (UI) per
coulomb against x, the phase after p0 rises through its mid level. Every
ring node n has the function of p0 delayed by its own lag, s(x - lag_n),
because every node carries the same load. The DC term of a node's curve is
its transfer to frequency in Hz per ampere.

Sources slow against the cycle (lines, tails, mirrors, bias_gen) are taken
by their transfers from the staircase of small steps and by .noise at the
DC point. The devices that switch with the cycle are taken at the bias
points, where .noise gives each device's part of sum_n s(x - lag_n) i_n.
"""

import argparse
import json
import math
import re
import sys
from pathlib import Path

import numpy as np
from scipy.optimize import nnls

HARMONICS = 3
SETTLE    = 1.5          # periods after a kick before its offset is fitted
MAX_GAP   = 0.25         # cycle share that the kick phases may leave unsampled
SLOW_HIGH = 20e6         # Hz, top of the fit of the slow groups
MAX_SKEW  = 0.25         # largest difference of the two step signs' slopes
MAX_DRIFT = 0.25         # largest base drift, as a share of the largest step
GROUPS    = ("switching", "tails", "mirrors", "bias")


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


def fit_low_pass(frequency, power, low, high):
    """White W, flicker F and corner fc of S = (W + F / f) / (1 + (f / fc)^2),
    fitted from low to high Hz on a power spectrum.

    The corner is taken from a grid of 20 a decade, each with the relative
    weights of fit_spectrum. A spectrum that the plain W + F / f fits as well
    (within 1% of the residual) gets no corner (None).
    """
    frequency = np.asarray(frequency, dtype=float)
    power = np.asarray(power, dtype=float)
    if not np.all(np.isfinite(power)) or np.any(power < 0):
        raise NoiseError("a noise spectrum holds a value that is not finite and positive")
    inside = (frequency >= low) & (frequency <= high)
    if np.count_nonzero(inside) < 4:
        raise NoiseError(f"fewer than 4 spectrum points from {low:g} to {high:g} Hz")
    if np.max(power[inside]) <= 0:
        return 0.0, 0.0, None
    f = frequency[inside]
    p = np.maximum(power[inside], 1e-30 * np.max(power[inside]))

    def fit(corner):
        shape = 1.0 if corner is None else 1 / (1 + (f / corner) ** 2)
        rows = np.array([shape / p, shape / (f * p)]).T
        (white, flicker), residual = nnls(rows, np.ones(len(f)))
        return residual, float(white), float(flicker), corner

    plain = fit(None)
    best = min((fit(corner) for corner in np.geomspace(low, 10 * high, 20 * round(np.log10(10 * high / low)) + 1)),
               key=lambda result: result[0])
    if plain[0] <= 1.01 * best[0]:
        return plain[1:]
    return best[1:]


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
# Source groups from the netlists
# -----------------------------------------------------------------------------

def spice_lines(text):
    """Logical lines of a SPICE text in lower case, continuations joined and
    quoted or braced expressions taken out, so that words are nets or keys."""
    lines = []
    for raw in text.splitlines():
        line = raw.strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+"):
            if not lines:
                raise NoiseError("a continuation line comes first")
            lines[-1] += " " + line[1:]
        else:
            lines.append(line)
    return [re.sub(r"'[^']*'|\{[^}]*\}", "0", line).lower() for line in lines]


def subcircuits(texts):
    """Ports and element lines (word lists) of every subcircuit in texts."""
    cells, current = {}, None
    for text in texts:
        for line in spice_lines(text):
            words = line.split()
            if words[0] == ".subckt":
                if len(words) < 2:
                    raise NoiseError("a .subckt line without a name")
                current = words[1]
                cells[current] = {"ports": [word for word in words[2:] if "=" not in word],
                                  "elements": []}
            elif words[0] == ".ends":
                current = None
            elif current is not None and not words[0].startswith("."):
                cells[current]["elements"].append(words)
    return cells


def element(words):
    """Name, nets and cell of an element line; the cell of a primitive is None."""
    plain = [word for word in words[1:] if "=" not in word]
    if words[0].startswith("x"):
        if len(plain) < 2:
            raise NoiseError(f"instance {words[0]} names no nets or no cell")
        return words[0], plain[:-1], plain[-1]
    return words[0], plain[:2], None


class Sources:
    """Noise source groups of the ring, found by the nets of the netlists.

    Devices with a terminal on a ring node switch with the cycle (switching).
    The other devices of a stage feed its inner nodes from the lines at their
    gates (tails). Devices of dco_core off the ring set those lines
    (mirrors: DAC units, keep-alive sources, fine mirrors), and bias_gen sets
    its own outputs (bias). The bias filter between them is counted with
    bias, and group() names it filter so that its part can be shown.
    """

    def __init__(self, cells, ring, core="dco_core", stage="cml_stage", bias="bias_gen",
                 core_instance="xdco", bias_instance="xbias", known_instance="xknown",
                 filter_instance="xfilter"):
        for name in (core, stage, bias):
            if name not in cells:
                raise NoiseError(f"no subcircuit {name} in the netlists")
        ring = {node.lower() for node in ring}
        self.core_instance = core_instance
        self.bias_instance = bias_instance
        self.known_instance = known_instance
        self.filter_instance = filter_instance
        self.core_ports = cells[core]["ports"]
        self.stages, self.parts, mapping = [], {}, None
        stage_ports = cells[stage]["ports"]
        for words in cells[core]["elements"]:
            name, nets, cell = element(words)
            if cell == stage:
                if len(nets) != len(stage_ports):
                    raise NoiseError(f"{name} has {len(nets)} nets, {stage} {len(stage_ports)} ports")
                self.stages.append(name)
                mapping = mapping or dict(zip(stage_ports, nets))
            self.parts[name] = "switching" if ring & set(nets) else "mirrors"
        if not self.stages:
            raise NoiseError(f"{core} holds no {stage}")
        if not ring <= set(mapping.values()) | {net for words in cells[core]["elements"]
                                                for net in element(words)[1]}:
            raise NoiseError(f"ring nodes {sorted(ring)} are not all nets of {core}")

        self.devices, lines, inner = {}, set(), set()
        for words in cells[stage]["elements"]:
            name, nets, cell = element(words)
            if ring & {mapping[net] for net in nets if net in mapping}:
                self.devices[name] = "switching"
                continue
            self.devices[name] = "tails"
            if cell and "fet" in cell and len(nets) >= 3:
                drain, gate = nets[0], nets[1]
                if drain not in mapping:
                    inner.add(drain)
                if gate in mapping:
                    lines.add(mapping[gate])
        if not lines or not inner:
            raise NoiseError(f"{stage} holds no tail source fed from a line")
        self.lines = sorted(lines)
        self.inner = sorted(inner)
        self.upstream = [port for port in cells[bias]["ports"] if port in self.core_ports
                         and port not in self.lines and port not in ("en", "vdd", "vss")]

    def node(self, net):
        """Deck name of a net of dco_core: its own name for a port."""
        return net if net in self.core_ports else f"{self.core_instance}.{net}"

    def tail_nodes(self, stage=None):
        stages = self.stages if stage is None else [stage]
        return [f"{self.core_instance}.{name}.{net}" for name in stages for net in self.inner]

    def group(self, path):
        """Group of a device path such as xdco.xstage0.xm5 or xbias.xr1.x0.rbody."""
        parts = path.lower().split(".")
        if parts[0] == self.bias_instance:
            return "bias"
        if parts[0] == self.known_instance:
            return "known"
        if parts[0] == self.filter_instance:
            return "filter"
        if parts[0] != self.core_instance or len(parts) < 2:
            return "other"
        if parts[1] in self.stages:
            return self.devices.get(parts[2], "other") if len(parts) > 2 else "other"
        return self.parts.get(parts[1], "other")


def node_label(node):
    """Short name of a source node, as the bench names it: vbn, vfine, tail0."""
    parts = node.split(".")
    if len(parts) == 3:
        return parts[2] + re.sub(r"[^0-9]", "", parts[1])
    return parts[-1]


def read_sources(paths, ring):
    texts = []
    for path in paths:
        try:
            texts.append(Path(path).read_text())
        except OSError as error:
            raise NoiseError(f"cannot read {path}: {error.strerror}")
    return Sources(subcircuits(texts), ring)


def contribution_path(name):
    """Device path of a per-device noise vector of ngspice, None for the
    partial vectors of one mechanism and for every other vector."""
    name = name.lower()
    match = re.fullmatch(r"onoise\.m\.(.+)\.(m[^.]+)", name)
    if match:
        return match.group(1)
    if re.search(r"_(1overf|thermal)$", name):
        return None
    match = re.fullmatch(r"onoise_r\.(.+)|onoise_(r[^.]+)", name)
    if match and name != "onoise_spectrum":
        return match.group(1) or match.group(2)
    return None


def device_powers(columns, total="onoise_spectrum"):
    """Power spectrum of every device, checked against the total."""
    powers = {}
    for name, values in columns.items():
        path = contribution_path(name)
        if path is not None:
            powers[path] = powers.get(path, 0.0) + np.asarray(values, dtype=float) ** 2
    if not powers:
        raise NoiseError("no per-device noise vectors")
    whole = column(columns, total) ** 2
    summed = sum(powers.values())
    if np.any(whole <= 0) or np.max(np.abs(summed / whole - 1)) > 0.01:
        raise NoiseError("the per-device noise vectors do not add up to the total")
    return powers


def group_powers(powers, sources):
    groups = {}
    for path, power in powers.items():
        group = sources.group(path)
        groups[group] = groups.get(group, 0.0) + power
    return groups


def fit_power(frequency, power, low, high):
    """fit_spectrum on a power spectrum."""
    return fit_spectrum(frequency, np.sqrt(np.maximum(power, 0.0)), low, high)


# -----------------------------------------------------------------------------
# Direct transfers from a staircase of small steps
# -----------------------------------------------------------------------------

def read_schedule(path):
    """Rows 'source current start stop [vector]' of a staircase, in A and s."""
    try:
        lines = Path(path).read_text().splitlines()
    except OSError as error:
        raise NoiseError(f"cannot read {path}: {error.strerror}")
    schedule = []
    for line in lines:
        words = line.split()
        if not words or words[0].startswith("#"):
            continue
        if len(words) not in (4, 5):
            raise NoiseError(f"{path}: not a step row: {line!r}")
        try:
            current, start, stop = map(float, words[1:4])
        except ValueError:
            raise NoiseError(f"{path}: not a number: {line!r}")
        if not start < stop:
            raise NoiseError(f"{path}: window ends before it starts: {line!r}")
        schedule.append({"source": words[0], "current": current, "start": start, "stop": stop,
                         "vector": words[4] if len(words) == 5 else None})
    if not schedule:
        raise NoiseError(f"{path} holds no step")
    return schedule


def window_frequency(crossings, start, stop):
    """Frequency fitted to the rising crossings between start and stop."""
    inside = crossings[(crossings >= start) & (crossings <= stop)]
    if len(inside) < 4:
        raise NoiseError(f"{len(inside)} ring cycles from {start:g} to {stop:g} s, too few for a frequency")
    slope = np.polyfit(np.arange(len(inside)), inside, 1)[0]
    return 1.0 / slope


def step_transfers(columns, node, schedule):
    """Transfer of each stepped source to the ring frequency.

    Every source has one window at a positive and one at a negative current,
    and base windows (source 'base', no current) bracket them. The base is
    interpolated in time between its windows, so a slow drift of the bias
    drops out. Returns the base frequency, its drift, the mean voltage of
    every other vector over the base windows (lines) and, for each source,
    hz_per_a, hz_per_v (None without a vector) and skew, the difference of
    the two signs' slopes against the larger of them or a quarter of the
    largest transfer of the run.
    """
    time = column(columns, "time")
    wave = column(columns, node)
    first = min(row["start"] for row in schedule)
    settled = time >= first
    if not np.any(settled):
        raise NoiseError("the waveform ends before the first window")
    level = 0.5 * (np.max(wave[settled]) + np.min(wave[settled]))
    crossings = rising_crossings(time, wave, level)
    for row in schedule:
        row["frequency"] = window_frequency(crossings, row["start"], row["stop"])
        row["middle"] = 0.5 * (row["start"] + row["stop"])
        if row["vector"]:
            inside = (time >= row["start"]) & (time <= row["stop"])
            row["voltage"] = float(np.mean(column(columns, row["vector"])[inside]))

    bases = sorted((row for row in schedule if row["source"] == "base"), key=lambda row: row["middle"])
    if len(bases) < 2:
        raise NoiseError("the staircase needs a base window at each end")
    stepped = [row for row in schedule if row["source"] != "base"]
    if not stepped:
        raise NoiseError("the staircase steps no source")
    if min(row["start"] for row in stepped) < bases[0]["stop"] or \
            max(row["stop"] for row in stepped) > bases[-1]["start"]:
        raise NoiseError("the base windows do not bracket the steps")
    middles = [row["middle"] for row in bases]
    levels = [row["frequency"] for row in bases]
    drift = max(levels) - min(levels)

    # line voltages over the base windows
    lines = {}
    for name in columns:
        if name in ("time", node) or not name.startswith("v("):
            continue
        values = column(columns, name)
        lines[name[2:-1]] = float(np.mean([np.mean(values[(time >= row["start"]) & (time <= row["stop"])])
                                           for row in bases]))

    results, changes = {}, []
    for source in dict.fromkeys(row["source"] for row in stepped):
        rows = [row for row in stepped if row["source"] == source]
        up = [row for row in rows if row["current"] > 0]
        down = [row for row in rows if row["current"] < 0]
        if len(up) != 1 or len(down) != 1 or len(rows) != 2:
            raise NoiseError(f"source {source} needs one step of each sign")
        up, down = up[0], down[0]
        above = up["frequency"] - np.interp(up["middle"], middles, levels)
        below = down["frequency"] - np.interp(down["middle"], middles, levels)
        rise, fall = above / up["current"], below / down["current"]
        change = above - below
        changes.append(abs(change))
        result = {"hz_per_a": change / (up["current"] - down["current"]), "hz_per_v": None,
                  "rise": rise, "fall": fall}
        if up["vector"]:
            swing = up["voltage"] - down["voltage"]
            if swing == 0:
                raise NoiseError(f"source {source} does not move {up['vector']}")
            result["hz_per_v"] = change / swing
        results[source] = result

    if drift > MAX_DRIFT * max(changes):
        raise NoiseError(f"the base frequency drifts {drift:.4g} Hz over the staircase, against a "
                         f"largest step of {max(changes):.4g} Hz; the ring is still settling")
    largest = max(abs(result["hz_per_a"]) for result in results.values())
    for source, result in results.items():
        rise, fall = result.pop("rise"), result.pop("fall")
        result["skew"] = abs(rise - fall) / max(abs(rise), abs(fall), 0.25 * largest)
        if result["skew"] > MAX_SKEW:
            raise NoiseError(f"source {source}: slopes of {rise:.3e} and {fall:.3e} Hz/A for the two "
                             "signs, not a small-signal transfer")
    return {"frequency_hz": float(np.mean(levels)), "drift_hz": drift, "lines": lines,
            "sources": results}


# -----------------------------------------------------------------------------
# Group terms
# -----------------------------------------------------------------------------

def fit_power(frequency, power, low, high):
    """fit_spectrum on a power spectrum; a silent device gives zeros."""
    power = np.asarray(power, dtype=float)
    if not np.all(np.isfinite(power)):
        raise NoiseError("a noise spectrum holds a value that is not finite")
    if np.max(power) <= 0:
        return 0.0, 0.0
    return fit_spectrum(frequency, np.sqrt(np.maximum(power, 1e-30 * np.max(power))), low, high)


def switching_terms(frequency, points, sources, low, high):
    """White and flicker (Hz^2/Hz, Hz^3) of the devices that switch with the
    cycle, from the device powers at each bias point.

    A device's white noise is averaged over the cycle. Its flicker noise is
    slow, so it adds in amplitude over the cycle, an upper estimate since
    the sign is not kept. Devices add in power.
    """
    devices = sorted({device for powers in points for device in powers
                      if sources.group(device) == "switching"})
    if not devices:
        raise NoiseError("no switching device in the bias point spectra")
    silent = np.zeros_like(frequency)
    white = flicker = 0.0
    for device in devices:
        parts = np.array([fit_power(frequency, powers.get(device, silent), low, high)
                          for powers in points])
        white += float(np.mean(parts[:, 0]))
        flicker += float(np.mean(np.sqrt(parts[:, 1])) ** 2)
    return white, flicker


def slow_terms(columns, sources, groups, low, high):
    """White and flicker of each group in a slow-source spectrum, and the
    group power spectra."""
    frequency = column(columns, "frequency")
    powers = group_powers(device_powers(columns), sources)
    silent = np.zeros_like(frequency)
    return {group: fit_power(frequency, powers.get(group, silent), low, high) for group in groups}, powers


def known_answer(frequency, power, direct, kick, low, high):
    """Frequency noise of the known resistor by both methods, and their ratio in dB.

    power is its spectrum in the tail deck, where its current is weighted by
    the node's direct transfer, so its current noise is power / direct^2.
    The kick method weights the same current by the DC term of the node's
    own sensitivity curve. Both are compared over low to high.
    """
    inside = (frequency >= low) & (frequency <= high)
    if np.count_nonzero(inside) < 3:
        raise NoiseError(f"fewer than 3 spectrum points from {low:g} to {high:g} Hz")
    if direct == 0 or kick == 0 or np.any(power[inside] <= 0):
        raise NoiseError("the known resistor is silent in one of the methods")
    current = power / direct ** 2
    by_steps = direct ** 2 * current[inside]
    by_kicks = kick ** 2 * current[inside]
    ratio = 10 * math.log10(np.sum(by_kicks) / np.sum(by_steps))
    return float(np.mean(by_steps)), float(np.mean(by_kicks)), ratio


# -----------------------------------------------------------------------------
# Command line
# -----------------------------------------------------------------------------

def groups_figures(options):
    """Figures of the groups command, name = value."""
    if (options.steps is None) != (options.known is None):
        raise NoiseError("the known-answer check needs both --steps and --known")
    sources = read_sources(options.netlists, options.nodes.split(","))
    isf = json.loads(Path(options.isf).read_text())

    # switching devices by the kicks
    points, transfers, frequency = [], [], None
    for path in options.spectra:
        columns = read_columns(path)
        frequency = column(columns, "frequency")
        points.append(device_powers(columns))
        transfers.append(read_transfers(Path(path).with_suffix(".transfer")))
    terms = {"switching": switching_terms(frequency, points, sources, options.low, options.high)}

    # slow sources by their direct transfers
    # bias_gen and its filter together, behind the filter's low-pass
    lines, line_powers = slow_terms(read_columns(options.lines), sources, ("mirrors",),
                                    options.low, SLOW_HIGH)
    frequency_lines = column(read_columns(options.lines), "frequency")
    bias_power = sum(line_powers.get(group, np.zeros_like(frequency_lines))
                     for group in ("bias", "filter"))
    bias_white, bias_flicker, bias_corner = fit_low_pass(frequency_lines, bias_power,
                                                         options.low, SLOW_HIGH)
    lines["bias"] = (bias_white, bias_flicker)
    tail_columns = read_columns(options.tails)
    tails, tail_powers = slow_terms(tail_columns, sources, ("tails",), options.low, SLOW_HIGH)
    terms.update(lines)
    terms.update(tails)

    # known resistor by both methods
    if options.known is not None:
        label = node_label(sources.tail_nodes(sources.stages[0])[0])
        if "known" not in tail_powers:
            raise NoiseError("the known resistor is missing from the tail spectrum")
        direct = json.loads(Path(options.steps).read_text())["sources"]
        if label not in direct:
            raise NoiseError(f"the staircase has no transfer from {label}")
        kick = json.loads(Path(options.known).read_text())["isf"][0]
        direct = direct[label]["hz_per_a"]
        by_steps, by_kicks, ratio = known_answer(column(tail_columns, "frequency"), tail_powers["known"],
                                                 direct, kick, options.low, SLOW_HIGH)

    white = sum(value[0] for value in terms.values())
    flicker = sum(value[1] for value in terms.values())
    print(f"frequency_hz = {isf['frequency_hz']:.6e}")
    for group in GROUPS:
        print(f"{group}_white = {terms[group][0]:.6e}")
        print(f"{group}_flicker = {terms[group][1]:.6e}")
    print(f"bias_corner_hz = {0.0 if bias_corner is None else bias_corner:.6e}")
    print(f"white_hz2_per_hz = {white:.6e}")
    print(f"flicker_hz3 = {flicker:.6e}")
    at_1mhz = sum(value[0] + value[1] / 1e6 for group, value in terms.items() if group != "bias")
    at_1mhz += (bias_white + bias_flicker / 1e6) / (1 + (1e6 / bias_corner) ** 2 if bias_corner else 1)
    print(f"phase_noise_1mhz_dbc = {phase_noise_dbc(at_1mhz, 0.0, 1e6):.2f}")
    if options.known is not None:
        print(f"known_direct_hz_per_a = {direct:.4e}")
        print(f"known_kick_hz_per_a = {kick:.4e}")
        print(f"known_steps_hz2_per_hz = {by_steps:.4e}")
        print(f"known_kicks_hz2_per_hz = {by_kicks:.4e}")
        print(f"noise_method_db = {abs(ratio):.2f}")
    for name in sorted(transfers[0]):
        print(f"kick_{name}_hz_per_a = {np.mean([point[name] for point in transfers]):.4e}")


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

    sources = commands.add_parser("sources", help="source nodes of the ring from its netlists")
    sources.add_argument("netlists", nargs="+")
    sources.add_argument("--nodes", required=True, help="ring nodes of dco_core, comma separated")

    steps = commands.add_parser("steps", help="direct transfers from the staircase transient")
    steps.add_argument("wave")
    steps.add_argument("--schedule", required=True)
    steps.add_argument("--node", required=True, help="ring node vector timed for frequency")
    steps.add_argument("--out", required=True)

    groups = commands.add_parser("groups", help="frequency noise of each source group")
    groups.add_argument("isf")
    groups.add_argument("spectra", nargs="+", help="bias point spectra, each with its .transfer")
    groups.add_argument("--steps", help="direct transfers of the staircase, for the known answer")
    groups.add_argument("--known", help="sensitivity curve of the known resistor's node")
    groups.add_argument("--lines", required=True, help="spectrum of the weighted lines")
    groups.add_argument("--tails", required=True, help="spectrum of the weighted tail nodes")
    groups.add_argument("--netlists", required=True, nargs="+")
    groups.add_argument("--nodes", required=True)
    groups.add_argument("--low", type=float, default=1e3, help="lowest frequency of the fits")
    groups.add_argument("--high", type=float, default=200e6, help="top of the switching fit")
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
        elif options.command == "sources":
            found = read_sources(options.netlists, options.nodes.split(","))
            for line in found.lines:
                print(f"lines {found.node(line)}")
            for line in found.upstream:
                print(f"upstream {found.node(line)}")
            for node in found.tail_nodes(found.stages[0]):
                print(f"tails {node}")
            for stage in found.stages:
                print(f"stages {stage}")
            for net in found.inner:
                print(f"inner {net}")
        elif options.command == "steps":
            result = step_transfers(read_columns(options.wave), options.node,
                                    read_schedule(options.schedule))
            Path(options.out).write_text(json.dumps(result, indent=1) + "\n")
            print(f"step_frequency_hz = {result['frequency_hz']:.6e}")
            print(f"step_drift_hz = {result['drift_hz']:.4e}")
            for label, values in result["sources"].items():
                print(f"direct_{label}_hz_per_a = {values['hz_per_a']:.4e}")
                if values["hz_per_v"] is not None:
                    print(f"direct_{label}_hz_per_v = {values['hz_per_v']:.4e}")
        else:
            groups_figures(options)
    except KickGapError as error:
        # exit 3: a second kick train can be timed on this period
        print(f"ring_noise: {error}", file=sys.stderr)
        print(f"ring_period_s = {error.period:.6e}")
        return 3
    except (NoiseError, OSError, ValueError, KeyError, json.JSONDecodeError) as error:
        print(f"ring_noise: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
