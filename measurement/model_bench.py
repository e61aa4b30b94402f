# model characterisation and SNDR bench

import os
import re
import subprocess
import sys
import time
from pathlib import Path

import numpy as np

from . import frequencies, lut, model_fit, model_run, phase, report, spectrum
from .rawfile import read, transient
from .waveform import MeasurementError, average, plateaus

VCOS = Path("netlists/tisel_vcos.sp")
CORE = Path("netlists/tisel_core.sp")
GM_LINE = "xgm vdda vss vinp vinn ibias en enb itail_p itail_n tisel_gm"
INPUTS = np.round(np.arange(-0.4, 0.40001, 0.05), 3)
GROUPS = ((0, 9), (9, 17))
RING_LEVELS = 6
FIRST = 40e-9
STEP = 16e-9

# The ring deck drives the tails itself, so the rings settle within 2 ns of a current step and
# within 16 ns of enable at slow. Each level is read on 10 ns, two periods of the slowest ring.
RING_FIRST = 31e-9
RING_STEP = 14e-9
RING_SETTLE = 3e-9
RING_WAKE = 16e-9

PROCESSES = 4

# Fixed delays of the latch and divider paths, estimated from the kit buffers' loads; only their
# order matters to the decoder, and both sample paths leave identical buffers.
DELAYS = {"sample_delay": 60e-12, "gate_delay": 60e-12, "latch_delay": 80e-12, "divider_delay": 100e-12}

FULL_SCALE = 0.4
SINE_DBFS = -1.0
SINE_FREQUENCY = 1e6
RECORD = 8192
SINE_PARTS = 4
TRAINING_INPUTS = np.linspace(-0.42, 0.42, 85)
TRAINING_WINDOWS = 40
MATCH_WINDOWS = 6
SNDR_CORNERS = ("slow",)

TAPS = " ".join(f"v(d{vco}_{name})" for vco in "pn" for name in phase.COMB)
CORE_TAPS = " ".join(f"v(xcore.d{vco}_{name})" for vco in "pn" for name in phase.COMB)

VCOS_ALONE = """* VCOs alone, since the latches and counters behind the tap buffers never reach the ring nodes
xvcos vdda 0 vinp vinn ibias enable en enb
+ dp_a0 dp_a1 dp_a2 dp_a3 dp_a4 dp_b0 dp_b1 dp_b2 dp_b3 dp_b4
+ dn_a0 dn_a1 dn_a2 dn_a3 dn_a4 dn_b0 dn_b1 dn_b2 dn_b3 dn_b4 tisel_vcos
"""

# The taps' edges into the latches set the step fractions and the rise skew, so the ring deck
# keeps the whole core with the latches and counters loading them.
WHOLE_CORE = """* count gate held open, so the counted taps drive running dividers
vgate gatesrc 0 {vddd}

* logic absent: clock and sample held low
xcore vdda vddd 0 vinp vinn ibias 0 enable gatesrc 0 clk_logic enable_logic
+ q0 q1 q2 q3 q4 q5 q6 q7 q8 q9 q10 q11 q12 q13 q14 q15 q16 q17 q18 q19
+ c0 c1 c2 c3 c4 c5 c6 c7 tisel_core
"""


def stair(values, scale=1.0, first=FIRST, step=STEP):
    """PWL points holding the first value for first, then each next one for step with 1 ns ramps."""
    points = [(0.0, values[0]), (first, values[0])]
    for index, value in enumerate(values[1:]):
        start = first + index * step
        points += [(start + 1e-9, value), (start + step, value)]
    return " ".join(f"{moment * 1e9:.3f}n {value * scale:.6g}" for moment, value in points), points[-1][0]


def includes(header, netlist):
    return f".include \"{header}\"\n.include \"{netlist}\"\n"


BENCH = """
* supplies
vsa vdda 0 {{vdd}}
vsd vddd 0 {{vddd}}
vsb vbias 0 {{vdd}}

* bias current from the analog supply through a PMOS mirror
iref bref 0 20u
xmref bref bref vbias vbias sg13_lv_pmos w=4u l=1u
xmout bout bref vbias vbias sg13_lv_pmos w=4u l=1u
vib bout ibias 0

* enable with a 100 ps edge through 50 Ohm
ven ensrc 0 pwl(0 0 5n 0 5.1n {{vdd}})
ren ensrc enable 50

{instance}
.control
save v(vdda) v(enable) {saves} {taps}
tran 10p {stop:.3f}n 0 50p uic
set filetype=binary
write {raw}
.endc
.end
"""


