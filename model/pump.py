"""Power stage of the pump"""

import functools
import math

from . import sim

REQUIRED = [
    "pump_cf", "pump_cout",
    "pump_r_mn", "pump_r_mc", "pump_r_mo",
    "pump_period", "pump_t_a", "pump_t_on", "pump_t_back",
    "pump_q_draw_off", "pump_q_draw_on", "pump_c_back",
]

# Hold VOUT at this level in the phase deck
HOLD = 2.5

# Sink this error current in the phase deck. It puts PG near its 1 mA level at tt, 0.56 V against 0.59 V in
# the pump.
IERR = 25e-6


EDGES = ["mc_off", "mn_off", "mo_on", "mp_on", "mo_off", "mp_off", "mn_on", "mc_on", "mc_next", "mn_next"]

# Check these edge pairs for the break-before-make order
SEQUENCE = [("mc_off", "mo_on"), ("mn_off", "mp_on"), ("mo_on", "mp_on"), ("mp_on", "mo_off"), ("mp_on", "mp_off"),
            ("mo_off", "mc_on"), ("mp_off", "mn_on"), ("mc_on", "mc_next"), ("mn_on", "mn_next")]


def phase_timing(edges, period):
    """Conduction windows from the switch edges of one cycle, times from the clock's rising edge."""
    for earlier, later in SEQUENCE:
        if not 0 < edges[earlier] < edges[later] < 2 * period:
            raise sim.SimError(f"phase_block: edge {later} does not follow {earlier}")
    t_on = edges["mo_off"] - edges["mp_on"]
    t_back = edges["mp_on"] - edges["mo_on"]
    t_a = min(edges["mn_next"], edges["mc_next"]) - max(edges["mn_on"], edges["mc_on"])
    if t_a <= 0 or t_on + t_a >= period:
        raise sim.SimError("phase_block: the phases overlap or vanish")
    return {"pump_t_on": t_on, "pump_t_back": t_back, "pump_t_a": t_a}


def simulate(conditions):
    # Run the stage decks side by side, the long phase deck first
    phase, caps, switches = (found for found, _ in sim.side_by_side([
        functools.partial(sim.run_deck, "phase_block", params={"ierr": IERR}),
        functools.partial(sim.run_deck, "cap_kit"),
        functools.partial(sim.run_deck, "sw_ron"),
    ]))

    # Read the capacitors and switches
    caps = sim.need(caps, ["cap_cf", "cap_cout"], "cap_kit")
    switches = sim.need(switches, ["sw_r_mn", "sw_r_mc", "sw_r_mo"], "sw_ron")
    values = {
        "pump_cf": caps["cap_cf"],
        "pump_cout": caps["cap_cout"],
        "pump_r_mn": switches["sw_r_mn"],
        "pump_r_mc": switches["sw_r_mc"],
        "pump_r_mo": switches["sw_r_mo"],
        "pump_period": 1 / conditions["fclk"],
    }

    # Time the phases and take the charge drawn from VOUT
    names = [f"phase_t_{edge}" for edge in EDGES]
    names += ["phase_q_draw_on", "phase_q_off", "phase_q_back", "phase_vcf_mo"]
    phase = sim.need(phase, names, "phase_block")
    edges = {edge: phase[f"phase_t_{edge}"] for edge in EDGES}
    values.update(phase_timing(edges, values["pump_period"]))

    # Split the draw at the overlap of MP and MO. What is drawn inside it only slows VOUT's rise, so it adds
    # nothing to the ripple.
    values["pump_q_draw_on"] = phase["phase_q_draw_on"]
    values["pump_q_draw_off"] = phase["phase_q_off"] - phase["phase_q_back"]

    # Scale the back-charge by CFB's lift, VOUT less the flying voltage, before MP turns on
    lift = HOLD - phase["phase_vcf_mo"]
    if lift <= 0 or phase["phase_q_back"] < 0:
        raise sim.SimError("phase_block: the back-charge has the wrong sign")
    values["pump_c_back"] = phase["phase_q_back"] / lift
    return values


def steady_state(p, vin, iload, r_mp):
    """Periodic steady state of the two-phase switched RC, with time from MP's turn-on."""
    if r_mp < 0:
        raise ValueError("r_mp must not be negative")
    period, t_on = p["pump_period"], p["pump_t_on"]
    cf, cout = p["pump_cf"], p["pump_cout"]
    cs = cf * cout / (cf + cout)

    # Recharge CF in phase A through MN and MC
    r_a = p["pump_r_mn"] + p["pump_r_mc"]
    a = math.exp(-p["pump_t_a"] / (r_a * cf)) if r_a > 0 else 0.0

    # Discharge CF in series with COUT in phase B, through MP and MO
    r_b = r_mp + p["pump_r_mo"]
    tau = r_b * cs
    settled = -math.expm1(-t_on / tau) if tau > 0 else 1.0
    i_b = iload + p["pump_q_draw_on"] / t_on
    i_fixed = i_b * cs / cout

    # Find the drive u = VIN + VCF - VOUT across MP and MO as MP turns on, for a lost charge q
    def drive(q):
        shared = (iload * period + p["pump_q_draw_on"] + q - i_fixed * t_on) / settled
        return i_fixed * r_b + shared / cs

    # Solve for the back-charge, which follows CFB's lift (VIN less that drive) when MO opens
    c_back = p["pump_c_back"] / (1 - p["pump_c_back"] / cout)
    q_lost = (p["pump_q_draw_off"] + c_back * (vin - drive(0.0))) / (1 + c_back / (settled * cs))

    q_b = iload * period + p["pump_q_draw_on"] + q_lost
    v_cf = vin - a * q_b / ((1 - a) * cf)
    return {
        "v_start": vin + v_cf - drive(q_lost),
        "v_cf": v_cf,
        "q_b": q_b,
        "q_lost": q_lost,
        "tau": tau,
        "i_b": i_b,
        "i_fixed": i_fixed,
        "shared": (q_b - i_fixed * t_on) / settled,
    }


