# Tests of the counted power-down measurement

import numpy as np
import pytest

from conftest import write_raw
from measurement import powerdown_counted
from measurement.waveform import MeasurementError

FALL = 50.05e-9


def run(folder, stuck=None, idle=None, end=192e-9, analog=-1.1e-6, bias=0.2e-6, enables=1):
    """Eight dividers toggle every 2 ns while counting and settle to their power-down levels.

    stuck names a divider left with q high and y half-way; idle one that never toggled."""
    time = np.arange(0, end, 0.1e-9)
    vdd = 1.32
    enable = np.where((time > 1e-9) & (time < FALL), vdd, 0.0)
    if enables == 2:
        enable[(time > 30e-9) & (time < 31e-9)] = 0.0
    vectors = {"time": time, "v(vdda)": np.full(time.size, vdd), "v(enable)": enable,
               "i(vsa)": np.full(time.size, analog), "i(vib)": np.full(time.size, bias)}
    counting = (time > 20e-9) & (time < FALL)
    for index, divider in enumerate(powerdown_counted.DIVIDERS):
        toggle = np.floor(time / 2e-9 + index / 8) % 2
        q = np.where(counting, vdd * toggle, 0.0)
        q[(time >= FALL) & (time < FALL + 2e-9)] = vdd * (index % 2)
        if divider == idle:
            q = np.zeros(time.size)
        levels = {name: np.full(time.size, level * vdd) for name, level in powerdown_counted.LEVELS.items()}
        if divider == stuck:
            q[time >= FALL] = vdd
            levels["y"][time >= FALL] = 0.56
            levels["s"][time >= FALL] = 0.0
            levels["x"][time >= FALL] = 0.0
        vectors[f"v(c{index})"] = q
        for name in ("x", "y", "s"):
            vectors[f"v(xcore.xcount_{divider}.{name})"] = levels[name]
    write_raw(folder / "powerdown_counted.raw", vectors)


def test_settled_dividers(tmp_path):
    print("powerdown_counted: 1.1 uA analog and 0.2 uA bias pin, every divider at its level")
    run(tmp_path)
    figures = powerdown_counted.measure(tmp_path)
    assert figures["idd_ua"] == pytest.approx(1.3)
    assert figures["divider_nodes_astray"] == 0
    assert figures["dividers_high_at_fall"] == 4


def test_a_stuck_divider_is_counted(tmp_path):
    print("powerdown_counted: one divider left with q high, y half-way, s and x low")
    run(tmp_path, stuck="n_a2", analog=-104e-6)
    figures = powerdown_counted.measure(tmp_path)
    assert figures["divider_nodes_astray"] == 4
    assert figures["idd_ua"] == pytest.approx(104.2)


def test_a_divider_that_never_counted_fails(tmp_path):
    run(tmp_path, idle="p_b0")
    with pytest.raises(MeasurementError, match="7 of 8 dividers counted"):
        powerdown_counted.measure(tmp_path)


def test_a_short_run_fails(tmp_path):
    run(tmp_path, end=150e-9)
    with pytest.raises(MeasurementError, match="before"):
        powerdown_counted.measure(tmp_path)


def test_two_falls_of_enable_fail(tmp_path):
    run(tmp_path, enables=2)
    with pytest.raises(MeasurementError, match="fell 2 times"):
        powerdown_counted.measure(tmp_path)
