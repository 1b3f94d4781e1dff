"""Tests of the SNDR measure."""

import math

import numpy as np
import pytest

from okeweave import frame, ideal, sndr
from okeweave.frame import LSB

AMPLITUDE = 1.2 * 10 ** (-0.5 / 20)
PHASE = 0.7

# 6.02 N + 1.76 dB for a full-scale sine, less the 0.5 dB of back-off
TEXTBOOK_DB = 20 * math.log10(2 ** 8) + 10 * math.log10(1.5) - 0.5


def tone():
    n = np.arange(sndr.SAMPLES)
    return AMPLITUDE * np.sin(2 * np.pi * sndr.SIGNAL_BIN * n / sndr.SAMPLES + PHASE)


def convert(x, offset=0.0):
    """Ideal 8-bit conversions of p x with a comparator offset referred to the input."""
    p = np.array(ideal.signs(len(x)))
    codes = np.array([ideal.ideal_code(value) for value in p * x - offset])
    return codes, (p > 0).astype(int)


def test_textbook_figure():
    assert TEXTBOOK_DB == pytest.approx(49.43, abs=0.01)


def test_ideal_quantiser():
    codes, signs = convert(tone())
    figure = sndr.measure(codes, signs, expected_phase=PHASE)
    print(f"ideal 8-bit quantiser: {figure:.2f} dB against {TEXTBOOK_DB:.2f} dB")
    assert figure == pytest.approx(TEXTBOOK_DB, abs=0.3)


def test_reconstruction_centres_on_half_a_code():
    assert sndr.reconstruct([128, 127], [1, 1]).tolist() == [LSB / 2, -LSB / 2]
    assert sndr.reconstruct([128, 127], [0, 0]).tolist() == [-LSB / 2, LSB / 2]


@pytest.mark.parametrize("offset", [1.5e-3, 3e-3, 5e-3])
def test_offset_becomes_noise_through_the_sign(offset):
    x = tone()
    clean = sndr.measure(*convert(x), expected_phase=PHASE)
    shifted = sndr.measure(*convert(x, offset), expected_phase=PHASE)

    # The sign turns the offset into white noise of power offset squared
    signal = AMPLITUDE ** 2 / 2
    noise = signal / 10 ** (clean / 10)
    predicted = 10 * math.log10(signal / (noise + offset ** 2))
    print(f"offset {offset * 1e3:.1f} mV: {shifted:.2f} dB, predicted {predicted:.2f} dB")
    assert shifted == pytest.approx(predicted, abs=0.3)
    assert shifted < clean - 1


def test_swapped_sign_is_caught():
    codes, signs = convert(tone())
    with pytest.raises(sndr.SndrError, match="sign or the sample order"):
        sndr.measure(codes, 1 - signs, expected_phase=PHASE)


def test_sign_of_another_sample_collapses_the_figure():
    codes, signs = convert(tone())
    figure = sndr.sndr_db(sndr.reconstruct(codes, np.roll(signs, 1)))
    print(f"signs one sample late: {figure:.1f} dB")
    assert figure < 10


def test_wrong_bin_reads_far_below():
    codes, signs = convert(tone())
    assert sndr.sndr_db(sndr.reconstruct(codes, signs), signal_bin=817) < -20


@pytest.mark.parametrize("codes, signs, message", [
    ([128] * 4095, [1] * 4095, "4095 samples"),
    ([128] * 4096, [1] * 4095, "4096 codes against 4095"),
    ([256] + [128] * 4095, [1] * 4096, "0 to 255"),
    ([128] * 4096, [2] + [1] * 4095, "0 or 1"),
    ([], [], "no conversions"),
])
def test_bad_records_fail(codes, signs, message):
    with pytest.raises(sndr.SndrError, match=message):
        sndr.measure(np.array(codes, dtype=int), np.array(signs, dtype=int))


def test_silence_fails():
    with pytest.raises(sndr.SndrError, match="must both be positive"):
        sndr.sndr_db(np.zeros(sndr.SAMPLES))


def test_tone_source(tmp_path):
    path = tmp_path / "tone.src"
    stop = sndr.write_tone_source(path)
    table = np.loadtxt(path)
    assert stop == pytest.approx(frame.stop_time(sndr.SAMPLES - 1))
    assert table[-1, 0] >= stop
    assert np.all(table[:, 3:] == 0)
    assert np.allclose(table[:, 1] + table[:, 2], 2 * frame.VCM, atol=2e-8)
    assert sndr.FREQUENCY == pytest.approx(1.9995e6, abs=100)

    # linear interpolation of the table against the sine, between and at the sampling edges
    times = np.concatenate([np.linspace(0, stop, 200_001), frame.t0(np.arange(sndr.SAMPLES))])
    x = np.interp(times, table[:, 0], table[:, 1] - table[:, 2])
    error = np.max(np.abs(x - sndr.tone(times)))
    print(f"table within {error / LSB:.4f} LSB of the sine")
    assert error < 0.02 * LSB

    # slot 0 starts at the tone's phase, at the stated amplitude
    assert sndr.tone(frame.t0(0)) == pytest.approx(sndr.AMPLITUDE * math.sin(sndr.PHASE))
    assert 20 * math.log10(sndr.AMPLITUDE / frame.FULL_SCALE) == pytest.approx(-0.5)
