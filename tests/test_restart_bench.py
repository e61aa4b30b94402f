# Tests of the restart bench measurement

import numpy as np
import pytest

from conftest import taps_from_phase, write_raw
from measurement import restart_bench, windows
from measurement.waveform import MeasurementError

STEP = 2e-12
OPENS = (35.05e-9, 165.05e-9)
DROP = (125.3e-9, 135.3e-9)


def restart_run(folder, opens=OPENS, closed=(False, True), steps_off=0, unknown=0, drop=True, start_glitch=False):
    """A run whose enable drops mid-window; the second window after the restart is logged."""
    time = np.arange(0, 370e-9, STEP)
    enable = np.where(time > 5.3e-9, 1.2, 0.0)
    if drop:
        enable[(time > DROP[0]) & (time < DROP[1])] = 0.0
    if start_glitch:
        enable[:3] = 0.6
    vectors = {"time": time, "v(vdda)": np.full(time.size, 1.2), "v(enable)": enable}
    sample = np.zeros(time.size)
    for start, close in zip(opens, closed):
        for edge in (start, start + 180e-9)[:1 + close]:
            sample[(time >= edge) & (time < edge + 10e-9)] = 1.2
    vectors["v(xtop.xcore.sample)"] = sample
    steps = {}
    for vco, frequency in (("p", 800e6), ("n", 600e6)):
        for name, value in taps_from_phase(time, frequency * time).items():
            vectors[f"v(xtop.xcore.d{vco}_{name})"] = value
        steps[vco] = int(round(10 * 180e-9 * frequency))
    write_raw(folder / "adc_restart.raw", vectors)

    rows = [" ".join(windows.FIELDS)]
    for start, close in zip(opens, closed):
        if close:
            code = steps["p"] - steps["n"]
            values = [int((start + 200e-9) * 1e12), code, 0, 0, 0, 0, steps["p"] + steps_off, 1, 0, 0,
                      steps["p"] + steps_off, steps["n"], 1, 0, 0, steps["n"]]
            rows.append(" ".join(map(str, values)))
    (folder / "ctrl.log").write_text("\n".join(rows) + "\n")
    (folder / "ctrl_unknown.log").write_text("time_ps\n" + "".join(f"{130000 + index}\n" for index in range(unknown)))


def test_a_clean_restart(tmp_path):
    print("adc_restart: the window after the restart decodes true steps")
    restart_run(tmp_path)
    figures = restart_bench.measure(tmp_path)
    assert figures["code_error_lsb"] < 1.0
    assert figures["unknown_cycles"] == 0
    assert figures["code"] == 360
    assert figures["first_window_ns"] == pytest.approx(29.75, abs=0.1)


def test_wrong_steps_after_the_restart(tmp_path):
    print("adc_restart: steps 4 high after the restart give 4 LSB")
    restart_run(tmp_path, steps_off=4)
    assert restart_bench.measure(tmp_path)["code_error_lsb"] == pytest.approx(4, abs=0.6)


def test_unknown_cycles_are_counted(tmp_path):
    restart_run(tmp_path, unknown=3)
    assert restart_bench.measure(tmp_path)["unknown_cycles"] == 3


def test_a_window_across_the_drop_fails(tmp_path):
    print("adc_restart: a window that runs on through the drop is refused")
    restart_run(tmp_path, opens=OPENS[:1], closed=(True,))
    with pytest.raises(MeasurementError, match="spans the enable drop"):
        restart_bench.measure(tmp_path)


def test_a_run_without_the_drop_fails(tmp_path):
    restart_run(tmp_path, drop=False)
    with pytest.raises(MeasurementError, match="drop once"):
        restart_bench.measure(tmp_path)


def test_a_glitch_at_time_zero_is_not_an_edge(tmp_path):
    print("adc_restart: enable starting near mid-rail for a few ps is not a drop")
    restart_run(tmp_path, start_glitch=True)
    assert restart_bench.measure(tmp_path)["code_error_lsb"] < 1.0
