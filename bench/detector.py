#!/usr/bin/env python3
# -----------------------------------------------------------------------------
# detector.py     edge counter and retiming measurements
# -----------------------------------------------------------------------------

import argparse
import sys
import warnings
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
from measure import MeasureError, column, crossings, jumps, read_wave  # noqa: E402

SAMPLERS = 8
COUNT_BITS = 5


# -----------------------------------------------------------------------------
# Edge counter
# -----------------------------------------------------------------------------

def words(time, moments, bits, level):
    """Binary word of the bit columns at each moment, bit 0 first."""
    value = np.zeros(len(moments), dtype=int)
    for index, bit in enumerate(bits):
        value += (np.interp(moments, time, bit) > level).astype(int) << index
    return value


def count(time, clock, sample, bits, level, start=None, minimum=64):
    """Counter steps between retiming edges, their misses and the settle time.

    The count is read at every rising crossing of sample after start. Each
    reading must be one above the one before, modulo 2 ** len(bits). The
    settle time is the latest bit crossing after a rising clock crossing, in
    clock periods.
    """
    if not bits:
        raise MeasureError("no counter bits given")
    start = time[0] if start is None else start
    clocks = crossings(time, clock, level)
    clocks = clocks[clocks >= start]
    reads = crossings(time, sample, level)
    reads = reads[reads >= start]
    if len(reads) < minimum + 1:
        raise MeasureError(f"{minimum + 1} count readings needed, found {len(reads)}")
    if len(clocks) < 2:
        raise MeasureError("fewer than two rising clock crossings after the start")

    value = words(time, reads, bits, level)
    misses = int(np.count_nonzero(np.diff(value) % (1 << len(bits)) != 1))

    # Latest bit change after each clock edge, over the whole clock periods
    period = float(np.mean(np.diff(clocks)))
    settle = 0.0
    for bit in bits:
        changes = np.concatenate((crossings(time, bit, level),
                                  crossings(time, bit, level, rising=False)))
        changes = changes[(changes > clocks[0]) & (changes < clocks[-1])]
        if len(changes):
            index = np.searchsorted(clocks, changes, side="right") - 1
            settle = max(settle, float(np.max(changes - clocks[index])) / period)
    return len(reads) - 1, misses, settle, 1.0 / period


# -----------------------------------------------------------------------------
# Count arrival
# -----------------------------------------------------------------------------

def changes(time, columns, level):
    """Crossings of level either way in any of the columns, in time order."""
    found = [crossings(time, value, level, rising) for value in columns for rising in (True, False)]
    return np.sort(np.concatenate(found))


def arrival(time, ref, retime, clock, counts, phases, level, skip=2, setup=1e-9):
    """Settling of count and sampler code after each FREF rising edge.

    Cycle i starts at the i-th rising crossing of ref. Its count changes lie
    between the first rising crossing of retime after that edge and the
    next one, and the count is settled after the last of them. A read setup
    before the FREF falling edge (the loop's capture) or before the next
    rising edge (the band trials' capture) is wrong when it differs from
    that settled count. The earliest retiming plus one clock period bounds
    the count's settling at any DCO phase, because the retime flop waits at
    most one period. Returns the cycles, the latest count settling, that
    bound, the latest code settling, the earliest change of either, the
    wrong reads at both edges and the clock frequency, in seconds and hertz.
    """
    if len(counts) != COUNT_BITS or len(phases) != SAMPLERS:
        raise MeasureError(f"{SAMPLERS} sampler and {COUNT_BITS} count columns needed")
    rises = crossings(time, ref, level)
    falls = crossings(time, ref, level, rising=False)
    retimes = crossings(time, retime, level)
    if len(rises) < skip + 3:
        raise MeasureError(f"{skip + 3} reference rising crossings needed, found {len(rises)}")
    rises = rises[skip:]

    clocks = crossings(time, clock, level)
    clocks = clocks[(clocks >= rises[0]) & (clocks <= rises[-1])]
    if len(clocks) < 3:
        raise MeasureError("fewer than three clock rising crossings between the reference edges")
    period = float(np.mean(np.diff(clocks)))

    # first retiming edge after each reference edge, within its cycle
    index = np.searchsorted(retimes, rises, side="right")
    if index[-1] >= len(retimes):
        raise MeasureError(f"no retiming edge after the reference edge at {rises[-1]:.4g} s")
    starts = retimes[index]
    late = np.flatnonzero(starts[:-1] >= rises[1:])
    if len(late):
        raise MeasureError(f"no retiming edge in the cycle from {rises[late[0]]:.4g} s")

    counted = changes(time, counts, level)
    coded = changes(time, phases, level)
    count_settle = code_settle = output_delay = 0.0
    retime_delay = earliest = np.inf
    wrong_fall = wrong_rise = 0
    for cycle, (rise, following) in enumerate(zip(rises[:-1], rises[1:])):
        start, end = starts[cycle], starts[cycle + 1]
        own = counted[(counted > start) & (counted < end)]
        if not len(own):
            raise MeasureError(f"the count holds after the retiming edge at {start:.4g} s")
        fall = falls[(falls > rise) & (falls < following)]
        if not len(fall):
            raise MeasureError(f"no reference falling crossing after {rise:.4g} s")

        settled = words(time, [0.5 * (own[-1] + end)], counts, level)[0]
        read = words(time, [fall[0] - setup, following - setup], counts, level)
        wrong_fall += int(read[0] != settled)
        wrong_rise += int(read[1] != settled)

        count_settle = max(count_settle, own[-1] - rise)
        retime_delay = min(retime_delay, start - rise)
        output_delay = max(output_delay, own[-1] - start)
        earliest = min(earliest, own[0] - rise)
        code = coded[(coded > rise) & (coded < following)]
        if len(code):
            code_settle = max(code_settle, code[-1] - rise)
            earliest = min(earliest, code[0] - rise)

    bound = retime_delay + period + output_delay
    return (len(rises) - 1, count_settle, bound, code_settle, earliest, wrong_fall, wrong_rise,
            1.0 / period)


