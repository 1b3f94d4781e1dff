"""Tests of the case tables and the stimulus."""

from pathlib import Path

import numpy as np
import pytest

from helpers import write_case_text
from okeweave import frame, ideal
from okeweave.cases import CaseError, Sine, read_case, write_case
from okeweave.stimulus import waveforms, write_source

ROOT = Path(__file__).resolve().parent.parent
GOOD = ["-1,0,1", "0,0.5,1", "1,-0.25,0", "2,1.2,3"]


def test_reads_good_table(tmp_path):
    case = read_case(write_case_text(tmp_path / "good.csv", GOOD))
    assert case.slots == [-1, 0, 1, 2]
    assert case.x[1] == -0.25
    assert case.modes == [1, 1, 0, 3]
    assert [(w.first_slot, w.size) for w in case.windows()] == [(0, 2), (2, 1)]


@pytest.mark.parametrize("rows, header, message", [
    (["-1,0,0", "0,0.5"], "slot,x,mode", "columns"),
    (["-1,0,0", "0,0.5,0,1"], "slot,x,mode", "columns"),
    (["-1,0,0", "0,0.5,0"], "slot,x", "header"),
    (["-1,0,0", "0,0.5,0"], "slot,x,mode,extra", "header"),
    (["-1,0,0", "1,0.5,0"], "slot,x,mode", "slot 1 where slot 0"),
    (["0,0,0", "1,0.5,0"], "slot,x,mode", "slot 0 where slot -1"),
    (["-1,0,0", "0,0.5,4"], "slot,x,mode", "mode 4"),
    (["-1,0,0", "0,0.5,-1"], "slot,x,mode", "mode -1"),
    (["-1,0,0", "0,1.21,0"], "slot,x,mode", "outside"),
    (["-1,0,0", "0,-1.3,0"], "slot,x,mode", "outside"),
    (["-1,0,0", "0,nan,0"], "slot,x,mode", "outside"),
    (["-1,0,0", "0,zero,0"], "slot,x,mode", "zero"),
    ([], "slot,x,mode", "no slots"),
])
def test_rejects_bad_table(tmp_path, rows, header, message):
    path = write_case_text(tmp_path / "bad.csv", rows, header)
    with pytest.raises(CaseError, match=message):
        read_case(path)


def test_missing_table_fails(tmp_path):
    with pytest.raises(CaseError, match="no such"):
        read_case(tmp_path / "absent.csv")


def test_stimulus_holds_and_ramps(tmp_path):
    case = read_case(write_case_text(tmp_path / "s.csv", ["-1,0,2", "0,0.4,1", "1,-0.8,0"]))
    times, inp, inn, mode1, mode0 = waveforms(case)

    def at(signal, t):
        return float(np.interp(t, times, signal))

    # x_0 steady from T0(0) - 58 ns to T0(0) + 40 ns, differential and around VCM
    for t in (frame.t0(0) - 58e-9, frame.t0(0), frame.t0(0) + 40e-9):
        assert at(inp, t) == pytest.approx(0.8)
        assert at(inn, t) == pytest.approx(0.4)
    assert at(inp, frame.t0(0) - 59e-9) == pytest.approx(0.7)
    assert at(inp, frame.t0(0) + 41e-9) == pytest.approx(0.5)
    assert at(inp, frame.t0(1)) == pytest.approx(0.2)
    assert at(inn, frame.t0(1)) == pytest.approx(1.0)

    # mode pins: slot -1 is 2, slot 0 is 1, slot 1 is 0, each sampled at cycle 10
    cycle10 = 10 * frame.T_BIT
    assert (at(mode1, 0.0), at(mode0, 0.0)) == (1.0, 0.0)
    assert (at(mode1, frame.t0(-1) + cycle10), at(mode0, frame.t0(-1) + cycle10)) == (1.0, 0.0)
    assert (at(mode1, frame.t0(0) + cycle10), at(mode0, frame.t0(0) + cycle10)) == (0.0, 1.0)
    assert (at(mode1, frame.t0(0) - 18e-9), at(mode0, frame.t0(0) - 18e-9)) == (0.0, 1.0)
    assert at(mode1, frame.t0(0) - 18.2e-9) == pytest.approx(1.0)
    assert at(mode0, frame.t0(0) - 18.2e-9) == pytest.approx(0.0)
    assert (at(mode1, frame.t0(1) + cycle10), at(mode0, frame.t0(1) + cycle10)) == (0.0, 0.0)

    # the file runs past the stop time
    assert times[-1] > frame.stop_time(case.last_slot)
    assert np.all(np.diff(times) > 0)

    path = tmp_path / "out" / "s.src"
    write_source(case, path)
    lines = path.read_text().splitlines()
    assert lines[0].startswith("#")
    assert len(lines) == len(times) + 1
    assert all(len(line.split()) == 5 for line in lines[1:])


def sine_table(tmp_path, sine_line, first=1, last=2, amplitude=0.8, frequency=2e6, phase=0.3,
               before_header=True, name="sine.csv"):
    """A table whose slots first..last hold the sine at their T0."""
    sine = Sine(amplitude, frequency, phase, first, last)
    rows = ["-1,0,1", "0,0.5,1"]
    for slot in range(1, 4):
        value = float(sine.value(frame.t0(slot))) if sine.holds(slot) else -0.25
        rows.append(f"{slot},{value:.7f},1")
    lines = ["# test case"]
    lines += [sine_line] if before_header else []
    lines += ["slot,x,mode"] + rows[:2] + ([sine_line] if not before_header else []) + rows[2:]
    path = tmp_path / name
    path.write_text("\n".join(lines) + "\n")
    return path


