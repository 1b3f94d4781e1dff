"""Trim measurement tests."""

import math

import pytest

from okeweave import trim
from okeweave.trim import TrimError


def levels_mv(low, high, step):
    count = int(round((high - low) / step)) + 1
    return [(low + step * index) * 1e-3 for index in range(count)]


def test_code_bits_sign_and_magnitude():
    assert trim.code_bits(0) == (0, 0, 0, 0, 0)
    assert trim.code_bits(5) == (1, 0, 1, 0, 1)
    assert trim.code_bits(-5) == (0, 0, 1, 0, 1)
    assert trim.code_bits(12) == (1, 1, 1, 0, 0)
    assert trim.code_bits(-15) == (0, 1, 1, 1, 1)


@pytest.mark.parametrize("code", [16, -16, "3", 2.0])
def test_code_bits_refuses_codes_outside_the_trim(code):
    with pytest.raises(TrimError):
        trim.code_bits(code)


def test_trip_point_of_a_clean_ramp():
    levels = levels_mv(-1.0, 1.0, 0.25)
    decided = [int(level > 0.6e-3) for level in levels]
    result = trim.trip_point(levels, decided)
    assert result.volts == pytest.approx(0.625e-3, abs=1e-9)
    assert result.band == 0.0
    assert result.frames == 9


def test_trip_point_of_a_negative_offset():
    levels = levels_mv(-6.0, -2.0, 0.5)
    decided = [int(level > -3.3e-3) for level in levels]
    assert trim.trip_point(levels, decided).volts == pytest.approx(-3.25e-3, abs=1e-9)


def test_trip_point_splits_a_mixed_band():
    levels = levels_mv(0.0, 5.0, 1.0)
    result = trim.trip_point(levels, [0, 0, 1, 0, 1, 1])
    assert result.volts == pytest.approx(2.5e-3, abs=1e-9)
    assert result.band == pytest.approx(2e-3, abs=1e-9)


@pytest.mark.parametrize("decided", [
    [1, 1, 1, 0, 0, 0],   # output inverted
    [1, 1, 1, 1, 1, 1],   # trip point below the ramp
    [0, 0, 0, 0, 0, 0],   # trip point above the ramp
    [0, 0, 1, 1, 1, 0],   # ends low
    [0, 0, 2, 1, 1, 1],   # not a decision
    [0, 0, 1, 1, 1],      # one decision short
])
def test_trip_point_refuses_a_bad_ramp(decided):
    with pytest.raises(TrimError):
        trim.trip_point(levels_mv(0.0, 5.0, 1.0), decided)


def test_trip_point_refuses_a_falling_ramp():
    with pytest.raises(TrimError):
        trim.trip_point(levels_mv(0.0, 5.0, 1.0)[::-1], [0, 0, 0, 1, 1, 1])


def test_below_or_above():
    assert trim.below_or_above([1, 1, 1]) == -1
    assert trim.below_or_above([1, 0, 1]) == -1
    assert trim.below_or_above([0, 0, 0]) == 1
    assert trim.below_or_above([0, 1, 0]) == 1
    assert trim.below_or_above([0, 1, 1]) == 0
    with pytest.raises(TrimError):
        trim.below_or_above([])


def test_read_wrdata_and_decisions(tmp_path):
    path = tmp_path / "out.txt"
    path.write_text(" 0.000000e+00  0.000000e+00\n 1.000000e-09  1.800000e+00\n"
                    " 2.000000e-09  1.800000e+00\n 3.000000e-09  0.000000e+00\n")
    rows = trim.read_wrdata(path)
    assert len(rows) == 4
    assert trim.value_at(rows, 0.25e-9) == pytest.approx(0.45)
    assert trim.decisions(rows, [0.25e-9, 0.75e-9, 2.9e-9], 1.8) == [0, 1, 0]
    with pytest.raises(TrimError):
        trim.decisions(rows, [3.5e-9], 1.8)


@pytest.mark.parametrize("text", [
    "",
    "0 0\n",
    "0 0\n1e-9 abc\n",
    "0 0\n1e-9 1.8 3\n",
    "0 0\n1e-9 nan\n",
    "1e-9 0\n0 1.8\n",
])
def test_read_wrdata_refuses_garbled_output(tmp_path, text):
    path = tmp_path / "out.txt"
    path.write_text(text)
    with pytest.raises(TrimError):
        trim.read_wrdata(path)


def test_read_wrdata_refuses_a_missing_file(tmp_path):
    with pytest.raises(TrimError):
        trim.read_wrdata(tmp_path / "missing.txt")


def comparator(offset_mv, step_mv=3.17):
    """Decision at zero input of a comparator whose offset falls by one step a code."""
    asked = []

    def decide(code):
        asked.append(code)
        return int(offset_mv - code * step_mv < 0)
    return decide, asked


@pytest.mark.parametrize("offset_mv, boundary", [
    (7.3, (2, 3)),
    (-20.0, (-7, -6)),
    (0.5, (0, 1)),
    (-0.5, (-1, 0)),
    (47.0, (14, 15)),
    (60.0, (15, None)),
    (-60.0, (None, -15)),
])
def test_search_code_finds_the_boundary(offset_mv, boundary):
    decide, asked = comparator(offset_mv)
    assert trim.search_code(decide) == boundary
    assert len(asked) == 5


def test_search_code_refuses_a_bad_decision():
    with pytest.raises(TrimError):
        trim.search_code(lambda code: None)


def test_nearest_code_in_both_orders():
    assert trim.nearest_code({2: 0.96e-3, 3: -2.21e-3}) == 2
    assert trim.nearest_code({3: -2.21e-3, 2: 0.96e-3}) == 2
    assert trim.nearest_code({2: 2.0e-3, 3: -1.0e-3}) == 3
    assert trim.nearest_code({3: -1.0e-3, 2: 2.0e-3}) == 3
    assert trim.nearest_code({-4: -1.2e-3, -5: 1.9e-3}) == -4
    assert trim.nearest_code({-5: 1.9e-3, -4: -1.2e-3}) == -4


def test_nearest_code_breaks_a_tie_toward_less_trim():
    assert trim.nearest_code({2: 1.5e-3, 3: -1.5e-3}) == 2
    assert trim.nearest_code({-3: 1.5e-3, -2: -1.5e-3}) == -2


@pytest.mark.parametrize("residuals", [{}, {2: math.nan}, {2: None}, {16: 1e-3}])
def test_nearest_code_refuses_bad_residuals(residuals):
    with pytest.raises(TrimError):
        trim.nearest_code(residuals)


def test_trim_range_takes_the_smaller_end():
    assert trim.trim_range(1.0e-3, -46.0e-3, 49.0e-3) == pytest.approx(47.0e-3)
    assert trim.trim_range(1.0e-3, -47.0e-3, 48.0e-3) == pytest.approx(47.0e-3)
    assert trim.trim_range(-2.0e-3, -50.0e-3, 45.5e-3) == pytest.approx(47.5e-3)
