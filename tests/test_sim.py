"""Tests of the model decks' log check and their side-by-side runs"""

import functools
import sys
import threading
import time
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from model import sim  # noqa: E402

CLEAN = "Note: Starting dynamic gmin stepping\nWarning: Dynamic gmin stepping failed\nripple = 0.0368\n"


def test_clean_log_passes():
    sim.check_log(CLEAN, "deck", Path("."))


def test_failed_measure_raises():
    for line in (" meas tran w_max when v(vout)=2.6 rise=1 failed!", "Error: measure  w_max  :  interval"):
        with pytest.raises(sim.SimError):
            sim.check_log(CLEAN + line + "\n", "deck", Path("."))


def test_failed_operating_point_raises_except_in_a_sweep():
    log = CLEAN + "Warning: source stepping failed\n"
    with pytest.raises(sim.SimError):
        sim.check_log(log, "deck", Path("."))
    sim.check_log(log, "sweep", Path("."), failed_op_ok=True)


def test_failed_measure_raises_in_a_sweep_too():
    with pytest.raises(sim.SimError):
        sim.check_log(CLEAN + "x failed!\n", "sweep", Path("."), failed_op_ok=True)


# Side-by-side runs, with ngspice replaced by a stand-in

@pytest.fixture
def signoff_run(tmp_path, monkeypatch):
    """A run folder with the files that sign-off would set, and a stand-in for ngspice that logs each run."""
    for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST"):
        path = tmp_path / f"{name.lower()}.inc"
        path.write_text("* empty\n")
        monkeypatch.setenv(name, str(path))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    runs = {"now": 0, "most": 0, "names": []}
    lock = threading.Lock()
    failing = set()

    def run(deck_text, folder, name):
        with lock:
            runs["now"] += 1
            runs["most"] = max(runs["most"], runs["now"])
            runs["names"].append(name)
        time.sleep(0.05)
        with lock:
            runs["now"] -= 1
        if name in failing:
            raise RuntimeError(f"ngspice failed in {folder}/{name}.sp: see {name}.log")
        return f"{name}_figure = 1.5\n"

    monkeypatch.setattr(sim.spice, "run", run)
    return runs, failing


def decks(names):
    return [functools.partial(sim.run_deck, name, body="* deck\n") for name in names]


def test_results_come_back_in_order(signoff_run, monkeypatch):
    print("sim: side-by-side results are returned in the order of the calls")
    monkeypatch.setenv(sim.JOBS, "3")
    names = [f"deck_{index}" for index in range(7)]
    results = sim.side_by_side(decks(names))
    assert [found for found, _ in results] == [{f"{name}_figure": 1.5} for name in names]


def test_job_count_bounds_the_runs(signoff_run, monkeypatch):
    runs, _ = signoff_run
    for count in ("1", "2"):
        print(f"sim: at most {count} ngspice runs at once, also from nested groups")
        monkeypatch.setenv(sim.JOBS, count)
        runs["most"] = 0
        inner = functools.partial(sim.side_by_side, decks(["inner_a", "inner_b", "inner_c"]))
        sim.side_by_side([inner] + decks(["outer_a", "outer_b", "outer_c"]))
        assert runs["most"] == int(count)


def test_one_job_keeps_the_serial_order(signoff_run, monkeypatch):
    print("sim: with one job the decks run in the order given")
    runs, _ = signoff_run
    monkeypatch.setenv(sim.JOBS, "1")
    inner = functools.partial(sim.side_by_side, decks(["b", "c"]))
    sim.side_by_side(decks(["a"]) + [inner] + decks(["d"]))
    assert runs["names"] == ["a", "b", "c", "d"]


def test_failing_deck_raises_with_its_name(signoff_run, monkeypatch):
    print("sim: a failing deck in a group raises with its name, after every other deck has run")
    runs, failing = signoff_run
    monkeypatch.setenv(sim.JOBS, "2")
    failing.add("phase_block")
    with pytest.raises(sim.SimError, match="phase_block"):
        sim.side_by_side(decks(["cap_kit", "phase_block", "sw_ron", "pump_tran"]))
    assert sorted(runs["names"]) == ["cap_kit", "phase_block", "pump_tran", "sw_ron"]


def test_every_failure_is_reported(signoff_run, monkeypatch):
    print("sim: two failing decks are both named")
    _, failing = signoff_run
    monkeypatch.setenv(sim.JOBS, "2")
    failing.update({"reg_point_1", "reg_point_4"})
    with pytest.raises(sim.SimError) as raised:
        sim.side_by_side(decks([f"reg_point_{index}" for index in range(6)]))
    assert "reg_point_1" in str(raised.value) and "reg_point_4" in str(raised.value)


def test_other_errors_are_grouped():
    print("sim: an unexpected error is raised with the deck failures beside it")

    def broken():
        raise TypeError("bad call")

    def failed():
        raise sim.SimError("sw_ron: a measure failed")

    with pytest.raises(ExceptionGroup) as raised:
        sim.side_by_side([broken, failed])
    assert len(raised.value.exceptions) == 2


def test_job_count_must_be_a_positive_whole_number(monkeypatch):
    print("sim: a job count of zero or one that is not a number is refused")
    for value in ("0", "-1", "two", "1.5"):
        monkeypatch.setenv(sim.JOBS, value)
        with pytest.raises(sim.SimError):
            sim.job_count()
    monkeypatch.delenv(sim.JOBS)
    assert sim.job_count() == sim.DEFAULT_JOBS
