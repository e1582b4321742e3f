"""Power stage model against known answers"""

import json
import math

import pytest

from model import params, pump, sim

PERIOD = 50e-9
VIN = 1.5


def stage(**changes):
    """Parameters near the pump at tt, with no draw or back-charge unless given."""
    p = {
        "pump_cf": 300e-12, "pump_cout": 1e-9,
        "pump_r_mn": 15.0, "pump_r_mc": 25.0, "pump_r_mo": 16.0,
        "pump_period": PERIOD, "pump_t_a": 18e-9, "pump_t_on": 21e-9, "pump_t_back": 1.8e-9,
        "pump_q_draw_off": 0.0, "pump_q_draw_on": 0.0, "pump_c_back": 0.0,
    }
    p.update(changes)
    return p


def ideal(**changes):
    return stage(pump_r_mn=0.0, pump_r_mc=0.0, pump_r_mo=0.0, **changes)


def integrate(p, vin, iload, r_mp, steps=4000):
    """Periodic VOUT of the switched RC by RK4 over each segment, as (step, VOUT) pairs of one cycle."""
    cf, cout = p["pump_cf"], p["pump_cout"]
    period, t_on, t_back, t_a = p["pump_period"], p["pump_t_on"], p["pump_t_back"], p["pump_t_a"]
    r_a, r_b = p["pump_r_mn"] + p["pump_r_mc"], r_mp + p["pump_r_mo"]
    i_draw = p["pump_q_draw_on"] / t_on

    def phase_b(state):
        current = (vin + state[0] - state[1]) / r_b
        return (-current / cf, (current - iload - i_draw) / cout)

    def phase_a(state):
        return ((vin - state[0]) / (r_a * cf), -iload / cout)

    def idle(state):
        return (0.0, -iload / cout)

    def run(state, rate, span, trace=None):
        step = span / steps
        for _ in range(steps):
            k1 = rate(state)
            k2 = rate([x + step / 2 * k for x, k in zip(state, k1)])
            k3 = rate([x + step / 2 * k for x, k in zip(state, k2)])
            k4 = rate([x + step * k for x, k in zip(state, k3)])
            state = [x + step / 6 * (a + 2 * b + 2 * c + d) for x, a, b, c, d in zip(state, k1, k2, k3, k4)]
            if trace is not None:
                trace.append((step, state[1]))
        return state

    def cycle(state, trace=None):
        state = run(state, phase_b, t_on, trace)
        gap = period - t_on - t_back - t_a
        state = run(state, idle, gap / 2, trace)
        state = run(state, phase_a, t_a, trace)
        state = run(state, idle, gap / 2, trace)
        state = [state[0], state[1] - p["pump_q_draw_off"] / cout]
        return run(state, idle, t_back, trace)

    # Solve the affine one-cycle map for its fixed point
    origin = cycle([0.0, 0.0])
    unit_cf = [x - o for x, o in zip(cycle([1.0, 0.0]), origin)]
    unit_out = [x - o for x, o in zip(cycle([0.0, 1.0]), origin)]
    a, b, c, d = 1 - unit_cf[0], -unit_out[0], -unit_cf[1], 1 - unit_out[1]
    det = a * d - b * c
    start = [(d * origin[0] - b * origin[1]) / det, (a * origin[1] - c * origin[0]) / det]
    trace = []
    cycle(start, trace)
    return trace


# Output level

def test_ideal_switches_give_the_slow_switching_limit():
    print("output: ideal switches and a large COUT give 2 VIN - ILOAD / (f CF)")
    p = ideal(pump_cout=1e-3)
    expected = 2 * VIN - 1e-3 * PERIOD / 300e-12
    assert pump.output(p, VIN, 1e-3, 0.0) == pytest.approx(expected, abs=1e-6)
    assert pump.output_resistance(p, VIN, 1e-3, 0.0) == pytest.approx(PERIOD / 300e-12, rel=1e-4)
    assert pump.feedthrough(p, VIN, 1e-3, 0.0) == pytest.approx(2.0, rel=1e-6)


