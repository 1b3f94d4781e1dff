"""Tests of the case tables and the stimulus."""

import numpy as np
import pytest

from helpers import write_case_text
from okeweave import frame
from okeweave.cases import CaseError, read_case
from okeweave.stimulus import waveforms, write_source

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
