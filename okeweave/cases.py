"""Okeweave case tables."""

import math
from dataclasses import dataclass
from pathlib import Path

from okeweave import ideal
from okeweave.frame import FULL_SCALE

COLUMNS = ("slot", "x", "mode")


class CaseError(ValueError):
    pass


@dataclass
class Case:
    name: str
    slots: list
    x: dict
    modes: list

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
    for number, line in enumerate(path.read_text().splitlines(), 1):
        text = line.strip()
        if not text or text.startswith("#"):
            continue
        fields = [field.strip() for field in text.split(",")]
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

    return Case(path.stem, slots, x, modes)


def write_case(path, rows, title):
    """Write (slot, x, mode) rows under a comment title."""
    lines = [f"# {title}", ",".join(COLUMNS)]
    lines += [f"{slot},{value:.7f},{mode}" for slot, value, mode in rows]
    Path(path).write_text("\n".join(lines) + "\n")
