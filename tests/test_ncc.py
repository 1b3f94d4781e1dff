"""Tests of the echo traces and their recovery."""

import numpy as np
import pytest

from okeweave import frame, ideal, ncc


def convert(trace, first_slot=0):
    """Ideal N = 2 codes of a trace and the signs words of its windows."""
    x = trace.samples()
    p = np.array(ideal.signs(first_slot + x.size)[first_slot:])
    y = (p * x).reshape(-1, 2).mean(axis=1)
    codes = [ideal.ideal_code(value) for value in y]
    words = [int(p[2 * m] > 0) | int(p[2 * m + 1] > 0) << 1 for m in range(y.size)]
    return codes, words


def test_pulse_is_2_mhz_with_half_its_frequency_wide_at_6_db():
    step = 1e-9
    t = np.arange(-32768, 32768) * step
    spectrum = np.abs(np.fft.rfft(ncc.pulse(t)))
    frequencies = np.fft.rfftfreq(t.size, step)

    def level(f):
        return np.interp(f, frequencies, spectrum) / spectrum.max()

    assert frequencies[np.argmax(spectrum)] == pytest.approx(2e6, rel=0.02)
    assert level(1.5e6) == pytest.approx(0.5, abs=0.01)
    assert level(2.5e6) == pytest.approx(0.5, abs=0.01)
    assert ncc.pulse(0.0) == 1.0


def test_traces_are_fixed_sparse_and_scaled():
    traces = ncc.make_traces(5)
    assert traces == ncc.make_traces(5)
    assert traces != ncc.make_traces(6)
    assert len(traces) >= 20
    for trace in traces:
        assert ncc.REFLECTORS[0] <= len(trace.positions) <= ncc.REFLECTORS[1]
        assert min(trace.positions) >= ncc.EDGE
        assert max(trace.positions) < ncc.TRACE_SLOTS - ncc.EDGE
        assert np.max(np.abs(trace.samples())) == pytest.approx(ncc.PEAK)


def test_source_samples_the_traces_at_their_instants(tmp_path):
    traces = ncc.make_traces(7, count=3)
    delay = 0.7e-9
    stop = ncc.write_source(tmp_path / "echoes.src", traces, delay)
    table = np.loadtxt(tmp_path / "echoes.src")
    assert stop == pytest.approx(frame.stop_time(3 * ncc.TRACE_SLOTS - 1))
    assert np.all(table[:, 4] == 1) and np.all(table[:, 3] == 0)

    slots = np.arange(3 * ncc.TRACE_SLOTS)
    x = np.interp(frame.t0(slots) + delay, table[:, 0], table[:, 1] - table[:, 2])
    expected = np.concatenate([trace.samples() for trace in traces])
    print(f"table within {np.max(np.abs(x - expected)) * 1e3:.3f} mV of the traces")
    assert np.max(np.abs(x - expected)) < 0.02 * frame.LSB


def test_measurement_matrix():
    phi = ncc.measurement_matrix([0b01, 0b10], length=4)
    assert phi.tolist() == [[0.5, -0.5, 0, 0], [0, 0, -0.5, 0.5]]
    with pytest.raises(ncc.RecoveryError, match="do not cover"):
        ncc.measurement_matrix([0, 1, 2], length=4)
    with pytest.raises(ncc.RecoveryError, match="not an N = 2 word"):
        ncc.measurement_matrix([0b0100, 0], length=4)


def test_ncc_known_values():
    x = np.array([1.0, -2.0, 0.5, 0.0])
    assert ncc.ncc(2 * x, x) == pytest.approx(1.0)
    assert ncc.ncc(-x, x) == pytest.approx(-1.0)
    assert ncc.ncc([1.0, 0.0], [0.0, 3.0]) == 0.0
    with pytest.raises(ncc.RecoveryError):
        ncc.ncc([1.0, 2.0], [1.0, 2.0, 3.0])
    with pytest.raises(ncc.RecoveryError):
        ncc.ncc([0.0, 0.0], [1.0, 2.0])


def test_ideal_codes_recover_every_trace():
    figures = []
    for index, trace in enumerate(ncc.make_traces(11, count=6)):
        codes, words = convert(trace, index * ncc.TRACE_SLOTS)
        figures.append(ncc.ncc(ncc.recover(codes, words), trace.samples()))
    print("ideal codes: " + " ".join(f"{figure:.4f}" for figure in figures))
    assert min(figures) > 0.99


def test_wrong_signs_are_caught():
    trace = ncc.make_traces(11, count=1)[0]
    codes, words = convert(trace)
    swapped = ncc.ncc(ncc.recover(codes, [3 - word for word in words]), trace.samples())
    shifted = ncc.ncc(ncc.recover(codes, np.roll(words, 1)), trace.samples())
    print(f"swapped signs {swapped:.3f}, signs of the next window {shifted:.3f}")
    assert swapped < -0.9
    assert shifted < 0.8


def test_bad_codes_fail():
    with pytest.raises(ncc.RecoveryError, match="codes from 0 to 255"):
        ncc.recover([128] * 99, [0] * 99)
    with pytest.raises(ncc.RecoveryError, match="codes from 0 to 255"):
        ncc.recover([300] * 100, [0] * 100)
