# Model bench decks and readings

import numpy as np
import pytest

from conftest import write_raw, taps_from_phase
from measurement import model_bench, phase
from measurement.rawfile import transient
from measurement.waveform import MeasurementError


def test_stair_holds_each_level():
    print("model_bench: input stair of three levels")
    text, stop = model_bench.stair([0.1, 0.2, 0.3])
    assert text == "0.000n 0.1 40.000n 0.1 41.000n 0.2 56.000n 0.2 57.000n 0.3 72.000n 0.3"
    assert stop == pytest.approx(72e-9)


def test_stair_of_the_ring_deck():
    print("model_bench: the ring deck's shorter stair")
    text, stop = model_bench.stair([1.0, 2.0], 1e-4, 26e-9, 13e-9)
    assert text == "0.000n 0.0001 26.000n 0.0001 27.000n 0.0002 39.000n 0.0002"
    assert stop == pytest.approx(39e-9)


def test_ring_deck_replaces_the_transconductor(tmp_path):
    print("model_bench: the ring deck drives both tails from current sources")
    (tmp_path / "netlists").mkdir()
    (tmp_path / "netlists/tisel_vcos.sp").write_text(f".subckt tisel_vcos a\n{model_bench.GM_LINE}\n.ends\n")
    deck = model_bench.ring_deck("h.spice", "c.spice", tmp_path, np.linspace(50e-6, 150e-6, 6))
    assert model_bench.GM_LINE not in deck
    assert "itest_p vdda itail_p pwl(0.000n 0 5.000n 0 6.000n 5e-05 31.000n 5e-05 32.000n 7e-05 45.000n 7e-05 " in deck
    assert "itest_n vdda itail_n pwl(0.000n 0 5.000n 0 6.000n 0.00015 " in deck
    assert "netlists/tisel_core.sp" in deck and " tisel_core\n" in deck


def test_ring_deck_without_the_transconductor_line_fails(tmp_path):
    print("model_bench: a VCO netlist without its transconductor line fails")
    (tmp_path / "netlists").mkdir()
    (tmp_path / "netlists/tisel_vcos.sp").write_text(".subckt tisel_vcos a\n.ends\n")
    with pytest.raises(MeasurementError):
        model_bench.ring_deck("h.spice", "c.spice", tmp_path, np.linspace(50e-6, 150e-6, 6))


def ring_run(path, currents, frequency_of, skew=0.0):
    """Taps of both VCOs on a current stair, each VCO's frequency frequency_of(current)."""
    time = np.arange(0, model_bench.RING_FIRST + 5 * model_bench.RING_STEP, 5e-12)
    vectors = {"time": time, "v(vdda)": np.full(time.size, 1.2), "v(enable)": np.where(time > 5.05e-9, 1.2, 0.0)}
    for vco, order in (("p", currents), ("n", currents[::-1])):
        text, _ = model_bench.stair(list(order), 1e4, model_bench.RING_FIRST, model_bench.RING_STEP)
        words = text.split()
        moments = [float(word[:-1]) * 1e-9 for word in words[0::2]]
        marker = np.interp(time, moments, [float(word) for word in words[1::2]])
        current = marker * 1e-4
        cycles = np.cumsum(frequency_of(current)) * (time[1] - time[0])
        taps = taps_from_phase(time, cycles)
        if skew:
            shifted = taps_from_phase(time - skew, cycles)
            taps = {name: np.where(taps[name] > 0.6, shifted[name], taps[name]) for name in taps}
        vectors[f"v(mark_{vco})"] = marker
        vectors[f"v(xcore.xvcos.itail_{vco})"] = 0.3 + 2000.0 * current
        for name in phase.COMB:
            vectors[f"v(xcore.d{vco}_{name})"] = taps[name]
    write_raw(path, vectors)
    return transient(path)


def test_ring_levels_read_frequency_and_tail_voltage(tmp_path):
    print("model_bench: ring levels give each current's frequency and tail voltage")
    currents = np.linspace(50e-6, 150e-6, 6)
    plot = ring_run(tmp_path / "rings.raw", currents, lambda current: 5e12 * current)
    found = model_bench.ring_levels(plot)
    for vco, order in (("p", currents), ("n", currents[::-1])):
        rows = found[vco]
        assert [row["current"] for row in rows] == pytest.approx(order, rel=1e-6)
        assert [row["frequency"] for row in rows] == pytest.approx(5e12 * order, rel=2e-3)
        assert [row["volts"] for row in rows] == pytest.approx(0.3 + 2000.0 * order, rel=1e-3)


def test_ring_levels_with_a_missing_level_fail(tmp_path):
    print("model_bench: a ring run with five current levels fails")
    plot = ring_run(tmp_path / "rings.raw", np.linspace(50e-6, 150e-6, 5), lambda current: 5e12 * current)
    with pytest.raises(MeasurementError):
        model_bench.ring_levels(plot)


def test_process_limit_from_the_environment(monkeypatch):
    print("model_bench: TISEL_PROCESSES caps the runs at once, and a garbled value fails")
    monkeypatch.delenv("TISEL_PROCESSES", raising=False)
    assert model_bench.processes() == model_bench.PROCESSES
    monkeypatch.setenv("TISEL_PROCESSES", "2")
    assert model_bench.processes() == 2
    for garbled in ("0", "two", "-1", "1.5"):
        monkeypatch.setenv("TISEL_PROCESSES", garbled)
        with pytest.raises(MeasurementError):
            model_bench.processes()
