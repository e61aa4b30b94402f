# Linearity correction table

import numpy as np

from .waveform import MeasurementError

ENTRIES = 64


def train(inputs, codes, full_scale, entries=ENTRIES):
    """A table of corrected codes at entries evenly spaced raw codes, from a DC transfer.

    The corrected code is the input on the straight line through the transfer's codes at
    -full_scale and +full_scale, so the table keeps the converter's gain and offset and removes only
    its bow."""
    inputs = np.asarray(inputs, dtype=float)
    codes = np.asarray(codes, dtype=float)
    if inputs.size < 4 or inputs.shape != codes.shape:
        raise MeasurementError("the table needs a DC transfer of at least four points")
    if not (np.all(np.isfinite(inputs)) and np.all(np.isfinite(codes))):
        raise MeasurementError("the DC transfer holds a value that is not finite")
    order = np.argsort(inputs)
    inputs, codes = inputs[order], codes[order]
    if not np.all(np.diff(codes) > 0):
        raise MeasurementError("the DC transfer is not monotonic, so it cannot be inverted")
    if inputs[0] > -full_scale or inputs[-1] < full_scale:
        raise MeasurementError("the DC transfer does not cover full scale")

    # Line through the codes at full scale
    low, high = np.interp([-full_scale, full_scale], inputs, codes)
    gain = (high - low) / (2.0 * full_scale)
    offset = (high + low) / 2.0

    # Invert the transfer at evenly spaced raw codes across its range
    raw = np.linspace(codes[0], codes[-1], entries)
    corrected = offset + gain * np.interp(raw, codes, inputs)
    return raw, corrected


def apply(table, codes):
    """Corrected codes by linear interpolation in the table, and along its end segments beyond it."""
    raw, corrected = (np.asarray(part, dtype=float) for part in table)
    codes = np.asarray(codes, dtype=float)
    if raw.size != ENTRIES or corrected.size != ENTRIES:
        raise MeasurementError(f"the table must hold {ENTRIES} entries")
    result = np.interp(codes, raw, corrected)
    below, above = codes < raw[0], codes > raw[-1]
    result[below] = corrected[0] + (codes[below] - raw[0]) * (corrected[1] - corrected[0]) / (raw[1] - raw[0])
    result[above] = corrected[-1] + (codes[above] - raw[-1]) * (corrected[-1] - corrected[-2]) / (raw[-1] - raw[-2])
    return result


def write(path, table, header):
    raw, corrected = table
    lines = [f"# {line}" for line in header] + ["# raw_code corrected_code"]
    lines += [f"{a:.4f} {b:.4f}" for a, b in zip(raw, corrected)]
    path.write_text("\n".join(lines) + "\n")
