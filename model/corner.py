#!/usr/bin/env python3
# -----------------------------------------------------------------------------
# corner.py       measured block data of one corner
# -----------------------------------------------------------------------------
"""Corner file of the loop model, JSON with the keys below.

    corner              name of the corner (tt, ss_hot, ff_cold)
    fref_hz             reference frequency
    bands_hz            64 rows [f(fine 0), f(fine 64), f(fine 127)], band 0 first,
                        null for a band that was not measured
    gain_hz             64 DCO gains (Hz per fine code) between fine 32 and 96
                        of each band, null exactly where bands_hz is null
    sampler_offsets_ui  8 sampler offsets, sampler 0 first: the rising
                        decision of sampler j lies at j/8 + o_j UI after tap 0
                        rises and its falling decision at j/8 + 1/2 - o_j
    retime_ui           retiming edge minus 1/2 UI (sampler code 4)
    ring_noise          frequency_hz of the measurement and groups, one entry
                        for each source group (switching, tails, mirrors,
                        bias) with its white_hz2_per_hz and flicker_hz3; the
                        one-sided frequency noise of the free ring is their
                        sum, S_f(f) = white + flicker / f
    bias_start_s        enable to bias within 1% of its final current
    dco_start_s         enable to the first full-swing ring cycle
    driver_delay_s      registered code to the ring's new frequency (code
                        drivers and DAC, half-way point of the step)

The model bench writes it with write() or the command line of this file.
Its figures need every band, while the step response of run.py needs only
the preset band, so the loop bench can measure a few bands around 800 MHz.
"""

import argparse
import json
import math
import re
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from plant import BANDS, SAMPLERS, TABLE_FINES, Detector, Oscillator, PlantError, nominal_table

KEYS = ("corner", "fref_hz", "bands_hz", "gain_hz", "sampler_offsets_ui", "retime_ui",
        "ring_noise", "bias_start_s", "dco_start_s", "driver_delay_s")
NOISE_KEYS = ("frequency_hz", "groups")
TERM_KEYS  = ("white_hz2_per_hz", "flicker_hz3")


class CornerError(Exception):
    pass


@dataclass(frozen=True)
class RingNoise:
    """Frequency noise of the free ring, the sum of its source groups.

    groups holds (name, white Hz^2/Hz, flicker Hz^3, corner Hz) for each
    group. A group behind a first-order low-pass has its corner there, and
    every other group None.
    """
    frequency_hz: float
    groups:       tuple

    @classmethod
    def single(cls, frequency, white, flicker, name="ring"):
        return cls(frequency, ((name, white, flicker, None),))

    @property
    def white_hz2_per_hz(self):
        """White terms summed, each before its own low-pass."""
        return sum(white for _, white, _, _ in self.groups)

    @property
    def flicker_hz3(self):
        """Flicker terms summed, each before its own low-pass."""
        return sum(flicker for _, _, flicker, _ in self.groups)

    @property
    def names(self):
        return [name for name, _, _, _ in self.groups]

    def group(self, name):
        """The noise of one group alone."""
        for entry in self.groups:
            if entry[0] == name:
                return RingNoise(self.frequency_hz, (entry,))
        raise KeyError(name)

    def at(self, frequency):
        """Noise scaled to another ring frequency, S_f growing as f^2."""
        scale = (frequency / self.frequency_hz) ** 2
        return RingNoise(frequency, tuple((name, white * scale, flicker * scale, corner)
                                          for name, white, flicker, corner in self.groups))

    def frequency_psd(self, offset):
        """One-sided S_f (Hz^2/Hz) at offset (Hz)."""
        offset = np.asarray(offset, dtype=float)
        total = np.zeros_like(offset)
        for _, white, flicker, corner in self.groups:
            part = white + flicker / offset
            if corner is not None:
                part = part / (1 + (offset / corner) ** 2)
            total = total + part
        return total

    def phase_noise_dbc(self, offset):
        """L(f) in dBc/Hz."""
        offset = np.asarray(offset, dtype=float)
        return 10 * np.log10(self.frequency_psd(offset) / (2 * offset ** 2))


