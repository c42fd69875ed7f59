#!/usr/bin/env python3
# -----------------------------------------------------------------------------
# run.py          loop figures of one corner
# -----------------------------------------------------------------------------
"""Loop figures from a corner file and the RTL package, as name = value lines.

Jitter figures (jitter_*) are model estimates from simulated device noise of
the ring, integrated from 10 kHz to 50 MHz at 800 MHz with the reference
taken as noiseless. Only name = value lines are printed.
"""

import argparse
import math
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))

import corner as corners                                     # noqa: E402
import jitter                                                # noqa: E402
import loop                                                  # noqa: E402
import package                                               # noqa: E402
from plant import BANDS, FINE_CODES, SAMPLERS, Oscillator, Plant, PlantError, segment  # noqa: E402

WORDS         = range(4, 9)
K_NOMINAL     = 0.76e6     # Hz per fine code at 800 MHz, tt, before normalisation
COLD_CYCLES   = 2000       # longest simulated start-up
SETTLE_CYCLES = 300
WINDOW_CYCLES = 600
AMPLITUDES    = (2, 4)     # reference modulation in sampler steps
SMALL_SIGNAL  = 0.5
POSITIONS     = 20         # needed fine code fractions
JITTER_CYCLES = 1 << 15
JITTER_WORD   = 8
SEED          = 1


class RunError(Exception):
    pass


def figure(name, value, digits=3):
    print(f"{name} = {value:.{digits}f}")


def worse(values, target):
    """The value farthest from target, the first of equals."""
    return max(values, key=lambda value: abs(value / target - 1))


# -----------------------------------------------------------------------------
# Runs of the loop
# -----------------------------------------------------------------------------

def new_plant(corner, oscillator=None, noise=None, trace=False):
    return Plant(oscillator or corner.oscillator, corner.detector(SEED), corner.fref,
                 corner.driver_delay, corner.start, noise=noise, trace=trace)


def cold_start(corner, constants, word):
    """Enable at cycle 0, run until lock and a while after."""
    logic = loop.Logic(constants, word)
    system = loop.Loop(logic, new_plant(corner))
    logic.start()
    locked = []
    system.run(COLD_CYCLES, until=lambda state: locked.append(state.lock) or
               (state.lock and sum(locked) > 100) or state.state == "FAIL")
    return system


def preset_loop(corner, constants, word, band, fine, gain_count, gear, oscillator=None,
                noise=None, rounding=True, hold_gear=True, trace=False, start_error=0, phase=0.3):
    """Loop preset at band, fine and gain_count, running at cycle 0."""
    logic = loop.Logic(constants, word, rounding=rounding, hold_gear=hold_gear)
    plant = new_plant(corner, oscillator, noise, trace)
    plant.phase = phase
    plant.preset(band, fine)
    logic.preset(band, fine, gain_count, track=(gear == "tracking"), start_error=start_error)
    return loop.Loop(logic, plant)


def lock_point(system):
    """Band, fine code and gain_count that a cold start settled at."""
    logic = system.logic
    if logic.state not in ("ACQUIRE", "TRACK") or not logic.lock:
        raise RunError(f"N = {logic.word}: no lock after {system.cycle} cycles ({logic.state})")
    fines = [fine for fine, state in zip(system.record.fine[-64:], system.record.state[-64:])]
    return logic.band, int(round(np.mean(fines))), logic.gain_count


# -----------------------------------------------------------------------------
# Bandwidth and peaking
# -----------------------------------------------------------------------------

def linear_figures(corner, constants, coefficients, k_hz, gear):
    lag = loop.LATENCY + corner.driver_delay * corner.fref
    alpha, rho = coefficients.gear(gear)
    return loop.linear_response(loop.loop_gain(alpha, constants, k_hz, corner.fref),
                                loop.loop_gain(rho, constants, k_hz, corner.fref), lag, corner.fref,
                                constants.get("INTEGRATOR_DELAY", 1))


