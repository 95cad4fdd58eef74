"""The converter model's equations and the model bench's readers, against known answers."""

import importlib.util
import sys
from dataclasses import replace
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
sys.path.insert(0, str(ROOT))
from model import pixel_adc_model as model  # noqa: E402

spec = importlib.util.spec_from_file_location("model_bench", ROOT / "scripts" / "model_bench.py")
bench = importlib.util.module_from_spec(spec)
spec.loader.exec_module(bench)

LSB = model.LSB
TOLERANCE = LSB / 4096


def with_stage(converter, index, **terms):
    stages = list(converter.stages)
    stages[index] = replace(stages[index], **terms)
    return replace(converter, stages=tuple(stages))


# model equations

def test_ideal_transitions_sit_on_the_lsb_grid():
    points = model.transitions(model.ideal())
    assert np.all(np.abs(points - LSB * np.arange(1, 16)) <= TOLERANCE)


def test_stage_1_gain_error_moves_transitions_4_and_12():
    # Stage 1 gain 2.02. Below 500 nA stage 2 decides at 0 = -(g1*d0 + Iref/2), so
    # d0 = -0.5 uA / 2.02 = -247.525 nA and transition 4 sits at 252.475 nA, 2.475 nA up.
    # Above, 0 = -(g1*d0 + Iref/2 - Iref) gives d0 = +247.525 nA and transition 12 at
    # 747.525 nA, 2.475 nA down. Transition 8 is stage 1's own decision and stays.
    points = model.transitions(with_stage(model.ideal(), 0, gain=2.02))
    assert points[3] == pytest.approx(252.475e-9, abs=TOLERANCE + 1e-12)
    assert points[11] == pytest.approx(747.525e-9, abs=TOLERANCE + 1e-12)
    assert points[7] == pytest.approx(500e-9, abs=TOLERANCE)


def test_positive_stage_1_offset_moves_transition_8_up():
    points = model.transitions(with_stage(model.ideal(), 0, offset=5e-9))
    assert points[7] == pytest.approx(505e-9, abs=TOLERANCE)
    assert np.all(np.abs(np.delete(points, 7) - np.delete(LSB * np.arange(1, 16), 7)) <= TOLERANCE)


def test_positive_stage_2_offset_moves_transition_4_down():
    # Stage 2 sees d1 = -(2 d0 + Iref/2) and decides at d1 = offset, so transition 4
    # sits at 250 nA - offset / 2: the residue's sign flip turns the offset round.
    points = model.transitions(with_stage(model.ideal(), 1, offset=6e-9))
    assert points[3] == pytest.approx(247e-9, abs=TOLERANCE)
    assert points[11] == pytest.approx(747e-9, abs=TOLERANCE)


def test_half_reference_into_stage_1_shifts_every_transition():
    points = model.transitions(replace(model.ideal(), half_in=0.51e-6))
    assert np.all(np.abs(points - (LSB * np.arange(1, 16) + 10e-9)) <= TOLERANCE)


def test_copier_terms_and_leak_enter_the_held_current():
    # held = I + 4 nA - 0.01 I - (0.35 V + 1e5 V/A * I) / 100 MOhm = 0.989 I + 0.5 nA,
    # and transition 8 needs held = 500 nA: I = 499.5 nA / 0.989 = 505.056 nA.
    converter = replace(model.ideal(), held_error=4e-9, held_slope=-0.01, input_volts=0.35, input_slope=1e5)
    points = model.transitions(converter)
    assert points[7] == pytest.approx(499.5e-9 / 0.989, abs=TOLERANCE)


def test_undecided_stage_reads_one_and_slow_stage_fills_complement():
    assert model.decode((0, 0, 0, 0), (0, 0, 0, 0), (0, 0, 0)) == 8
    assert model.decode((0, 1, 0, 0), (1, 0, 0, 0), (1, 0, 0)) == 7
    assert model.decode((1, 0, 0, 0), (0, 0, 0, 0), (1, 0, 0)) == 8
    assert model.decode((0, 1, 0, 0), (1, 0, 1, 1), (0, 0, 0)) == 4
    assert model.decode((0, 1, 1, 1), (1, 0, 0, 0), (0, 0, 0)) == 7


def test_wide_code_first_then_narrow():
    points = LSB * np.arange(1.0, 16.0)
    points[3:] += 0.4 * LSB
    points[9:] -= 0.6 * LSB
    widths = model.dnl(points)
    assert widths[2] == pytest.approx(0.4)
    assert widths[8] == pytest.approx(-0.6)
    assert np.max(np.abs(widths)) == pytest.approx(0.6)
    assert np.max(np.abs(model.inl(points))) == pytest.approx(0.4)


def test_narrow_code_first_then_wide():
    points = LSB * np.arange(1.0, 16.0)
    points[3:] -= 0.6 * LSB
    points[9:] += 0.4 * LSB
    widths = model.dnl(points)
    assert widths[2] == pytest.approx(-0.6)
    assert widths[8] == pytest.approx(0.4)
    assert np.max(np.abs(widths)) == pytest.approx(0.6)
    assert np.max(np.abs(model.inl(points))) == pytest.approx(0.6)


