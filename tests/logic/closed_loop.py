# -----------------------------------------------------------------------------
# closed_loop.py   DCO, detector and register bus around vintap_logic
# -----------------------------------------------------------------------------

import json
import math
import os
import re
import sys
from dataclasses import dataclass
from pathlib import Path

from cocotb.triggers import Timer

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT / "model"))

import corner  # noqa: E402
import package  # noqa: E402
import plant  # noqa: E402

F_REF     = 100e6
PERIOD    = 1.0 / F_REF
HALF_NS   = 5.0
ARRIVAL   = 0.5          # ns, detector outputs after the FREF rising edge
FINE_MID  = 64
FINE_TOP  = 127

# -----------------------------------------------------------------------------
# Package constants
# -----------------------------------------------------------------------------

def package_states(path=ROOT / "rtl" / "vintap_pkg.sv"):
    """State codes of the sequencer, by name without the STATE_ prefix."""
    text = package.strip_comments(Path(path).read_text())
    pattern = r"\bSTATE_(\w+)\s*=\s*\d*'d(\d+)"
    return {name: int(value) for name, value in re.findall(pattern, text)}


CONST       = package.read_constants(ROOT / "rtl" / "vintap_gains.svh", ROOT / "rtl" / "vintap_pkg.sv")
STATES      = package_states()
STATE_NAMES = {value: name for name, value in STATES.items()}


def const(name, default=None):
    if name in CONST:
        return CONST[name]
    if default is None:
        raise KeyError(f"vintap_pkg.sv has no {name}")
    return default


# -----------------------------------------------------------------------------
# Register map
# -----------------------------------------------------------------------------

ADDR_CONTROL = 0
ADDR_WORD    = 1
ADDR_STATUS  = 2
ADDR_BAND    = 3
ADDR_FINE    = 4
ADDR_GAIN    = 5
ADDR_TEST    = 6
ADDR_SPARE   = 7

CONTROL_ENABLE  = 0x01
CONTROL_RESTART = 0x02
TEST_PRESET     = 0x01
TEST_TRACK      = 0x02
TEST_OSCILLATOR = 0x08

# -----------------------------------------------------------------------------
# Oscillators and detector
# -----------------------------------------------------------------------------

NOMINAL = corner.parse(corner.nominal())

# Offsets of about 4 ps at 800 MHz, and a retime flop that resolves either way
# within 0.02 UI of its edge, so the count choice is exercised.
SAMPLER_OFFSETS = (0.003, -0.002, 0.004, -0.001, 0.002, -0.004, 0.001, -0.003)
RETIME_WINDOW   = 0.02
DETECTOR_SEED   = 7


def detector(retime_ui=None):
    retime = NOMINAL.retime_ui if retime_ui is None else retime_ui
    return plant.Detector(SAMPLER_OFFSETS, retime, RETIME_WINDOW, 0, DETECTOR_SEED)


def nominal_oscillator():
    return NOMINAL.oscillator


def table_oscillator(centre, gain):
    """Oscillator from the frequency at fine 64 and the gain of every band."""
    rows = [[f + k * (fine - FINE_MID) for fine in plant.TABLE_FINES] for f, k in zip(centre, gain)]
    return plant.Oscillator(rows)


class CompressedDac:
    """Fine DAC whose output stops rising above one code."""

    def __init__(self, oscillator, top):
        self.oscillator = oscillator
        self.top = top

    def at(self, band, fine):
        return self.oscillator.at(band, min(fine, self.top))

    frequency = at


def needed_fine(oscillator, band, target):
    """Code c with the target between codes c and c + 1, or None outside the band."""
    for code in range(FINE_TOP):
        if oscillator.at(band, code) <= target < oscillator.at(band, code + 1):
            return code
    return None


def nearest_bands(oscillator, target, bands):
    """Bands nearest the target at fine 64, ties within one trial's resolution kept."""
    resolution = F_REF / (8 * const("BAND_TRIAL_CYCLES", 8))
    distance = {band: abs(oscillator.at(band, FINE_MID) - target) for band in range(bands)}
    best = min(distance.values())
    return sorted(band for band, value in distance.items() if value <= best + 2 * resolution)


def expected_gain_count(oscillator, band):
    low = const("GAIN_FINE_LOW", 32)
    high = const("GAIN_FINE_HIGH", 96)
    step = oscillator.at(band, high) - oscillator.at(band, low)
    return 8 * const("GAIN_CYCLES", 24) * step / F_REF


