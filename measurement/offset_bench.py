# offset measurement

from . import report
from .frequencies import differential
from .rawfile import transient
from .transfer import offset_share
from .waveform import MeasurementError

# The offset is read against a spread of tens of MHz, so the zero input is read 14 ns after the
# release, where both rings run within 0.2% of their settled rate and alike.
WAKE = 14e-9
SHORTEST = 10e-9


def measure(folder):
    inputs, values = differential(transient(folder / "offset.raw"), wake=WAKE, shortest=SHORTEST)
    if inputs.size != 2:
        raise MeasurementError(f"expected a full-scale input and zero, found {inputs.size} DC inputs")
    figures = {"offset_pct": offset_share(inputs, values)}
    for volts, value in zip(inputs, values):
        figures[f"fd_{report.volts_label(volts)}_mhz"] = float(value) / 1e6
    return figures


if __name__ == "__main__":
    report.main(measure)
