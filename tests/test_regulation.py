"""Tests of the regulation path's model"""

import json
import math
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from model import params, regulation, sim  # noqa: E402


def synthetic():
    """A path whose figures are known by hand.

    FB rises from 1.19 to 1.21 V while the conductance falls from 30 to 10 mS, a gain of -1 S/V.
    The two levels are 10 and 40 mS, so 20 mS lies halfway between them in log g.
    """
    return {
        "div_beta": 0.48,
        "div_freq": [1.0, 1e3, 1e6],
        "div_beta_re": [0.48, 0.48, 0.40],
        "div_beta_im": [0.0, 0.0, -0.10],
        "reg_vref": 1.2,
        "reg_fb": [1.19, 1.20, 1.21],
        "reg_g": [0.03, 0.02, 0.01],
        "reg_ierr": [30e-6, 20e-6, 10e-6],
        "reg_levels": [0.01, 0.04],
        "reg_freq": [1.0, 1e3, 1e6],
        "reg_path_re": [[-100.0, -100.0, -1.0], [-200.0, -200.0, -3.0]],
        "reg_path_im": [[0.0, -10.0, -2.0], [0.0, -30.0, -4.0]],
        "reg_supply_re": [[2.0, 1.0, 0.1], [4.0, 3.0, 0.3]],
        "reg_supply_im": [[0.0, 0.5, 0.0], [0.0, 1.5, 0.0]],
        "reg_noise": [[1e-6, 1e-7, 5e-8], [4e-6, 4e-7, 2e-7]],
    }


# Divider

def test_beta():
    assert regulation.beta(synthetic()) == 0.48


def test_beta_ac():
    p = synthetic()
    assert regulation.beta_ac(p, 1e3) == pytest.approx(0.48)
    assert regulation.beta_ac(p, 1e6) == pytest.approx(0.40 - 0.10j)
    assert regulation.beta_ac(p, math.sqrt(1e9)) == pytest.approx(0.44 - 0.05j)


# DC transfer

def test_conductance():
    p = synthetic()
    assert regulation.mp_conductance(p, 1.195) == pytest.approx(0.025)
    assert regulation.mp_conductance(p, 1.205) == pytest.approx(0.015)


def test_conductance_rises_as_fb_falls():
    p = synthetic()
    assert regulation.mp_conductance(p, 1.192) > regulation.mp_conductance(p, 1.208)


def test_conductance_holds_beyond_the_sweep():
    p = synthetic()
    assert regulation.mp_conductance(p, 1.0) == pytest.approx(0.03)
    assert regulation.mp_conductance(p, 1.3) == pytest.approx(0.01)


def test_fb_for_conductance():
    p = synthetic()
    assert regulation.fb_for_conductance(p, 0.015) == pytest.approx(1.205)
    assert regulation.fb_for_conductance(p, 0.03) == pytest.approx(1.19)


@pytest.mark.parametrize("g", [0.01, 0.005, 0.0301, -0.02])
def test_fb_for_conductance_outside_the_range(g):
    with pytest.raises(ValueError):
        regulation.fb_for_conductance(synthetic(), g)


def test_round_trip_from_conductance():
    p = synthetic()
    for g in np.linspace(0.0101, 0.03, 17):
        assert regulation.mp_conductance(p, regulation.fb_for_conductance(p, g)) == pytest.approx(g, rel=1e-12)


def test_round_trip_from_fb():
    p = synthetic()
    for fb in np.linspace(1.19, 1.2099, 17):
        assert regulation.fb_for_conductance(p, regulation.mp_conductance(p, fb)) == pytest.approx(fb, abs=1e-12)


def test_offset_and_output():
    p = synthetic()
    assert regulation.offset(p, 0.02) == pytest.approx(0.0, abs=1e-12)
    assert regulation.offset(p, 0.025) == pytest.approx(-0.005)
    assert regulation.vout_for_conductance(p, 0.02) == pytest.approx(2.5)
    assert regulation.vout_for_conductance(p, 0.025) == pytest.approx(1.195 / 0.48)


def test_error_current():
    assert regulation.error_current(synthetic(), 1.195) == pytest.approx(25e-6)


def test_dc_gain():
    assert regulation.dc_gain(synthetic(), 0.02) == pytest.approx(-1.0)


# Small signal

def test_path_gain_at_a_level():
    p = synthetic()
    assert regulation.path_gain(p, 1e3, 0.01) == pytest.approx(-100 - 10j)
    assert regulation.path_gain(p, 1e6, 0.04) == pytest.approx(-3 - 4j)


def test_path_gain_between_levels():
    assert regulation.path_gain(synthetic(), 1e3, 0.02) == pytest.approx(-150 - 20j)


def test_path_gain_between_frequencies():
    assert regulation.path_gain(synthetic(), math.sqrt(1e3), 0.01) == pytest.approx(-100 - 5j)


def test_path_gain_below_the_sweep():
    assert regulation.path_gain(synthetic(), 0.0, 0.01) == pytest.approx(-100)


