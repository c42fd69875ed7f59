# -----------------------------------------------------------------------------
# oscillator_cells.py   device tables of the DCO cells
# -----------------------------------------------------------------------------

# Every cell draws its devices on a Sheet of draw_oscillator.py. The ports are
# listed in subcircuit order.


# -----------------------------------------------------------------------------
# CML stage
# -----------------------------------------------------------------------------

CML_STAGE_PORTS = [("in", "inp"), ("in", "inn"), ("out", "outp"), ("out", "outn"),
                   ("in", "vbn"), ("in", "vfine"), ("in", "vlatch"), ("inout", "VDD"),
                   ("inout", "VSS")]

def cml_stage(s):
    s.res(0, -200, "R1", "res_xhigh_po_0p69", "VDD", "outp", "VSS", 0.87, note="2.7 k, sets the band-0 speed")
    s.res(300, -200, "R2", "res_xhigh_po_0p69", "VDD", "outn", "VSS", 0.87, note="same as R1")
    s.mos(0, 100, "M1", "n", "outn", "inp", "tail", "VSS", 5, 0.3, note="L 0.3 for flicker, W for gain 2")
    s.mos(300, 100, "M2", "n", "outp", "inn", "tail", "VSS", 5, 0.3, note="same as M1")
    s.mos(600, 100, "M3", "n", "outp", "outn", "latch", "VSS", 2.5, 0.3, note="latch, its current sets the delay")
    s.mos(900, 100, "M4", "n", "outn", "outp", "latch", "VSS", 2.5, 0.3, note="same as M3")
    s.mos(0, 350, "M5", "n", "tail", "vbn", "VSS", "VSS", 2, 1, m=9, note="9 vbn units, 180 uA, L 1 as reference")
    s.mos(300, 350, "M6", "n", "latch", "vbn", "VSS", "VSS", 2, 1, m=5, note="5 vbn units, 100 uA")
    s.mos(600, 350, "M7", "n", "tail", "vfine", "VSS", "VSS", 2, 1, note="copies the fine diode 1:1")
    s.mos(900, 350, "M8", "n", "latch", "vlatch", "VSS", "VSS", 2, 1, note="copies the latch diode 1:1")


# -----------------------------------------------------------------------------
# Tap buffer
# -----------------------------------------------------------------------------

TAP_BUFFER_PORTS = [("in", "inp"), ("in", "inn"), ("out", "outp"), ("out", "outn"),
                    ("in", "vbn"), ("inout", "VDD"), ("inout", "VSS")]

def tap_buffer(s):
    s.res(0, -200, "R1", "res_xhigh_po_0p35", "VDD", "outp", "VSS", 0.9, note="6.4 k, 0.64 V swing at 100 uA")
    s.res(300, -200, "R2", "res_xhigh_po_0p35", "VDD", "outn", "VSS", 0.9, note="same as R1")
    s.mos(0, 100, "M1", "n", "outn", "inp", "tail", "VSS", 2.5, 0.15, note="min L for speed, W part of ring load")
    s.mos(300, 100, "M2", "n", "outp", "inn", "tail", "VSS", 2.5, 0.15, note="same as M1")
    s.mos(150, 350, "M3", "n", "tail", "vbn", "VSS", "VSS", 2, 1, m=5, note="5 vbn units, 100 uA for two sampler inputs")


# -----------------------------------------------------------------------------
# Band cell
# -----------------------------------------------------------------------------

BAND_CELL_PORTS = [("inout", "node"), ("in", "bit"), ("inout", "VSS")]

def band_cell(s):
    s.mim(0, 0, "C1", "node", "bottom", 1, 1, note="smallest MIM, one band step")
    s.mos(0, 250, "M1", "n", "bottom", "bit", "VSS", "VSS", 0.42, 0.15, note="min size, off C small, on R x C 3 ps")


# -----------------------------------------------------------------------------
# DAC cell
# -----------------------------------------------------------------------------

DAC_CELL_PORTS = [("in", "bit"), ("out", "out"), ("out", "dump"), ("in", "vbd"),
                  ("inout", "VDD"), ("inout", "VSS")]

