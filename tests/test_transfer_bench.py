# Tests of the transfer bench measurement

import numpy as np
import pytest

from conftest import taps_from_phase, write_raw
from measurement import phase, transfer_bench
from measurement.waveform import MeasurementError

STEP = 0.5e-12


def stair_run(levels, fp, fn, first=45e-9, each=26e-9):
    """A transfer run: enable at 5 ns, input stairs, VCO frequencies fp(v) and fn(v) on each stair."""
    ends = first + each * np.arange(len(levels))
    time = np.arange(0, ends[-1], STEP)
    index = np.minimum(np.searchsorted(ends, time, side="right"), len(levels) - 1)
    volts = np.asarray(levels)[index]
    vectors = {"time": time, "v(vdda)": np.full(time.size, 1.2), "v(enable)": np.where(time > 5e-9, 1.2, 0.0),
               "v(srcp)": 0.25 + volts / 2, "v(srcn)": 0.25 - volts / 2}
    for vco, sign in (("p", 1), ("n", -1)):
        vectors[f"i(@n.xvcos.xgm.xout_{vco}.nsg13_lv_pmos[ids])"] = -(100e-6 + sign * 100e-6 * volts)
        vectors[f"v(xvcos.itail_{vco})"] = 0.7 + sign * 0.2 * volts
    for vco, law in (("p", fp), ("n", fn)):
        cycles = np.cumsum(law(volts)) * STEP
        for name, value in taps_from_phase(time, cycles).items():
            vectors[f"v(d{vco}_{name})"] = value
    return vectors


def test_transfer_of_a_known_cubic(tmp_path):
    print("transfer: 700 MHz +/- 450 MHz/V with a cubic term, 17 inputs")
    levels = np.linspace(-0.4, 0.4, 17)
    fp = lambda v: 700e6 + 450e6 * v + 300e6 * v**3
    fn = lambda v: 700e6 - 450e6 * v
    write_raw(tmp_path / "transfer.raw", stair_run(levels, fp, fn))
    figures = transfer_bench.measure(tmp_path)
    fd = fp(levels) - fn(levels)
    line = fd[0] + (levels - levels[0]) * (fd[-1] - fd[0]) / 0.8
    assert figures["inl_pct"] == pytest.approx(np.max(np.abs(fd - line)) / (fd[-1] - fd[0]) * 100, rel=0.05)
    assert figures["span_mhz"] == pytest.approx(min(fd[-1], -fd[0]) / 1e6, rel=0.002)
    assert figures["fd_top_mhz"] > 0 > figures["fd_bottom_mhz"]


def test_tail_currents_and_output_headroom(tmp_path):
    print("transfer: tails 100 +/- 100 uA/V, output Vsd 0.5 V less 0.2 V/V")
    levels = np.linspace(-0.4, 0.4, 17)
    write_raw(tmp_path / "transfer.raw", stair_run(levels, lambda v: 700e6 + 400e6 * v, lambda v: 700e6 - 400e6 * v))
    figures = transfer_bench.measure(tmp_path)
    assert figures["tail_p_p04_ua"] == pytest.approx(140, abs=0.5)
    assert figures["tail_n_p04_ua"] == pytest.approx(60, abs=0.5)
    assert figures["tail_p_m04_ua"] == pytest.approx(60, abs=0.5)
    assert figures["tail_n_0_ua"] == pytest.approx(100, abs=0.5)
    assert figures["output_vsd_min_v"] == pytest.approx(0.42, abs=0.005)


def test_transfer_needs_seventeen_inputs(tmp_path):
    levels = np.linspace(-0.4, 0.4, 5)
    write_raw(tmp_path / "transfer.raw", stair_run(levels, lambda v: 700e6 + 400e6 * v, lambda v: 700e6 - 400e6 * v))
    with pytest.raises(MeasurementError, match="17"):
        transfer_bench.measure(tmp_path)


def test_bench_timing_of_forty_and_sixteen_ns(tmp_path):
    print("transfer: 40 ns on the first input and 16 ns on each step, as the bench runs")
    levels = np.linspace(-0.4, 0.4, 17)
    write_raw(tmp_path / "transfer.raw", stair_run(levels, lambda v: 700e6 + 400e6 * v, lambda v: 700e6 - 400e6 * v,
                                                    first=40e-9, each=15e-9))
    figures = transfer_bench.measure(tmp_path)
    assert figures["span_mhz"] == pytest.approx(320, rel=0.002)
    assert figures["inl_pct"] < 0.05