@dataclass(frozen=True)
class Corner:
    name:           str
    fref:           float
    oscillator:     Oscillator
    gain:           np.ndarray
    offsets:        np.ndarray
    retime_ui:      float
    ring_noise:     RingNoise
    bias_start:     float
    dco_start:      float
    driver_delay:   float

    def detector(self, seed=1, counter_start=0):
        return Detector(self.offsets, self.retime_ui, 0.0, counter_start, seed)

    @property
    def start(self):
        return max(self.bias_start, self.dco_start)


# -----------------------------------------------------------------------------
# Writing
# -----------------------------------------------------------------------------

def build(name, bands_hz, gain_hz, sampler_offsets_ui, ring_noise, bias_start_s, dco_start_s,
          driver_delay_s, retime_ui=0.0, fref_hz=100e6):
    """Corner dictionary, checked by reading it back.

    A band row or gain given as None or NaN is written as null.
    """
    data = {
        "corner":             str(name),
        "fref_hz":            float(fref_hz),
        "bands_hz":           [band_row(row) for row in bands_hz],
        "gain_hz":            [None if blank(value) else float(value) for value in gain_hz],
        "sampler_offsets_ui": [float(value) for value in sampler_offsets_ui],
        "retime_ui":          float(retime_ui),
        "ring_noise":         {"frequency_hz": float(ring_noise["frequency_hz"]),
                               "groups": {str(name): {key: float(terms[key])
                                                      for key in TERM_KEYS + ("corner_hz",)
                                                      if key in terms}
                                          for name, terms in ring_noise["groups"].items()}},
        "bias_start_s":       float(bias_start_s),
        "dco_start_s":        float(dco_start_s),
        "driver_delay_s":     float(driver_delay_s),
    }
    parse(data)
    return data


def blank(value):
    return value is None or math.isnan(float(value))


def band_row(row):
    if row is None or all(blank(value) for value in row):
        return None
    return [float(value) for value in row]


def write(path, data):
    parse(data)
    Path(path).write_text(json.dumps(data, indent=1) + "\n")
    return path


def nominal(name="nominal"):
    """Nominal table at the typical corner with zero offsets, for tests."""
    table = nominal_table()
    oscillator = Oscillator(table)
    gain = [(oscillator.frequency(band, 96) - oscillator.frequency(band, 32)) / 64
            for band in range(BANDS)]
    noise = {"frequency_hz": 800e6, "groups": {
        "switching": {"white_hz2_per_hz": 100.0, "flicker_hz3": 20e6},
        "bias":      {"white_hz2_per_hz": 50.0, "flicker_hz3": 30e6}}}
    return build(name, table, gain, [0.0] * SAMPLERS, noise, 100e-9, 20e-9, 0.3e-9)


# -----------------------------------------------------------------------------
# Reading
# -----------------------------------------------------------------------------

def number(data, key, low=-math.inf, high=math.inf):
    value = data[key]
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise CornerError(f"{key} is not a number: {value!r}")
    if not low <= value <= high:
        raise CornerError(f"{key} = {value:g} outside {low:g} to {high:g}")
    return float(value)


def numbers(data, key, shape, nullable=False):
    """Array of the values under key. With nullable set, a null entry of the
    outer list (a whole row of a table) reads as NaN."""
    values = data[key]
    empty = np.zeros(shape[0], dtype=bool)
    if nullable and isinstance(values, list):
        empty = np.array([value is None for value in values], dtype=bool)
        filler = [math.nan] * shape[1] if len(shape) > 1 else math.nan
        values = [filler if value is None else value for value in values]
    try:
        array = np.array(values, dtype=float)
    except (TypeError, ValueError):
        raise CornerError(f"{key} holds something that is not a number")
    if array.shape != shape:
        raise CornerError(f"{key} has shape {array.shape}, needs {shape}")
    if not np.all(np.isfinite(array[~empty])):
        raise CornerError(f"{key} holds a value that is not finite")
    return array


