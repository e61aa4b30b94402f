# Tests of the ring bench measurement

import numpy as np
import pytest

from conftest import ring_taps, write_raw
from measurement import phase, ring
from measurement.rawfile import RawError, transient
from measurement.waveform import MeasurementError

STEP_TIME = 2e-12


def ring_node(time, fall, period, fall_delay=0.0, swing=0.7, transition=100e-12):
    """A ring node that falls at fall + fall_delay and rises half a period after fall, every period."""
    cycle = np.mod(time - fall + period / 4, period)
    down, up = period / 4 + fall_delay, 3 * period / 4
    corners = [0, down - transition / 2, down + transition / 2, up - transition / 2, up + transition / 2, period]
    return np.interp(cycle, corners, [swing, swing, 0, 0, swing, swing])


def ring_nodes(time, period, late_fall=None, fall_delay=0.0):
    """The ten ring nodes of one VCO in comb order, with only the fall of node late_fall moved."""
    return {name: ring_node(time, position * period / 10, period, fall_delay if name == late_fall else 0.0)
            for position, name in enumerate(phase.COMB)}


def bench_vectors(late_tap=None, levels=(-0.4, -0.4), late_node=None, fall_delay=20e-12, late_by=0.017e-9):
    """A ring bench run: enable at 5 ns, the input at levels[0] up to 36 ns and levels[1] from 37 ns.

    late_node is (vco, node): that node's fall is fall_delay late, its rise on time."""
    time = np.arange(0, 72e-9, STEP_TIME)
    vectors = {"time": time, "v(vdda)": np.full(time.size, 1.2), "v(enable)": np.where(time > 5e-9, 1.2, 0.0),
               "v(xcore.xvcos.vrp)": np.full(time.size, 0.7), "v(xcore.xvcos.vrn)": np.full(time.size, 0.8)}
    level = np.interp(time, [0, 36e-9, 37e-9, 72e-9], [levels[0], levels[0], levels[1], levels[1]])
    vectors["v(srcp)"] = 0.25 + level / 2
    vectors["v(srcn)"] = 0.25 - level / 2
    for vco, period in (("p", 1.5e-9), ("n", 1.7e-9)):
        offsets = np.zeros(10)
        if vco == "n" and late_tap is not None:
            offsets[late_tap] = late_by
        taps = ring_taps(time, period, offsets, start=6e-9)
        for name in phase.COMB:
            vectors[f"v(xcore.d{vco}_{name})"] = taps[name]
        late = late_node[1] if late_node and late_node[0] == vco else None
        for name, node in ring_nodes(time, period, late, fall_delay).items():
            vectors[f"v(xcore.xvcos.{name[0]}{vco}{name[1:]})"] = node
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


def test_ring_bench_gives_the_steps_of_rings_that_never_lock(tmp_path, capsys):
    # B3 of VCO N 100 ps late makes one step 59% long and the next 59% short, beyond the lock
    # search's 50%, so the rings never lock: the steps are still given, and the lock time is the
    # whole input after the release (72 ns end, 5 ns release), a bound that fails the 20 ns row.
    print("ring bench: a tap 100 ps late gives a 59% step and a lock time of the whole run")
    write_raw(tmp_path / "ring.raw", bench_vectors(late_tap=3, late_by=0.1e-9))
    figures = ring.measure(tmp_path)
    assert figures["step_error_pct"] == pytest.approx(100 / 170 * 100, abs=0.5)
    assert figures["step_error_n_pct"] == figures["step_error_pct"]
    assert figures["lock_ns"] == pytest.approx(67, abs=1)
    assert "VCO N" in capsys.readouterr().err


def test_ring_bench_fails_without_its_raw_file(tmp_path, capsys, monkeypatch):
    monkeypatch.setattr("sys.argv", ["ring", str(tmp_path)])
    with pytest.raises(SystemExit) as stop:
        from measurement import report
        report.main(ring.measure)
    assert stop.value.code == 1
    captured = capsys.readouterr()
    assert "=" not in captured.out
    assert "cannot read" in captured.err


