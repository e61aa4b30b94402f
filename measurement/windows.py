# Conversion windows against the taps

import numpy as np

from . import phase
from .rawfile import transient
from .waveform import MeasurementError, crossings

CORE = "xtop.xcore."
FIELDS = ("time_ps", "code",
          "p_open_p", "p_close_p", "p_open_n", "p_close_n",
          "steps_a_p", "clear_a_p", "steps_b_p", "clear_b_p", "steps_p",
          "steps_a_n", "clear_a_n", "steps_b_n", "clear_b_n", "steps_n")
WINDOW = 180e-9


def read_log(path):
    """Rows of the logic's window log as dicts; unknown values become None."""
    try:
        lines = path.read_text().splitlines()
    except OSError as error:
        raise MeasurementError(f"cannot read {path}: {error.strerror}") from None
    lines = [line for line in lines if line.strip()]
    if not lines:
        raise MeasurementError(f"{path} is empty")
    header = lines[0].split()
    missing = [name for name in FIELDS if name not in header]
    if missing:
        raise MeasurementError(f"{path} lacks the columns {', '.join(missing)}")
    rows = []
    for number, line in enumerate(lines[1:], start=2):
        words = line.split()
        if len(words) != len(header):
            raise MeasurementError(f"{path} line {number} has {len(words)} fields, not {len(header)}")
        row = {}
        for name, word in zip(header, words):
            try:
                row[name] = int(word)
            except ValueError:
                if set(word.lower()) <= set("xz"):
                    row[name] = None
                else:
                    raise MeasurementError(f"{path} line {number}: garbled {name} {word!r}") from None
        if row["time_ps"] is None:
            raise MeasurementError(f"{path} line {number} has no time")
        rows.append(row)
    return rows


def sample_rises(plot, node, level):
    return crossings(plot.time, plot[node], level, "rise")


def window_bounds(rises, logged):
    """Open and close times of the window reported at logged: the last two sample rises 5 ns before it."""
    earlier = rises[rises < logged - 5e-9]
    if earlier.size < 2:
        raise MeasurementError(f"no complete window before the log entry at {logged * 1e9:.1f} ns")
    opened, closed = earlier[-2], earlier[-1]
    if abs(closed - opened - WINDOW) > 2e-9:
        raise MeasurementError(f"window before {logged * 1e9:.1f} ns lasts {(closed - opened) * 1e9:.2f} ns, not 180 ns")
    return opened, closed


def code_errors(rows, rises, edges):
    """Largest |decoded steps - tap phase advance| of each window, over both VCOs."""
    worst = []
    for row in rows:
        opened, closed = window_bounds(rises, row["time_ps"] * 1e-12)
        error = 0.0
        for vco in ("p", "n"):
            decoded = row[f"steps_{vco}"]
            if decoded is None:
                raise MeasurementError(f"window at {row['time_ps']} ps has unknown steps for VCO {vco.upper()}")
            error = max(error, abs(decoded - phase.advance(*edges[vco], opened, closed)))
        worst.append(error)
    return np.array(worst)


def both_clear(row, vco):
    return row[f"clear_a_{vco}"] == 1 and row[f"clear_b_{vco}"] == 1


def disagreements(rows):
    """Windows in which a VCO has both decoders clear and they give different steps."""
    count = 0
    for row in rows:
        for vco in ("p", "n"):
            if both_clear(row, vco) and row[f"steps_a_{vco}"] != row[f"steps_b_{vco}"]:
                count += 1
                break
    return count


def compared(rows):
    """Window and VCO pairs in which both decoders were clear, so their steps could be compared."""
    return sum(1 for row in rows for vco in ("p", "n") if both_clear(row, vco))


def unknown_cycles(path):
    """Clock cycles in which the logic's code or valid was unknown, one line each in its log."""
    try:
        lines = path.read_text().splitlines()
    except OSError as error:
        raise MeasurementError(f"cannot read {path}: {error.strerror}") from None
    if not lines or lines[0].split() != ["time_ps"]:
        raise MeasurementError(f"{path} lacks its header line")
    for number, line in enumerate(lines[1:], start=2):
        if not line.strip().isdigit():
            raise MeasurementError(f"{path} line {number} is garbled: {line!r}")
    return len(lines) - 1


def skew(rises, gate_edges, reach=2e-9):
    """Worst distance from a sample rise to the nearest count-gate edge."""
    if gate_edges.size == 0:
        raise MeasurementError("the count gate never changes")
    worst = 0.0
    for moment in rises:
        nearest = np.min(np.abs(gate_edges - moment))
        if nearest > reach:
            raise MeasurementError(f"no count-gate edge within {reach * 1e9:.0f} ns of the sample rise at {moment * 1e9:.2f} ns")
        worst = max(worst, nearest)
    return worst


def tap_edges(plot, prefix, level):
    """Comb edges of both VCOs at the latch inputs."""
    edges = {}
    for vco in ("p", "n"):
        taps = {name: plot[f"v({prefix}d{vco}_{name})"] for name in phase.COMB}
        edges[vco] = phase.comb_edges(plot.time, taps, level)
    return edges


class Run:
    """A whole-IP run: its raw file, the logic's window log, sample rises and tap edges."""

    def __init__(self, folder, raw_name):
        self.plot = transient(folder / raw_name)
        self.rows = read_log(folder / "ctrl.log")
        self.level = float(np.max(self.plot["v(vdda)"])) / 2
        self.rises = sample_rises(self.plot, f"v({CORE}sample)", self.level)
        self.edges = tap_edges(self.plot, CORE, self.level)
        self.errors = code_errors(self.rows, self.rises, self.edges)