# -----------------------------------------------------------------------------
# Retiming edge
# -----------------------------------------------------------------------------

def segment(code):
    """Sampler code of the falling end of the run of ones, or -1 if bubbled."""
    marks = [j for j in range(SAMPLERS) if code[j] and not code[(j + 1) % SAMPLERS]]
    return marks[0] if len(marks) == 1 else -1


def retime(time, ref, phases, counts, word, level, skip=4):
    """Sampler code of the retiming edge in an arrival sweep.

    Sampler code and count are read at every falling crossing of ref. FREF
    moves later in DCO phase by less than one code a cycle, so the count runs
    N ahead each cycle except where the arrival passes the retiming edge,
    where it runs one more. The edge lies between the arrival of that cycle
    and the one before, whose code positions are interpolated from the
    cycles at which the code stepped. Returns the positions of every
    crossing, in codes, the number of count steps that fit no crossing and
    the number of bubbled sampler codes.
    """
    if len(phases) != SAMPLERS or len(counts) != COUNT_BITS:
        raise MeasureError(f"{SAMPLERS} sampler and {COUNT_BITS} count columns needed")
    moments = crossings(time, ref, level, rising=False)[skip:]
    if len(moments) < 2 * SAMPLERS + 2:
        raise MeasureError(f"{2 * SAMPLERS + 2} reference falling crossings needed, "
                           f"found {len(moments)}")

    codes = [[int(np.interp(moment, time, phase) > level) for phase in phases]
             for moment in moments]
    segments = np.array([segment(code) for code in codes])
    bubbles = int(np.count_nonzero(segments < 0))
    if bubbles > len(segments) // 4:
        raise MeasureError(f"{bubbles} of {len(segments)} sampler codes are bubbled")

    # A bubbled code takes the code of the reading before it
    for cycle in np.flatnonzero(segments < 0):
        segments[cycle] = segments[cycle - 1] if cycle else segments[segments >= 0][0]
    value = words(time, moments, counts, level)

    # Code position: each code step restarts the count of cycles into the code
    steps = np.flatnonzero(np.diff(segments) != 0) + 1
    if len(steps) < 2:
        raise MeasureError("the sweep steps the sampler code fewer than two times")
    rate = 1.0 / float(np.median(np.diff(steps)))
    position = np.full(len(segments), np.nan)
    for cycle in range(len(segments)):
        before = steps[steps <= cycle]
        if len(before):
            position[cycle] = segments[cycle] + (cycle - before[-1]) * rate
        else:
            position[cycle] = segments[cycle] + 1 - (steps[0] - cycle) * rate

    modulus = 1 << COUNT_BITS
    lead = (np.diff(value) - word) % modulus
    # A reading one high between two good ones is a glitch, not a crossing
    edges = []
    odd = 0
    index = 0
    while index < len(lead):
        step = lead[index]
        if step == 1 and index + 1 < len(lead) and lead[index + 1] == modulus - 1:
            odd += 2
            index += 2
            continue
        if step == 1:
            edges.append(float(np.mod(position[index] + 0.5 * rate, SAMPLERS)))
        elif step != 0:
            odd += 1
        index += 1
    if not edges:
        raise MeasureError("the sweep never crosses the retiming edge")
    return edges, odd, bubbles


# -----------------------------------------------------------------------------
# Capture replay
# -----------------------------------------------------------------------------

def stimulus(time, ref, phases, counts, level, release):
    """Lines of reset, ph7..ph0 and cnt4..cnt0 as read at each FREF falling edge."""
    if len(phases) != SAMPLERS or len(counts) != COUNT_BITS:
        raise MeasureError(f"{SAMPLERS} sampler and {COUNT_BITS} count columns needed")
    moments = crossings(time, ref, level, rising=False)
    if len(moments) < 2:
        raise MeasureError("fewer than two reference falling crossings")
    lines = []
    for moment in moments:
        bits = lambda columns: "".join(
            str(int(np.interp(moment, time, column) > level)) for column in reversed(columns))
        lines.append(f"{int(moment > release)} {bits(phases)} {bits(counts)}")
    return lines


