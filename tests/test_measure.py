"""Tests of the Okeweave measurements."""

import pytest

from helpers import conversion_changes, vcd_text, write_case_text
from okeweave import frame, ideal, measure
from okeweave.cases import read_case
from okeweave.measure import Conversion, MeasureError

LSB = frame.LSB


def centre(code):
    return (code - 127.5) * LSB


def mixed_case(tmp_path):
    """Windows N = 1, 2, 4 whose ideal y sit on code centres."""
    signs = ideal.signs(8)
    # window 0 (slot 0): y = p0 x0 on the centre of code 200
    x0 = signs[0] * centre(200)
    # window 1 (slots 1, 2): y = (p1 x1 + p2 x2) / 2 on the centre of code 60
    x1 = 0.5
    x2 = signs[2] * (2 * centre(60) - signs[1] * x1)
    # window 2 (slots 3 to 6): y on the centre of code 150
    x3, x4, x5 = 0.3, -0.2, 0.1
    partial = signs[3] * x3 + signs[4] * x4 + signs[5] * x5
    x6 = signs[6] * (4 * centre(150) - partial)
    rows = ["-1,0,0", f"0,{x0!r},1", f"1,{x1!r},1", f"2,{x2!r},2",
            f"3,{x3!r},2", f"4,{x4!r},2", f"5,{x5!r},2", f"6,{x6!r},0"]
    return read_case(write_case_text(tmp_path / "mixed.csv", rows))


def test_conversions_on_rising_valid_after_every_change(tmp_path):
    changes = conversion_changes([(0, 0xA5, 0b1), (3, 0x3C, 0b0110)])
    # garbage code on the falling edge must not be read
    changes.append((frame.t0_fs(0) + 10 * frame.T_BIT_FS + 700_000 + frame.T_BIT_FS,
                    {"code7": 0, "code5": 0}))
    path = tmp_path / "a.vcd"
    path.write_text(vcd_text(changes))
    found = measure.read_conversions(path)
    assert [(c.code, c.signs) for c in found] == [(0xA5, 0b1), (0x3C, 0b0110)]
    assert found[0].time_fs == frame.t0_fs(0) + 62_500_000 + 700_000


def test_code_error_known_answer(tmp_path):
    case = mixed_case(tmp_path)
    windows = case.windows()
    assert [(w.first_slot, w.size) for w in windows] == [(0, 1), (1, 2), (3, 4)]

    exact = [Conversion(frame.t0_fs(w.converting_slot) + 62_500_000, code, 0)
             for w, code in zip(windows, (200, 60, 150))]
    results = measure.code_errors(exact, windows, case.x)
    assert [r.ideal_code for r in results] == [200, 60, 150]
    assert measure.code_error_figure(results) == pytest.approx(0.0, abs=1e-9)

    # two codes off, the worst in either position
    for codes, worst in (((202, 59, 150), 2.0), ((201, 60, 147), 3.0)):
        off = [Conversion(c.time_fs, code, 0) for c, code in zip(exact, codes)]
        results = measure.code_errors(off, windows, case.x)
        assert measure.code_error_figure(results) == pytest.approx(worst)


def test_code_error_catches_swapped_sign(tmp_path):
    case = mixed_case(tmp_path)
    windows = case.windows()
    # code 55 is the mirror of code 200; it must read as 145 LSB off
    mirrored = [Conversion(frame.t0_fs(0) + 62_500_000, 55, 0)]
    results = measure.code_errors(mirrored, windows[:1], case.x)
    assert measure.code_error_figure(results) == pytest.approx(145.0)


@pytest.mark.parametrize("offset_fs, late", [
    (62_500_000, False),
    (68_750_000 - 1, False),
    (62_500_000 - 1, True),
    (68_750_000, True),
    (62_500_000 + 100_000_000, True),
])
def test_valid_must_rise_in_its_slot(tmp_path, offset_fs, late):
    case = mixed_case(tmp_path)
    window = case.windows()[1]
    conversion = Conversion(frame.t0_fs(window.converting_slot) + offset_fs, 60, 0)
    result = measure.code_errors([conversion], [window], case.x)
    assert result[0].late == late
    if late:
        with pytest.raises(MeasureError, match="outside"):
            measure.code_error_figure(result)
    else:
        assert measure.code_error_figure(result) == pytest.approx(0.0, abs=1e-9)


def test_sign_mismatches_counted(tmp_path):
    case = mixed_case(tmp_path)
    windows = case.windows()
    slot_signs = ideal.signs(8)
    words = [ideal.signs_word(ideal.window_signs(w, slot_signs)) for w in windows]
    time = [frame.t0_fs(w.converting_slot) + 62_500_000 for w in windows]
    right = [Conversion(t, 128, word) for t, word in zip(time, words)]
    assert measure.sign_error_count(measure.code_errors(right, windows, case.x)) == 0
    wrong = [Conversion(t, 128, word ^ 1) for t, word in zip(time, words)]
    assert measure.sign_error_count(measure.code_errors(wrong, windows, case.x)) == 3


def test_code_shift_both_orders():
    first = [Conversion(0, code, 0) for code in (100, 50, 224)]
    second = [Conversion(0, code, 0) for code in (101, 53, 224)]
    third = [Conversion(0, code, 0) for code in (103, 51, 224)]
    assert measure.code_shift(first, second) == 3
    assert measure.code_shift(second, first) == 3
    assert measure.code_shift(first, third) == 3
    assert measure.code_shift(first, first) == 0


def test_code_shift_needs_equal_runs():
    with pytest.raises(MeasureError):
        measure.code_shift([Conversion(0, 1, 0)], [])
    with pytest.raises(MeasureError):
        measure.code_shift([], [])


def test_weight_error_known_answer():
    # mean 1.005, worst deviation 0.015
    assert measure.weight_error_pct([1.0, 1.0, 1.0, 1.02]) == pytest.approx(100 * 0.015 / 1.005)
    assert measure.weight_error_pct([1.02, 1.0, 1.0, 1.0]) == pytest.approx(100 * 0.015 / 1.005)
    assert measure.weight_error_pct([0.99, 1.0, 1.0, 1.01]) == pytest.approx(1.0)
    assert measure.weight_error_pct([-0.99, -1.0, -1.0, -1.01]) == pytest.approx(1.0)


def test_weight_error_rejects_bad_input():
    with pytest.raises(MeasureError):
        measure.weight_error_pct([1.0, 1.0, 1.0])
    with pytest.raises(MeasureError):
        measure.weight_error_pct([1.0, -1.0, 1.0, -1.0])


def test_power_known_answer():
    records = [("VDDA", 1.8, 1e-5), ("VREFP", 1.2, 5e-6), ("VCM", 0.6, -2e-6)]
    assert measure.average_power_uw(records) == pytest.approx(18 + 6 - 1.2)
    with pytest.raises(MeasureError):
        measure.average_power_uw([])