def test_linearity_without_spread_is_the_converter_itself():
    # Stage 1's gain of 2.02 narrows codes 1 to 14 alike to 2/2.02 LSB, a DNL of -0.0099.
    converter = with_stage(model.ideal(), 0, gain=2.02)
    points = model.transitions(converter)
    flat = {"stages": [{}] * 4}
    dnl, inl = model.linearity(converter, flat, draws=5, seed=3)
    assert dnl == pytest.approx(np.max(np.abs(model.dnl(points))))
    assert inl == pytest.approx(np.max(np.abs(model.inl(points))))
    assert dnl == pytest.approx(0.0099, abs=3e-4)


def test_missing_code_counts_as_full_dnl():
    # stage 1 decides at 570 nA, past transition 9 at 562.5 nA, so code 8 never comes
    converter = with_stage(model.ideal(), 0, offset=70e-9)
    dnl, inl = model.linearity(converter, {"stages": [{}] * 4}, draws=3, seed=3)
    assert dnl >= 1.0


def test_correlated_draw_follows_its_correlation():
    sigma = {"gain": 0.01, "half": 0.02, "full": 0.0, "offset": 5e-9,
             "correlation": [[1, 0, 0, 0], [0, 1, 0, -0.9], [0, 0, 1, 0], [0, -0.9, 0, 1]]}
    rng = np.random.default_rng(7)
    drawn = [model.draw(model.ideal(), {"stages": [sigma] * 4}, rng).stages[0] for _ in range(2000)]
    half = np.array([stage.half for stage in drawn])
    offset = np.array([stage.offset for stage in drawn])
    assert np.corrcoef(half, offset)[0, 1] == pytest.approx(-0.9, abs=0.03)
    assert np.std(offset) == pytest.approx(5e-9, rel=0.1)
    assert np.std(half) / 0.5e-6 == pytest.approx(0.02, rel=0.1)


# bench readers

def test_stage_terms_known_answer():
    terms = bench.stage_terms(bench.copies((CASES / "model_stage.log").read_text(), "stage"))
    assert terms["offset"] == pytest.approx([4e-9 / 1.992, -2e-9 / 2.004, -0.5e-9], rel=1e-6)
    assert terms["gain"] == pytest.approx([2.0, 2.0, 2.0], rel=1e-9)
    assert terms["half"] == pytest.approx([490e-9, 495e-9, 485e-9], rel=1e-9)
    assert terms["full"] == pytest.approx([983e-9, 980e-9, 983e-9], rel=1e-9)
    assert terms["half_in"] == pytest.approx([499e-9, 501e-9, 498e-9], rel=1e-9)


@pytest.mark.parametrize("case", ["model_stage_garbled.log", "model_stage_missing.log", "model_stage_nan.log"])
def test_stage_reader_refuses_bad_listing(case):
    with pytest.raises(bench.BenchError):
        bench.copies((CASES / case).read_text(), "stage")


def decision_names():
    return [f"{kind}_{run}_{unit}" for run in (1, 2, 3)
            for kind, unit in (("overdrive", "na"), ("release", "ns"), ("decision", "ns"), ("timer", "ns"))]


def test_decision_fit_known_answer():
    # the case follows 20 ns + 2 fC / overdrive exactly
    times = bench.timing(bench.figures((CASES / "model_decision.log").read_text(), decision_names(), "decision"))
    assert times["delay"] == pytest.approx(20e-9, rel=1e-6)
    assert times["charge"] == pytest.approx(2e-15, rel=1e-6)
    assert times["release"] == pytest.approx(102e-9)
    assert times["timer"] == pytest.approx(162e-9)


@pytest.mark.parametrize("case", ["model_decision_missing.log", "model_decision_nan.log", "model_decision_garbled.log"])
def test_figure_reader_refuses_bad_output(case):
    with pytest.raises(bench.BenchError, match="decision"):
        bench.figures((CASES / case).read_text(), decision_names(), "decision")


def test_copier_terms_known_answer():
    names = [f"{kind}_code{code}" for code in (0, 15) for kind in ("signal", "track", "held", "half", "input_volts")]
    copier = bench.copier_terms(bench.figures((CASES / "model_copier.log").read_text(), names, "copier"))
    assert copier["errors"] == pytest.approx([4.775e-9, 0.0], abs=1e-15)
    assert copier["held_slope"] == pytest.approx(-4.775e-9 / 937.5e-9, rel=1e-6)
    assert copier["held_error"] == pytest.approx(4.775e-9 + 4.775e-9 / 937.5e-9 * 31.25e-9, rel=1e-6)
    assert copier["input_volts"] == pytest.approx(0.3525 - 0.08 / 937.5e-9 * 31.25e-9, rel=1e-9)


