#!/usr/bin/env python3
# -----------------------------------------------------------------------------
# measure.py      waveform measurements of the benches
# -----------------------------------------------------------------------------

import argparse
import sys
import warnings
from pathlib import Path

import numpy as np

STEPS_PER_UI   = 8        # phase sampler steps per DCO period
POINTS_PER_REF = 1024     # spur resampling, 64 points a carrier period up to N = 16


class MeasureError(Exception):
    pass


# -----------------------------------------------------------------------------
# Waveform files
# -----------------------------------------------------------------------------

def read_wave(path):
    """Columns of an ngspice wrdata file (wr_singlescale, wr_vecnames) by name."""
    try:
        with open(path) as handle:
            lines = handle.read().splitlines()
    except OSError as error:
        raise MeasureError(f"cannot read {path}: {error.strerror}")

    if not lines or not lines[0].split():
        raise MeasureError(f"{path} has no header line")
    # SPICE names are case-insensitive and ngspice writes them in lower case
    names = lines[0].lower().split()
    if names[0] != "time":
        raise MeasureError(f"{path}: first column is {names[0]}, not time")
    if len(set(names)) != len(names):
        raise MeasureError(f"{path}: repeated column names (wr_singlescale not set?)")

    rows = []
    for number, line in enumerate(lines[1:], start=2):
        fields = line.split()
        if not fields:
            continue
        if len(fields) != len(names):
            raise MeasureError(f"{path}:{number}: {len(fields)} fields, header has {len(names)}")
        try:
            rows.append([float(field) for field in fields])
        except ValueError:
            raise MeasureError(f"{path}:{number}: not a row of numbers: {line.strip()!r}")
    if len(rows) < 2:
        raise MeasureError(f"{path} holds fewer than two time points")

    data = np.array(rows)
    wave = {name: data[:, index] for index, name in enumerate(names)}
    time = wave["time"]
    if not np.all(np.isfinite(time)):
        raise MeasureError(f"{path}: time column is not finite")
    if np.any(np.diff(time) < 0):
        raise MeasureError(f"{path}: time runs backwards")
    return wave


def column(wave, name, minus=None):
    """One column, or the difference of two, checked for NaN and Inf."""
    def pick(label):
        label = label.lower()
        if label not in wave:
            known = " ".join(key for key in wave if key != "time")
            raise MeasureError(f"no column {label} (columns: {known})")
        values = wave[label]
        if not np.all(np.isfinite(values)):
            raise MeasureError(f"column {label} holds NaN or Inf")
        return values

    values = pick(name)
    if minus is not None:
        values = values - pick(minus)
    return values


# -----------------------------------------------------------------------------
# Crossings
# -----------------------------------------------------------------------------

def crossings(time, value, level, rising=True):
    """Times where value passes level, linearly interpolated."""
    below = value < level
    if rising:
        index = np.flatnonzero(below[:-1] & ~below[1:])
    else:
        index = np.flatnonzero(~below[:-1] & below[1:])
    fraction = (level - value[index]) / (value[index + 1] - value[index])
    return time[index] + fraction * (time[index + 1] - time[index])


def schmitt_rises(time, value, level, band):
    """Rising crossings of level that follow a dip below level - band.

    A runt that turns back before it falls below level - band counts once.
    """
    if band <= 0:
        return crossings(time, value, level)
    rises = crossings(time, value, level)
    lows = crossings(time, value, level - band, rising=False)
    kept = []
    armed = -np.inf
    for low in lows:
        later = rises[rises > low]
        if len(later) and later[0] > armed:
            kept.append(later[0])
            armed = later[0]
    return np.array(kept)


def window(time, start, stop):
    start = time[0] if start is None else start
    stop = time[-1] if stop is None else stop
    if stop <= start:
        raise MeasureError(f"stop {stop:g} is not after start {start:g}")
    return start, stop


def inside(edges, start, stop):
    return edges[(edges >= start) & (edges <= stop)]


def need(edges, count, what):
    if len(edges) < count:
        raise MeasureError(f"{count} {what} needed, found {len(edges)}")


# -----------------------------------------------------------------------------
# Measurements
# -----------------------------------------------------------------------------

def frequency(time, value, level=0.0, start=None, stop=None, hysteresis=0.0, span=False):
    """Hz, from the mean period of the rising crossings in the window; with
    hysteresis, a crossing counts only after a dip below level - hysteresis.

    With span, the cycles are counted from start to stop, the phase at each
    end interpolated between its crossings, so that a period modulated
    within the window counts in full when the window holds whole periods of
    the modulation.
    """
    start, stop = window(time, start, stop)
    rises = schmitt_rises(time, value, level, hysteresis)
    if span:
        if not (len(rises) and rises[0] < start and rises[-1] > stop):
            raise MeasureError("the window does not lie between two rising crossings at each end")
        count = np.arange(len(rises), dtype=float)
        return float((np.interp(stop, rises, count) - np.interp(start, rises, count)) / (stop - start))
    rises = inside(rises, start, stop)
    need(rises, 2, "rising crossings")
    return (len(rises) - 1) / (rises[-1] - rises[0])