def transfer_deck(header, netlist, root, inputs):
    """The VCOs with their transconductor, stepped through some of the DC inputs as in the transfer bench."""
    positive, stop = stair([0.25 + volts / 2 for volts in inputs])
    negative, _ = stair([0.25 - volts / 2 for volts in inputs])
    return ("* tisel model bench, core at DC inputs\n" + includes(header, netlist)
            + f".include \"{root / VCOS}\"\n\n* input stair through 1 kOhm per side\n"
            + f"vsp srcp 0 pwl({positive})\nvsn srcn 0 pwl({negative})\nrsp srcp vinp 1k\nrsn srcn vinn 1k\n"
            + BENCH.format(instance=VCOS_ALONE, saves="v(srcp) v(srcn)", taps=TAPS, stop=stop * 1e9, raw="core.raw"))


def ring_deck(header, netlist, root, currents):
    """The core with its transconductor replaced by a current stair into each tail, P rising and N falling."""
    text = (root / VCOS).read_text()
    if text.count(GM_LINE) != 1:
        raise MeasurementError(f"{VCOS} must hold the line '{GM_LINE}' once")
    rising, stop = stair(list(currents), first=RING_FIRST, step=RING_STEP)
    falling, _ = stair(list(currents[::-1]), first=RING_FIRST, step=RING_STEP)

    # The tails carry nothing until enable, as the transconductor's clamped outputs do
    ramp = lambda text: re.sub(r"^0\.000n (\S+) ", r"0.000n 0 5.000n 0 6.000n \1 ", text)
    sources = (f"itest_p vdda itail_p pwl({ramp(rising)})\n"
               f"itest_n vdda itail_n pwl({ramp(falling)})")
    core = text.replace(GM_LINE, sources)
    markers = (stair(list(currents), 1e4, RING_FIRST, RING_STEP)[0],
               stair(list(currents[::-1]), 1e4, RING_FIRST, RING_STEP)[0])
    return ("* tisel model bench, rings on a tail current stair\n" + includes(header, netlist) + core
            + f".include \"{root / CORE}\"\n"
            + "\n* tail current markers, 1 V for 100 uA\n"
            + f"vmark_p mark_p 0 pwl({markers[0]})\nvmark_n mark_n 0 pwl({markers[1]})\n"
            + "rsp vinp 0 1k\nrsn vinn 0 1k\n"
            + BENCH.format(instance=WHOLE_CORE, saves="v(mark_p) v(mark_n) v(xcore.xvcos.itail_p) v(xcore.xvcos.itail_n)",
                           taps=CORE_TAPS, stop=stop * 1e9, raw="rings.raw"))


GM_BODY = """
vsa vdda 0 {vdd}
vsb vbias 0 {vdd}

* differential input about 0.25 V through 1 kOhm per side
vcm cm 0 0.25
vdiff difference 0 0
evp srcp cm difference 0 0.5
evn srcn cm difference 0 -0.5
rsp srcp vinp 1k
rsn srcn vinn 1k

* bias current from the analog supply through a PMOS mirror
iref bref 0 20u
xmref bref bref vbias vbias sg13_lv_pmos w=4u l=1u
xmout bout bref vbias vbias sg13_lv_pmos w=4u l=1u
vib bout ibias 0

* released
ven en 0 {vdd}
venb enb 0 0

* Hold both outputs at one swept voltage. The outputs are separate mirrors, so each current
* depends on its own output voltage only, and the rings' load line picks the operating point.
xgm vdda 0 vinp vinn ibias en enb itail_p itail_n tisel_gm
vload load 0 0.6
vsense_p load itail_p 0
vsense_n load itail_n 0

.control
dc vdiff -0.45 0.45 0.0125 vload 0.2 1.1 0.025
write gm.raw v(difference) v(load) i(vsense_p) i(vsense_n)
.endc
.end
"""


