"""Figures of the hits bench: reading a pair's log and joining the pairs."""

import importlib.util
from pathlib import Path

import pytest

spec = importlib.util.spec_from_file_location("hits", Path(__file__).resolve().parent.parent / "scripts" / "hits.py")
hits = importlib.util.module_from_spec(spec)
spec.loader.exec_module(hits)

LOG = """hit 1: code 3, expected 3, data_valid after 887.4 ns
code_errors = 1.000000e+00
valid_ns = 9.154270e+02
pixel_toggles = 0.000000e+00
input_max_v = 3.883546e-01
"""


def test_figures_known_answer():
    assert hits.figures(LOG) == {"code_errors": 1.0, "valid_ns": 915.427, "pixel_toggles": 0.0, "input_max_v": 0.3883546}


def test_figures_takes_the_last_value():
    assert hits.figures("valid_ns = 1\n" + LOG)["valid_ns"] == 915.427


def test_join_sums_errors_and_toggles():
    first = {"code_errors": 1, "valid_ns": 900, "pixel_toggles": 2, "input_max_v": 0.4}
    second = {"code_errors": 2, "valid_ns": 880, "pixel_toggles": 0, "input_max_v": 0.5}
    joined = hits.join([first, second])
    assert joined["code_errors"] == 3
    assert joined["pixel_toggles"] == 2


@pytest.mark.parametrize("order", [0, 1])
def test_join_takes_the_worst_in_either_order(order):
    slow = {"code_errors": 0, "valid_ns": 951.5, "pixel_toggles": 0, "input_max_v": 0.39}
    fast = {"code_errors": 0, "valid_ns": 887.4, "pixel_toggles": 0, "input_max_v": 0.52}
    parts = [slow, fast] if order == 0 else [fast, slow]
    joined = hits.join(parts)
    assert joined["valid_ns"] == 951.5
    assert joined["input_max_v"] == 0.52


def test_missing_figure_fails():
    with pytest.raises(ValueError):
        hits.figures(LOG.replace("pixel_toggles", "pixel"))


def test_garbled_figure_fails():
    with pytest.raises(ValueError):
        hits.figures(LOG.replace("9.154270e+02", "nan ns"))


def test_no_pair_fails():
    with pytest.raises(ValueError):
        hits.join([])


def test_error_in_log_is_caught():
    assert hits.ERROR.search("doAnalyses: TRAN:  Timestep too small; time = 3.2e-06")
    assert not hits.ERROR.search("Error: measure  edge  when(WHEN) : out of interval")


@pytest.mark.parametrize("line", [
    "/work/main/build/adc_ctrl/adc_ctrl.vvp: Unable to open input file.",
    "Instance: acontrol   Message: Warning: mismatched XSPICE/co-simulator input counts: 14/0.",
    "Cannot open shared library ivlng: /usr/local/lib/ngspice/ivlng.so: cannot open shared object file",
    "Instance: acontrol   Message: d_cosim failed to load simulation binary ivlng.",
    "Icarus shim failed to load VVP library",
    "Error: time reversal (1.2e-06->1.1e-06) in Icarus Shim VPI!",
    "Instance: acontrol   Message: WARNING: output scheduled with impossible delay (-1e-10) at 1e-06/1e-06.",
])
def test_cosimulation_failure_is_caught(line):
    assert hits.ERROR.search(LOG + line + "\n")


def test_missing_logic_build_fails(monkeypatch, tmp_path):
    monkeypatch.setattr(hits, "LOGIC", tmp_path / "adc_ctrl.vvp")
    monkeypatch.setattr("sys.argv", ["hits.py"])
    with pytest.raises(OSError, match="make logic"):
        hits.main()
