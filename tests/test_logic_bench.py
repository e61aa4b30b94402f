# Tests of the logic bench runner

import pytest

from measurement import logic_bench, model_fit
from measurement.waveform import MeasurementError

FIELDS = dict(p_open_p=3, p_close_p=8, steps_p=905, truth_p=904.62, clear_a_p=1, clear_b_p=1,
              p_open_n=6, p_close_n=1, steps_n=605, truth_n=605.31, clear_a_n=1, clear_b_n=0, code=300, restart=0)


def window_line(index, **changes):
    fields = {**FIELDS, **changes}
    return f"window {index} " + " ".join(f"{key}={value}" for key, value in fields.items())


def run_output(windows=2, failures=1, unknown=3, restart=0, skip=None):
    lines = ["run: enable high at 68300 ps, vinp 0.4000 V, vinn 0.1000 V"]
    lines += [window_line(index) for index in range(windows)]
    lines.append("FAIL run window 1 steps P: decoded 907, true 904.620, error 2.380, bound 1.020")
    summary = {"windows": windows, "restart_windows": restart, "failures": failures, "unknown_outputs": unknown}
    lines += [f"{key} = {value}" for key, value in summary.items() if key != skip]
    return "\n".join(lines) + "\n"


def parameters(steps_p=None, skew="2e-11"):
    values = {"vcm": "0.25", "f0_p": "5e8", "k1_p": "8e8", "k2_p": "1e8", "k3_p": "-2e8",
              "f0_n": "4e8", "k1_n": "8e8", "k2_n": "0", "k3_n": "0", "skew_p": skew, "skew_n": "0",
              "sample_delay": "6e-11", "gate_delay": "7e-11"}
    for vco, steps in (("p", steps_p or [0.1] * 10), ("n", [0.1] * 10)):
        values.update({f"step_{vco}_{k}": str(step) for k, step in enumerate(steps)})
    return values


def test_a_run_gives_its_counts():
    print("logic bench: a known run output gives its windows and counts")
    result = logic_bench.parse_run(run_output(windows=2, failures=1, unknown=3))
    assert result["summary"] == {"windows": 2, "restart_windows": 0, "failures": 1, "unknown_outputs": 3}
    assert len(result["windows"]) == 2 and len(result["failures"]) == 1
    window = result["windows"][1]
    assert window["window"] == 1 and window["p_open_p"] == 3 and window["p_close_n"] == 1
    assert window["truth_p"] == pytest.approx(904.62) and window["clear_b_n"] == 0


@pytest.mark.parametrize("skip", ["windows", "failures", "unknown_outputs", "restart_windows"])
def test_a_missing_summary_line_fails(skip):
    print(f"logic bench: a run without {skip} fails")
    with pytest.raises(MeasurementError):
        logic_bench.parse_run(run_output(skip=skip))


def test_garbled_output_fails():
    print("logic bench: garbled counts, window lines and window totals fail")
    with pytest.raises(MeasurementError):
        logic_bench.parse_run(run_output().replace("failures = 1", "failures = one"))
    with pytest.raises(MeasurementError):
        logic_bench.parse_run(run_output().replace("steps_n=605 ", ""))
    with pytest.raises(MeasurementError):
        logic_bench.parse_run(run_output().replace("code=300", "code=x"))
    with pytest.raises(MeasurementError):
        logic_bench.parse_run(run_output().replace("windows = 2", "windows = 3"))
    with pytest.raises(MeasurementError):
        logic_bench.parse_run(run_output() + "unknown_outputs = 0\n")
    with pytest.raises(MeasurementError):
        logic_bench.parse_run("")