def test_ideal_switches_ripple_is_the_cycle_charge():
    print("ripple: ideal switches share charge at once, so the ripple is ILOAD T / COUT")
    p = ideal(pump_cout=1e-6)
    vout = pump.output(p, VIN, 1e-3, 0.0)
    assert pump.ripple(p, VIN, vout - 1e-9, 1e-3) == pytest.approx(1e-3 * PERIOD / 1e-6, rel=1e-3)


def test_large_capacitors_give_the_fast_switching_limit():
    print("output: large capacitors give 2 VIN - ILOAD T (R_A / t_A + R_B / t_on)")
    p = stage(pump_cf=1e-3, pump_cout=1e-3)
    r_mp = 30.0
    drop = PERIOD * (40.0 / 18e-9 + (r_mp + 16.0) / 21e-9)
    assert pump.output(p, VIN, 1e-3, r_mp) == pytest.approx(2 * VIN - 1e-3 * drop, abs=1e-6)
    assert pump.output_resistance(p, VIN, 1e-3, r_mp) == pytest.approx(drop, rel=1e-4)
    assert pump.dvout_dg(p, VIN, 1e-3, r_mp) == pytest.approx(1e-3 * PERIOD * r_mp ** 2 / 21e-9, rel=1e-3)


def test_closed_form_matches_a_time_step_integration():
    print("output: periodic mean and ripple against RK4 of the same switched RC")
    p = stage(pump_q_draw_on=1.4e-12, pump_q_draw_off=4.5e-12)
    trace = integrate(p, VIN, 1e-3, 100.0)
    mean = sum(step * level for step, level in trace) / PERIOD
    levels = [level for _, level in trace]
    vout = pump.output(p, VIN, 1e-3, 100.0)
    assert vout == pytest.approx(mean, abs=2e-6)
    assert pump.ripple(p, VIN, vout, 1e-3) == pytest.approx(max(levels) - min(levels), rel=2e-3)


def test_more_conductance_and_supply_raise_the_output():
    print("output: VOUT rises with 1/r_mp and VIN, and falls with load")
    p = stage(pump_q_draw_off=4e-12, pump_c_back=3.8e-12)
    assert pump.dvout_dg(p, VIN, 1e-3, 100.0) > 0
    assert 1.5 < pump.feedthrough(p, VIN, 1e-3, 100.0) < 2.0
    assert pump.output_resistance(p, VIN, 1e-3, 100.0) > 0


def test_back_charge_follows_the_lift_of_cfb():
    print("output: back-charge is c_back times VOUT less the flying voltage when MO opens")
    p = stage(pump_c_back=4e-12)
    state = pump.steady_state(p, VIN, 1e-3, 100.0)
    before = state["v_start"] + state["q_lost"] / 1e-9
    assert state["q_lost"] == pytest.approx(4e-12 * (before - state["v_cf"]), rel=1e-9)
    assert 3e-12 < state["q_lost"] < 5e-12


# Resistance for an output

def test_r_mp_for_round_trips_output():
    print("r_mp_for: the resistance it returns gives back the output asked for")
    p = stage(pump_q_draw_off=4.5e-12, pump_q_draw_on=1.4e-12, pump_c_back=3.8e-12)
    for vout, load in ((2.5, 1e-3), (2.5, 0.5e-3), (2.3, 1e-3)):
        r_mp = pump.r_mp_for(p, VIN, vout, load)
        assert r_mp > 0
        assert pump.output(p, VIN, load, r_mp) == pytest.approx(vout, abs=1e-9)


def test_r_mp_for_fails_above_reach():
    print("r_mp_for: an output above the zero-resistance level must fail")
    p = stage()
    with pytest.raises(ValueError):
        pump.r_mp_for(p, VIN, pump.output(p, VIN, 1e-3, 0.0) + 0.01, 1e-3)


# Ripple

