#!/usr/bin/env python3
"""Logic bench of adc_ctrl: the cocotb bench against the model and the Icarus reset test."""

import os
import re
import shutil
import subprocess
import sys
import xml.etree.ElementTree as ElementTree
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
RTL = ROOT / "rtl" / "adc_ctrl.sv"
TB = ROOT / "tb"
COCOTB_SEED = 5


class BenchError(Exception):
    pass


def figures(text, names):
    """The integers printed as 'name = N', each exactly once."""
    found = {}
    for line in text.splitlines():
        match = re.fullmatch(r"\s*(\w+)\s*=\s*(.*?)\s*", line)
        if not match or match[1] not in names:
            continue
        if match[1] in found:
            raise BenchError(f"{match[1]} is given twice")
        if not re.fullmatch(r"\d+", match[2]):
            raise BenchError(f"{match[1]} is not a count: {match[2]!r}")
        found[match[1]] = int(match[2])
    missing = [name for name in names if name not in found]
    if missing:
        raise BenchError("no " + ", ".join(missing))
    return found


def read_bench(path):
    """Hits, checks and failures from the cocotb bench's result file."""
    path = Path(path)
    if not path.is_file():
        raise BenchError(f"no result file {path}")
    result = figures(path.read_text(), ("hits", "checks", "failures"))
    if result["hits"] == 0 or result["checks"] == 0:
        raise BenchError(f"{path} counts no hits or no checks")
    if result["failures"] > result["checks"]:
        raise BenchError(f"{path} has more failures than checks")
    return result


def read_results(path):
    """Names of the tests in a cocotb results file, and those that failed or errored."""
    path = Path(path)
    if not path.is_file():
        raise BenchError(f"no cocotb results file {path}")
    try:
        root = ElementTree.parse(path).getroot()
    except ElementTree.ParseError as error:
        raise BenchError(f"cocotb results file {path} can't be read: {error}") from None
    tests, failed = [], []
    for case in root.iter("testcase"):
        tests.append(case.get("name", "?"))
        if any(case.find(tag) is not None for tag in ("failure", "error", "skipped")):
            failed.append(case.get("name", "?"))
    if not tests:
        raise BenchError(f"cocotb results file {path} lists no test")
    return tests, failed


def read_reset(path):
    """Checks and unknown output bits from the reset test's log."""
    path = Path(path)
    if not path.is_file():
        raise BenchError(f"no reset test log {path}")
    result = figures(path.read_text(), ("reset_checks", "unknown_outputs"))
    if result["reset_checks"] == 0:
        raise BenchError(f"{path} counts no checks")
    return result


def run_cocotb(folder):
    try:
        from cocotb_tools.runner import get_runner
    except ImportError:
        raise BenchError(f"cocotb is not installed for {sys.executable}") from None

    # the bench imports the model from the project's root
    sys.path[:0] = [str(TB), str(ROOT)]
    build = folder / "cocotb"
    runner = get_runner("icarus")
    try:
        runner.build(sources=[RTL], hdl_toplevel="adc_ctrl", build_dir=build, always=True,
                     timescale=("1ns", "1fs"), log_file=folder / "cocotb_build.log")
    except (RuntimeError, SystemExit) as error:
        raise BenchError(f"iverilog failed on {RTL.name} ({error}), see {folder / 'cocotb_build.log'}") from None

    result = folder / "logic_bench.result"
    results = folder / "results.xml"
    for stale in (result, results):
        stale.unlink(missing_ok=True)
    try:
        runner.test(test_module="adc_ctrl_bench", hdl_toplevel="adc_ctrl", build_dir=build, test_dir=build,
                    seed=COCOTB_SEED, results_xml=str(results), log_file=folder / "cocotb.log",
                    extra_env={"LOGIC_RESULT": str(result)})
    except (RuntimeError, SystemExit) as error:
        raise BenchError(f"the cocotb simulation failed ({error}), see {folder / 'cocotb.log'}") from None

    try:
        _, failed = read_results(results)
        if failed:
            raise BenchError(f"cocotb test {', '.join(failed)} failed or errored")
        return read_bench(result)["failures"]
    except BenchError as error:
        raise BenchError(f"{error}, see {folder / 'cocotb.log'}") from None


def run_reset(folder):
    program = folder / "reset_test.vvp"
    log = folder / "reset_test.log"
    compiled = subprocess.run(["iverilog", "-g2012", "-o", str(program), str(TB / "reset_test.sv"), str(RTL)],
                              capture_output=True, text=True)
    (folder / "reset_test_build.log").write_text(compiled.stdout + compiled.stderr)
    if compiled.returncode != 0:
        raise BenchError(f"iverilog failed on the reset test, see {folder / 'reset_test_build.log'}")

    with open(log, "w") as output:
        ran = subprocess.run(["vvp", "-n", str(program)], stdout=output, stderr=subprocess.STDOUT, cwd=folder)
    if ran.returncode != 0:
        raise BenchError(f"vvp stopped with code {ran.returncode} in the reset test, see {log}")
    return read_reset(log)["unknown_outputs"]


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR") or ROOT / "build" / "logic").resolve()
    folder.mkdir(parents=True, exist_ok=True)

    missing = [tool for tool in ("iverilog", "vvp") if shutil.which(tool) is None]
    if missing:
        print(f"logic_bench: missing tool: {', '.join(missing)}", file=sys.stderr)
        return 1

    status = 0
    for name, run in (("failures", run_cocotb), ("unknown_outputs", run_reset)):
        try:
            count = run(folder)
        except BenchError as error:
            print(f"logic_bench: {error}", file=sys.stderr)
            status = 1
            continue
        print(f"{name} = {count}")
    return status


if __name__ == "__main__":
    sys.exit(main())