def test_crossing_read_of_even_rings(tmp_path):
    print("ring bench: even ring nodes give near-zero crossing step error")
    write_raw(tmp_path / "ring.raw", bench_vectors())
    figures = ring.measure(tmp_path)
    assert figures["crossing_step_error_pct"] < 0.5
    assert figures["crossing_step_error_p_pct"] < 0.5


def test_crossing_read_moves_half_a_late_fall(tmp_path):
    # A3 falls 30 ps late while B3 rises on time, so A3 - B3 crosses zero 15 ps late:
    # 10% of VCO N's 150 ps step (reading the node at its own fall would give 20%).
    print("ring bench: A3 of VCO N falling 30 ps late moves its crossing by 15 ps")
    write_raw(tmp_path / "ring.raw", bench_vectors(late_node=("n", "a3"), fall_delay=30e-12))
    figures = ring.measure(tmp_path)
    assert figures["crossing_step_error_n_pct"] == pytest.approx(15 / 170 * 100, abs=0.3)
    assert figures["crossing_step_error_p_pct"] < 0.5
    assert figures["step_error_pct"] < 0.5


def test_crossing_read_takes_the_node_against_its_partner_on_the_fall(tmp_path):
    # The late fall of A3 must land on A3's own position (8): the step from B2 grows and the
    # step to B4 shrinks. Reading B3 - A3, or the rising crossing, would put it on B3 (position 3).
    print("ring bench: a late fall of A3 lands on comb position 8, not on B3's position 3")
    write_raw(tmp_path / "ring.raw", bench_vectors(late_node=("p", "a3"), fall_delay=30e-12))
    plot = transient(tmp_path / "ring.raw")
    times, positions = ring.crossing_edges(plot, "p")
    errors = phase.step_errors(*phase.settled(times, positions, 10e-9, 36e-9))
    share = 15e-12 / 0.15e-9 * 100
    assert errors[7] * 100 == pytest.approx(share, abs=0.3)
    assert errors[8] * 100 == pytest.approx(-share, abs=0.3)
    assert np.all(np.abs(np.delete(errors, [7, 8])) < 0.005)


@pytest.mark.parametrize("late_vco", ["p", "n"])
def test_crossing_read_picks_the_worse_vco_in_either_order(tmp_path, late_vco):
    print(f"ring bench: the worse crossing steps, on VCO {late_vco.upper()}, are the ones printed")
    vectors = bench_vectors(late_node=(late_vco, "b1"), fall_delay=40e-12)
    other = "n" if late_vco == "p" else "p"
    for name, node in ring_nodes(vectors["time"], 1.5e-9 if other == "p" else 1.7e-9, "a2", 10e-12).items():
        vectors[f"v(xcore.xvcos.{name[0]}{other}{name[1:]})"] = node
    write_raw(tmp_path / "ring.raw", vectors)
    figures = ring.measure(tmp_path)
    period = {"p": 1.5e-9, "n": 1.7e-9}
    assert figures[f"crossing_step_error_{late_vco}_pct"] == pytest.approx(20e-12 / (period[late_vco] / 10) * 100, abs=0.3)
    assert figures[f"crossing_step_error_{other}_pct"] == pytest.approx(5e-12 / (period[other] / 10) * 100, abs=0.3)
    assert figures["crossing_step_error_pct"] == figures[f"crossing_step_error_{late_vco}_pct"]


def test_crossing_read_fails_without_a_ring_node(tmp_path):
    print("ring bench: a missing ring node fails the run")
    vectors = bench_vectors()
    del vectors["v(xcore.xvcos.bn4)"]
    write_raw(tmp_path / "ring.raw", vectors)
    with pytest.raises(RawError, match="bn4"):
        ring.measure(tmp_path)


def test_crossing_read_fails_on_a_garbled_ring_node(tmp_path):
    print("ring bench: a ring node holding a value that is not finite fails the run")
    vectors = bench_vectors()
    vectors["v(xcore.xvcos.ap2)"][4000] = np.nan
    write_raw(tmp_path / "ring.raw", vectors)
    with pytest.raises(MeasurementError, match="not finite"):
        ring.measure(tmp_path)