def duty(time, value, level=0.0, start=None, stop=None):
    """Percent high time, mean over the whole periods in the window."""
    start, stop = window(time, start, stop)
    rises = inside(crossings(time, value, level), start, stop)
    falls = inside(crossings(time, value, level, rising=False), start, stop)
    need(rises, 2, "rising crossings")

    # Crossings of one signal alternate, so one fall lies in every period
    index = np.searchsorted(falls, rises[:-1], side="right")
    if np.any(index >= len(falls)):
        raise MeasureError("a period without a falling crossing")
    fall = falls[index]
    if np.any(fall > rises[1:]):
        raise MeasureError("a period without a falling crossing")
    high = fall - rises[:-1]
    period = np.diff(rises)
    return 100.0 * np.mean(high / period)


def read_band_table(path):
    try:
        with open(path) as handle:
            lines = handle.read().splitlines()
    except OSError as error:
        raise MeasureError(f"cannot read {path}: {error.strerror}")

    rows = []
    for number, line in enumerate(lines, start=1):
        fields = line.split()
        if not fields or fields[0].startswith("#"):
            continue
        try:
            band, low, high = (float(field) for field in fields)
        except ValueError:
            raise MeasureError(f"{path}:{number}: expected 'band f_fine0_mhz f_fine127_mhz': {line.strip()!r}")
        if not np.all(np.isfinite([band, low, high])) or band != int(band):
            raise MeasureError(f"{path}:{number}: not a band and two frequencies: {line.strip()!r}")
        if high <= low:
            raise MeasureError(f"{path}:{number}: fine code 127 is not above fine code 0")
        rows.append((int(band), low, high))
    if len(rows) < 2:
        raise MeasureError(f"{path} holds fewer than two bands")
    return rows


def read_history_table(path, bands):
    """Rows 'band ramp below above high' in Hz, one for every band.

    '-' stands for a history that does not exist: below at band 0 and above
    at the last band.
    """
    try:
        with open(path) as handle:
            lines = handle.read().splitlines()
    except OSError as error:
        raise MeasureError(f"cannot read {path}: {error.strerror}")

    rows = {}
    for number, line in enumerate(lines, start=1):
        fields = line.split()
        if not fields or fields[0].startswith("#"):
            continue
        where = f"{path}:{number}"
        if len(fields) != 5:
            raise MeasureError(f"{where}: expected 'band ramp below above high': {line.strip()!r}")
        try:
            band = int(fields[0])
            values = [None if field == "-" else float(field) for field in fields[1:]]
        except ValueError:
            raise MeasureError(f"{where}: not a band and four frequencies: {line.strip()!r}")
        if not 0 <= band < bands:
            raise MeasureError(f"{where}: band {band} outside 0 to {bands - 1}")
        if band in rows:
            raise MeasureError(f"{where}: band {band} given twice")
        ramp, below, above, high = values
        if ramp is None or high is None:
            raise MeasureError(f"{where}: band {band} lacks its ramp or gain frequency")
        if (below is None) != (band == 0) or (above is None) != (band == bands - 1):
            raise MeasureError(f"{where}: band {band} lacks a history, or has one that cannot exist")
        present = [value for value in values if value is not None]
        if not all(np.isfinite(value) and value > 0 for value in present):
            raise MeasureError(f"{where}: frequencies must be positive: {line.strip()!r}")
        rows[band] = values

    missing = sorted(set(range(bands)) - set(rows))
    if missing:
        raise MeasureError(f"{path}: no row for band {missing[0]} ({len(missing)} missing)")
    return rows


def history(rows, codes):
    """Worst spread of a band over its histories in fine LSBs, that band,
    and its fine gain in Hz a code.

    The gain of each band is the step from its ramp frequency to the
    frequency codes higher, in the same run.
    """
    if codes <= 0:
        raise MeasureError(f"code step {codes} is not positive")
    worst = None
    for band in sorted(rows):
        ramp, below, above, high = rows[band]
        gain = (high - ramp) / codes
        if gain <= 0:
            raise MeasureError(f"band {band}: the frequency falls with the fine code")
        present = [value for value in (ramp, below, above) if value is not None]
        spread = (max(present) - min(present)) / gain
        if worst is None or spread > worst[0]:
            worst = (spread, band, gain)
    return list(worst)


def overlap(rows):
    """Percent of the band step covered by both bands, each adjacent pair."""
    result = []
    for (band, low, high), (next_band, next_low, next_high) in zip(rows, rows[1:]):
        step = (low + high) / 2 - (next_low + next_high) / 2
        if step <= 0:
            raise MeasureError(f"band {next_band} is not below band {band} in frequency")
        result.append(100.0 * (next_high - low) / step)
    return result


