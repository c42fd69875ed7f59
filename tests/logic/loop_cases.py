# -----------------------------------------------------------------------------
# loop_cases.py   cases of the loop logic closed around the model
# -----------------------------------------------------------------------------

import cmath
import math

import cocotb

from closed_loop import (ADDR_BAND, ADDR_CONTROL, ADDR_FINE, ADDR_GAIN, ADDR_SPARE, ADDR_TEST,
                         ADDR_WORD, CONTROL_ENABLE, CONTROL_RESTART, F_REF, FINE_MID, FINE_TOP,
                         STATES, TEST_OSCILLATOR, TEST_PRESET, TEST_TRACK, CompressedDac, Loop,
                         Record, const, expected_gain_count, nearest_bands, needed_fine,
                         nominal_oscillator, plant, table_oscillator)

# model/ is on the path once closed_loop is imported
import loop as model_loop  # noqa: E402
import package             # noqa: E402

# -----------------------------------------------------------------------------
# Bounds
# -----------------------------------------------------------------------------

COLD_START_CYCLES = 800       # 8 us
RELOCK_CYCLES     = 200       # 2 us
HOLD_CYCLES       = 160
GAIN_TOLERANCE    = 3         # 1/8 UI steps
FINE_TOLERANCE    = 2         # codes around the needed code
FAIL_CYCLES       = 600       # calibration that ends in FAIL
RESTART_CYCLES    = 2500      # four calibrations ending at a rail

LOCK_CYCLES   = const("LOCK_CYCLES", 32)
LOCK_WINDOW   = const("LOCK_WINDOW", 3)
UNLOCK_WINDOW = const("UNLOCK_WINDOW", 8)
UNLOCK_CYCLES = const("UNLOCK_CYCLES", 16)
RESTART_LIMIT = const("RESTART_LIMIT", 3)

MODEL_CONSTANTS = package.load()

# Lock rises LOCK_CYCLES after the phase error has settled, so every lock
# bound adds them to the settling time it stands for.

# -----------------------------------------------------------------------------
# Band tables
# -----------------------------------------------------------------------------

BANDS        = 64
TOP          = 1200e6       # band 0 at fine 64
BOTTOM       = 330e6        # band 63 at fine 64
RANGE_SHARE  = 0.78e-3      # fine gain per code as a share of the band frequency


def geometric_table(top=TOP, bottom=BOTTOM, gain=None, pair_ratio=None, near=None):
    """Frequencies at fine 64 falling from top to bottom in equal ratios.

    With pair_ratio, the bands that bracket near = (frequency, side) get that
    ratio between them, and the table is scaled so that the band on the given
    side ("below" or "above" the bracket's middle) lands exactly on the
    frequency. Without it, near = (band, frequency) only scales the table.
    """
    whole = math.log(top / bottom)
    steps = [whole / (BANDS - 1)] * (BANDS - 1)
    if pair_ratio is not None:
        frequency, side = near
        pair = min(BANDS - 2, max(0, int(math.log(top / frequency) / steps[0])))
        steps = [(whole - math.log(pair_ratio)) / (BANDS - 2)] * (BANDS - 1)
        steps[pair] = math.log(pair_ratio)
        near = (pair + 1 if side == "below" else pair, frequency)
    centre = [top]
    for step in steps:
        centre.append(centre[-1] / math.exp(step))
    if near is not None:
        band, frequency = near
        centre = [f * frequency / centre[band] for f in centre]
    gains = [gain if gain is not None else RANGE_SHARE * f for f in centre]
    return table_oscillator(centre, gains)


def bracket(oscillator, target):
    """The two bands whose frequencies at fine 64 straddle the target."""
    for band in range(BANDS - 1):
        if oscillator.at(band, FINE_MID) >= target > oscillator.at(band + 1, FINE_MID):
            return band, band + 1
    raise ValueError(f"no band pair brackets {target / 1e6:.1f} MHz")


# -----------------------------------------------------------------------------
# Steps shared by the cases
# -----------------------------------------------------------------------------


async def begin(dut, name, oscillator, phase=0.3, retime_ui=None):
    record = Record(dut, name)
    loop = Loop(dut, oscillator, phase, retime_ui)
    await loop.reset()
    return record, loop


async def set_word(loop, word):
    loop.set_word(word)
    await loop.write(ADDR_WORD, word)


async def enable(loop, word):
    await set_word(loop, word)
    await loop.write(ADDR_TEST, 0)
    await loop.write(ADDR_CONTROL, CONTROL_ENABLE)
    return loop.cycle


async def await_lock(loop, limit):
    """Cycles until lock, stopping early at cal_fail; None if neither came."""
    return await loop.run_until(lambda s: s.lock or s.cal_fail, limit)


