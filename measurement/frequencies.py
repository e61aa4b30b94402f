# Differential frequency per input step

import numpy as np

from . import phase
from .waveform import MeasurementError, crossings, plateaus

SETTLE = 6e-9
WAKE = 25e-9
SHORTEST = 12e-9


def release_time(plot):
    level = float(np.max(plot["v(vdda)"])) / 2
    release = crossings(plot.time, plot["v(enable)"], level, "rise")
    if release.size != 1:
        raise MeasurementError(f"expected one enable edge, found {release.size}")
    return release[0]


def settled_plateaus(plot, settle=SETTLE, wake=WAKE, shortest=SHORTEST):
    """(start, end, volts) of every DC input plateau, from where the circuit has settled on it.

    A plateau is read from settle after its start, and no earlier than wake after the release."""
    release = release_time(plot)
    steps = plateaus(plot.time, plot["v(srcp)"] - plot["v(srcn)"], 1e-4, shortest)
    if not steps:
        raise MeasurementError("no DC input plateau in the run")
    return [(max(start + settle, release + wake), end, volts) for start, end, volts in steps]


def differential(plot, **timing):
    """(volts, fP - fN in Hz) for every input plateau after the release; timing as for settled_plateaus."""
    level = float(np.max(plot["v(vdda)"])) / 2
    edges = {}
    for vco in ("p", "n"):
        taps = {name: plot[f"v(d{vco}_{name})"] for name in phase.COMB}
        edges[vco] = phase.comb_edges(plot.time, taps, level)

    inputs, values = [], []
    for start, end, volts in settled_plateaus(plot, **timing):
        frequency = {vco: phase.frequency(*phase.settled(*edges[vco], start, end)) for vco in edges}
        inputs.append(volts)
        values.append(frequency["p"] - frequency["n"])
    return np.array(inputs), np.array(values)