def gm_deck(header, netlist):
    """The transconductor alone, DC input against the voltage its outputs are held at."""
    return "* tisel model bench, transconductor transfer\n" + includes(header, netlist) + GM_BODY


def check_log(place, raw):
    log = (place / "run.log").read_text(errors="replace") if (place / "run.log").is_file() else ""
    if not (place / raw).is_file() or re.search(r"(?i)timestep too small|simulation\(s\) aborted|^error|singular", log, re.M):
        return False
    return True


def processes():
    """How many ngspice runs may go at once: PROCESSES, or TISEL_PROCESSES where it is set."""
    return model_run.limit() or PROCESSES


def run_decks(folder, decks):
    """Run ngspice decks, at most processes() at once, each in its own folder; fail if any fails.

    Returns the CPU seconds of each run."""
    waiting = list(decks.items())
    running, failed, seconds = [], [], {}
    limit = processes()
    while waiting or running:
        while waiting and len(running) < limit:
            name, (text, raw) = waiting.pop(0)
            place = folder / name
            place.mkdir(parents=True, exist_ok=True)
            (place / "run.sp").write_text(text)
            log = open(place / "run.log", "w")
            running.append((name, raw, subprocess.Popen(["ngspice", "-b", "run.sp"], cwd=place, stdout=log,
                                                        stderr=subprocess.STDOUT)))
            log.close()
            print(f"model: started {name}", file=sys.stderr)
        time.sleep(1)
        for entry in list(running):
            name, raw, process = entry

            # Reap the run here rather than through poll, so its own CPU time is known
            pid, status, usage = os.wait4(process.pid, os.WNOHANG)
            if pid == 0:
                continue
            process.returncode = os.waitstatus_to_exitcode(status)
            seconds[name] = usage.ru_utime + usage.ru_stime
            running.remove(entry)
            if process.returncode != 0 or not check_log(folder / name, raw):
                failed.append(f"{name} (see {folder / name / 'run.log'})")
            print(f"model: {name} finished with status {process.returncode} after {seconds[name]:.0f} s of CPU",
                  file=sys.stderr)
    if failed:
        raise MeasurementError(f"ngspice failed in {', '.join(failed)}")
    return seconds


def ring_levels(plot):
    """Per VCO and current level: tail current, frequency, tail voltage, step fractions and rise skew."""
    level = float(np.max(plot["v(vdda)"])) / 2
    release = frequencies.release_time(plot)
    found = {}
    for vco in model_fit.VCOS:
        taps = {name: plot[f"v(xcore.d{vco}_{name})"] for name in phase.COMB}
        times, positions = phase.comb_edges(plot.time, taps, level)
        steps = plateaus(plot.time, plot[f"v(mark_{vco})"], 1e-6, RING_STEP - 2e-9)
        if len(steps) != RING_LEVELS:
            raise MeasurementError(f"expected {RING_LEVELS} tail current levels of VCO {vco.upper()}, found {len(steps)}")
        rows = []
        for start, end, marker in steps:
            start = max(start + RING_SETTLE, release + RING_WAKE)
            chosen = phase.settled(times, positions, start, end)
            rows.append({
                "current": marker * 1e-4,
                "frequency": phase.frequency(*chosen),
                "volts": average(plot.time, plot[f"v(xcore.xvcos.itail_{vco})"], start, end),
                "fractions": model_fit.step_fractions(*chosen),
                "skew": model_fit.rise_skew(plot.time, taps, level, *chosen),
            })
        found[vco] = rows
    return found


def start_up(plot):
    """Per VCO: time from the enable edge to the first in-order edge, and that edge's comb position.

    The core's own wake is used, because the transconductor's release sets when the rings start."""
    level = float(np.max(plot["v(vdda)"])) / 2
    release = frequencies.release_time(plot)
    first = frequencies.settled_plateaus(plot)[0]
    found = {}
    for vco in model_fit.VCOS:
        taps = {name: plot[f"v(d{vco}_{name})"] for name in phase.COMB}
        times, positions = phase.comb_edges(plot.time, taps, level)
        final = phase.period(*phase.settled(times, positions, first[0], first[1]))
        locked = phase.lock_time(times, positions, release, first[1], final)
        found[vco] = (locked - release, int(positions[np.searchsorted(times, locked)]))
    return found


