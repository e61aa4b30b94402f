# adc_restart measurement

import numpy as np

from . import report, windows
from .waveform import MeasurementError, crossings

START = 1e-9


def measure(folder):
    run = windows.Run(folder, "adc_restart.raw")
    enable = run.plot["v(enable)"]
    # The zero-state start can leave enable near mid-rail for the first few ps, so edges
    # before START are not counted.
    rises = crossings(run.plot.time, enable, run.level, "rise")
    falls = crossings(run.plot.time, enable, run.level, "fall")
    rises, falls = rises[rises > START], falls[falls > START]
    if rises.size != 2 or falls.size != 1:
        raise MeasurementError(f"expected enable to rise, drop once and rise again, found {rises.size} rises and {falls.size} falls")
    dropped, restarted = falls[0], rises[1]

    # the windows after the restart
    after = []
    for row, error in zip(run.rows, run.errors):
        opened, _ = windows.window_bounds(run.rises, row["time_ps"] * 1e-12)
        if opened < dropped < row["time_ps"] * 1e-12:
            raise MeasurementError(f"a window reported at {row['time_ps']} ps spans the enable drop")
        if opened > restarted:
            after.append((row, error, opened))
    if not after:
        raise MeasurementError("no complete window after the restart")
    row, error, opened = after[0]
    if row["code"] is None:
        raise MeasurementError("the first window after the restart has an unknown code")

    return {
        "code_error_lsb": float(error),
        "unknown_cycles": windows.unknown_cycles(folder / "ctrl_unknown.log"),
        "code": row["code"],
        "first_window_ns": (opened - restarted) * 1e9,
        "windows_before_drop": int(np.sum([row["time_ps"] * 1e-12 < dropped for row in run.rows])),
    }


if __name__ == "__main__":
    report.main(measure)
