# Logic power from the routed netlist

import os
import re
import subprocess
import sys
from pathlib import Path

from .waveform import MeasurementError
from .windows import read_log

ROOT = Path(__file__).resolve().parents[1]
RESULTS = ROOT / "build/flow/results/ihp-sg13g2/tisel_ctrl/base"
INPUTS = ("clk", "enable", "tspc_q", "taps")
WIDTHS = {"clk": 1, "enable": 1, "tspc_q": 8, "taps": 20}
LIBERTY = {"tt": "typ_1p20V_25C", "ss": "slow_1p08V_125C", "ff": "fast_1p32V_m40C"}
SCOPE = "tisel_ctrl_replay/dut"
CLOCK_PS = 10000
CODE = re.compile(r"^replay: code (\S+) at (\d+) ps$", re.M)
TOTAL = re.compile(r"^Total\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+\S+%\s*$", re.M)


def kit_file(*parts):
    pdk = os.environ.get("PDK_ROOT")
    if not pdk:
        raise MeasurementError("PDK_ROOT is not set")
    path = Path(pdk, "ihp-sg13g2/libs.ref/sg13g2_stdcell", *parts)
    if not path.is_file():
        raise MeasurementError(f"{path} is missing")
    return path


def liberty(process):
    """The kit's Liberty for a process corner (tt, ss or ff)."""
    if process not in LIBERTY:
        raise MeasurementError(f"no Liberty for process {process!r}")
    return kit_file("lib", f"sg13g2_stdcell_{LIBERTY[process]}.lib")


def read_inputs(path):
    """The logic's input changes from the d_cosim VCD, as (time in ps, 30 bits clk..taps[0])."""
    if not path.is_file():
        raise MeasurementError(f"{path} is missing")
    codes = {}
    state = {name: "x" * WIDTHS[name] for name in INPUTS}
    changes = []
    time = None
    in_header = True
    for number, line in enumerate(path.read_text().splitlines(), 1):
        words = line.split()
        if not words:
            continue
        if in_header:
            if words[0] == "$var":
                if len(words) < 6 or words[4] not in WIDTHS or int(words[2]) != WIDTHS[words[4]]:
                    raise MeasurementError(f"{path.name} line {number}: unexpected variable {line.strip()!r}")
                codes[words[3]] = words[4]
            elif words[0] == "$enddefinitions":
                if set(codes.values()) != set(INPUTS):
                    raise MeasurementError(f"{path.name} lacks {sorted(set(INPUTS) - set(codes.values()))}")
                in_header = False
            continue
        head = words[0]
        if head.startswith("#"):
            if time is not None:
                changes.append((time, "".join(state[name] for name in INPUTS)))
            try:
                time = int(head[1:])
            except ValueError:
                raise MeasurementError(f"{path.name} line {number}: bad time {head!r}") from None
        elif head.startswith("$"):
            continue
        elif head[0] in "bB":
            if len(words) != 2 or words[1] not in codes:
                raise MeasurementError(f"{path.name} line {number}: unreadable change {line.strip()!r}")
            name = codes[words[1]]
            value = head[1:].lower()
            if not re.fullmatch(r"[01xz]+", value) or len(value) > WIDTHS[name]:
                raise MeasurementError(f"{path.name} line {number}: bad value {head!r}")
            pad = value[0] if value[0] in "xz" else "0"
            state[name] = value.rjust(WIDTHS[name], pad)
        elif head[0] in "01xzXZ" and head[1:] in codes and WIDTHS[codes[head[1:]]] == 1:
            state[codes[head[1:]]] = head[0].lower()
        else:
            raise MeasurementError(f"{path.name} line {number}: unreadable change {line.strip()!r}")
    if in_header:
        raise MeasurementError(f"{path.name} has no definitions")
    if time is not None:
        changes.append((time, "".join(state[name] for name in INPUTS)))
    if not changes:
        raise MeasurementError(f"{path.name} holds no value")
    return changes