async def preset_start(loop, oscillator, word, test):
    """Presets for the target from the table, the DCO started, then enable."""
    target = word * F_REF
    band = nearest_bands(oscillator, target, 1 << loop.band_width)[0]
    fine = needed_fine(oscillator, band, target)
    await set_word(loop, word)
    await loop.write(ADDR_BAND, band)
    await loop.write(ADDR_FINE, fine)
    await loop.write(ADDR_GAIN, round(expected_gain_count(oscillator, band)))
    await loop.write(ADDR_TEST, test)
    await loop.run(20)
    await loop.write(ADDR_CONTROL, CONTROL_ENABLE)
    return band, fine


def check_sequence(record, loop, start):
    """BIAS, BAND and GAIN hold the codes that the sequencer gives them, with the bias filter bypassed."""
    bias_band = 1 << (loop.band_width - 1)
    samples = [s for s in loop.since(start) if s.status_read]
    inner = [s for before, s, after in zip(samples, samples[1:], samples[2:])
             if before.state == s.state == after.state]
    bias = [s for s in inner if s.state == STATES.get("BIAS")]
    band = [s for s in inner if s.state == STATES.get("BAND")]
    gain = [s for s in inner if s.state == STATES.get("GAIN")]
    record.check(bias and all(s.band == bias_band and s.fine == FINE_MID for s in bias),
                 f"BIAS holds band {bias_band} and fine 64 ({len(bias)} cycles seen)")
    record.check(band and all(s.fine == FINE_MID for s in band),
                 f"BAND trials run at fine 64 ({len(band)} cycles seen)")
    codes = {s.fine for s in gain}
    low, high = const("GAIN_FINE_LOW", 32), const("GAIN_FINE_HIGH", 96)
    record.check(gain and {low, high} <= codes <= {low, high, FINE_MID},
                 f"GAIN runs at fine {low} and {high} (codes seen {sorted(codes)})")
    closed = [s.cycle for s in bias + band + gain if s.bias_bypass != 1]
    record.check(not closed, f"bias_bypass high through BIAS, BAND and GAIN (low at cycles {closed[:3]})")


async def check_locked(record, loop, oscillator, word, cycles=HOLD_CYCLES, label="after lock", gain=True):
    """Lock held with a small error, tracking reached, band and fine where the table puts them."""
    start = loop.cycle
    await loop.run(cycles)
    held = loop.since(start)
    target = word * F_REF
    record.check(all(s.lock for s in held), f"lock held for {cycles} cycles {label}")
    record.check(not any(s.cal_fail for s in held), f"cal_fail low {label}")
    worst = max(abs(s.phase_error) for s in held)
    record.check(worst <= UNLOCK_WINDOW, f"|phi_E| {label} at most {UNLOCK_WINDOW}/16 UI (worst {worst})")
    record.check(loop.seen("TRACK", start) and held[-1].gear == 1, f"tracking gear reached {label}")
    record.check(all(s.bias_bypass == 0 for s in held), f"bias filter closed {label}")

    band = held[-1].band
    nearest = nearest_bands(oscillator, target, 1 << loop.band_width)
    record.check(band in nearest, f"band {band} is the nearer band {nearest} for {target / 1e6:.0f} MHz")
    code = needed_fine(oscillator, band, target)
    tail = [s.fine for s in held[-64:] if s.fine is not None]
    mean = sum(tail) / max(len(tail), 1)
    record.check(code is not None and code - FINE_TOLERANCE + 1 <= mean <= code + FINE_TOLERANCE,
                 f"fine settles at {mean:.2f} against the needed {code} to {code and code + 1}")
    record.check(0 < min(tail, default=0) and max(tail, default=0) < FINE_TOP,
                 f"fine off the rails ({min(tail, default=None)} to {max(tail, default=None)})")

    if gain:
        read = await loop.read(ADDR_GAIN)
        expected = expected_gain_count(oscillator, band)
        record.check(read is not None and abs(read - expected) <= GAIN_TOLERANCE,
                     f"gain_count {read} against {expected:.1f} for band {band}")


def conclude(record, loop, detector=True):
    """Checks every case ends with, then the case's verdict."""
    if detector:
        misses = loop.detector_misses
        record.check(loop.detector_checks > 0 and not misses,
                     f"phi_E steps agree with the DCO phase in {loop.detector_checks} periods"
                     + (f", first misses (cycle, read, expected) {misses[:3]}" if misses else ""))
    record.check(loop.unknown == 0, f"no unknown output after reset ({loop.unknown} periods with one)")
    record.finish()


async def lock_from_cold(record, loop, oscillator, word):
    start = await enable(loop, word)
    waited = await await_lock(loop, COLD_START_CYCLES + LOCK_CYCLES)
    last = loop.samples[-1]
    record.check(waited is not None and last.lock and not last.cal_fail,
                 f"lock at N = {word} within {COLD_START_CYCLES} + {LOCK_CYCLES} cycles "
                 f"({waited} cycles, cal_fail {last.cal_fail})")
    record.note(f"lock after {loop.cycle - start} cycles")
    return start, waited is not None and last.lock


