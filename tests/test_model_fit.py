# Model characterisation fits

import numpy as np
import pytest

from conftest import ring_taps
from measurement import model_fit, phase
from measurement.waveform import MeasurementError


def sweep(current, order=None):
    """A nested DC sweep of current(differential, load) as flat vectors, inner input first."""
    inputs = np.arange(-0.45, 0.4501, 0.0125)
    loads = np.arange(0.2, 1.1001, 0.025)
    load, differential = np.meshgrid(loads, inputs, indexing="ij")
    vectors = [differential.ravel(), load.ravel(), current(differential, load).ravel()]
    if order is not None:
        vectors = [vector[order] for vector in vectors]
    return vectors


def linear_gm(differential, load):
    return 100e-6 + 120e-6 * differential - 10e-6 * load


def test_operating_current_meets_the_load_line():
    print("model_fit: the transconductor output meets a linear ring load line")
    differential, load, current = sweep(linear_gm)
    inputs, loads, table = model_fit.gm_table(differential, load, -current)
    line = np.polynomial.Polynomial([0.2, 4000.0])
    volts = np.array([-0.4, 0.0, 0.3])
    found = model_fit.operating_currents(inputs, loads, table, line, volts)

    # I = a + b x - g (0.2 + r I), so I = (a + b x - 0.2 g) / (1 + g r)
    expected = (100e-6 + 120e-6 * volts - 10e-6 * 0.2) / (1 + 10e-6 * 4000.0)
    assert found == pytest.approx(expected, rel=1e-6)


def test_table_reads_a_shuffled_sweep():
    print("model_fit: a sweep in any point order gives the same table")
    order = np.random.default_rng(4).permutation(73 * 37)
    straight = model_fit.gm_table(*sweep(linear_gm))[2]
    shuffled = model_fit.gm_table(*sweep(linear_gm, order))[2]
    assert np.array_equal(straight, shuffled)


def test_table_with_a_hole_fails():
    print("model_fit: a sweep with a missing point fails")
    differential, load, current = sweep(linear_gm)
    with pytest.raises(MeasurementError):
        model_fit.gm_table(differential[1:], load[1:], current[1:])


def test_load_line_outside_the_sweep_fails():
    print("model_fit: a ring voltage beyond the swept loads fails")
    inputs, loads, table = model_fit.gm_table(*sweep(linear_gm))
    with pytest.raises(MeasurementError):
        model_fit.operating_currents(inputs, loads, table, np.polynomial.Polynomial([1.5, 1000.0]), [0.0])


def test_cubic_recovers_known_coefficients():
    print("model_fit: cubic coefficients of a known frequency curve")
    own = np.linspace(-0.2, 0.2, 34)
    known = (4.6e8, 4.0e8, -3.0e7, -6.0e7)
    assert model_fit.cubic(own, model_fit.evaluate(known, own)) == pytest.approx(known, rel=1e-6)


def test_own_input_signs():
    print("model_fit: P sees plus half the differential input, N minus half")
    assert model_fit.own_input("p", 0.4) == pytest.approx(0.2)
    assert model_fit.own_input("n", 0.4) == pytest.approx(-0.2)


def test_differential_frequency_of_the_cubics():
    print("model_fit: fP - fN of the cubics, with N's cubic read at minus half the input")
    parameters = {"f0_p": 5e8, "k1_p": 4e8, "k2_p": 1e7, "k3_p": 0.0,
                  "f0_n": 4.9e8, "k1_n": 3.8e8, "k2_n": 0.0, "k3_n": 2e7}
    expected = (5e8 + 4e8 * 0.2 + 1e7 * 0.04) - (4.9e8 - 3.8e8 * 0.2 - 2e7 * 0.008)
    assert model_fit.differential_frequency(parameters, [0.4])[0] == pytest.approx(expected)


def test_ring_curve_must_rise():
    print("model_fit: a ring whose frequency falls with current fails")
    with pytest.raises(MeasurementError):
        model_fit.ring_curve([50e-6, 70e-6, 90e-6, 110e-6, 130e-6], [3e8, 3.5e8, 3.4e8, 4.5e8, 5e8])


def comb(period, offsets, skew):
    time = np.arange(0, 12 * period, 2e-12)
    taps = ring_taps(time, period, offsets=offsets, rise_skew=skew)
    times, positions = phase.comb_edges(time, taps, 0.6)
    return time, taps, phase.settled(times, positions, period, 11 * period)


def test_step_fractions_of_uneven_steps():
    print("model_fit: step fractions of a comb with known uneven steps")
    period = 2e-9
    offsets = np.array([0, 20, -10, 0, 30, 0, -25, 10, 0, 0]) * 1e-12
    _, _, chosen = comb(period, offsets, 0.0)
    expected = (np.diff(np.r_[np.arange(10) * period / 10 + offsets, period + offsets[0]])) / period
    assert model_fit.step_fractions(*chosen) == pytest.approx(expected, abs=2e-4)


@pytest.mark.parametrize("skew", [30e-12, -20e-12])
def test_rise_skew(skew):
    print(f"model_fit: rise skew of {skew * 1e12:+.0f} ps")
    time, taps, chosen = comb(2e-9, None, skew)
    assert model_fit.rise_skew(time, taps, 0.6, *chosen) == pytest.approx(skew, abs=1e-12)