def _vout_at(p, state, t):
    """VOUT at time t of phase B's conduction."""
    if state["tau"] > 0:
        decay = -math.expm1(-t / state["tau"])
    else:
        decay = 1.0 if t > 0 else 0.0
    delivered = state["i_fixed"] * t + state["shared"] * decay
    return state["v_start"] + (delivered - state["i_b"] * t) / p["pump_cout"]


def output(p, vin, iload, r_mp):
    state = steady_state(p, vin, iload, r_mp)
    period, t_on, t_back, cout = p["pump_period"], p["pump_t_on"], p["pump_t_back"], p["pump_cout"]
    tau = state["tau"]

    # Integrate VOUT over phase B's conduction
    mean_decay = t_on - tau * -math.expm1(-t_on / tau) if tau > 0 else t_on
    area = state["v_start"] * t_on
    area += ((state["i_fixed"] - state["i_b"]) * t_on ** 2 / 2 + state["shared"] * mean_decay) / cout

    # Add the load's fall to MO's next turn-on, then the back-charge step
    v_end = _vout_at(p, state, t_on)
    rest = period - t_on
    area += v_end * rest - iload * rest ** 2 / (2 * cout) - state["q_lost"] * t_back / cout
    return area / period


def r_mp_for(p, vin, vout, iload):
    def error(r_mp):
        return output(p, vin, iload, r_mp) - vout

    if error(0.0) < 0:
        raise ValueError(f"no MP resistance gives {vout} V from {vin} V at {iload} A")

    # Bracket the root, then halve the bracket
    low, high = 0.0, 1.0
    while error(high) > 0:
        low, high = high, 2 * high
        if high > 1e9:
            raise ValueError(f"no MP resistance gives {vout} V from {vin} V at {iload} A")
    for _ in range(200):
        middle = (low + high) / 2
        if error(middle) > 0:
            low = middle
        else:
            high = middle
        if high - low < 1e-12 * high:
            break
    return (low + high) / 2


def ripple(p, vin, vout, iload):
    state = steady_state(p, vin, iload, r_mp_for(p, vin, vout, iload))
    t_on, tau, cout = p["pump_t_on"], state["tau"], p["pump_cout"]

    # Find VOUT's peak where phase B's current falls to the load, or else at MO's turn-off
    points = [0.0, t_on]
    levels = []
    net = state["i_b"] - state["i_fixed"]
    if tau == 0:
        levels.append(state["v_start"] + state["shared"] / cout)
    elif 0 < net * tau < state["shared"]:
        points.append(min(t_on, tau * math.log(state["shared"] / (net * tau))))
    levels += [_vout_at(p, state, t) for t in points]

    # Include the level just before the back-charge step
    fall = iload * (p["pump_period"] - t_on - p["pump_t_back"]) / cout
    levels.append(_vout_at(p, state, t_on) - fall)
    return max(levels) - min(levels)


def _slope(function, x, step):
    return (function(x + step) - function(x - step)) / (2 * step)


def output_resistance(p, vin, iload, r_mp):
    return -_slope(lambda load: output(p, vin, load, r_mp), iload, 1e-6)


def feedthrough(p, vin, iload, r_mp):
    return _slope(lambda supply: output(p, supply, iload, r_mp), vin, 1e-3)


def dvout_dg(p, vin, iload, r_mp):
    if r_mp <= 0:
        raise ValueError("r_mp must be positive")
    g = 1 / r_mp
    return _slope(lambda conductance: output(p, vin, iload, 1 / conductance), g, 1e-4 * g)


def transistor_ripple(conditions):
    found, _ = sim.run_deck("pump_tran", params={"load": 1e-3})
    got = sim.need(found, ["tran_ripple", "tran_vout_mean", "tran_vout_min", "tran_vout_max"], "pump_tran")
    if not got["tran_vout_min"] < got["tran_vout_mean"] < got["tran_vout_max"]:
        raise sim.SimError("pump_tran: its window figures are out of order")
    return {"ripple": got["tran_ripple"], "vout_mean": got["tran_vout_mean"]}
