# -----------------------------------------------------------------------------
# plant.py        DCO and phase detector per reference cycle
# -----------------------------------------------------------------------------
"""DCO and phase detector as the logic sees them, one reference edge at a time.

Phase is in UI (DCO periods). Sampler j compares tap j with tap j+4, so its
bit is high while the DCO phase after tap j's rising crossing lies between
its offset o_j and 1/2 - o_j (a positive offset is a late rising decision and
an early falling one). The count is the edge counter registered on the
retiming edge, which sits half a period after tap 0 rises (sampler code 4),
plus retime_ui. The logic decodes both into R_V = 16 count + 2 segment in
1/16 UI, and Capture below repeats that decode.
"""

import math
from dataclasses import dataclass, field

import numpy as np

F_REF        = 100e6      # Hz
BANDS        = 64
FINE_CODES   = 128
TABLE_FINES  = (0, 64, 127)
SAMPLERS     = 8
COUNT_BITS   = 5
COUNT_MODULO = 1 << COUNT_BITS
RETIME_CODE  = 4
PHASE_STEPS  = 16         # R_V and phi_E LSB is 1/16 UI
PHASE_MODULO = COUNT_MODULO * PHASE_STEPS


class PlantError(Exception):
    pass


# -----------------------------------------------------------------------------
# Oscillator
# -----------------------------------------------------------------------------

class Oscillator:
    """Band table of frequencies (Hz) at fine 0, 64 and 127 for every band.

    Between those points the frequency follows the parabola through the
    three of its band. A row of NaN marks a band that was not measured, and
    asking for such a band raises PlantError.
    """

    def __init__(self, table):
        table = np.array(table, dtype=float)
        if table.shape != (BANDS, len(TABLE_FINES)):
            raise PlantError(f"band table has shape {table.shape}, needs {BANDS} x {len(TABLE_FINES)}")

        # measured rows
        blank = np.all(np.isnan(table), axis=1)
        if np.all(blank):
            raise PlantError("band table measures no band")
        partial = np.any(np.isnan(table), axis=1) & ~blank
        if np.any(partial):
            band = int(np.flatnonzero(partial)[0])
            raise PlantError(f"band {band}: row is only partly measured")
        self.measured = ~blank
        self.bands = [int(band) for band in np.flatnonzero(self.measured)]
        self.complete = bool(np.all(self.measured))

        values = table[self.measured]
        if not np.all(np.isfinite(values)) or np.any(values <= 0):
            raise PlantError("band table holds a frequency that is not a positive number")
        rising = np.all(np.diff(table, axis=1) > 0, axis=1)
        if np.any(self.measured & ~rising):
            band = int(np.flatnonzero(self.measured & ~rising)[0])
            raise PlantError(f"band {band}: frequency does not rise with the fine code")
        self.table = table
        self.coefficients = np.full(table.shape, np.nan)
        self.rows = [None] * BANDS
        for band in self.bands:
            self.coefficients[band] = np.polyfit(TABLE_FINES, table[band], 2)
            self.rows[band] = tuple(float(value) for value in self.coefficients[band])

        # parabola slope at both ends; a bent table would fold back
        slope = self.gain(np.array(self.bands)[:, None], np.array([[0, 127]]))
        if np.any(slope <= 0):
            band = self.bands[int(np.flatnonzero(np.any(slope <= 0, axis=1))[0])]
            raise PlantError(f"band {band}: interpolated frequency folds back inside 0 to 127")

    def check(self, band):
        """Band numbers as an integer array, each one in range and measured."""
        band = np.asarray(band, dtype=int)
        outside = (band < 0) | (band >= BANDS)
        if np.any(outside):
            raise PlantError(f"band {int(band[outside][0])} outside 0 to {BANDS - 1}")
        missing = ~self.measured[band]
        if np.any(missing):
            raise PlantError(f"band {int(band[missing][0])} was not measured")
        return band

    def frequency(self, band, fine):
        """Frequency (Hz) at band and fine; fine may be fractional."""
        band = self.check(band)
        fine = np.asarray(fine, dtype=float)
        a, b, c = np.moveaxis(self.coefficients[band], -1, 0)
        return (a * fine + b) * fine + c

    def at(self, band, fine):
        """frequency() of one band and code as a float, without array overhead."""
        row = self.rows[band]
        if row is None:
            raise PlantError(f"band {band} was not measured")
        a, b, c = row
        return (a * fine + b) * fine + c

    def gain(self, band, fine):
        """Slope (Hz per fine code) at band and fine."""
        band = self.check(band)
        a, b, _ = np.moveaxis(self.coefficients[band], -1, 0)
        return 2 * a * np.asarray(fine, dtype=float) + b

    def lsb(self, band):
        """Mean fine step (Hz per code) of a band."""
        band = self.check(band)
        return (self.table[band, 2] - self.table[band, 0]) / 127.0

    def fine_for(self, band, target):
        """Fractional fine code at which band runs at target (Hz), unclamped.

        Outside the band's range the result is extrapolated linearly from the
        nearer end, so its sign tells which way the target lies.
        """
        band = int(self.check(band))
        low, high = self.table[band, 0], self.table[band, 2]
        if target <= low:
            return (target - low) / self.gain(band, 0)
        if target >= high:
            return 127 + (target - high) / self.gain(band, 127)
        a, b, c = self.coefficients[band]
        roots = np.roots([a, b, c - target]) if a != 0 else np.array([(target - c) / b])
        roots = roots[np.isreal(roots)].real
        roots = roots[(roots >= -1e-9) & (roots <= 127 + 1e-9)]
        return float(roots[0])