def test_long_time_constant_gives_the_charge_balance():
    print("ripple: a long time constant gives ILOAD (T - t_on) / COUT")
    p = stage(pump_r_mo=2000.0)
    vout = pump.output(p, VIN, 1e-3, 0.0)
    assert pump.ripple(p, VIN, vout, 1e-3) == pytest.approx(1e-3 * (PERIOD - 21e-9) / 1e-9, rel=1e-6)


def test_charge_lost_off_phase_b_adds_and_draw_in_phase_b_does_not():
    print("ripple: 8 pC lost outside phase B adds 8 mV, 1.4 pC drawn inside adds none")
    p = stage(pump_r_mo=2000.0, pump_q_draw_off=8e-12, pump_q_draw_on=1.4e-12)
    vout = pump.output(p, VIN, 1e-3, 0.0)
    assert pump.ripple(p, VIN, vout, 1e-3) == pytest.approx(29e-3 + 8e-3, rel=1e-6)


def test_short_time_constant_moves_the_peak_earlier():
    print("ripple: a short time constant peaks where the current falls to the load")
    p = stage(pump_cf=30e-12, pump_cout=100e-12, pump_r_mo=100.0)
    vout = pump.output(p, VIN, 1e-3, 0.0)
    state = pump.steady_state(p, VIN, 1e-3, 0.0)
    peak = state["tau"] * math.log(state["shared"] / state["tau"] / (state["i_b"] - state["i_fixed"]))
    assert 0 < peak < 21e-9
    balance = 1e-3 * (PERIOD - 21e-9) / 100e-12
    assert pump.ripple(p, VIN, vout, 1e-3) > 1.05 * balance
    levels = [level for _, level in integrate(p, VIN, 1e-3, 0.0)]
    assert pump.ripple(p, VIN, vout, 1e-3) == pytest.approx(max(levels) - min(levels), rel=2e-3)


# Deck output

def fake_runs(monkeypatch, tmp_path, figures, log_text=""):
    """Stand in for run_deck with fixed figures and a log."""
    def run_deck(name, body=None, params=None):
        folder = tmp_path / name
        folder.mkdir(exist_ok=True)
        (folder / f"{name}.log").write_text(log_text)
        return dict(figures), folder
    monkeypatch.setattr(sim, "run_deck", run_deck)


def tran_figures(**changes):
    figures = {"tran_ripple": 0.03686, "tran_vout_mean": 2.4985, "tran_vout_min": 2.479, "tran_vout_max": 2.5159}
    figures.update(changes)
    return figures


def test_transistor_ripple_reads_its_figures(monkeypatch, tmp_path):
    print("transistor_ripple: 36.86 mV around 2.4985 V")
    fake_runs(monkeypatch, tmp_path, tran_figures())
    assert pump.transistor_ripple({}) == {"ripple": 0.03686, "vout_mean": 2.4985}


def test_transistor_ripple_fails_on_a_missing_figure_or_garbled_window(monkeypatch, tmp_path):
    print("transistor_ripple: a missing figure or a garbled window must fail")
    figures = tran_figures()
    del figures["tran_ripple"]
    fake_runs(monkeypatch, tmp_path, figures)
    with pytest.raises(sim.SimError):
        pump.transistor_ripple({})
    fake_runs(monkeypatch, tmp_path, tran_figures(tran_vout_min=2.52))
    with pytest.raises(sim.SimError):
        pump.transistor_ripple({})


EDGES = {"mc_off": 2.9e-9, "mn_off": 3.0e-9, "mo_on": 5.7e-9, "mp_on": 7.5e-9, "mo_off": 28.7e-9,
         "mp_off": 31.6e-9, "mn_on": 34.9e-9, "mc_on": 34.8e-9, "mc_next": 52.9e-9, "mn_next": 53.0e-9}


def test_phase_timing_known_answer():
    print("phase_timing: t_on 21.2 ns, t_back 1.8 ns, t_a 18.0 ns")
    timing = pump.phase_timing(EDGES, PERIOD)
    assert timing["pump_t_on"] == pytest.approx(21.2e-9)
    assert timing["pump_t_back"] == pytest.approx(1.8e-9)
    assert timing["pump_t_a"] == pytest.approx(52.9e-9 - 34.9e-9)