def test_reads_a_sine_stretch(tmp_path):
    case = read_case(sine_table(tmp_path, "sine,0.8,2e6,0.3,1,2"))
    assert case.sine == Sine(0.8, 2e6, 0.3, 1, 2)
    assert case.x[1] == pytest.approx(0.8 * np.sin(0.3), abs=1e-7)
    assert case.x[2] == pytest.approx(0.8 * np.sin(0.3 + 2 * np.pi * 0.2), abs=1e-7)
    assert case.x[3] == -0.25


def test_a_table_without_a_sine_has_none(tmp_path):
    assert read_case(write_case_text(tmp_path / "good.csv", GOOD)).sine is None


@pytest.mark.parametrize("line, options, message", [
    ("sine,0.8,2e6,0.3,1", {}, "needs"),
    ("sine,0.8,2e6,0.3,1,2,3", {}, "needs"),
    ("sine,1.3,2e6,0.3,1,2", {"amplitude": 1.3}, "amplitude"),
    ("sine,0,2e6,0.3,1,2", {"amplitude": 1e-3}, "amplitude"),
    ("sine,0.8,-2e6,0.3,1,2", {}, "frequency"),
    ("sine,0.8,2e6,nan,1,2", {}, "finite"),
    ("sine,0.8,2e6,0.3,2,1", {}, "stretch"),
    ("sine,0.8,2e6,0.3,one,2", {}, "one"),
    ("sine,0.8,2e6,0.3,1,5", {}, "past"),
    ("sine,0.8,2e6,0.4,1,2", {}, "where the sine gives"),
    ("sine,0.8,1e6,0.3,1,2", {}, "where the sine gives"),
    ("sine,0.8,2e6,0.3,1,3", {}, "slot 3 holds"),
    ("sine,0.8,2e6,0.3,1,2", {"before_header": False}, "before the header"),
])
def test_rejects_a_bad_sine(tmp_path, line, options, message):
    with pytest.raises(CaseError, match=message):
        read_case(sine_table(tmp_path, line, **options))


def test_rejects_a_second_sine(tmp_path):
    path = sine_table(tmp_path, "sine,0.8,2e6,0.3,1,2")
    text = path.read_text().replace("sine,", "sine,0.8,2e6,0.3,1,2\nsine,", 1)
    path.write_text(text)
    with pytest.raises(CaseError, match="second sine"):
        read_case(path)


def test_written_sine_reads_back(tmp_path):
    sine = Sine(1.1, 2e6, 0.3, 0, 1)
    rows = [(-1, 0.0, 1)] + [(slot, round(float(sine.value(frame.t0(slot))), 7), 1)
                             for slot in (0, 1)]
    write_case(tmp_path / "back.csv", rows, "test case", sine)
    case = read_case(tmp_path / "back.csv")
    assert case.sine == sine
    assert case.x[1] == rows[2][1]


def test_stimulus_follows_the_sine_and_holds_elsewhere(tmp_path):
    case = read_case(sine_table(tmp_path, "sine,0.8,2e6,0.3,1,2"))
    times, inp, inn, _, _ = waveforms(case)
    assert np.all(np.diff(times) > 0)

    def x_at(t):
        return float(np.interp(t, times, inp) - np.interp(t, times, inn))

    # every instant of the stretch, breakpoints or between them, follows the sine
    for t in np.linspace(frame.t0(1) - 58e-9, frame.t0(2) + 40e-9, 397):
        assert x_at(t) == pytest.approx(float(case.sine.value(t)), abs=10e-6)
    for slot in (1, 2):
        assert x_at(frame.t0(slot)) == pytest.approx(case.x[slot], abs=1e-6)
        assert float(np.interp(frame.t0(slot), times, inp + inn)) == pytest.approx(2 * frame.VCM)

    # held slots on either side, joined by the 2 ns ramps
    for t in (frame.t0(0) - 58e-9, frame.t0(0), frame.t0(0) + 40e-9):
        assert x_at(t) == pytest.approx(0.5)
    for t in (frame.t0(3) - 58e-9, frame.t0(3), frame.t0(3) + 40e-9):
        assert x_at(t) == pytest.approx(-0.25)
    assert x_at(frame.t0(0) + 41e-9) == pytest.approx((0.5 + float(case.sine.value(frame.t0(1) - 58e-9))) / 2)


def test_the_agreement_table_holds_its_sine_stretch():
    case = read_case(ROOT / "tests" / "cases" / "agreement.csv")
    windows = case.windows()
    print(f"agreement: {len(windows)} windows, sine over slots {case.sine.first} to {case.sine.last}")
    assert len(windows) >= 8 and {window.size for window in windows} == {2}
    assert case.sine.frequency == 2e6
    on_sine = [window for window in windows if all(case.sine.holds(slot) for slot in window.slots)]
    assert len(on_sine) >= 2
    slot_signs = ideal.signs(case.last_slot + 1)
    values = [ideal.window_value(window, case.x, slot_signs) for window in windows]
    assert max(values) >= frame.FULL_SCALE - 2 * frame.LSB
    assert min(values) <= -frame.FULL_SCALE + 2 * frame.LSB


def test_written_sine_stimulus_has_rising_times(tmp_path):
    case = read_case(ROOT / "tests" / "cases" / "agreement.csv")
    path = tmp_path / "agreement.src"
    write_source(case, path)
    times = [float(line.split()[0]) for line in path.read_text().splitlines()[1:]]
    print(f"{len(times)} breakpoints")
    assert all(later > earlier for earlier, later in zip(times, times[1:]))
