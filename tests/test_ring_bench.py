# Tests of the ring bench measurement

import numpy as np
import pytest

from conftest import ring_taps, write_raw
from measurement import phase, ring
from measurement.waveform import MeasurementError

STEP_TIME = 2e-12


def bench_vectors(late_tap=None, levels=(-0.4, -0.4)):
    """A ring bench run: enable at 5 ns, the input at levels[0] up to 36 ns and levels[1] from 37 ns."""
    time = np.arange(0, 72e-9, STEP_TIME)
    vectors = {"time": time, "v(vdda)": np.full(time.size, 1.2), "v(enable)": np.where(time > 5e-9, 1.2, 0.0),
               "v(xcore.vrp)": np.full(time.size, 0.7), "v(xcore.vrn)": np.full(time.size, 0.8)}
    level = np.interp(time, [0, 36e-9, 37e-9, 72e-9], [levels[0], levels[0], levels[1], levels[1]])
    vectors["v(srcp)"] = 0.25 + level / 2
    vectors["v(srcn)"] = 0.25 - level / 2
    for vco, period in (("p", 1.5e-9), ("n", 1.7e-9)):
        offsets = np.zeros(10)
        if vco == "n" and late_tap is not None:
            offsets[late_tap] = 0.017e-9
        taps = ring_taps(time, period, offsets, start=6e-9)
        for name in phase.COMB:
            vectors[f"v(xcore.d{vco}_{name})"] = taps[name]
    return vectors


def test_ring_bench_prints_even_steps(tmp_path):
    print("ring bench: synthetic even combs give near-zero step error")
    write_raw(tmp_path / "ring.raw", bench_vectors())
    figures = ring.measure(tmp_path)
    assert figures["step_error_pct"] < 0.5
    assert figures["lock_ns"] < 5
    assert figures["ab_first_delay_error_steps"] < 0.05
    assert figures["freq_p_m04_mhz"] == pytest.approx(1e3 / 1.5, rel=1e-3)
    assert figures["freq_n_m04_mhz"] == pytest.approx(1e3 / 1.7, rel=1e-3)
    assert figures["ring_supply_p_v"] == pytest.approx(0.7)


def test_ring_bench_refuses_a_second_input(tmp_path):
    print("ring bench: an input that moves during the run is refused")
    write_raw(tmp_path / "ring.raw", bench_vectors(levels=(-0.4, 0.4)))
    with pytest.raises(MeasurementError, match="one DC input"):
        ring.measure(tmp_path)


def test_ring_bench_finds_a_late_tap_on_the_second_vco(tmp_path):
    print("ring bench: B3 of VCO N 17 ps late gives a 10% step error")
    write_raw(tmp_path / "ring.raw", bench_vectors(late_tap=3))
    assert ring.measure(tmp_path)["step_error_pct"] == pytest.approx(10.0, abs=0.5)


def test_ring_bench_fails_without_its_raw_file(tmp_path, capsys, monkeypatch):
    monkeypatch.setattr("sys.argv", ["ring", str(tmp_path)])
    with pytest.raises(SystemExit) as stop:
        from measurement import report
        report.main(ring.measure)
    assert stop.value.code == 1
    captured = capsys.readouterr()
    assert "=" not in captured.out
    assert "cannot read" in captured.err
