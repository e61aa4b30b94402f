# Figure printing

import os
import sys
from pathlib import Path

from .rawfile import RawError
from .waveform import MeasurementError


def volts_label(volts):
    """A figure name's part for an input level: -0.4 V becomes m04."""
    return f"{volts:+.1f}".replace("+", "p").replace("-", "m").replace(".", "")


def run_folder():
    """The bench's run folder: the first argument, else $SIGNOFF_DIR."""
    folder = sys.argv[1] if len(sys.argv) > 1 else os.environ.get("SIGNOFF_DIR")
    if not folder:
        raise MeasurementError("no run folder given and SIGNOFF_DIR is not set")
    path = Path(folder)
    if not path.is_dir():
        raise MeasurementError(f"run folder {path} does not exist")
    return path


def main(measure):
    """Run measure(folder), print its figures as 'name = value', or fail with a message and no figure."""
    try:
        figures = measure(run_folder())
    except (MeasurementError, RawError) as error:
        print(f"measurement failed: {error}", file=sys.stderr)
        sys.exit(1)
    for name, value in figures.items():
        print(f"{name} = {value:.6g}" if isinstance(value, float) else f"{name} = {value}")
