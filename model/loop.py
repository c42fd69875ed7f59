# -----------------------------------------------------------------------------
# loop.py         sampled loop, linear and cycle by cycle
# -----------------------------------------------------------------------------
"""Loop of the logic and the DCO, per reference cycle.

The filter follows the equations stated in rtl/vintap_filter.sv, with the
integrator D = INTEGRATOR_DELAY cycles behind its sample:

    phi_E[k] = R_R[k] - R_V[k] + 1                  (1/16 UI)
    y[k]     = L + A p[k] + I[k-D]
    I[k]     = I[k-1] + R p[k]
    fine[k]  = clamp(floor(y[k]) + c[k], 0, 127)
    c[k]     = carry of S[k-1] + f[k-1] out of DITHER_BITS
    S[k]     = (S[k-1] + f[k-1]) mod 2^DITHER_BITS

f[k] is the fraction of y[k] in DITHER_BITS bits, so c is a first-order
sigma-delta on the fraction and the mean code is y. S and f start at zero
when the filter loads. A package without DITHER_BITS leaves c at zero.

fine[k] reaches the ring 1.5 reference periods after edge k plus the
drivers' delay. Polynomials are ascending in x = z^-1.
"""

import math
from dataclasses import dataclass, field

import numpy as np
from numpy.polynomial import polynomial as P
from scipy.optimize import brentq, minimize_scalar

from plant import FINE_CODES, PHASE_MODULO, PHASE_STEPS, Capture, segment

LATENCY    = 1.5        # reference periods, sampling edge to registered code
STEP       = 2          # one sampler step in 1/16 UI
HALF_POWER = 1 / math.sqrt(2)
GEARS      = ("acquisition", "tracking")
TARGETS    = {"acquisition": 5e6, "tracking": 2e6}


class LoopError(Exception):
    pass


# -----------------------------------------------------------------------------
# Coefficients
# -----------------------------------------------------------------------------

