# Tests of the wake bench measurement

import numpy as np
import pytest

from conftest import taps_from_phase, write_raw
from measurement import phase, wake_bench, windows
from measurement.waveform import MeasurementError

LOGIC_MW = 0.25
ROUTED_LOGIC_POWER = wake_bench.routed_logic_power
STEP = 2e-12
OPENS = [25.05e-9, 225.05e-9, 425.05e-9]
FREQUENCY = {"p": 900e6, "n": 500e6}


@pytest.fixture(autouse=True)
def routed_logic(monkeypatch):
    """Stand in for the routed netlist's power and record the interval asked for."""
    asked = []

    def logic(folder, start, end):
        asked.append((start, end))
        return LOGIC_MW

    monkeypatch.setattr(wake_bench, "routed_logic_power", logic)
    return asked


def pulse_train(time, starts, width):
    value = np.zeros(time.size)
    for start in starts:
        value[(time >= start) & (time < start + width)] = 1.2
    return value


def wake_run(tmp_path, first_code=None, gate_delay=20e-12, rate_p=None, end=630e-9):
    """Windows at full scale: steps from the tap phase, codes steps_p - steps_n.

    rate_p, a function of time, replaces VCO P's fixed frequency."""
    time = np.arange(0, end, STEP)
    closes = [start + 180e-9 for start in OPENS]
    vectors = {"time": time, "v(vdda)": np.full(time.size, 1.2), "v(vddd)": np.full(time.size, 1.2),
               "v(enable)": np.where(time > 4.55e-9, 1.2, 0.0), "v(srcp)": np.full(time.size, 0.45),
               "v(srcn)": np.full(time.size, 0.05), "i(vsa)": np.full(time.size, -1e-3),
               "i(vib)": np.full(time.size, 2e-5), "i(vsd)": np.full(time.size, -1e-4)}
    for index, (device, kind) in enumerate(wake_bench.BRANCHES.values()):
        vectors[wake_bench.GM.format(device=device, kind=kind)] = np.full(time.size, -(index + 1) * 1e-5)
    vectors["v(xtop.xcore.sample)"] = pulse_train(time, sorted(OPENS + closes), 10e-9)
    gate = np.zeros(time.size)
    for start, end in zip(OPENS, closes):
        gate[(time >= start + gate_delay) & (time < end + gate_delay)] = 1.2
    vectors["v(xtop.xcore.gate)"] = gate
    steps = {}
    for vco, frequency in FREQUENCY.items():
        cycles = frequency * (time - 1e-9)
        if vco == "p" and rate_p is not None:
            cycles = np.cumsum(rate_p(time)) * STEP
        for name, value in taps_from_phase(time, cycles).items():
            vectors[f"v(xtop.xcore.d{vco}_{name})"] = value
        steps[vco] = [int(np.floor(np.interp(close, time, cycles) * 10) - np.floor(np.interp(start, time, cycles) * 10))
                      for start, close in zip(OPENS, closes) if close < time[-1]]
    write_raw(tmp_path / "adc_wake.raw", vectors)

    lines = [" ".join(windows.FIELDS)]
    for index, start in enumerate(OPENS[:len(steps["p"])]):
        code = steps["p"][index] - steps["n"][index]
        if index == 0 and first_code is not None:
            code = first_code
        values = [int((start + 200e-9) * 1e12), code, 0, 0, 0, 0,
                  steps["p"][index], 1, steps["p"][index], 1, steps["p"][index],
                  steps["n"][index], 1, steps["n"][index], 1, steps["n"][index]]
        lines.append(" ".join(map(str, values)))
    (tmp_path / "ctrl.log").write_text("\n".join(lines) + "\n")
    (tmp_path / "ctrl_unknown.log").write_text("time_ps\n")
    return steps


def test_settled_wake_has_no_first_window_error(tmp_path):
    print("adc_wake: 900 and 500 MHz VCOs, codes from the taps")
    steps = wake_run(tmp_path)
    figures = wake_bench.measure(tmp_path)
    assert steps["p"][0] - steps["n"][0] == pytest.approx(720, abs=2)
    assert figures["first_error_pct"] == pytest.approx(0.0, abs=0.2)
    assert figures["code_error_lsb"] < 1.0
    assert figures["skew_ps"] == pytest.approx(20.0, abs=3.0)
    assert figures["first_window_ns"] == pytest.approx(20.5, abs=0.1)
    assert figures["analog_power_mw"] == pytest.approx(1.2 * (1e-3 + 2e-5) * 1e3, rel=1e-3)