def check_interval(changes, start_ps, end_ps):
    """Fail unless the recorded inputs cover start_ps..end_ps, to within the clock's last edge."""
    if not 0 <= start_ps < end_ps:
        raise MeasurementError(f"interval {start_ps} to {end_ps} ps is empty")
    if changes[-1][0] < end_ps - CLOCK_PS:
        raise MeasurementError(f"the recorded inputs end at {changes[-1][0]} ps, more than a clock period before {end_ps} ps")


def total_power(text):
    """Total power in W from an OpenSTA report_power listing."""
    found = TOTAL.findall(text)
    if len(found) != 1:
        raise MeasurementError(f"expected one Total line in the power report, found {len(found)}")
    try:
        internal, switching, leakage, total = (float(value) for value in found[0])
    except ValueError:
        raise MeasurementError(f"unreadable Total line {found[0]}") from None
    if min(internal, switching, leakage, total) < 0 or abs(internal + switching + leakage - total) > 0.01 * total + 1e-12:
        raise MeasurementError(f"Total line {found[0]} does not add up")
    return total


def check_codes(output, rows):
    """Fail unless the replay printed exactly the codes that the RTL logged, in order."""
    replayed = []
    for word, _ in CODE.findall(output):
        try:
            replayed.append(int(word))
        except ValueError:
            replayed.append(None)
    logged = [row["code"] for row in rows]
    if not logged:
        raise MeasurementError("the RTL logged no code to compare with")
    if replayed != logged:
        raise MeasurementError(f"the routed netlist gave codes {replayed}, the RTL {logged}")
    return len(logged)


def run(command, log, **kwargs):
    """Run a tool, keep its output in log, and fail on a non-zero exit."""
    print(f"logic power: {' '.join(str(word) for word in command[:3])} ...", file=sys.stderr, flush=True)
    result = subprocess.run([str(word) for word in command], capture_output=True, text=True, **kwargs)
    log.write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        raise MeasurementError(f"{command[0]} exited with {result.returncode}, see {log}")
    return result.stdout


def measure(folder, start, end, process):
    """Average power in mW of the routed logic over start..end s, replaying the run's own inputs."""
    netlist, spef = RESULTS / "6_final.v", RESULTS / "6_final.spef"
    for path in (netlist, spef):
        if not path.is_file():
            raise MeasurementError(f"{path} is missing; run make flow")
    work = folder / "logic_power"
    work.mkdir(exist_ok=True)

    # Turn the recorded inputs into a stimulus list
    changes = read_inputs(folder / "ctrl_inputs.vcd")
    start_ps, end_ps = round(start * 1e12), round(end * 1e12)
    check_interval(changes, start_ps, end_ps)
    stimulus = work / "stimulus.txt"
    stimulus.write_text("".join(f"{time} {bits}\n" for time, bits in changes))

    # Replay them on the routed netlist, first whole against the RTL's codes
    program = work / "replay.vvp"
    run(["iverilog", "-g2012", "-s", "tisel_ctrl_replay", "-o", program, ROOT / "flow/replay.sv", netlist,
         kit_file("verilog", "sg13g2_stdcell.v"), kit_file("verilog", "sg13g2_udp.v")], work / "iverilog.log")
    output = run(["vvp", "-n", program, f"+stimulus={stimulus}", "+start_ps=0", f"+end_ps={changes[-1][0] + 1000}"],
                 work / "replay_codes.log", timeout=600)
    check_codes(output, read_log(folder / "ctrl.log"))
    activity = work / "activity.vcd"
    output = run(["vvp", "-n", program, f"+stimulus={stimulus}", f"+vcd={activity}", f"+start_ps={start_ps}",
                  f"+end_ps={end_ps}"], work / "replay.log", timeout=600)
    if "input changes applied" not in output or not activity.is_file():
        raise MeasurementError("the replay wrote no activity")

    # Report power with the extracted parasitics
    environment = dict(os.environ, TISEL_LIBERTY=str(liberty(process)), TISEL_NETLIST=str(netlist),
                       TISEL_SPEF=str(spef),
                       TISEL_SCOPE=SCOPE, TISEL_VCD=str(activity))
    report = run(["sta", "-no_init", "-exit", ROOT / "flow/power.tcl"], work / "power.log", env=environment, timeout=600)
    return total_power(report) * 1e3
