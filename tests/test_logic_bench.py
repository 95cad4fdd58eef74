"""Results of the logic bench: the cocotb bench's counts, cocotb's results file and the reset test's log."""

import importlib.util
import os
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
SCRIPT = ROOT / "scripts" / "logic_bench.py"

specification = importlib.util.spec_from_file_location("logic_bench", SCRIPT)
logic_bench = importlib.util.module_from_spec(specification)
specification.loader.exec_module(logic_bench)


# cocotb bench counts

def test_bench_known_answer():
    assert logic_bench.read_bench(CASES / "logic_bench_pass.result") == {"hits": 200, "checks": 1592, "failures": 0}


def test_bench_failures_counted():
    assert logic_bench.read_bench(CASES / "logic_bench_failing.result")["failures"] == 8


@pytest.mark.parametrize("case", ["logic_bench_garbled.result", "logic_bench_truncated.result", "logic_bench_absent.result"])
def test_bench_unreadable_fails(case):
    with pytest.raises(logic_bench.BenchError):
        logic_bench.read_bench(CASES / case)


def test_bench_without_checks_fails(tmp_path):
    result = tmp_path / "empty.result"
    result.write_text("hits = 0\nchecks = 0\nfailures = 0\n")
    with pytest.raises(logic_bench.BenchError):
        logic_bench.read_bench(result)


# cocotb results file

def test_results_pass():
    assert logic_bench.read_results(CASES / "logic_results_pass.xml") == (["logic_bench"], [])


def test_results_error_is_reported():
    assert logic_bench.read_results(CASES / "logic_results_error.xml") == (["logic_bench"], ["logic_bench"])


@pytest.mark.parametrize("case", ["logic_results_garbled.xml", "logic_results_empty.xml", "logic_results_absent.xml"])
def test_results_unreadable_fails(case):
    with pytest.raises(logic_bench.BenchError):
        logic_bench.read_results(CASES / case)


# reset test log

def test_reset_known_answer():
    assert logic_bench.read_reset(CASES / "logic_reset_pass.log") == {"reset_checks": 2102, "unknown_outputs": 0}


def test_reset_unknown_counted():
    assert logic_bench.read_reset(CASES / "logic_reset_unknown.log")["unknown_outputs"] == 42


@pytest.mark.parametrize("case", ["logic_reset_truncated.log", "logic_reset_twice.log", "logic_reset_absent.log"])
def test_reset_unreadable_fails(case):
    with pytest.raises(logic_bench.BenchError):
        logic_bench.read_reset(CASES / case)


# the command

def test_failed_simulation_prints_no_figure(monkeypatch, tmp_path, capsys):
    def broken(folder):
        raise logic_bench.BenchError("cocotb test logic_bench failed or errored")

    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setattr(logic_bench, "run_cocotb", broken)
    monkeypatch.setattr(logic_bench, "run_reset", lambda folder: 3)
    assert logic_bench.main() == 1
    assert capsys.readouterr().out == "unknown_outputs = 3\n"


def test_figures_printed(monkeypatch, tmp_path, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setattr(logic_bench, "run_cocotb", lambda folder: 8)
    monkeypatch.setattr(logic_bench, "run_reset", lambda folder: 0)
    assert logic_bench.main() == 0
    assert capsys.readouterr().out == "failures = 8\nunknown_outputs = 0\n"


def test_missing_simulator_fails(tmp_path):
    environment = dict(os.environ, PATH=str(tmp_path), SIGNOFF_DIR=str(tmp_path))
    result = subprocess.run([sys.executable, str(SCRIPT)], env=environment, capture_output=True, text=True)
    assert result.returncode != 0
    assert "missing tool: iverilog" in result.stderr
    assert "failures" not in result.stdout