def wander(time, ref, dco, ratio, cycles=20, ref_level=0.9, level=0.0, start=None, stop=None):
    """Peak-to-peak DCO phase against the reference, in sampler steps.

    The last cycles reference edges up to stop are counted, and none may lie
    before start.
    """
    if cycles < 2:
        raise MeasureError("wander needs at least two reference cycles")
    ref_edges = crossings(time, ref, ref_level)
    if stop is not None:
        ref_edges = ref_edges[ref_edges <= stop]
    dco_edges = crossings(time, dco, level)
    need(ref_edges, cycles, "reference rising crossings")
    counted = ref_edges[-cycles:]
    if start is not None and counted[0] < start:
        raise MeasureError(f"the last {cycles} reference edges begin at {counted[0]:g}, before {start:g}")

    # DCO phase in UI, counted from the first DCO crossing in the file
    last = np.searchsorted(dco_edges, counted, side="right") - 1
    if last[0] < 0:
        raise MeasureError("no DCO crossing before the first counted reference edge")
    if last[-1] + 1 >= len(dco_edges):
        raise MeasureError("no DCO crossing after the last reference edge")
    fraction = (counted - dco_edges[last]) / (dco_edges[last + 1] - dco_edges[last])
    theta = last + fraction

    deviation = theta - ratio * np.arange(cycles)
    return STEPS_PER_UI * np.ptp(deviation)


def spur(time, value, fref, cycles=16, start=None, stop=None):
    """dBc of the larger reference sideband, FFT of the cycles that end at stop
    (the end of the file unless given), none before start."""
    if fref <= 0 or cycles < 1:
        raise MeasureError("spur needs fref > 0 and at least one cycle")
    span = cycles / fref
    end = time[-1] if stop is None else stop
    if end > time[-1]:
        raise MeasureError(f"spur window ends at {end:g}, after the waveform")
    begin = end - span
    if begin < time[0]:
        raise MeasureError(f"waveform is shorter than {cycles} reference periods")
    if start is not None and begin < start:
        raise MeasureError(f"the last {cycles} reference periods begin at {begin:g}, before {start:g}")

    # Rectangular window, so the span must hold whole carrier periods (lock)
    count = cycles * POINTS_PER_REF
    grid = begin + np.arange(count) * (span / count)
    amplitude = np.abs(np.fft.rfft(np.interp(grid, time, value)))
    amplitude[0] = 0.0

    carrier = int(np.argmax(amplitude))
    if carrier % cycles != 0 or carrier < 2 * cycles:
        raise MeasureError(f"largest line at {carrier * fref / cycles:.6g} Hz is not a "
                           f"multiple of the reference (carrier not locked)")
    if carrier + cycles >= len(amplitude):
        raise MeasureError("upper reference sideband beyond the resampled band")
    side = max(amplitude[carrier - cycles], amplitude[carrier + cycles])
    if side <= 0:
        raise MeasureError("reference sidebands are exactly zero")
    return 20.0 * np.log10(side / amplitude[carrier])


def peak(time, ref, value, start=None, stop=None, ref_level=0.9):
    """Largest magnitude of value read at the reference rising edges in the window."""
    edges = crossings(time, ref, ref_level)
    first, last = window(time, start, stop)
    edges = inside(edges, first, last)
    need(edges, 1, "reference rising crossings in the window")
    return float(np.max(np.abs(np.interp(edges, time, value))))


def jumps(time, ref, phase, ratio, skip=4, ref_level=0.9, modulus=32.0):
    """Whole-cycle jumps of a total phase word read at each reference edge."""
    edges = crossings(time, ref, ref_level)
    need(edges, skip + 2, "reference rising crossings")
    words = np.interp(edges[skip:], time, phase)
    step = np.diff(words) - ratio
    error = (step + modulus / 2) % modulus - modulus / 2
    return int(np.count_nonzero(np.abs(error) >= 0.5))


def power(time, current, vdd, start=None, stop=None):
    """mW, vdd times the mean current delivered by the supply."""
    start, stop = window(time, start, stop)
    if start < time[0] or stop > time[-1]:
        raise MeasureError(f"window {start:g} to {stop:g} is outside the data "
                           f"{time[0]:g} to {time[-1]:g}")
    if vdd <= 0:
        raise MeasureError(f"supply {vdd:g} V is not positive")

    middle = (time > start) & (time < stop)
    t = np.concatenate(([start], time[middle], [stop]))
    i = np.concatenate(([np.interp(start, time, current)], current[middle],
                        [np.interp(stop, time, current)]))
    delivered = -np.sum(0.5 * (i[1:] + i[:-1]) * np.diff(t)) / (stop - start)
    if delivered <= 0:
        raise MeasureError(f"mean supply current {delivered:g} A is not delivered "
                           f"by the source (sign of i(Vsource)?)")
    return 1e3 * vdd * delivered


