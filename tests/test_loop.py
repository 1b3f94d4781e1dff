"""Tests of the bit-loop measures."""

import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from helpers import printed_figures
from okeweave import loop

ROOT = Path(__file__).resolve().parent.parent
VDDA = 1.8
BIT = 6.25e-9
FIRST = 50e-9
SECOND = 120e-9
SLOW_BIT = 15e-9
STEP = 0.3 * 0.8 / 64


def pulse(time, start, stop):
    """0 to VDDA between start and stop, with 50 ps edges."""
    rise = np.clip((time - start) / 50e-12, 0, 1)
    fall = np.clip((time - stop) / 50e-12, 0, 1)
    return VDDA * (rise - fall)


def conversion(time, trace, start, bit, code, errors, skip=None, arm_delay=0.0, offset=0.0):
    """Eight comparisons from start, deciding the bits of code, MSB first."""
    difference = np.full(time.size, offset)
    for index in range(8):
        latch = 7 - index
        edge = start + (index + 1) * bit
        trace[f"arm{latch}"] += pulse(time, edge + arm_delay, edge + bit + arm_delay)
        if index == skip:
            continue
        fire = edge + 1e-9
        trace["xcore.cmpclk"] += pulse(time, fire, fire + 3e-9)
        rail = "xcore.oa" if (code >> latch) & 1 else "xcore.ob"
        trace[rail] += pulse(time, fire + 0.5e-9, fire + 3.2e-9)
        if latch > 0:
            # step after the decision, short of its final value until the next firing by errors[index]
            sign = -1 if (code >> latch) & 1 else 1
            size = sign * STEP * 2 ** (latch - 1)
            settle = edge + bit + 1e-9
            later = (time > fire + 1e-9).astype(float)
            shortfall = np.where((time > fire + 1e-9) & (time < settle + 0.5e-9),
                                 -sign * errors[index] * STEP, 0.0)
            difference += size * later + shortfall
    return difference


def make_trace(early=True, errors=None, code=122, reference=None):
    errors = errors or [0.0] * 8
    time = np.arange(0, 265e-9 if early else 190e-9, 25e-12)
    trace = {name: np.zeros(time.size) for name in loop.COLUMNS}
    trace["time"] = time
    trace["vdda"] += VDDA
    second_bit = SLOW_BIT if early else BIT
    first = conversion(time, trace, FIRST, BIT, code, errors, arm_delay=0.0 if early else 0.0)
    second = conversion(time, trace, SECOND, second_bit, code if reference is None else reference, [0.0] * 8,
                        skip=None if early else 6, offset=0.0)
    split = SECOND + 0.5e-9
    trace["xcore.tcn"] = np.where(time < split, first, second) / 2
    trace["xcore.tcp"] = -trace["xcore.tcn"]
    release_first = FIRST + 10 * BIT + BIT / 2
    release_second = SECOND + 9 * second_bit + BIT / 2
    trace["release"] = (VDDA - pulse(time, FIRST + BIT / 2, release_first)
                        - pulse(time, SECOND + BIT / 2, release_second))
    for bit in range(8):
        trace[f"dec{bit}"] = pulse(time, FIRST + BIT * (8 - bit) + 2e-9, release_first) * ((code >> bit) & 1)
    if not early:
        trace["xcore.dng0"] = pulse(time, SECOND + 8 * BIT + 0.5e-9, release_second)
    return trace


def write_trace(path, trace):
    names = ["time"] + loop.COLUMNS
    rows = np.column_stack([trace[name] for name in names])
    with open(path, "w") as handle:
        handle.write(" ".join(names) + "\n")
        np.savetxt(handle, rows, fmt="%.9e")


def run_report(folder):
    done = subprocess.run([sys.executable, "-m", "okeweave.loop", str(folder)], cwd=ROOT,
                          capture_output=True, text=True)
    print(done.stdout, done.stderr)
    return done.returncode, printed_figures(done.stdout)


def test_crossings_both_directions():
    time = np.array([0.0, 1.0, 2.0, 3.0])
    values = np.array([0.0, 2.0, 2.0, 0.0])
    assert loop.crossings(time, values, 1.0) == pytest.approx([0.5])
    assert loop.crossings(time, values, 1.0, rising=False) == pytest.approx([2.5])