def test_quantisation_bound_follows_the_edge_spread():
    print("logic bench: equal steps give one step, uneven steps add the spread of their edges")
    assert logic_bench.quantisation_bound(parameters(), "p") == pytest.approx(1.0)
    early = [0.12, 0.08] + [0.1] * 8
    late = [0.08, 0.12] + [0.1] * 8
    assert logic_bench.quantisation_bound(parameters(early), "p") == pytest.approx(1.2)
    assert logic_bench.quantisation_bound(parameters(late), "p") == pytest.approx(1.2)
    both = [0.11, 0.1, 0.09, 0.09, 0.11] + [0.1] * 5
    assert logic_bench.quantisation_bound(parameters(both), "p") == pytest.approx(1.2)
    assert logic_bench.quantisation_bound(parameters(both), "n") == pytest.approx(1.0)


def test_skew_one_step_beyond():
    print("logic bench: the skew moves one step away from zero at the run's frequency")
    values = parameters()
    assert logic_bench.frequency(values, "p", 0.25) == pytest.approx(5e8)
    assert logic_bench.frequency(values, "p", 0.45) == pytest.approx(5e8 + 1.6e8 + 4e6 - 1.6e6)
    assert logic_bench.frequency(values, "n", 0.15) == pytest.approx(3.2e8)
    assert logic_bench.skew_beyond(values, "p", 0.25) == pytest.approx(2e-11 + 2e-10)
    assert logic_bench.skew_beyond(parameters(skew="-2e-11"), "p", 0.25) == pytest.approx(-2.2e-10)
    assert logic_bench.skew_beyond(values, "n", 0.15) == pytest.approx(1 / 3.2e9)
    assert logic_bench.inputs(values, 0.3) == pytest.approx((0.4, 0.1))


def test_settings_move_the_skew_or_the_gate():
    print("logic bench: each setting changes only its own keys, by the step of the faster VCO")
    values = parameters()
    assert logic_bench.changes(values, "skew", 0.25, 0.25) == {}
    beyond = logic_bench.changes(values, "skew_beyond", 0.45, 0.05)
    assert beyond["skew_p"] == pytest.approx(2e-11 + 1 / (10 * logic_bench.frequency(values, "p", 0.45)))
    assert beyond["skew_n"] == pytest.approx(1 / 2.4e9)
    step = 1 / (10 * 5e8)
    assert logic_bench.changes(values, "gate_late", 0.25, 0.25) == {"gate_delay": pytest.approx(6e-11 + step / 2)}
    assert logic_bench.changes(values, "gate_early", 0.25, 0.25) == {"sample_delay": pytest.approx(7e-11 + step / 2)}
    faster_n = {**values, "f0_n": "8e8"}
    assert logic_bench.changes(faster_n, "gate_late", 0.25, 0.25)["gate_delay"] == pytest.approx(6e-11 + 1 / 16e9)
    with pytest.raises(MeasurementError):
        logic_bench.changes(values, "gate_sideways", 0.25, 0.25)


def test_pair_inputs_close_at_each_offset():
    print("logic bench: each pair input drifts 1.07 steps a window and closes its offset on")
    values = parameters()
    for vco in "pn":
        for offset in range(10):
            volts = logic_bench.pair_input(values, vco, offset)
            assert abs(volts - 0.25) <= 0.2
            advance = logic_bench.frequency(values, vco, volts) * 10 * 200e-9
            assert advance % 10 == pytest.approx(1.07, abs=1e-6)
            assert round(0.9 * advance) % 10 == offset
    assert logic_bench.own_input(values, "p", 5e8) == pytest.approx(0.25)
    assert logic_bench.own_input(values, "n", 2.4e8) == pytest.approx(0.05)
    assert logic_bench.own_input(values, "p", 2e9) is None
    with pytest.raises(MeasurementError):
        logic_bench.pair_input({**values, "k1_p": "1e6"}, "p", 3)


