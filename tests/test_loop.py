"""Tests of the model's loop closure"""

import cmath
import math
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from model import loop, pump, regulation, sweep  # noqa: E402

BETA = 0.5
VREF = 1.2
G0 = 10e-3
POLE = 10e3
R0 = 200.0
NOISE = 100e-9
LOST = 0.1e-3
P = {"vdd": 1.5, "fclk": 20e6, "pump_cout": 1e-9}


@pytest.fixture
def stand_ins(monkeypatch):
    """A path with a straight conductance line and one pole, and a doubler of 2 VIN less (R0 + r_mp) times
    the load and a lost current."""
    settings = {"slope": 0.1, "supply": 0.0}

    def conductance(p, fb):
        return max(G0 - settings["slope"] * (fb - VREF), 1e-6)

    def r_mp_for(p, vin, vout, iload):
        r_mp = (2 * vin - vout) / (iload + LOST) - R0
        if r_mp <= 0:
            raise ValueError("out of reach")
        return r_mp

    monkeypatch.setattr(regulation, "beta", lambda p: BETA)
    monkeypatch.setattr(regulation, "mp_conductance", conductance)
    monkeypatch.setattr(regulation, "linearised_range", lambda p: (1e-4, 0.05))
    monkeypatch.setattr(regulation, "path_gain", lambda p, f, g0: -settings["slope"] / (1 + 1j * f / POLE))
    monkeypatch.setattr(regulation, "supply_gain", lambda p, f, g0: settings["supply"] + 0j)
    monkeypatch.setattr(regulation, "input_noise", lambda p, f, g0: NOISE)
    monkeypatch.setattr(pump, "r_mp_for", r_mp_for)
    monkeypatch.setattr(pump, "output_resistance", lambda p, vin, iload, r_mp: R0 + r_mp)
    monkeypatch.setattr(pump, "dvout_dg", lambda p, vin, iload, r_mp: (iload + LOST) * r_mp ** 2)
    monkeypatch.setattr(pump, "feedthrough", lambda p, vin, iload, r_mp: 2.0)
    monkeypatch.setattr(pump, "ripple", lambda p, vin, vout, iload: 0.04)
    return settings


def low_frequency_gain(vout, iload, slope):
    r_mp = (3.0 - vout) / (iload + LOST) - R0
    return BETA * slope * (iload + LOST) * r_mp ** 2, r_mp


def test_dc_output_meets_the_doubler(stand_ins):
    vout = loop.dc_output(P, 1.5, 1e-3)
    needed = 1 / ((3.0 - vout) / (1e-3 + LOST) - R0)
    assert G0 - 0.1 * (BETA * vout - VREF) == pytest.approx(needed, rel=1e-6)
    assert 2.50 < vout < 2.52


def test_dc_output_of_a_high_gain_path_is_vref_over_beta(stand_ins):
    stand_ins["slope"] = 1000.0
    assert loop.dc_output(P, 1.5, 1e-3) == pytest.approx(VREF / BETA, abs=1e-4)


def test_dc_output_out_of_reach_raises(stand_ins):
    with pytest.raises(ValueError):
        loop.dc_output(P, 1.5, 1e-3, low=2.7, high=3.0)


def test_path_conductance_follows_the_supply(stand_ins):
    stand_ins["supply"] = 0.02
    assert loop.path_conductance(P, VREF, 1.5) == pytest.approx(G0)
    assert loop.path_conductance(P, VREF, 1.6) == pytest.approx(G0 + 0.002)
    assert loop.path_conductance(P, VREF, 1.4) == pytest.approx(G0 - 0.002)


def test_loop_gain_is_positive_at_low_frequency(stand_ins):
    vout = loop.dc_output(P, 1.5, 1e-3)
    expected, _ = low_frequency_gain(vout, 1e-3, 0.1)
    gain = loop.loop_gain(P, [1.0], 1.5, 1e-3)[0]
    assert gain.real == pytest.approx(expected, rel=1e-3)
    assert abs(gain.imag) < 1e-3 * expected


def test_loop_gain_at_the_path_pole(stand_ins):
    vout = loop.dc_output(P, 1.5, 1e-3)
    t0, r_mp = low_frequency_gain(vout, 1e-3, 0.1)
    output_pole = 1 + 1j * POLE * 2 * math.pi * (R0 + r_mp) * 1e-9
    delay = cmath.exp(-1j * 2 * math.pi * POLE * 0.5 / 20e6)
    expected = t0 / (1 + 1j) / output_pole * delay
    assert loop.loop_gain(P, [POLE], 1.5, 1e-3)[0] == pytest.approx(expected, rel=1e-9)
    assert math.degrees(cmath.phase(expected)) == pytest.approx(-45 - 1.8, abs=0.3)


def test_rejection_of_the_feedthrough(stand_ins):
    vout = loop.dc_output(P, 1.5, 1e-3)
    t0, _ = low_frequency_gain(vout, 1e-3, 0.1)
    assert loop.rejection_db(P, [1.0], 1.5, 1e-3)[0] == pytest.approx(-20 * math.log10(2 / (1 + t0)), abs=0.01)


def test_rejection_falls_with_the_path_supply_gain(stand_ins):
    clean = loop.rejection_db(P, [1.0], 1.5, 1e-3)[0]
    stand_ins["supply"] = 0.05
    assert loop.rejection_db(P, [1.0], 1.5, 1e-3)[0] < clean - 1


def test_output_noise_is_the_path_noise_over_beta_in_band(stand_ins):
    vout = loop.dc_output(P, 1.5, 1e-3)
    t0, _ = low_frequency_gain(vout, 1e-3, 0.1)
    density = loop.output_noise(P, [1.0, 1e8], 1.5, 1e-3)
    assert density[0] == pytest.approx(NOISE / BETA * t0 / (1 + t0), rel=1e-3)
    assert density[1] < 0.01 * density[0]


def test_rms_of_a_flat_density():
    freq = np.linspace(1e3, 1e6, 200)
    assert loop.rms(freq, np.full(freq.size, 10e-9)) == pytest.approx(10e-9 * math.sqrt(1e6 - 1e3))


def test_figures_take_half_the_ripple_into_the_window(stand_ins):
    stand_ins["slope"] = 1000.0
    figures = loop.figures(P)
    assert figures["ripple_model_mv"] == pytest.approx(40)
    assert figures["window_err_mv"] == pytest.approx(1e3 * abs(VREF / BETA - 2.5) + 20, abs=0.2)


def test_sweep_fails_without_parameters(tmp_path, monkeypatch):
    monkeypatch.setattr(sys, "argv", ["sweep", str(tmp_path), "--run", "none", "--csv", str(tmp_path / "csv"),
                                      "--doc", str(tmp_path / "sweeps.rst")])
    assert sweep.main() == 1
    assert not (tmp_path / "sweeps.rst").exists()
