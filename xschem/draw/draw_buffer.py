#!/usr/bin/env python3
# -----------------------------------------------------------------------------
# draw_buffer.py  xschem drawing of the clock buffer
# -----------------------------------------------------------------------------
#
# python3 xschem/draw/draw_buffer.py FOLDER

import os
import sys

from buffer_cells import BANNER, CAP, DEVICES, NFET, PFET, PORTS, RHI, RXH, TITLES

NOTE = ("Drawn by xschem/draw/draw_buffer.py from its device table in buffer_cells.py. "
        "Change the table there, not this file.")

PINS = {
    NFET: {"D": (20, -30), "G": (-20, 0), "S": (20, 30), "B": (20, 0)},
    PFET: {"D": (20, 30), "G": (-20, 0), "S": (20, -30), "B": (20, 0)},
    RHI: {"P": (0, -30), "M": (0, 30), "B": (-20, 0)},
    RXH: {"P": (0, -30), "M": (0, 30), "B": (-20, 0)},
    CAP: {"c0": (0, -30), "c1": (0, 30)},
}


if __name__ == "__main__":
    if len(sys.argv) != 2:
        sys.exit("usage: draw_buffer.py FOLDER")
    out = ["v {xschem version=3.4.5 file_version=1.2}", "G {}", "K {}", "V {}", "S {}", "E {}"]
    label = 0
    out.append(f"T {{{BANNER}}} -400 -900 0 0 0.3 0.3 {{font=monospace}}")
    out.append(f"T {{{NOTE}}} -400 -830 0 0 0.25 0.25 {{}}")
    for text, x, y, size in TITLES:
        out.append(f"T {{{text}}} {x} {y} 0 0 {size} {size} {{}}")
    for symbol, name, x, y, nets, props, note in DEVICES:
        out.append(f"C {{{symbol}}} {x} {y} 0 0 {{{props}}}")
        for pin, net in nets.items():
            dx, dy = PINS[symbol][pin]
            flip = 1 if dx < 0 else 0
            label += 1
            out.append(f"C {{lab_pin.sym}} {x + dx} {y + dy} 0 {flip} {{name=l{label} sig_type=std_logic lab={net}}}")
        out.append(f"T {{{note}}} {x + 60} {y - 20} 0 0 0.2 0.2 {{}}")
    for number, (kind, net, x, y) in enumerate(PORTS, start=1):
        out.append(f"C {{{kind}.sym}} {x} {y} 0 0 {{name=p{number} lab={net} sim_pinnumber={number}}}")
    with open(os.path.join(sys.argv[1], "clock_buffer.sch"), "w") as f:
        f.write("\n".join(out) + "\n")
