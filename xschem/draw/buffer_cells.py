# -----------------------------------------------------------------------------
# buffer_cells.py   device table of the clock buffer
# -----------------------------------------------------------------------------

NFET = "sky130_fd_pr/nfet_01v8.sym"
PFET = "sky130_fd_pr/pfet_01v8.sym"
RHI = "sky130_fd_pr/res_high_po_0p69.sym"
RXH = "sky130_fd_pr/res_xhigh_po_0p35.sym"
CAP = "sky130_fd_pr/cap_mim_m3_1.sym"

JUNCTION = ('nf=1 ad="\'int((nf+1)/2) * W/nf * 0.29\'" as="\'int((nf+2)/2) * W/nf * 0.29\'" '
            'pd="\'2*int((nf+1)/2) * (W/nf + 0.29)\'" ps="\'2*int((nf+2)/2) * (W/nf + 0.29)\'" '
            'nrd="\'0.29 / W\'" nrs="\'0.29 / W\'" sa=0 sb=0 sd=0')


def fet(symbol, name, x, y, nets, w, l, note, mult=1):
    model = "nfet_01v8" if symbol == NFET else "pfet_01v8"
    props = f"name={name} L={l} W={w} {JUNCTION} mult={mult} model={model} spiceprefix=X"
    return symbol, name, x, y, nets, props, note


def res(symbol, name, x, y, nets, l, note):
    model = symbol.split("/")[1][:-4]
    props = f"name={name} L={l} model={model} spiceprefix=X mult=1"
    return symbol, name, x, y, nets, props, note


def cap(name, x, y, nets, w, l, note):
    props = f"name={name} model=cap_mim_m3_1 W={w} L={l} MF=1 spiceprefix=X"
    return CAP, name, x, y, nets, props, note


# -----------------------------------------------------------------------------
# Clock buffer
# -----------------------------------------------------------------------------

V, G = "VDD", "VSS"
X = 420   # column pitch
TITLES = [
    ("Preamplifier", -40, -760, 0.5),
    ("AC coupling and self-biased slicers", 2 * X - 40, -760, 0.5),
    ("Edge alignment", 4 * X - 40, -760, 0.5),
    ("Output driver", 6 * X - 40, -760, 0.5),
]
DEVICES = [
    # preamplifier
    res(RHI, "R1", 0, -560, {"P": V, "M": "pn", "B": G}, 4, "2 kOhm: gain 2, 0.4 V swing on each side"),
    res(RHI, "R2", X, -560, {"P": V, "M": "pp", "B": G}, 4, "equal to R1 so both sides swing alike"),
    fet(NFET, "M1", 0, -380, {"D": "pn", "G": "inp", "S": "tail", "B": G}, 4, 0.15, "W 4: gm 1 mS at 100 uA, small tap load"),
    fet(NFET, "M2", X, -380, {"D": "pp", "G": "inn", "S": "tail", "B": G}, 4, 0.15, "equal to M1"),
    fet(NFET, "M3", X // 2, -200, {"D": "tail", "G": "vbn", "S": G, "B": G}, 2, 1, "ten vbn units: 200 uA tail", mult=10),
    # coupling and slicers
    cap("C1", 2 * X, -560, {"c0": "pp", "c1": "ga"}, 8, 8, "130 fF: 6 times the slicer input"),
    cap("C2", 2 * X, -260, {"c0": "pn", "c1": "gb"}, 8, 8, "equal to C1"),
    fet(PFET, "M4", 3 * X, -600, {"D": "sa", "G": "ga", "S": V, "B": V}, 5, 0.15, "p/n 2.5: trip point near vdd/2"),
    fet(NFET, "M5", 3 * X, -500, {"D": "sa", "G": "ga", "S": G, "B": G}, 2, 0.15, "W 2: 60 uA class-A bias, area for mismatch"),
    res(RXH, "R3", 3 * X + 220, -550, {"P": "sa", "M": "ga", "B": G}, 5, "34 kOhm with C1: bias settles in 4.5 ns"),
    fet(PFET, "M6", 3 * X, -300, {"D": "sb", "G": "gb", "S": V, "B": V}, 5, 0.15, "equal to M4"),
    fet(NFET, "M7", 3 * X, -200, {"D": "sb", "G": "gb", "S": G, "B": G}, 2, 0.15, "equal to M5"),
    res(RXH, "R4", 3 * X + 220, -250, {"P": "sb", "M": "gb", "B": G}, 5, "equal to R3"),
    # edge alignment
    fet(PFET, "M8", 4 * X, -600, {"D": "xa", "G": "sa", "S": V, "B": V}, 5, 0.15, "slicer size: trip tracks the slicer bias"),
    fet(NFET, "M9", 4 * X, -500, {"D": "xa", "G": "sa", "S": G, "B": G}, 2, 0.15, "slicer size: trip tracks the slicer bias"),
    fet(PFET, "M10", 4 * X, -300, {"D": "xb", "G": "sb", "S": V, "B": V}, 5, 0.15, "equal to M8"),
    fet(NFET, "M11", 4 * X, -200, {"D": "xb", "G": "sb", "S": G, "B": G}, 2, 0.15, "equal to M9"),
    fet(PFET, "M12", 5 * X, -600, {"D": "xb", "G": "xa", "S": V, "B": V}, 2, 0.15, "0.4 of M8: pulls edges together, never latches"),
    fet(NFET, "M13", 5 * X, -500, {"D": "xb", "G": "xa", "S": G, "B": G}, 0.84, 0.15, "0.4 of M9"),
    fet(PFET, "M14", 5 * X, -300, {"D": "xa", "G": "xb", "S": V, "B": V}, 2, 0.15, "equal to M12"),
    fet(NFET, "M15", 5 * X, -200, {"D": "xa", "G": "xb", "S": G, "B": G}, 0.84, 0.15, "equal to M13"),
    # output driver
    fet(PFET, "M16", 6 * X, -600, {"D": "da", "G": "xa", "S": V, "B": V}, 10, 0.15, "fanout 2 into the output stage"),
    fet(NFET, "M17", 6 * X, -500, {"D": "da", "G": "xa", "S": G, "B": G}, 4, 0.15, "fanout 2 into the output stage"),
    fet(PFET, "M18", 6 * X, -300, {"D": "db", "G": "xb", "S": V, "B": V}, 10, 0.15, "dummy: loads xb exactly as xa"),
    fet(NFET, "M19", 6 * X, -200, {"D": "db", "G": "xb", "S": G, "B": G}, 4, 0.15, "dummy: loads xb exactly as xa"),
    fet(PFET, "M20", 7 * X, -600, {"D": "out", "G": "da", "S": V, "B": V}, 16, 0.15, "p/n 2.7 centres the duty between ss_hot and ff_cold"),
    fet(NFET, "M21", 7 * X, -500, {"D": "out", "G": "da", "S": G, "B": G}, 6, 0.15, "150 fF falls in 70 ps (80-20%)"),
]
PORTS = [
    ("ipin", "inp", -400, -560),
    ("ipin", "inn", -400, -520),
    ("ipin", "vbn", -400, -480),
    ("opin", "out", -400, -440),
    ("iopin", "VDD", -400, -400),
    ("iopin", "VSS", -400, -360),
]
RULE = "-" * 77
BANNER = RULE + "\n" + "clock_buffer.sch   CML to CMOS converter and 150 fF clock driver" + "\n" + RULE
