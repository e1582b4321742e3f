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


def _within_levels(p, g):
    """A conductance held inside the path's linearised range, where its small-signal gains are known.

    Levels at which the open path found no operating point are left out of that range, so the lightest and
    heaviest loads take the gains of the nearest level that was linearised.
    """
    low, high = regulation.linearised_range(p)
    return min(max(g, low), high)


def path_conductance(p, fb, vin):
    """MP's conductance from the path at FB, with the path's DC supply gain away from the corner's supply.

    The supply gain is taken as the FB shift that has the same effect, G_supply / G_path at DC, because the
    path's gain of several hundred S/V makes a straight line in g useless beyond a few millivolts.
    """
    if vin == p["vdd"]:
        return regulation.mp_conductance(p, fb)
    g0 = _within_levels(p, regulation.mp_conductance(p, fb))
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


class SmallSignal:
    """The operating point at one supply and load, and the terms that the loop gain, rejection and noise share.

    T(f) = -beta G_path(f) dVOUT/dg H_out(f) exp(-j w T/2) is positive at DC for negative feedback. G_path is
    dg_MP/dFB (negative), H_out the output pole of the doubler's resistance on COUT, and the exponential the
    sampling delay of half a clock period.
    """

    def __init__(self, p, freq, vin, iload):
        self.p, self.vin, self.iload = p, vin, iload
        _, self.r_mp = operating_point(p, vin, iload)
        self.g0 = _within_levels(p, 1.0 / self.r_mp)
        self.freq = np.atleast_1d(np.asarray(freq, dtype=float))
        s = 2j * math.pi * self.freq
        self.pole = 1.0 + s * pump.output_resistance(p, vin, iload, self.r_mp) * p["pump_cout"]
        self.delay = np.exp(-s * 0.5 / p["fclk"])
        self.dvout_dg = pump.dvout_dg(p, vin, iload, self.r_mp)

    def loop_gain(self):
        path = np.array([regulation.path_gain(self.p, f, self.g0) for f in self.freq])
        return -regulation.beta(self.p) * path * self.dvout_dg / self.pole * self.delay


def loop_gain(p, freq, vin, iload):
    """Loop gain T(f) at one supply and load."""
    return SmallSignal(p, freq, vin, iload).loop_gain()


def rejection_db(p, freq, vin, iload):
    """Supply rejection, -20 log10 |VOUT/VIN|, with the doubler's feed-through and the path's supply gain."""
    point = SmallSignal(p, freq, vin, iload)
    supply = np.array([regulation.supply_gain(p, f, point.g0) for f in point.freq])
    feedthrough = pump.feedthrough(p, vin, iload, point.r_mp)
    open_loop = (feedthrough + point.dvout_dg * supply * point.delay) / point.pole
    return -20.0 * np.log10(np.abs(open_loop / (1.0 + point.loop_gain())))


def output_noise(p, freq, vin, iload):
    """Output noise density estimate, the path's noise at FB over beta, shaped by T / (1 + T).

    This is an estimate from .noise of the path at its operating point. ngspice has no periodic noise
    analysis, so the switches' noise and its folding by the clock are not in it.
    """
    point = SmallSignal(p, freq, vin, iload)
    gain = point.loop_gain()
    density = np.array([regulation.input_noise(p, f, point.g0) for f in point.freq])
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