def parse(data):
    if not isinstance(data, dict):
        raise CornerError("corner file is not a JSON object")
    missing = [key for key in KEYS if key not in data]
    if missing:
        raise CornerError(f"corner file lacks {', '.join(missing)}")

    try:
        oscillator = Oscillator(numbers(data, "bands_hz", (BANDS, len(TABLE_FINES)), nullable=True))
    except PlantError as error:
        raise CornerError(f"bands_hz: {error}")
    gain = numbers(data, "gain_hz", (BANDS,), nullable=True)
    stray = np.isnan(gain) == oscillator.measured
    if np.any(stray):
        band = int(np.flatnonzero(stray)[0])
        if oscillator.measured[band]:
            raise CornerError(f"gain_hz of band {band} is null, but the band was measured")
        raise CornerError(f"gain_hz of band {band} is given, but its bands_hz row is null")
    bands = oscillator.bands
    if np.any(gain[bands] <= 0):
        raise CornerError("gain_hz holds a gain that is not positive")

    # gain against the table's own slope, to catch swapped or scaled columns
    ratio = gain[bands] / oscillator.lsb(bands)
    if np.any((ratio < 0.7) | (ratio > 1.4)):
        index = int(np.flatnonzero((ratio < 0.7) | (ratio > 1.4))[0])
        raise CornerError(f"gain_hz of band {bands[index]} is {ratio[index]:.2f} times the table's slope")

    offsets = numbers(data, "sampler_offsets_ui", (SAMPLERS,))
    if np.any(np.abs(offsets) >= 0.125):
        raise CornerError("a sampler offset reaches one sampler step")

    noise = data["ring_noise"]
    if not isinstance(noise, dict) or any(key not in noise for key in NOISE_KEYS):
        raise CornerError(f"ring_noise needs {', '.join(NOISE_KEYS)}")
    groups = noise["groups"]
    if not isinstance(groups, dict) or not groups:
        raise CornerError("ring_noise holds no source group")
    terms = []
    for name, group in groups.items():
        if not re.fullmatch(r"[a-z][a-z0-9_]*", name):
            raise CornerError(f"ring_noise group name {name!r} is not a lower-case word")
        if not isinstance(group, dict) or any(key not in group for key in TERM_KEYS):
            raise CornerError(f"ring_noise group {name} needs {', '.join(TERM_KEYS)}")
        try:
            corner = number(group, "corner_hz", 1.0, 1e12) if "corner_hz" in group else None
            terms.append((name, number(group, "white_hz2_per_hz", 0.0),
                          number(group, "flicker_hz3", 0.0), corner))
        except CornerError as error:
            raise CornerError(f"ring_noise group {name}: {error}")
    ring_noise = RingNoise(number(noise, "frequency_hz", 1e6, 1e10), tuple(terms))

    name = data["corner"]
    if not isinstance(name, str) or not name:
        raise CornerError("corner name is empty")
    return Corner(name, number(data, "fref_hz", 1e6, 1e9), oscillator, gain, offsets,
                  number(data, "retime_ui", -0.5, 0.5), ring_noise,
                  number(data, "bias_start_s", 0.0, 1e-5), number(data, "dco_start_s", 0.0, 1e-5),
                  number(data, "driver_delay_s", 0.0, 5e-9))


def read(path):
    try:
        data = json.loads(Path(path).read_text())
    except OSError as error:
        raise CornerError(f"cannot read {path}: {error.strerror}")
    except json.JSONDecodeError as error:
        raise CornerError(f"{path} is not JSON: {error}")
    return parse(data)


# -----------------------------------------------------------------------------
# Command line
# -----------------------------------------------------------------------------

