"""Ideal Okeweave conversion."""

from dataclasses import dataclass

import numpy as np

from okeweave.frame import LSB

LFSR_SEED = 0xACE1
WINDOW_SIZES = {0: 1, 1: 2, 2: 4, 3: 1}


@dataclass(frozen=True)
class Window:
    index: int
    first_slot: int
    size: int

    @property
    def converting_slot(self):
        return self.first_slot + self.size - 1

    @property
    def slots(self):
        return range(self.first_slot, self.first_slot + self.size)


def lfsr_step(state):
    feedback = (state ^ (state >> 2) ^ (state >> 3) ^ (state >> 5)) & 1
    return (state >> 1) | (feedback << 15)


def sign_bits(count, seed=LFSR_SEED):
    """b_0 .. b_(count-1): bit 0 of the state after 0, 1, 2 ... shifts."""
    bits = []
    state = seed
    for _ in range(count):
        bits.append(state & 1)
        state = lfsr_step(state)
    return bits


def signs(count, seed=LFSR_SEED):
    """p_s = +1 when b_s is 1, else -1."""
    return [1 if bit else -1 for bit in sign_bits(count, seed)]


def window_size(mode):
    if mode not in WINDOW_SIZES:
        raise ValueError(f"mode {mode} is outside 0..3")
    return WINDOW_SIZES[mode]


def windows(modes, last_slot=None):
    """Windows from the mode of every slot, modes[0] being slot -1's.

    Window m starts at s_m and takes its size from the mode of slot s_m - 1.
    Only windows whose converting slot is at most last_slot are returned,
    last_slot defaulting to the last slot that modes covers.
    """
    if last_slot is None:
        last_slot = len(modes) - 2
    result = []
    first = 0
    while True:
        before = first - 1
        if before + 1 >= len(modes):
            break
        size = window_size(modes[before + 1])
        window = Window(len(result), first, size)
        if window.converting_slot > last_slot:
            break
        result.append(window)
        first += size
    return result


def window_signs(window, slot_signs):
    return [slot_signs[slot] for slot in window.slots]


def window_value(window, x, slot_signs):
    """y = (1/N) sum p x over the window's slots; x is indexed by slot."""
    return sum(slot_signs[s] * x[s] for s in window.slots) / window.size


def ideal_code(y):
    """Offset-binary code of y, 128 at y = 0+."""
    return int(np.clip(np.floor(y / LSB) + 128, 0, 255))


def reconstruct(code):
    return (code - 127.5) * LSB


def signs_word(window_signs_list):
    """signs[r] = 1 for p = +1, bits r >= N are 0."""
    word = 0
    for r, p in enumerate(window_signs_list):
        if p > 0:
            word |= 1 << r
    return word
