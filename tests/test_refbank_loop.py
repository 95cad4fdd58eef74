import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "scripts"))
import refbank_loop  # noqa: E402

CASES = Path(__file__).resolve().parent / "cases"


def two_pole(frequency, gain, first, second):
    s = 2j * np.pi * frequency
    return gain / ((1 + s / (2 * np.pi * first)) * (1 + s / (2 * np.pi * second)))


def exact(gain, first, second):
    fine = np.logspace(3, 9, 600001)
    loop = two_pole(fine, gain, first, second)
    k = np.argmin(np.abs(np.abs(loop) - 1))
    return fine[k], 180 + np.degrees(np.angle(loop[k]))


@pytest.mark.parametrize("second", [1e6, 3e6])
def test_two_pole_margin(second):
    frequency = np.logspace(3, 9, 241)
    crossover, margin = refbank_loop.margin(frequency, -two_pole(frequency, 100, 1e4, second))
    want_crossover, want_margin = exact(100, 1e4, second)
    assert margin == pytest.approx(want_margin, abs=1.0)
    assert crossover == pytest.approx(want_crossover, rel=0.03)


def test_lower_second_pole_less_margin():
    frequency = np.logspace(3, 9, 241)
    _, low = refbank_loop.margin(frequency, -two_pole(frequency, 100, 1e4, 1e6))
    _, high = refbank_loop.margin(frequency, -two_pole(frequency, 100, 1e4, 3e6))
    assert low < high - 10


def test_sign_of_the_return_matters():
    frequency = np.logspace(3, 9, 241)
    _, right = refbank_loop.margin(frequency, -two_pole(frequency, 100, 1e4, 3e6))
    _, swapped = refbank_loop.margin(frequency, two_pole(frequency, 100, 1e4, 3e6))
    assert abs(swapped - right) > 90


def test_no_crossing_fails():
    frequency = np.logspace(3, 9, 241)
    with pytest.raises(ValueError, match="never falls"):
        refbank_loop.margin(frequency, -100 * np.ones_like(frequency))
    with pytest.raises(ValueError, match="no loop"):
        refbank_loop.margin(frequency, -0.5 * np.ones_like(frequency))


def test_break_moves_follower_gate_only():
    text = refbank_loop.broken((CASES / "refbank_loop_bank.spice").read_text())
    assert "Xf pb loop_gate nb vss" in text
    assert "Xzr cz iref vss vss" in text
    assert "Xrc iref iref rd vss" in text
    assert text.count("Vinject") == 1
    assert "Xf1 out in vss vss" in text


def test_break_without_follower_fails():
    text = (CASES / "refbank_loop_bank.spice").read_text().replace("Xf pb iref nb", "Xg pb iref nb")
    with pytest.raises(ValueError, match="found 0"):
        refbank_loop.broken(text)
    with pytest.raises(ValueError, match="no refbank"):
        refbank_loop.broken(text.replace(".subckt refbank", ".subckt bank"))


def test_garbled_data_fails(tmp_path):
    with pytest.raises(ValueError):
        refbank_loop.read(CASES / "refbank_loop_garbled.txt")
    with pytest.raises(OSError):
        refbank_loop.read(tmp_path / "missing.txt")
    short = tmp_path / "short.txt"
    short.write_text("1000 -50 0\n2000 -49 -1\n")
    with pytest.raises(ValueError, match="no usable"):
        refbank_loop.read(short)