def modulated_gain(corner, constants, point, word, gear, amplitude_steps, frequency):
    """|theta / phi_R| of the quantised loop under sinusoidal FREF modulation."""
    band, fine, gain_count = point
    period_cycles = corner.fref / frequency
    periods = max(1, math.ceil(WINDOW_CYCLES / period_cycles))
    window = int(round(periods * period_cycles))
    frequency = periods * corner.fref / window
    settle = max(SETTLE_CYCLES, int(2 * period_cycles))
    cycles = settle + window

    f0 = word * corner.fref
    amplitude = amplitude_steps / 8
    k = np.arange(cycles)
    reference = amplitude * np.sin(2 * np.pi * frequency * k / corner.fref)
    shift = -reference / f0

    system = preset_loop(corner, constants, word, band, fine, gain_count, gear)
    system.run(cycles, shift=shift)
    phase = np.array(system.record.phase) - f0 * shift - word * k
    output = phase[settle:]
    output = output - np.polyval(np.polyfit(np.arange(window), output, 1), np.arange(window))
    carrier = np.exp(-2j * np.pi * frequency * k[settle:] / corner.fref)
    return abs(np.sum(output * carrier) / np.sum(reference[settle:] * carrier))


def quantised_figures(corner, constants, point, word, gear, amplitude_steps):
    """-3 dB bandwidth (Hz) and peaking (dB) from modulated runs."""
    target = loop.TARGETS[gear]

    def magnitude(frequency):
        return modulated_gain(corner, constants, point, word, gear, amplitude_steps, frequency)

    grid = np.geomspace(0.2 * target, 4 * target, 10)
    values = [magnitude(f) for f in grid]
    peaking = 20 * math.log10(max(max(values), 1.0))
    top = int(np.argmax(values))
    below = [i for i in range(top, len(grid)) if values[i] < loop.HALF_POWER]
    if not below:
        return grid[-1], peaking
    index = below[0]
    if index == 0:
        return grid[0], peaking
    low, high = grid[index - 1], grid[index]
    for _ in range(4):
        middle = math.sqrt(low * high)
        if magnitude(middle) < loop.HALF_POWER:
            high = middle
        else:
            low = middle
    return math.sqrt(low * high), peaking


# -----------------------------------------------------------------------------
# Gear shift
# -----------------------------------------------------------------------------

def fraction_table(corner, band, word, fraction):
    """Band table scaled so that word * fref needs a code ending in fraction."""
    target = word * corner.fref
    needed = corner.oscillator.fine_for(band, target)
    code = min(max(math.floor(needed), 1), FINE_CODES - 3) + fraction
    scale = target / corner.oscillator.at(band, code)
    return Oscillator(corner.oscillator.table * scale), int(math.floor(code))


def gear_shift_steps(corner, constants, point, word, fraction):
    """Largest move of the 8-cycle mean output phase after the shift (steps)."""
    band, _, gain_count = point
    oscillator, fine = fraction_table(corner, band, word, fraction)
    system = preset_loop(corner, constants, word, band, fine, gain_count, "acquisition",
                         oscillator=oscillator, hold_gear=False)
    system.run(1500, until=lambda state: state.shifted)
    if not system.logic.shifted:
        raise RunError(f"N = {word}: no gear shift within 1500 cycles")
    shift = system.cycle - 1
    system.run(120)
    error = np.array(system.record.error, dtype=float)
    before = np.mean(error[max(0, shift - constants["GEAR_CYCLES"]):shift])
    average = np.convolve(error[shift - 7:], np.ones(8) / 8, mode="valid")
    return 8 * np.max(np.abs(average - before))


# -----------------------------------------------------------------------------
# Jitter
# -----------------------------------------------------------------------------

def time_domain_jitter(corner, constants, point, word, oscillator, fine, noise, rounding, cycles):
    band, _, gain_count = point
    system = preset_loop(corner, constants, word, band, fine, gain_count, "tracking",
                         oscillator=oscillator, noise=noise, rounding=rounding, trace=True)
    system.run(SETTLE_CYCLES)
    start = system.plant.time
    system.plant.trace = [(system.plant.time, system.plant.phase)]
    system.run(cycles)
    times, phase = jitter.phase_samples(system.plant.trace, start, system.plant.time, system.period)
    return jitter.integrated_jitter(times, phase, word * corner.fref)


