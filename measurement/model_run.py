# Model conversions in Icarus

import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

from .waveform import MeasurementError

LOGIC = ("rtl/tisel_ctrl.sv", "rtl/tisel_ctrl_clock_gate.sv")
MODEL = "rtl/tisel_model.sv"
SOURCES = ("model/tb_convert.sv", MODEL, *LOGIC)
WINDOW = 200e-9
SAMPLE_RATE = 1.0 / WINDOW
SETTLE = 25e-9


def compile_bench(root, folder):
    """Compile the conversion bench around the model and the real tisel_ctrl."""
    program = (folder / "tb_convert.vvp").resolve()
    run = subprocess.run(["iverilog", "-g2012", "-o", str(program)] + [str(root / source) for source in SOURCES],
                         capture_output=True, text=True)
    if run.returncode != 0:
        raise MeasurementError(f"iverilog failed: {run.stderr.strip()}")
    return program


def start(program, folder, parameters, arguments):
    """Start one vvp run of the conversion bench in folder."""
    folder.mkdir(parents=True, exist_ok=True)
    log = open(folder / "vvp.log", "w")
    process = subprocess.Popen(["vvp", "-n", str(program), f"+model={Path(parameters).resolve()}",
                                "+codes=codes.txt"] + arguments, cwd=folder, stdout=log, stderr=subprocess.STDOUT)
    log.close()
    return process


def limit():
    """How many vvp runs may go at once: all of them, or TISEL_PROCESSES where it is set."""
    text = os.environ.get("TISEL_PROCESSES", "").strip()
    if not text:
        return None
    if not text.isdigit() or int(text) < 1:
        raise MeasurementError(f"TISEL_PROCESSES must be a positive whole number, not {text!r}")
    return int(text)


def run_all(program, parameters, jobs):
    """Run (folder, arguments, expected) jobs, at most limit() at once, and return their rows in order."""
    most = limit() or len(jobs)
    running, rows = [], [None] * len(jobs)
    for index, (place, arguments, expected) in enumerate(jobs):
        if len(running) == most:
            first, process, where, count = running.pop(0)
            rows[first] = finish(process, where, count)
        running.append((index, start(program, place, parameters, arguments), place, expected))
    for first, process, where, count in running:
        rows[first] = finish(process, where, count)
    return rows


def finish(process, folder, expected):
    """Wait for a run and read its codes as (label, code) rows; a failed or short run fails."""
    process.wait()
    log = (folder / "vvp.log").read_text(errors="replace")
    printed = re.search(r"^codes = (\d+)$", log, re.M)
    unknown = re.search(r"^unknown_codes = (\d+)$", log, re.M)
    if process.returncode != 0 or "FATAL" in log or not printed or not unknown:
        raise MeasurementError(f"the model run in {folder} failed: {log.strip()[-400:]}")
    if int(printed.group(1)) != expected or int(unknown.group(1)) != 0:
        raise MeasurementError(f"the model run in {folder} gave {printed.group(1)} codes, {unknown.group(1)} unknown")
    rows = read_rows(folder / "codes.txt", 2)
    if rows.shape[0] != expected:
        raise MeasurementError(f"{folder / 'codes.txt'} holds {rows.shape[0]} codes, not {expected}")
    return rows


def read_rows(path, columns):
    try:
        rows = np.loadtxt(path, ndmin=2)
    except (OSError, ValueError) as error:
        raise MeasurementError(f"cannot read {path}: {error}") from None
    if rows.size == 0 or rows.shape[1] != columns:
        raise MeasurementError(f"{path} does not hold {columns} columns")
    return rows


def level_jobs(folder, inputs, windows, phases=False, parts=1):
    """Runs for the mean code at each DC input over windows windows, and how to read their rows.

    The inputs are split into parts runs side by side; the phase log is kept for one run only."""
    inputs = np.asarray(inputs, dtype=float)
    if phases and parts != 1:
        raise MeasurementError("the phase log needs the levels in one run")
    jobs, counts = [], []
    for part, chosen in enumerate(np.array_split(inputs, parts)):
        place = folder / f"part_{part}" if parts > 1 else folder
        place.mkdir(parents=True, exist_ok=True)
        (place / "levels.txt").write_text("".join(f"{volts:.6f}\n" for volts in chosen))
        arguments = ["+levels=levels.txt", f"+windows={windows}"] + (["+phases=phases.txt"] if phases else [])
        jobs.append((place, arguments, windows * chosen.size))
        counts.append(chosen.size)
        print(f"model: {chosen.size} DC inputs, {windows} windows each, in {place}", file=sys.stderr)

    def means(found):
        values = []
        for rows, count in zip(found, counts):
            values += [rows[rows[:, 0] == index, 1].mean() for index in range(count)]
        return np.array(values), (read_rows(folder / "phases.txt", 4) if phases else None)

    return jobs, means


def levels(program, folder, parameters, inputs, windows, phases=False, parts=1):
    """Mean code at each DC input over windows windows, and the phase log if asked for."""
    jobs, means = level_jobs(folder, inputs, windows, phases, parts)
    return means(run_all(program, parameters, jobs))


def frequencies(log, count):
    """Each VCO's frequency at each level, from a straight line through its logged phase after settling."""
    found = np.empty((count, 2))
    for index in range(count):
        chosen = log[log[:, 0] == index]
        if chosen.shape[0] < 10:
            raise MeasurementError(f"the phase log holds too few points at level {index}")
        times = chosen[:, 1] * 1e-12
        keep = times >= times[0] + SETTLE
        for vco in range(2):
            slope = np.polyfit(times[keep], chosen[keep, 2 + vco], 1)[0]
            found[index, vco] = slope / 10.0
    return found


def sine_jobs(folder, amplitude, frequency, windows, parts):
    """Runs for the codes of a sine, converted as parts consecutive stretches side by side."""
    if windows % parts:
        raise MeasurementError(f"{windows} windows do not split into {parts} parts")
    length = windows // parts
    jobs = []
    for part in range(parts):
        place = folder / f"part_{part}"
        arguments = [f"+amplitude={amplitude:.9g}", f"+frequency={frequency:.9g}", f"+windows={length}",
                     f"+first={part * length}"]
        jobs.append((place, arguments, length))
        print(f"model: sine windows {part * length} to {(part + 1) * length - 1} in {place}", file=sys.stderr)
    return jobs, lambda found: np.concatenate([rows[:, 1] for rows in found])


def sine(program, folder, parameters, amplitude, frequency, windows, parts):
    """Codes of a sine, converted as parts consecutive stretches side by side."""
    jobs, codes = sine_jobs(folder, amplitude, frequency, windows, parts)
    return codes(run_all(program, parameters, jobs))
