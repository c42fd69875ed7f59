# -----------------------------------------------------------------------------
# test_cases_runner.py  verdict of the logic bench
# -----------------------------------------------------------------------------

import json

import pytest

import cases_runner as runner

HEADER = "<?xml version='1.0' encoding='utf-8'?><testsuites><testsuite name='loop_cases'>"
FOOTER = "</testsuite></testsuites>"


def write(folder, testcases, records):
    xml = folder / "results.xml"
    xml.write_text(HEADER + "".join(testcases) + FOOTER)
    results = folder / "cases.jsonl"
    results.write_text("".join(json.dumps(record) + "\n" for record in records))
    return xml, results


def passed(name):
    return f"<testcase name='{name}' />"


def failed(name):
    return f"<testcase name='{name}'><failure message='x'>trace</failure></testcase>"


def record(name, checks, failures):
    return {"case": name, "checks": checks, "failures": failures, "notes": ["n"] * failures}


def test_counts_failed_checks_of_each_case(tmp_path):
    rows = runner.tally(*write(tmp_path, [passed("a"), failed("b"), failed("c")],
                            [record("a", 5, 0), record("b", 7, 3), record("c", 2, 1)]))
    assert [row[0] for row in rows] == ["a", "b", "c"]
    assert sum(row[2] for row in rows) == 4


def test_case_without_verdict_fails(tmp_path):
    rows = runner.tally(*write(tmp_path, [passed("a"), failed("b")], [record("a", 5, 0)]))
    assert [row[2] for row in rows] == [0, 1]


def test_crash_after_a_clean_count_fails(tmp_path):
    rows = runner.tally(*write(tmp_path, [failed("a")], [record("a", 5, 0)]))
    assert rows[0][2] == 1


def test_skipped_case_is_an_error(tmp_path):
    xml, results = write(tmp_path, ["<testcase name='a'><skipped /></testcase>"], [record("a", 1, 0)])
    with pytest.raises(runner.BenchError):
        runner.tally(xml, results)


@pytest.mark.parametrize("text", ["", "<testsuites><testsuite>", HEADER + FOOTER])
def test_missing_or_garbled_results_fail(tmp_path, text):
    xml = tmp_path / "results.xml"
    if text:
        xml.write_text(text)
    with pytest.raises(runner.BenchError):
        runner.tally(xml, tmp_path / "cases.jsonl")


def test_garbled_record_fails(tmp_path):
    xml, results = write(tmp_path, [passed("a")], [])
    results.write_text("{not json\n")
    with pytest.raises(runner.BenchError):
        runner.tally(xml, results)


def test_sources_follow_the_makefile(tmp_path, monkeypatch):
    (tmp_path / "rtl").mkdir()
    for name in ("b_pkg.sv", "a_core.sv"):
        (tmp_path / "rtl" / name).write_text("")
    (tmp_path / "Makefile").write_text("X := 1\nRTL_SOURCES := rtl/b_pkg.sv \\\n    rtl/a_core.sv\n")
    monkeypatch.setattr(runner, "ROOT", tmp_path)
    assert [path.name for path in runner.sources()] == ["b_pkg.sv", "a_core.sv"]


@pytest.mark.parametrize("makefile", ["X := 1\n", "RTL_SOURCES := rtl/b_pkg.sv rtl/gone.sv\n"])
def test_sources_missing_fail(tmp_path, monkeypatch, makefile):
    (tmp_path / "rtl").mkdir()
    (tmp_path / "rtl" / "b_pkg.sv").write_text("")
    (tmp_path / "Makefile").write_text(makefile)
    monkeypatch.setattr(runner, "ROOT", tmp_path)
    with pytest.raises(runner.BenchError):
        runner.sources()


# -----------------------------------------------------------------------------
# Activity window
# -----------------------------------------------------------------------------

VCD_HEADER = "$timescale\n\t{scale}\n$end\n$scope module vintap_logic $end\n$var wire 1 ! fref $end\n" \
             "$upscope $end\n$enddefinitions $end\n"


def test_activity_window_in_ns(tmp_path):
    vcd = tmp_path / "a.vcd"
    vcd.write_text(VCD_HEADER.format(scale="1ps") + "#2900000\n$dumpvars\n1!\n$end\n#2905000\n0!\n#4350000\n")
    assert runner.activity_window(vcd) == (2900.0, 4350.0)


def test_activity_window_scaled_unit(tmp_path):
    vcd = tmp_path / "a.vcd"
    vcd.write_text(VCD_HEADER.format(scale="10 ns") + "#3\n1!\n#17\n0!\n")
    assert runner.activity_window(vcd) == (30.0, 170.0)


@pytest.mark.parametrize("text", ["", "#100\n#200\n", VCD_HEADER.format(scale="1ps"),
                                  VCD_HEADER.format(scale="1ps") + "#100\n1!\n",
                                  VCD_HEADER.format(scale="1 parsec") + "#1\n#2\n"])
def test_activity_window_garbled_fails(tmp_path, text):
    vcd = tmp_path / "a.vcd"
    vcd.write_text(text)
    with pytest.raises(runner.BenchError):
        runner.activity_window(vcd)


def test_activity_window_missing_fails(tmp_path):
    with pytest.raises(runner.BenchError):
        runner.activity_window(tmp_path / "none.vcd")


@pytest.mark.parametrize("models", [[], ["gone.v"]])
def test_netlist_without_models_fails(tmp_path, models):
    (tmp_path / "net.v").write_text("")
    with pytest.raises(runner.BenchError):
        runner.netlist_sources(tmp_path / "net.v", [tmp_path / name for name in models])
