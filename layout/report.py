#!/usr/bin/env python3
# -----------------------------------------------------------------------------
# report.py       DRC, LVS and port loads of the drawn cells
# -----------------------------------------------------------------------------

import argparse
import re
import sys
from pathlib import Path

# Ports that reach a ring node or a tap output
LOAD_PORTS = {
    "cml_stage":  ["inp", "inn", "outp", "outn"],
    "band_cell":  ["node"],
    "tap_buffer": ["inp", "inn", "outp", "outn"],
    "dac_cell":   [],
}

# Labelled nets of the assembled parts whose loads are printed
NET_LOADS = {
    "dac_array": ["vbd", "fine_sum", "fine_dump", "vfine", "vlatch"],
    "dco_ring":  [f"{side}{stage}" for side in "pn" for stage in range(4)],
}

# Nets of the assembled core whose loads are printed, in groups, under
# their own names or, inside a placed part, under CELL_N.NAME
TOP_LOADS = {
    "dco_core": [
        [f"tap{index}" for index in range(8)] + ["cka_p", "cka_n", "ckb_p", "ckb_n"],
        ["vbn", "vbd", "vfine", "vlatch"],
        [f"{side}{stage}" for side in "pn" for stage in range(4)],
    ],
}

# The other side of a differential pair, whose coupling a wire file keeps
# as a capacitor between the two nodes
PARTNER = {"inp": "inn", "inn": "inp", "outp": "outn", "outn": "outp"}

# Multipliers that the merged extraction of each grouping check must give:
# four abutted units, and the fine DAC's seven bits with the mirrors,
# keep-alive sources and disable switches
UNIT_DEVICES = 5
GROUPS = {
    "dac_cell_row": [4] * UNIT_DEVICES,
    "dac_array":    [1 << bit for bit in range(7) for _ in range(UNIT_DEVICES)]
                    + [9, 9, 3, 3, 2, 2, 1, 1, 1, 1],
}

