#!/usr/bin/env python3
# -----------------------------------------------------------------------------
# draw_oscillator.py   xschem drawing of the DCO cells
# -----------------------------------------------------------------------------
#
# python3 xschem/draw/draw_oscillator.py FOLDER

import os
import sys

NOTE = ("Drawn by xschem/draw/draw_oscillator.py from its device table in oscillator_cells.py. "
        "Change the table there, not this file.")

PR = "sky130_fd_pr"
MOS_PROPS = """L={L}
W={W}
nf=1
mult={m}
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model={model}
spiceprefix=X"""

class Sheet:
    def __init__(self):
        self.items = []
    def wire(self, x1, y1, x2, y2, lab):
        self.items.append(f"N {x1} {y1} {x2} {y2} {{lab={lab}}}")
    def label(self, x, y, lab, right=False):
        self.items.append(f"C {{lab_pin.sym}} {x} {y} 0 {1 if right else 0} {{name=l{len(self.items)} sig_type=std_logic lab={lab}}}")
    def text(self, x, y, s, size=0.25):
        self.items.append(f"T {{{s}}} {x} {y} 0 0 {size} {size} {{}}")
    def port(self, x, y, kind, lab, number):
        sym = {"in": "ipin.sym", "out": "opin.sym", "inout": "iopin.sym"}[kind]
        self.items.append(f"C {{{sym}}} {x} {y} 0 0 {{name=p{number} lab={lab} sim_pinnumber={number}}}")
    def mos(self, x, y, name, kind, d, g, s, b, W, L, m=1, note=""):
        model = "nfet_01v8" if kind == "n" else "pfet_01v8"
        props = MOS_PROPS.format(L=L, W=W, m=m, model=model)
        self.items.append(f"C {{{PR}/{model}.sym}} {x} {y} 0 0 {{name={name}\n{props}\n}}")
        dy, sy = (-30, 30) if kind == "n" else (30, -30)
        self.wire(x-20, y, x-60, y, g); self.label(x-60, y, g)
        self.wire(x+20, y+dy, x+80, y+dy, d); self.label(x+80, y+dy, d, right=True)
        self.wire(x+20, y+sy, x+80, y+sy, s); self.label(x+80, y+sy, s, right=True)
        self.wire(x+20, y, x+50, y, b); self.label(x+50, y, b, right=True)
        if note: self.text(x-60, y+50, note)
    def mim(self, x, y, name, top, bottom, W, L, m=1, note=""):
        self.items.append(f"C {{{PR}/cap_mim_m3_1.sym}} {x} {y} 0 0 {{name={name} model=cap_mim_m3_1 W={W} L={L} MF={m} spiceprefix=X}}")
        self.wire(x, y-30, x, y-60, top); self.label(x, y-60, top, right=True)
        self.wire(x, y+30, x, y+60, bottom); self.label(x, y+60, bottom, right=True)
        if note: self.text(x-60, y+80, note)
    def res(self, x, y, name, model, top, bottom, body, L, m=1, note=""):
        self.items.append(f"C {{{PR}/{model}.sym}} {x} {y} 0 0 {{name={name}\nL={L}\nmodel={model}\nspiceprefix=X\nmult={m}}}")
        self.wire(x, y-30, x, y-60, top); self.label(x, y-60, top, right=True)
        self.wire(x, y+30, x, y+60, bottom); self.label(x, y+60, bottom, right=True)
        self.wire(x-20, y, x-50, y, body); self.label(x-50, y, body)
        if note: self.text(x-60, y+80, note)
    def write(self, path, title):
        head = "v {xschem version=3.4.5 file_version=1.2\n}\nG {}\nK {}\nV {}\nS {}\nE {}\n"
        body = "\n".join(self.items)
        with open(path, "w") as fh:
            fh.write(head + body + "\n")


def banner(s, name, desc):
    rule = "-" * 60
    s.items.insert(0, f"T {{{rule}\n{name:<16}{desc}\n{rule}}} 0 -420 0 0 0.3 0.3 {{font=monospace}}")
    s.items.insert(1, f"T {{{NOTE}}} 0 -350 0 0 0.25 0.25 {{}}")

def ports(s, spec, x=-400, y=-300):
    for k, (kind, name) in enumerate(spec):
        s.port(x, y + 40*k, kind, name, k + 1)


if __name__ == "__main__":
    if len(sys.argv) != 2:
        sys.exit("usage: draw_oscillator.py FOLDER")
    import oscillator_cells
    for name, desc, spec, devices in oscillator_cells.CELLS:
        s = Sheet()
        ports(s, spec)
        devices(s)
        banner(s, name + ".sch", desc)
        s.write(os.path.join(sys.argv[1], name + ".sch"), "")
