# Tests of the convert bench measurement

import numpy as np
import pytest

from conftest import taps_from_phase, write_raw
from measurement import convert_bench, windows
from measurement.waveform import MeasurementError

STEP = 2e-12
OPEN = 35.05e-9


def level_run(place, volts, code=None, ran_at=None):
    """One level's run: a window from 35 ns; each VCO runs at 700 MHz +/- 500 MHz/V."""
    place.mkdir(parents=True)
    time = np.arange(0, 240e-9, STEP)
    applied = volts if ran_at is None else ran_at
    vectors = {"time": time, "v(vdda)": np.full(time.size, 1.2),
               "v(srcp)": np.full(time.size, 0.25 + applied / 2), "v(srcn)": np.full(time.size, 0.25 - applied / 2)}
    sample = np.zeros(time.size)
    for edge in (OPEN, OPEN + 180e-9):
        sample[(time >= edge) & (time < edge + 10e-9)] = 1.2
    vectors["v(xtop.xcore.sample)"] = sample
    steps = {}
    for vco, sign in (("p", 1), ("n", -1)):
        cycles = (700e6 + sign * 500e6 * volts) * time
        for name, value in taps_from_phase(time, cycles).items():
            vectors[f"v(xtop.xcore.d{vco}_{name})"] = value
        steps[vco] = int(round(10 * 180e-9 * (700e6 + sign * 500e6 * volts)))
    write_raw(place / "adc_convert.raw", vectors)

    found = steps["p"] - steps["n"] if code is None else code
    values = [int((OPEN + 200e-9) * 1e12), found, 0, 0, 0, 0, steps["p"], 1, 0, 0, steps["p"],
              steps["n"], 1, 0, 0, steps["n"]]
    (place / "ctrl.log").write_text(" ".join(windows.FIELDS) + "\n" + " ".join(map(str, values)) + "\n")
    (place / "ctrl_unknown.log").write_text("time_ps\n")


def convert_runs(folder, codes=(None,) * 5):
    for index, (volts, code) in enumerate(zip(convert_bench.LEVELS, codes)):
        level_run(convert_bench.level_folder(folder, index), volts, code)


def test_five_rising_inputs_give_rising_codes(tmp_path):
    print("adc_convert: five DC inputs, codes -720 to +720")
    convert_runs(tmp_path)
    figures = convert_bench.measure(tmp_path)
    assert figures["reversals"] == 0
    assert figures["code_error_lsb"] < 1.0
    assert figures["code_0"] == pytest.approx(-720, abs=2)
    assert figures["code_4"] == pytest.approx(720, abs=2)


def test_a_reversal_is_counted(tmp_path):
    print("adc_convert: a code below its neighbour on the left is one reversal")
    convert_runs(tmp_path, codes=(-720, -360, 10, -5, 720))
    assert convert_bench.measure(tmp_path)["reversals"] == 1


def test_a_wrong_code_shows_as_code_error(tmp_path):
    print("adc_convert: steps 5 high against the taps give 5 LSB of code error")
    convert_runs(tmp_path)
    path = convert_bench.level_folder(tmp_path, 2) / "ctrl.log"
    header, row = path.read_text().splitlines()
    fields = row.split()
    fields[10] = str(int(fields[10]) + 5)
    path.write_text(header + "\n" + " ".join(fields) + "\n")
    assert convert_bench.measure(tmp_path)["code_error_lsb"] == pytest.approx(5, abs=0.6)


def test_unknown_code_fails(tmp_path):
    convert_runs(tmp_path)
    path = convert_bench.level_folder(tmp_path, 3) / "ctrl.log"
    header, row = path.read_text().splitlines()
    fields = row.split()
    fields[1] = "x"
    path.write_text(header + "\n" + " ".join(fields) + "\n")
    with pytest.raises(MeasurementError, match="unknown"):
        convert_bench.measure(tmp_path)


def test_a_run_at_the_wrong_level_fails(tmp_path):
    convert_runs(tmp_path)
    place = convert_bench.level_folder(tmp_path, 1)
    for name in ("adc_convert.raw", "ctrl.log", "ctrl_unknown.log"):
        (place / name).unlink()
    place.rmdir()
    level_run(place, -0.2, ran_at=0.2)
    with pytest.raises(MeasurementError, match="not -0.2000 V"):
        convert_bench.measure(tmp_path)


