# Model parameters from block runs

import numpy as np

from . import phase, transfer
from .waveform import MeasurementError, crossings

VCM = 0.25
VCOS = ("p", "n")

# Fit grid of the composed transfer, on the 25 mV points between the 50 mV inputs of the comparison
FIT_INPUTS = np.arange(-0.4125, 0.4126, 0.025)


def grid(values, name):
    """The sorted distinct values of a swept vector, rounded to 0.1 mV."""
    values = np.round(np.asarray(values, dtype=float), 4)
    found = np.unique(values)
    if found.size < 4:
        raise MeasurementError(f"the {name} sweep holds fewer than four points")
    return found


def gm_table(differential, load, current):
    """Tail current of one output as a table [load, differential] from a nested DC sweep."""
    differential = np.asarray(differential, dtype=float)
    load = np.asarray(load, dtype=float)
    current = np.abs(np.asarray(current, dtype=float))
    if not differential.shape == load.shape == current.shape:
        raise MeasurementError("the DC sweep vectors differ in length")
    inputs, loads = grid(differential, "input"), grid(load, "load")
    if differential.size != inputs.size * loads.size:
        raise MeasurementError(f"the DC sweep holds {differential.size} points, not {inputs.size} x {loads.size}")
    table = np.full((loads.size, inputs.size), np.nan)
    table[np.searchsorted(loads, np.round(load, 4)), np.searchsorted(inputs, np.round(differential, 4))] = current
    if np.isnan(table).any() or not np.all(np.isfinite(table)):
        raise MeasurementError("the DC sweep leaves holes in the current table")
    return inputs, loads, table


def load_line(currents, volts):
    """Quadratic fit of the ring's tail voltage against its tail current."""
    currents = np.asarray(currents, dtype=float)
    volts = np.asarray(volts, dtype=float)
    if currents.size < 3 or currents.shape != volts.shape:
        raise MeasurementError("the load line needs at least three ring levels")
    return np.polynomial.Polynomial.fit(currents, volts, 2)


def operating_currents(inputs, loads, table, line, differential):
    """Tail current at each differential input where the transconductor's output meets the ring's load line."""
    found = []
    for volts in np.atleast_1d(differential):
        column = np.array([np.interp(volts, inputs, row) for row in table])
        # The output current falls as the load voltage rises, so the ring's voltage at that
        # current less the load voltage falls along the grid and has one root on it.
        mismatch = line(column) - loads
        if not (mismatch[0] > 0 > mismatch[-1]):
            raise MeasurementError(f"the ring's load line leaves the swept load range at {volts:+.4f} V")
        crossing = int(np.nonzero(mismatch < 0)[0][0])
        share = mismatch[crossing - 1] / (mismatch[crossing - 1] - mismatch[crossing])
        found.append(column[crossing - 1] + share * (column[crossing] - column[crossing - 1]))
    return np.array(found)


def ring_curve(currents, frequencies):
    """Cubic fit of a ring's frequency against its tail current."""
    currents = np.asarray(currents, dtype=float)
    frequencies = np.asarray(frequencies, dtype=float)
    if currents.size < 5 or currents.shape != frequencies.shape:
        raise MeasurementError("the ring curve needs at least five levels")
    if not np.all(np.diff(frequencies[np.argsort(currents)]) > 0):
        raise MeasurementError("the ring frequency does not rise with its tail current")
    return np.polynomial.Polynomial.fit(currents, frequencies, 3)


def within(values, low, high, label):
    values = np.asarray(values, dtype=float)
    if values.min() < low or values.max() > high:
        raise MeasurementError(f"{label} runs from {values.min() * 1e6:.2f} to {values.max() * 1e6:.2f} uA, "
                               f"outside the ring levels {low * 1e6:.2f} to {high * 1e6:.2f} uA")


def cubic(own_inputs, frequencies):
    """f0, k1, k2, k3 of a frequency cubic in the VCO's own input about the common mode."""
    own_inputs = np.asarray(own_inputs, dtype=float)
    frequencies = np.asarray(frequencies, dtype=float)
    if own_inputs.size < 5 or own_inputs.shape != frequencies.shape:
        raise MeasurementError("the cubic needs at least five points")
    coefficients = np.polynomial.polynomial.polyfit(own_inputs, frequencies, 3)
    return tuple(float(value) for value in coefficients)