def test_sweep_table_reads_its_points():
    index, columns = bench.sweep_table(CASES / "model_sweep.txt", 0, 2, "sweep0")
    assert list(index) == [0, 1, 2]
    assert columns[2, 2] == pytest.approx(-1.0169572e-06)


@pytest.mark.parametrize("case", ["model_sweep_garbled.txt", "model_sweep_nan.txt", "model_sweep_header.txt", "model_sweep_absent.txt"])
def test_sweep_table_refuses_bad_table(case):
    with pytest.raises(bench.BenchError, match="sweep0"):
        bench.sweep_table(CASES / case, 0, 2, "sweep0")


def test_sweep_table_refuses_short_table():
    with pytest.raises(bench.BenchError, match="points"):
        bench.sweep_table(CASES / "model_sweep.txt", 0, 3, "sweep0")


@pytest.mark.parametrize("order", [0, 1])
def test_largest_difference_in_either_order(order):
    swept = LSB * np.arange(1.0, 16.0)
    modelled = swept.copy()
    first, second = (2, 9) if order == 0 else (9, 2)
    modelled[first] += 0.05 * LSB
    modelled[second] -= 0.12 * LSB
    assert bench.largest_difference(swept, modelled) == pytest.approx(0.12)


def test_largest_difference_refuses_a_missing_transition():
    modelled = LSB * np.arange(1.0, 16.0)
    modelled[4] = np.nan
    with pytest.raises(bench.BenchError):
        bench.largest_difference(LSB * np.arange(1.0, 16.0), modelled)


@pytest.mark.parametrize("seed, section", [("1", "mos_tt"), ("", "mos_tt_mismatch")])
def test_bench_refuses_a_header_that_disagrees_with_the_seed(tmp_path, monkeypatch, seed, section):
    header = tmp_path / "header.spice"
    header.write_text(f"* tt\n.lib /kit/cornerMOSlv.lib {section}\n.param vdd=1.2\n")
    monkeypatch.setenv("SIGNOFF_HEADER", str(header))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(tmp_path / "cells.spice"))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_SEED", seed)
    with pytest.raises(bench.BenchError, match="_mismatch"):
        bench.main()


def test_bench_needs_the_signoff_header(monkeypatch):
    monkeypatch.delenv("SIGNOFF_HEADER", raising=False)
    with pytest.raises(bench.BenchError, match="SIGNOFF_HEADER"):
        bench.main()


# sweep decoding, on a chain of ideal stages with the decisions forced as in the deck

def linear_sweeps(offsets=(0, 0, 0, 0), half_in=0.5e-6, covered=range(bench.PATTERNS)):
    sweeps = {}
    for pattern in covered:
        first, last = bench.window(pattern)
        indices = np.arange(first, last + 1)
        above = bench.decisions_of(pattern) + (0,)
        currents = np.empty((len(indices), 4))
        delta = indices * bench.STEP - half_in
        for stage in range(4):
            currents[:, stage] = 2 * (delta - offsets[stage])
            delta = -(2 * delta + 0.5e-6 - above[stage] * 1e-6)
        sweeps[pattern] = (indices, currents)
    return sweeps


def test_sweep_of_ideal_chain_gives_the_lsb_grid():
    points, codes = bench.sweep_transitions(linear_sweeps())
    assert points == pytest.approx(LSB * np.arange(1, 16), abs=1e-13)
    assert codes[0] == 0 and codes[-1] == 15
    assert np.all(np.diff(codes) >= 0)


def test_sweep_reads_offsets_with_their_signs():
    points, _ = bench.sweep_transitions(linear_sweeps(offsets=(3e-9, 4e-9, 0, 0), half_in=0.49e-6))
    expected = LSB * np.arange(1, 16) - 10e-9
    expected[7] += 3e-9
    expected[3] -= 2e-9
    expected[11] -= 2e-9
    assert points == pytest.approx(expected, abs=1e-13)


def test_sweep_matches_the_model_of_the_same_chain():
    stages = tuple(replace(model.ideal().stages[0], offset=offset) for offset in (3e-9, -4e-9, 2e-9, 1e-9))
    converter = replace(model.ideal(), stages=stages, half_in=0.495e-6)
    points, _ = bench.sweep_transitions(linear_sweeps(offsets=(3e-9, -4e-9, 2e-9, 1e-9), half_in=0.495e-6))
    assert points == pytest.approx(model.transitions(converter), abs=2 * TOLERANCE)


def test_sweep_without_a_pattern_fails():
    with pytest.raises(bench.BenchError, match="no pattern"):
        bench.sweep_transitions(linear_sweeps(covered=[0, 1, 2, 4, 5, 6, 7]))


def test_sweep_with_a_missing_code_fails():
    with pytest.raises(bench.BenchError, match="never reached"):
        # every transition 62 nA up, so code 15 would need 999.5 nA, past the last point
        bench.sweep_transitions(linear_sweeps(half_in=0.562e-6))