# -----------------------------------------------------------------------------
# Checks of one case
# -----------------------------------------------------------------------------


class Record:
    def __init__(self, dut, name):
        self.dut = dut
        self.name = name
        self.checks = 0
        self.failures = 0
        self.notes = []

    def check(self, ok, what):
        self.checks += 1
        if not ok:
            self.failures += 1
            self.notes.append(what)
            self.dut._log.error("FAIL %s: %s", self.name, what)
        else:
            self.dut._log.info("pass %s: %s", self.name, what)
        return ok

    def note(self, text):
        self.dut._log.info("%s: %s", self.name, text)

    def finish(self):
        path = os.environ.get("LOGIC_RESULTS")
        if path:
            with open(path, "a") as stream:
                stream.write(json.dumps({"case": self.name, "checks": self.checks,
                                         "failures": self.failures, "notes": self.notes}) + "\n")
        assert self.failures == 0, f"{self.failures} failed checks: " + "; ".join(self.notes)


# -----------------------------------------------------------------------------
# Closed loop
# -----------------------------------------------------------------------------


@dataclass
class Sample:
    cycle:       int
    band:        int
    fine:        int
    dco_en:      int
    lock:        int
    cal_fail:    int
    phase_error: int
    gear:        int
    state:       int
    word_error:  int
    status_read: bool
    phase:       float
    word:        int
    count:       int
    bias_bypass: int


def _value(handle, signed=False):
    value = handle.value
    if not value.is_resolvable:
        return None
    if not hasattr(value, "to_unsigned"):
        return int(value)
    return value.to_signed() if signed else value.to_unsigned()


