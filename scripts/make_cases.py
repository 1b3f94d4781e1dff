#!/usr/bin/env python3
"""Write the Okeweave case tables."""

import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from okeweave import frame, ideal  # noqa: E402
from okeweave.cases import Sine, write_case  # noqa: E402

CASES = Path(__file__).resolve().parent.parent / "tests" / "cases"
X_LIMIT = 1.1
MODE_OF_SIZE = {1: 0, 2: 1, 4: 2}


def rows_for_windows(modes, rng):
    """Slot rows for windows of the given modes, each slot's x drawn at random.

    Every slot of a window carries the next window's mode, so the mode pins are
    steady at each window's converting slot. The arming slot carries window 0's.
    """
    sizes = [ideal.window_size(mode) for mode in modes]
    rows = [(-1, 0.0, modes[0])]
    slot = 0
    for index, size in enumerate(sizes):
        next_mode = modes[index + 1] if index + 1 < len(modes) else modes[index]
        for _ in range(size):
            rows.append((slot, float(rng.uniform(-X_LIMIT, X_LIMIT)), next_mode))
            slot += 1
    return rows


def place_range_ends(rows, ends, rng):
    """Move the windows named in ends to within 2 LSB of either end of the range.

    ends maps a window index to +1 (top end) or -1 (bottom end). Each sample of
    such a window gets x = p y, with p its slot's LFSR sign, so the window's
    (1/N)-weighted sum is y whatever the signs.
    """
    modes = [mode for _, _, mode in rows]
    slot_signs = ideal.signs(len(rows) - 1)
    placed = dict((slot, value) for slot, value, _ in rows)
    for window in ideal.windows(modes):
        if window.index not in ends:
            continue
        y = ends[window.index] * float(rng.uniform(frame.FULL_SCALE - 2 * frame.LSB, frame.FULL_SCALE))
        for slot in window.slots:
            placed[slot] = round(slot_signs[slot] * y, 7)
        assert abs(ideal.window_value(window, placed, slot_signs) - y) < 1e-6
    return [(slot, placed[slot], mode) for slot, _, mode in rows]


def main():
    CASES.mkdir(parents=True, exist_ok=True)
    title = "written by scripts/make_cases.py"

    # every change between modes once, two windows in each mode, mode 3 last
    modes = [MODE_OF_SIZE[n] for n in (1, 2, 4, 1, 4, 2)] + [3]
    write_case(CASES / "modes.csv", rows_for_windows(modes, np.random.default_rng(1101)),
               f"{title}, seed 1101: windows N = 1, 2, 4, 1, 4, 2 and one in mode 3")

    # staircases in one mode, some windows moved to the ends of the range
    # Each table is as short as its row allows: the range ends at every corner, one random
    # window at N = 1 and N = 2 beside them. The modes bench holds random N = 4 windows.
    for name, size, count, seed, ends in (("convert_n1", 1, 4, 1102, {1: 1, 2: -1}),
                                          ("convert_n2", 2, 3, 1103, {1: 1, 2: -1}),
                                          ("convert_n4", 4, 2, 1104, {0: 1, 1: -1})):
        rows = rows_for_windows([MODE_OF_SIZE[size]] * count, np.random.default_rng(seed))
        rows = place_range_ends(rows, ends, np.random.default_rng(seed + 100))
        top = " and ".join(str(index) for index, side in ends.items() if side > 0)
        bottom = " and ".join(str(index) for index, side in ends.items() if side < 0)
        kind = "random staircase, except" if count > len(ends) else "namely"
        write_case(CASES / f"{name}.csv", rows,
                   f"{title}, seed {seed}: {count} windows of N = {size}, {kind} "
                   f"window {top} with y within 2 LSB of +1.2 V and {bottom} within 2 LSB of -1.2 V "
                   f"(x = p y, seed {seed + 100})")

    # model against transistors: N = 2 with a stretch of windows on a 2 MHz sine
    seed = 1105
    rows = rows_for_windows([MODE_OF_SIZE[2]] * 8, np.random.default_rng(seed))
    rows = place_range_ends(rows, {1: 1, 6: -1}, np.random.default_rng(seed + 100))
    sine = Sine(amplitude=1.1, frequency=2e6, phase=0.3, first=4, last=11)
    rows = [(slot, round(float(sine.value(frame.t0(slot))), 7) if sine.holds(slot) else value, mode)
            for slot, value, mode in rows]
    write_case(CASES / "agreement.csv", rows,
               f"{title}, seed {seed}: 8 windows of N = 2, random staircase, except windows 1 with "
               f"y within 2 LSB of +1.2 V and 6 within 2 LSB of -1.2 V (x = p y, seed {seed + 100}) "
               f"and windows 2 to 5 (slots 4 to 11) on a 1.1 V, 2 MHz sine", sine)

    # code 224 for p = +1 and code 31 for p = -1
    x = (224 - 127.5) * frame.LSB
    rows = [(-1, 0.0, 0)] + [(slot, x, 0) for slot in range(4)]
    write_case(CASES / "ripple.csv", rows,
               f"{title}: 4 slots of N = 1 at the centre of code 224 (31 when p = -1)")

    # sine of 0.9 V peak near 0.95 MHz for the power bench
    rows = [(-1, 0.0, 0)] + [(slot, round(0.9 * np.sin(2 * np.pi * 0.095 * slot), 6), 0)
                             for slot in range(6)]
    write_case(CASES / "power.csv", rows,
               f"{title}: 6 slots of N = 1 on a 0.9 V sine at 0.95 MHz")

    for path in sorted(CASES.glob("*.csv")):
        print(f"wrote {path.relative_to(CASES.parent.parent)}")


if __name__ == "__main__":
    main()