def characterise(gm, rings, start):
    """Model parameters from the transconductor table, the ring levels and the core's start-up."""
    parameters = {"vcm": model_fit.VCM, **DELAYS}
    figures = {}
    for vco in model_fit.VCOS:
        inputs, loads, table = model_fit.gm_table(gm["v(difference)"], gm["v(load)"], gm[f"i(vsense_{vco})"])
        rows = rings[vco]
        currents = np.array([row["current"] for row in rows])
        ring = model_fit.ring_curve(currents, [row["frequency"] for row in rows])
        line = model_fit.load_line(currents, [row["volts"] for row in rows])
        tails = model_fit.operating_currents(inputs, loads, table, line, model_fit.FIT_INPUTS)
        model_fit.within(tails, currents.min(), currents.max(), f"the tail current of VCO {vco.upper()}")
        own = model_fit.own_input(vco, model_fit.FIT_INPUTS)
        coefficients = model_fit.cubic(own, ring(tails))
        for key, value in zip(("f0", "k1", "k2", "k3"), coefficients):
            parameters[f"{key}_{vco}"] = value
        figures[f"fit_residual_{vco}_mhz"] = float(np.max(np.abs(model_fit.evaluate(coefficients, own) - ring(tails)))) / 1e6

        fractions = np.mean([row["fractions"] for row in rows], axis=0)
        fractions /= fractions.sum()
        for index, share in enumerate(fractions):
            parameters[f"step_{vco}_{index}"] = float(share)
        parameters[f"skew_{vco}"] = float(np.mean([row["skew"] for row in rows]))
        edges = np.concatenate(([0.0], np.cumsum(fractions)[:-1]))
        parameters[f"phase0_{vco}"] = float(10.0 * edges[start[vco][1]])
        figures[f"skew_{vco}_ps"] = parameters[f"skew_{vco}"] * 1e12
        figures[f"step_spread_{vco}_pct"] = float(np.max(np.abs(fractions * 10 - 1)) * 100)
    parameters["start_delay"] = float(max(start[vco][0] for vco in model_fit.VCOS))
    return parameters, figures


def ring_currents(gm):
    """Six tail current levels that cover both outputs over the fit grid at any plausible ring voltage."""
    spans = []
    for vco in model_fit.VCOS:
        inputs, loads, table = model_fit.gm_table(gm["v(difference)"], gm["v(load)"], gm[f"i(vsense_{vco})"])
        chosen = table[(loads >= 0.3) & (loads <= 0.9)][:, np.abs(inputs) <= 0.4125 + 1e-9]
        spans += [chosen.min(), chosen.max()]
    return np.linspace(0.97 * min(spans), 1.03 * max(spans), RING_LEVELS)


def sndr_figures(program, folder, path, corner):
    """SNDR of the model converting a -1 dBFS coherent sine, raw and through a table trained on its DC transfer."""
    signal_bin = spectrum.coherent_bin(SINE_FREQUENCY, model_run.SAMPLE_RATE, RECORD)
    amplitude = FULL_SCALE * 10 ** (SINE_DBFS / 20)

    # Run the DC transfer and the sine side by side, since the sine does not need the table
    level_jobs, read_means = model_run.level_jobs(folder / "model_dc", TRAINING_INPUTS, TRAINING_WINDOWS,
                                                  parts=SINE_PARTS)
    sine_jobs, read_codes = model_run.sine_jobs(folder / "model_sine", amplitude,
                                                signal_bin * model_run.SAMPLE_RATE / RECORD, RECORD, SINE_PARTS)
    found = model_run.run_all(program, path, sine_jobs + level_jobs)
    codes = read_codes(found[:len(sine_jobs)])
    means, _ = read_means(found[len(sine_jobs):])
    table = lut.train(TRAINING_INPUTS, means, FULL_SCALE)
    lut.write(folder / "lut.txt", table, [f"64-entry table at {corner}, generated by the model's DC transfer"])
    corrected = lut.apply(table, codes)
    np.savetxt(folder / "sine_codes.txt", np.column_stack((codes, corrected)), fmt="%.4f",
               header="raw_code corrected_code")
    return {
        "sndr_db": spectrum.sndr_db(corrected, signal_bin),
        "sndr_raw_db": spectrum.sndr_db(codes, signal_bin),
        "hd3_dbc": spectrum.harmonic_dbc(corrected, signal_bin, 3),
        "hd3_raw_dbc": spectrum.harmonic_dbc(codes, signal_bin, 3),
        "sine_bin": signal_bin,
    }