# -----------------------------------------------------------------------------
# Cold start at every control word
# -----------------------------------------------------------------------------


@cocotb.test()
@cocotb.parametrize(n=[4, 5, 6, 7, 8])
async def cold_start(dut, n):
    oscillator = nominal_oscillator()
    record, loop = await begin(dut, f"cold_start/n={n}", oscillator, phase=0.13 * n)
    start, locked = await lock_from_cold(record, loop, oscillator, n)
    check_sequence(record, loop, start)
    if locked:
        await check_locked(record, loop, oscillator, n)
    conclude(record, loop)


# Tables at the DCO's range limits: the slow one reaches only 880 MHz at band 0
# and fine 127, the fast one only 360 MHz at band 63 and fine 0
CORNER_TABLES = {
    "slow": dict(f_top=880e6, f_bottom=300e6, fine_range=0.10),
    "fast": dict(f_top=1200e6, f_bottom=360e6, fine_range=0.12),
}


@cocotb.test()
@cocotb.parametrize(table=["slow", "fast"], n=[4, 8])
async def cold_start_corner(dut, table, n):
    oscillator = plant.Oscillator(plant.nominal_table(**CORNER_TABLES[table]))
    record, loop = await begin(dut, f"cold_start_corner/table={table}/n={n}", oscillator, phase=0.61)
    _, locked = await lock_from_cold(record, loop, oscillator, n)
    if locked:
        await check_locked(record, loop, oscillator, n)
    conclude(record, loop)


@cocotb.test()
async def search_phases(dut):
    # Sixteen cold starts at N = 7, 1/16 UI apart in starting phase, put the
    # captures that open and close each trial at every place relative to the
    # retiming edge, where the count may resolve either way.
    oscillator = nominal_oscillator()
    record = Record(dut, "search_phases")
    target = 7 * F_REF
    for start in range(16):
        loop = Loop(dut, oscillator, start / 16 + 0.02)
        await loop.reset()
        await enable(loop, 7)
        waited = await await_lock(loop, COLD_START_CYCLES + LOCK_CYCLES)
        last = loop.samples[-1]
        nearest = nearest_bands(oscillator, target, 1 << loop.band_width)
        gain = await loop.read(ADDR_GAIN)
        expected = expected_gain_count(oscillator, last.band)
        record.check(waited is not None and last.lock and last.band in nearest
                     and gain is not None and abs(gain - expected) <= GAIN_TOLERANCE,
                     f"start {start}: lock {last.lock} in band {last.band} (nearer {nearest}), "
                     f"gain_count {gain} against {expected:.1f}")
    record.finish()


@cocotb.test()
@cocotb.parametrize(n=[5, 8])
async def retime_late(dut, n):
    # The replica path keeps the retiming edge within sampler code 4, not on
    # its lower boundary. Here it sits 0.06 UI into the code.
    oscillator = nominal_oscillator()
    record, loop = await begin(dut, f"retime_late/n={n}", oscillator, phase=0.27, retime_ui=0.06)
    _, locked = await lock_from_cold(record, loop, oscillator, n)
    if locked:
        await check_locked(record, loop, oscillator, n)
    conclude(record, loop)


# -----------------------------------------------------------------------------
# Relock after a new control word
# -----------------------------------------------------------------------------


@cocotb.test()
async def relock_6_to_8(dut):
    oscillator = nominal_oscillator()
    record, loop = await begin(dut, "relock_6_to_8", oscillator)
    _, locked = await lock_from_cold(record, loop, oscillator, 6)
    if locked:
        await loop.run(64)
        await set_word(loop, 8)
        written = loop.cycle
        await loop.run(4)
        early = loop.since(written)
        record.check(not early[-1].lock, "lock drops within 4 cycles of the new word")
        record.check(loop.seen("BAND", written) and not loop.seen("BIAS", written),
                     "the new word restarts at BAND, not BIAS")
        waited = await await_lock(loop, RELOCK_CYCLES + LOCK_CYCLES)
        last = loop.samples[-1]
        record.check(waited is not None and last.lock and not last.cal_fail,
                     f"relock at N = 8 within {RELOCK_CYCLES} + {LOCK_CYCLES} cycles of the write "
                     f"({loop.cycle - written} cycles)")
        if last.lock:
            await check_locked(record, loop, oscillator, 8)
    conclude(record, loop)


@cocotb.test()
async def word_during_search(dut):
    oscillator = nominal_oscillator()
    record, loop = await begin(dut, "word_during_search", oscillator, phase=0.2)
    start = await enable(loop, 8)
    searching = await loop.run_until(lambda s: s.state == STATES.get("BAND"), 100)
    await loop.run(20)
    await set_word(loop, 5)
    written = loop.cycle
    waited = await await_lock(loop, COLD_START_CYCLES + LOCK_CYCLES)
    last = loop.samples[-1]
    record.check(searching is not None, f"band search reached at N = 8 ({searching} cycles)")
    record.check(waited is not None and last.lock and not last.cal_fail,
                 f"lock at N = 5 after a new word in band search ({loop.cycle - written} cycles)")
    record.check(len(loop.entries("BAND", written)) == 1 and len(loop.entries("BIAS", start)) == 1,
                 "the new word restarts band search once, without BIAS")
    if last.lock:
        await check_locked(record, loop, oscillator, 5)
    conclude(record, loop)