def mean(time, value, start=None, stop=None):
    """Time average of value over the window."""
    start, stop = window(time, start, stop)
    if start < time[0] or stop > time[-1]:
        raise MeasureError(f"window {start:g} to {stop:g} is outside the data")
    middle = (time > start) & (time < stop)
    t = np.concatenate(([start], time[middle], [stop]))
    v = np.concatenate(([np.interp(start, time, value)], value[middle], [np.interp(stop, time, value)]))
    return float(np.sum(0.5 * (v[1:] + v[:-1]) * np.diff(t)) / (stop - start))


def frequencies(time, value, windows, level=0.0, span=False):
    """Hz in each (start, stop) window, in the order given."""
    return [frequency(time, value, level, start, stop, span=span) for start, stop in windows]


def settle(time, value, after, tolerance, stop=None):
    """Seconds from after until value stays within tolerance of its final value.

    The final value is the mean of the last tenth of the data up to stop;
    tolerance is a share of it.
    """
    if tolerance <= 0:
        raise MeasureError("tolerance must be positive")
    stop = time[-1] if stop is None else stop
    if not time[0] <= after < stop <= time[-1]:
        raise MeasureError(f"{after:g} to {stop:g} is not a window of the data")
    chosen = time <= stop
    time, value = time[chosen], value[chosen]
    final = np.mean(value[time >= stop - 0.1 * (stop - after)])
    if final == 0:
        raise MeasureError("final value is zero, so a relative tolerance means nothing")
    outside = np.flatnonzero((time >= after) & (np.abs(value - final) > tolerance * abs(final)))
    if len(outside) and outside[-1] == len(time) - 1:
        raise MeasureError("value has not settled by the end of the window")
    if not len(outside):
        return 0.0
    return time[outside[-1] + 1] - after


def start_up(time, value, after, share=0.9, level=0.0, stop=None):
    """Seconds from after to the rising crossing that opens the first full-swing cycle.

    A cycle is full-swing when its peak-to-peak reaches share of the median
    of the last five cycles before stop, so that a later code with another
    swing does not set the mark.
    """
    rises = crossings(time, value, level)
    rises = rises[(rises >= after) & (rises <= (time[-1] if stop is None else stop))]
    need(rises, 7, "rising crossings after the start")
    swings = np.array([np.ptp(value[(time >= first) & (time <= last)])
                       for first, last in zip(rises[:-1], rises[1:])])
    final = np.median(swings[-5:])
    full = np.flatnonzero(swings >= share * final)
    return rises[full[0]] - after


def step_delay(time, value, at, before, after, level=0.0):
    """Seconds from at to where the phase lines before and after a frequency step meet.

    Each line is fitted to the rising crossings in its window, numbered
    through, so a step that takes effect later gives a larger delay.
    """
    rises = crossings(time, value, level)
    lines = []
    for first, last in (before, after):
        chosen = (rises >= first) & (rises <= last)
        if np.count_nonzero(chosen) < 4:
            raise MeasureError(f"fewer than four rising crossings from {first:g} to {last:g}")
        slope, intercept = np.polyfit(rises[chosen], np.flatnonzero(chosen), 1)
        lines.append((slope, intercept))
    (f_before, n_before), (f_after, n_after) = lines
    if abs(f_after / f_before - 1) < 1e-3:
        raise MeasureError("frequencies before and after the step are equal")
    return (n_before - n_after) / (f_after - f_before) - at


def read_settling_schedule(path):
    """Points 'point BAND FINE START STOP' and one 'release' row of the
    windows before and after the bypass opens, in s."""
    try:
        with open(path) as handle:
            lines = handle.read().splitlines()
    except OSError as error:
        raise MeasureError(f"cannot read {path}: {error.strerror}")
    points, release = [], None
    for number, line in enumerate(lines, start=1):
        words = line.split()
        if not words or words[0].startswith("#"):
            continue
        where = f"{path}:{number}"
        try:
            if words[0] == "point" and len(words) == 5:
                band, fine = int(words[1]), int(words[2])
                start, stop = float(words[3]), float(words[4])
                if not start < stop:
                    raise MeasureError(f"{where}: window ends before it starts")
                points.append((band, fine, start, stop))
                continue
            if words[0] == "release" and len(words) == 5 and release is None:
                release = [float(word) for word in words[1:]]
                continue
        except ValueError:
            raise MeasureError(f"{where}: not a number: {line.strip()!r}")
        raise MeasureError(f"{where}: not a schedule row: {line.strip()!r}")
    if len(points) < 2:
        raise MeasureError(f"{path}: a step needs two points")
    if release is None:
        raise MeasureError(f"{path}: no release row")
    return points, release


