# Power-down after counting: supply current and the dividers' power-down state

import numpy as np

from . import report
from .rawfile import transient
from .waveform import MeasurementError, average, crossings

# Each divider's q is the core's output c0 to c7, in this order
DIVIDERS = [f"{vco}_{tap}" for vco in ("p", "n") for tap in ("a0", "a2", "b0", "b2")]

# Power-down level of each divider node: x high, y low, s high, q low
LEVELS = {"x": 1, "y": 0, "s": 1, "q": 0}
LEVEL_LIMIT = 0.1
READ_FROM = 100e-9
READ_TO = 140e-9


def node(plot, divider, name):
    """The waveform of one divider node."""
    if name == "q":
        return plot[f"v(c{DIVIDERS.index(divider)})"]
    return plot[f"v(xcore.xcount_{divider}.{name})"]


def divider_states(plot, at):
    """{divider: {node: volts}} at time at."""
    return {divider: {name: float(np.interp(at, plot.time, node(plot, divider, name))) for name in LEVELS}
            for divider in DIVIDERS}


def measure(folder):
    plot = transient(folder / "powerdown_counted.raw")
    vdd = float(plot["v(vdda)"][-1])
    falls = crossings(plot.time, plot["v(enable)"], vdd / 2, "fall")
    if len(falls) != 1:
        raise MeasurementError(f"enable fell {len(falls)} times, not once")
    fall = float(falls[0])
    start, end = fall + READ_FROM, fall + READ_TO
    if plot.time[-1] < end * (1 - 1e-9):
        raise MeasurementError(f"the run ends at {plot.time[-1] * 1e9:.1f} ns, before {end * 1e9:.1f} ns")

    # the dividers must have counted while the gate was open
    counted = [divider for divider in DIVIDERS
               if len(crossings(plot.time, node(plot, divider, "q"), vdd / 2, "rise")) >= 2]
    if len(counted) != len(DIVIDERS):
        raise MeasurementError(f"only {len(counted)} of {len(DIVIDERS)} dividers counted before power-down")

    held_high = [divider for divider, nodes in divider_states(plot, fall).items() if nodes["q"] > vdd / 2]
    astray = [f"{divider}.{name}" for divider, nodes in divider_states(plot, plot.time[-1]).items()
              for name, level in LEVELS.items() if abs(nodes[name] - level * vdd) > LEVEL_LIMIT]

    analog = average(plot.time, -plot["i(vsa)"], start, end)
    bias = average(plot.time, plot["i(vib)"], start, end)
    for name in astray:
        print(f"off its power-down level: {name}")
    return {
        "idd_ua": (analog + bias) * 1e6,
        "divider_nodes_astray": len(astray),
        "dividers_high_at_fall": len(held_high),
    }


if __name__ == "__main__":
    report.main(measure)