def nominal_table(f_top=960e6, f_bottom=330e6, fine_range=0.12, bow=0.004):
    """Band table of a 64-band ring at the typical corner.

    The period at fine 64 grows linearly with the band (a binary capacitor
    bank), and the fine range is a fixed share of the frequency, slightly
    bowed upward at the middle code as a current DAC into the tails gives.
    """
    x = (np.array(TABLE_FINES) - 63.5) / 127.0
    shape = 1 + fine_range * x + bow * (1 - 4 * x ** 2)
    top = f_top / shape[2]
    bottom = f_bottom / shape[0]
    periods = np.linspace(1 / top, 1 / bottom, BANDS)
    return np.outer(1 / periods, shape)


# -----------------------------------------------------------------------------
# Detector
# -----------------------------------------------------------------------------

@dataclass
class Detector:
    """Eight samplers and the retimed count at one FREF rising edge.

    Within retime_window_ui of the retiming edge the retime flop resolves
    either way, drawn from the seeded generator.
    """
    offsets:           np.ndarray = field(default_factory=lambda: np.zeros(SAMPLERS))
    retime_ui:         float = 0.0
    retime_window_ui:  float = 0.0
    counter_start:     int = 0
    seed:              int = 1

    def __post_init__(self):
        self.offsets = np.asarray(self.offsets, dtype=float)
        if self.offsets.shape != (SAMPLERS,) or not np.all(np.isfinite(self.offsets)):
            raise PlantError(f"sampler offsets need {SAMPLERS} numbers in UI")
        if np.any(np.abs(self.offsets) >= 0.125):
            raise PlantError("a sampler offset reaches one sampler step")
        if not -0.5 < self.retime_ui < 0.5:
            raise PlantError(f"retiming edge offset {self.retime_ui} UI outside +-1/2")
        self.random = np.random.default_rng(self.seed)
        self.windows = [(j / SAMPLERS, float(offset), 0.5 - float(offset), 1 << j)
                        for j, offset in enumerate(self.offsets)]

    def word(self, theta):
        """Sampler word, bit j from sampler j."""
        word = 0
        for lag, low, high, bit in self.windows:
            if low < (theta - lag) % 1.0 < high:
                word |= bit
        return word

    def count(self, theta):
        """Edge count registered on the retiming edge, modulo 32."""
        edge = theta + 0.5 - self.retime_ui
        whole = math.floor(edge)
        if self.retime_window_ui > 0 and min(edge - whole, whole + 1 - edge) < self.retime_window_ui:
            whole = math.floor(edge + 0.5) - int(self.random.integers(0, 2))
        return (whole + self.counter_start) % COUNT_MODULO


# -----------------------------------------------------------------------------
# Capture decode of the logic
# -----------------------------------------------------------------------------

def segment(word):
    """Sampler code of a word and whether it is clean (one falling end).

    The code is the OR-encoded index of every falling end, so a bubbled word
    gives a code that the logic then replaces by its prediction.
    """
    marks = [j for j in range(SAMPLERS) if (word >> j) & 1 and not (word >> ((j + 1) % SAMPLERS)) & 1]
    code = 0
    for mark in marks:
        code |= mark
    return code, len(marks) == 1