def fine_lsbs(points, hertz):
    """Hz a fine code of every band, from its lowest and highest fine codes."""
    codes = {}
    for (band, fine, _, _), value in zip(points, hertz):
        codes.setdefault(band, {}).setdefault(fine, []).append(value)
    lsbs = {}
    for band, fines in codes.items():
        low, high = min(fines), max(fines)
        if low == high:
            raise MeasureError(f"band {band} has one fine code, so no fine LSB")
        lsb = (np.mean(fines[high]) - np.mean(fines[low])) / (high - low)
        if lsb <= 0:
            raise MeasureError(f"band {band}: the frequency falls with the fine code")
        lsbs[band] = lsb
    return lsbs


def settling(closed, settled, points, release):
    """Step error and bypass release in fine LSBs.

    closed and settled are (time, value) of the same schedule with the
    filter closed and with its bypass kept on. Each point after the first
    follows a code step, and its error is the closed deck's frequency less
    the settled deck's in the same window, in fine LSBs of its band from the
    settled deck. Returns the error of largest magnitude, the step it
    follows (1 for the first step) and the closed deck's frequency change
    across the release windows in LSBs of the first point's band.
    """
    windows = [(start, stop) for _, _, start, stop in points]
    closed_hz = frequencies(*closed, windows)
    settled_hz = frequencies(*settled, windows)
    lsbs = fine_lsbs(points, settled_hz)
    errors = [(closed_hz[index] - settled_hz[index]) / lsbs[points[index][0]]
              for index in range(1, len(points))]
    worst = int(np.argmax(np.abs(errors)))
    before, after = frequencies(*closed, [release[:2], release[2:]])
    return [errors[worst], worst + 1, (after - before) / lsbs[points[0][0]]]


def offsets(time, taps, start=None, stop=None, level=0.0):
    """Sampler offsets in UI from eight tap waveforms, sampler 0 first.

    Sampler j compares tap j with tap j+4. Its decision is high for the share
    1/2 - 2 o_j of each period, so o_j is half the shortfall of that high time.
    """
    if len(taps) != 8:
        raise MeasureError(f"eight taps needed, got {len(taps)}")
    result = []
    for j in range(8):
        difference = taps[j] - taps[(j + 4) % 8]
        first, last = window(time, start, stop)
        rises = inside(crossings(time, difference, level), first, last)
        falls = inside(crossings(time, difference, level, rising=False), first, last)
        need(rises, 3, f"rising crossings of sampler {j}")
        index = np.searchsorted(falls, rises[:-1])
        if np.any(index >= len(falls)) or np.any(falls[np.minimum(index, len(falls) - 1)] > rises[1:]):
            raise MeasureError(f"sampler {j}: a period without a falling crossing")
        high = (falls[index] - rises[:-1]) / np.diff(rises)
        result.append(float(np.mean(0.5 - high) / 2))
    return result


def threshold(time, clock, value, output, clock_level, output_level):
    """Input at the middle of the band where the clocked decisions turn.

    The decision of each clock rising edge is read just before the next one.
    Near the threshold a sampler can decide either way on the same input, so
    the band runs from the lowest input decided high to the highest input
    decided low, and it must be narrower than a tenth of the input's span.
    """
    edges = crossings(time, clock, clock_level)
    need(edges, 4, "clock rising crossings")
    inputs = np.interp(edges[:-1], time, value)
    decisions = np.interp(edges[1:] - 0.02 * np.diff(edges), time, output) > output_level
    if np.all(decisions) or not np.any(decisions):
        raise MeasureError("the decision never turns over the input's span")
    low, high = np.min(inputs[decisions]), np.max(inputs[~decisions])
    if abs(high - low) > 0.1 * np.ptp(inputs):
        raise MeasureError(f"decisions turn over {abs(high - low):g} of an input span of {np.ptp(inputs):g}")
    return float((low + high) / 2)


# -----------------------------------------------------------------------------
# Locked loop
# -----------------------------------------------------------------------------

def locked(time, ref, lock, gear, minimum=20, ref_level=0.9, level=0.5):
    """Reference cycles at the end of the run with lock and the tracking gear.

    Lock and gear are read at every reference rising edge. Returns the number
    of trailing edges at which both are high, and the first and last of them.
    """
    edges = crossings(time, ref, ref_level)
    need(edges, 2, "reference rising crossings")
    held = (np.interp(edges, time, lock) > level) & (np.interp(edges, time, gear) > level)
    lost = np.flatnonzero(~held)
    first = lost[-1] + 1 if len(lost) else 0
    count = len(edges) - first
    if count < minimum:
        raise MeasureError(f"{count} reference cycles end the run locked in the tracking gear, "
                           f"{minimum} needed")
    return [count, edges[first], edges[-1]]


def before_lock(time, ref, value, lock, ref_level=0.9, level=0.5):
    """Largest magnitude of value at the reference rising edges before lock first rises.

    Returns that peak and the first edge at which lock reads high.
    """
    edges = crossings(time, ref, ref_level)
    need(edges, 2, "reference rising crossings")
    held = np.interp(edges, time, lock) > level
    if not np.any(held):
        raise MeasureError(f"lock never rises over {len(edges)} reference edges")
    first = int(np.argmax(held))
    if first == 0:
        raise MeasureError("lock is already high at the first reference edge")
    return [float(np.max(np.abs(np.interp(edges[:first], time, value)))), edges[first]]


