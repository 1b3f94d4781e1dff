"""Comparator trim measurements."""

import math
from dataclasses import dataclass

CODE_MIN = -15
CODE_MAX = 15


class TrimError(ValueError):
    pass


@dataclass(frozen=True)
class Trip:
    """Trip point of one ramp, in volts, with the width of its uncertain band."""
    volts: float
    band: float
    frames: int


def code_bits(code):
    """Trim inputs (t4, t3, t2, t1, t0) of a code from -15 to 15, sign and magnitude."""
    if not isinstance(code, int) or not CODE_MIN <= code <= CODE_MAX:
        raise TrimError(f"trim code {code!r} is outside {CODE_MIN} to {CODE_MAX}")
    magnitude = abs(code)
    return (int(code > 0),) + tuple((magnitude >> bit) & 1 for bit in (3, 2, 1, 0))


def read_wrdata(path, columns=2):
    """Rows of an ngspice wrdata file with one vector: (time, value) pairs."""
    try:
        text = path.read_text()
    except OSError as error:
        raise TrimError(f"cannot read {path}: {error}") from error
    rows = []
    for number, line in enumerate(text.splitlines(), 1):
        fields = line.split()
        if not fields:
            continue
        if len(fields) != columns:
            raise TrimError(f"{path} line {number}: {len(fields)} fields, expected {columns}")
        try:
            values = [float(field) for field in fields]
        except ValueError as error:
            raise TrimError(f"{path} line {number}: {line.strip()!r} is not numeric") from error
        if not all(math.isfinite(value) for value in values):
            raise TrimError(f"{path} line {number}: {line.strip()!r} is not finite")
        rows.append(tuple(values))
    if len(rows) < 2:
        raise TrimError(f"{path} holds {len(rows)} rows, too few for a waveform")
    times = [row[0] for row in rows]
    if any(later < earlier for earlier, later in zip(times, times[1:])):
        raise TrimError(f"{path}: time runs backwards")
    return rows


def value_at(rows, time):
    """Linear interpolation of (time, value) rows at one time inside them."""
    if not rows[0][0] <= time <= rows[-1][0]:
        raise TrimError(f"no waveform at {time:.4g} s (it runs {rows[0][0]:.4g} to {rows[-1][0]:.4g} s)")
    low, high = 0, len(rows) - 1
    while high - low > 1:
        middle = (low + high) // 2
        if rows[middle][0] <= time:
            low = middle
        else:
            high = middle
    (t0, v0), (t1, v1) = rows[low], rows[high]
    if t1 == t0:
        return v1
    return v0 + (v1 - v0) * (time - t0) / (t1 - t0)


def decisions(rows, sample_times, supply):
    """Comparator decisions (1 where the OA rail is high) read at the given times."""
    if supply <= 0:
        raise TrimError(f"supply {supply} V is not positive")
    return [int(value_at(rows, time) > supply / 2) for time in sample_times]


def trip_point(levels, decided):
    """Trip point of a rising ramp: the input at which the decision turns from 0 to 1.

    A band of mixed decisions near the trip point is split at its centre, and its
    width is returned with the trip point.
    """
    if len(levels) != len(decided):
        raise TrimError(f"{len(levels)} input levels against {len(decided)} decisions")
    if len(levels) < 2:
        raise TrimError("a ramp needs at least two frames")
    if any(later <= earlier for earlier, later in zip(levels, levels[1:])):
        raise TrimError("ramp levels must rise frame by frame")
    if any(value not in (0, 1) for value in decided):
        raise TrimError(f"decisions must be 0 or 1, got {sorted(set(decided))}")
    if all(decided):
        raise TrimError(f"every decision is high, so the trip point lies below {levels[0] * 1e3:.3f} mV")
    if not any(decided):
        raise TrimError(f"every decision is low, so the trip point lies above {levels[-1] * 1e3:.3f} mV")

    first_high = decided.index(1)
    last_low = len(decided) - 1 - decided[::-1].index(0)
    if first_high == 0:
        raise TrimError("the ramp starts with a high decision, so the trip point is not bracketed")
    if last_low == len(decided) - 1:
        raise TrimError("the ramp ends with a low decision, so the trip point is not bracketed")
    lower = (levels[first_high - 1] + levels[first_high]) / 2
    upper = (levels[last_low] + levels[last_low + 1]) / 2
    return Trip(volts=(lower + upper) / 2, band=upper - lower, frames=len(levels))


def below_or_above(decided):
    """-1 when a rising ramp starts high (trip point at or below it), +1 when it ends low, else 0."""
    if not decided:
        raise TrimError("no decisions")
    if decided[0]:
        return -1
    if not decided[-1]:
        return 1
    return 0


def search_code(decide, low=CODE_MIN, high=CODE_MAX):
    """Binary search for the boundary where decide(code) turns from 0 to 1.

    decide(code) is the comparator decision at zero input with that code. A positive
    code lowers the offset, so decisions rise with the code. Returns the codes on both
    sides of the boundary; one of them is None when the boundary lies outside the range.
    """
    below, above = low - 1, high + 1
    for _ in range(high - low + 2):
        if above - below <= 1:
            break
        middle = (below + above) // 2
        decision = decide(middle)
        if decision not in (0, 1):
            raise TrimError(f"decision {decision!r} at code {middle} is not 0 or 1")
        if decision:
            above = middle
        else:
            below = middle
    else:
        raise TrimError("binary search did not converge")
    return (below if below >= low else None, above if above <= high else None)


def nearest_code(residuals):
    """The code whose residual offset is smallest in magnitude; a tie goes to the smaller code."""
    if not residuals:
        raise TrimError("no residuals to compare")
    for code, residual in residuals.items():
        code_bits(code)
        if not isinstance(residual, (int, float)) or not math.isfinite(residual):
            raise TrimError(f"residual {residual!r} of code {code} is not a number")
    return min(residuals, key=lambda code: (abs(residuals[code]), abs(code), code))


def trim_range(offset_zero, offset_up, offset_down):
    """Smaller end of the trim range: how far the end codes move the offset from code 0."""
    return min(abs(offset_up - offset_zero), abs(offset_down - offset_zero))