def evaluate(coefficients, own_inputs):
    return np.polynomial.polynomial.polyval(np.asarray(own_inputs, dtype=float), coefficients)


def own_input(vco, differential):
    """A VCO's own input about the common mode: half the differential input, minus for N."""
    sign = {"p": 0.5, "n": -0.5}[vco]
    return sign * np.asarray(differential, dtype=float)


def differential_frequency(parameters, differential):
    """fP - fN of the model's cubics at the differential inputs."""
    return (evaluate([parameters[f"{key}_p"] for key in ("f0", "k1", "k2", "k3")], own_input("p", differential))
            - evaluate([parameters[f"{key}_n"] for key in ("f0", "k1", "k2", "k3")], own_input("n", differential)))


def step_fractions(times, positions):
    """Share of the period taken by the step from each comb position to the next."""
    errors = phase.step_errors(times, positions)
    fractions = (1.0 + errors) / phase.STEPS
    return fractions / fractions.sum()


def rise_skew(time, taps, level, times, positions):
    """Mean delay of each tap's rise after the fall of its partner five comb positions on, over settled edges.

    A tap buffer of A_k and that of B_k compare the same two ring nodes, so a tap rises where
    its partner falls, plus the difference of the buffer's rise and fall delays."""
    period = phase.period(times, positions)
    start, end = times[0], times[-1]
    skews = []
    for position, name in enumerate(phase.COMB):
        partner = crossings(time, taps[phase.COMB[(position + 5) % phase.STEPS]], level, "fall")
        rises = crossings(time, taps[name], level, "rise")
        if partner.size == 0:
            continue
        for rise in rises[(rises >= start) & (rises <= end)]:
            nearest = partner[np.argmin(np.abs(partner - rise))]
            if abs(rise - nearest) < period / 2:
                skews.append(rise - nearest)
    if len(skews) < phase.STEPS:
        raise MeasurementError("too few rising edges lie near their partners' settled falls")
    return float(np.mean(skews))


def match_error_pct(inputs, transistors, model):
    """Worst model-to-transistor difference of the differential frequency, as a share of the transistors' span."""
    inputs = np.asarray(inputs, dtype=float)
    transistors = np.asarray(transistors, dtype=float)
    model = np.asarray(model, dtype=float)
    if inputs.size < 3 or not inputs.shape == transistors.shape == model.shape:
        raise MeasurementError("the comparison needs one transistor and one model value at each of three inputs or more")
    scale = transfer.span(inputs, transistors)
    if scale <= 0:
        raise MeasurementError("the transistors' transfer has no span")
    return float(np.max(np.abs(model - transistors)) / scale * 100.0)


KEYS = (["vcm"] + [f"{key}_{vco}" for vco in VCOS for key in ("f0", "k1", "k2", "k3")]
        + ["skew_p", "skew_n", "phase0_p", "phase0_n", "start_delay", "sample_delay", "gate_delay",
           "latch_delay", "divider_delay"]
        + [f"step_{vco}_{index}" for vco in VCOS for index in range(phase.STEPS)])


def write_parameters(path, parameters, header):
    """Write a model parameter file: comment lines, then one 'key value' line for every key."""
    missing = [key for key in KEYS if key not in parameters]
    if missing:
        raise MeasurementError(f"parameters missing: {', '.join(missing)}")
    lines = [f"# {line}" for line in header]
    lines += [f"{key} {parameters[key]:.9g}" for key in KEYS]
    path.write_text("\n".join(lines) + "\n")


def read_parameters(path):
    """The keys of a model parameter file; an unknown, repeated or missing key or a garbled line fails."""
    try:
        text = path.read_text()
    except OSError as error:
        raise MeasurementError(f"cannot read {path}: {error.strerror}") from None
    found = {}
    for number, line in enumerate(text.splitlines(), 1):
        words = line.split("#", 1)[0].split()
        if not words:
            continue
        if len(words) != 2 or words[0] not in KEYS or words[0] in found:
            raise MeasurementError(f"{path} line {number} is not a new known 'key value': {line!r}")
        try:
            found[words[0]] = float(words[1])
        except ValueError:
            raise MeasurementError(f"{path} line {number} holds no number: {line!r}") from None
    missing = [key for key in KEYS if key not in found]
    if missing:
        raise MeasurementError(f"{path} has no {', '.join(missing)}")
    return found
