# Tests of the edge bench measurement

import numpy as np
import pytest

from conftest import taps_from_phase, write_raw
from measurement import edge_bench, windows
from measurement.rawfile import RawError
from measurement.waveform import MeasurementError

STEP = 2e-12
RELEASE = 23.67e-9
OPEN = 45.05e-9
FREQUENCY = {"p": 640e6, "n": 290e6}


def edge_run(folder, steps_a_off=0, steps_b_off=0, clear_b=0, code=None, enables=1, log=True):
    """A first window at 640 and 290 MHz; ring A's steps of VCO P may be off by steps_a_off."""
    time = np.arange(0, 250e-9, STEP)
    enable = np.where(time > RELEASE, 1.2, 0.0)
    if enables == 2:
        enable[(time > 30e-9) & (time < 31e-9)] = 0.0
    vectors = {"time": time, "v(vdda)": np.full(time.size, 1.2), "v(enable)": enable}
    sample = np.zeros(time.size)
    for edge in (OPEN, OPEN + 180e-9):
        sample[(time >= edge) & (time < edge + 10e-9)] = 1.2
    vectors["v(xtop.xcore.sample)"] = sample
    steps = {}
    for vco, frequency in FREQUENCY.items():
        cycles = frequency * (time - 1e-9)
        for name, value in taps_from_phase(time, cycles).items():
            vectors[f"v(xtop.xcore.d{vco}_{name})"] = value
        steps[vco] = int(np.floor(np.interp(OPEN + 180e-9, time, cycles) * 10)
                         - np.floor(np.interp(OPEN, time, cycles) * 10))
    write_raw(folder / "adc_edge.raw", vectors)

    step_a = steps["p"] + steps_a_off
    step_b = steps["p"] + steps_b_off
    if code is None:
        code = step_a - steps["n"]
    values = [int((OPEN + 200e-9) * 1e12), code, 3, 1, 7, 4, step_a, 1, step_b, clear_b, step_a,
              steps["n"], 1, steps["n"], 0, steps["n"]]
    if log:
        (folder / "ctrl.log").write_text(" ".join(windows.FIELDS) + "\n" + " ".join(map(str, values)) + "\n")
    (folder / "ctrl_unknown.log").write_text("time_ps\n")
    return steps


def test_true_steps_give_no_error(tmp_path):
    print("adc_edge: 640 and 290 MHz over 180 ns give 1152 and 522 steps, code 630")
    steps = edge_run(tmp_path)
    figures = edge_bench.measure(tmp_path)
    assert steps == {"p": 1152, "n": 522}
    assert figures["code_error_lsb"] < 1.0
    assert figures["code"] == 630
    assert figures["advance_p"] == pytest.approx(1152, abs=0.1)
    assert figures["advance_n"] == pytest.approx(522, abs=0.1)
    assert figures["first_window_ns"] == pytest.approx(21.38, abs=0.05)
    assert (figures["open_p"], figures["close_p"], figures["open_n"], figures["close_n"]) == (3, 1, 7, 4)
    assert figures["decoder_pairs_compared"] == 0


def test_a_lost_period_is_ten_steps(tmp_path):
    print("adc_edge: ring A of VCO P ten steps short gives 10 LSB")
    edge_run(tmp_path, steps_a_off=-10)
    assert edge_bench.measure(tmp_path)["code_error_lsb"] == pytest.approx(10, abs=0.6)


def test_clear_decoders_that_differ_are_counted(tmp_path):
    print("adc_edge: ring A short by a period, ring B true, both clear")
    edge_run(tmp_path, steps_a_off=-10, clear_b=1)
    figures = edge_bench.measure(tmp_path)
    assert figures["decoder_disagreements"] == 1
    assert figures["decoder_pairs_compared"] == 1
    assert figures["steps_b_p"] - figures["steps_a_p"] == 10


def test_clear_decoders_that_agree_are_not_counted(tmp_path):
    edge_run(tmp_path, clear_b=1)
    figures = edge_bench.measure(tmp_path)
    assert figures["decoder_disagreements"] == 0
    assert figures["decoder_pairs_compared"] == 1


def test_two_enable_edges_fail(tmp_path):
    edge_run(tmp_path, enables=2)
    with pytest.raises(MeasurementError, match="one enable edge"):
        edge_bench.measure(tmp_path)


def test_a_missing_log_fails(tmp_path):
    edge_run(tmp_path, log=False)
    with pytest.raises(MeasurementError, match="cannot read"):
        edge_bench.measure(tmp_path)


def test_a_missing_raw_fails(tmp_path):
    edge_run(tmp_path)
    (tmp_path / "adc_edge.raw").unlink()
    with pytest.raises(RawError):
        edge_bench.measure(tmp_path)
