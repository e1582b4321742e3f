"""Tests of the model decks' log check"""

import sys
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
