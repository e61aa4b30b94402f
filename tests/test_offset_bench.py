# Tests of the offset bench measurement

import pytest

from conftest import write_raw
from measurement import offset_bench
from measurement.waveform import MeasurementError
from test_transfer_bench import stair_run


def offset_run(tmp_path, levels, shift):
    """+0.4 V, then 0 V; VCO P runs shift Hz above VCO N's mirror image."""
    vectors = stair_run(levels, lambda v: 700e6 + 500e6 * v + shift, lambda v: 700e6 - 500e6 * v, first=40e-9, each=30e-9)
    write_raw(tmp_path / "offset.raw", vectors)


def test_a_known_offset(tmp_path):
    print("offset: 8 MHz against 800 MHz of full scale is +1%")
    offset_run(tmp_path, [0.4, 0.0], 8e6)
    figures = offset_bench.measure(tmp_path)
    assert figures["offset_pct"] == pytest.approx(1.0, abs=0.05)
    assert figures["fd_p04_mhz"] == pytest.approx(408, abs=1)


def test_a_negative_offset_keeps_its_sign(tmp_path):
    offset_run(tmp_path, [0.4, 0.0], -8e6)
    assert offset_bench.measure(tmp_path)["offset_pct"] == pytest.approx(-1.0, abs=0.05)


def test_a_run_without_zero_input_fails(tmp_path):
    offset_run(tmp_path, [0.4, 0.2], 0.0)
    with pytest.raises(MeasurementError):
        offset_bench.measure(tmp_path)


def test_a_known_offset_on_the_bench_timing(tmp_path):
    print("offset: zero for 24 ns from a 5 ns release, then 13 ns of full scale, reads +1%")
    vectors = stair_run([0.0, 0.4], lambda v: 700e6 + 500e6 * v + 8e6, lambda v: 700e6 - 500e6 * v, first=24e-9, each=13e-9)
    write_raw(tmp_path / "offset.raw", vectors)
    figures = offset_bench.measure(tmp_path)
    assert figures["offset_pct"] == pytest.approx(1.0, abs=0.05)
    assert figures["fd_p00_mhz"] == pytest.approx(8, abs=0.1)
