# flow bench: timing and routing of the routed tisel_ctrl

import math
import os
import re
import subprocess
import sys
from pathlib import Path

from . import logic_power
from .waveform import MeasurementError

ROOT = Path(__file__).resolve().parents[1]
WORK = ROOT / "build/flow"
RESULTS = WORK / "results/ihp-sg13g2/tisel_ctrl/base"
ROUTE_REPORT = WORK / "reports/ihp-sg13g2/tisel_ctrl/base/5_route_drc.rpt"
ROUTE_LOG = WORK / "logs/ihp-sg13g2/tisel_ctrl/base/5_2_route.log"
CORNERS = {"slow": "ss", "fast": "ff"}
SLACK = re.compile(r"^tisel_(setup|hold)_slack_ns (\S+)$", re.M)
VIOLATIONS = re.compile(r"Number of violations = (\d+)")


def slacks(text):
    """Setup and hold slack in ns from one run of flow/timing.tcl."""
    found = {}
    for kind, value in SLACK.findall(text):
        if kind in found:
            raise MeasurementError(f"{kind} slack printed twice")
        try:
            found[kind] = float(value)
        except ValueError:
            raise MeasurementError(f"unreadable {kind} slack {value!r}") from None
        if not math.isfinite(found[kind]):
            raise MeasurementError(f"{kind} slack is {value}, so no path was timed")
    if set(found) != {"setup", "hold"}:
        raise MeasurementError(f"the timing run printed no {' or '.join(sorted({'setup', 'hold'} - set(found)))} slack")
    return found["setup"], found["hold"]


def worst(per_corner):
    """Worst setup and hold slack over the corners, each a (setup, hold) pair."""
    if not per_corner:
        raise MeasurementError("no corner was timed")
    return min(setup for setup, _ in per_corner.values()), min(hold for _, hold in per_corner.values())


def route_violations(report, log):
    """Violations left by the detailed router: its report's entries, checked against its log's last count."""
    if not report.is_file():
        raise MeasurementError(f"{report} is missing")
    if not log.is_file():
        raise MeasurementError(f"{log} is missing")
    text = report.read_text()
    entries = len(re.findall(r"^\s*violation type:", text, re.M))
    if text.strip() and entries == 0:
        raise MeasurementError(f"{report.name} holds text but no violation entry")
    counts = VIOLATIONS.findall(log.read_text())
    if not counts:
        raise MeasurementError(f"{log.name} reports no violation count")
    if int(counts[-1]) != entries:
        raise MeasurementError(f"{log.name} ends with {counts[-1]} violations, but {report.name} lists {entries}")
    return entries


def time_corner(corner):
    """Run flow/timing.tcl in OpenSTA at one corner and return its setup and hold slack."""
    for name in ("6_final.v", "6_final.spef"):
        if not (RESULTS / name).is_file():
            raise MeasurementError(f"{RESULTS / name} is missing; run make flow")
    environment = dict(os.environ, TISEL_LIBERTY=str(logic_power.liberty(CORNERS[corner])),
                       TISEL_NETLIST=str(RESULTS / "6_final.v"), TISEL_SPEF=str(RESULTS / "6_final.spef"),
                       TISEL_SDC=str(ROOT / "flow/constraint.sdc"))
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    print(f"flow: timing at {corner}", file=sys.stderr, flush=True)
    result = subprocess.run(["sta", "-no_init", "-exit", str(ROOT / "flow/timing.tcl")], capture_output=True,
                            text=True, env=environment, timeout=600)
    (folder / f"timing_{corner}.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        raise MeasurementError(f"OpenSTA exited with {result.returncode} at {corner}")
    return slacks(result.stdout)


def measure():
    setup, hold = worst({corner: time_corner(corner) for corner in CORNERS})
    return {"setup_slack_ns": setup, "hold_slack_ns": hold,
            "route_violations": route_violations(ROUTE_REPORT, ROUTE_LOG)}


def main():
    try:
        figures = measure()
    except (MeasurementError, subprocess.TimeoutExpired) as error:
        print(f"flow bench failed: {error}", file=sys.stderr)
        sys.exit(1)
    for name, value in figures.items():
        print(f"{name} = {value:.4f}" if isinstance(value, float) else f"{name} = {value}")


if __name__ == "__main__":
    main()
