# ring measurement

import sys

import numpy as np

from . import phase, report
from .rawfile import transient
from .frequencies import release_time
from .waveform import MeasurementError, plateaus

SETTLE = 20e-9
VCOS = ("p", "n")


def taps(plot, vco):
    return {name: plot[f"v(xcore.d{vco}_{name})"] for name in phase.COMB}


def partner(name):
    """The node of the other ring in the same stage: a3 for b3, b3 for a3."""
    return {"a": "b", "b": "a"}[name[0]] + name[1:]


def crossings(plot, vco):
    """Each comb position's node minus its partner, which falls through zero where the node's fall is read."""
    node = lambda name: plot[f"v(xcore.xvcos.{name[0]}{vco}{name[1:]})"]
    return {name: node(name) - node(partner(name)) for name in phase.COMB}


def crossing_edges(plot, vco):
    """Comb edges read where each node falls through its partner, in time order with their positions."""
    return phase.comb_edges(plot.time, crossings(plot, vco), 0.0)


def input_steps(plot):
    """DC input plateaus of the bench source, as (start, end, volts)."""
    differential = plot["v(srcp)"] - plot["v(srcn)"]
    return plateaus(plot.time, differential, 1e-4, 30e-9)


def lock_or_end(times, positions, release, end, period, vco):
    """The lock time, or the end of the input when the rings never run in order with even steps.

    A VCO whose steps stay uneven to the end has not locked by then, so its lock time is at
    least the whole run after the release: that bound is given, and the step figures still are."""
    try:
        return phase.lock_time(times, positions, release, end, period)
    except MeasurementError as error:
        print(f"VCO {vco.upper()}: {error} by {end * 1e9:.1f} ns; lock_ns is the run after the release, "
              "a lower bound", file=sys.stderr)
        return end


def measure(folder):
    plot = transient(folder / "ring.raw")
    level = float(np.max(plot["v(vdda)"])) / 2
    release = release_time(plot)
    steps = input_steps(plot)
    if len(steps) != 1:
        raise MeasurementError(f"expected one DC input, found {len(steps)}")
    start, end, volts = steps[0]
    label = report.volts_label(volts)

    figures = {}
    worst_step = 0.0
    worst_lock = 0.0
    worst_delay = 0.0
    worst_crossing = 0.0
    for vco in VCOS:
        times, positions = phase.comb_edges(plot.time, taps(plot, vco), level)

        # steps once settled
        chosen = phase.settled(times, positions, max(start, release) + SETTLE, end)
        errors = phase.step_errors(*chosen)
        step = float(np.max(np.abs(errors))) * 100
        worst_step = max(worst_step, step)
        figures[f"step_error_{vco}_pct"] = step
        figures[f"freq_{vco}_{label}_mhz"] = phase.frequency(*chosen) / 1e6

        # steps at the ring crossings, ahead of the buffers
        ring_times, ring_positions = crossing_edges(plot, vco)
        ring_chosen = phase.settled(ring_times, ring_positions, max(start, release) + SETTLE, end)
        crossing = float(np.max(np.abs(phase.step_errors(*ring_chosen)))) * 100
        worst_crossing = max(worst_crossing, crossing)
        figures[f"crossing_step_error_{vco}_pct"] = crossing

        # start-up
        locked = lock_or_end(times, positions, release, end, phase.period(*chosen), vco)
        worst_lock = max(worst_lock, (locked - release) * 1e9)
        share = phase.first_a_to_b(times, positions, release)
        worst_delay = max(worst_delay, abs(share - 0.5) * phase.STEPS)

        # ring supply at the end of the run
        figures[f"ring_supply_{vco}_v"] = float(plot[f"v(xcore.xvcos.vr{vco})"][-1])

    return {"step_error_pct": worst_step, "crossing_step_error_pct": worst_crossing, "lock_ns": worst_lock, "ab_first_delay_error_steps": worst_delay, **figures}


if __name__ == "__main__":
    report.main(measure)
