"""Okeweave case tables."""

import math
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from okeweave import frame, ideal
from okeweave.frame import FULL_SCALE

COLUMNS = ("slot", "x", "mode")
SINE_FIELDS = ("sine", "amplitude", "frequency", "phase", "first", "last")

# x of a sine slot is the sine at the slot's T0, rounded to the table's 7 decimals
SINE_TOLERANCE = 1e-6


class CaseError(ValueError):
    pass


@dataclass(frozen=True)
class Sine:
    """A stretch of slots whose input follows a sine in place of a held level."""
    amplitude: float
    frequency: float
    phase: float
    first: int
    last: int

    def value(self, time):
        return self.amplitude * np.sin(2 * np.pi * self.frequency * (time - frame.t0(self.first))
                                       + self.phase)

    def holds(self, slot):
        return self.first <= slot <= self.last

    def row(self):
        return (f"sine,{self.amplitude:.7f},{self.frequency:.6f},{self.phase:.7f},"
                f"{self.first},{self.last}")


@dataclass
class Case:
    name: str
    slots: list
    x: dict
    modes: list
    sine: Sine = None

    @property
    def last_slot(self):
        return self.slots[-1]

    def windows(self):
        return ideal.windows(self.modes, self.last_slot)


def read_case(path):
    """Read a case table: a header 'slot,x,mode', then one row a slot from slot -1."""
    path = Path(path)
    if not path.is_file():
        raise CaseError(f"{path}: no such case table")

    rows = []
    header = None
    sine = None
    for number, line in enumerate(path.read_text().splitlines(), 1):
        text = line.strip()
        if not text or text.startswith("#"):
            continue
        fields = [field.strip() for field in text.split(",")]
        if fields[0] == SINE_FIELDS[0]:
            if header is not None:
                raise CaseError(f"{path}:{number}: the sine line must come before the header")
            if sine is not None:
                raise CaseError(f"{path}:{number}: a second sine line")
            sine = _read_sine(path, number, fields)
            continue
        if header is None:
            if tuple(fields) != COLUMNS:
                raise CaseError(f"{path}:{number}: header must be {','.join(COLUMNS)}, got {text}")
            header = fields
            continue
        if len(fields) != len(COLUMNS):
            raise CaseError(f"{path}:{number}: {len(fields)} columns, expected {len(COLUMNS)}")
        rows.append((number, fields))

    if header is None:
        raise CaseError(f"{path}: no header")
    if not rows:
        raise CaseError(f"{path}: no slots")

    slots, x, modes = [], {}, []
    for expected, (number, (slot_text, x_text, mode_text)) in enumerate(rows, -1):
        try:
            slot = int(slot_text)
            value = float(x_text)
            mode = int(mode_text)
        except ValueError as error:
            raise CaseError(f"{path}:{number}: {error}") from None
        if slot != expected:
            raise CaseError(f"{path}:{number}: slot {slot} where slot {expected} was due")
        if mode not in ideal.WINDOW_SIZES:
            raise CaseError(f"{path}:{number}: mode {mode} is outside 0..3")
        if not math.isfinite(value) or abs(value) > FULL_SCALE:
            raise CaseError(f"{path}:{number}: x = {x_text} V is outside +-{FULL_SCALE} V")
        slots.append(slot)
        x[slot] = value
        modes.append(mode)

    if sine is not None:
        _check_sine(path, sine, slots, x)
    return Case(path.stem, slots, x, modes, sine)


def _read_sine(path, number, fields):
    """A sine line: sine,amplitude,frequency,phase,first,last (V, Hz, rad, slots)."""
    if len(fields) != len(SINE_FIELDS):
        raise CaseError(f"{path}:{number}: the sine line needs {','.join(SINE_FIELDS)}")
    try:
        amplitude, frequency, phase = (float(field) for field in fields[1:4])
        first, last = int(fields[4]), int(fields[5])
    except ValueError as error:
        raise CaseError(f"{path}:{number}: {error}") from None
    if not all(math.isfinite(value) for value in (amplitude, frequency, phase)):
        raise CaseError(f"{path}:{number}: the sine's values must be finite")
    if not 0 < amplitude <= FULL_SCALE:
        raise CaseError(f"{path}:{number}: sine amplitude {amplitude} V is outside 0 to {FULL_SCALE} V")
    if frequency <= 0:
        raise CaseError(f"{path}:{number}: sine frequency {frequency} Hz is not positive")
    if not 0 <= first <= last:
        raise CaseError(f"{path}:{number}: sine slots {first} to {last} are not a stretch from slot 0 on")
    return Sine(amplitude, frequency, phase, first, last)


def _check_sine(path, sine, slots, x):
    if sine.last > slots[-1]:
        raise CaseError(f"{path}: the sine runs to slot {sine.last}, past the table's last slot")
    for slot in range(sine.first, sine.last + 1):
        expected = float(sine.value(frame.t0(slot)))
        if abs(x[slot] - expected) > SINE_TOLERANCE:
            raise CaseError(f"{path}: slot {slot} holds x = {x[slot]} V where the sine gives "
                            f"{expected:.7f} V at its T0")


def write_case(path, rows, title, sine=None):
    """Write (slot, x, mode) rows under a comment title, a sine line first if there is one."""
    lines = [f"# {title}"] + ([sine.row()] if sine else []) + [",".join(COLUMNS)]
    lines += [f"{slot},{value:.7f},{mode}" for slot, value, mode in rows]
    Path(path).write_text("\n".join(lines) + "\n")
