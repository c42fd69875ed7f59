# -----------------------------------------------------------------------------
# test_layout_report.py   known-answer tests of layout/report.py
# -----------------------------------------------------------------------------

import importlib.util
from pathlib import Path

import pytest

SCRIPT = Path(__file__).resolve().parent.parent / "layout" / "report.py"
spec = importlib.util.spec_from_file_location("report", SCRIPT)
report = importlib.util.module_from_spec(spec)
spec.loader.exec_module(report)

# Tails of netgen reports as netgen 1.5 writes them
LVS_MATCH = """\
Netlists match uniquely.
Final result: Circuits match uniquely.
.
"""
LVS_PROPERTY = """\
Netlists match uniquely with property errors.
Final result: Circuits match uniquely.
Property errors were found.
"""
LVS_MISMATCH = """\
Netlists do not match.
Final result: Netlists do not match.
"""

PEX = """\
* NGSPICE file created from band_cell_flat.ext - technology: sky130A
.subckt band_cell_flat node b0n VDD VSS
X0 node b0n top0 VDD sky130_fd_pr__pfet_01v8 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 w=0.42 l=0.15
C0 node VSS 1.5f
C1 b0n node 0.25f
C2 node top0 0.001p
C3 VDD VSS 7f
C4 node node 3f
C5 top0 VSS 2e-16
.ends
"""


def cell_files(folder, cell, drc="errors 0\n", lvs=LVS_MATCH, pex=PEX):
    for suffix, text in ((".drc", drc), (".lvs.out", lvs), (".pex.spice", pex)):
        if text is not None:
            (folder / f"{cell}{suffix}").write_text(text)


# -----------------------------------------------------------------------------
# Capacitance
# -----------------------------------------------------------------------------

def test_values_with_suffixes():
    assert report.value("0.06698f") == pytest.approx(0.06698e-15)
    assert report.value("0.001p") == pytest.approx(1e-15)
    assert report.value("2e-16") == pytest.approx(2e-16)
    assert report.value("150a") == pytest.approx(0.15e-15)


def test_port_load_sums_every_other_net(tmp_path):
    path = tmp_path / "band_cell.pex.spice"
    path.write_text(PEX)
    elements = report.capacitors(path)
    # 1.5 to VSS, 0.25 to b0n, 1 to top0, the node's own 3 fF left out
    assert report.port_load(elements, "node") == pytest.approx(2.75e-15)
    assert report.port_load(elements, "top0") == pytest.approx(1.2e-15)
    assert report.port_load(elements, "b0n") == pytest.approx(0.25e-15)


def test_coupling_counts_in_either_order(tmp_path):
    first = tmp_path / "first.spice"
    second = tmp_path / "second.spice"
    first.write_text("C0 node other 1f\nC1 other VSS 4f\n")
    second.write_text("C0 other node 1f\nC1 VSS other 4f\n")
    for path in (first, second):
        elements = report.capacitors(path)
        assert report.port_load(elements, "node") == pytest.approx(1e-15)
        assert report.port_load(elements, "other") == pytest.approx(5e-15)


def test_partner_share(tmp_path, capsys):
    pex = "C0 outp outn 0.5f\nC1 outp VSS 2f\nC2 outn VSS 1f\nC3 inp outp 0.25f\nC4 inn VSS 0.1f\n"
    cell_files(tmp_path, "tap_buffer", pex=pex)
    assert report.main([str(tmp_path), "tap_buffer"]) == 0
    out = capsys.readouterr().out
    assert "outp 2.75 fF (0.50 to outn)" in out
    assert "outn 1.50 fF (0.50 to outp)" in out
    assert "inp 0.25 fF (0.00 to inn)" in out


@pytest.mark.parametrize("line", ["C0 node VSS", "C0 node VSS 1.5q", "C0 node VSS big"])
def test_garbled_capacitor_fails(tmp_path, line):
    path = tmp_path / "bad.spice"
    path.write_text(line + "\n")
    with pytest.raises(report.ReportError):
        report.capacitors(path)


# -----------------------------------------------------------------------------
# DRC and LVS
# -----------------------------------------------------------------------------

def test_drc_count(tmp_path):
    path = tmp_path / "cell.drc"
    path.write_text("errors 12\n3 Metal1 spacing < 0.14um (met1.2)\n")
    assert report.drc_errors(path) == 12
    path.write_text("3 Metal1 spacing < 0.14um (met1.2)\n")
    with pytest.raises(report.ReportError):
        report.drc_errors(path)


def test_lvs_results(tmp_path):
    path = tmp_path / "cell.lvs.out"
    for text, expected in ((LVS_MATCH, "match"),
                           (LVS_PROPERTY, "property errors"),
                           (LVS_MISMATCH, "Netlists do not match.")):
        path.write_text(text)
        assert report.lvs_result(path) == expected
    path.write_text("Netlists match uniquely.\n")
    with pytest.raises(report.ReportError):
        report.lvs_result(path)