def measure(folder):
    header, netlist = os.environ.get("SIGNOFF_HEADER"), os.environ.get("SIGNOFF_NETLIST")
    corner = os.environ.get("SIGNOFF_CORNER")
    if not header or not netlist or not corner:
        raise MeasurementError("SIGNOFF_HEADER, SIGNOFF_NETLIST and SIGNOFF_CORNER must be set")
    root = Path.cwd()
    started = time.time()
    cpu_before = os.times()

    # transconductor table first, since it sets the ring levels
    seconds = run_decks(folder, {"gm": (gm_deck(header, netlist), "gm.raw")})
    gm = read(folder / "gm" / "gm.raw")
    if len(gm) != 1:
        raise MeasurementError("gm.raw must hold one DC plot")
    gm = gm[0]
    currents = ring_currents(gm)

    # rings and the core at the 17 inputs side by side
    decks = {"rings": (ring_deck(header, netlist, root, currents), "rings.raw")}
    for index, (low, high) in enumerate(GROUPS):
        decks[f"core_{index}"] = (transfer_deck(header, netlist, root, INPUTS[low:high]), "core.raw")
    seconds.update(run_decks(folder, decks))
    cpu_after = os.times()
    spice_minutes = (cpu_after.children_user + cpu_after.children_system
                     - cpu_before.children_user - cpu_before.children_system) / 60

    # parameters
    parameters, figures = characterise(gm, ring_levels(transient(folder / "rings" / "rings.raw")),
                                       start_up(transient(folder / "core_0" / "core.raw")))
    path = folder / f"{corner}.params"
    model_fit.write_parameters(path, parameters, [
        f"tisel model parameters at {corner}, generated; do not edit",
        "written by python3 -m measurement.model_bench, run by signoff sim signoff/tisel.toml model",
        f"from the block runs in {folder}",
    ])

    # transistors at the 17 inputs
    inputs, values = [], []
    for index in range(len(GROUPS)):
        found = frequencies.differential(transient(folder / f"core_{index}" / "core.raw"))
        inputs += list(found[0])
        values += list(found[1])
    inputs, values = np.array(inputs), np.array(values)
    order = np.argsort(inputs)
    inputs, values = inputs[order], values[order]
    if inputs.size != INPUTS.size or np.max(np.abs(inputs - INPUTS)) > 1e-3:
        raise MeasurementError(f"the core runs hold inputs {np.round(inputs, 3)}, not the 17 of the transfer bench")

    # model at the same inputs
    program = model_run.compile_bench(root, folder)
    _, log = model_run.levels(program, folder / "model_match", path, INPUTS, MATCH_WINDOWS, phases=True)
    found = model_run.frequencies(log, INPUTS.size)
    model = found[:, 0] - found[:, 1]
    (folder / "match.txt").write_text("# input_v transistor_mhz model_mhz\n" + "".join(
        f"{a:+.3f} {b / 1e6:.4f} {c / 1e6:.4f}\n" for a, b, c in zip(inputs, values, model)))
    figures["match_error_pct"] = model_fit.match_error_pct(inputs, values, model)
    figures["span_mhz"] = float(min(values[-1], -values[0])) / 1e6

    # SNDR of a sine, with and without the table trained on the model's DC transfer
    if corner in SNDR_CORNERS:
        figures.update(sndr_figures(program, folder, path, corner))

    finished = os.times()
    figures["spice_cpu_min"] = spice_minutes
    figures["gm_cpu_min"] = seconds["gm"] / 60
    figures["rings_cpu_min"] = seconds["rings"] / 60
    figures["core_cpu_min"] = sum(value for name, value in seconds.items() if name.startswith("core")) / 60
    figures["cpu_min"] = (finished.children_user + finished.children_system
                          - cpu_before.children_user - cpu_before.children_system) / 60
    figures["wall_min"] = (time.time() - started) / 60
    return figures


if __name__ == "__main__":
    report.main(measure)
