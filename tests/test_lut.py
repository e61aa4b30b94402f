# 64-entry correction table

import numpy as np
import pytest

from measurement import lut, spectrum
from measurement.waveform import MeasurementError

GAIN = 750.0


def bowed(volts):
    """A transfer of 750 codes per volt with a cubic bow of about 3 codes from its end-point line."""
    volts = np.asarray(volts, dtype=float)
    return GAIN * volts - 125.0 * volts ** 3 + 3.0


def test_table_undoes_a_known_bow():
    print("lut: a cubic bow of the DC transfer is removed")
    inputs = np.linspace(-0.42, 0.42, 85)
    table = lut.train(inputs, bowed(inputs), 0.4)
    probe = np.linspace(-0.4, 0.4, 401)
    line = 3.0 + (GAIN - 125.0 * 0.16) * probe
    assert np.max(np.abs(bowed(probe) - line)) > 3.0
    assert np.max(np.abs(lut.apply(table, bowed(probe)) - line)) < 0.05


def test_table_does_not_depend_on_input_order():
    print("lut: inputs in falling order give the same table")
    inputs = np.linspace(-0.42, 0.42, 85)
    rising = lut.train(inputs, bowed(inputs), 0.4)
    falling = lut.train(inputs[::-1], bowed(inputs)[::-1], 0.4)
    assert np.allclose(rising[1], falling[1])


def test_table_raises_the_sndr_of_a_bowed_sine():
    print("lut: the table lifts the SNDR of a sine through the bowed transfer")
    inputs = np.linspace(-0.42, 0.42, 85)
    table = lut.train(inputs, bowed(inputs), 0.4)
    n = np.arange(8192)
    codes = np.round(bowed(0.356 * np.sin(2 * np.pi * 1637 * n / 8192)))
    raw = spectrum.sndr_db(codes, 1637)
    corrected = spectrum.sndr_db(lut.apply(table, codes), 1637)
    assert raw < 45.0
    assert corrected > raw + 10.0


@pytest.mark.parametrize("inputs, codes", [
    (np.linspace(-0.42, 0.42, 3), np.linspace(-300, 300, 3)),
    (np.linspace(-0.42, 0.42, 20), np.r_[np.linspace(-300, 300, 19), 0.0]),
    (np.linspace(-0.3, 0.3, 20), np.linspace(-300, 300, 20)),
    (np.linspace(-0.42, 0.42, 20), np.r_[np.linspace(-300, 300, 19), np.nan]),
])
def test_bad_transfer_fails(inputs, codes):
    print("lut: a short, non-monotonic, narrow or non-finite transfer fails")
    with pytest.raises(MeasurementError):
        lut.train(inputs, codes, 0.4)


def test_short_table_fails():
    print("lut: a table that is not 64 entries long fails")
    with pytest.raises(MeasurementError):
        lut.apply((np.arange(10.0), np.arange(10.0)), [1.0])