def replayed(time, ref, results, level):
    """Total phase in UI on the time grid, from the capture's rv after each falling edge."""
    moments = crossings(time, ref, level, rising=False)
    if len(results) != len(moments):
        raise MeasureError(f"{len(results)} capture results for {len(moments)} falling edges")
    try:
        words = np.array([int(result, 2) for result in results], dtype=float)
    except ValueError:
        raise MeasureError("a capture result is not a binary word")
    index = np.searchsorted(moments, time, side="right") - 1
    return np.where(index >= 0, words[np.maximum(index, 0)] / 16.0, 0.0)


# -----------------------------------------------------------------------------
# Command line
# -----------------------------------------------------------------------------

def parser():
    top = argparse.ArgumentParser(prog="detector.py", description="detector measurements")
    commands = top.add_subparsers(dest="command", required=True)

    command = commands.add_parser("count")
    command.add_argument("file")
    command.add_argument("--clock", required=True)
    command.add_argument("--sample", required=True)
    command.add_argument("--bits", required=True, nargs="+")
    command.add_argument("--level", type=float, required=True)
    command.add_argument("--start", type=float)
    command.add_argument("--minimum", type=int, default=64)

    command = commands.add_parser("arrival")
    command.add_argument("file")
    command.add_argument("--ref", required=True)
    command.add_argument("--retime", required=True)
    command.add_argument("--clock", required=True)
    command.add_argument("--counts", required=True, nargs="+")
    command.add_argument("--phases", required=True, nargs="+")
    command.add_argument("--level", type=float, required=True)
    command.add_argument("--skip", type=int, default=2)
    command.add_argument("--setup", type=float, required=True)

    command = commands.add_parser("retime")
    command.add_argument("file")
    command.add_argument("--ref", required=True)
    command.add_argument("--phases", required=True, nargs="+")
    command.add_argument("--counts", required=True, nargs="+")
    command.add_argument("--word", type=int, required=True)
    command.add_argument("--level", type=float, required=True)
    command.add_argument("--skip", type=int, default=4)

    command = commands.add_parser("stimulus")
    command.add_argument("file")
    command.add_argument("--ref", required=True)
    command.add_argument("--phases", required=True, nargs="+")
    command.add_argument("--counts", required=True, nargs="+")
    command.add_argument("--level", type=float, required=True)
    command.add_argument("--release", type=float, required=True)
    command.add_argument("--out", required=True)

    command = commands.add_parser("jumps")
    command.add_argument("file")
    command.add_argument("--ref", required=True)
    command.add_argument("--result", required=True)
    command.add_argument("--ratio", type=float, required=True)
    command.add_argument("--skip", type=int, default=4)
    command.add_argument("--level", type=float, required=True)
    return top


def run(options):
    wave = read_wave(options.file)
    time = wave["time"]
    if options.command == "count":
        return count(time, column(wave, options.clock), column(wave, options.sample),
                     [column(wave, name) for name in options.bits],
                     options.level, options.start, options.minimum)
    if options.command == "arrival":
        return arrival(time, column(wave, options.ref), column(wave, options.retime),
                       column(wave, options.clock),
                       [column(wave, name) for name in options.counts],
                       [column(wave, name) for name in options.phases],
                       options.level, options.skip, options.setup)
    if options.command == "stimulus":
        lines = stimulus(time, column(wave, options.ref),
                         [column(wave, name) for name in options.phases],
                         [column(wave, name) for name in options.counts],
                         options.level, options.release)
        Path(options.out).write_text("\n".join(lines) + "\n")
        return [len(lines)]
    if options.command == "jumps":
        try:
            results = Path(options.result).read_text().split()
        except OSError as error:
            raise MeasureError(f"cannot read {options.result}: {error.strerror}")
        ref = column(wave, options.ref)
        phase = replayed(time, ref, results, options.level)
        return [jumps(time, ref, phase, options.ratio, options.skip, options.level)]
    edges, odd, bubbles = retime(time, column(wave, options.ref),
                                 [column(wave, name) for name in options.phases],
                                 [column(wave, name) for name in options.counts],
                                 options.word, options.level, options.skip)
    return [min(edges), max(edges), odd, bubbles]


def main(argv=None):
    options = parser().parse_args(argv)

    # stderr stays empty on success, because the Tcl benches read it with stdout
    try:
        with warnings.catch_warnings(), np.errstate(all="raise", under="ignore"):
            warnings.simplefilter("error")
            values = run(options)
    except (MeasureError, ArithmeticError, ValueError, RuntimeWarning) as error:
        print(f"detector.py: {error}", file=sys.stderr)
        return 1
    for value in values:
        print(f"{value:.9g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
