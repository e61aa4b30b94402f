# datasheet curve helpers

import numpy as np
import pytest

from measurement import datasheet_plots, model_bench, model_run, spectrum
from measurement.waveform import MeasurementError


def sine_record(third_db):
    size = model_bench.RECORD
    signal_bin = spectrum.coherent_bin(model_bench.SINE_FREQUENCY, model_run.SAMPLE_RATE, size)
    phase = 2 * np.pi * signal_bin * np.arange(size) / size
    return np.sin(phase) + 10 ** (third_db / 20) * np.sin(3 * phase), signal_bin


def test_signal_bin_sits_at_zero_db_and_third_harmonic_at_its_level():
    codes, signal_bin = sine_record(-40.0)
    frequencies, levels = datasheet_plots.spectrum_levels(codes, signal_bin)
    assert levels[signal_bin - 1] == pytest.approx(0.0, abs=1e-9)
    third = (3 * signal_bin) % codes.size
    third = min(third, codes.size - third)
    assert levels[third - 1] == pytest.approx(-40.0, abs=0.01)
    assert frequencies[signal_bin - 1] == pytest.approx(signal_bin * model_run.SAMPLE_RATE / codes.size)


def test_missing_sine_record_fails(tmp_path):
    with pytest.raises(MeasurementError):
        datasheet_plots.plot_spectrum(tmp_path, tmp_path)


def test_garbled_sine_record_fails(tmp_path):
    folder = tmp_path / "spec" / "model" / "slow"
    folder.mkdir(parents=True)
    (folder / "sine_codes.txt").write_text("1 2\n3 4\n")
    with pytest.raises(MeasurementError):
        datasheet_plots.plot_spectrum(tmp_path, tmp_path)


def test_missing_corner_folder_fails(tmp_path):
    (tmp_path / "spec" / "transfer" / "typical").mkdir(parents=True)
    with pytest.raises(MeasurementError):
        datasheet_plots.corner_folders(tmp_path, "transfer")