@cocotb.test()
async def restart_and_disable(dut):
    oscillator = nominal_oscillator()
    record, loop = await begin(dut, "restart_and_disable", oscillator, phase=0.33)
    _, locked = await lock_from_cold(record, loop, oscillator, 6)
    if locked:
        await loop.run(32)
        await loop.write(ADDR_CONTROL, CONTROL_ENABLE | CONTROL_RESTART)
        written = loop.cycle
        await loop.run(3)
        record.check(not loop.samples[-1].lock, "lock drops on a restart")
        waited = await await_lock(loop, COLD_START_CYCLES + LOCK_CYCLES)
        record.check(waited is not None and loop.samples[-1].lock and loop.seen("BIAS", written),
                     f"a restart runs the whole calibration from BIAS and locks ({loop.cycle - written} cycles)")

        await loop.write(ADDR_CONTROL, 0)
        disabled = loop.cycle
        await loop.run(20)
        after = loop.since(disabled + 2)
        record.check(all(not s.lock and not s.dco_en and not s.cal_fail for s in after),
                     "disable stops the DCO and clears lock")
        record.check(all(s.state == STATES.get("IDLE") for s in after if s.status_read), "disable returns to IDLE")
    conclude(record, loop)


# -----------------------------------------------------------------------------
# One-UI reference step in tracking
# -----------------------------------------------------------------------------


async def reference_step(record, loop, step):
    before = loop.samples[-1].phase_error
    start = loop.cycle
    loop.shift_reference(step)
    await loop.run(2)
    jump = loop.samples[-1].phase_error - before
    await loop.run(150)
    after = loop.since(start)
    record.check(abs(jump + 16 * step) <= 2 or abs(jump) <= 2,
                 f"{step:+.0f} UI step reads {jump}/16 UI in phi_E, the step or no whole cycle")
    record.check(all(s.lock for s in after), f"lock kept through a {step:+.0f} UI reference step")
    record.check(all(s.state == STATES.get("TRACK") for s in after if s.status_read),
                 f"TRACK kept through a {step:+.0f} UI reference step")
    worst = max(abs(s.phase_error) for s in after)
    record.check(worst < 2 * 16, f"|phi_E| after a {step:+.0f} UI step stays below 2 UI (worst {worst}/16)")
    run, longest = 0, 0
    for s in after:
        run = run + 1 if abs(s.phase_error) > UNLOCK_WINDOW else 0
        longest = max(longest, run)
    record.check(longest < UNLOCK_CYCLES, f"{longest} consecutive cycles beyond 1/2 UI after the step")
    record.check(all(abs(s.phase_error) <= LOCK_WINDOW for s in after[-50:]),
                 "phi_E back within the lock window 100 cycles after the step")


@cocotb.test()
async def reference_step_track(dut):
    oscillator = nominal_oscillator()
    record, loop = await begin(dut, "reference_step_track", oscillator, phase=0.71)
    _, locked = await lock_from_cold(record, loop, oscillator, 8)
    if locked:
        await loop.run_until(lambda s: s.gear == 1 and s.state == STATES.get("TRACK"), 200)
        await loop.run(64)
        await reference_step(record, loop, +1.0)
        await reference_step(record, loop, -1.0)
    conclude(record, loop)


def lock_boundary(samples):
    """Sampler code boundary (0 to 7) that the sampled DCO phase dithers about."""
    angle = sum(cmath.exp(2j * math.pi * s.phase) for s in samples)
    return round(8 * (cmath.phase(angle) / (2 * math.pi) % 1.0)) % 8


@cocotb.test()
async def reference_step_codes(dut):
    # The reference is aligned to the first capture after enable, so the DCO's
    # starting phase moves the lock point. Sixteen starting phases 1/16 UI
    # apart must lock at every boundary between sampler codes, and each lock
    # takes a step of +1 and -1 UI in tracking.
    oscillator = nominal_oscillator()
    record = Record(dut, "reference_step_codes")
    codes = set()
    for start in range(16):
        loop = Loop(dut, oscillator, start / 16 + 0.01)
        await loop.reset()
        await preset_start(loop, oscillator, 8, TEST_PRESET | TEST_TRACK | TEST_OSCILLATOR)
        settled = await loop.run_until(lambda s: s.lock and s.gear == 1, 200)
        record.check(settled is not None, f"start {start}: lock in tracking from presets ({settled} cycles)")
        if settled is None:
            continue
        await loop.run(32)
        code = lock_boundary(loop.samples[-16:])
        codes.add(code)
        await reference_step(record, loop, +1.0)
        await reference_step(record, loop, -1.0)
        misses = loop.detector_misses
        record.check(not misses, f"lock at code boundary {code}: phi_E steps agree with the DCO phase"
                     + (f", first misses {misses[:3]}" if misses else ""))
    record.check(len(codes) == 8, f"steps taken from lock at code boundaries {sorted(codes)}")
    record.finish()


