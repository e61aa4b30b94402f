# adc_edge measurement

from . import phase, report, windows
from .waveform import MeasurementError, crossings


def measure(folder):
    run = windows.Run(folder, "adc_edge.raw")
    release = crossings(run.plot.time, run.plot["v(enable)"], run.level, "rise")
    if release.size != 1:
        raise MeasurementError(f"expected one enable edge, found {release.size}")
    if not run.rows:
        raise MeasurementError("the logic reported no window")
    row = run.rows[0]
    if row["code"] is None:
        raise MeasurementError("the first window's code is unknown")
    opened, closed = windows.window_bounds(run.rises, row["time_ps"] * 1e-12)

    figures = {
        "code_error_lsb": float(run.errors[0]),
        "decoder_disagreements": windows.disagreements(run.rows[:1]),
        "decoder_pairs_compared": windows.compared(run.rows[:1]),
        "unknown_cycles": windows.unknown_cycles(folder / "ctrl_unknown.log"),
        "code": row["code"],
        "first_window_ns": (opened - release[0]) * 1e9,
    }
    for vco in ("p", "n"):
        figures[f"open_{vco}"] = row[f"p_open_{vco}"]
        figures[f"close_{vco}"] = row[f"p_close_{vco}"]
        figures[f"steps_a_{vco}"] = row[f"steps_a_{vco}"]
        figures[f"steps_b_{vco}"] = row[f"steps_b_{vco}"]
        figures[f"advance_{vco}"] = phase.advance(*run.edges[vco], opened, closed)
    return figures


if __name__ == "__main__":
    report.main(measure)
