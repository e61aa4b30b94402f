# transfer measurement

import numpy as np

from . import report
from .frequencies import differential, settled_plateaus
from .rawfile import transient
from .transfer import endpoint_inl, span
from .waveform import MeasurementError, average

INPUTS = 17
TAIL = "i(@n.xvcos.xgm.xout_{vco}.nsg13_lv_pmos[ids])"


def tails(plot):
    """Both tail currents and the output devices' Vsd, averaged on each settled input plateau."""
    found = []
    for start, end, volts in settled_plateaus(plot):
        currents = {vco: abs(average(plot.time, plot[TAIL.format(vco=vco)], start, end)) for vco in ("p", "n")}
        vsd = {vco: average(plot.time, plot["v(vdda)"] - plot[f"v(xvcos.itail_{vco})"], start, end) for vco in ("p", "n")}
        found.append((volts, currents, vsd))
    return found


def measure(folder):
    plot = transient(folder / "transfer.raw")
    inputs, values = differential(plot)
    if inputs.size != INPUTS:
        raise MeasurementError(f"expected {INPUTS} DC inputs, found {inputs.size}")
    figures = {
        "inl_pct": endpoint_inl(inputs, values),
        "span_mhz": span(inputs, values) / 1e6,
        "fd_top_mhz": float(values[np.argmax(inputs)]) / 1e6,
        "fd_bottom_mhz": float(values[np.argmin(inputs)]) / 1e6,
    }

    # tail currents at both ends and the middle
    levels = tails(plot)
    figures["output_vsd_min_v"] = min(min(vsd.values()) for _, _, vsd in levels)
    for target, label in ((-0.4, "m04"), (0.0, "0"), (0.4, "p04")):
        match = [currents for volts, currents, _ in levels if abs(volts - target) < 1e-3]
        if len(match) != 1:
            raise MeasurementError(f"no settled plateau at {target:+.1f} V for the tail currents")
        for vco, current in match[0].items():
            figures[f"tail_{vco}_{label}_ua"] = current * 1e6
    return figures


if __name__ == "__main__":
    report.main(measure)
