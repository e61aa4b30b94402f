# Tests of the transfer measurement

import numpy as np
import pytest

from measurement.transfer import endpoint_inl, offset_share, span
from measurement.waveform import MeasurementError

INPUTS = np.linspace(-0.4, 0.4, 17)


def test_straight_line_has_no_inl():
    assert endpoint_inl(INPUTS, 900e6 * INPUTS + 5e6) == pytest.approx(0.0, abs=1e-9)


def test_cubic_inl_matches_its_closed_form():
    print("INL: v + 0.1 v^3/0.16 over +/-0.4 V")
    values = INPUTS + 0.1 * INPUTS**3 / 0.16
    # end-point line through +/-0.44; the cubic's largest departure is at v = 0.4/sqrt(3)
    peak = 0.4 / np.sqrt(3)
    expected = abs(peak + 0.1 * peak**3 / 0.16 - peak * 0.44 / 0.4) / 0.88 * 100
    assert endpoint_inl(INPUTS, values) == pytest.approx(expected, rel=0.02)
    assert endpoint_inl(INPUTS[::-1], values[::-1]) == pytest.approx(expected, rel=0.02)


def test_span_takes_the_smaller_side_in_either_order():
    values = np.array([-350e6, 0.0, 400e6])
    inputs = np.array([-0.4, 0.0, 0.4])
    assert span(inputs, values) == pytest.approx(350e6)
    assert span(inputs, -values[::-1]) == pytest.approx(350e6)
    assert span(inputs[::-1], values[::-1]) == pytest.approx(350e6)


def test_offset_keeps_its_sign():
    print("offset: 8 MHz at 0 V against 400 MHz from 0 V to +0.4 V is 1% of full scale")
    inputs = np.array([0.4, 0.0])
    assert offset_share(inputs, np.array([408e6, 8e6])) == pytest.approx(1.0)
    assert offset_share(inputs, np.array([392e6, -8e6])) == pytest.approx(-1.0)
    assert offset_share(np.array([-0.4, 0.0, 0.4]), np.array([-392e6, 8e6, 408e6])) == pytest.approx(1.0)


def test_offset_needs_zero_and_a_top_input():
    with pytest.raises(MeasurementError):
        offset_share(np.array([0.1, 0.4]), np.array([0.0, 1.0]))
    with pytest.raises(MeasurementError):
        offset_share(np.array([-0.4, 0.0]), np.array([-1.0, 0.0]))


def test_flat_or_short_transfer_fails():
    with pytest.raises(MeasurementError):
        endpoint_inl(INPUTS, np.zeros(17))
    with pytest.raises(MeasurementError):
        endpoint_inl(INPUTS[:2], INPUTS[:2])
