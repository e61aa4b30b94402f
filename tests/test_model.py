# Real-number model with tisel_ctrl in Icarus

import shutil
import subprocess
from pathlib import Path

import numpy as np
import pytest

from measurement import model_fit, model_run, spectrum
from measurement.waveform import MeasurementError

ROOT = Path(__file__).resolve().parents[1]
GATE = 180e-9
INPUTS = np.array([-0.4, -0.137, 0.0, 0.011, 0.25, 0.4])


def parameters():
    """Parameters with a cubic in each VCO, uneven steps, skews and odd start phases."""
    values = {"vcm": 0.25, "f0_p": 4.63e8, "k1_p": 3.9e8, "k2_p": -2e7, "k3_p": -5e7,
              "f0_n": 4.71e8, "k1_n": 4.05e8, "k2_n": 1e7, "k3_n": -3e7,
              "skew_p": 35e-12, "skew_n": -20e-12, "phase0_p": 3.7, "phase0_n": 8.2, "start_delay": 10e-9,
              "sample_delay": 60e-12, "gate_delay": 60e-12, "latch_delay": 80e-12, "divider_delay": 100e-12}
    rng = np.random.default_rng(7)
    for vco in "pn":
        steps = 0.1 + rng.uniform(-0.012, 0.012, 10)
        steps /= steps.sum()
        values.update({f"step_{vco}_{index}": float(share) for index, share in enumerate(steps)})
    return values


@pytest.fixture(scope="module")
def program(tmp_path_factory):
    if shutil.which("iverilog") is None or shutil.which("vvp") is None:
        pytest.fail("iverilog or vvp is not installed")
    return model_run.compile_bench(ROOT, tmp_path_factory.mktemp("model"))


def test_dc_codes_follow_the_frequencies(program, tmp_path):
    print("model: mean codes at six DC inputs against 10 steps x 180 ns x (fP - fN)")
    path = tmp_path / "test.params"
    model_fit.write_parameters(path, parameters(), ["test"])
    means, log = model_run.levels(program, tmp_path / "run", path, INPUTS, 40, phases=True)
    expected = 10 * GATE * model_fit.differential_frequency(parameters(), INPUTS)
    assert np.max(np.abs(means - expected)) < 1.0

    # each VCO's own frequency from its phase
    found = model_run.frequencies(log, INPUTS.size)
    for index, vco in enumerate("pn"):
        cubic = [parameters()[f"{key}_{vco}"] for key in ("f0", "k1", "k2", "k3")]
        assert found[:, index] == pytest.approx(model_fit.evaluate(cubic, model_fit.own_input(vco, INPUTS)), rel=1e-4)


def test_sine_codes_follow_the_input(program, tmp_path):
    print("model: a sine in two joined stretches is one clean tone")
    path = tmp_path / "test.params"
    model_fit.write_parameters(path, parameters(), ["test"])
    codes = model_run.sine(program, tmp_path / "sine", path, 0.356, 67 * 5e6 / 256, 256, 2)
    assert spectrum.sndr_db(codes, 67) > 40.0


def test_one_run_at_a_time_keeps_the_order(program, tmp_path, monkeypatch):
    print("model: stretches run one at a time join in the same order as side by side")
    path = tmp_path / "test.params"
    model_fit.write_parameters(path, parameters(), ["test"])
    together = model_run.sine(program, tmp_path / "together", path, 0.356, 67 * 5e6 / 128, 128, 2)
    monkeypatch.setenv("TISEL_PROCESSES", "1")
    alone = model_run.sine(program, tmp_path / "alone", path, 0.356, 67 * 5e6 / 128, 128, 2)
    assert np.array_equal(together, alone)
    assert not np.array_equal(together[:64], together[64:])


def test_missing_key_stops_the_model(program, tmp_path):
    print("model: a parameter file without skew_n stops the run")
    path = tmp_path / "bad.params"
    model_fit.write_parameters(path, parameters(), ["test"])
    path.write_text("\n".join(line for line in path.read_text().splitlines() if not line.startswith("skew_n")) + "\n")
    with pytest.raises(MeasurementError):
        model_run.levels(program, tmp_path / "run", path, INPUTS[:1], 2)


@pytest.mark.parametrize("corner", ["typical", "slow", "fast"])
def test_committed_parameters_are_complete(corner):
    print(f"model: model/{corner}.params says it is generated and holds every key")
    path = ROOT / "model" / f"{corner}.params"
    assert "generated" in path.read_text().splitlines()[0]
    values = model_fit.read_parameters(path)
    assert sum(values[f"step_p_{index}"] for index in range(10)) == pytest.approx(1.0, abs=1e-6)
    assert sum(values[f"step_n_{index}"] for index in range(10)) == pytest.approx(1.0, abs=1e-6)


def tap_run(tmp_path, skew):
    """Latched taps of VCO P at 300 phases over one period, with tap 5 falling at 0.46 of the period."""
    values = parameters()
    values.update({"f0_p": 5e8, "k1_p": 0.0, "k2_p": 0.0, "k3_p": 0.0, "skew_p": skew, "phase0_p": 0.0,
                   "start_delay": 5e-9})
    values.update({f"step_p_{index}": 0.1 for index in range(10)})
    values.update({"step_p_4": 0.06, "step_p_5": 0.14})
    path = tmp_path / "taps.params"
    model_fit.write_parameters(path, values, ["test"])
    program = tmp_path / "tb_model_taps.vvp"
    subprocess.run(["iverilog", "-g2012", "-o", str(program), str(ROOT / "tests/logic/tb_model_taps.sv"),
                    str(ROOT / model_run.MODEL)], check=True)
    run = subprocess.run(["vvp", "-n", str(program), f"+model={path}"], capture_output=True, text=True,
                         timeout=60, check=True)
    rows = [line.split() for line in run.stdout.splitlines() if line.startswith("sample ")]
    assert len(rows) == 300, run.stdout[-1000:]
    fraction = np.array([float(row[1]) / 10 % 1 for row in rows])
    bits = np.array([[int(bit) for bit in row[3][::-1]] for row in rows])
    return fraction, bits


@pytest.mark.parametrize("skew", [20e-12, -20e-12])
def test_taps_rise_at_the_partner_fall(tmp_path, skew):
    print(f"model: each tap rises where its partner falls, skew {skew * 1e12:+.0f} ps")
    fraction, bits = tap_run(tmp_path, skew)

    # A0 falls at 0 and B0 at 0.46 of the period; each rises the skew after the other falls
    shift = skew * 5e8
    expected_a0 = ~((fraction >= 0.0) & (fraction < 0.46 + shift))
    expected_b0 = ~(((fraction >= 0.46) & (fraction < 1.0 + shift)) | (fraction < shift))
    clear = (np.abs(fraction - 0.46 - shift) > 0.004) & (np.abs(fraction - 0.46) > 0.004)
    clear &= (np.abs(fraction - shift % 1) > 0.004) & (fraction > 0.004) & (fraction < 0.996)
    assert np.count_nonzero((fraction > 0.47) & (fraction < 0.51)) > 5
    assert np.array_equal(bits[clear, 0].astype(bool), expected_a0[clear])
    assert np.array_equal(bits[clear, 5].astype(bool), expected_b0[clear])
