# logic bench: tisel_ctrl around the model in Icarus

import math
import re
import subprocess
import sys
import time
from pathlib import Path

from . import model_fit, model_run, report
from .waveform import MeasurementError

PARAMS = Path("model/typical.params")
TESTBENCH = Path("benches/logic/tb_tisel.sv")
SOURCES = (TESTBENCH, Path(model_run.MODEL), *map(Path, model_run.LOGIC))
PROGRAM = "tb_tisel.vvp"

# Differential inputs off the 50 mV grid, so that a window's advance is no whole number of steps
LEVELS = (-0.3137, 0.2291)

# The model places its events on Icarus's 1 ps grid, and the phase read back from its updates
# carries about 0.004 steps of that at 7e9 steps/s. The bound is widened by this much, far
# below the one step that a miscounted edge adds.
READ_ALLOWANCE = 0.01
GRID = 50
WINDOWS = 2
DROP_WINDOWS = 7
GATE_SHARE = 0.5
OPEN_SHARE = 1.5
SETTINGS = {
    "skew": "taps rising at the measured skew, gate and latch at their typical delays",
    "skew_beyond": "taps rising one step beyond the measured skew",
    "gate_late": "the count gate half a step after the latch aperture",
    "gate_early": "the count gate half a step before the latch aperture",
    "open_late": "the count gate opening 1.5 steps and closing half a step after the latch aperture",
}
SUMMARY = ("windows", "restart_windows", "failures", "unknown_outputs")
WINDOW_FIELDS = ("p_open_p", "p_close_p", "steps_p", "truth_p", "clear_a_p", "clear_b_p",
                 "p_open_n", "p_close_n", "steps_n", "truth_n", "clear_a_n", "clear_b_n", "code", "restart")
CASES = {
    "P without ring A, N without ring B": (("p", "a"), ("n", "b")),
    "P without ring B, N without ring A": (("p", "b"), ("n", "a")),
}
RUN_SECONDS = 120

# Long runs under gate skew, one for each distance from the open to the close position
PAIR_SETTINGS = ("gate_late", "gate_early", "open_late")
PAIR_WINDOWS = 30
PAIR_DRIFT = 1.07
WINDOW_SECONDS = 200e-9


def say(folder, text):
    """Report progress and failures on stderr, and keep them in logic.log of the run folder."""
    print(text, file=sys.stderr)
    with open(Path(folder) / "logic.log", "a") as log:
        log.write(text + "\n")


def number(parameters, key):
    if key not in parameters:
        raise MeasurementError(f"the model parameters have no {key}")
    return float(parameters[key])


def quantisation_bound(parameters, vco):
    """Largest |decoded - true| steps of one VCO over a window: one step plus the spread of its edges.

    A latched position p means edge p <= phase < edge p+1, so each window edge reads between
    -1 - d(p+1) and -d(p) steps off the true phase, where d(k) is how far edge k sits from k
    steps. The two window edges together stay within 1 + max(d) - min(d)."""
    fractions = [number(parameters, f"step_{vco}_{k}") for k in range(10)]
    total = sum(fractions)
    if total <= 0:
        raise MeasurementError(f"the steps of VCO {vco.upper()} do not sum to a positive period")
    edge, offsets = 0.0, [0.0]
    for k, fraction in enumerate(fractions, 1):
        edge += 10 * fraction / total
        offsets.append(edge - k)
    return 1.0 + max(offsets) - min(offsets)


def frequency(parameters, vco, volts):
    """Frequency of one VCO at its own input, the cubic about the common mode."""
    x = volts - number(parameters, "vcm")
    return (number(parameters, f"f0_{vco}") + number(parameters, f"k1_{vco}") * x
            + number(parameters, f"k2_{vco}") * x ** 2 + number(parameters, f"k3_{vco}") * x ** 3)


def inputs(parameters, level):
    """vinp and vinn for a differential level about the common mode."""
    vcm = number(parameters, "vcm")
    return vcm + level / 2, vcm - level / 2


def skew_beyond(parameters, vco, volts):
    """The measured skew moved one step further from zero, a step taken at this input."""
    skew = number(parameters, f"skew_{vco}")
    step = 1 / (10 * frequency(parameters, vco, volts))
    return skew + math.copysign(step, skew)