# -----------------------------------------------------------------------------
# Only the nearer band of the bracketing pair reaches the target
# -----------------------------------------------------------------------------

PAIR_RATIO = 1.0625         # 6% band step, wider than half the fine range


async def nearer_band(dut, name, word, side, offset):
    """The band on one side of the bracket sits offset Hz from the target, and
    the other band of the pair needs a fine code out of range."""
    target = word * F_REF
    oscillator = geometric_table(pair_ratio=PAIR_RATIO, near=(target + offset, side))
    upper, lower = bracket(oscillator, target)
    near, far = (lower, upper) if side == "below" else (upper, lower)
    record, loop = await begin(dut, name, oscillator)
    record.check(needed_fine(oscillator, far, target) is None
                 and needed_fine(oscillator, near, target) is not None,
                 f"table: band {far} cannot reach {target / 1e6:.0f} MHz and band {near} can")
    _, locked = await lock_from_cold(record, loop, oscillator, word)
    if locked:
        await check_locked(record, loop, oscillator, word)
        record.check(loop.samples[-1].band == near, f"band {near} kept, not {far}")
    record.check(not loop.seen("FAIL"), "no FAIL on a target that the nearer band reaches")
    conclude(record, loop)


@cocotb.test()
async def nearer_band_below(dut):
    await nearer_band(dut, "nearer_band_below", 8, "below", -3e6)


@cocotb.test()
async def nearer_band_above(dut):
    await nearer_band(dut, "nearer_band_above", 7, "above", +3e6)


# -----------------------------------------------------------------------------
# Calibration that cannot succeed
# -----------------------------------------------------------------------------


async def expect_fail(record, loop, word, limit, label, before_loop):
    start = await enable(loop, word)
    waited = await loop.run_until(lambda s: s.cal_fail, limit)
    record.check(waited is not None, f"cal_fail within {limit} cycles ({label})")
    await loop.run(100)
    samples = loop.since(start)
    record.check(not any(s.lock for s in samples), f"lock never asserted ({label})")
    record.check(samples[-1].cal_fail and samples[-1].state == STATES.get("FAIL"),
                 f"FAIL and cal_fail held ({label})")
    if before_loop:
        record.check(not loop.seen("ACQUIRE", start) and not loop.seen("TRACK", start),
                     f"FAIL comes before the loop runs ({label})")


@cocotb.test()
async def outside_above(dut):
    oscillator = geometric_table(740e6, 195e6)
    record, loop = await begin(dut, "outside_above", oscillator)
    record.check(oscillator.at(0, FINE_TOP) < 800e6, "table: band 0 at fine 127 stays below 800 MHz")
    await expect_fail(record, loop, 8, FAIL_CYCLES, "800 MHz above every band", True)
    conclude(record, loop, detector=False)


@cocotb.test()
async def outside_below(dut):
    oscillator = geometric_table(1200e6, 440e6)
    record, loop = await begin(dut, "outside_below", oscillator)
    record.check(oscillator.at(BANDS - 1, 0) > 400e6, "table: band 63 at fine 0 stays above 400 MHz")
    await expect_fail(record, loop, 4, FAIL_CYCLES, "400 MHz below every band", True)
    conclude(record, loop, detector=False)


def gain_for(count):
    """Fine gain in Hz per code that gives a gain_count."""
    span = const("GAIN_FINE_HIGH", 96) - const("GAIN_FINE_LOW", 32)
    return count * F_REF / (8 * const("GAIN_CYCLES", 24) * span)


async def gain_bound(dut, name, count, read_back):
    # the target sits on a band's fine-64 frequency, so only the gain can fail
    oscillator = geometric_table(near=(30, 600e6), gain=gain_for(count))
    record, loop = await begin(dut, name, oscillator)
    await expect_fail(record, loop, 6, FAIL_CYCLES, f"gain_count near {count:.0f}", True)
    if read_back:
        gain = await loop.read(ADDR_GAIN)
        record.check(gain is not None and abs(gain - count) <= GAIN_TOLERANCE,
                     f"GAIN reads the measured {gain} against {count:.1f}")
    conclude(record, loop, detector=False)


@cocotb.test()
async def gain_below_bound(dut):
    await gain_bound(dut, "gain_below_bound", const("GAIN_COUNT_MIN") / 2, True)


@cocotb.test()
async def gain_above_bound(dut):
    await gain_bound(dut, "gain_above_bound", min(1.5 * const("GAIN_COUNT_MAX"), 250), False)