class Loop:
    """vintap_logic closed around the plant, stepped once per FREF period.

    Outputs are read just before each rising edge, after the falling edge
    that registered them, and handed to the plant with that edge's time.
    """

    def __init__(self, dut, oscillator, phase=0.0, retime_ui=None):
        self.dut = dut
        self.oscillator = oscillator
        self.plant = plant.Plant(oscillator, detector(retime_ui), F_REF, NOMINAL.driver_delay,
                                 NOMINAL.start, phase)
        self.stopped = False
        self.cycle = 0
        self.word = 8
        self.samples = []
        self.state = STATES.get("IDLE", 0)
        self.word_error = 0
        self.band_width = len(dut.band)
        self.bus = None
        self.read_address = None
        self.read_value = None
        self.detector_checks = 0
        self.detector_misses = []
        self.word_written = -100
        self.step_size = 0
        self.step_offset = 0
        self.step_moves = 0
        self.released = False
        self.unknown = 0

    # -------------------------------------------------------------------------
    # One period
    # -------------------------------------------------------------------------

    async def step(self):
        dut = self.dut
        now = self.cycle * PERIOD
        reading = _value(dut.reg_addr)
        written = _value(dut.reg_we) == 1

        band, fine, dco_en = _value(dut.band), _value(dut.fine), _value(dut.dco_en)
        if None not in (band, fine, dco_en):
            self.plant.apply(now - PERIOD / 2, band, fine, bool(dco_en) and not self.stopped)

        rdata = _value(dut.reg_rdata)
        status_read = reading == ADDR_STATUS and not written and rdata is not None
        if status_read:
            self.state = rdata >> 4
            self.word_error = (rdata >> 2) & 1
        if self.read_address is not None and reading == self.read_address and not written:
            self.read_value = rdata

        bias_bypass = _value(dut.bias_bypass)
        outputs = (band, fine, dco_en, _value(dut.lock), _value(dut.cal_fail), _value(dut.phase_error),
                   _value(dut.gear), rdata, bias_bypass)
        if self.released and None in outputs:
            self.unknown += 1

        word, count = self.plant.sample(now)
        sample = Sample(self.cycle, band, fine, dco_en or 0, _value(dut.lock) or 0,
                        _value(dut.cal_fail) or 0, _value(dut.phase_error, signed=True) or 0,
                        _value(dut.gear) or 0, self.state, self.word_error, status_read,
                        self.plant.phase, word, count, bias_bypass)
        self.samples.append(sample)
        self._detector(sample)

        if self.bus is not None:
            address, data = self.bus
            dut.reg_addr.value = address
            dut.reg_wdata.value = data
            dut.reg_we.value = 1
            self.bus = None
        else:
            dut.reg_addr.value = self.read_address if self.read_address is not None else ADDR_STATUS
            dut.reg_we.value = 0

        dut.fref.value = 1
        await Timer(ARRIVAL, unit="ns")
        dut.phase.value = word
        dut.count.value = count
        await Timer(HALF_NS - ARRIVAL, unit="ns")
        dut.fref.value = 0
        await Timer(HALF_NS, unit="ns")
        self.cycle += 1
        return sample

    async def run(self, cycles):
        for _ in range(cycles):
            await self.step()

    async def run_until(self, condition, limit):
        """Steps until condition(sample) holds; the cycles taken, or None past the limit."""
        for count in range(limit):
            sample = await self.step()
            if condition(sample):
                return count
        return None

    def shift_reference(self, ui):
        """FREF edges from now on arrive ui DCO periods later (whole UI)."""
        self.plant.phase += ui
        self.step_size = round(ui)
        self.step_offset = 0
        self.step_moves = 0

    def set_word(self, word):
        self.word = word
        self.word_written = self.cycle

    # -------------------------------------------------------------------------
    # Reset and registers
    # -------------------------------------------------------------------------

    async def reset(self):
        dut = self.dut
        dut.rst_n.value = 0
        dut.fref.value = 0
        dut.reg_we.value = 0
        dut.reg_addr.value = ADDR_STATUS
        dut.reg_wdata.value = 0
        dut.phase.value = 0
        dut.count.value = 0
        await self.run(3)
        dut.rst_n.value = 1
        await self.run(4)
        self.released = True

    async def write(self, address, data):
        self.bus = (address, data)
        await self.step()

    async def read(self, address):
        self.read_address = address
        self.read_value = None
        await self.step()
        await self.step()
        self.read_address = None
        return self.read_value

    # -------------------------------------------------------------------------
    # Detector cross-check
    # -------------------------------------------------------------------------

    # phi_E moves by N less the variable-phase advance each period. The
    # expected R_V takes the sampler code from the word and the whole cycles
    # from the true phase, so a count misread shows as 16 and an error of the
    # decode as 2. The check skips the first captures after the loop starts,
    # while the reference is aligned, and errors near the port's saturation.
    # A reference step of s whole UI leaves the whole cycle open: the
    # prediction may take the candidate that ignores the step and give it up
    # later, so after one the reading may stand 16 s away from the true count,
    # and move there and back once each.
    PHASE_ERROR_LAG = 1

    @staticmethod
    def variable_phase(sample):
        code, _ = plant.segment(sample.word)
        return 16 * round(sample.phase - code / 8) + 2 * code

    def _detector(self, sample):
        lag = self.PHASE_ERROR_LAG
        history = self.samples
        if len(history) < lag + 6 or sample.cycle <= self.word_written + lag + 4:
            return
        running = {STATES.get("ACQUIRE"), STATES.get("TRACK")}
        recent = history[-(lag + 5):]
        if not all(s.status_read and s.state in running for s in recent):
            return
        if any(abs(s.phase_error) > 120 for s in recent[-2:]):
            return
        now, before = history[-1 - lag], history[-2 - lag]
        advance = self.variable_phase(now) - self.variable_phase(before)
        expected = (16 * self.word - advance + 256) % 512 - 256
        measured = sample.phase_error - history[-2].phase_error
        self.detector_checks += 1
        if measured == expected:
            return
        offset = self.step_offset + measured - expected
        if (self.step_size and self.step_moves < 2 and abs(measured - expected) == 16
                and offset in (0, 16 * self.step_size)):
            self.step_offset = offset
            self.step_moves += 1
            return
        self.detector_misses.append((sample.cycle, measured, expected))

    # -------------------------------------------------------------------------
    # Views of the history
    # -------------------------------------------------------------------------

    def since(self, cycle):
        return [s for s in self.samples if s.cycle >= cycle]

    def entries(self, name, since=0):
        """Cycles at which the status register first shows a state."""
        code = STATES.get(name)
        cycles = []
        last = None
        for s in self.since(since):
            if not s.status_read:
                continue
            if s.state == code and last != code:
                cycles.append(s.cycle)
            last = s.state
        return cycles

    def seen(self, name, since=0):
        code = STATES.get(name)
        return any(s.status_read and s.state == code for s in self.since(since))