def test_steps_over_the_gate_come_from_the_taps(tmp_path):
    print("adc_wake: 180 ns gate at 900 and 500 MHz gives 1620 and 900 steps")
    wake_run(tmp_path)
    figures = wake_bench.measure(tmp_path)
    assert figures["steps_p"] == pytest.approx(1620, abs=0.05)
    assert figures["steps_n"] == pytest.approx(900, abs=0.05)


def test_power_adds_the_logic_over_the_first_period(tmp_path, routed_logic):
    print("adc_wake: 1.224 mW analog, 0.12 mW kit cells and 0.25 mW logic over 25.05 to 225.05 ns")
    wake_run(tmp_path)
    figures = wake_bench.measure(tmp_path)
    assert routed_logic == [pytest.approx((OPENS[0], OPENS[0] + 200e-9), abs=50e-12)]
    assert figures["kit_cell_power_mw"] == pytest.approx(0.12, rel=1e-3)
    assert figures["logic_power_mw"] == LOGIC_MW
    assert figures["power_mw"] == pytest.approx(1.224 + 0.12 + LOGIC_MW, rel=1e-3)


def test_a_failing_logic_power_fails_the_bench(tmp_path):
    wake_run(tmp_path)

    def broken(folder, start, end):
        raise MeasurementError("the replay wrote no activity")

    with pytest.raises(MeasurementError, match="no activity"):
        wake_bench.measure(tmp_path, logic=broken)


def test_logic_power_needs_the_corner(tmp_path, monkeypatch):
    monkeypatch.delenv("SIGNOFF_PROCESS", raising=False)
    with pytest.raises(MeasurementError, match="SIGNOFF_PROCESS"):
        ROUTED_LOGIC_POWER(tmp_path, 0.0, 200e-9)


def test_a_short_first_window_shows_as_its_share_of_full_scale(tmp_path):
    print("adc_wake: a first code 14.4 codes short is 1% of a 1440-code full scale")
    steps = wake_run(tmp_path, first_code=None)
    settled = steps["p"][2] - steps["n"][2]
    wake_run(tmp_path, first_code=settled - round(0.01 * 2 * settled))
    assert wake_bench.measure(tmp_path)["first_error_pct"] == pytest.approx(1.0, abs=0.1)


def test_missing_log_fails(tmp_path):
    wake_run(tmp_path)
    (tmp_path / "ctrl.log").unlink()
    with pytest.raises(MeasurementError, match="cannot read"):
        wake_bench.measure(tmp_path)


def test_branch_currents_are_named_right(tmp_path):
    print("adc_wake: each transconductor branch reports its own current")
    wake_run(tmp_path)
    figures = wake_bench.measure(tmp_path)
    for index, name in enumerate(wake_bench.BRANCHES):
        assert figures[f"gm_{name}_ua"] == pytest.approx((index + 1) * 10, rel=1e-6)


def test_a_slow_start_is_read_against_the_end_rate(tmp_path):
    print("adc_wake: VCO P at 700 MHz until 85 ns, then 900 MHz; settled code 720 from the end rate")
    steps = wake_run(tmp_path, rate_p=lambda time: np.where(time < 85e-9, 700e6, 900e6), end=240e-9)
    figures = wake_bench.measure(tmp_path)
    first = steps["p"][0] - steps["n"][0]
    assert first == pytest.approx(720 - 2 * 60, abs=2)
    assert figures["settled_code"] == pytest.approx(720, abs=0.5)
    assert figures["first_error_pct"] == pytest.approx(120 / 1440 * 100, abs=0.2)
    assert figures["settle_drift_pct"] == pytest.approx(0.0, abs=0.05)


def test_a_rate_still_moving_shows_as_drift(tmp_path):
    print("adc_wake: VCO P rising by 1 MHz per ns, 40 MHz between the two last 40 ns spans")
    wake_run(tmp_path, rate_p=lambda time: 700e6 + 1e15 * time, end=240e-9)
    figures = wake_bench.measure(tmp_path)
    drift = 40e6 * 10 * 180e-9
    assert figures["settle_drift_pct"] == pytest.approx(drift / (2 * figures["settled_code"]) * 100, rel=0.05)


def test_a_run_shorter_than_one_conversion_period_fails(tmp_path):
    wake_run(tmp_path, end=222e-9)
    with pytest.raises(MeasurementError, match="before the first conversion period"):
        wake_bench.measure(tmp_path)
