# adc_wake measurement

import numpy as np

from . import report, windows
from .waveform import MeasurementError, average, crossings

WINDOWS = 2
GM = "i(@n.xtop.xcore.xgm.{device}.nsg13_lv_{kind}mos[ids])"
BRANCHES = {"reference": ("xreference_sink", "n"), "tail_line": ("xline_sink", "n"),
            "tail_p": ("xtail_p", "p"), "tail_n": ("xtail_n", "p"), "sink_p": ("xsink_p", "n"), "sink_n": ("xsink_n", "n"),
            "mirror_p": ("xdiode_p", "p"), "mirror_n": ("xdiode_n", "p"), "out_p": ("xout_p", "p"), "out_n": ("xout_n", "p")}


def measure(folder):
    run = windows.Run(folder, "adc_wake.raw")
    plot, rows, level, rises, errors = run.plot, run.rows, run.level, run.rises, run.errors
    release = crossings(plot.time, plot["v(enable)"], level, "rise")
    if release.size != 1:
        raise MeasurementError(f"expected one enable edge, found {release.size}")
    if len(rows) < WINDOWS:
        raise MeasurementError(f"the logic reported {len(rows)} windows, not {WINDOWS}")
    codes = [row["code"] for row in rows]
    if None in codes:
        raise MeasurementError("a window's code is unknown")

    # window bounds
    first_open, first_close = windows.window_bounds(rises, rows[0]["time_ps"] * 1e-12)
    _, last_close = windows.window_bounds(rises, rows[-1]["time_ps"] * 1e-12)

    # first window against the settled one
    settled = codes[-1]
    if settled <= 0:
        raise MeasurementError(f"settled code {settled} at full-scale positive input is not positive")
    full_scale = 2 * settled

    # gate-to-sample skew
    gate = plot[f"v({windows.CORE}gate)"]
    gate_edges = np.sort(np.concatenate([crossings(plot.time, gate, level, edge) for edge in ("rise", "fall")]))
    skew = windows.skew(rises, gate_edges)

    # power while converting
    start, end = first_close, last_close
    vdda = average(plot.time, -plot["v(vdda)"] * plot["i(vsa)"], start, end)
    bias = average(plot.time, plot["v(vdda)"] * plot["i(vib)"], start, end)
    kit = average(plot.time, -plot["v(vddd)"] * plot["i(vsd)"], start, end)
    branches = {f"gm_{name}_ua": abs(average(plot.time, plot[GM.format(device=device, kind=kind)], start, end)) * 1e6
                for name, (device, kind) in BRANCHES.items()}

    return {
        "first_error_pct": abs(codes[0] - settled) / full_scale * 100,
        "code_error_lsb": float(np.max(errors)),
        "decoder_disagreements": windows.disagreements(rows),
        "skew_ps": skew * 1e12,
        "analog_power_mw": (vdda + bias) * 1e3,
        "kit_cell_power_mw": kit * 1e3,
        "first_window_ns": (first_open - release[0]) * 1e9,
        "first_code": codes[0],
        "settled_code": settled,
        "unknown_cycles": windows.unknown_cycles(folder / "ctrl_unknown.log"),
        **branches,
    }


if __name__ == "__main__":
    report.main(measure)
