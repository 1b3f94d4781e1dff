"""Okeweave bench frame."""

LSB = 9.375e-3
VCM = 0.6
FULL_SCALE = 1.2
T_BIT = 6.25e-9
T_SLOT = 100e-9
CYCLES_PER_SLOT = 16

# Times in femtoseconds, the unit of eprvcd's output, so edges compare exactly
FS = 1e-15
T_BIT_FS = 6_250_000
T_SLOT_FS = 100_000_000
T0_ARMING_FS = 50_050_000

# Valid rises at cycle 10 of the converting slot, give or take one bit
VALID_EARLIEST_CYCLE = 10
VALID_LATEST_CYCLE = 11

# Input and mode holds around each sampling instant
X_HOLD_BEFORE = 58e-9
X_RAMP = 2e-9
X_HOLD_AFTER = T_SLOT - X_HOLD_BEFORE - X_RAMP

# The mode ramp ends where the next slot's hold begins, at T0 - 18 ns
MODE_HOLD_BEFORE = 18e-9
MODE_RAMP = 0.2e-9
MODE_HOLD_AFTER = T_SLOT - MODE_HOLD_BEFORE - MODE_RAMP


def t0_fs(slot):
    """Cycle 0 rising edge of a slot in fs (slot -1 is the arming slot)."""
    return T0_ARMING_FS + (slot + 1) * T_SLOT_FS


def t0(slot):
    """Cycle 0 rising edge of a slot in seconds."""
    return t0_fs(slot) * FS


def valid_window_fs(slot):
    """Half-open interval in fs in which valid must rise for a converting slot."""
    start = t0_fs(slot)
    return (start + VALID_EARLIEST_CYCLE * T_BIT_FS,
            start + VALID_LATEST_CYCLE * T_BIT_FS)


def stop_time(last_slot):
    """End of a bench run whose table ends with last_slot."""
    return t0(last_slot + 1)
