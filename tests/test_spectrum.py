# FFT and SNDR

import numpy as np
import pytest

from measurement import spectrum
from measurement.waveform import MeasurementError

SIZE = 8192
BIN = 1637


def sine(amplitude=500.0, harmonic=0.0, noise=0.0, seed=1):
    n = np.arange(SIZE)
    angle = 2 * np.pi * BIN * n / SIZE
    rng = np.random.default_rng(seed)
    return amplitude * np.sin(angle) + harmonic * np.sin(3 * angle + 0.3) + noise * rng.standard_normal(SIZE) + 12.0


def test_sndr_of_a_sine_in_known_noise():
    print("spectrum: SNDR of a sine in white noise")
    expected = 10 * np.log10(500.0 ** 2 / 2 / 0.6 ** 2)
    assert spectrum.sndr_db(sine(noise=0.6), BIN) == pytest.approx(expected, abs=0.1)
    assert spectrum.sndr_db(sine(noise=1.2), BIN) == pytest.approx(expected - 20 * np.log10(2), abs=0.1)


def test_third_harmonic_level():
    print("spectrum: a third harmonic 60 dB down")
    record = sine(harmonic=0.5)
    assert spectrum.harmonic_dbc(record, BIN, 3) == pytest.approx(-60.0, abs=0.01)
    assert spectrum.sndr_db(record, BIN) == pytest.approx(60.0, abs=0.01)


def test_coherent_bin_near_one_megahertz():
    print("spectrum: coherent bin of 1 MHz at 5 MHz, 8192 points")
    assert spectrum.coherent_bin(1e6, 5e6, SIZE) == BIN


@pytest.mark.parametrize("record, signal_bin", [
    (np.zeros(8), 1),
    (np.full(SIZE, np.nan), BIN),
    (np.ones((2, SIZE)), BIN),
    (np.ones(SIZE), 0),
    (np.ones(SIZE), SIZE // 2),
])
def test_garbled_record_fails(record, signal_bin):
    print("spectrum: a short, non-finite or wrongly shaped record fails")
    with pytest.raises(MeasurementError):
        spectrum.sndr_db(record, signal_bin)