def per_cycle(time, ref, value, ref_level=0.9, later=0.0):
    """Value at every reference rising edge, or later by a fixed time."""
    edges = crossings(time, ref, ref_level) + later
    edges = edges[edges <= time[-1]]
    need(edges, 1, "reference rising crossings")
    return edges, np.interp(edges, time, value)


def code(time, ref, bits, start=None, stop=None, ref_level=0.9, level=0.9):
    """Mean code of the bit columns (LSB first) over the reference edges in the window."""
    edges = crossings(time, ref, ref_level)
    first, last = window(time, start, stop)
    edges = inside(edges, first, last)
    need(edges, 1, "reference rising crossings in the window")
    values = sum((np.interp(edges, time, bit) > level).astype(int) << j for j, bit in enumerate(bits))
    return float(np.mean(values))


def sampler_code(time, ref, bits, start=None, stop=None, ref_level=0.9, level=0.9):
    """Most frequent sampler code over the reference falling edges in the window.

    The logic registers the samplers' word on the FREF falling edge, and its
    code is the index of the word's one falling end (bit j high, bit j + 1
    low). Returns the code and the number of edges at which it was read. A
    word without exactly one falling end fails.
    """
    if len(bits) != 8:
        raise MeasureError(f"8 sampler columns needed, {len(bits)} given")
    edges = crossings(time, ref, ref_level, rising=False)
    first, last = window(time, start, stop)
    edges = inside(edges, first, last)
    need(edges, 1, "reference falling crossings in the window")
    high = np.array([np.interp(edges, time, bit) > level for bit in bits])
    marks = high & ~np.roll(high, -1, axis=0)
    for edge, column in zip(edges, marks.T):
        if np.count_nonzero(column) != 1:
            word = "".join("1" if bit else "0" for bit in high[:, np.searchsorted(edges, edge)][::-1])
            raise MeasureError(f"sampler word {word} at {edge:g} s has no single falling end")
    codes = np.argmax(marks, axis=0)
    counts = np.bincount(codes, minlength=8)
    return [int(np.argmax(counts)), int(np.max(counts))]


def read_response(path):
    """Cycle and phi_E (1/16 UI) columns of a model step-response file."""
    try:
        lines = Path(path).read_text().splitlines()
    except OSError as error:
        raise MeasureError(f"cannot read {path}: {error.strerror}")
    rows = []
    for number, line in enumerate(lines, start=1):
        fields = line.split("#")[0].split()
        if not fields:
            continue
        try:
            cycle, phi = int(fields[0]), float(fields[2])
        except (ValueError, IndexError):
            raise MeasureError(f"{path}:{number}: not a step-response row: {line.strip()!r}")
        if cycle != len(rows):
            raise MeasureError(f"{path}:{number}: cycle {cycle} out of order")
        rows.append(phi)
    if not rows:
        raise MeasureError(f"{path} holds no cycles")
    return np.array(rows)


def model_error(measured, model, step, cycles=20, before=4):
    """Largest |measured - model| response over the cycles from the step, in
    percent of the step (phi_E units, signed).

    Each run's step is its first cycle whose phi_E moves from the cycle before
    by at least half the step, in the step's direction, and its response is
    its phi_E less the mean of the before cycles ahead of that, so that a
    steady offset of either run does not count.
    """
    if step == 0:
        raise MeasureError("the step is zero")

    def response(values, what):
        values = np.asarray(values, dtype=float)
        jumps = np.flatnonzero(np.diff(values) * np.sign(step) >= abs(step) / 2) + 1
        if not len(jumps):
            raise MeasureError(f"{what} phase error never moves by half the step of {step:g}")
        first = jumps[0]
        if first < before:
            raise MeasureError(f"{what} step at cycle {first}, fewer than {before} cycles before it")
        return values[first:] - np.mean(values[first - before:first])

    model = response(model, "model")
    measured = response(measured, "transistor")
    if len(model) < cycles or len(measured) < cycles:
        raise MeasureError(f"{cycles} cycles from the step needed, model has {len(model)}, "
                           f"transistors {len(measured)}")
    return 100.0 * float(np.max(np.abs(measured[:cycles] - model[:cycles]))) / abs(step)


# -----------------------------------------------------------------------------
# Command line
# -----------------------------------------------------------------------------

