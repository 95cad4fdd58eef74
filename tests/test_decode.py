"""Code decode from latched stage levels and slow flags."""

import importlib.util
from pathlib import Path

import pytest

spec = importlib.util.spec_from_file_location("decode", Path(__file__).resolve().parent.parent / "scripts" / "decode.py")
decode = importlib.util.module_from_spec(spec)
spec.loader.exec_module(decode)


def bits(code):
    return [(code >> (3 - stage)) & 1 for stage in range(4)]


@pytest.mark.parametrize("code", range(16))
def test_every_code_with_every_stage_decided(code):
    p = bits(code)
    n = [1 - bit for bit in p]
    assert decode.decode(p, n, [0, 0, 0]) == code


def test_undecided_stage_reads_one_then_zeros():
    assert decode.decode([0, 0, 1, 1], [1, 0, 0, 0], [0, 0, 0]) == 0b0100


def test_slow_stage_keeps_its_bit_and_fills_the_complement():
    # stage 1 decided 1 late, so the input sits just above the 7/8 transition
    assert decode.decode([1, 0, 1, 1], [0, 1, 0, 0], [1, 0, 0]) == 8
    assert decode.decode([0, 1, 0, 0], [1, 0, 1, 1], [1, 0, 0]) == 7


def test_slow_and_undecided_stage_reads_one():
    assert decode.decode([0, 0, 0, 0], [0, 0, 0, 0], [1, 0, 0]) == 8


def test_first_slow_stage_wins():
    assert decode.decode([0, 1, 1, 1], [1, 0, 0, 0], [0, 1, 1]) == 0b0100


def test_parse_levels_line():
    line = "levels 7.9375 7 1.08 0 1.08 1.08 1.08 1.08 0 0 0 1.08 0 0"
    assert decode.parse(line) == (7.9375, 7, 7)


def test_parse_negative_expected_is_not_judged():
    assert decode.parse("levels 3.9375 -1 1.2 0 0 0 0 0 0 0 0 0 0 0")[1] is None


def test_garbled_line_fails():
    with pytest.raises(ValueError):
        decode.parse("levels 1 2 3")


def test_empty_file_fails(tmp_path, monkeypatch):
    (tmp_path / "levels.txt").write_text("")
    monkeypatch.setattr("sys.argv", ["decode.py", str(tmp_path / "levels.txt")])
    with pytest.raises(ValueError):
        decode.main()


def test_missing_conversion_is_an_error(tmp_path, monkeypatch, capsys):
    (tmp_path / "levels.txt").write_text("missing 8.5 8\nlevels 0.5 0 1.2 0 0 0 0 1.2 1.2 1.2 1.2 0 0 0\n")
    monkeypatch.setattr("sys.argv", ["decode.py", str(tmp_path / "levels.txt")])
    decode.main()
    assert capsys.readouterr().out.splitlines()[-1] == "code_errors = 1"