def changes(parameters, setting, vinp, vinn):
    """The keys that a setting changes in the typical parameters at these inputs.

    The gate moves by GATE_SHARE of the shorter step of the two VCOs. An early gate is made by a
    later aperture, so that no delay turns negative."""
    step = 1 / (10 * max(frequency(parameters, "p", vinp), frequency(parameters, "n", vinn)))
    sample_delay, gate_delay = number(parameters, "sample_delay"), number(parameters, "gate_delay")
    if setting == "skew":
        return {}
    if setting == "skew_beyond":
        return {"skew_p": skew_beyond(parameters, "p", vinp), "skew_n": skew_beyond(parameters, "n", vinn)}
    if setting in ("gate_late", "open_late"):
        return {"gate_delay": sample_delay + GATE_SHARE * step}
    if setting == "gate_early":
        return {"sample_delay": gate_delay + GATE_SHARE * step}
    raise MeasurementError(f"unknown setting {setting!r}")


def open_lag(parameters, setting, vinp, vinn):
    """Extra delay of the gate's opening at the dividers, in seconds, for a setting."""
    if setting != "open_late":
        return 0.0
    step = 1 / (10 * max(frequency(parameters, "p", vinp), frequency(parameters, "n", vinn)))
    return (OPEN_SHARE - GATE_SHARE) * step


def own_input(parameters, vco, target):
    """The input within 0.2 V of the common mode at which a VCO runs at target Hz, or None."""
    vcm = number(parameters, "vcm")
    low, high = vcm - 0.2, vcm + 0.2
    below, above = frequency(parameters, vco, low) - target, frequency(parameters, vco, high) - target
    if below * above > 0:
        return None
    for _ in range(60):
        middle = (low + high) / 2
        error = frequency(parameters, vco, middle) - target
        if (error > 0) == (above > 0):
            high, above = middle, error
        else:
            low, below = middle, error
    return (low + high) / 2


def pair_input(parameters, vco, offset):
    """An input at which the close position of every window lies offset positions after the open one.

    Each window then advances 10 m + PAIR_DRIFT steps, so the open position moves on by about one
    a window and meets every place within a step over the run. The gate's 0.9 of that ends 0.96
    of a step past a whole number, so the close position almost always lies round(0.9 (10 m +
    PAIR_DRIFT)) positions on. Of the m that give the offset, the one nearest f0 is taken."""
    f0 = number(parameters, f"f0_{vco}")
    found = []
    for m in range(1, 500):
        advance = 10 * m + PAIR_DRIFT
        if round(0.9 * advance) % 10 != offset:
            continue
        target = advance / (10 * WINDOW_SECONDS)
        volts = own_input(parameters, vco, target)
        if volts is not None:
            found.append((abs(target - f0), volts))
    if not found:
        raise MeasurementError(f"VCO {vco.upper()} reaches no frequency that closes {offset} positions after it opens")
    return min(found)[1]


def parse_run(text):
    """Window lines, failure lines and the summary of one testbench run."""
    windows, failures, summary = [], [], {}
    for line in text.splitlines():
        if line.startswith("FAIL"):
            failures.append(line)
        match = re.match(r"^window (\d+) (.*)$", line)
        if match:
            fields = dict(re.findall(r"(\w+)=(\S+)", match.group(2)))
            if set(fields) != set(WINDOW_FIELDS):
                raise MeasurementError(f"garbled window line: {line!r}")
            try:
                window = {key: float(value) if key.startswith("truth") else int(value)
                          for key, value in fields.items()}
            except ValueError:
                raise MeasurementError(f"garbled window line: {line!r}") from None
            window["window"] = int(match.group(1))
            windows.append(window)
        match = re.match(r"^(\w+) = (.*)$", line)
        if match and match.group(1) in SUMMARY:
            if match.group(1) in summary:
                raise MeasurementError(f"the run printed {match.group(1)} twice")
            if not re.fullmatch(r"\d+", match.group(2)):
                raise MeasurementError(f"garbled summary line: {line!r}")
            summary[match.group(1)] = int(match.group(2))
    missing = [key for key in SUMMARY if key not in summary]
    if missing:
        raise MeasurementError(f"the run printed no {', '.join(missing)}")
    if summary["windows"] != len(windows):
        raise MeasurementError(f"the run counted {summary['windows']} windows but printed {len(windows)}")
    return {"windows": windows, "failures": failures, "summary": summary}


