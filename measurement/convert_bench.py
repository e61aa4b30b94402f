# adc_convert runs and measurement

import os
import re
import subprocess
import sys
import time
from pathlib import Path

import numpy as np

from . import report, windows
from .waveform import MeasurementError

LEVELS = (-0.4, -0.2, 0.0, 0.2, 0.4)
DECK = Path("benches/adc_convert.sp")
RAW = "adc_convert.raw"


def levels():
    """The input levels in volts: the five of the bench, or those listed in TISEL_LEVELS."""
    words = os.environ.get("TISEL_LEVELS", "").replace(",", " ").split()
    try:
        chosen = tuple(float(word) for word in words) or LEVELS
    except ValueError:
        raise MeasurementError(f"TISEL_LEVELS must list volts, not {os.environ['TISEL_LEVELS']!r}") from None
    if list(chosen) != sorted(chosen):
        raise MeasurementError("TISEL_LEVELS must rise")
    return chosen


def level_folder(folder, index):
    return folder / f"level_{index}"


def deck(root, header, netlist, level):
    """The bench deck for one input level, with the sign-off's models and cells and a local link to the logic."""
    text = (root / DECK).read_text()
    title, body = text.split("\n", 1)
    body = body.replace("$ROOT/build/tisel_ctrl.vvp", "./cosim.vvp")
    body, count = re.subn(r"(?m)^\.param level=\S+$", f".param level={level}", body)
    if count != 1:
        raise MeasurementError(f"{DECK} must hold exactly one '.param level=' line")
    return f"{title} at {level:+.4f} V\n.include \"{header}\"\n.include \"{netlist}\"\n{body}"


def processes(count):
    """Levels to run at once: all of them, or as many as this process may use cores."""
    return max(1, min(count, len(os.sched_getaffinity(0))))


def finished(place, process):
    """True when a level's ngspice run ended cleanly and wrote its raw file."""
    log = (place / "run.log").read_text(errors="replace")
    return process.returncode == 0 and (place / RAW).is_file() and not re.search(
        r"(?i)timestep too small|simulation\(s\) aborted|^error", log, re.M)


def simulate(folder):
    """Run one ngspice process for each level, side by side where there are cores, each in its own folder."""
    header, netlist = os.environ.get("SIGNOFF_HEADER"), os.environ.get("SIGNOFF_NETLIST")
    if not header or not netlist:
        raise MeasurementError("SIGNOFF_HEADER and SIGNOFF_NETLIST must name the sign-off's models and cells")
    root = Path.cwd()
    logic = root / "build" / "tisel_ctrl.vvp"
    if not logic.is_file():
        raise MeasurementError(f"{logic} is missing; run make logic")

    # write every level's deck
    chosen = levels()
    for index, level in enumerate(chosen):
        place = level_folder(folder, index)
        place.mkdir(parents=True, exist_ok=True)
        link = place / "cosim.vvp"
        link.unlink(missing_ok=True)
        link.symlink_to(logic)
        (place / "run.sp").write_text(deck(root, header, netlist, level))

    # run them, at most processes() at once
    waiting = list(enumerate(chosen))
    running, failed = [], []
    limit = processes(len(chosen))
    while waiting or running:
        while waiting and len(running) < limit:
            index, level = waiting.pop(0)
            place = level_folder(folder, index)
            with open(place / "run.log", "w") as log:
                running.append((index, level, subprocess.Popen(["ngspice", "-b", "run.sp"], cwd=place, stdout=log,
                                                               stderr=subprocess.STDOUT)))
            print(f"adc_convert: started {level:+.4f} V in {place}", file=sys.stderr)
        time.sleep(1)
        for entry in list(running):
            index, level, process = entry
            if process.poll() is None:
                continue
            running.remove(entry)
            place = level_folder(folder, index)
            if not finished(place, process):
                failed.append(f"{level:+.4f} V (see {place / 'run.log'})")
            print(f"adc_convert: {level:+.4f} V finished with status {process.returncode}", file=sys.stderr)
    if failed:
        raise MeasurementError(f"ngspice failed at {', '.join(failed)}")
    return folder


def measure(folder):
    codes, errors, unknown = [], [], 0
    for index, level in enumerate(levels()):
        place = level_folder(folder, index)
        run = windows.Run(place, RAW)
        volts = float(np.mean(run.plot["v(srcp)"] - run.plot["v(srcn)"]))
        if abs(volts - level) > 1e-4:
            raise MeasurementError(f"{place} ran at {volts:+.4f} V, not {level:+.4f} V")
        if not run.rows:
            raise MeasurementError(f"{place} holds no complete window")
        if run.rows[0]["code"] is None:
            raise MeasurementError(f"the window at {level:+.4f} V has an unknown code")
        codes.append(run.rows[0]["code"])
        errors.append(float(np.max(run.errors)))
        unknown += windows.unknown_cycles(place / "ctrl_unknown.log")

    figures = {
        "code_error_lsb": max(errors),
        "reversals": int(np.sum(np.diff(codes) < 0)),
        "unknown_cycles": unknown,
    }
    for index, code in enumerate(codes):
        figures[f"code_{index}"] = code
    return figures


if __name__ == "__main__":
    report.main(lambda folder: measure(simulate(folder)))