# -----------------------------------------------------------------------------
# Three restarts that never reach TRACK
# -----------------------------------------------------------------------------


@cocotb.test()
async def failed_restarts(dut):
    # The DAC stops rising above code 76 while the nearer band needs code 84,
    # so every attempt drives fine to the top rail. Its gain is set so that the
    # compressed gain_count still sits inside the bounds.
    word, needed, top = 6, 20, 76
    target = word * F_REF
    bound_low, bound_high = const("GAIN_COUNT_MIN"), const("GAIN_COUNT_MAX")
    compressed = math.sqrt(bound_low * bound_high)
    span = const("GAIN_FINE_HIGH", 96) - const("GAIN_FINE_LOW", 32)
    gain = gain_for(compressed * span / (top - const("GAIN_FINE_LOW", 32)))
    centre = target - needed * gain
    ratio = 1 + 3 * needed * gain / centre
    table = geometric_table(gain=gain, pair_ratio=ratio, near=(centre, "below"))
    oscillator = CompressedDac(table, top)
    record, loop = await begin(dut, "failed_restarts", oscillator)
    near = nearest_bands(table, target, BANDS)
    record.check(len(near) == 1 and needed_fine(table, near[0], target) > top,
                 f"table: the nearer band {near} needs a code above {top}")
    start = await enable(loop, word)
    waited = await loop.run_until(lambda s: s.cal_fail, RESTART_CYCLES)
    await loop.run(50)
    samples = loop.since(start)
    bands = len(loop.entries("BAND", start))
    record.check(waited is not None, f"cal_fail within {RESTART_CYCLES} cycles ({loop.cycle - start} run)")
    record.check(samples[-1].state == STATES.get("FAIL") and samples[-1].cal_fail, "ends in FAIL with cal_fail")
    record.check(not any(s.lock for s in samples), "lock never asserted")
    record.check(not loop.seen("TRACK", start), "TRACK never reached")
    record.check(RESTART_LIMIT <= bands <= RESTART_LIMIT + 1,
                 f"{bands} band searches for a limit of {RESTART_LIMIT} restarts")
    record.check(len(loop.entries("BIAS", start)) == 1, "restarts go to BAND, not BIAS")
    conclude(record, loop, detector=False)


# -----------------------------------------------------------------------------
# Refused control words
# -----------------------------------------------------------------------------


@cocotb.test()
async def refused_words(dut):
    oscillator = nominal_oscillator()
    record, loop = await begin(dut, "refused_words", oscillator, phase=0.52)
    _, locked = await lock_from_cold(record, loop, oscillator, 6)
    if locked:
        await loop.run(64)
        record.check(loop.samples[-1].word_error == 0, "word_error low before a refused word")
        for refused in (3, 9, 15):
            start = loop.cycle
            await loop.write(ADDR_WORD, refused)
            await loop.run(30)
            after = loop.since(start)
            word = await loop.read(ADDR_WORD)
            await loop.run(2)
            record.check(after[-1].word_error == 1, f"word {refused} sets word_error")
            record.check(word == 6, f"word {refused} refused, WORD reads {word}")
            record.check(all(s.lock for s in after) and not loop.seen("BAND", start),
                         f"word {refused} keeps lock and starts no band search")
        await check_locked(record, loop, oscillator, 6, cycles=64, label="after the refused words")
    conclude(record, loop)


# -----------------------------------------------------------------------------
# Register writes in lock
# -----------------------------------------------------------------------------


@cocotb.test()
async def writes_in_lock(dut):
    oscillator = nominal_oscillator()
    record, loop = await begin(dut, "writes_in_lock", oscillator, phase=0.87)
    _, locked = await lock_from_cold(record, loop, oscillator, 5)
    if locked:
        await loop.run(64)
        band = loop.samples[-1].band
        fine = loop.samples[-1].fine
        start = loop.cycle
        for address, data in ((ADDR_BAND, band ^ 0x05), (ADDR_FINE, 10), (ADDR_GAIN, 200),
                              (ADDR_SPARE, 0x55), (ADDR_TEST, 0), (ADDR_CONTROL, CONTROL_ENABLE)):
            await loop.write(address, data)
            await loop.run(8)
        read_band = await loop.read(ADDR_BAND)
        await loop.run(40)
        after = loop.since(start)
        record.check(all(s.lock for s in after), "lock held through writes to every register")
        record.check(not loop.seen("BAND", start) and not loop.seen("BIAS", start), "no restart from the writes")
        record.check(all(s.band == band for s in after), f"band stays {band}")
        record.check(all(abs(s.fine - fine) <= 3 for s in after), f"fine stays within 3 codes of {fine}")
        record.check(read_band == band, f"BAND reads the active band {band} ({read_band})")
        # GAIN now holds the written preset, so it is not read back
        await check_locked(record, loop, oscillator, 5, cycles=64, label="after the writes", gain=False)
    conclude(record, loop)


