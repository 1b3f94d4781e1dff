"""Okeweave echo recovery at N = 2."""

import math
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from okeweave import frame
from okeweave.frame import LSB

WINDOW = 2
CENTRE = 2e6
BANDWIDTH = 0.5
TRACE_SLOTS = 200
TRACE_COUNT = 24
REFLECTORS = (3, 6)
PEAK = 1.0

# Reflectors stay this many samples from a trace's ends, so pulses do not reach the next trace
EDGE = 16

# Elastic net on a unit-norm dictionary, mostly l1
ALPHA = 1e-4
L1_RATIO = 0.9

SOURCE_STEP = 2e-9


class RecoveryError(ValueError):
    pass


@dataclass(frozen=True)
class Trace:
    positions: tuple
    amplitudes: tuple

    def samples(self, length=TRACE_SLOTS):
        return sum(amplitude * pulse((np.arange(length) - position) * frame.T_SLOT)
                   for position, amplitude in zip(self.positions, self.amplitudes))


def pulse(t):
    """Gaussian-modulated cosine at CENTRE whose spectrum is BANDWIDTH wide at -6 dB."""
    reference = 10 ** (-6 / 20)
    rate = -(math.pi * CENTRE * BANDWIDTH) ** 2 / (4 * math.log(reference))
    t = np.asarray(t, dtype=float)
    return np.exp(-rate * t ** 2) * np.cos(2 * np.pi * CENTRE * t)


def make_traces(seed, count=TRACE_COUNT, length=TRACE_SLOTS):
    """Sparse reflectivity: a few reflectors at random sample delays and amplitudes, scaled to PEAK."""
    rng = np.random.default_rng(seed)
    traces = []
    for _ in range(count):
        number = int(rng.integers(REFLECTORS[0], REFLECTORS[1] + 1))
        positions = np.sort(rng.choice(np.arange(EDGE, length - EDGE), number, replace=False))
        amplitudes = rng.uniform(0.2, 1.0, number) * rng.choice([-1.0, 1.0], number)
        trace = Trace(tuple(int(p) for p in positions), tuple(float(a) for a in amplitudes))
        scale = PEAK / np.max(np.abs(trace.samples(length)))
        traces.append(Trace(trace.positions, tuple(a * scale for a in trace.amplitudes)))
    return traces


def waveform(traces, times, delay, length=TRACE_SLOTS):
    """Differential input at each time, so that slot s is sampled at t0(s) + delay."""
    times = np.asarray(times, dtype=float)
    x = np.zeros_like(times)
    for index, trace in enumerate(traces):
        for position, amplitude in zip(trace.positions, trace.amplitudes):
            centre = frame.t0(index * length + position) + delay
            near = np.abs(times - centre) < 20 * frame.T_SLOT
            x[near] += amplitude * pulse(times[near] - centre)
    return x


def write_source(path, traces, delay, step=SOURCE_STEP, length=TRACE_SLOTS):
    """Filesource table of the traces back to back at N = 2; returns the stop time."""
    last_slot = len(traces) * length - 1
    stop = frame.stop_time(last_slot)
    times = np.arange(0.0, stop + frame.T_SLOT + step / 2, step)
    x = waveform(traces, times, delay, length)
    if np.max(np.abs(x)) > frame.FULL_SCALE:
        raise RecoveryError(f"traces reach {np.max(np.abs(x)):.3f} V, beyond the full scale")
    table = np.column_stack([times, frame.VCM + x / 2, frame.VCM - x / 2,
                             np.zeros_like(times), np.ones_like(times)])
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    header = (f"{len(traces)} echo traces of {length} slots at N = 2, stop at {stop:.6e}\n"
              "time INP INN MODE1 MODE0")
    np.savetxt(path, table, fmt=["%.9e", "%.8f", "%.8f", "%.4f", "%.4f"], header=header)
    return stop


def dictionary(length=TRACE_SLOTS):
    """The pulse shifted to every sample of the trace, one column a shift."""
    n = np.arange(length)
    return pulse((n[:, None] - n[None, :]) * frame.T_SLOT)


def measurement_matrix(signs_words, length=TRACE_SLOTS):
    """y = phi x for N = 2 windows: bit r of window m's signs word is the sign of sample 2m + r."""
    signs_words = list(signs_words)
    if len(signs_words) * WINDOW != length:
        raise RecoveryError(f"{len(signs_words)} windows do not cover {length} samples at N = {WINDOW}")
    phi = np.zeros((len(signs_words), length))
    for m, word in enumerate(signs_words):
        if word >> WINDOW:
            raise RecoveryError(f"window {m} has signs {word:04b}, not an N = 2 word")
        for r in range(WINDOW):
            phi[m, WINDOW * m + r] = (1.0 if (word >> r) & 1 else -1.0) / WINDOW
    return phi


def recover(codes, signs_words, length=TRACE_SLOTS):
    """Elastic-net estimate of the trace from its N = 2 codes and their signs."""
    from sklearn.linear_model import ElasticNet

    codes = np.asarray(codes)
    if codes.size * WINDOW != length or codes.min() < 0 or codes.max() > 255:
        raise RecoveryError(f"{codes.size} codes from 0 to 255 expected for {length} samples")
    y = (codes - 127.5) * LSB
    atoms = dictionary(length)
    sensing = measurement_matrix(signs_words, length) @ atoms
    norms = np.linalg.norm(sensing, axis=0)
    solver = ElasticNet(alpha=ALPHA, l1_ratio=L1_RATIO, fit_intercept=False, max_iter=20000, tol=1e-6)
    solver.fit(sensing / norms, y)
    return atoms @ (solver.coef_ / norms)


def ncc(recovered, true):
    """Normalised cross-correlation at zero lag."""
    recovered = np.asarray(recovered, dtype=float)
    true = np.asarray(true, dtype=float)
    scale = np.linalg.norm(recovered) * np.linalg.norm(true)
    if recovered.shape != true.shape or scale == 0:
        raise RecoveryError("traces must have the same length and some energy")
    return float(recovered @ true / scale)
