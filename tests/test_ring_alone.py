# Tests of the ring_alone measurement

import numpy as np
import pytest

from conftest import ring_taps, write_raw
from measurement import phase, ring_alone
from measurement.waveform import MeasurementError

STEP_TIME = 2e-12


def ring_run(tmp_path, late_tap=None, supply_p=0.7):
    """Both VCOs released at 2 ns; ring nodes swing 0 to their supply."""
    time = np.arange(0, 40e-9, STEP_TIME)
    vectors = {"time": time, "v(vdda)": np.full(time.size, 1.2), "v(en)": np.where(time > 2e-9, 1.2, 0.0)}
    for vco, period, supply in (("p", 2.0e-9, supply_p), ("n", 1.2e-9, 0.8)):
        offsets = np.zeros(10)
        if vco == "p" and late_tap is not None:
            offsets[late_tap] = 0.02e-9
        taps = ring_taps(time, period, offsets, vdd=supply, start=3e-9)
        for name in phase.COMB:
            vectors[f"v({name[0]}{vco}{name[1]})"] = taps[name]
        vectors[f"v(vr{vco})"] = np.full(time.size, supply)
    write_raw(tmp_path / "ring_alone.raw", vectors)


def test_even_rings(tmp_path):
    print("ring_alone: even combs at 500 and 833 MHz")
    ring_run(tmp_path)
    figures = ring_alone.measure(tmp_path)
    assert figures["step_error_pct"] < 0.5
    assert figures["freq_p_mhz"] == pytest.approx(500, rel=1e-3)
    assert figures["freq_n_mhz"] == pytest.approx(1e3 / 1.2, rel=1e-3)


def test_a_late_node(tmp_path):
    print("ring_alone: B1 of VCO P 20 ps late is 10% of a 200 ps step")
    ring_run(tmp_path, late_tap=1)
    assert ring_alone.measure(tmp_path)["step_error_pct"] == pytest.approx(10.0, abs=0.5)


def test_a_dead_supply_fails(tmp_path):
    ring_run(tmp_path, supply_p=0.0)
    with pytest.raises(MeasurementError, match="never rose"):
        ring_alone.measure(tmp_path)