def test_phase_timing_takes_the_later_start_and_earlier_end():
    print("phase_timing: phase A runs from the later turn-on to the earlier turn-off, in both orders")
    swapped = dict(EDGES, mn_on=34.8e-9, mc_on=34.9e-9, mc_next=53.0e-9, mn_next=52.9e-9)
    assert pump.phase_timing(swapped, PERIOD)["pump_t_a"] == pytest.approx(52.9e-9 - 34.9e-9)
    assert pump.phase_timing(EDGES, PERIOD)["pump_t_a"] == pytest.approx(52.9e-9 - 34.9e-9)


def test_phase_timing_fails_on_edges_out_of_order():
    print("phase_timing: MP on before MO on, or MO off before MP on, must fail")
    with pytest.raises(sim.SimError):
        pump.phase_timing(dict(EDGES, mp_on=5.0e-9), PERIOD)
    with pytest.raises(sim.SimError):
        pump.phase_timing(dict(EDGES, mo_off=7.0e-9), PERIOD)


def block_figures():
    figures = {"cap_cf": 3e-10, "cap_cout": 1e-9, "sw_r_mn": 15.5, "sw_r_mc": 25.7, "sw_r_mo": 16.0,
               "phase_q_back": 4.0e-12, "phase_q_off": 8.5e-12, "phase_q_draw_on": 1.4e-12, "phase_vcf_mo": 1.5}
    figures.update({f"phase_t_{name}": value for name, value in EDGES.items()})
    return figures


def test_simulate_derives_the_parameters(monkeypatch, tmp_path):
    print("simulate: back-charge of 4 pC over a 1 V lift is 4 pF, and 4.5 of the 8.5 pC lost is drawn")
    fake_runs(monkeypatch, tmp_path, block_figures())
    p = pump.simulate({"fclk": 20e6})
    assert sorted(p) == sorted(pump.REQUIRED)
    assert p["pump_c_back"] == pytest.approx(4e-12)
    assert p["pump_q_draw_off"] == pytest.approx(4.5e-12)
    assert p["pump_period"] == pytest.approx(PERIOD)


def test_simulate_fails_on_a_missing_figure(monkeypatch, tmp_path):
    print("simulate: a deck that lacks a figure must fail")
    figures = block_figures()
    del figures["phase_q_back"]
    fake_runs(monkeypatch, tmp_path, figures)
    with pytest.raises(sim.SimError):
        pump.simulate({"fclk": 20e6})


# Parameter file

def test_missing_or_garbled_parameter_file_fails(tmp_path):
    print("params: a missing, garbled or incomplete parameter file must fail")
    with pytest.raises(params.ParamError):
        params.load(tmp_path / "absent.json", pump.REQUIRED)
    garbled = tmp_path / "garbled.json"
    garbled.write_text('{"pump_cf": 3e-10,')
    with pytest.raises(params.ParamError):
        params.load(garbled, pump.REQUIRED)
    short = tmp_path / "short.json"
    short.write_text(json.dumps({name: 1.0 for name in pump.REQUIRED[1:]}))
    with pytest.raises(params.ParamError):
        params.load(short, pump.REQUIRED)
    text = tmp_path / "text.json"
    text.write_text(json.dumps(dict(stage(), pump_t_on="21n")))
    with pytest.raises(params.ParamError):
        params.load(text, pump.REQUIRED)


def test_saved_parameters_load_back(tmp_path):
    print("params: a saved stage loads back and gives the same ripple")
    path = tmp_path / "params.json"
    params.save(path, stage(pump_q_draw_off=4.5e-12))
    p = params.load(path, pump.REQUIRED)
    assert pump.ripple(p, VIN, 2.5, 1e-3) == pytest.approx(pump.ripple(stage(pump_q_draw_off=4.5e-12), VIN, 2.5, 1e-3))