def compile_bench(folder):
    for source in SOURCES:
        if not source.is_file():
            raise MeasurementError(f"{source} is missing")
    program = folder / PROGRAM
    build = subprocess.run(["iverilog", "-g2012", "-o", str(program), *map(str, SOURCES)],
                           capture_output=True, text=True)
    if build.returncode != 0 or not program.is_file():
        raise MeasurementError(f"iverilog failed:\n{build.stdout}{build.stderr}")
    return program


def simulate(folder, program, name, parameters, plusargs):
    """One vvp run with its own parameter file; the parsed output."""
    model = folder / f"{name}.params"
    model_fit.write_parameters(model, parameters, [f"logic bench run {name}, from {PARAMS}"])
    command = ["vvp", "-n", str(program), f"+model={model.name}", f"+label={name}"]
    command += [f"+{key}={value}" for key, value in plusargs.items()]
    try:
        run = subprocess.run(command, cwd=folder, capture_output=True, text=True, timeout=RUN_SECONDS)
    except subprocess.TimeoutExpired:
        raise MeasurementError(f"{name} ran past {RUN_SECONDS} s") from None
    (folder / f"{name}.log").write_text(run.stdout + run.stderr)
    if run.returncode != 0:
        raise MeasurementError(f"vvp failed in {name} (see {folder / (name + '.log')}):\n{run.stderr[-2000:]}")
    try:
        result = parse_run(run.stdout)
    except MeasurementError as error:
        raise MeasurementError(f"{name}: {error}") from None
    for line in result["failures"]:
        say(folder, line)
    summary = result["summary"]
    say(folder, f"logic: {name}: {summary['windows']} windows, {summary['failures']} failures, "
                f"{summary['unknown_outputs']} unknown outputs")
    return result


class Bench:
    """The runs of the bench and what they covered."""

    def __init__(self, folder, program, typical):
        self.folder, self.program, self.typical = folder, program, typical
        self.bounds = {vco: quantisation_bound(typical, vco) + READ_ALLOWANCE for vco in "pn"}
        self.runs = []

    def run(self, name, setting, level, phase_p, phase_n, volts=None, **extra):
        vinp, vinn = volts or inputs(self.typical, level)
        parameters = dict(self.typical)
        parameters["phase0_p"] = float(f"{phase_p:.6g}")
        parameters["phase0_n"] = float(f"{phase_n:.6g}")
        moved = changes(self.typical, setting, vinp, vinn)
        parameters.update({key: float(f"{value:.6g}") for key, value in moved.items()})
        plusargs = {"vinp": f"{vinp:.6f}", "vinn": f"{vinn:.6f}", "bound_p": f"{self.bounds['p']:.6f}",
                    "bound_n": f"{self.bounds['n']:.6f}", "windows": WINDOWS,
                    "open_lag": f"{open_lag(self.typical, setting, vinp, vinn):.6g}", **extra}
        result = simulate(self.folder, self.program, name, parameters, plusargs)
        result.update(name=name, setting=setting, level=level, phase_p=phase_p, phase_n=phase_n)
        self.runs.append(result)
        return result


def grid_starts(index):
    """Start phases of P and N for one run of the grid, in steps.

    Over GRID runs each VCO starts at every 10/GRID of a step, so its window edges fall at every
    position and at several places within it. N takes the grid in another order, so the two VCOs
    meet in other pairs."""
    step = 10 / GRID
    return step * index, step * ((37 * index + 11) % GRID)


def walk_phase_n(k):
    """N's start step for P's start step k in the walk of whole steps."""
    return (3 * k + 5) % 10


def find_case(walk, case):
    """Start phases of P and N from the grid at which both lose the rings of the case in one window, or None."""
    (vco_1, ring_1), (vco_2, ring_2) = case
    lost = {}
    for result in walk:
        for window in result["windows"]:
            for vco, ring in ((vco_1, ring_1), (vco_2, ring_2)):
                if not window[f"clear_{ring}_{vco}"]:
                    lost.setdefault((vco, window["window"]), result[f"phase_{vco}"])
    for (vco, index), start in sorted(lost.items()):
        if vco == vco_1 and (vco_2, index) in lost:
            return start, lost[(vco_2, index)]
    return None


