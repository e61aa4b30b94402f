# Tests of the powerdown bench measurement

import numpy as np
import pytest

from conftest import write_raw
from measurement import powerdown_bench
from measurement.waveform import MeasurementError


def run(floating=None, off_rail=None):
    """Two power-down copies that agree, with one node made to float or one bridge input half-way."""
    time = np.linspace(0, 100e-9, 41)
    ones = np.ones(time.size)
    vectors = {"time": time, "v(vdda)": 1.2 * ones, "v(hvss)": -1.2 * ones,
               "i(vsa)": -1e-7 * ones, "i(vib)": 2e-9 * ones, "i(vsd)": -3e-7 * ones}
    for name in ("a", "b", "xgm.xfoot.dt"):
        vectors[f"v(xlow.{name})"] = 0.0 * ones
        vectors[f"v(xhigh.{name})"] = -1.2 * ones
    vectors["v(xhigh.xgm.xfoot.dt)"] = 5 * ones
    if floating:
        vectors[f"v(xhigh.{floating})"] = -0.7 * ones
    for index, (device, kind) in enumerate(powerdown_bench.CUTS.values()):
        vectors[powerdown_bench.DEVICE.format(device=device, kind=kind)] = -(index + 1) * 1e-9 * ones
    for name in powerdown_bench.PORTS:
        vectors[f"v({name})"] = 0.0 * ones
        vectors[f"v(h{name})"] = -1.2 * ones
    if off_rail:
        vectors[f"v({off_rail})"] = 0.5 * ones
        vectors[f"v(h{off_rail})"] = -0.7 * ones
    return vectors


def test_quiet_copies_give_currents_and_no_float(tmp_path):
    print("powerdown: two agreeing copies, 0.1 uA analog, 2 nA bias pin, 0.3 uA logic")
    write_raw(tmp_path / "powerdown.raw", run())
    figures = powerdown_bench.measure(tmp_path)
    assert figures["floating_nodes"] == 0
    assert figures["bridge_inputs_off_rail"] == 0
    assert figures["idd_ua"] == pytest.approx(0.102)
    assert figures["logic_leak_ua"] == pytest.approx(0.3)


def test_a_node_that_depends_on_its_start_is_counted(tmp_path):
    write_raw(tmp_path / "powerdown.raw", run(floating="b"))
    assert powerdown_bench.measure(tmp_path)["floating_nodes"] == 1


def test_a_bridge_input_between_rails_is_counted(tmp_path):
    write_raw(tmp_path / "powerdown.raw", run(off_rail="q7"))
    figures = powerdown_bench.measure(tmp_path)
    assert figures["bridge_inputs_off_rail"] == 2
    assert figures["floating_nodes"] == 0


def test_a_node_without_its_partner_fails(tmp_path):
    vectors = run()
    del vectors["v(xhigh.b)"]
    write_raw(tmp_path / "powerdown.raw", vectors)
    with pytest.raises(MeasurementError, match="partner"):
        powerdown_bench.measure(tmp_path)


def test_each_cut_reports_its_own_leakage(tmp_path):
    print("powerdown: each branch and cut prints its own current in nA")
    write_raw(tmp_path / "powerdown.raw", run())
    figures = powerdown_bench.measure(tmp_path)
    for index, name in enumerate(powerdown_bench.CUTS):
        assert figures[f"leak_{name}_na"] == pytest.approx(index + 1)
