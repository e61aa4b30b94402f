# powerdown measurement

import numpy as np

from . import report
from .rawfile import transient
from .waveform import MeasurementError, average

FLOAT_LIMIT = 0.01
RAIL_LIMIT = 0.1
BRIDGE_INPUTS = [f"q{index}" for index in range(20)] + [f"c{index}" for index in range(8)] + ["clk_logic", "enable_logic"]
PORTS = ["vinp", "vinn", "ibias", "clk", "enable"] + BRIDGE_INPUTS
SETTLED = 20e-9
DEVICE = "i(@n.xlow.xvcos.xgm.{device}.nsg13_lv_{kind}mos[ids])"
CUTS = {"pin_switch": ("xswitch_bias", "p"), "pair_cut_p": ("xswitch_pair_p", "n"), "pair_cut_n": ("xswitch_pair_n", "n"),
        "cascode_cut_p": ("xcascode_p", "n"), "cascode_cut_n": ("xcascode_n", "n"),
        "tail_p": ("xtail_p", "p"), "tail_n": ("xtail_n", "p"), "sink_p": ("xsink_p", "n"), "sink_n": ("xsink_n", "n"),
        "out_p": ("xout_p", "p"), "out_n": ("xout_n", "p"), "tail_reference": ("xtail_reference", "p")}


def node_pairs(plot):
    """(name, level started at vss, level started at vdda) at the last point, each against its own vss."""
    reference = plot["v(hvss)"][-1]
    pairs = []
    for name in plot.vectors:
        # skip the thermal nodes of the kit's resistors, which hold a temperature rise
        if name.startswith("v(xlow.") and not name.endswith(".dt)"):
            inner = name[len("v(xlow."):-1]
            partner = f"v(xhigh.{inner})"
            if partner not in plot:
                raise MeasurementError(f"node {inner} of the copy started at vss has no partner")
            pairs.append((inner, plot[name][-1], plot[partner][-1] - reference))
    for name in PORTS:
        pairs.append((name, plot[f"v({name})"][-1], plot[f"v(h{name})"][-1] - reference))
    if len(pairs) <= len(PORTS):
        raise MeasurementError("the run saved no inner node of either copy")
    return pairs


def measure(folder):
    plot = transient(folder / "powerdown.raw")
    vdd = float(plot["v(vdda)"][-1])
    pairs = node_pairs(plot)
    floating = [name for name, low, high in pairs if abs(low - high) > FLOAT_LIMIT]
    off_rail = [name for name, low, high in pairs if name in BRIDGE_INPUTS
                for level in (low, high) if min(abs(level), abs(level - vdd)) > RAIL_LIMIT]

    # currents once settled, in the copy started at vss
    start, end = plot.time[-1] - SETTLED, plot.time[-1]
    analog = average(plot.time, -plot["i(vsa)"], start, end)
    bias = average(plot.time, plot["i(vib)"], start, end)
    logic = average(plot.time, -plot["i(vsd)"], start, end)

    # leakage of each transconductor branch and cut
    branches = {f"leak_{name}_na": abs(average(plot.time, plot[DEVICE.format(device=device, kind=kind)], start, end)) * 1e9
                for name, (device, kind) in CUTS.items()}

    figures = {
        "idd_ua": (analog + bias) * 1e6,
        "vdda_pin_ua": analog * 1e6,
        "ibias_pin_ua": bias * 1e6,
        "logic_leak_ua": logic * 1e6,
        "floating_nodes": len(floating),
        "bridge_inputs_off_rail": len(off_rail),
        "nodes_compared": len(pairs),
        **branches,
    }
    for name in floating[:20]:
        print(f"floating: {name}")
    return figures


if __name__ == "__main__":
    report.main(measure)