def table_file(path, partial=False):
    """Rows 'band f0 f64 f127 [gain]' in Hz, one band a line, # comments.

    A row without a gain takes the slope of its parabola from fine 32 to 96.
    Every band needs its row unless partial is set. A band left out comes
    back as a None row and a None gain.
    """
    rows = {}
    for number_, line in enumerate(Path(path).read_text().splitlines(), 1):
        words = line.split("#")[0].split()
        if not words:
            continue
        try:
            band, *values = int(words[0]), *map(float, words[1:])
        except ValueError:
            raise CornerError(f"{path}:{number_}: not a band row: {line!r}")
        if len(values) not in (3, 4):
            raise CornerError(f"{path}:{number_}: needs band, three frequencies and a gain")
        if not all(map(math.isfinite, values)):
            raise CornerError(f"{path}:{number_}: holds a value that is not finite")
        if not 0 <= band < BANDS:
            raise CornerError(f"{path}:{number_}: band {band} outside 0 to {BANDS - 1}")
        if band in rows:
            raise CornerError(f"{path}:{number_}: band {band} is listed twice")
        rows[band] = values
    if not rows:
        raise CornerError(f"{path}: holds no band row")
    if not partial and len(rows) != BANDS:
        raise CornerError(f"{path}: needs one row for each band 0 to {BANDS - 1}, "
                          f"or --partial for a subset")

    bands = [rows[band][:3] if band in rows else None for band in range(BANDS)]
    try:
        oscillator = Oscillator([row or [math.nan] * len(TABLE_FINES) for row in bands])
    except PlantError as error:
        raise CornerError(f"{path}: {error}")
    gains = [None] * BANDS
    for band, values in rows.items():
        gains[band] = values[3] if len(values) == 4 else \
            (oscillator.at(band, 96) - oscillator.at(band, 32)) / 64
    return bands, gains


def main(argv=None):
    parser = argparse.ArgumentParser(prog="corner.py", description="write a corner file of the loop model")
    parser.add_argument("output", help="corner file to write")
    parser.add_argument("--corner", required=True)
    parser.add_argument("--bands", required=True, metavar="FILE",
                        help="rows 'band f0 f64 f127 [gain]' in Hz")
    parser.add_argument("--offsets", required=True, type=float, nargs=SAMPLERS, metavar="UI")
    parser.add_argument("--retime", type=float, default=0.0, metavar="UI")
    parser.add_argument("--noise-frequency", required=True, type=float, metavar="HZ")
    parser.add_argument("--noise-group", required=True, action="append", nargs=3,
                        metavar=("NAME", "WHITE", "FLICKER"),
                        help="a source group's white (Hz^2/Hz) and flicker (Hz^3) terms")
    parser.add_argument("--noise-corner", action="append", nargs=2, default=[],
                        metavar=("NAME", "HZ"),
                        help="corner of the low-pass that a source group passes through")
    parser.add_argument("--bias-start", required=True, type=float, metavar="S")
    parser.add_argument("--dco-start", required=True, type=float, metavar="S")
    parser.add_argument("--driver-delay", required=True, type=float, metavar="S")
    parser.add_argument("--fref", type=float, default=100e6, metavar="HZ")
    parser.add_argument("--partial", action="store_true",
                        help="accept a bands file that lists only some bands")
    options = parser.parse_args(argv)

    try:
        bands, gains = table_file(options.bands, options.partial)
        groups = {}
        for name, white, flicker in options.noise_group:
            if name in groups:
                raise CornerError(f"noise group {name} is given twice")
            try:
                groups[name] = {"white_hz2_per_hz": float(white), "flicker_hz3": float(flicker)}
            except ValueError:
                raise CornerError(f"noise group {name}: not a number")
        for name, hertz in options.noise_corner:
            if name not in groups:
                raise CornerError(f"noise corner of {name}, which is no noise group")
            if "corner_hz" in groups[name]:
                raise CornerError(f"noise corner of {name} is given twice")
            try:
                groups[name]["corner_hz"] = float(hertz)
            except ValueError:
                raise CornerError(f"noise corner of {name}: not a number")
        noise = {"frequency_hz": options.noise_frequency, "groups": groups}
        data = build(options.corner, bands, gains, options.offsets, noise, options.bias_start,
                     options.dco_start, options.driver_delay, options.retime, options.fref)
        write(options.output, data)
    except (CornerError, OSError) as error:
        print(f"corner: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
