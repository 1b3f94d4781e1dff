"""Tests of the range-end windows in the case writer."""

import importlib.util
import pathlib

import numpy as np
import pytest

from okeweave import frame, ideal
from okeweave.cases import read_case

ROOT = pathlib.Path(__file__).resolve().parents[1]
SPEC = importlib.util.spec_from_file_location("make_cases", ROOT / "scripts" / "make_cases.py")
make_cases = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(make_cases)


@pytest.mark.parametrize("mode, count, ends", [(0, 8, {2: 1, 3: -1}), (1, 6, {1: 1, 4: -1}),
                                               (2, 4, {1: 1, 2: -1}), (2, 4, {2: 1, 1: -1})])
def test_range_end_windows_land_near_full_scale(mode, count, ends):
    rows = make_cases.rows_for_windows([mode] * count, np.random.default_rng(7))
    placed = make_cases.place_range_ends(rows, ends, np.random.default_rng(8))
    x = {slot: value for slot, value, _ in placed}
    slot_signs = ideal.signs(len(placed) - 1)
    windows = ideal.windows([row[2] for row in placed])
    assert len(windows) == count
    for window in windows:
        y = ideal.window_value(window, x, slot_signs)
        if window.index in ends:
            # within 2 LSB of the end that was asked for, never past it
            assert ends[window.index] * y >= frame.FULL_SCALE - 2 * frame.LSB - 1e-6
            assert abs(y) <= frame.FULL_SCALE
            assert all(abs(x[slot]) <= frame.FULL_SCALE for slot in window.slots)
        else:
            assert [x[slot] for slot in window.slots] == [rows[slot + 1][1] for slot in window.slots]


def test_signs_of_full_scale_samples_follow_the_lfsr():
    rows = make_cases.rows_for_windows([2] * 2, np.random.default_rng(7))
    placed = make_cases.place_range_ends(rows, {0: 1}, np.random.default_rng(8))
    slot_signs = ideal.signs(len(placed) - 1)
    samples = [value for slot, value, _ in placed if 0 <= slot < 4]
    assert [np.sign(value) for value in samples] == slot_signs[:4]
    assert len(set(np.sign(samples))) == 2


def test_written_tables_hold_their_range_end_windows():
    for name, ends in (("convert_n1", {1: 1, 2: -1}), ("convert_n2", {1: 1, 2: -1}),
                       ("convert_n4", {0: 1, 1: -1})):
        print(f"checking {name}")
        case = read_case(ROOT / "tests" / "cases" / f"{name}.csv")
        slot_signs = ideal.signs(case.last_slot + 1)
        for window in case.windows():
            y = ideal.window_value(window, case.x, slot_signs)
            if window.index in ends:
                assert ends[window.index] * y >= frame.FULL_SCALE - 2 * frame.LSB - 1e-6
            else:
                assert abs(y) < frame.FULL_SCALE - 2 * frame.LSB
