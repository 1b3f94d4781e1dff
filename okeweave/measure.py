"""Okeweave measurements."""

from dataclasses import dataclass

from okeweave import frame, ideal
from okeweave.vcd import read_vcd

CODE_NAMES = [f"code{bit}" for bit in range(7, -1, -1)]
SIGNS_NAMES = [f"signs{bit}" for bit in range(3, -1, -1)]
VCD_NAMES = ["valid"] + CODE_NAMES + SIGNS_NAMES


class MeasureError(ValueError):
    pass


@dataclass(frozen=True)
class Conversion:
    time_fs: int
    code: int
    signs: int


@dataclass(frozen=True)
class WindowResult:
    window: ideal.Window
    signs: list
    y: float
    ideal_code: int
    conversion: Conversion
    error_lsb: float
    sign_error: bool
    late: bool


def _value_at(changes, time):
    """Value of a signal after every change at or before time."""
    value = None
    for change_time, change_value in changes:
        if change_time > time:
            break
        value = change_value
    if value is None:
        raise MeasureError(f"no value before {time} fs")
    return value


def _word(changes_by_name, names, time):
    word = 0
    for name in names:
        word = (word << 1) | _value_at(changes_by_name[name], time)
    return word


def conversions(changes_by_name):
    """One conversion per rising edge of valid, read after every change at that time."""
    result = []
    previous = None
    for time, value in changes_by_name["valid"]:
        if value == 1 and previous == 0:
            result.append(Conversion(time,
                                     _word(changes_by_name, CODE_NAMES, time),
                                     _word(changes_by_name, SIGNS_NAMES, time)))
        previous = value
    return result


def read_conversions(path):
    return conversions(read_vcd(path, VCD_NAMES))


def code_errors(conversion_list, windows, x, slot_signs=None):
    """Match conversion m to window m in order and compare with the ideal."""
    if slot_signs is None:
        last = max((w.converting_slot for w in windows), default=0)
        slot_signs = ideal.signs(last + 1)
    results = []
    for window, conversion in zip(windows, conversion_list):
        p = ideal.window_signs(window, slot_signs)
        y = ideal.window_value(window, x, slot_signs)
        earliest, latest = frame.valid_window_fs(window.converting_slot)
        results.append(WindowResult(
            window=window,
            signs=p,
            y=y,
            ideal_code=ideal.ideal_code(y),
            conversion=conversion,
            error_lsb=abs(ideal.reconstruct(conversion.code) - y) / frame.LSB,
            sign_error=conversion.signs != ideal.signs_word(p),
            late=not earliest <= conversion.time_fs < latest,
        ))
    return results


def code_error_figure(results):
    """Largest error in LSB, or an error when a conversion is out of its slot."""
    if not results:
        raise MeasureError("no conversions to judge")
    late = [r for r in results if r.late]
    if late:
        first = late[0]
        raise MeasureError(f"window {first.window.index}: valid at {first.conversion.time_fs} fs "
                           f"is outside its converting slot {first.window.converting_slot}")
    return max(r.error_lsb for r in results)


def sign_error_count(results):
    return sum(r.sign_error for r in results)


def code_shift(first, second):
    """Largest |code_a - code_b| between two runs' conversions in order."""
    if len(first) != len(second):
        raise MeasureError(f"runs hold {len(first)} and {len(second)} conversions")
    if not first:
        raise MeasureError("no conversions to compare")
    return max(abs(a.code - b.code) for a, b in zip(first, second))


def weight_error_pct(weights):
    """100 max |w_k - mean| / |mean| over the four subsets."""
    values = list(weights.values()) if isinstance(weights, dict) else list(weights)
    if len(values) != 4:
        raise MeasureError(f"{len(values)} subset weights, expected 4")
    mean = sum(values) / len(values)
    if mean == 0:
        raise MeasureError("mean subset weight is zero")
    return 100 * max(abs(value - mean) for value in values) / abs(mean)


def average_power_uw(records):
    """Sum of V I in uW over (pin, volts, amps into the macro) records."""
    if not records:
        raise MeasureError("no supply records")
    return 1e6 * sum(volts * amps for _, volts, amps in records)
