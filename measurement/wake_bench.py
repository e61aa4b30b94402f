# adc_wake measurement

import os

import numpy as np

from . import logic_power, phase, report, windows
from .waveform import MeasurementError, average, crossings

STEADY = 40e-9
PERIOD = 200e-9
GM = "i(@n.xtop.xcore.xvcos.xgm.{device}.nsg13_lv_{kind}mos[ids])"
BRANCHES = {"reference": ("xreference_sink", "n"), "tail_line": ("xline_sink", "n"),
            "tail_p": ("xtail_p", "p"), "tail_n": ("xtail_n", "p"), "sink_p": ("xsink_p", "n"), "sink_n": ("xsink_n", "n"),
            "mirror_p": ("xdiode_p", "p"), "mirror_n": ("xdiode_n", "p"), "out_p": ("xout_p", "p"), "out_n": ("xout_n", "p")}


def steady_code(edges, end, gate_length):
    """Code of a gate of gate_length at the rates of both VCOs over the STEADY span before end."""
    rates = {vco: phase.advance(*edges[vco], end - STEADY, end) / STEADY for vco in ("p", "n")}
    return (rates["p"] - rates["n"]) * gate_length


def routed_logic_power(folder, start, end):
    """Power in mW of the routed tisel_ctrl over start..end s, on this run's own inputs."""
    process = os.environ.get("SIGNOFF_PROCESS")
    if not process:
        raise MeasurementError("SIGNOFF_PROCESS is not set, so the logic's corner is unknown")
    return logic_power.measure(folder, start, end, process)


def measure(folder, logic=None):
    run = windows.Run(folder, "adc_wake.raw")
    plot, rows, level, rises, errors = run.plot, run.rows[:1], run.level, run.rises, run.errors[:1]
    release = crossings(plot.time, plot["v(enable)"], level, "rise")
    if release.size != 1:
        raise MeasurementError(f"expected one enable edge, found {release.size}")
    if not rows:
        raise MeasurementError("the logic reported no window")
    code = rows[0]["code"]
    if code is None:
        raise MeasurementError("the first window's code is unknown")
    first_open, first_close = windows.window_bounds(rises, rows[0]["time_ps"] * 1e-12)
    if plot.time[-1] < first_open + PERIOD:
        raise MeasurementError(f"the run ends {(first_open + PERIOD - plot.time[-1]) * 1e9:.1f} ns before the first conversion period does")

    # settled code from the rates at the end of the gate
    # In two-window runs this matched the second window's tap advance within 0.04 steps at
    # every corner, so the bench stops after the first window.
    gate_length = first_close - first_open
    gate_steps = {vco: phase.advance(*run.edges[vco], first_open, first_close) for vco in ("p", "n")}
    settled = steady_code(run.edges, first_close, gate_length)
    if settled <= 0:
        raise MeasurementError(f"settled code {settled:.1f} at full-scale positive input is not positive")
    full_scale = 2 * settled
    earlier = steady_code(run.edges, first_close - STEADY, gate_length)

    # gate-to-sample skew
    gate = plot[f"v({windows.CORE}gate)"]
    gate_edges = np.sort(np.concatenate([crossings(plot.time, gate, level, edge) for edge in ("rise", "fall")]))
    skew = windows.skew(rises, gate_edges)

    # power over the first conversion period
    start, end = first_open, first_open + PERIOD
    vdda = average(plot.time, -plot["v(vdda)"] * plot["i(vsa)"], start, end)
    bias = average(plot.time, plot["v(vdda)"] * plot["i(vib)"], start, end)
    kit = average(plot.time, -plot["v(vddd)"] * plot["i(vsd)"], start, end)
    branches = {f"gm_{name}_ua": abs(average(plot.time, plot[GM.format(device=device, kind=kind)], start, end)) * 1e6
                for name, (device, kind) in BRANCHES.items()}

    # logic power on the routed netlist, same period
    analog = (vdda + bias) * 1e3
    kit_cells = kit * 1e3
    logic_mw = (logic or routed_logic_power)(folder, start, end)

    return {
        "first_error_pct": abs(code - settled) / full_scale * 100,
        "settle_drift_pct": abs(settled - earlier) / full_scale * 100,
        "code_error_lsb": float(np.max(errors)),
        "decoder_disagreements": windows.disagreements(rows),
        "decoder_pairs_compared": windows.compared(rows),
        "skew_ps": skew * 1e12,
        "analog_power_mw": analog,
        "kit_cell_power_mw": kit_cells,
        "logic_power_mw": logic_mw,
        "power_mw": analog + kit_cells + logic_mw,
        "first_window_ns": (first_open - release[0]) * 1e9,
        "first_code": code,
        "steps_p": gate_steps["p"],
        "steps_n": gate_steps["n"],
        "settled_code": settled,
        "unknown_cycles": windows.unknown_cycles(folder / "ctrl_unknown.log"),
        **branches,
    }


if __name__ == "__main__":
    report.main(measure)