SUFFIX = {"": 1.0, "f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "a": 1e-18}


class ReportError(Exception):
    pass


def read(path):
    try:
        return Path(path).read_text()
    except OSError as error:
        raise ReportError(f"cannot read {path}: {error.strerror}")


# -----------------------------------------------------------------------------
# Readers
# -----------------------------------------------------------------------------

def drc_errors(path):
    """Error count from the first line of CELL.drc."""
    lines = read(path).splitlines()
    match = re.fullmatch(r"errors (\d+)", lines[0].strip()) if lines else None
    if not match:
        raise ReportError(f"{path}: no error count")
    return int(match.group(1))


def lvs_result(path):
    """'match' or the reason netgen gives for a mismatch."""
    text = read(path)
    results = re.findall(r"^Final result: (.*)$", text, re.MULTILINE)
    if not results:
        raise ReportError(f"{path}: no final result")
    if "Property errors were found" in text:
        return "property errors"
    if any("match uniquely" not in result for result in results):
        return results[-1].strip()
    return "match"


def value(text):
    """A SPICE capacitance such as 0.0669f or 1.2e-16."""
    match = re.fullmatch(r"([-+]?\d*\.?\d+(?:[eE][-+]?\d+)?)([a-zA-Z]?)[fF]?", text)
    if not match or match.group(2).lower() not in SUFFIX:
        raise ReportError(f"not a capacitance: {text}")
    return float(match.group(1)) * SUFFIX[match.group(2).lower()]


def capacitors(path):
    """(node, node, farads) of every capacitor of an extracted netlist."""
    elements = []
    for number, line in enumerate(read(path).splitlines(), 1):
        if line[:1] not in ("C", "c"):
            continue
        fields = line.split()
        if len(fields) < 4:
            raise ReportError(f"{path}:{number}: short capacitor line")
        try:
            elements.append((fields[1], fields[2], value(fields[3])))
        except ReportError as error:
            raise ReportError(f"{path}:{number}: {error}")
    return elements


def port_load(elements, port, only=None):
    """Every capacitance from port to any other net (or to net only)."""
    total = 0.0
    for first, second, farads in elements:
        if (first == port) != (second == port):
            other = second if first == port else first
            if only is None or other == only:
                total += farads
    return total


def merged_devices(path):
    """Multipliers of the devices in a netlist written with ext2spice merge."""
    counts = []
    for line in read(path).splitlines():
        if line[:1] in ("X", "x", "M", "m"):
            match = re.search(r"\bM=(\d+)", line)
            counts.append(int(match.group(1)) if match else 1)
    return counts


# -----------------------------------------------------------------------------
# Report
# -----------------------------------------------------------------------------

def report_cell(folder, cell):
    errors = drc_errors(folder / f"{cell}.drc")
    result = lvs_result(folder / f"{cell}.lvs.out")
    elements = capacitors(folder / f"{cell}.pex.spice")
    nets = {name for first, second, _ in elements for name in (first, second)}
    loads = []
    for port in LOAD_PORTS[cell]:
        if port not in nets:
            raise ReportError(f"{cell}: port {port} not in the extracted netlist")
        text = f"{port} {port_load(elements, port) * 1e15:.2f} fF"
        if port in PARTNER:
            text += f" ({port_load(elements, port, PARTNER[port]) * 1e15:.2f} to {PARTNER[port]})"
        loads.append(text)
    line = f"{cell:<12} drc {errors:<3} lvs {result}"
    if loads:
        line += "   " + ", ".join(loads)
    return line, errors == 0 and result == "match"


def net_loads(folder, cell):
    """Loads of the labelled nets of CELL, each ring node with its partner."""
    elements = capacitors(folder / f"{cell}.pex.spice")
    nets = {name for first, second, _ in elements for name in (first, second)}
    loads = []
    for net in NET_LOADS.get(cell, []):
        if net not in nets:
            raise ReportError(f"{cell}: net {net} not in the extracted netlist")
        text = f"{net} {port_load(elements, net) * 1e15:.2f} fF"
        partner = {"p": "n", "n": "p"}.get(net[0]) + net[1:] if re.fullmatch(r"[pn]\d", net) else None
        if partner:
            text += f" ({port_load(elements, net, partner) * 1e15:.2f} to {partner})"
        loads.append(text)
    return loads


def report_net(folder, cell):
    errors = drc_errors(folder / f"{cell}.drc")
    line = f"{cell:<12} drc {errors:<3} " + ", ".join(net_loads(folder, cell))
    return line, errors == 0


def report_row(folder, cell):
    errors = drc_errors(folder / f"{cell}.drc")
    counts = merged_devices(folder / f"{cell}.merged.spice")
    expected = GROUPS.get(cell)
    if expected is None:
        raise ReportError(f"{cell}: no device groups listed")
    grouped = sorted(counts) == sorted(expected)
    text = f"{len(counts)} devices, M = {' '.join(map(str, sorted(counts, reverse=True)))}"
    verdict = "as expected" if grouped else f"expected M = {' '.join(map(str, sorted(expected, reverse=True)))}"
    line = f"{cell:<12} drc {errors:<3} merged extraction {text}, {verdict}"
    if cell in NET_LOADS:
        line += "\n" + " " * 13 + ", ".join(net_loads(folder, cell))
    return line, errors == 0 and grouped


def find_net(nets, cell, name):
    """The extracted name of net name: its own, or one placed part's."""
    if name in nets:
        return name
    found = [net for net in nets if net.endswith("." + name) and net.count(".") == 1]
    if len(found) != 1:
        raise ReportError(f"{cell}: net {name} not in the extracted netlist")
    return found[0]


def report_top(folder, cell):
    errors = drc_errors(folder / f"{cell}.drc")
    result = lvs_result(folder / f"{cell}.lvs.out")
    elements = capacitors(folder / f"{cell}.pex.spice")
    nets = {name for first, second, _ in elements for name in (first, second)}
    lines = [f"{cell:<12} drc {errors:<3} lvs {result}"]
    for group in TOP_LOADS.get(cell, []):
        loads = []
        for name in group:
            net = find_net(nets, cell, name)
            text = f"{name} {port_load(elements, net) * 1e15:.2f} fF"
            if re.fullmatch(r"[pn]\d", name):
                partner = find_net(nets, cell, {"p": "n", "n": "p"}[name[0]] + name[1:])
                text += f" ({port_load(elements, net, partner) * 1e15:.2f} to {partner.split('.')[-1]})"
            loads.append(text)
        lines.append(" " * 13 + ", ".join(loads))
    return "\n".join(lines), errors == 0 and result == "match"


def main(argv=None):
    parser = argparse.ArgumentParser(description="DRC, LVS and port loads of the drawn cells")
    parser.add_argument("folder", type=Path)
    parser.add_argument("cells", nargs="+")
    parser.add_argument("--rows", nargs="*", default=[])
    parser.add_argument("--nets", nargs="*", default=[])
    parser.add_argument("--top", nargs="*", default=[])
    args = parser.parse_args(argv)

    passed = True
    try:
        for cell in args.cells:
            if cell not in LOAD_PORTS:
                raise ReportError(f"{cell}: no ports listed")
            line, good = report_cell(args.folder, cell)
            print(line)
            passed &= good
        for cells, report in ((args.rows, report_row), (args.nets, report_net),
                              (args.top, report_top)):
            for cell in cells:
                line, good = report(args.folder, cell)
                print(line)
                passed &= good
    except ReportError as error:
        print(f"layout: {error}", file=sys.stderr)
        return 1
    return 0 if passed else 1


if __name__ == "__main__":
    sys.exit(main())