def dac_cell(s):
    s.mos(0, 0, "M2", "n", "out", "bit", "unit", "VSS", 0.42, 0.15, note="steers the unit to out")
    s.mos(300, 0, "M3", "n", "dump", "bitn", "unit", "VSS", 0.42, 0.15, note="steers the unit to dump")
    s.mos(150, 250, "M1", "n", "unit", "vbd", "VSS", "VSS", 0.42, 4, note="1.1 uA unit, long L for matching")
    s.mos(600, -100, "M4", "p", "bitn", "bit", "VDD", "VDD", 0.84, 0.15, note="local inverter, min size")
    s.mos(600, 150, "M5", "n", "bitn", "bit", "VSS", "VSS", 0.42, 0.15, note="local inverter, min size")


# -----------------------------------------------------------------------------
# Bias generator
# -----------------------------------------------------------------------------

BIAS_GEN_PORTS = [("in", "en"), ("out", "vbn"), ("out", "vbd"), ("inout", "VDD"),
                  ("inout", "VSS")]

def bias_gen(s):
    s.mos(0, -100, "M3", "p", "core", "gate", "VDD", "VDD", 8, 0.5, note="mirror, wide for headroom")
    s.mos(300, -100, "M4", "p", "gate", "gate", "VDD", "VDD", 8, 0.5, note="same as M3")
    s.mos(0, 150, "M1", "n", "core", "core", "VSS", "VSS", 2, 1, note="one vbn unit, 20 uA")
    s.mos(300, 150, "M2", "n", "gate", "core", "source", "VSS", 2, 1, m=4, note="4x M1, sets the beta ratio")
    s.res(300, 400, "R1", "res_high_po_0p35", "source", "VSS", "VSS", 5, note="6 k sets 20 uA")
    s.mos(600, -100, "M5", "p", "vbn", "gate", "VDD", "VDD", 8, 0.5, m=5, note="5x mirror, 100 uA into vbn")
    s.mos(600, 150, "M6", "n", "vbn", "vbn", "VSS", "VSS", 2, 1, m=5, note="5 vbn units, low impedance")
    s.mos(900, -100, "M7", "p", "vbd", "gate", "VDD", "VDD", 8, 0.5, m=5, note="own line for the DAC")
    s.mos(900, 150, "M8", "n", "vbd", "vbd", "VSS", "VSS", 2, 1, m=5, note="keeps DAC kicks off vbn")
    s.mos(1200, -100, "M9", "p", "start", "enable_n", "VDD", "VDD", 0.42, 2, note="weak pull-up, 4 uA when running")
    s.mos(1200, 150, "M10", "n", "start", "core", "VSS", "VSS", 1, 1, note="turns start-up off once core runs")
    s.mos(1500, 150, "M11", "n", "gate", "start", "VSS", "VSS", 1, 0.15, note="pulls the mirror on at start")
    s.mos(1500, -100, "M12", "p", "gate", "en", "VDD", "VDD", 0.42, 0.15, note="off: mirror gate high")
    s.mos(1800, 150, "M13", "n", "vbn", "enable_n", "VSS", "VSS", 0.42, 0.15, note="off: vbn low")
    s.mos(2100, 150, "M14", "n", "vbd", "enable_n", "VSS", "VSS", 0.42, 0.15, note="off: vbd low")
    s.mos(2400, 150, "M15", "n", "start", "enable_n", "VSS", "VSS", 0.42, 0.15, note="off: start-up held")
    s.mos(1800, -100, "M16", "p", "enable_n", "en", "VDD", "VDD", 0.84, 0.15, note="enable inverter")
    s.mos(2100, -100, "M17", "n", "enable_n", "en", "VSS", "VSS", 0.42, 0.15, note="enable inverter")


CELLS = [
    ("cml_stage",  "differential CML delay stage of the ring", CML_STAGE_PORTS, cml_stage),
    ("tap_buffer", "CML buffer from a ring stage to its loads", TAP_BUFFER_PORTS, tap_buffer),
    ("band_cell",  "switched MIM unit of the band bank", BAND_CELL_PORTS, band_cell),
    ("dac_cell",   "current-steering unit of the fine DAC", DAC_CELL_PORTS, dac_cell),
    ("bias_gen",   "self-biased reference with start-up and enable", BIAS_GEN_PORTS, bias_gen),
]
