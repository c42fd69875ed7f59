#!/usr/bin/env python3
# -----------------------------------------------------------------------------
# cases_runner.py builds and runs the logic bench in Icarus
# -----------------------------------------------------------------------------

import argparse
import json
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


def simulate(build, testcase=None):
    from cocotb_tools.runner import get_runner

    rtl = ROOT / "rtl"
    results = build / "cases.jsonl"
    results.unlink(missing_ok=True)
    xml = build / "results.xml"
    xml.unlink(missing_ok=True)
    sys.path.insert(0, str(HERE))

    runner = get_runner("icarus")
    try:
        runner.build(sources=sources(), includes=[rtl], hdl_toplevel="vintap_logic",
                     build_dir=build, always=True, log_file=build / "build.log")
        runner.test(test_module="loop_cases", hdl_toplevel="vintap_logic", build_dir=build,
                    test_dir=build, seed=SEED, results_xml=str(xml), testcase=testcase,
                    extra_env={"LOGIC_RESULTS": str(results), "PYTHONDONTWRITEBYTECODE": "1"},
                    log_file=build / "cases.log")
    except RuntimeError as error:
        raise BenchError(f"{error}; see {build}/build.log")
    except SystemExit as stop:
        raise BenchError(f"simulation stopped with {stop.code}; see {build}/cases.log")
    return xml, results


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
    options = parser.parse_args()

    if options.sources:
        try:
            print("\n".join(str(path) for path in sources()))
        except BenchError as error:
            print(f"cases_runner.py: {error}", file=sys.stderr)
            return 1
        return 0
    options.build.mkdir(parents=True, exist_ok=True)

    try:
        rows = tally(*simulate(options.build.resolve(), options.case))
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
    return 0


if __name__ == "__main__":
    sys.exit(main())
