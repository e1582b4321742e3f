"""Closed-loop figures: DC output, ripple, loop gain, supply rejection and noise"""

import math

import numpy as np

from . import pump, regulation

REQUIRED = ["vdd", "fclk", "vref", "iload"] + regulation.REQUIRED + pump.REQUIRED

# Evaluation grid
LOADS = np.linspace(0.0, 1e-3, 11)
NOISE_BAND = (10.0, 10e6)
TONE = 100e3
VOUT_TARGET = 2.5


def _needed_conductance(p, vin, vout, iload):
    """MP conductance that the doubler needs for vout at iload, infinite when no resistance reaches it."""
    try:
        return 1.0 / pump.r_mp_for(p, vin, vout, iload)
    except ValueError:
        return math.inf


def path_conductance(p, fb, vin):
    """MP's conductance from the path at FB, with the path's DC supply gain away from the corner's supply.

    The supply gain is taken as the FB shift that has the same effect, G_supply / G_path at DC, because the
    path's gain of several hundred S/V makes a straight line in g useless beyond a few millivolts.
    """
    if vin == p["vdd"]:
        return regulation.mp_conductance(p, fb)
    low, high = regulation.linearised_range(p)
    g0 = min(max(regulation.mp_conductance(p, fb), low), high)
    shift = (regulation.supply_gain(p, 0.0, g0) / regulation.path_gain(p, 0.0, g0)).real
    return regulation.mp_conductance(p, fb + shift * (vin - p["vdd"]))


def dc_output(p, vin, iload, low=2.0, high=3.0, steps=60):
    """VOUT where the path's conductance at FB = beta VOUT meets the doubler's need.

    The path's conductance falls as VOUT rises and the need rises, so their difference crosses zero once,
    and bisection finds it.
    """
    beta = regulation.beta(p)

    def excess(vout):
        return path_conductance(p, beta * vout, vin) - _needed_conductance(p, vin, vout, iload)

    if excess(low) <= 0:
        raise ValueError(f"the loop cannot reach {low} V at {iload * 1e3:.2f} mA")
    if excess(high) >= 0:
        raise ValueError(f"the loop holds VOUT above {high} V at {iload * 1e3:.2f} mA")
    for _ in range(steps):
        middle = 0.5 * (low + high)
        if excess(middle) > 0:
            low = middle
        else:
            high = middle
    return 0.5 * (low + high)


def operating_point(p, vin, iload):
    vout = dc_output(p, vin, iload)
    r_mp = pump.r_mp_for(p, vin, vout, iload)
    return vout, r_mp


def linearised_conductance(r_mp, p):
    """MP's conductance for the path's small-signal gains, held inside the linearised range.

    Below the lowest level the on-level did not settle with CKB held high (light load at ff_hot), so the
    lightest loads take the gains of the lowest level.
    """
    low, high = regulation.linearised_range(p)
    return min(max(1.0 / r_mp, low), high)


def loop_gain(p, freq, vin, iload):
    """T(f) = -beta G_path(f) dVOUT/dg H_out(f) exp(-j w T/2), positive at DC for negative feedback.

    G_path is dg_MP/dFB (negative), H_out the output pole of the doubler's resistance on COUT, and the
    exponential the sampling delay of half a clock period.
    """
    vout, r_mp = operating_point(p, vin, iload)
    g0 = linearised_conductance(r_mp, p)
    s = 2j * math.pi * np.asarray(freq, dtype=float)
    pole = 1.0 + s * pump.output_resistance(p, vin, iload, r_mp) * p["pump_cout"]
    delay = np.exp(-s * 0.5 / p["fclk"])
    plant = pump.dvout_dg(p, vin, iload, r_mp) / pole * delay
    path = np.array([regulation.path_gain(p, f, g0) for f in np.atleast_1d(freq)])
    return -regulation.beta(p) * path * plant


def rejection_db(p, freq, vin, iload):
    """Supply rejection, -20 log10 |VOUT/VIN|, with the doubler's feed-through and the path's supply gain."""
    vout, r_mp = operating_point(p, vin, iload)
    g0 = linearised_conductance(r_mp, p)
    freq = np.atleast_1d(np.asarray(freq, dtype=float))
    s = 2j * math.pi * freq
    pole = 1.0 + s * pump.output_resistance(p, vin, iload, r_mp) * p["pump_cout"]
    delay = np.exp(-s * 0.5 / p["fclk"])
    supply = np.array([regulation.supply_gain(p, f, g0) for f in freq])
    open_loop = (pump.feedthrough(p, vin, iload, r_mp) + pump.dvout_dg(p, vin, iload, r_mp) * supply * delay) / pole
    closed = open_loop / (1.0 + loop_gain(p, freq, vin, iload))
    return -20.0 * np.log10(np.abs(closed))


def output_noise(p, freq, vin, iload):
    """Output noise density estimate, the path's noise at FB over beta, shaped by T / (1 + T).

    This is an estimate from .noise of the path at its operating point. ngspice has no periodic noise
    analysis, so the switches' noise and its folding by the clock are not in it.
    """
    vout, r_mp = operating_point(p, vin, iload)
    g0 = linearised_conductance(r_mp, p)
    freq = np.atleast_1d(np.asarray(freq, dtype=float))
    gain = loop_gain(p, freq, vin, iload)
    density = np.array([regulation.input_noise(p, f, g0) for f in freq])
    return density / regulation.beta(p) * np.abs(gain / (1.0 + gain))


def rms(freq, density):
    """Root of the integrated density over a log grid (trapezoids)."""
    return math.sqrt(float(np.trapezoid(np.asarray(density) ** 2, freq)))


def figures(p):
    """The model's figures at the corner's supply, as the model bench prints them."""
    vin = p["vdd"]
    full = 1e-3
    outputs = [dc_output(p, vin, load) for load in LOADS]
    ripples = [pump.ripple(p, vin, vout, load) for vout, load in zip(outputs, LOADS)]
    window = max(abs(vout - VOUT_TARGET) + 0.5 * ripple for vout, ripple in zip(outputs, ripples))
    band = np.logspace(math.log10(NOISE_BAND[0]), math.log10(NOISE_BAND[1]), 400)
    return {
        "vout_model_v": outputs[-1],
        "vout_noload_model_v": outputs[0],
        "load_reg_mv": 1e3 * (outputs[-1] - outputs[0]),
        "window_err_mv": 1e3 * window,
        "ripple_model_mv": 1e3 * ripples[-1],
        "rejection_model_db": float(rejection_db(p, TONE, vin, full)[0]),
        "noise_model_uv": 1e6 * rms(band, output_noise(p, band, vin, full)),
    }