def jitter_figures(corner, constants, point, word):
    """Total, ring, quantiser and fine LSB parts (s) over the code fraction.
    The ring part of each source group comes from the linearised loop, so the
    groups add in power to the ring part."""
    band, _, gain_count = point
    f0 = word * corner.fref
    ring = corner.ring_noise.at(f0)
    coefficients = loop.Coefficients.divided(constants, gain_count)
    k_hz = corner.oscillator.gain(band, corner.oscillator.fine_for(band, f0))
    lag = loop.LATENCY + corner.driver_delay * corner.fref
    alpha, rho = (loop.loop_gain(value, constants, k_hz, corner.fref)
                  for value in coefficients.gear("tracking"))

    delay = constants.get("INTEGRATOR_DELAY", 1)

    def error(f):
        return loop.error_transfer(f, alpha, rho, lag, corner.fref, delay)

    ring_part = jitter.linear_ring_jitter(ring, f0, error)
    group_parts = {f"jitter_from_{name}_ps": jitter.linear_ring_jitter(ring.group(name), f0, error)
                   for name in ring.names}
    noise = jitter.frequency_noise(ring, SETTLE_CYCLES + JITTER_CYCLES + 1, corner.fref, SEED)

    oscillator, fine = fraction_table(corner, band, word, 0.5)
    quantiser = time_domain_jitter(corner, constants, point, word, oscillator, fine, None, False,
                                   JITTER_CYCLES // 2)
    totals, noiseless = [], []
    for position in range(POSITIONS):
        fraction = (position + 0.5) / POSITIONS
        oscillator, fine = fraction_table(corner, band, word, fraction)
        noiseless.append(time_domain_jitter(corner, constants, point, word, oscillator, fine,
                                            None, True, JITTER_CYCLES // 2))
        totals.append(time_domain_jitter(corner, constants, point, word, oscillator, fine,
                                         noise, True, JITTER_CYCLES))
    lsb = [math.sqrt(max(0.0, value ** 2 - quantiser ** 2)) for value in noiseless]
    return {
        "jitter_ps":              max(totals),
        "jitter_mean_ps":         float(np.mean(totals)),
        "jitter_best_ps":         min(totals),
        "jitter_ring_ps":         ring_part,
        **group_parts,
        "jitter_ring_free_ps":    jitter.free_ring_jitter(ring, f0),
        "jitter_quantiser_ps":    quantiser,
        "jitter_fine_lsb_ps":     max(lsb),
        "jitter_noiseless_ps":    max(noiseless),
    }


# -----------------------------------------------------------------------------
# Step response for the transistor comparison
# -----------------------------------------------------------------------------

def step_response(corner, constants, options):
    """Noiseless response to a FREF phase step after the loop has aligned.

    Cycle 0 is the aligning cycle. From --step-cycle on, every FREF edge comes
    start_error / f0 early, so a positive error leads the reference. With
    --lock-code the DCO's starting phase is moved so that the sampler code
    just before the step is that code, as read in a transistor run: near the
    retiming edge the capture resolves the count towards its prediction, so
    whether a step shows in full depends on the code that the loop locked at.
    """
    def held(phase):
        system = preset_loop(corner, constants, options.word, options.band, options.fine,
                             options.gain_count, options.gear, hold_gear=False, phase=phase)
        system.run(8, until=lambda state: state.phi is not None)
        if system.logic.phi is None:
            raise RunError("the preset loop did not align within 8 cycles")
        aligned = system.cycle - 1
        system.run(options.step_cycle - 1)
        code, _ = segment(system.plant.detector.word(system.record.phase[-1]))
        return system, aligned, code

    phase = 0.3
    system, aligned, code = held(phase)
    if options.lock_code is not None:
        for _ in range(4):
            if code == options.lock_code:
                break
            phase += ((options.lock_code - code + 4) % 8 - 4) / SAMPLERS
            system, aligned, code = held(phase)
        else:
            raise RunError(f"the model holds sampler code {code} before the step, "
                           f"not {options.lock_code}")
    shift = -options.start_error / (options.word * corner.fref)
    system.run(options.cycles - options.step_cycle + 1, shift=np.full(options.cycles, shift))

    record = system.record
    lines = ["# cycle  time_ns  phi_e_16ths  error_ui  fine  gear  lock",
             f"# noiseless model, N = {options.word}, band {options.band}, gain_count "
             f"{options.gain_count}, {options.gear} gear at the start, FREF step {options.start_error:g} UI at cycle {options.step_cycle}, "
             f"sampler code {code} before it"]
    for k in range(aligned, len(record.time)):
        lines.append(f"{k - aligned:5d}  {record.time[k] * 1e9:9.3f}  {record.phi[k]:4d}  "
                     f"{record.error[k]:9.5f}  {record.fine[k]:3d}  "
                     f"{int(record.gear[k] == 'tracking')}  {int(record.lock[k])}")
    Path(options.step_response).write_text("\n".join(lines) + "\n")
    print(f"step_cycles = {len(record.time) - aligned}")


# -----------------------------------------------------------------------------
# Figures
# -----------------------------------------------------------------------------

def cold_starts(corner, constants):
    """Cold start of every word, printing its time and lock point.

    A start that never settles stands at the simulated span. A start that
    never locks, as one that ends in FAIL, stands there too, is counted in
    failed_starts, and the figures that need its lock point leave that word
    out, so its cold_start figure misses its row rather than ending the run.
    Returns the lock points, the systems, the failed words and the number of
    unsettled starts.
    """
    points, systems, failed = {}, {}, []
    unsettled = 0
    for word in WORDS:
        system = cold_start(corner, constants, word)
        settled = loop.settled_cycle(system.record)
        if settled is None:
            unsettled += 1
            settled = COLD_CYCLES
        try:
            point = lock_point(system)
        except RunError:
            failed.append(word)
            figure("cold_start_us", COLD_CYCLES / corner.fref * 1e6)
            continue
        figure("cold_start_us", settled / corner.fref * 1e6)
        points[word] = point
        for name, value in zip(("lock_band", "lock_fine", "gain_count"), point):
            figure(name, value, 0)
        systems[word] = system
    figure("failed_starts", len(failed), 0)
    return points, systems, failed, unsettled


def figures(corner, constants, jitter_run=True):
    """Every figure of the corner. A run that never settles is counted in
    unsettled_runs and stands at the simulated span, a lower bound."""
    if not corner.oscillator.complete:
        raise RunError(f"the model bench needs every band, but the corner file "
                       f"measured {len(corner.oscillator.bands)} of {BANDS}")

    points, systems, failed, unsettled = cold_starts(corner, constants)

    # relock after a word step from 6 to 8
    settled = None
    if 6 in systems:
        system = systems[6]
        system.logic.new_word(8)
        start = system.cycle
        system.run(COLD_CYCLES, until=lambda state: state.lock and state.lock_count >= 32 and system.cycle - start > 300)
        record = loop.Record(**{name: values[start:] for name, values in vars(system.record).items()})
        settled = loop.settled_cycle(record)
    if settled is None:
        unsettled += 1
        settled = COLD_CYCLES
    figure("relock_us", settled / corner.fref * 1e6)

    # bandwidth and peaking, the worse of linear and quantised
    for word in points:
        band, fine, gain_count = points[word]
        coefficients = loop.Coefficients.divided(constants, gain_count)
        k_hz = corner.oscillator.gain(band, fine)
        for gear in loop.GEARS:
            target = loop.TARGETS[gear]
            results = [linear_figures(corner, constants, coefficients, k_hz, gear)]
            results += [quantised_figures(corner, constants, points[word], word, gear, amplitude)
                        for amplitude in AMPLITUDES]
            small, _ = quantised_figures(corner, constants, points[word], word, gear, SMALL_SIGNAL)
            bandwidth = worse([value[0] for value in results], target)
            peaking = max(value[1] for value in results)
            labels = ["linear"] + [f"steps{amplitude}" for amplitude in AMPLITUDES]
            for label, (value, peak) in zip(labels, results):
                figure(f"bw_{gear}_{label}_mhz", value / 1e6)
                figure(f"peaking_{gear}_{label}_db", peak, 2)
            figure(f"bw_{gear}_mhz", bandwidth / 1e6)
            figure(f"peaking_{gear}_db", peaking, 2)
            figure(f"bw_{gear}_small_signal_mhz", small / 1e6)

    # gear shift over the code fraction
    worst = max(gear_shift_steps(corner, constants, points[word], word, (position + 0.5) / POSITIONS)
                for word in points for position in range(POSITIONS))
    figure("gear_shift_steps", worst, 2)

    # tracking bandwidth before normalisation over every band that reaches
    # each word, and after it at the band that the search keeps and at all
    nominal_count = round(loop.ideal_gain_count(constants, K_NOMINAL, corner.fref))
    fixed = loop.Coefficients.divided(constants, nominal_count)
    raw, every = [], []
    for word in WORDS:
        target = word * corner.fref
        for band in range(corner.oscillator.table.shape[0]):
            needed = corner.oscillator.fine_for(band, target)
            if not 0 <= needed <= FINE_CODES - 1:
                continue
            k_hz = corner.oscillator.gain(band, needed)
            secant = (corner.oscillator.at(band, constants["GAIN_FINE_HIGH"])
                      - corner.oscillator.at(band, constants["GAIN_FINE_LOW"])) / (
                      constants["GAIN_FINE_HIGH"] - constants["GAIN_FINE_LOW"])
            measured = loop.Coefficients.divided(
                constants, round(loop.ideal_gain_count(constants, secant, corner.fref)))
            raw.append(linear_figures(corner, constants, fixed, k_hz, "tracking")[0])
            every.append(linear_figures(corner, constants, measured, k_hz, "tracking")[0])
    kept = []
    for word in points:
        band, fine, gain_count = points[word]
        measured = loop.Coefficients.divided(constants, gain_count)
        kept.append(linear_figures(corner, constants, measured, corner.oscillator.gain(band, fine),
                                   "tracking")[0])
    target = loop.TARGETS["tracking"]
    figure("bw_spread_raw_pct", 100 * max(abs(value / target - 1) for value in raw), 1)
    figure("bw_spread_pct", 100 * max(abs(value / target - 1) for value in kept), 1)
    figure("bw_spread_every_band_pct", 100 * max(abs(value / target - 1) for value in every), 1)

    figure("unsettled_runs", unsettled, 0)
    if jitter_run and JITTER_WORD in points:
        for name, value in jitter_figures(corner, constants, points[JITTER_WORD], JITTER_WORD).items():
            figure(name, value * 1e12, 2)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="run.py", description="loop figures of one corner")
    source = parser.add_mutually_exclusive_group(required=True)
    source.add_argument("--corner", metavar="FILE", help="corner file of the model bench")
    source.add_argument("--nominal", action="store_true", help="built-in nominal table")
    parser.add_argument("--package", default=str(package.ROOT / "rtl" / "vintap_pkg.sv"))
    parser.add_argument("--gains", default=str(package.ROOT / "rtl" / "vintap_gains.svh"))
    parser.add_argument("--no-jitter", action="store_true")
    parser.add_argument("--step-response", metavar="OUT", help="write the per-cycle step response")
    parser.add_argument("--word", type=int, default=8)
    parser.add_argument("--start-error", type=float, default=1.0, metavar="UI")
    parser.add_argument("--band", type=int)
    parser.add_argument("--fine", type=int)
    parser.add_argument("--gain-count", type=int)
    parser.add_argument("--gear", choices=("acquisition", "tracking"), default="acquisition",
                        help="gear of the preset loop in --step-response")
    parser.add_argument("--step-cycle", type=int, default=1, metavar="CYCLE",
                        help="cycle after alignment at which the FREF step comes")
    parser.add_argument("--lock-code", type=int, choices=range(8), metavar="CODE",
                        help="sampler code held before the step in --step-response")
    parser.add_argument("--cycles", type=int, default=120)
    options = parser.parse_args(argv)

    try:
        constants = package.load(options.package, options.gains)
        corner = corners.read(options.corner) if options.corner else corners.parse(corners.nominal())
        if options.step_response:
            if None in (options.band, options.fine, options.gain_count):
                raise RunError("--step-response needs --band, --fine and --gain-count")
            if not 1 <= options.step_cycle < options.cycles:
                raise RunError("--step-cycle must lie between 1 and --cycles")
            bands = corner.oscillator.bands
            if not 0 <= options.band < BANDS:
                raise RunError(f"--band {options.band} outside 0 to {BANDS - 1}")
            if options.band not in bands:
                raise RunError(f"--band {options.band} was not measured in the corner file, "
                               f"which holds bands {' '.join(map(str, bands))}")
            step_response(corner, constants, options)
        else:
            figures(corner, constants, not options.no_jitter)
    except (package.PackageError, corners.CornerError, loop.LoopError, jitter.JitterError,
            PlantError, RunError) as error:
        print(f"model: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
