#!/usr/bin/env python3
# -----------------------------------------------------------------------------
# measure.py      waveform measurements of the benches
# -----------------------------------------------------------------------------

import argparse
import sys
import warnings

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

def frequency(time, value, level=0.0, start=None, stop=None):
    """Hz, from the mean period of the rising crossings in the window."""
    start, stop = window(time, start, stop)
    rises = inside(crossings(time, value, level), start, stop)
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


def overlap(rows):
    """Percent of the band step covered by both bands, each adjacent pair."""
    result = []
    for (band, low, high), (next_band, next_low, next_high) in zip(rows, rows[1:]):
        step = (low + high) / 2 - (next_low + next_high) / 2
        if step <= 0:
            raise MeasureError(f"band {next_band} is not below band {band} in frequency")
        result.append(100.0 * (next_high - low) / step)
    return result


def wander(time, ref, dco, ratio, cycles=20, ref_level=0.9, level=0.0):
    """Peak-to-peak DCO phase against the reference, in sampler steps."""
    if cycles < 2:
        raise MeasureError("wander needs at least two reference cycles")
    ref_edges = crossings(time, ref, ref_level)
    dco_edges = crossings(time, dco, level)
    need(ref_edges, cycles, "reference rising crossings")
    counted = ref_edges[-cycles:]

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


def spur(time, value, fref, cycles=16):
    """dBc of the larger reference sideband, FFT of the last cycles."""
    if fref <= 0 or cycles < 1:
        raise MeasureError("spur needs fref > 0 and at least one cycle")
    span = cycles / fref
    begin = time[-1] - span
    if begin < time[0]:
        raise MeasureError(f"waveform is shorter than {cycles} reference periods")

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
    command.add_argument("--start", type=float)
    command.add_argument("--stop", type=float)

    command = wave_command("duty")
    command.add_argument("--column", required=True)
    command.add_argument("--level", type=float, default=0.0)
    command.add_argument("--start", type=float)
    command.add_argument("--stop", type=float)

    command = commands.add_parser("overlap")
    command.add_argument("file")

    command = wave_command("wander")
    command.add_argument("--ref", required=True)
    command.add_argument("--dco", required=True)
    command.add_argument("--dco-minus")
    command.add_argument("--ratio", type=float, required=True)
    command.add_argument("--cycles", type=int, default=20)
    command.add_argument("--ref-level", type=float, default=0.9)
    command.add_argument("--level", type=float, default=0.0)

    command = wave_command("spur")
    command.add_argument("--column", required=True)
    command.add_argument("--minus")
    command.add_argument("--fref", type=float, required=True)
    command.add_argument("--cycles", type=int, default=16)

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

    return top


def run(options):
    if options.command == "overlap":
        return overlap(read_band_table(options.file))

    wave = read_wave(options.file)
    time = wave["time"]
    if options.command == "frequency":
        value = column(wave, options.column, options.minus)
        return [frequency(time, value, options.level, options.start, options.stop)]
    if options.command == "duty":
        value = column(wave, options.column)
        return [duty(time, value, options.level, options.start, options.stop)]
    if options.command == "wander":
        ref = column(wave, options.ref)
        dco = column(wave, options.dco, options.dco_minus)
        return [wander(time, ref, dco, options.ratio, options.cycles,
                       options.ref_level, options.level)]
    if options.command == "spur":
        value = column(wave, options.column, options.minus)
        return [spur(time, value, options.fref, options.cycles)]
    if options.command == "jumps":
        ref = column(wave, options.ref)
        phase = column(wave, options.phase)
        return [jumps(time, ref, phase, options.ratio, options.skip, options.ref_level)]
    if options.command == "power":
        current = column(wave, options.current)
        return [power(time, current, options.vdd, options.start, options.stop)]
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