def crossing_taps(time, period, offsets, fall_delay, rise_delay, vdd=1.2, transition=20e-12):
    """Ten taps read by crossing buffers, each falling at its own crossing and rising at its partner's.

    The crossing of comb position p lies at p*period/10 + offsets[p]. The buffer on position p
    compares the same two ring nodes as the one on p+5 with the inputs swapped, so its output
    rises at the crossing of p+5."""
    crossing = np.arange(10) * period / 10 + np.asarray(offsets)
    taps = {}
    for position, name in enumerate(phase.COMB):
        fall = crossing[position] + fall_delay
        rise = crossing[(position + 5) % 10] + (period if position >= 5 else 0.0) + rise_delay
        cycle = np.mod(time - fall + transition / 2, period)
        low = rise - fall
        taps[name] = np.interp(cycle, [0, transition, low, low + transition, period], [vdd, 0, 0, vdd, vdd])
    return taps


def crossing_comb(period, offsets, fall_delay, rise_delay):
    time = np.arange(0, 12 * period, 2e-12)
    taps = crossing_taps(time, period, offsets, fall_delay, rise_delay)
    times, positions = phase.comb_edges(time, taps, 0.6)
    return time, taps, phase.settled(times, positions, period, 11 * period)


OFFSETS = np.array([0, 20, -10, 0, 30, 0, -25, 10, 0, 0]) * 1e-12


def test_step_fractions_read_at_crossing_buffers():
    print("model_fit: step fractions of crossing buffers, every step set by one crossing")
    period = 2e-9
    _, _, chosen = crossing_comb(period, OFFSETS, 45e-12, 25e-12)
    expected = np.diff(np.r_[np.arange(10) * period / 10 + OFFSETS, period + OFFSETS[0]]) / period
    assert model_fit.step_fractions(*chosen) == pytest.approx(expected, abs=2e-4)


@pytest.mark.parametrize("fall_delay, rise_delay", [(45e-12, 25e-12), (25e-12, 45e-12), (25e-12, 625e-12)])
def test_rise_skew_of_crossing_buffers(fall_delay, rise_delay):
    print(f"model_fit: rise skew of crossing buffers, fall {fall_delay * 1e12:.0f} ps, rise {rise_delay * 1e12:.0f} ps")

    # The partner's crossing moves each rise by the steps in between, which cancel over a period
    time, taps, chosen = crossing_comb(2e-9, OFFSETS, fall_delay, rise_delay)
    assert model_fit.rise_skew(time, taps, 0.6, *chosen) == pytest.approx(rise_delay - fall_delay, abs=1e-12)


def test_rise_skew_without_partner_falls_fails():
    print("model_fit: a tap whose partner never falls gives no skew")
    time, taps, chosen = crossing_comb(2e-9, OFFSETS, 45e-12, 25e-12)
    for name in phase.COMB:
        taps[name] = np.full(time.size, 1.2) if name != "a0" else taps[name]
    with pytest.raises(MeasurementError):
        model_fit.rise_skew(time, taps, 0.6, *chosen)


def test_match_error_worst_in_both_orders():
    print("model_fit: worst model difference as a share of the span, wherever it lies")
    inputs = np.linspace(-0.4, 0.4, 17)
    transistors = 800e6 * inputs
    model = transistors.copy()
    model[3] += 3.2e6
    model[12] -= 1.6e6
    assert model_fit.match_error_pct(inputs, transistors, model) == pytest.approx(1.0)
    model[3], model[12] = model[3] - 3.2e6 + 1.6e6, model[12] + 1.6e6 - 3.2e6
    assert model_fit.match_error_pct(inputs, transistors, model) == pytest.approx(1.0)


def test_match_error_needs_matching_lengths():
    print("model_fit: a comparison with a missing model point fails")
    with pytest.raises(MeasurementError):
        model_fit.match_error_pct(np.linspace(-0.4, 0.4, 17), np.linspace(-3e8, 3e8, 17), np.zeros(16))


def full_parameters():
    parameters = {key: 0.0 for key in model_fit.KEYS}
    parameters.update({f"step_{vco}_{index}": 0.1 for vco in "pn" for index in range(10)})
    parameters.update({"vcm": 0.25, "f0_p": 4.6e8, "k1_n": 3.9e8, "skew_n": -1.5e-11})
    return parameters


def test_parameter_file_round_trip(tmp_path):
    print("model_fit: parameter file written and read back")
    path = tmp_path / "typical.params"
    model_fit.write_parameters(path, full_parameters(), ["generated for a test"])
    assert path.read_text().startswith("# generated for a test\n")
    assert model_fit.read_parameters(path) == pytest.approx(full_parameters())


@pytest.mark.parametrize("change", ["drop", "unknown", "garbled", "repeat"])
def test_bad_parameter_file_fails(tmp_path, change):
    print(f"model_fit: a parameter file with a {change} line fails")
    path = tmp_path / "bad.params"
    model_fit.write_parameters(path, full_parameters(), ["test"])
    lines = path.read_text().splitlines()
    if change == "drop":
        lines = lines[:-1]
    elif change == "unknown":
        lines.append("f0_q 1")
    elif change == "garbled":
        lines[3] = lines[3].split()[0] + " 4.6e8x"
    else:
        lines.append(lines[3])
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(MeasurementError):
        model_fit.read_parameters(path)


def test_missing_parameter_file_fails(tmp_path):
    print("model_fit: a missing parameter file fails")
    with pytest.raises(MeasurementError):
        model_fit.read_parameters(tmp_path / "none.params")