# -----------------------------------------------------------------------------
# Whole report
# -----------------------------------------------------------------------------

def test_clean_cell_passes(tmp_path, capsys):
    cell_files(tmp_path, "band_cell")
    assert report.main([str(tmp_path), "band_cell"]) == 0
    assert "node 2.75 fF" in capsys.readouterr().out


@pytest.mark.parametrize("changes", [{"drc": "errors 1\n"}, {"lvs": LVS_PROPERTY}, {"lvs": LVS_MISMATCH}])
def test_fault_fails(tmp_path, changes):
    cell_files(tmp_path, "band_cell", **changes)
    assert report.main([str(tmp_path), "band_cell"]) != 0


@pytest.mark.parametrize("missing", ["drc", "lvs", "pex"])
def test_missing_file_fails(tmp_path, capsys, missing):
    cell_files(tmp_path, "band_cell", **{missing: None})
    assert report.main([str(tmp_path), "band_cell"]) != 0
    assert "cannot read" in capsys.readouterr().err


def test_missing_port_fails(tmp_path, capsys):
    cell_files(tmp_path, "band_cell", pex="C0 top0 VSS 1f\n")
    assert report.main([str(tmp_path), "band_cell"]) != 0
    assert "port node" in capsys.readouterr().err


def test_abutment_row(tmp_path):
    (tmp_path / "dac_cell_row.drc").write_text("errors 0\n")
    merged = "".join(f"X{i} a b c d sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 M=4\n" for i in range(5))
    (tmp_path / "dac_cell_row.merged.spice").write_text(merged)
    line, good = report.report_row(tmp_path, "dac_cell_row")
    assert good
    (tmp_path / "dac_cell_row.merged.spice").write_text(merged.replace("M=4", "M=2", 1))
    line, good = report.report_row(tmp_path, "dac_cell_row")
    assert not good
    (tmp_path / "dac_cell_row.merged.spice").write_text(merged + "X5 a b c d sky130_fd_pr__nfet_01v8 w=0.42 l=0.15\n")
    line, good = report.report_row(tmp_path, "dac_cell_row")
    assert not good


# -----------------------------------------------------------------------------
# Assembled core
# -----------------------------------------------------------------------------

def core_pex(extra=""):
    """Every net of dco_core at 1 fF to VSS, the ring nodes inside dco_ring_0."""
    names = [f"tap{index}" for index in range(8)] + ["cka_p", "cka_n", "ckb_p", "ckb_n",
                                                    "vbn", "vbd", "vfine", "vlatch"]
    names += [f"dco_ring_0.{side}{stage}" for side in "pn" for stage in range(4)]
    lines = [f"C{index} {name} VSS 1f" for index, name in enumerate(names)]
    return "\n".join(lines) + "\n" + extra


def test_core_loads_under_placed_names(tmp_path, capsys):
    cell_files(tmp_path, "band_cell")
    cell_files(tmp_path, "dco_core", pex=core_pex("Cp dco_ring_0.p0 dco_ring_0.n0 0.5f\nCt tap0 tap4 2f\n"))
    assert report.main([str(tmp_path), "band_cell", "--top", "dco_core"]) == 0
    out = capsys.readouterr().out
    assert "dco_core     drc 0   lvs match" in out
    assert "tap0 3.00 fF" in out
    assert "tap4 3.00 fF" in out
    assert "vlatch 1.00 fF" in out
    assert "p0 1.50 fF (0.50 to n0)" in out
    assert "n0 1.50 fF (0.50 to p0)" in out
    assert "p1 1.00 fF (0.00 to n1)" in out


@pytest.mark.parametrize("changes", [{"drc": "errors 3\n"}, {"lvs": LVS_MISMATCH}, {"lvs": LVS_PROPERTY}])
def test_core_fault_fails(tmp_path, changes):
    cell_files(tmp_path, "band_cell")
    cell_files(tmp_path, "dco_core", pex=core_pex(), **changes)
    assert report.main([str(tmp_path), "band_cell", "--top", "dco_core"]) != 0


# A net that is missing, and a ring node that two placed parts would give
@pytest.mark.parametrize("pex", [core_pex().replace("vfine", "vfin"), core_pex("C99 dco_ring_1.p2 VSS 1f\n")])
def test_core_net_missing_or_ambiguous_fails(tmp_path, capsys, pex):
    cell_files(tmp_path, "band_cell")
    cell_files(tmp_path, "dco_core", pex=pex)
    assert report.main([str(tmp_path), "band_cell", "--top", "dco_core"]) != 0
    assert "not in the extracted netlist" in capsys.readouterr().err