def coverage(runs):
    """Misses of the walk: window edges not seen at a position, cases not met, a restart not checked."""
    misses = []
    for setting in SETTINGS:
        windows = [window for result in runs if result["setting"] == setting for window in result["windows"]]
        for vco in "pn":
            for edge in ("open", "close"):
                seen = {window[f"p_{edge}_{vco}"] for window in windows}
                for position in sorted(set(range(10)) - seen):
                    misses.append(f"{setting}: no window {edge}s VCO {vco.upper()} at position {position}")
        for label, ((vco_1, ring_1), (vco_2, ring_2)) in CASES.items():
            if not any(not window[f"clear_{ring_1}_{vco_1}"] and not window[f"clear_{ring_2}_{vco_2}"]
                       for window in windows):
                misses.append(f"{setting}: no window with {label}")
    for setting in PAIR_SETTINGS:
        windows = [window for result in runs if result["setting"] == setting for window in result["windows"]]
        for vco in "pn":
            seen = {(window[f"p_open_{vco}"], window[f"p_close_{vco}"]) for window in windows}
            for pair in sorted({(o, c) for o in range(10) for c in range(10)} - seen):
                misses.append(f"{setting}: no window of VCO {vco.upper()} opens at {pair[0]} and closes at {pair[1]}")
    drops = [result for result in runs if result.get("drop")]
    if not drops or any(result["summary"]["restart_windows"] == 0 for result in drops):
        misses.append("no full window was checked after the enable drop")
    if not any(result.get("start") == "zero" for result in runs):
        misses.append("no run raised enable at time zero")
    return misses


def worst_error(runs):
    """Largest |decoded - true| steps of either VCO over every checked window."""
    errors = [abs(window[f"steps_{vco}"] - window[f"truth_{vco}"])
              for result in runs for window in result["windows"] for vco in "pn"]
    if not errors:
        raise MeasurementError("no window was checked")
    return max(errors)


def measure(folder):
    started = time.monotonic()
    (folder / "logic.log").unlink(missing_ok=True)
    typical = model_fit.read_parameters(PARAMS)
    program = compile_bench(folder)
    bench = Bench(folder, program, typical)
    say(folder, f"logic: decoded steps may differ from the true advance by {bench.bounds['p']:.4f} steps (P) "
                f"and {bench.bounds['n']:.4f} steps (N), {READ_ALLOWANCE} of it for reading the phase back")

    # Walk both window edges of both VCOs through the ten positions and within each step
    for setting, description in SETTINGS.items():
        say(folder, f"logic: {setting}: {description}")
        grid = [bench.run(f"{setting}_grid{index}", setting, LEVELS[0], *grid_starts(index), windows=1)
                for index in range(GRID)]
        for k in range(10):
            bench.run(f"{setting}_walk{k}", setting, LEVELS[1], k, walk_phase_n(k))

        # Start each VCO where one of its rings has no clear counter
        for case_index, (label, case) in enumerate(CASES.items()):
            starts = find_case(grid, case)
            if starts is None:
                say(folder, f"logic: {setting}: the grid gave no start for {label}")
                continue
            bench.run(f"{setting}_case{case_index}", setting, LEVELS[0], *starts)

    # Meet every pair of open and close positions under gate skew
    for setting in PAIR_SETTINGS:
        say(folder, f"logic: {setting}: every open and close position pair")
        for offset in range(10):
            volts = pair_input(typical, "p", offset), pair_input(typical, "n", (offset + 3) % 10)
            bench.run(f"{setting}_pairs{offset}", setting, None, 0, 0, volts=volts, windows=PAIR_WINDOWS)

    # Drop enable for a cycle, then start with enable rising at time zero
    result = bench.run("restart", "skew", LEVELS[1], 4, 7, drop=1, windows=DROP_WINDOWS)
    result["drop"] = True
    result = bench.run("time_zero", "skew", LEVELS[0], 2, 8, start="zero")
    result["start"] = "zero"

    misses = coverage(bench.runs)
    for miss in misses:
        say(folder, f"FAIL coverage: {miss}")
    failures = sum(result["summary"]["failures"] for result in bench.runs) + len(misses)
    unknown = sum(result["summary"]["unknown_outputs"] for result in bench.runs)
    windows = sum(result["summary"]["windows"] for result in bench.runs)
    say(folder, f"logic: {len(bench.runs)} runs, {windows} windows in {time.monotonic() - started:.1f} s")
    return {"failures": failures, "unknown_outputs": unknown, "windows": windows,
            "worst_error_steps": worst_error(bench.runs)}


if __name__ == "__main__":
    report.main(measure)
