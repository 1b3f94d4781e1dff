"""Icarus tests of the Okeweave controller against the ideal conversion."""

import subprocess
from pathlib import Path

import numpy as np
import pytest

from okeweave import frame, ideal
from okeweave.cases import read_case

ROOT = Path(__file__).resolve().parent.parent

# Window modes that hold every ordered pair of modes once (a de Bruijn sequence)
EVERY_PAIR = [0, 0, 1, 0, 2, 0, 3, 1, 1, 2, 1, 3, 2, 2, 3, 3, 0]


@pytest.fixture(scope="module")
def testbench(tmp_path_factory):
    build = tmp_path_factory.mktemp("ctrl_tb")
    image = build / "ctrl_tb.vvp"
    print(f"compiling {image}")
    done = subprocess.run(["iverilog", "-g2012", "-Wall", "-o", str(image), "-s", "ctrl_tb",
                           str(ROOT / "rtl" / "okeweave_ctrl.sv"), str(ROOT / "tests" / "ctrl_tb.sv")],
                          capture_output=True, text=True)
    assert done.returncode == 0, done.stderr
    assert "warning" not in done.stderr.lower(), done.stderr
    return image


def slot_rows(window_modes, seed):
    """(x, mode) per slot from slot -1; every slot of a window carries the next window's mode."""
    rng = np.random.default_rng(seed)
    rows = [(0.0, window_modes[0])]
    for index, mode in enumerate(window_modes):
        following = window_modes[index + 1] if index + 1 < len(window_modes) else mode
        rows += [(float(rng.uniform(-1.1, 1.1)), following) for _ in range(ideal.window_size(mode))]
    return rows


def run_testbench(image, rows, folder):
    table = folder / "slots.txt"
    table.write_text("".join(f"{x!r} {mode}\n" for x, mode in rows))
    print(f"running {len(rows)} slots")
    done = subprocess.run(["vvp", "-n", str(image), f"+slots={table}"],
                          capture_output=True, text=True, timeout=120)
    assert done.returncode == 0, done.stdout + done.stderr
    lines = done.stdout.splitlines()
    problems = [line for line in lines if line.startswith(("ERROR", "XCHECK"))]
    assert not problems, "\n".join(problems[:20])
    assert any(line == "DONE errors 0" for line in lines), done.stdout
    return [tuple(int(field) for field in line.split()[1:]) for line in lines if line.startswith("CONV ")]


def check_against_ideal(rows, conversions):
    x = {slot: value for slot, (value, _) in enumerate(rows, -1)}
    modes = [mode for _, mode in rows]
    windows = ideal.windows(modes)
    slot_signs = ideal.signs(len(rows))
    assert len(conversions) == len(windows)
    for window, (time_ps, code, signs) in zip(windows, conversions):
        y = ideal.window_value(window, x, slot_signs)
        earliest, latest = frame.valid_window_fs(window.converting_slot)
        assert earliest <= time_ps * 1000 < latest, f"window {window.index} valid at {time_ps} ps"
        assert code == ideal.ideal_code(y), f"window {window.index}: y = {y}"
        assert signs == ideal.signs_word(ideal.window_signs(window, slot_signs))
    return windows


@pytest.mark.parametrize("first_mode", [0, 1, 2, 3])
def test_every_mode_pair_from_reset(testbench, tmp_path, first_mode):
    start = EVERY_PAIR.index(first_mode)
    window_modes = EVERY_PAIR[start:-1] + EVERY_PAIR[:start] + [first_mode]
    rows = slot_rows(window_modes, seed=2200 + first_mode)
    windows = check_against_ideal(rows, run_testbench(testbench, rows, tmp_path))
    assert windows[0].size == ideal.window_size(first_mode)
    pairs = {(a, b) for a, b in zip(window_modes, window_modes[1:])}
    assert len(pairs) == 16
    print(f"{len(windows)} windows match")


def test_modes_case_table(testbench, tmp_path):
    case = read_case(ROOT / "tests" / "cases" / "modes.csv")
    rows = [(case.x[slot], mode) for slot, mode in zip(case.slots, case.modes)]
    windows = check_against_ideal(rows, run_testbench(testbench, rows, tmp_path))
    print(f"{len(windows)} windows match")


def test_codes_at_the_rails(testbench, tmp_path):
    rows = [(0.0, 0)] + [(x, 0) for x in (1.2, -1.2, 1e-4, -1e-4, 5e-5, 1.19, -1.19, 0.6001)]
    check_against_ideal(rows, run_testbench(testbench, rows, tmp_path))
