#!/usr/bin/env python3
# -----------------------------------------------------------------------------
# cases_runner.py builds and runs the logic bench in Icarus
# -----------------------------------------------------------------------------

import argparse
import json
import os
import re
import sys
import xml.etree.ElementTree as ElementTree
from pathlib import Path

HERE = Path(__file__).resolve().parent
ROOT = HERE.parents[1]
SEED = 20261220


class BenchError(Exception):
    pass


def sources():
    """RTL files in the Makefile's compile order, which Icarus needs for the package imports."""
    text = (ROOT / "Makefile").read_text().replace("\\\n", " ")
    match = re.search(r"^RTL_SOURCES\s*:?=\s*(.+)$", text, re.M)
    if not match:
        raise BenchError("the Makefile has no RTL_SOURCES")
    files = [ROOT / name for name in match.group(1).split()]
    missing = [str(path) for path in files if not path.is_file()]
    if missing:
        raise BenchError(f"missing {', '.join(missing)}")
    return files


def netlist_sources(netlist, models):
    """A synthesised netlist and the kit's cell models, all of which must exist."""
    if not models:
        raise BenchError("a netlist needs the kit's cell models")
    files = [Path(netlist), *(Path(model) for model in models)]
    missing = [str(path) for path in files if not path.is_file()]
    if missing:
        raise BenchError(f"missing {', '.join(missing)}")
    return files


def simulate(build, testcase=None, netlist=None, models=(), activity=None):
    """Runs the cases on the RTL, or on a netlist with the kit's cell models.

    With an activity file, logic_activity.sv dumps the logic from lock in
    TRACK onwards.
    """
    from cocotb_tools.runner import get_runner

    rtl = ROOT / "rtl"
    results = build / "cases.jsonl"
    results.unlink(missing_ok=True)
    xml = build / "results.xml"
    xml.unlink(missing_ok=True)
    sys.path.insert(0, str(HERE))

    options = {}
    if netlist is None:
        files = sources()
    else:
        # The registers of the cell models switch 0.1 ns after their edge.
        # Behind a clock gate the edge comes a few delta cycles late, and
        # without the delay such a register would take the new values of
        # the registers in front of it.
        files = netlist_sources(netlist, models)
        options = {"defines": {"FUNCTIONAL": 1, "UNIT_DELAY": "#0.1"}, "timescale": ("1ns", "1ps")}

    plusargs = []
    if activity is not None:
        activity.unlink(missing_ok=True)
        files.append(HERE / "logic_activity.sv")
        options["build_args"] = ["-s", "logic_activity"]
        plusargs = [f"+activity_vcd={activity}"]
        # cocotb turns the dump off with -none, and a later -vcd overrides it
        os.environ["SIM_CMD_SUFFIX"] = "-vcd"

    runner = get_runner("icarus")
    try:
        runner.build(sources=files, includes=[rtl], hdl_toplevel="vintap_logic",
                     build_dir=build, always=True, log_file=build / "build.log", **options)
        runner.test(test_module="loop_cases", hdl_toplevel="vintap_logic", build_dir=build,
                    test_dir=build, seed=SEED, results_xml=str(xml), testcase=testcase,
                    extra_env={"LOGIC_RESULTS": str(results), "PYTHONDONTWRITEBYTECODE": "1"},
                    plusargs=plusargs, log_file=build / "cases.log")
    except RuntimeError as error:
        raise BenchError(f"{error}; see {build}/build.log")
    except SystemExit as stop:
        raise BenchError(f"simulation stopped with {stop.code}; see {build}/cases.log")

    if activity is not None and (not activity.is_file() or activity.stat().st_size == 0):
        raise BenchError(f"no activity in {activity}: the case never locked in TRACK")
    return xml, results


# -----------------------------------------------------------------------------
# Activity window
# -----------------------------------------------------------------------------

FEMTOSECONDS = {"s": 10**15, "ms": 10**12, "us": 10**9, "ns": 10**6, "ps": 10**3, "fs": 1}


def activity_window(path):
    """First and last time of a VCD, in ns."""
    try:
        text = Path(path).read_text()
    except (OSError, UnicodeDecodeError) as error:
        raise BenchError(f"unreadable activity file {path}: {error}")
    scale = re.search(r"\$timescale\s+(\d+)\s*(s|ms|us|ns|ps|fs)\s+\$end", text)
    _, found, body = text.partition("$enddefinitions")
    if not scale or not found:
        raise BenchError(f"{path} has no VCD header")
    times = re.findall(r"^#(\d+)\s*$", body, re.M)
    if len(times) < 2:
        raise BenchError(f"{path} holds no time span")
    unit = int(scale.group(1)) * FEMTOSECONDS[scale.group(2)]
    return int(times[0]) * unit / 1e6, int(times[-1]) * unit / 1e6


# -----------------------------------------------------------------------------
# Verdict
# -----------------------------------------------------------------------------

def tally(xml, results):
    """Rows (case, checks, failed checks, notes) of every case run.

    A case that failed without its own count, or left none, adds one failure.
    """
    if not xml.is_file():
        raise BenchError(f"no results file {xml}")
    try:
        testcases = list(ElementTree.parse(xml).getroot().iter("testcase"))
    except ElementTree.ParseError as error:
        raise BenchError(f"unreadable results file {xml}: {error}")

    records = {}
    if results.is_file():
        for line in results.read_text().splitlines():
            try:
                record = json.loads(line)
                records[record["case"]] = record
            except (json.JSONDecodeError, KeyError, TypeError):
                raise BenchError(f"unreadable line in {results}: {line!r}")

    rows = []
    for testcase in testcases:
        name = testcase.get("name")
        if testcase.find("skipped") is not None:
            raise BenchError(f"case {name} was skipped")
        failed = testcase.find("failure") is not None or testcase.find("error") is not None
        record = records.get(name)
        if record is None:
            rows.append((name, 0, 1, ["no verdict of its own"]))
            continue
        count = max(record["failures"], int(failed))
        rows.append((name, record["checks"], count, record["notes"]))
    if not rows:
        raise BenchError("no case ran")
    return rows


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--build", type=Path, default=ROOT / "build" / "logic")
    parser.add_argument("--case", help="run one case alone")
    parser.add_argument("--sources", action="store_true", help="print the RTL files in compile order")
    parser.add_argument("--netlist", type=Path, help="run a synthesised netlist instead of the RTL")
    parser.add_argument("--models", type=Path, action="append", default=[],
                        help="cell model file for --netlist, repeated for each file")
    parser.add_argument("--activity", type=Path, help="VCD of the logic from lock in TRACK onwards")
    options = parser.parse_args()

    if options.sources:
        try:
            print("\n".join(str(path) for path in sources()))
        except BenchError as error:
            print(f"cases_runner.py: {error}", file=sys.stderr)
            return 1
        return 0
    options.build.mkdir(parents=True, exist_ok=True)

    activity = options.activity.resolve() if options.activity else None
    try:
        rows = tally(*simulate(options.build.resolve(), options.case, options.netlist,
                               options.models, activity))
        window = activity_window(activity) if activity else None
    except BenchError as error:
        print(f"cases_runner.py: {error}", file=sys.stderr)
        return 1

    print(f"{'case':<36} {'checks':>6} {'failed':>6}")
    for case, checks, failures, notes in rows:
        print(f"{case:<36} {checks:>6} {failures:>6}")
        for note in notes:
            print(f"    {note}")
    print(f"failures = {sum(row[2] for row in rows)}")
    print(f"cases = {len(rows)}")
    if window:
        print(f"activity_start_ns = {window[0]:g}")
        print(f"activity_end_ns = {window[1]:g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
