# Logic bench and reset test of the calibration logic

import json
import os
import re
import shutil
import subprocess
import sys
import xml.etree.ElementTree as ElementTree
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
BENCH = Path(__file__).resolve().parent
RTL = ROOT / "rtl" / "calibration.sv"
LOOP = ROOT / "model" / "offset_loop.sv"
SEED = 20251

UNKNOWN = re.compile(r"^unknown_outputs (\d+)$")
TALLY_KEYS = {"test", "checks", "failures"}


def failures(tally_text, results_text):
    """Failed checks over every test of a cocotb run.

    Each test in the results file must have left exactly one tally record,
    which it writes as its last step; a test without one crashed.
    """
    records = {}
    for number, line in enumerate(tally_text.splitlines(), 1):
        try:
            record = json.loads(line)
        except json.JSONDecodeError:
            raise ValueError(f"tally line {number} is not a record: {line!r}") from None
        if not isinstance(record, dict) or set(record) != TALLY_KEYS:
            raise ValueError(f"tally line {number} is not a record: {line!r}")
        checks, failed = record["checks"], record["failures"]
        if not all(isinstance(value, int) and value >= 0 for value in (checks, failed)) or failed > checks:
            raise ValueError(f"tally line {number} holds impossible counts: {line!r}")
        if checks == 0:
            raise ValueError(f"test {record['test']} made no check")
        if record["test"] in records:
            raise ValueError(f"test {record['test']} is tallied twice")
        records[record["test"]] = failed

    try:
        cases = ElementTree.fromstring(results_text).iter("testcase")
    except ElementTree.ParseError as error:
        raise ValueError(f"the results file cannot be read: {error}") from None
    names = []
    for case in cases:
        name = case.get("name")
        if case.find("skipped") is not None:
            raise ValueError(f"test {name} was skipped")
        if name not in records:
            raise ValueError(f"test {name} ended before its tally")
        names.append(name)
    if not names:
        raise ValueError("the results file lists no test")
    if set(records) - set(names):
        raise ValueError(f"tallied tests missing from the results: {sorted(set(records) - set(names))}")
    return sum(records[name] for name in names)


def unknown_outputs(text):
    """Unknown output bits from the reset test's own output, which must end with its count."""
    counts = [int(match[1]) for line in text.splitlines() if (match := UNKNOWN.match(line.strip()))]
    if len(counts) != 1:
        raise ValueError(f"the reset test printed {len(counts)} counts of unknown outputs")
    return counts[0]


def tool(name):
    path = shutil.which(name)
    if not path:
        raise RuntimeError(f"{name} is not on the path")
    return path


def run_bench(work):
    """The cocotb bench on Icarus, with a fixed seed."""
    try:
        from cocotb_tools.runner import get_runner
    except ImportError as error:
        raise RuntimeError(f"cocotb cannot be imported: {error}") from None
    tool("iverilog")
    tool("vvp")

    tally = work / "tally.jsonl"
    results = work / "results.xml"
    for path in (tally, results):
        path.unlink(missing_ok=True)
    runner = get_runner("icarus")
    runner.build(sources=[BENCH / "calibration_top.sv", RTL, LOOP], hdl_toplevel="calibration_top",
                 build_dir=work / "build", timescale=("1ns", "1ps"), build_args=["-g2012"], always=True)
    runner.test(test_module="test_calibration", hdl_toplevel="calibration_top", build_dir=work / "build",
                test_dir=work, results_xml=str(results), seed=SEED,
                extra_env={"LOGIC_TALLY": str(tally), "PYTHONPATH": os.pathsep.join(
                    [str(BENCH), os.environ.get("PYTHONPATH", "")])})
    if not results.is_file():
        raise RuntimeError("the cocotb run wrote no results file")
    if not tally.is_file():
        raise RuntimeError("the cocotb run wrote no tally")
    return failures(tally.read_text(), results.read_text())


def run_reset(work):
    """The reset test in Icarus."""
    image = work / "reset_test.vvp"
    compiled = subprocess.run([tool("iverilog"), "-g2012", "-o", str(image), str(BENCH / "reset_test.sv"), str(RTL)],
                              capture_output=True, text=True)
    print(compiled.stdout + compiled.stderr, end="")
    if compiled.returncode:
        raise RuntimeError("the reset test does not compile")
    finished = subprocess.run([tool("vvp"), "-n", str(image)], capture_output=True, text=True)
    print(finished.stdout + finished.stderr, end="")
    if finished.returncode:
        raise RuntimeError(f"the reset test stopped with status {finished.returncode}")
    return unknown_outputs(finished.stdout)


def main():
    work = Path(os.environ["SIGNOFF_DIR"]) / "logic" if os.environ.get("SIGNOFF_DIR") else ROOT / "build" / "logic_bench"
    work.mkdir(parents=True, exist_ok=True)
    try:
        print("logic: cocotb bench", flush=True)
        failed = run_bench(work)
        print("logic: reset test", flush=True)
        unknown = run_reset(work)
    except (RuntimeError, ValueError) as error:
        print(f"logic: {error}", file=sys.stderr)
        return 1
    print(f"failures = {failed}")
    print(f"unknown_outputs = {unknown}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
