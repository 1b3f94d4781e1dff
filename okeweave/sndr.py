"""Okeweave SNDR measure at N = 1."""

import math

from pathlib import Path

import numpy as np

from okeweave import frame
from okeweave.frame import LSB

SAMPLES = 4096
SIGNAL_BIN = 819

# Input tone: -0.5 dBFS of the differential full scale, 819 cycles in 4096 slots
BACKOFF_DB = -0.5
AMPLITUDE = frame.FULL_SCALE * 10 ** (BACKOFF_DB / 20)
FREQUENCY = SIGNAL_BIN / (SAMPLES * frame.T_SLOT)
PHASE = 0.7

# A 2 ns table keeps linear interpolation within 0.01 LSB of the sine
SOURCE_STEP = 2e-9

# The fundamental must lie within this angle of the phase that the input had
PHASE_TOLERANCE = math.radians(60)


class SndrError(ValueError):
    pass


def reconstruct(codes, signs):
    """p (code - 127.5) LSB for each conversion, p = +1 where bit 0 of its signs word is set."""
    codes = np.asarray(codes)
    signs = np.asarray(signs)
    if codes.shape != signs.shape or codes.ndim != 1:
        raise SndrError(f"{codes.size} codes against {signs.size} signs words")
    if codes.size == 0:
        raise SndrError("no conversions")
    if not np.issubdtype(codes.dtype, np.integer) or codes.min() < 0 or codes.max() > 255:
        raise SndrError("codes must be integers from 0 to 255")
    if not np.issubdtype(signs.dtype, np.integer) or np.any((signs != 0) & (signs != 1)):
        raise SndrError("at N = 1 every signs word must be 0 or 1")
    p = np.where(signs == 1, 1.0, -1.0)
    return p * (codes - 127.5) * LSB


def spectrum(samples):
    """One-sided power of each bin, DC to Nyquist, of a record of SAMPLES samples."""
    samples = np.asarray(samples, dtype=float)
    if samples.shape != (SAMPLES,):
        raise SndrError(f"{samples.size} samples, expected {SAMPLES}")
    if not np.all(np.isfinite(samples)):
        raise SndrError("samples are not all finite")
    power = np.abs(np.fft.rfft(samples)) ** 2
    power[1:-1] *= 2
    return power


def sndr_db(samples, signal_bin=SIGNAL_BIN, expected_phase=None):
    """Signal bin against every other bin but DC.

    expected_phase is the phase of the input tone, as sin(2 pi k n / SAMPLES + phase).
    A fundamental far from it means a swapped sign or shifted samples.
    """
    power = spectrum(samples)
    signal = power[signal_bin]
    noise = power[1:].sum() - signal
    if signal <= 0 or noise <= 0:
        raise SndrError(f"signal power {signal:g} and noise power {noise:g} must both be positive")

    if expected_phase is not None:
        fundamental = np.fft.rfft(np.asarray(samples, dtype=float))[signal_bin]
        error = math.remainder(np.angle(fundamental) - (expected_phase - math.pi / 2), 2 * math.pi)
        if abs(error) > PHASE_TOLERANCE:
            raise SndrError(f"the fundamental is {math.degrees(error):.0f} degrees from the input's "
                            "phase, so a sign or the sample order is wrong")
    return 10 * math.log10(signal / noise)


def measure(codes, signs, expected_phase=None):
    """SNDR in dB of N = 1 conversions, reconstructed with their own signs."""
    return sndr_db(reconstruct(codes, signs), expected_phase=expected_phase)


def tone(times, phase=PHASE):
    """Differential input at each time, with the given phase at slot 0's sampling edge."""
    return AMPLITUDE * np.sin(2 * np.pi * FREQUENCY * (np.asarray(times) - frame.t0(0)) + phase)


def write_tone_source(path, phase=PHASE, step=SOURCE_STEP):
    """Filesource table of the tone at N = 1 over SAMPLES slots; returns the stop time."""
    stop = frame.stop_time(SAMPLES - 1)
    times = np.arange(0.0, stop + frame.T_SLOT + step / 2, step)
    x = tone(times, phase)
    table = np.column_stack([times, frame.VCM + x / 2, frame.VCM - x / 2,
                             np.zeros_like(times), np.zeros_like(times)])
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    header = (f"tone: {AMPLITUDE:.6f} V differential peak at {FREQUENCY:.2f} Hz, N = 1, "
              f"{SAMPLES} slots, stop at {stop:.6e}\ntime INP INN MODE1 MODE0")
    np.savetxt(path, table, fmt=["%.9e", "%.8f", "%.8f", "%.4f", "%.4f"], header=header)
    return stop