class Capture:
    """Variable phase R_V (1/16 UI, modulo 512) from word and count.

    decode() repeats the logic's count choice on the registered word and
    count. Next to the retiming edge the count candidate nearest the
    prediction is taken once the prediction is trusted, elsewhere segments
    from RETIME_CODE up take the count less one. A bubbled word reads as the
    prediction. commit() then registers the prediction (R_V plus N in the
    loop, the last increment extrapolated outside it) and the step flag,
    which leaves the second and third captures after a step untrusted.
    """

    def __init__(self):
        self.previous = 0
        self.predicted = 0
        self.untrusted = [True, True, True]

    def decode(self, word, count):
        code, clean = segment(word)
        if not clean:
            return self.predicted
        trusted = not self.untrusted[1] and not self.untrusted[2]
        in_window = RETIME_CODE - 1 <= code <= RETIME_CODE + 1
        take_low = code >= RETIME_CODE
        lead = ((self.predicted >> 1) & 7) - code
        if trusted and in_window and abs(lead) != 4:
            expected = (self.predicted >> 4) + (1 if lead > 4 else -1 if lead < -4 else 0)
            ahead = (count - expected) % COUNT_MODULO
            take_low = 0 < ahead < COUNT_MODULO // 2
        return (PHASE_STEPS * (count - take_low) + 2 * code) % PHASE_MODULO

    def commit(self, rv, step=False, running=False, word_n=0):
        increment = PHASE_STEPS * word_n if running else rv - self.previous
        self.previous = rv
        self.predicted = (rv + increment) % PHASE_MODULO
        self.untrusted = [bool(step)] + self.untrusted[:2]

    def __call__(self, word, count, step=False, running=False, word_n=0):
        rv = self.decode(word, count)
        self.commit(rv, step, running, word_n)
        return rv


# -----------------------------------------------------------------------------
# DCO with its code drivers
# -----------------------------------------------------------------------------

class Plant:
    """DCO phase over time under the codes that the logic registers.

    apply() takes the codes registered at a FREF falling edge; they reach the
    ring after the code drivers' and DAC's delay. The ring starts start_s
    after its enable arrives and stops, holding its phase, when the enable
    falls. sample() advances to a FREF rising edge and returns the sampler
    word and count there. Phase noise, when given, is a sequence of phase
    increments (UI), one spread evenly over each period between samples.
    With trace set, every corner of the phase line is kept as (time, phase).
    """

    def __init__(self, oscillator, detector=None, fref=F_REF, delay_s=0.0, start_s=0.0,
                 phase=0.0, noise=None, trace=False):
        if delay_s < 0 or start_s < 0:
            raise PlantError("driver delay and start-up time cannot be negative")
        self.oscillator = oscillator
        self.detector = detector if detector is not None else Detector()
        self.period = 1.0 / fref
        self.delay = delay_s
        self.start = start_s
        self.time = 0.0
        self.phase = float(phase)
        self.band, self.fine, self.enabled = 0, 0.0, False
        self.running_from = None
        self.pending = []
        self.noise = None if noise is None else np.asarray(noise, dtype=float)
        self.noise_index = 0
        self.drift = 0.0
        self.trace = [] if trace else None

    def frequency(self):
        if self.running_from is None or self.time < self.running_from:
            return 0.0
        return self.oscillator.at(self.band, self.fine) + self.drift

    def preset(self, band, fine):
        """Ring already running at band and fine from the present time."""
        self.band, self.fine, self.enabled = int(band), float(fine), True
        self.running_from = self.time

    def apply(self, time, band, fine, enabled=True):
        """Codes registered at time (s); fine may be fractional."""
        if not 0 <= fine <= FINE_CODES - 1:
            raise PlantError(f"fine code {fine} outside 0 to {FINE_CODES - 1}")
        self.pending.append((time + self.delay, int(band), float(fine), bool(enabled)))
        self.pending.sort(key=lambda change: change[0])

    def _run(self, until):
        if until <= self.time:
            return
        if self.running_from is not None and self.running_from > self.time:
            start = min(self.running_from, until)
            self.time = start
        self.phase += self.frequency() * (until - self.time)
        self.time = until
        if self.trace is not None:
            self.trace.append((self.time, self.phase))

    def advance(self, time):
        """Phase moved on to time (s), codes taking effect on the way."""
        if time < self.time:
            raise PlantError(f"time runs backwards: {time} before {self.time}")
        while self.pending and self.pending[0][0] <= time:
            when, band, fine, enabled = self.pending.pop(0)
            self._run(when)
            if enabled and not self.enabled:
                self.running_from = when + self.start
            elif not enabled:
                self.running_from = None
            self.band, self.fine, self.enabled = band, fine, enabled
        self._run(time)

    def sample(self, time):
        """Sampler word and count at a FREF rising edge (s)."""
        self.advance(time)
        self.drift = 0.0
        if self.noise is not None and self.running_from is not None and time >= self.running_from:
            if self.noise_index >= len(self.noise):
                raise PlantError("phase noise sequence is used up")
            self.drift = self.noise[self.noise_index] / self.period
            self.noise_index += 1
        return self.detector.word(self.phase), self.detector.count(self.phase)
