"""Okeweave filesource stimulus."""

import sys
from pathlib import Path

import numpy as np

from okeweave import frame
from okeweave.cases import read_case

# 0.5 ns steps follow a 2 MHz, 1.2 V sine to within 6 uV between breakpoints
SINE_STEP = 0.5e-9


def _hold_points(case, before, after, ramp, value_of, start_value):
    """Breakpoints of a signal held per slot from T0 - before to T0 + after."""
    points = [(frame.t0(case.slots[0]) - before - ramp, start_value)]
    for slot in case.slots:
        level = value_of(slot)
        points.append((frame.t0(slot) - before, level))
        points.append((frame.t0(slot) + after, level))
    return points


def _input_points(case):
    """Breakpoints of x: held per slot, and sampled every SINE_STEP through a sine stretch."""
    sine = case.sine
    if sine is None:
        return _hold_points(case, frame.X_HOLD_BEFORE, frame.X_HOLD_AFTER, frame.X_RAMP,
                            lambda slot: case.x[slot], 0.0)
    points = [(frame.t0(case.slots[0]) - frame.X_HOLD_BEFORE - frame.X_RAMP, 0.0)]
    for slot in case.slots:
        if slot == sine.first:
            begin = frame.t0(sine.first) - frame.X_HOLD_BEFORE
            end = frame.t0(sine.last) + frame.X_HOLD_AFTER
            count = int(np.ceil((end - begin) / SINE_STEP))
            points += [(time, float(sine.value(time))) for time in np.linspace(begin, end, count + 1)]
        elif not sine.holds(slot):
            points.append((frame.t0(slot) - frame.X_HOLD_BEFORE, case.x[slot]))
            points.append((frame.t0(slot) + frame.X_HOLD_AFTER, case.x[slot]))
    return points


def _sample(points, times):
    t, v = zip(*points)
    return np.interp(times, t, v)


def waveforms(case):
    """Breakpoint times and INP, INN, MODE1, MODE0 at each of them."""
    first_mode = case.modes[0]
    x_points = _input_points(case)
    mode_points = {
        bit: _hold_points(case, frame.MODE_HOLD_BEFORE, frame.MODE_HOLD_AFTER, frame.MODE_RAMP,
                          lambda slot, bit=bit: (case.modes[slot + 1] >> bit) & 1,
                          (first_mode >> bit) & 1)
        for bit in (1, 0)
    }

    # Extend past the stop time because filesource drops to zero after its last line
    end = frame.stop_time(case.last_slot) + frame.T_SLOT
    times = {0.0, end}
    for points in (x_points, *mode_points.values()):
        times.update(t for t, _ in points if 0.0 < t < end)
    times = np.array(sorted(times))

    # Drop a breakpoint within 1 fs of the one before, which the file would write twice
    times = times[np.concatenate(([True], np.diff(times) > frame.FS))]

    x = _sample(x_points, times)
    return (times, frame.VCM + x / 2, frame.VCM - x / 2,
            _sample(mode_points[1], times), _sample(mode_points[0], times))


def write_source(case, path):
    times, inp, inn, mode1, mode0 = waveforms(case)
    lines = [f"# {case.name}: time INP INN MODE1 MODE0, stop at {frame.stop_time(case.last_slot):.6e}"]
    previous = None
    for row in zip(times, inp, inn, mode1, mode0):
        time = f"{row[0]:.9e}"
        if previous is not None and float(time) <= previous:
            raise ValueError(f"{case.name}: time {time} s does not increase in the stimulus")
        previous = float(time)
        lines.append(f"{time} {row[1]:.8f} {row[2]:.8f} {row[3]:.4f} {row[4]:.4f}")
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text("\n".join(lines) + "\n")


def main(argv):
    if len(argv) < 2 or len(argv) % 2:
        print("usage: python3 -m okeweave.stimulus CASE.csv OUT.src [CASE.csv OUT.src ...]")
        return 2
    for case_path, out_path in zip(argv[::2], argv[1::2]):
        case = read_case(case_path)
        write_source(case, out_path)
        print(f"stimulus {case.name}: {len(case.slots)} slots, "
              f"stop {frame.stop_time(case.last_slot) * 1e9:.2f} ns -> {out_path}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
