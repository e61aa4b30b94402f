# SNDR of the model from a parameter file

import sys
from pathlib import Path

from . import model_bench, model_fit, model_run
from .rawfile import RawError
from .waveform import MeasurementError


def figures(path, folder):
    model_fit.read_parameters(path)
    folder.mkdir(parents=True, exist_ok=True)
    program = model_run.compile_bench(Path.cwd(), folder)
    return model_bench.sndr_figures(program, folder, path, path.stem)


if __name__ == "__main__":
    if len(sys.argv) != 3:
        print("usage: python3 -m measurement.model_sndr PARAMETERS FOLDER", file=sys.stderr)
        sys.exit(2)
    try:
        found = figures(Path(sys.argv[1]), Path(sys.argv[2]))
    except (MeasurementError, RawError) as error:
        print(f"measurement failed: {error}", file=sys.stderr)
        sys.exit(1)
    for name, value in found.items():
        print(f"{name} = {value:.6g}" if isinstance(value, float) else f"{name} = {value}")
