"""Tests of the agreement bench's comparison, without ngspice."""

import importlib.util
import math
from pathlib import Path

import pytest

from okeweave import frame
from okeweave.cases import read_case

ROOT = Path(__file__).resolve().parent.parent
SPEC = importlib.util.spec_from_file_location("agreement", ROOT / "benches" / "agreement.py")
agreement = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(agreement)


def test_rms_of_known_codes():
    assert agreement.rms_difference([10, 20, 30, 40], [10, 20, 30, 40]) == 0.0
    assert agreement.rms_difference([10, 20, 30, 40], [11, 20, 28, 40]) == pytest.approx(
        math.sqrt(5 / 4))
    assert agreement.rms_difference([11, 20, 28, 40], [10, 20, 30, 40]) == pytest.approx(
        math.sqrt(5 / 4))


@pytest.mark.parametrize("first, second", [([1, 2], [1]), ([], [])])
def test_rms_refuses_unequal_runs(first, second):
    with pytest.raises(agreement.BenchError, match="cannot compare"):
        agreement.rms_difference(first, second)


def test_every_planned_conversion_must_come():
    windows = read_case(ROOT / "tests" / "cases" / "agreement.csv").windows()
    agreement.check_count("model", [object()] * len(windows), windows)
    with pytest.raises(agreement.BenchError, match="7 conversions, 8 planned"):
        agreement.check_count("model", [object()] * 7, windows)


def test_a_conversion_outside_its_slot_fails():
    windows = read_case(ROOT / "tests" / "cases" / "agreement.csv").windows()
    times = [frame.valid_window_fs(window.converting_slot)[0] + 700_000 for window in windows]
    agreement.check_slots("circuit", times, windows)
    times[3] += frame.T_BIT_FS
    with pytest.raises(agreement.BenchError, match="window 3"):
        agreement.check_slots("circuit", times, windows)


def test_the_run_covers_the_last_conversion():
    case = read_case(ROOT / "tests" / "cases" / "agreement.csv")
    last = case.windows()[-1].converting_slot
    assert agreement.stop_time() > frame.valid_window_fs(last)[1] * frame.FS
    assert agreement.stop_time() < frame.stop_time(case.last_slot)