def test_parameters_are_read_and_garbled_ones_fail(tmp_path):
    print("logic bench: parameter files are read through the model's reader, and garbled or missing ones fail")
    path = tmp_path / "typical.params"
    rest = "".join(f"{key} 1e-11\n" for key in model_fit.KEYS if key not in ("vcm", "f0_p"))
    path.write_text("# typical\nvcm 0.25  # common mode\n\nf0_p 5e8\n" + rest)
    read = model_fit.read_parameters(path)
    assert (read["vcm"], read["f0_p"]) == (0.25, 5e8)
    assert logic_bench.number(read, "f0_p") == 5e8
    path.write_text("vcm 0.25 V\nf0_p 5e8\n" + rest)
    with pytest.raises(MeasurementError):
        model_fit.read_parameters(path)
    path.write_text("vcm high\nf0_p 5e8\n" + rest)
    with pytest.raises(MeasurementError):
        model_fit.read_parameters(path)
    path.write_text("vcm 0.25\nvcm 0.3\nf0_p 5e8\n" + rest)
    with pytest.raises(MeasurementError):
        model_fit.read_parameters(path)
    with pytest.raises(MeasurementError):
        model_fit.read_parameters(tmp_path / "none.params")
    with pytest.raises(MeasurementError):
        logic_bench.number({"vcm": "0.25"}, "skew_p")


def covered_runs():
    """Runs whose windows meet every position, both cases, the restart and the start at time zero."""
    runs = []
    for setting in logic_bench.SETTINGS:
        windows = []
        for k in range(10):
            windows.append({**FIELDS, "window": 0, "p_open_p": k, "p_close_p": (k + 5) % 10,
                            "p_open_n": (k + 3) % 10, "p_close_n": (k + 7) % 10})
        windows[0].update(clear_a_p=0, clear_b_n=0)
        windows[1].update(clear_b_p=0, clear_a_n=0)
        if setting in logic_bench.PAIR_SETTINGS:
            windows += [{**FIELDS, "window": 0, "p_open_p": o, "p_close_p": c, "p_open_n": c, "p_close_n": o}
                        for o in range(10) for c in range(10)]
        runs.append({"setting": setting, "windows": windows, "summary": {"restart_windows": 0}})
    runs.append({"setting": "skew", "windows": [], "summary": {"restart_windows": 3}, "drop": True})
    runs.append({"setting": "skew", "windows": [], "summary": {"restart_windows": 0}, "start": "zero"})
    return runs


def test_full_coverage_has_no_miss():
    print("logic bench: a walk over every position with both cases has no miss")
    assert logic_bench.coverage(covered_runs()) == []


def test_each_gap_is_a_miss():
    print("logic bench: a position, a case, the restart or the start at time zero left out is a miss")
    runs = covered_runs()
    runs[1]["windows"][4]["p_close_n"] = (4 + 8) % 10
    misses = logic_bench.coverage(runs)
    assert misses == ["skew_beyond: no window closes VCO N at position 1"]

    runs = covered_runs()
    gate_late = runs[list(logic_bench.SETTINGS).index("gate_late")]
    for window in gate_late["windows"]:
        if (window["p_open_p"], window["p_close_p"]) == (6, 1):
            window["p_close_p"] = 2
    assert logic_bench.coverage(runs) == ["gate_late: no window of VCO P opens at 6 and closes at 1"]

    runs = covered_runs()
    runs[0]["windows"][1]["clear_a_n"] = 1
    assert logic_bench.coverage(runs) == ["skew: no window with P without ring B, N without ring A"]

    runs = covered_runs()
    runs[-2]["summary"]["restart_windows"] = 0
    assert logic_bench.coverage(runs) == ["no full window was checked after the enable drop"]

    assert logic_bench.coverage(covered_runs()[:-1]) == ["no run raised enable at time zero"]


def test_a_case_is_found_in_the_walk():
    print("logic bench: the walk's start steps that lose ring A of P and ring B of N are found")
    walk = []
    for k in range(10):
        window = {**FIELDS, "window": 1, "clear_a_p": int(k != 6), "clear_b_n": int(k != 2)}
        walk.append({"phase_p": k, "phase_n": (3 * k + 5) % 10, "windows": [{**FIELDS, "window": 0}, window]})
    case = logic_bench.CASES["P without ring A, N without ring B"]
    assert logic_bench.find_case(walk, case) == (6, 1)
    other = logic_bench.CASES["P without ring B, N without ring A"]
    assert logic_bench.find_case(walk, other) is None