def divide(numerator, divisor):
    """Coefficient division of the logic, rounded to nearest."""
    return (numerator + divisor // 2) // divisor


@dataclass(frozen=True)
class Coefficients:
    """Filter coefficients as the RTL holds them.

    rho is in 2^-COEFF_FRAC fine codes per 1/16 UI, alpha in 2^-(COEFF_FRAC -
    shift) fine codes, where shift is ALPHA_SHIFT of the package (4 when the
    package does not name it, as vintap_filter.sv states).
    """
    alpha_acquisition: int
    rho_acquisition:   int
    alpha_tracking:    int
    rho_tracking:      int
    shift:             int = 0

    @classmethod
    def divided(cls, constants, gain_count):
        shift = constants.get("ALPHA_SHIFT", 4)
        alphas = [divide(constants[name] >> shift, gain_count) for name in ("ALPHA_ACQ_NUM", "ALPHA_TRK_NUM")]
        rhos = [divide(constants[name], gain_count) for name in ("RHO_ACQ_NUM", "RHO_TRK_NUM")]
        return cls(alphas[0], rhos[0], alphas[1], rhos[1], shift)

    def gear(self, name):
        """alpha and rho of a gear, both in 2^-COEFF_FRAC units."""
        if name == "acquisition":
            return self.alpha_acquisition << self.shift, self.rho_acquisition
        return self.alpha_tracking << self.shift, self.rho_tracking


def loop_gain(coefficient, constants, k_hz, fref):
    """Coefficient as UI per reference cycle per UI of phase error."""
    return coefficient * PHASE_STEPS * k_hz / (fref * 2 ** constants["COEFF_FRAC"])


def ideal_gain_count(constants, k_hz, fref):
    """gain_count of an exact measurement at DCO gain k_hz (1/8 UI)."""
    span = constants["GAIN_FINE_HIGH"] - constants["GAIN_FINE_LOW"]
    return 8 * constants["GAIN_CYCLES"] * span * k_hz / fref


def gain_numerator(gain, constants):
    """NUM of a gain in UI per cycle per UI, as the gain fit writes it."""
    span = constants["GAIN_FINE_HIGH"] - constants["GAIN_FINE_LOW"]
    return round(gain * 8 * constants["GAIN_CYCLES"] * span / 16 * 2 ** constants["COEFF_FRAC"])


# -----------------------------------------------------------------------------
# Linear loop
# -----------------------------------------------------------------------------

def filter_polynomials(alpha, rho, delay=1):
    """y / p = alpha + rho x^D / (1 - x), the integrator used D periods later."""
    if rho == 0:
        return np.array([alpha]), np.array([1.0])
    numerator = np.zeros(max(delay, 1) + 1)
    numerator[0] += alpha
    numerator[1] -= alpha
    numerator[delay] += rho
    return numerator, np.array([1.0, -1.0])


def dco_polynomials(lag):
    """Phase per unit of gain-scaled code: the step splits over two periods."""
    if lag < 1:
        raise LoopError(f"latency {lag:g} periods is below one period")
    whole = int(math.floor(lag))
    part = lag - whole
    numerator = np.zeros(whole + 3)
    numerator[whole + 1] = 1 - part
    numerator[whole + 2] = part
    return numerator, np.array([1.0, -1.0])


def loop_polynomials(alpha, rho, lag, delay=1):
    """Numerator and characteristic polynomial of theta / phi_R."""
    filter_num, filter_den = filter_polynomials(alpha, rho, delay)
    dco_num, dco_den = dco_polynomials(lag)
    open_num = P.polymul(filter_num, dco_num)
    open_den = P.polymul(filter_den, dco_den)
    return open_num, P.polyadd(open_den, open_num)


def closed_loop(frequency, alpha, rho, lag, fref, delay=1):
    numerator, characteristic = loop_polynomials(alpha, rho, lag, delay)
    x = np.exp(-2j * np.pi * np.asarray(frequency, dtype=float) / fref)
    return P.polyval(x, numerator) / P.polyval(x, characteristic)


def error_transfer(frequency, alpha, rho, lag, fref, delay=1):
    """theta / theta_free of noise added at the DCO."""
    return 1 - closed_loop(frequency, alpha, rho, lag, fref, delay)


def poles(alpha, rho, lag, delay=1):
    _, characteristic = loop_polynomials(alpha, rho, lag, delay)
    return np.roots(characteristic)


def linear_response(alpha, rho, lag, fref, delay=1):
    """-3 dB bandwidth (Hz) and peaking (dB) of theta / phi_R."""
    if np.max(np.abs(poles(alpha, rho, lag, delay))) >= 1:
        raise LoopError(f"loop unstable at alpha {alpha:g}, rho {rho:g}")
    return bandwidth_and_peaking(lambda f: abs(closed_loop(f, alpha, rho, lag, fref, delay)), fref)


def bandwidth_and_peaking(magnitude, fref, low=1e-4, points=801):
    """-3 dB point and peak of a magnitude response given as a function."""
    grid = np.geomspace(low * fref, 0.5 * fref, points)
    values = np.array([magnitude(f) for f in grid])
    top = int(np.argmax(values))
    lower, upper = grid[max(top - 1, 0)], grid[min(top + 1, len(grid) - 1)]
    peak = minimize_scalar(lambda f: -magnitude(f), bounds=(lower, upper), method="bounded",
                           options={"xatol": 1e-4 * grid[top]})
    peaking = 20 * math.log10(max(-peak.fun, values[top], 1.0))
    below = top + np.flatnonzero(values[top:] < HALF_POWER)
    if not below.size:
        raise LoopError("no -3 dB point below fref / 2")
    index = below[0]
    bandwidth = brentq(lambda f: magnitude(f) - HALF_POWER, grid[index - 1], grid[index],
                       xtol=1e-6 * grid[index])
    return bandwidth, peaking


# -----------------------------------------------------------------------------
# Logic
# -----------------------------------------------------------------------------

def dithered(y, point, bits, residue, fraction):
    """Code of y (point fractional bits) plus the sigma-delta carry of the
    previous fraction; returns code, residue and this cycle's fraction."""
    total = residue + fraction
    mask = (1 << bits) - 1
    return (y >> point) + (total >> bits), total & mask, (y >> (point - bits)) & mask


def wrapped(value):
    """9-bit phase word as a signed number."""
    value %= PHASE_MODULO
    return value - PHASE_MODULO if value >= PHASE_MODULO // 2 else value


class Logic:
    """Sequencer, detector adder and filter of the RTL, one call per FREF edge.

    step() takes the word and count sampled at edge k and leaves in band,
    fine and enable the codes that the logic registers 1.5 periods after it.
    Counting, rounding and the order of the states follow the RTL.
    """

    def __init__(self, constants, word, rounding=True, hold_gear=False):
        c = self.constants = constants
        self.word = word
        self.rounding = rounding
        self.hold_gear = hold_gear
        self.one = 2 ** c["COEFF_FRAC"]
        self.capture = Capture()
        self.state = "IDLE"
        self.band = c.get("BAND_START", 1 << (c["BAND_BITS"] - 1))
        self.fine = c.get("FINE_START", 64)
        self.enable = False
        self.gear = "acquisition"
        self.lock = False
        self.cal_fail = False
        self.phi = None
        self.gain_count = None
        self.coefficients = None
        self.shifted = False
        self.preset_mode = False
        self.track_start = False
        self.start_error = 0
        self.restarts = 0
        self.counter = 0
        self.trial = 0
        self.search = 0
        self.accumulator = 0
        self.rv = 0
        self.reference = 0
        self.reference_now = 0
        self.word_changed = False
        self.waiting = False
        self.aligning = False
        self.loss = False
        self.log = []
        self.load_filter(self.fine)

    # -------------------------------------------------------------------------
    # Commands
    # -------------------------------------------------------------------------

    def start(self):
        """CONTROL enable written; the IDLE cycle that follows moves to BIAS."""
        self.enable = True
        self.enter("IDLE")

    def new_word(self, word):
        self.word = word
        self.word_changed = True

    def preset(self, band, fine, gain_count, track=False, start_error=0):
        """Preset mode: codes and gain from the registers, divided while idle."""
        self.preset_mode = True
        self.track_start = track
        self.enable = True
        self.band, self.fine = band, fine
        self.gain_count = gain_count
        self.coefficients = Coefficients.divided(self.constants, gain_count)
        self.start_error = start_error
        self.enter("IDLE")

    # -------------------------------------------------------------------------
    # Helpers
    # -------------------------------------------------------------------------

    def enter(self, state):
        self.state = state
        self.counter = 0
        self.log.append(state)

    def load_filter(self, fine, gear="acquisition"):
        self.fine = int(fine)
        self.delay = self.constants.get("INTEGRATOR_DELAY", 1)
        self.history = [self.fine * self.one + self.one // 2] * self.delay
        self.residue = 0
        self.fraction = 0
        self.loop_cycle = 0
        self.shift_at = None
        self.gear = gear
        self.small = 0

    def begin_band(self):
        self.enter("BAND")
        self.trial = 0
        self.search = 0
        self.band = self.constants.get("BAND_START", 1 << (self.constants["BAND_BITS"] - 1))
        self.fine = self.constants.get("FINE_START", 64)

    def begin_loop(self, fine):
        c = self.constants
        gear = "tracking" if self.preset_mode and self.track_start else "acquisition"
        self.load_filter(fine, gear)
        self.enter("TRACK" if gear == "tracking" else "ACQUIRE")
        self.waiting = True
        self.aligning = False
        self.lock_count = self.wide_count = self.rail_count = 0
        if gear == "tracking":
            self.restarts = 0
        self.shifted = False
        self.lock = False
        self.divide_cycles = c["DIVIDE_CYCLES"] + 3

    def fail(self):
        self.enter("FAIL")
        self.enable = False
        self.lock = False
        self.cal_fail = True

    # -------------------------------------------------------------------------
    # One reference edge
    # -------------------------------------------------------------------------

    def step(self, word, count):
        c = self.constants
        band, fine, enable = self.band, self.fine, self.enable
        running = self.state in ("ACQUIRE", "TRACK")
        rv = self.capture.decode(word, count)
        increment = ((rv - self.rv) % PHASE_MODULO) >> 1
        self.rv = rv
        self.phi = None
        self.counter += 1
        cycle = self.counter - 1
        changed = self.word_changed
        self.word_changed = False

        state = self.state
        if state == "IDLE" and self.enable:
            if self.preset_mode:
                self.begin_loop(self.fine)
            else:
                self.enter("BIAS")
                self.band = c.get("BAND_START", 1 << (c["BAND_BITS"] - 1))
                self.fine = c.get("FINE_START", 64)

        elif state == "BIAS":
            if cycle == c["BIAS_CYCLES"] - 1:
                self.begin_band()

        elif state in ("BAND", "GAIN"):
            # advance from the capture of cycle SETTLE to the span's last one
            settle = c["BAND_SETTLE_CYCLES"]
            span = c["BAND_TRIAL_CYCLES"] if state == "BAND" else c["GAIN_CYCLES"]
            if settle < cycle <= settle + span:
                self.accumulator += increment
            last = self.trial == (c["BAND_BITS"] if state == "BAND" else 1)
            if changed:
                self.begin_band()
            elif cycle == settle + span + (1 if last else 0):
                measured, self.accumulator = self.accumulator, 0
                if state == "BAND":
                    self.band_decision(measured)
                else:
                    self.gain_decision(measured)

        elif state == "DIVIDE":
            if changed:
                self.begin_band()
            elif cycle == self.divide_cycles - 1:
                if not 0 <= self.predicted <= FINE_CODES - 1:
                    self.fail()
                else:
                    self.begin_loop(self.predicted)

        elif state in ("ACQUIRE", "TRACK"):
            self.loop_step(rv, changed, segment(word)[1])

        if self.state in ("BAND", "GAIN") and self.counter == 0:
            self.accumulator = 0

        # prediction, and the step flag that untrusts the next captures
        step = self.band != band or (self.fine != fine and self.state not in ("ACQUIRE", "TRACK")) \
            or not self.enable
        if self.state in ("ACQUIRE", "TRACK") and self.waiting and self.fine != fine:
            step = True
        self.capture.commit(rv, step, running, self.word)

    def band_decision(self, measured):
        c = self.constants
        target = 8 * self.word * c["BAND_TRIAL_CYCLES"]
        faster = measured >= target
        distance = abs(measured - target)
        last = (1 << c["BAND_BITS"]) - 1
        self.counter = 0
        trial = self.trial
        self.trial += 1
        if trial < c["BAND_BITS"] - 1:
            self.search = self.band if faster else self.search
            self.band = self.search | (1 << (c["BAND_BITS"] - 2 - trial))
        elif trial == c["BAND_BITS"] - 1:
            self.search = self.band if faster else self.search
            self.last_band, self.last_error = self.band, distance
            if faster and self.band == last:
                self.begin_gain()
            else:
                self.band = self.band + 1 if faster else self.band - 1
        else:
            self.band = self.band if distance < self.last_error else self.last_band
            self.begin_gain()

    def begin_gain(self):
        self.enter("GAIN")
        self.trial = 0
        self.fine = self.constants["GAIN_FINE_LOW"]

    def gain_decision(self, measured):
        c = self.constants
        self.counter = 0
        if self.trial == 0:
            self.trial = 1
            self.gain_low = measured
            self.fine = c["GAIN_FINE_HIGH"]
            return
        span = measured - self.gain_low
        reach = 8 * self.word * c["GAIN_CYCLES"] + measured - 2 * self.gain_low
        if not c["GAIN_COUNT_MIN"] <= span <= c["GAIN_COUNT_MAX"] or reach < 0:
            self.fail()
            return
        self.gain_count = span
        numerator = reach * (c["GAIN_FINE_HIGH"] - c["GAIN_FINE_LOW"]) + span // 2
        self.predicted = numerator // span - (c["GAIN_FINE_HIGH"] - c["GAIN_FINE_LOW"]) + c["GAIN_FINE_LOW"]
        self.coefficients = Coefficients.divided(c, span)
        self.divide_cycles = c["DIVIDE_CYCLES"] + 3
        self.enter("DIVIDE")

    def loop_step(self, rv, changed, clean=True):
        c = self.constants
        if changed or self.loss:
            if self.loss and self.restarts == c["RESTART_LIMIT"]:
                self.fail()
                return
            self.restarts = 0 if changed else self.restarts + 1
            self.lock = False
            self.loss = False
            self.begin_band()
            return
        if self.waiting:
            self.waiting = False
            self.aligning = True
            return
        if self.aligning:
            self.aligning = False
            self.reference = rv + 1
            phi = 1
        else:
            if self.start_error:
                self.reference += self.start_error
                self.start_error = 0
            phi = wrapped(self.reference - rv)
        self.reference_now = self.reference
        self.reference += PHASE_STEPS * self.word
        self.phi = phi
        p = max(-c["PHI_CLIP"], min(c["PHI_CLIP"], phi))

        # lock and loss of lock on this sample; a loss acts a cycle later
        in_window = abs(phi) <= c["LOCK_WINDOW"]
        wide = abs(phi) > c["UNLOCK_WINDOW"]
        beyond = abs(phi) > c["UNLOCK_LIMIT"]
        at_rail = self.fine in (0, FINE_CODES - 1)
        self.loss = ((self.lock and (beyond or (wide and self.wide_count == c["UNLOCK_CYCLES"] - 1)))
                     or (at_rail and self.rail_count == c["RAIL_CYCLES"] - 1))
        self.lock = self.lock or (in_window and self.lock_count == c["LOCK_CYCLES"] - 1)
        self.lock_count = 0 if not in_window else min(self.lock_count + 1, c["LOCK_CYCLES"])
        self.wide_count = 0 if not wide else min(self.wide_count + 1, c["UNLOCK_CYCLES"])
        self.rail_count = 0 if not at_rail else min(self.rail_count + 1, c["RAIL_CYCLES"])

        # filter, as the equations of vintap_filter.sv state
        coefficients = self.coefficients
        shift_bits = coefficients.shift
        k = self.loop_cycle
        shifting = self.shift_at == k
        if self.gear == "tracking" and (self.shift_at is None or k >= self.shift_at + self.delay):
            alpha = coefficients.alpha_tracking
        else:
            alpha = coefficients.alpha_acquisition
        if shifting:
            rho = coefficients.rho_acquisition + ((coefficients.alpha_acquisition
                                                   - coefficients.alpha_tracking) << shift_bits)
        elif self.gear == "tracking":
            rho = coefficients.rho_tracking
        else:
            rho = coefficients.rho_acquisition

        previous = self.fine
        if clean:
            y = (self.history[-self.delay] >> shift_bits) + alpha * p
            if self.rounding:
                code, self.residue, self.fraction = dithered(
                    y, c["COEFF_FRAC"] - shift_bits, c.get("DITHER_BITS", 0),
                    self.residue, self.fraction)
                self.fine = max(0, min(FINE_CODES - 1, code))
            else:
                code = y / 2 ** (c["COEFF_FRAC"] - shift_bits) - 0.5
                self.fine = max(0.0, min(FINE_CODES - 1.0, code))
            pushing = (previous >= FINE_CODES - 1 and p > 0) or (previous <= 0 and p < 0)
            level = self.history[-1] if pushing else max(0, self.history[-1] + rho * p)
        else:
            level = self.history[-1]
        self.history = self.history[1:] + [level]
        self.loop_cycle += 1

        # gear: the shift comes two cycles after the GEAR_CYCLES-th small sample
        if shifting:
            self.gear = "tracking"
            self.shifted = True
            self.restarts = 0
            self.state = "TRACK"
            self.log.append("TRACK")
        if self.gear == "acquisition" and self.shift_at is None:
            small = abs(phi) <= c["GEAR_WINDOW"]
            self.small = 0 if not small else min(self.small + 1, c["GEAR_CYCLES"])
            if self.small == c["GEAR_CYCLES"] and not self.hold_gear:
                self.shift_at = k + 2


# -----------------------------------------------------------------------------
# Logic and DCO together
# -----------------------------------------------------------------------------

@dataclass
class Record:
    """Per-cycle trace of a run."""
    time:   list = field(default_factory=list)
    phase:  list = field(default_factory=list)
    phi:    list = field(default_factory=list)
    error:  list = field(default_factory=list)
    fine:   list = field(default_factory=list)
    band:   list = field(default_factory=list)
    state:  list = field(default_factory=list)
    gear:   list = field(default_factory=list)
    lock:   list = field(default_factory=list)


class Loop:
    """Logic and plant stepped one reference edge at a time.

    The reference edges sit at k T plus an optional time shift (s) per edge,
    which is how reference phase modulation enters.
    """

    def __init__(self, logic, plant):
        self.logic = logic
        self.plant = plant
        self.period = plant.period
        self.cycle = 0
        self.record = Record()
        self.reference_phase = None

    def run(self, cycles, shift=None, until=None):
        logic, plant, record = self.logic, self.plant, self.record
        for index in range(cycles):
            k = self.cycle
            offset = 0.0 if shift is None else float(shift[index])
            time = k * self.period + offset
            word, count = plant.sample(time)
            logic.step(word, count)
            plant.apply(time + LATENCY * self.period, logic.band, logic.fine, logic.enable)

            record.time.append(time)
            record.phase.append(plant.phase)
            record.phi.append(logic.phi)
            record.fine.append(logic.fine)
            record.band.append(logic.band)
            record.state.append(logic.state)
            record.gear.append(logic.gear)
            record.lock.append(logic.lock)
            if logic.phi is not None and logic.state in ("ACQUIRE", "TRACK"):
                reference = (logic.reference_now - 1) / PHASE_STEPS
                error = reference - plant.phase
                # R_R and R_V agree modulo 32 UI only
                if self.reference_phase is None or record.error[-1] is None:
                    self.reference_phase = 32 * round(error / 32)
                record.error.append(error - self.reference_phase)
            else:
                record.error.append(None)
            self.cycle += 1
            if until is not None and until(logic):
                break
        return record


def settled_cycle(record, limit=STEP, states=("ACQUIRE", "TRACK")):
    """First cycle after which |phi_E| stays within limit in the loop states."""
    last = None
    for k, (phi, state) in enumerate(zip(record.phi, record.state)):
        if state not in states or phi is None or abs(phi) > limit:
            last = k
    if last is None:
        return 0
    if last + 1 >= len(record.phi):
        return None
    return last + 1