def parser():
    top = argparse.ArgumentParser(prog="measure.py", description="waveform measurements")
    commands = top.add_subparsers(dest="command", required=True)

    def wave_command(name):
        command = commands.add_parser(name)
        command.add_argument("file")
        return command

    command = wave_command("frequency")
    command.add_argument("--column", required=True)
    command.add_argument("--minus")
    command.add_argument("--level", type=float, default=0.0)
    command.add_argument("--hysteresis", type=float, default=0.0)
    command.add_argument("--span", action="store_true")
    command.add_argument("--start", type=float)
    command.add_argument("--stop", type=float)
    command.add_argument("--window", type=float, nargs=2, action="append", metavar=("START", "STOP"))

    command = wave_command("duty")
    command.add_argument("--column", required=True)
    command.add_argument("--level", type=float, default=0.0)
    command.add_argument("--start", type=float)
    command.add_argument("--stop", type=float)

    command = commands.add_parser("overlap")
    command.add_argument("file")

    command = commands.add_parser("history")
    command.add_argument("file")
    command.add_argument("--bands", type=int, required=True)
    command.add_argument("--codes", type=float, required=True)

    command = wave_command("wander")
    command.add_argument("--ref", required=True)
    command.add_argument("--dco", required=True)
    command.add_argument("--dco-minus")
    command.add_argument("--ratio", type=float, required=True)
    command.add_argument("--cycles", type=int, default=20)
    command.add_argument("--ref-level", type=float, default=0.9)
    command.add_argument("--level", type=float, default=0.0)
    command.add_argument("--start", type=float)
    command.add_argument("--stop", type=float)

    command = wave_command("spur")
    command.add_argument("--column", required=True)
    command.add_argument("--minus")
    command.add_argument("--fref", type=float, required=True)
    command.add_argument("--cycles", type=int, default=16)
    command.add_argument("--start", type=float)
    command.add_argument("--stop", type=float)

    command = wave_command("peak")
    command.add_argument("--ref", required=True)
    command.add_argument("--column", required=True)
    command.add_argument("--start", type=float)
    command.add_argument("--stop", type=float)
    command.add_argument("--ref-level", type=float, default=0.9)

    command = wave_command("jumps")
    command.add_argument("--ref", required=True)
    command.add_argument("--phase", required=True)
    command.add_argument("--ratio", type=float, required=True)
    command.add_argument("--skip", type=int, default=4)
    command.add_argument("--ref-level", type=float, default=0.9)

    command = wave_command("power")
    command.add_argument("--current", required=True)
    command.add_argument("--vdd", type=float, required=True)
    command.add_argument("--start", type=float)
    command.add_argument("--stop", type=float)

    command = wave_command("mean")
    command.add_argument("--column", required=True)
    command.add_argument("--start", type=float)
    command.add_argument("--stop", type=float)

    command = wave_command("settle")
    command.add_argument("--column", required=True)
    command.add_argument("--after", type=float, required=True)
    command.add_argument("--tolerance", type=float, default=0.01)
    command.add_argument("--stop", type=float)

    command = wave_command("start")
    command.add_argument("--column", required=True)
    command.add_argument("--minus")
    command.add_argument("--after", type=float, required=True)
    command.add_argument("--share", type=float, default=0.9)
    command.add_argument("--stop", type=float)

    command = wave_command("delay")
    command.add_argument("--column", required=True)
    command.add_argument("--minus")
    command.add_argument("--at", type=float, required=True)
    command.add_argument("--before", type=float, nargs=2, required=True, metavar=("START", "STOP"))
    command.add_argument("--after", type=float, nargs=2, required=True, metavar=("START", "STOP"))

    command = wave_command("settling")
    command.add_argument("settled")
    command.add_argument("--column", required=True)
    command.add_argument("--minus")
    command.add_argument("--schedule", required=True)

    command = wave_command("offsets")
    command.add_argument("--taps", nargs=8, required=True)
    command.add_argument("--start", type=float)
    command.add_argument("--stop", type=float)
    command.add_argument("--level", type=float, default=0.0)

    command = wave_command("threshold")
    command.add_argument("--clock", required=True)
    command.add_argument("--column", required=True)
    command.add_argument("--minus")
    command.add_argument("--output", required=True)
    command.add_argument("--clock-level", type=float, default=0.9)
    command.add_argument("--output-level", type=float, default=0.9)

    command = wave_command("locked")
    command.add_argument("--ref", required=True)
    command.add_argument("--lock", required=True)
    command.add_argument("--gear", required=True)
    command.add_argument("--cycles", type=int, default=20)
    command.add_argument("--ref-level", type=float, default=0.9)
    command.add_argument("--level", type=float, default=0.5)

    command = wave_command("before-lock")
    command.add_argument("--ref", required=True)
    command.add_argument("--column", required=True)
    command.add_argument("--lock", required=True)
    command.add_argument("--ref-level", type=float, default=0.9)
    command.add_argument("--level", type=float, default=0.5)

    for name in ("code", "sampler-code"):
        command = wave_command(name)
        command.add_argument("--ref", required=True)
        command.add_argument("--bits", nargs="+", required=True)
        command.add_argument("--start", type=float)
        command.add_argument("--stop", type=float)
        command.add_argument("--ref-level", type=float, default=0.9)
        command.add_argument("--level", type=float, default=0.9)

    command = wave_command("model-error")
    command.add_argument("--ref", required=True)
    command.add_argument("--phase", required=True)
    command.add_argument("--model", required=True)
    command.add_argument("--step", type=float, required=True)
    command.add_argument("--cycles", type=int, default=20)
    command.add_argument("--before", type=int, default=4)
    command.add_argument("--ref-level", type=float, default=0.9)
    command.add_argument("--later", type=float, default=0.0)

    return top


