# Spectrum of a coherent record

import numpy as np

from .waveform import MeasurementError


def power_spectrum(codes):
    """One-sided power per FFT bin of a record with no window, DC included."""
    codes = np.asarray(codes, dtype=float)
    if codes.ndim != 1 or codes.size < 16:
        raise MeasurementError("the spectrum needs a record of at least 16 samples")
    if not np.all(np.isfinite(codes)):
        raise MeasurementError("the record holds a value that is not finite")
    spectrum = np.abs(np.fft.rfft(codes)) ** 2
    spectrum[1:] *= 2.0
    if codes.size % 2 == 0:
        spectrum[-1] /= 2.0
    return spectrum / codes.size ** 2


def check_bin(codes, signal_bin):
    size = np.asarray(codes).size
    if not 0 < signal_bin < size // 2:
        raise MeasurementError(f"signal bin {signal_bin} lies outside 1 to {size // 2 - 1}")


def sndr_db(codes, signal_bin):
    """Signal to noise and distortion of a coherent sine in signal_bin, DC left out."""
    check_bin(codes, signal_bin)
    spectrum = power_spectrum(codes)
    signal = spectrum[signal_bin]
    rest = spectrum[1:].sum() - signal
    if signal <= 0 or rest <= 0:
        raise MeasurementError("the record has no signal or no noise")
    return float(10.0 * np.log10(signal / rest))


def harmonic_dbc(codes, signal_bin, order):
    """Level of a harmonic against the signal, folded about the Nyquist bin."""
    check_bin(codes, signal_bin)
    size = np.asarray(codes).size
    folded = (order * signal_bin) % size
    folded = min(folded, size - folded)
    spectrum = power_spectrum(codes)
    if folded == 0 or folded == signal_bin:
        raise MeasurementError(f"harmonic {order} lands on DC or the signal")
    return float(10.0 * np.log10(spectrum[folded] / spectrum[signal_bin]))


def coherent_bin(frequency, rate, size):
    """The odd bin nearest a frequency that shares no factor with the record length."""
    target = int(round(frequency / rate * size))
    for distance in range(size):
        for candidate in (target - distance, target + distance):
            if 0 < candidate < size // 2 and np.gcd(candidate, size) == 1:
                return candidate
    raise MeasurementError("no coherent bin")
