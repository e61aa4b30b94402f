# ring_alone measurement

import numpy as np

from . import phase, report
from .rawfile import transient
from .waveform import MeasurementError, crossings

SETTLE = 20e-9


def measure(folder):
    plot = transient(folder / "ring_alone.raw")
    release = crossings(plot.time, plot["v(en)"], float(np.max(plot["v(vdda)"])) / 2, "rise")
    if release.size != 1:
        raise MeasurementError(f"expected one release edge, found {release.size}")
    start, end = release[0] + SETTLE, plot.time[-1]

    figures = {}
    worst = 0.0
    for vco in ("p", "n"):
        # cross each ring node at half its own settled supply
        settled = plot.time >= start
        supply = float(np.mean(plot[f"v(vr{vco})"][settled]))
        if supply <= 0.1:
            raise MeasurementError(f"the ring supply of VCO {vco.upper()} never rose")
        taps = {name: plot[f"v({name[0]}{vco}{name[1]})"] for name in phase.COMB}
        times, positions = phase.comb_edges(plot.time, taps, supply / 2)
        chosen = phase.settled(times, positions, start, end)
        errors = phase.step_errors(*chosen)
        worst = max(worst, float(np.max(np.abs(errors))) * 100)
        figures[f"freq_{vco}_mhz"] = phase.frequency(*chosen) / 1e6
        figures[f"ring_supply_{vco}_v"] = supply
    return {"step_error_pct": worst, **figures}


if __name__ == "__main__":
    report.main(measure)
