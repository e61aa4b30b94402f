# Icarus decoder bench

import re
import shutil
import subprocess
from pathlib import Path

import pytest

from measurement import model_run

ROOT = Path(__file__).resolve().parents[1]


def test_decoder_bench_in_icarus(tmp_path):
    print("logic: Icarus decoder bench around tisel_ctrl")
    if shutil.which("iverilog") is None or shutil.which("vvp") is None:
        pytest.fail("iverilog or vvp is not installed")
    program = tmp_path / "tb_decoder.vvp"
    subprocess.run(["iverilog", "-g2012", "-o", str(program), str(ROOT / "tests/logic/tb_decoder.sv"),
                    *[str(ROOT / source) for source in model_run.LOGIC]], check=True)
    run = subprocess.run(["vvp", "-n", str(program)], capture_output=True, text=True, timeout=120, check=True)
    failures = re.search(r"^failures = (\d+)$", run.stdout, re.M)
    unknown = re.search(r"^unknown_outputs = (\d+)$", run.stdout, re.M)
    assert failures and unknown, "the bench printed no summary"
    assert int(failures.group(1)) == 0, run.stdout[-2000:]
    assert int(unknown.group(1)) == 0, run.stdout[-2000:]