def test_a_missing_level_fails(tmp_path):
    convert_runs(tmp_path)
    (convert_bench.level_folder(tmp_path, 4) / "adc_convert.raw").unlink()
    with pytest.raises(Exception, match="adc_convert.raw"):
        convert_bench.measure(tmp_path)


def test_simulate_needs_the_sign_off_files(tmp_path, monkeypatch):
    monkeypatch.delenv("SIGNOFF_HEADER", raising=False)
    with pytest.raises(MeasurementError, match="SIGNOFF_HEADER"):
        convert_bench.simulate(tmp_path)


def test_deck_sets_the_level_once(tmp_path):
    print("adc_convert: the deck for +0.2 V carries that level and the local logic link")
    text = convert_bench.deck(convert_bench.Path.cwd(), "h.spice", "c.spice", 0.2)
    assert ".param level=0.2\n" in text
    assert text.count(".param level=") == 1
    assert "./cosim.vvp" in text and "$ROOT" not in text


def test_levels_from_the_environment(monkeypatch):
    print("adc_convert: TISEL_LEVELS picks the levels of a dead-band run")
    monkeypatch.setenv("TISEL_LEVELS", "-0.005,-0.002,0,0.002,0.005")
    assert convert_bench.levels() == (-0.005, -0.002, 0.0, 0.002, 0.005)
    monkeypatch.setenv("TISEL_LEVELS", "0.002,-0.002")
    with pytest.raises(MeasurementError, match="rise"):
        convert_bench.levels()
    monkeypatch.setenv("TISEL_LEVELS", "0,a")
    with pytest.raises(MeasurementError, match="volts"):
        convert_bench.levels()



def fake_ngspice(tmp_path, monkeypatch, script):
    """A project root with the bench deck and a shell script on PATH in place of ngspice."""
    root = tmp_path / "root"
    (root / "benches").mkdir(parents=True)
    (root / "build").mkdir()
    (root / "benches" / "adc_convert.sp").write_text((convert_bench.Path.cwd() / convert_bench.DECK).read_text())
    (root / "build" / "tisel_ctrl.vvp").write_text("")
    tools = tmp_path / "tools"
    tools.mkdir()
    (tools / "ngspice").write_text("#!/bin/sh\n" + script)
    (tools / "ngspice").chmod(0o755)
    monkeypatch.chdir(root)
    monkeypatch.setenv("PATH", f"{tools}:{convert_bench.os.environ['PATH']}")
    monkeypatch.setenv("SIGNOFF_HEADER", "h.spice")
    monkeypatch.setenv("SIGNOFF_NETLIST", "c.spice")


def test_levels_run_no_wider_than_the_cores(tmp_path, monkeypatch):
    print("adc_convert: five levels on two cores run at most two at once")
    journal = tmp_path / "journal"
    fake_ngspice(tmp_path, monkeypatch, f"echo start $(date +%s.%N) >> {journal}\nsleep 0.5\n"
                                        f"touch {convert_bench.RAW}\necho end $(date +%s.%N) >> {journal}\n")
    monkeypatch.setattr(convert_bench.os, "sched_getaffinity", lambda pid: {0, 1})
    convert_bench.simulate(tmp_path / "run")

    events = sorted((float(moment), 1 if kind == "start" else -1)
                    for kind, moment in (line.split() for line in journal.read_text().splitlines()))
    assert sum(1 for _, change in events if change == 1) == 5
    assert max(np.cumsum([change for _, change in events])) == 2


def test_processes_follow_the_cores(monkeypatch):
    monkeypatch.setattr(convert_bench.os, "sched_getaffinity", lambda pid: set(range(8)))
    assert convert_bench.processes(5) == 5
    monkeypatch.setattr(convert_bench.os, "sched_getaffinity", lambda pid: {3})
    assert convert_bench.processes(5) == 1


def test_a_failed_level_fails_the_bench(tmp_path, monkeypatch):
    print("adc_convert: a level whose ngspice stops on a too small time step fails the bench")
    fake_ngspice(tmp_path, monkeypatch, f"touch {convert_bench.RAW}\n"
                                        "grep -q 'at -0.2000 V' run.sp && echo 'Error: timestep too small'\nexit 0\n")
    with pytest.raises(MeasurementError, match=r"-0.2000 V \(see"):
        convert_bench.simulate(tmp_path / "run")
