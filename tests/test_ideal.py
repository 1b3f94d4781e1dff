"""Tests of the ideal Okeweave conversion."""

import pytest

from okeweave import frame, ideal


def test_lfsr_first_values_from_seed():
    # 0xACE1 read from bit 0 up, then two feedback bits worked by hand:
    # 0xACE1 -> fb = 1^0^0^1 = 0 -> 0x5670 -> fb = 0^0^0^1 = 1
    seed_bits = [1, 0, 0, 0, 0, 1, 1, 1, 0, 0, 1, 1, 0, 1, 0, 1]
    assert ideal.sign_bits(18) == seed_bits + [0, 1]
    assert ideal.lfsr_step(0xACE1) == 0x5670
    assert ideal.lfsr_step(0x5670) == 0xAB38


def test_signs_follow_bits():
    assert ideal.signs(6) == [1, -1, -1, -1, -1, 1]


def test_first_window_after_reset_takes_arming_mode():
    for mode, size in ((0, 1), (1, 2), (2, 4), (3, 1)):
        first = ideal.windows([mode] + [0] * 8)[0]
        assert (first.index, first.first_slot, first.size) == (0, 0, size)


def test_mode_change_counts_windows_by_slot():
    # four N = 1 windows, then N = 2: the fourth window's slot carries mode 1
    modes = [0, 0, 0, 0, 1, 1, 1, 1, 1, 1, 1]
    windows = ideal.windows(modes)
    assert [(w.first_slot, w.size) for w in windows[:6]] == [
        (0, 1), (1, 1), (2, 1), (3, 1), (4, 2), (6, 2)]
    assert list(windows[4].slots) == [4, 5]


def test_mode_three_acts_as_one():
    windows = ideal.windows([3, 3, 2, 0, 0, 0, 0, 3])
    assert [(w.first_slot, w.size) for w in windows] == [(0, 1), (1, 1), (2, 4), (6, 1)]


def test_windows_stop_at_table_end():
    # a window of N = 4 from slot 2 would convert in slot 5, past the table
    windows = ideal.windows([0, 0, 2, 0, 0, 0])
    assert [(w.first_slot, w.size) for w in windows] == [(0, 1), (1, 1)]


def test_mode_outside_range_fails():
    with pytest.raises(ValueError):
        ideal.windows([4, 0, 0])


def test_window_value_signs_and_scale():
    window = ideal.Window(0, 2, 2)
    x = {2: 0.3, 3: 0.1}
    assert ideal.window_value(window, x, {2: 1, 3: -1}) == pytest.approx(0.1)
    assert ideal.window_value(window, x, {2: -1, 3: 1}) == pytest.approx(-0.1)
    assert ideal.window_value(window, x, {2: 1, 3: 1}) == pytest.approx(0.2)


def test_ideal_code_offset_binary():
    lsb = frame.LSB
    assert ideal.ideal_code(1e-9) == 128
    assert ideal.ideal_code(-1e-9) == 127
    assert ideal.ideal_code(96.5 * lsb) == 224
    assert ideal.ideal_code(-96.5 * lsb) == 31
    assert ideal.ideal_code(2.0) == 255
    assert ideal.ideal_code(-2.0) == 0
    assert ideal.reconstruct(224) == pytest.approx(96.5 * lsb)
    assert ideal.reconstruct(31) == pytest.approx(-96.5 * lsb)


def test_signs_word_bit_order():
    assert ideal.signs_word([1, -1]) == 0b01
    assert ideal.signs_word([-1, 1, 1, -1]) == 0b0110


def test_frame_edges():
    assert frame.t0_fs(-1) == 50_050_000
    assert frame.t0_fs(0) == 150_050_000
    assert frame.valid_window_fs(2) == (350_050_000 + 62_500_000, 350_050_000 + 68_750_000)