def test_supply_gain():
    p = synthetic()
    assert regulation.supply_gain(p, 1e3, 0.01) == pytest.approx(1 + 0.5j)
    assert regulation.supply_gain(p, 1e3, 0.02) == pytest.approx(2 + 1j)


def test_input_noise():
    p = synthetic()
    assert regulation.input_noise(p, 1.0, 0.01) == pytest.approx(1e-6)
    assert regulation.input_noise(p, 1.0, 0.02) == pytest.approx(2e-6)
    assert regulation.input_noise(p, math.sqrt(1e3), 0.01) == pytest.approx(math.sqrt(1e-13))


@pytest.mark.parametrize("function", [regulation.path_gain, regulation.supply_gain, regulation.input_noise])
def test_outside_the_levels(function):
    with pytest.raises(ValueError):
        function(synthetic(), 1e3, 0.005)
    with pytest.raises(ValueError):
        function(synthetic(), 1e3, 0.05)


@pytest.mark.parametrize("function", [regulation.path_gain, regulation.supply_gain, regulation.input_noise])
def test_above_the_frequencies(function):
    with pytest.raises(ValueError):
        function(synthetic(), 2e6, 0.01)


# Parameter files

def test_synthetic_file_loads(tmp_path):
    path = tmp_path / "params.json"
    params.save(path, synthetic())
    p = params.load(path, regulation.REQUIRED)
    assert regulation.vout_for_conductance(p, 0.02) == pytest.approx(2.5)


def test_missing_file(tmp_path):
    with pytest.raises(params.ParamError):
        params.load(tmp_path / "params.json", regulation.REQUIRED)


def test_garbled_file(tmp_path):
    path = tmp_path / "params.json"
    path.write_text(json.dumps(synthetic())[:-20])
    with pytest.raises(params.ParamError):
        params.load(path, regulation.REQUIRED)


def test_missing_parameter(tmp_path):
    values = synthetic()
    del values["reg_g"]
    path = tmp_path / "params.json"
    params.save(path, values)
    with pytest.raises(params.ParamError, match="reg_g"):
        params.load(path, regulation.REQUIRED)


@pytest.mark.parametrize("value", [float("nan"), "1.2", [], [[1.0], ["x"]], True])
def test_garbled_parameter(tmp_path, value):
    values = synthetic()
    values["reg_noise"] = value
    path = tmp_path / "params.json"
    path.write_text(json.dumps(values))
    with pytest.raises(params.ParamError):
        params.load(path, regulation.REQUIRED)


# Block simulations, with the decks replaced

def fake_sweep(conditions, name, sweep):
    """A steep tanh transfer between a 57 mS clamp and a 0.84 mS floor."""
    start, stop, step = sweep
    vset = np.arange(start, stop + step / 2, step)
    fb = 0.48 * vset
    g = 0.84e-3 + 0.5 * (57e-3 - 0.84e-3) * (1 - np.tanh((vset - 2.4985) / 2e-4))
    g = np.maximum(g, 0.84e-3)
    nodes = np.tile(vset, (len(regulation.NODES), 1))
    return vset, fb, g, g / 1000, nodes


def test_transfer_falls_and_ends_at_the_floor(monkeypatch):
    monkeypatch.setattr(regulation, "_sweep", fake_sweep)
    vset, fb, g, ierr, nodes = regulation._transfer({})
    assert np.all(np.diff(fb) > 0)
    assert np.all(np.diff(g) < 0)
    assert g[0] == pytest.approx(57e-3, rel=1e-3)
    assert g[-1] == pytest.approx(0.84e-3, rel=2e-3)
    steep = (g > 5e-3) & (g < 50e-3)
    assert np.max(np.diff(vset[steep])) < 2e-6
    assert nodes.shape == (len(regulation.NODES), vset.size)
    assert np.all(nodes == vset)


