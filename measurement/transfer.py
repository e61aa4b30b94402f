# Differential transfer

import numpy as np

from .waveform import MeasurementError


def endpoint_inl(inputs, values):
    """Worst distance from the end-point line, as a share of the end-to-end change, in percent."""
    inputs = np.asarray(inputs, dtype=float)
    values = np.asarray(values, dtype=float)
    if inputs.size < 3 or inputs.shape != values.shape:
        raise MeasurementError("INL needs at least three points with one value each")
    order = np.argsort(inputs)
    inputs, values = inputs[order], values[order]
    scale = values[-1] - values[0]
    if scale == 0:
        raise MeasurementError("the transfer has no end-to-end change")
    line = values[0] + (inputs - inputs[0]) * scale / (inputs[-1] - inputs[0])
    return float(np.max(np.abs(values - line)) / abs(scale) * 100.0)


def span(inputs, values):
    """The smaller of the differential value at the top input and minus it at the bottom input."""
    inputs = np.asarray(inputs, dtype=float)
    values = np.asarray(values, dtype=float)
    order = np.argsort(inputs)
    return float(min(values[order][-1], -values[order][0]))


def offset_share(inputs, values):
    """Value at zero input as a share of full scale, in percent.

    Full scale is twice the change from zero to the top input, the end-to-end change of an odd transfer."""
    inputs = np.asarray(inputs, dtype=float)
    values = np.asarray(values, dtype=float)
    zero = np.nonzero(np.isclose(inputs, 0.0, atol=1e-3))[0]
    if zero.size != 1:
        raise MeasurementError("offset needs exactly one input at 0 V")
    top = int(np.argmax(inputs))
    if inputs[top] <= 0.0:
        raise MeasurementError("offset needs an input above 0 V")
    scale = 2.0 * (values[top] - values[zero[0]])
    if scale == 0:
        raise MeasurementError("the transfer has no change from zero to the top input")
    return float(values[zero[0]] / scale * 100.0)
