# Extracted coupling between the two VCOs

import os
import re
from pathlib import Path

from . import report
from .waveform import MeasurementError

CELL = "tisel_rings"
SUFFIX = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "a": 1e-18}
VCO_NET = {"p": re.compile(r"^(?:[ab]p[0-4]|vrp|tail_p|xvp[_./].+)$"),
           "n": re.compile(r"^(?:[ab]n[0-4]|vrn|tail_n|xvn[_./].+)$")}


def farads(word):
    """A SPICE capacitance value, with or without a scale suffix."""
    match = re.fullmatch(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)([fpnua]?)f?", word.lower())
    if not match:
        raise MeasurementError(f"cannot read the capacitance {word!r}")
    return float(match.group(1)) * SUFFIX.get(match.group(2), 1.0)


def vco_of(net):
    for vco, pattern in VCO_NET.items():
        if pattern.match(net.lower()):
            return vco
    return None


def capacitors(text):
    """(net, net, farads) of every capacitor inside the ring core's subcircuit."""
    found, inside, seen = [], False, False
    for number, line in enumerate(text.splitlines(), start=1):
        words = line.split()
        if not words:
            continue
        keyword = words[0].lower()
        if keyword == ".subckt" and len(words) > 1 and words[1].lower() == CELL:
            inside, seen = True, True
        elif keyword == ".ends":
            inside = False
        elif inside and keyword.startswith("c"):
            if len(words) < 4:
                raise MeasurementError(f"line {number} is not a capacitor: {line.strip()!r}")
            found.append((words[1], words[2], farads(words[3])))
    if not seen:
        raise MeasurementError(f"the netlist holds no subcircuit {CELL}")
    if not found:
        raise MeasurementError(f"{CELL} has no capacitor, so it was not extracted")
    return found


def measure(folder):
    netlist = os.environ.get("SIGNOFF_NETLIST")
    if not netlist:
        raise MeasurementError("SIGNOFF_NETLIST must name the extracted netlist")
    try:
        text = Path(netlist).read_text()
    except OSError as error:
        raise MeasurementError(f"cannot read {netlist}: {error.strerror}") from None

    # keep the largest capacitance from a node of one VCO to a node of the other
    worst, pair = 0.0, ("none", "none")
    for first, second, value in capacitors(text):
        if {vco_of(first), vco_of(second)} == {"p", "n"} and value > worst:
            worst, pair = value, (first, second)
    print(f"largest coupling between the VCOs: {worst * 1e15:.4g} fF, {pair[0]} to {pair[1]}")
    return {"pn_coupling_ff": worst * 1e15}


if __name__ == "__main__":
    report.main(measure)