def run(options):
    if options.command == "overlap":
        return overlap(read_band_table(options.file))
    if options.command == "history":
        return history(read_history_table(options.file, options.bands), options.codes)

    wave = read_wave(options.file)
    time = wave["time"]
    if options.command == "frequency":
        value = column(wave, options.column, options.minus)
        if options.window:
            if options.start is not None or options.stop is not None:
                raise MeasureError("give either --window or --start and --stop")
            return frequencies(time, value, options.window, options.level, options.span)
        return [frequency(time, value, options.level, options.start, options.stop,
                          options.hysteresis, options.span)]
    if options.command == "duty":
        value = column(wave, options.column)
        return [duty(time, value, options.level, options.start, options.stop)]
    if options.command == "wander":
        ref = column(wave, options.ref)
        dco = column(wave, options.dco, options.dco_minus)
        return [wander(time, ref, dco, options.ratio, options.cycles,
                       options.ref_level, options.level, options.start, options.stop)]
    if options.command == "spur":
        value = column(wave, options.column, options.minus)
        return [spur(time, value, options.fref, options.cycles, options.start, options.stop)]
    if options.command == "peak":
        return [peak(time, column(wave, options.ref), column(wave, options.column), options.start,
                     options.stop, options.ref_level)]
    if options.command == "jumps":
        ref = column(wave, options.ref)
        phase = column(wave, options.phase)
        return [jumps(time, ref, phase, options.ratio, options.skip, options.ref_level)]
    if options.command == "power":
        current = column(wave, options.current)
        return [power(time, current, options.vdd, options.start, options.stop)]
    if options.command == "mean":
        return [mean(time, column(wave, options.column), options.start, options.stop)]
    if options.command == "settle":
        return [settle(time, column(wave, options.column), options.after, options.tolerance,
                       options.stop)]
    if options.command == "start":
        value = column(wave, options.column, options.minus)
        return [start_up(time, value, options.after, options.share, stop=options.stop)]
    if options.command == "delay":
        value = column(wave, options.column, options.minus)
        return [step_delay(time, value, options.at, options.before, options.after)]
    if options.command == "settling":
        points, release = read_settling_schedule(options.schedule)
        other = read_wave(options.settled)
        return settling((time, column(wave, options.column, options.minus)),
                        (other["time"], column(other, options.column, options.minus)),
                        points, release)
    if options.command == "offsets":
        taps = [column(wave, name) for name in options.taps]
        return offsets(time, taps, options.start, options.stop, options.level)
    if options.command == "threshold":
        return [threshold(time, column(wave, options.clock), column(wave, options.column, options.minus),
                          column(wave, options.output), options.clock_level, options.output_level)]
    if options.command == "locked":
        return locked(time, column(wave, options.ref), column(wave, options.lock),
                      column(wave, options.gear), options.cycles, options.ref_level, options.level)
    if options.command == "before-lock":
        return before_lock(time, column(wave, options.ref), column(wave, options.column),
                           column(wave, options.lock), options.ref_level, options.level)
    if options.command == "code":
        bits = [column(wave, name) for name in options.bits]
        return [code(time, column(wave, options.ref), bits, options.start, options.stop,
                     options.ref_level, options.level)]
    if options.command == "sampler-code":
        bits = [column(wave, name) for name in options.bits]
        return sampler_code(time, column(wave, options.ref), bits, options.start, options.stop,
                            options.ref_level, options.level)
    if options.command == "model-error":
        _, measured = per_cycle(time, column(wave, options.ref), column(wave, options.phase),
                                options.ref_level, options.later)
        return [model_error(measured, read_response(options.model), options.step, options.cycles,
                            options.before)]
    raise MeasureError(f"unknown command {options.command}")


def main(argv=None):
    options = parser().parse_args(argv)

    # Any floating-point fault or warning is a failed measurement, and stderr
    # must stay empty on success because the Tcl benches read it with stdout.
    try:
        with warnings.catch_warnings(), np.errstate(all="raise", under="ignore"):
            warnings.simplefilter("error")
            values = run(options)
        for value in values:
            if not np.isfinite(value):
                raise MeasureError(f"result {value} is not finite")
    except (MeasureError, ArithmeticError, Warning) as error:
        print(f"measure {options.command}: {error}", file=sys.stderr)
        return 1

    for value in values:
        print(f"{value:.9g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