def test_transfer_that_rises_fails(monkeypatch):
    def rising(conditions, name, sweep):
        vset, fb, g, ierr, nodes = fake_sweep(conditions, name, sweep)
        g = g.copy()
        g[len(g) // 3] += 1e-3
        return vset, fb, g, ierr, nodes

    monkeypatch.setattr(regulation, "_sweep", rising)
    with pytest.raises(sim.SimError):
        regulation._transfer({})


def test_simulate_writes_exactly_the_required(monkeypatch):
    freq = np.array([1.0, 1e3, 1e6])
    level = {"g_op": 0.0}

    def point(conditions, name, vset, curve, transfer, nodeset):
        level["g_op"] = float(np.interp(vset, [2.49, 2.51], [0.05, 0.001]))
        gain = np.array([-100.0, -50 - 10j, -1j])
        return dict(level), freq, gain, gain / 100, np.full(3, 1e-7)

    monkeypatch.setattr(regulation, "_divider", lambda conditions, sweep: {
        name: synthetic()[name] for name in ("div_beta", "div_freq", "div_beta_re", "div_beta_im")})
    monkeypatch.setattr(regulation, "_transfer", lambda conditions: (
        np.array([2.49, 2.50, 2.51]), np.array([1.1952, 1.2, 1.2048]),
        np.array([0.05, 0.02, 0.001]), np.array([40e-6, 15e-6, 0.0]),
        np.tile([2.49, 2.50, 2.51], (len(regulation.NODES), 1))))
    monkeypatch.setattr(regulation, "_point", point)
    values = regulation.simulate({"vdd": 1.5, "temp": 27, "fclk": 20e6, "vref": 1.2, "iload": 1e-3})
    assert sorted(values) == sorted(regulation.REQUIRED)
    assert values["reg_levels"][0] >= 1.5 * 0.001
    assert values["reg_levels"][-1] <= 0.95 * 0.05


def write_totals(folder, lines):
    (folder / "noise_totals.txt").write_text("\n".join(lines) + "\n")


def test_noise_check_passes_a_consistent_total(tmp_path):
    write_totals(tmp_path, [
        "onoise_total = 3.0e-10",
        "onoise_total_n.xea.xm1.nsg13_hv_nmos = 2.0e-10",
        "onoise_total_n.xea.xm1.nsg13_hv_nmos_idid = 1.0e-10",
        "onoise_total_n.xea.xm1.nsg13_hv_nmos_flicker = 1.0e-10",
        "onoise_total_n.xdiv.xrl1.nr1 = 1.0e-10",
        "onoise_total_n.xdiv.xrl1.nr1_body thermal noise = 1.0e-10",
        "onoise_total_n.xpdrv.x14.nsg13_hv_nmos = 7.0e-05",
        "onoise_total_n.xpdrv.x14.nsg13_hv_nmos_idid = 0.0e+00",
    ])
    regulation._noise_check(tmp_path, "test")


def test_noise_check_fails_a_negative_source(tmp_path):
    write_totals(tmp_path, [
        "onoise_total = 1.0e-10",
        "onoise_total_n.xpdrv.x14.nsg13_hv_nmos_idid = -1.0e-10",
        "onoise_total_n.xea.xm1.nsg13_hv_nmos_idid = 2.0e-10",
    ])
    with pytest.raises(sim.SimError, match="x14"):
        regulation._noise_check(tmp_path, "test")


def test_noise_check_fails_a_total_that_is_not_the_sum(tmp_path):
    write_totals(tmp_path, [
        "onoise_total = 2.0e-10",
        "onoise_total_n.xea.xm1.nsg13_hv_nmos_idid = 1.0e-10",
    ])
    with pytest.raises(sim.SimError):
        regulation._noise_check(tmp_path, "test")


def fake_blocks(monkeypatch, unsettled):
    """Replace the decks, with the on-level unsettled at the listed conductances."""
    freq = np.array([1.0, 1e3, 1e6])

    def point(conditions, name, vset, curve, transfer, nodeset):
        target = float(np.interp(vset, *curve))
        if any(abs(target / level - 1) < 1e-9 for level in unsettled):
            raise regulation.OnLevelUnsettled(f"{name}: unsettled")
        gain = np.array([-100.0, -50 - 10j, -1j])
        return {"g_op": target}, freq, gain, gain / 100, np.full(3, 1e-7)

    monkeypatch.setattr(regulation, "_divider", lambda conditions, sweep: {
        name: synthetic()[name] for name in ("div_beta", "div_freq", "div_beta_re", "div_beta_im")})
    monkeypatch.setattr(regulation, "_transfer", lambda conditions: (
        np.array([2.49, 2.50, 2.51]), np.array([1.1952, 1.2, 1.2048]),
        np.array([0.05, 0.02, 0.001]), np.array([40e-6, 15e-6, 0.0]),
        np.tile([2.49, 2.50, 2.51], (len(regulation.NODES), 1))))
    monkeypatch.setattr(regulation, "_point", point)


CONDITIONS = {"vdd": 1.5, "temp": 27, "fclk": 20e6, "vref": 1.2, "iload": 1e-3}


def test_unsettled_light_load_levels_are_dropped(monkeypatch):
    fake_blocks(monkeypatch, [2e-3, 3e-3, 4e-3])
    values = regulation.simulate(CONDITIONS)
    assert values["reg_levels"][0] == pytest.approx(5e-3)
    with pytest.raises(ValueError):
        regulation.path_gain(values, 1e3, 3e-3)


def test_too_few_settled_levels_raise(monkeypatch):
    fake_blocks(monkeypatch, [2e-3, 3e-3, 5e-3, 7e-3, 10e-3])
    with pytest.raises(sim.SimError):
        regulation.simulate(CONDITIONS)


def test_unsettled_level_between_settled_ones_is_dropped(monkeypatch):
    fake_blocks(monkeypatch, [3e-3])
    values = regulation.simulate(CONDITIONS)
    assert values["reg_levels"][:2] == pytest.approx([2e-3, 5e-3])