# -----------------------------------------------------------------------------
# Stopped DCO
# -----------------------------------------------------------------------------


@cocotb.test()
async def stopped_dco(dut):
    oscillator = nominal_oscillator()
    record, loop = await begin(dut, "stopped_dco", oscillator, phase=0.05)
    _, locked = await lock_from_cold(record, loop, oscillator, 7)
    if locked:
        await loop.run(64)
        start = loop.cycle
        loop.stopped = True
        await loop.run(4)
        record.check(not loop.samples[-1].lock, "lock drops within 4 cycles of the DCO stopping")
        record.check(loop.seen("BAND", start) and not loop.seen("BIAS", start), "the loss of lock restarts at BAND")
        await loop.run(300)
        record.check(not any(s.lock for s in loop.since(start + 4)), "no lock while the DCO stands")

        loop.stopped = False
        await loop.write(ADDR_CONTROL, CONTROL_ENABLE | CONTROL_RESTART)
        resumed = loop.cycle
        await loop.run(3)
        waited = await await_lock(loop, COLD_START_CYCLES + LOCK_CYCLES)
        last = loop.samples[-1]
        record.check(waited is not None and last.lock and not last.cal_fail,
                     f"lock after the DCO runs again and a restart ({loop.cycle - resumed} cycles)")
        record.check(not any(s.cal_fail for s in loop.since(resumed + 3)), "cal_fail clears on the restart")
        if last.lock:
            await check_locked(record, loop, oscillator, 7, cycles=64, label="after the restart")
    conclude(record, loop, detector=False)


# -----------------------------------------------------------------------------
# Fine DAC lost in lock
# -----------------------------------------------------------------------------


class FrozenDac:
    """DCO whose fine DAC can stop following its code, leaving a frequency offset."""

    def __init__(self, oscillator):
        self.oscillator = oscillator
        self.frozen = None

    def at(self, band, fine):
        if self.frozen is None:
            return self.oscillator.at(band, fine)
        code, offset = self.frozen
        return self.oscillator.at(band, code) + offset

    frequency = at


@cocotb.test()
async def drift_unlock(dut):
    # A 4 MHz offset walks the phase 0.04 UI a period, so the error passes
    # 1/2 UI long before 2 UI and only the rule of consecutive cycles can
    # drop lock while the error is below 2 UI.
    oscillator = FrozenDac(nominal_oscillator())
    record, loop = await begin(dut, "drift_unlock", oscillator, phase=0.45)
    _, locked = await lock_from_cold(record, loop, oscillator, 8)
    if locked:
        await loop.run(64)
        start = loop.cycle
        last = loop.samples[-1]
        oscillator.frozen = (last.fine, -4e6)
        dropped = await loop.run_until(lambda s: not s.lock, 200)
        before = loop.since(start)[:-1]
        run = 0
        for s in reversed(before):
            if abs(s.phase_error) <= UNLOCK_WINDOW:
                break
            run += 1
        worst = max(abs(s.phase_error) for s in before)
        rails = sum(1 for s in before[-UNLOCK_CYCLES:] if s.fine in (0, FINE_TOP))
        record.check(dropped is not None, f"lock drops after the DAC stops ({dropped} cycles)")
        record.check(UNLOCK_CYCLES - 1 <= run <= UNLOCK_CYCLES + 1 and worst <= 2 * 16 and rails == 0,
                     f"lock drops after {run} cycles beyond 1/2 UI with |phi_E| at most {worst}/16 UI")

        oscillator.frozen = None
        waited = await await_lock(loop, COLD_START_CYCLES + LOCK_CYCLES)
        record.check(waited is not None and loop.samples[-1].lock and loop.seen("BAND", start)
                     and not loop.seen("BIAS", start),
                     f"the loss of lock restarts at BAND and locks again ({waited} cycles)")
    conclude(record, loop)


# -----------------------------------------------------------------------------
# Preset start in tracking
# -----------------------------------------------------------------------------


@cocotb.test()
async def preset_track(dut):
    # The DCO is started first with oscillator_on, so the reference is aligned
    # to a running DCO when the loop is enabled.
    oscillator = nominal_oscillator()
    record, loop = await begin(dut, "preset_track", oscillator, phase=0.4)
    band, fine = await preset_start(loop, oscillator, 8, TEST_PRESET | TEST_TRACK | TEST_OSCILLATOR)
    before = loop.samples[-2]
    record.check(before.dco_en == 1 and before.band == band and before.fine == fine,
                 "oscillator_on runs the DCO at the presets before enable")

    start = loop.cycle
    waited = await await_lock(loop, LOCK_CYCLES + 40)
    record.check(waited is not None and loop.samples[-1].lock,
                 f"lock from presets within {LOCK_CYCLES} + 40 cycles ({waited})")
    await loop.run(64)
    after = loop.since(start)
    record.check(not any(loop.seen(name, start) for name in ("BIAS", "BAND", "GAIN")),
                 "preset mode skips BIAS, BAND and GAIN")
    record.check(all(s.band == band for s in after), f"band stays at the preset {band}")
    record.check(all(s.gear == 1 for s in after[4:]), "start_track runs the tracking gear")
    locked = [s for s in after if s.lock]
    record.check(locked and all(abs(s.fine - fine) <= 3 for s in locked), f"fine within 3 codes of {fine} in lock")
    record.check(locked and all(abs(s.phase_error) <= UNLOCK_WINDOW for s in locked), "phi_E small in lock")
    conclude(record, loop)