def test_settled_loop(tmp_path):
    print("loop bench measures on synthetic settled runs")
    write_trace(tmp_path / loop.REQUEST_EARLY, make_trace(early=True))
    write_trace(tmp_path / loop.REQUEST_LATE, make_trace(early=False))
    status, figures = run_report(tmp_path)
    assert status == 0
    assert figures["settle_error_lsb"] == pytest.approx(0.0, abs=1e-3)
    assert figures["opposed_code_error_lsb"] == pytest.approx(abs(-5.5 * 0.009375 + 0.05) / 0.009375, abs=1e-4)
    assert figures["rail_overlap_ns"] == pytest.approx(2.5, abs=0.01)
    assert figures["reset_to_arm_ns"] == pytest.approx(6.25 - 4.2, abs=0.01)
    assert figures["undecided_dn"] == 1


@pytest.mark.parametrize("errors", [[0, 0.2, 0.05, 0, 0, 0, 0, 0], [0, 0.05, 0, 0, 0, 0, 0.2, 0]])
def test_settling_error_found_in_either_order(tmp_path, errors):
    print(f"loop bench settling with errors {errors}")
    write_trace(tmp_path / loop.REQUEST_EARLY, make_trace(early=True, errors=errors))
    write_trace(tmp_path / loop.REQUEST_LATE, make_trace(early=False))
    status, figures = run_report(tmp_path)
    assert status == 0
    assert figures["settle_error_lsb"] == pytest.approx(0.2, abs=0.01)


def test_reference_that_parts_ends_the_settling_table(tmp_path):
    print("loop bench whose reference decides bit 3 the other way")
    errors = [0, 0, 0, 0, 0.3, 0, 0, 0]
    write_trace(tmp_path / loop.REQUEST_EARLY, make_trace(early=True, errors=errors, reference=0b01110010))
    write_trace(tmp_path / loop.REQUEST_LATE, make_trace(early=False))
    status, figures = run_report(tmp_path)
    assert status == 0
    # firing 5 follows the parted decision, so its 0.3 LSB is not counted
    assert figures["settle_error_lsb"] == pytest.approx(0.0, abs=1e-3)


def test_first_firing_short_of_its_reference(tmp_path):
    print("loop bench whose first firing comes 0.4 LSB early")
    early = make_trace(early=True)
    first = (early["time"] > FIRST + BIT) & (early["time"] < FIRST + BIT + 1.5e-9)
    early["xcore.tcn"][first] += 0.4 * STEP / 2
    early["xcore.tcp"][first] -= 0.4 * STEP / 2
    write_trace(tmp_path / loop.REQUEST_EARLY, early)
    write_trace(tmp_path / loop.REQUEST_LATE, make_trace(early=False))
    status, figures = run_report(tmp_path)
    assert status == 0
    assert figures["settle_error_lsb"] == pytest.approx(0.4, abs=0.01)


def test_code_error_of_a_wrong_code(tmp_path):
    print("loop bench code error of a code 4 LSB off")
    write_trace(tmp_path / loop.REQUEST_EARLY, make_trace(early=True, code=118))
    write_trace(tmp_path / loop.REQUEST_LATE, make_trace(early=False))
    status, figures = run_report(tmp_path)
    assert status == 0
    assert figures["opposed_code_error_lsb"] == pytest.approx(abs(-9.5 * 0.009375 + 0.05) / 0.009375, abs=1e-4)


def test_missing_default_is_zero(tmp_path):
    print("loop bench without the dn default")
    late = make_trace(early=False)
    late["xcore.dng0"][:] = 0
    write_trace(tmp_path / loop.REQUEST_EARLY, make_trace(early=True))
    write_trace(tmp_path / loop.REQUEST_LATE, late)
    status, figures = run_report(tmp_path)
    assert status == 0
    assert figures["undecided_dn"] == 0


def test_missing_file_fails(tmp_path):
    print("loop bench without its second run")
    write_trace(tmp_path / loop.REQUEST_EARLY, make_trace(early=True))
    status, figures = run_report(tmp_path)
    assert status != 0
    assert not figures


def test_garbled_file_fails(tmp_path):
    print("loop bench with a garbled line")
    write_trace(tmp_path / loop.REQUEST_EARLY, make_trace(early=True))
    write_trace(tmp_path / loop.REQUEST_LATE, make_trace(early=False))
    path = tmp_path / loop.REQUEST_LATE
    lines = path.read_text().splitlines()
    lines[100] = lines[100].replace("e", "x", 1)
    path.write_text("\n".join(lines) + "\n")
    status, figures = run_report(tmp_path)
    assert status != 0
    assert not figures
