#!/usr/bin/env python3
# -----------------------------------------------------------------------------
# draw_detector.py   xschem drawing of the phase detector cells
# -----------------------------------------------------------------------------
#
# python3 xschem/draw/draw_detector.py FOLDER

import os
import sys

NOTE = ("Drawn by xschem/draw/draw_detector.py from its device table in detector_cells.py. "
        "Change the table there, not this file.")

FET_ATTR = ('ad="\'int((nf+1)/2) * W/nf * 0.29\'"\n'
            'pd="\'2*int((nf+1)/2) * (W/nf + 0.29)\'"\n'
            'as="\'int((nf+2)/2) * W/nf * 0.29\'"\n'
            'ps="\'2*int((nf+2)/2) * (W/nf + 0.29)\'"\n'
            'nrd="\'0.29 / W\'" nrs="\'0.29 / W\'"\n'
            'sa=0 sb=0 sd=0')


def fmt(v):
    s = ("%.3f" % v).rstrip("0").rstrip(".")
    return s


def schematic(name, title, ports, groups):
    lines = []
    lines.append("v {xschem version=3.4.5 file_version=1.2}")
    lines += ["G {}", "K {}", "V {}", "S {}", "E {}"]
    rule = "-" * 77
    lines.append("T {%s\n%-19s%s\n%s} -400 -640 0 0 0.3 0.3 {font=monospace}"
                 % (rule, name + ".sch", title, rule))
    lines.append("T {%s} -400 -570 0 0 0.25 0.25 {}" % NOTE)
    label = [0]

    def lab(x, y, net, flip):
        label[0] += 1
        lines.append("C {lab_pin.sym} %g %g 0 %d {name=l%d sig_type=std_logic lab=%s}"
                     % (x, y, flip, label[0], net))

    def wire(x1, y1, x2, y2, net):
        lines.append("N %g %g %g %g {lab=%s}" % (x1, y1, x2, y2, net))

    # ports, in subcircuit order
    for index, (net, direction) in enumerate(ports):
        sym = {"in": "ipin.sym", "out": "opin.sym", "io": "iopin.sym"}[direction]
        y = -400 + 40 * index
        lines.append("C {%s} -400 %d 0 0 {name=p%d lab=%s}" % (sym, y, index + 1, net))

    x0 = -200
    for column, group in enumerate(groups):
        group_title, devices = group[0], group[1]
        x = x0 + column * 560
        y = -400
        lines.append("T {%s} %g %g 0 0 0.4 0.4 {}" % (group_title, x - 60, y - 70))
        if len(group) > 2:
            lines.append("T {%s} %g %g 0 0 0.25 0.25 {}" % (group[2], x - 60, y - 35))
            y += 40
        for (dev, kind, d, g, s, b, W, L, nf, note) in devices:
            y += 160
            sym = "sky130_fd_pr/nfet_01v8.sym" if kind == "n" else "sky130_fd_pr/pfet_01v8.sym"
            model = "nfet_01v8" if kind == "n" else "pfet_01v8"
            lines.append("C {%s} %g %g 0 0 {name=%s\nW=%s\nL=%s\nnf=%d\nmult=1\n%s\nmodel=%s\nspiceprefix=X\n}"
                         % (sym, x, y, dev, fmt(W), fmt(L), nf, FET_ATTR, model))
            top, bottom = (d, s) if kind == "n" else (s, d)
            # gate
            wire(x - 60, y, x - 20, y, g)
            lab(x - 60, y, g, 0)
            # top and bottom terminals
            wire(x + 20, y - 30, x + 60, y - 30, top)
            lab(x + 60, y - 30, top, 1)
            wire(x + 20, y + 30, x + 60, y + 30, bottom)
            lab(x + 60, y + 30, bottom, 1)
            # bulk
            wire(x + 20, y, x + 40, y, b)
            lab(x + 40, y, b, 1)
            lines.append("T {%s} %g %g 0 0 0.25 0.25 {}" % (note, x + 170, y - 10))
    return "\n".join(lines) + "\n"


def write(folder, name, title, ports, groups):
    path = os.path.join(folder, name + ".sch")
    with open(path, "w") as f:
        f.write(schematic(name, title, ports, groups))
    print("wrote", path)


if __name__ == "__main__":
    if len(sys.argv) != 2:
        sys.exit("usage: draw_detector.py FOLDER")
    import detector_cells
    for cell in detector_cells.CELLS:
        write(sys.argv[1], *cell)