# -----------------------------------------------------------------------------
# Sigma-delta against the model
# -----------------------------------------------------------------------------

# The model's fine code after step k is the one the logic registers on the
# falling edge after the next rising edge, read two samples later.
MODEL_LAG      = 2
MODEL_CYCLES   = 400
MODEL_FRACTION = 0.4          # of a fine step, above the band's code 64


def model_codes(samples, word, band, fine, gain_count, dither_bits=None, early=False):
    """Fine codes of model/loop.py's Logic fed the given captures after a preset start.

    dither_bits replaces the package's DITHER_BITS, and early takes the carry
    of S[k-1] + f[k] in place of S[k-1] + f[k-1]; both stand for faults that
    the comparison must catch.
    """
    constants = dict(MODEL_CONSTANTS)
    if dither_bits is not None:
        constants["DITHER_BITS"] = dither_bits
    logic = model_loop.Logic(constants, word)
    logic.preset(band, fine, gain_count)

    def early_carry(y, point, bits, residue, fraction):
        mask = (1 << bits) - 1
        fraction = (y >> (point - bits)) & mask
        total = residue + fraction
        return (y >> point) + (total >> bits), total & mask, fraction

    dithered = model_loop.dithered
    if early:
        model_loop.dithered = early_carry
    try:
        codes = []
        for sample in samples:
            logic.step(sample.word, sample.count)
            codes.append(logic.fine)
    finally:
        model_loop.dithered = dithered
    return codes


def code_mismatches(codes, samples):
    return [(sample.cycle, sample.fine, code) for code, sample in zip(codes, samples) if sample.fine != code]


@cocotb.test()
async def sigma_delta_model(dut):
    # The band's fine-64 frequency sits MODEL_FRACTION of a step below the
    # target, so the carry toggles in lock. The preset code starts six codes
    # low, so acquisition and the gear shift are compared too.
    word = 8
    target = word * F_REF
    band = 40
    gain = RANGE_SHARE * target
    oscillator = geometric_table(near=(band, target - MODEL_FRACTION * gain))
    record, loop = await begin(dut, "sigma_delta_model", oscillator, phase=0.27)
    record.check(MODEL_CONSTANTS.get("DITHER_BITS", 0) > 0,
                 f"the package sets DITHER_BITS ({MODEL_CONSTANTS.get('DITHER_BITS')})")

    fine = needed_fine(oscillator, band, target) - 6
    gain_count = round(expected_gain_count(oscillator, band))
    await set_word(loop, word)
    await loop.write(ADDR_BAND, band)
    await loop.write(ADDR_FINE, fine)
    await loop.write(ADDR_GAIN, gain_count)
    await loop.write(ADDR_TEST, TEST_PRESET | TEST_OSCILLATOR)
    await loop.run(20)

    # The enable is registered on the falling edge of its write cycle, so the
    # capture after it is the model's first, taken in IDLE.
    await loop.write(ADDR_CONTROL, CONTROL_ENABLE)
    start = loop.cycle
    await loop.run(MODEL_CYCLES + MODEL_LAG)

    captures = loop.since(start)[:MODEL_CYCLES]
    read = loop.since(start + MODEL_LAG)[:MODEL_CYCLES]
    codes = model_codes(captures, word, band, fine, gain_count)
    misses = code_mismatches(codes, read)
    record.check(not misses, f"fine agrees with the model in {len(read)} cycles"
                 + (f", first misses (cycle, logic, model) {misses[:3]}" if misses else ""))
    record.check(loop.seen("TRACK", start) and read[-1].lock, "the compared run locks in the tracking gear")

    # The carry must move the code in lock, and a model without it or with it
    # a cycle early must not match.
    dropped = code_mismatches(model_codes(captures, word, band, fine, gain_count, dither_bits=0), read)
    early = code_mismatches(model_codes(captures, word, band, fine, gain_count, early=True), read)
    locked = [s.cycle for s in read if s.lock]
    carried = [cycle for cycle, _, _ in dropped if cycle in locked]
    record.check(len(carried) >= len(locked) // 5,
                 f"the carry raises the code in {len(carried)} of {len(locked)} locked cycles")
    record.check(len(early) >= len(locked) // 10,
                 f"a carry a cycle early misses in {len(early)} cycles")
    conclude(record, loop)
