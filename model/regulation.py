"""Regulation path of the model"""

import functools
import math
import re

import numpy as np

from . import sim
from aurlock import spice

# MP carries about twice the 1 mA load in phase B, with about 0.4 V across it
FULL_LOAD_CONDUCTANCE = 2 * 1e-3 / 0.4

# Conductances in siemens at which the path is linearised
LEVELS = [0.7e-3, 1e-3, 1.5e-3, 2e-3, 3e-3, 5e-3, 7e-3, 10e-3, 15e-3, 20e-3]
MIN_LEVELS = 3

# Coarse sweep of the divider input in volts, across the clamp and the floor
SWEEP = (2.30, 2.70, 1e-3)
FINE_POINTS = 2000

# Nodes that the sweep records, to start an operating point from the sweep's solution
NODES = ["pg", "mpon", "eao", "ierr", "iea", "ilat", "ibuf", "iadl", "xea.x", "xea.mir", "xea.tail", "xea.xz",
         "xea.kg", "xea.kc", "xea.kp", "xea.d1", "xea.d2", "xvi.src", "xvi.dn", "xbias.pgate"]
STATIC_NODESET = ".nodeset v(pg)=0.5 v(mpon)={vdd}"

# Limits of the checks at each operating point
PG_TOLERANCE = 2e-3
CONDUCTANCE_TOLERANCE = 0.01

# Allow an operating point this far from the sweep's conductance at the same input
# At ff_hot the fresh operating point stood 3 % from the sweep at 3 mS, a fraction of a microvolt of FB on a
# gain of several hundred S/V. The level records the operating point's own conductance.
MATCH_TOLERANCE = 0.1
FB_TOLERANCE = 1e-4


class OnLevelUnsettled(sim.SimError):
    """PG does not return to its operating point after a CKB cycle."""


REQUIRED = [
    "div_beta",
    "div_freq",
    "div_beta_re",
    "div_beta_im",
    "reg_vref",
    "reg_fb",
    "reg_g",
    "reg_ierr",
    "reg_levels",
    "reg_freq",
    "reg_path_re",
    "reg_path_im",
    "reg_supply_re",
    "reg_supply_im",
    "reg_noise",
]


# Model equations

def beta(p):
    """Divider ratio FB/VOUT at DC."""
    return p["div_beta"]


def beta_ac(p, f):
    """Divider ratio FB/VOUT at frequency f, with the feed-forward capacitor."""
    return _complex_at(p["div_freq"], p["div_beta_re"], p["div_beta_im"], f)


def mp_conductance(p, fb):
    """MP's triode conductance in S at a DC FB voltage, held at the clamp or the floor beyond the sweep."""
    return float(np.interp(fb, p["reg_fb"], p["reg_g"]))


def fb_for_conductance(p, g):
    """The DC FB voltage at which the path sets MP's conductance to g."""
    fb, conductance = p["reg_fb"], p["reg_g"]
    if not conductance[-1] < g <= conductance[0]:
        raise ValueError(f"conductance {g:.4g} S is outside the path's range "
                         f"{conductance[-1]:.4g} to {conductance[0]:.4g} S")
    return float(np.interp(g, conductance[::-1], fb[::-1]))


def offset(p, g):
    """FB less VREF at conductance g, the amplifier's offset and its finite gain together."""
    return fb_for_conductance(p, g) - p["reg_vref"]


def vout_for_conductance(p, g):
    """DC output at which the path gives MP the conductance g."""
    return (p["reg_vref"] + offset(p, g)) / beta(p)


def error_current(p, fb):
    """IERR in A at a DC FB voltage."""
    return float(np.interp(fb, p["reg_fb"], p["reg_ierr"]))


def dc_gain(p, g):
    """d g_MP / d FB at DC in S/V, from the slope of the DC transfer at conductance g."""
    fb = fb_for_conductance(p, g)
    step = 2e-6
    return (mp_conductance(p, fb + step) - mp_conductance(p, fb - step)) / (2 * step)


def linearised_range(p):
    """Lowest and highest MP conductance at which the path was linearised."""
    return p["reg_levels"][0], p["reg_levels"][-1]


def path_gain(p, f, g0):
    """d g_MP / d FB at frequency f in S/V, about the operating point g0.

    The .ac runs at each level are interpolated in log f, and between levels in log g.
    """
    return _level_interp(p, "reg_path_re", "reg_path_im", f, g0)


def supply_gain(p, f, g0):
    """d g_MP / d VIN at fixed FB and frequency f in S/V, about the operating point g0."""
    return _level_interp(p, "reg_supply_re", "reg_supply_im", f, g0)


def input_noise(p, f, g0):
    """Path noise referred to FB in V/sqrt(Hz), about the operating point g0."""
    weights = _level_weights(p, g0)
    density = 0.0
    for index, weight in weights:
        curve = np.log(p["reg_noise"][index])
        density += weight * np.interp(math.log(_frequency(p, f)), np.log(p["reg_freq"]), curve)
    return float(math.exp(density))


def _frequency(p, f):
    freq = p["reg_freq"]
    if f > freq[-1]:
        raise ValueError(f"{f:.4g} Hz is above the simulated {freq[-1]:.4g} Hz")
    return max(f, freq[0])


def _complex_at(freq, real, imag, f):
    if f > freq[-1]:
        raise ValueError(f"{f:.4g} Hz is above the simulated {freq[-1]:.4g} Hz")
    x = math.log(max(f, freq[0]))
    axis = np.log(freq)
    return complex(np.interp(x, axis, real), np.interp(x, axis, imag))


def _level_weights(p, g0):
    """Indices and weights of the linearised levels about g0, linear in log g."""
    levels = p["reg_levels"]
    if not levels[0] <= g0 <= levels[-1]:
        raise ValueError(f"operating conductance {g0:.4g} S is outside the linearised "
                         f"{levels[0]:.4g} to {levels[-1]:.4g} S")
    if len(levels) == 1:
        return [(0, 1.0)]
    upper = min(int(np.searchsorted(levels, g0)), len(levels) - 1)
    upper = max(upper, 1)
    lower = upper - 1
    fraction = math.log(g0 / levels[lower]) / math.log(levels[upper] / levels[lower])
    return [(lower, 1 - fraction), (upper, fraction)]


def _level_interp(p, real_name, imag_name, f, g0):
    f = _frequency(p, f)
    value = 0j
    for index, weight in _level_weights(p, g0):
        value += weight * _complex_at(p["reg_freq"], p[real_name][index], p[imag_name][index], f)
    return value


# Block simulations

def _columns(folder, name, count):
    """Columns of a wrdata file: the scale, then count vectors, complex ones as real and imaginary parts."""
    rows = np.array(spice.read_table(folder / name))
    width = rows.shape[1] // count
    scale = rows[:, 0]
    vectors = []
    for index in range(count):
        block = rows[:, index * width:(index + 1) * width]
        vectors.append(block[:, 1] + 1j * block[:, 2] if width == 3 else block[:, 1])
    return scale, vectors


def _deck(control, nodeset=None):
    """The path deck with one control deck, and the deck's own nodeset unless another is given."""
    path = (sim.DECKS / "reg_path.sp").read_text()
    if nodeset is not None:
        lines = [f".nodeset v({name})={value:.10g}" for name, value in nodeset.items()]
        path = path.replace(STATIC_NODESET, "\n".join(lines))
    return path + "\n" + (sim.DECKS / control).read_text()


def _divider(conditions, sweep):
    """Divider ratio, with the amplifier's input as its load, checked against the sweep."""
    found, folder = sim.run_deck("div_ratio", params=_deck_params(conditions, sweep[0][-1]))

    # Refuse any failed stepping here, where the deck holds no latch and every method should converge
    if "stepping failed" in (folder / "div_ratio.log").read_text():
        raise sim.SimError(f"div_ratio: the operating point needed more than Newton; see {folder}/div_ratio.log")
    ratio = sim.need(found, ["div_beta"], "div_ratio")["div_beta"]

    # Check the ratio across the output range
    swept = sweep[1] / sweep[0]
    if np.max(np.abs(swept / ratio - 1)) > 1e-3:
        raise sim.SimError("the divider ratio moves by over 0.1 % across the output range")
    freq, (beta_ac,) = _columns(folder, "div_ac.dat", 1)
    return {
        "div_beta": ratio,
        "div_freq": freq.tolist(),
        "div_beta_re": beta_ac.real.tolist(),
        "div_beta_im": beta_ac.imag.tolist(),
    }


def _deck_params(conditions, vset, sweep=None):
    values = {"vdd": conditions["vdd"], "vref": conditions["vref"], "vset": vset}
    if sweep:
        values.update(vstart=sweep[0], vstop=sweep[1], vstep=sweep[2])
    return values


def _run(name, control, values, nodeset=None, sweep=False):
    """Run one path deck; a sweep may start from a failed operating point."""
    return sim.run_deck(name, _deck(control, nodeset), values, failed_op_ok=sweep)


def _start(conditions, name, vset, sweep, nodeset):
    """A divider input and a nodeset from which both operating points converge onto the sweep.

    Whether ngspice converges depends on its starting point and on the input in no pattern found, and a failed
    operating point goes on as if it had converged. Each point therefore tries the sweep's node voltages, the
    deck's own nodeset and none, at the input and a few tenths of a microvolt from it.
    """
    for offset in (0, 2e-7, -2e-7):
        expected = float(np.interp(vset + offset, *sweep))
        for start in (nodeset, None, {}):
            try:
                found, _ = _run(f"{name}_probe", "reg_probe.sp", _deck_params(conditions, vset + offset), start)
            except sim.SimError:
                continue
            reached = sim.need(found, ["g_op", "g_tran_start"], name).values()
            if all(abs(g / expected - 1) < MATCH_TOLERANCE for g in reached):
                return vset + offset, expected, start
    raise sim.SimError(f"{name}: no start gave an operating point near {vset:.7f} V")


def _sweep(conditions, name, sweep):
    found, folder = _run(name, "reg_sweep.sp", _deck_params(conditions, 2.5, sweep), sweep=True)
    sim.need(found, ["points"], name)
    vset, (fb, g, ierr, pg, mpon, vin) = _columns(folder, "sweep.dat", 6)
    _, nodes = _columns(folder, "nodes.dat", len(NODES))

    # Drop the first point, which may be a failed operating point
    vset, fb, g, ierr, pg, mpon, vin = (array[1:] for array in (vset, fb, g, ierr, pg, mpon, vin))
    nodes = [row[1:] for row in nodes]

    # Check that MP is on at every point
    # A latch that came up in the wrong state holds PG at VIN and MPON low.
    off = np.nonzero((mpon < 0.9 * vin) | (g <= 0))[0]
    if off.size:
        raise sim.SimError(f"{name}: MP is off at VOUT = {vset[off[0]]:.5f} V (PG {pg[off[0]]:.3f} V)")
    return vset, fb, g, ierr, np.array(nodes)


def _transfer(conditions):
    """DC transfer from FB to MP's conductance, coarse across the sweep and fine where it is steep.

    Returns the divider input, FB, the conductance and IERR in rising FB, and the recorded nodes beside them.
    """
    vset, fb, g, ierr, nodes = _sweep(conditions, "reg_sweep_coarse", SWEEP)
    floor, top = g[-1], g[0]
    if not top > 2 * floor:
        raise sim.SimError(f"the path spans only {floor:.4g} to {top:.4g} S")

    # Bracket the steep part by the last clamp-tail point and the first floor point
    start = np.nonzero(g > floor + 0.7 * (top - floor))[0][-1]
    stop = np.nonzero(g <= floor * 1.001)[0][0]
    step = (vset[stop] - vset[start]) / FINE_POINTS
    fine = _sweep(conditions, "reg_sweep_fine", (vset[start], vset[stop], step))

    # Merge the sweeps, in rising FB
    outside = (vset < vset[start]) | (vset > vset[stop])
    merged = [np.concatenate((coarse[..., outside], part), axis=-1)
              for coarse, part in zip((vset, fb, g, ierr, nodes), fine)]
    order = np.argsort(merged[1])
    vset, fb, g, ierr, nodes = (array[..., order] for array in merged)

    # Cut the curve at the floor, and check that it falls throughout
    end = np.nonzero(g <= floor * 1.001)[0][0] + 1
    vset, fb, g, ierr, nodes = vset[:end], fb[:end], g[:end], ierr[:end], nodes[:, :end]
    rises = np.nonzero(np.diff(g) >= 0)[0]
    if rises.size and np.max(np.diff(g)[rises]) > 1e-6 * top:
        raise sim.SimError(f"MP's conductance rises with FB near FB = {fb[rises[0]]:.6f} V")
    keep = np.concatenate(([True], np.diff(g) < 0))
    return vset[keep], fb[keep], g[keep], ierr[keep], nodes[:, keep]


def _nodeset(vset, nodes, target):
    """Node voltages of the sweep at the divider input target."""
    return {name: float(np.interp(target, vset, row)) for name, row in zip(NODES, nodes)}


def _noise_check(folder, name):
    """Check that no noise source is negative and that the total is the sum of the device sources."""
    total, sources = None, 0.0
    for line in (folder / "noise_totals.txt").read_text().split("\n"):
        match = re.match(r"onoise_total(\S*)\s.*=\s*(\S+)\s*$", line)
        if not match:
            continue
        label, value = match.group(1), float(match.group(2))
        if not label:
            total = value
            continue
        if value < 0 or not math.isfinite(value):
            raise sim.SimError(f"{name}: noise source{label} is {value:g} V^2")

        # Add the named sources only, not each device's own sum of them
        # The device sums of the fully-on PG switches in pdrv read about 1e6 times their own sources and
        # are left out of ngspice's total, so they are skipped here too.
        if not re.search(r"\.n(sg13_hv_[np]mos|r\d+)$", label):
            sources += value
    if total is None or total <= 0:
        raise sim.SimError(f"{name}: no total output noise")
    if abs(sources - total) > 0.05 * total:
        raise sim.SimError(f"{name}: output noise {total:.4g} V^2 differs from its sources' sum {sources:.4g} V^2")


def _point(conditions, name, vset, curve, transfer, nodeset=None):
    vset, target, start = _start(conditions, name, vset, curve, nodeset)
    found, folder = _run(name, "reg_point.sp", _deck_params(conditions, vset), start)
    names = ["g_op", "ierr_op", "pg_op", "fb_op", "vo_op", "vin_op", "mpon_op", "pg_tran", "g_tran", "pg_ring",
             "pg_low_phase"]
    op = sim.need(found, names, name)

    # Check that the operating point is the sweep's
    if abs(op["g_op"] / target - 1) > MATCH_TOLERANCE:
        raise sim.SimError(f"{name}: the operating point gives {op['g_op']:.4g} S where the sweep gives {target:.4g} S")

    # Check that PG sits at VON, against one real CKB cycle
    if op["pg_low_phase"] < op["vin_op"] - 0.05:
        raise sim.SimError(f"{name}: PG did not rise in the transient's low phase")
    if (abs(op["pg_tran"] - op["pg_op"]) > PG_TOLERANCE
            or abs(op["g_tran"] / op["g_op"] - 1) > CONDUCTANCE_TOLERANCE):
        raise OnLevelUnsettled(f"{name}: PG is {op['pg_op']:.4f} V and MP {op['g_op'] * 1e3:.3f} mS at the "
                               f"operating point, but {op['pg_tran']:.4f} V and {op['g_tran'] * 1e3:.3f} mS "
                               f"after a CKB edge, with {op['pg_ring'] * 1e3:.2f} mV peak to peak")

    # Check the point against the DC sweep
    fb, g = transfer
    swept = float(np.interp(op["g_op"], g[::-1], fb[::-1]))
    op["fb_shift"] = op["fb_op"] - swept
    if abs(op["fb_shift"]) > FB_TOLERANCE:
        raise sim.SimError(f"{name}: the sweep gives {op['g_op']:.4g} S at FB = {swept:.6f} V, "
                           f"the operating point at {op['fb_op']:.6f} V")
    _noise_check(folder, name)

    # Gains from the two small-signal runs
    freq, (g_path, fb_path, pg_path, vin_path) = _columns(folder, "path.dat", 4)
    _, (g_supply, fb_supply, _, vin_supply) = _columns(folder, "supply.dat", 4)
    path = g_path / fb_path
    supply = (g_supply - path * fb_supply) / vin_supply

    # Noise at PG referred to FB through the path's own gain to PG
    noise_freq, (density,) = _columns(folder, "noise.dat", 1)
    if noise_freq.size != freq.size or np.max(np.abs(noise_freq / freq - 1)) > 1e-6:
        raise sim.SimError(f"{name}: the noise and ac frequencies differ")
    if np.any(density <= 0):
        raise sim.SimError(f"{name}: the output noise density is not positive")
    noise = np.sqrt(density) / np.abs(pg_path / fb_path)

    sim.say(f"model: {name} at {op['g_op'] * 1e3:.3f} mS, IERR {op['ierr_op'] * 1e6:.2f} uA, "
            f"PG {op['pg_op']:.4f} V, after a CKB edge {op['pg_tran']:.4f} V "
            f"with {op['pg_ring'] * 1e3:.2f} mV peak to peak, FB {op['fb_shift'] * 1e6:+.1f} uV from the sweep")
    return op, freq, path, supply, noise


def _level(conditions, index, level, transfer):
    """One linearised level, or None when the open path finds no operating point or its on-level does not settle.

    At ff_hot near zero IERR the driver's on-level generator oscillates near 1.3 MHz with CKB held high. The open
    path's gain from FB to MP's conductance is several hundred S/V, so at some levels no start converges onto the
    sweep. The loop then takes the gains of the nearest level that did.
    """
    vset, fb, g, nodes = transfer
    target = float(np.interp(level, g[::-1], vset[::-1]))
    try:
        return _point(conditions, f"reg_point_{index}", target, (vset, g), (fb, g), _nodeset(vset, nodes, target))
    except sim.SimError as error:
        sim.say(f"model: {error}; the level {level * 1e3:.1f} mS is left out")
        return None


def simulate(conditions):
    """Parameters of the regulation path from its block decks at this corner."""
    vset, fb, g, ierr, nodes = _transfer(conditions)

    # Pick the levels inside the path's range
    levels = [level for level in LEVELS if 1.5 * g[-1] < level < 0.95 * g[0]]
    if not levels or not levels[0] <= FULL_LOAD_CONDUCTANCE <= levels[-1]:
        raise sim.SimError(f"the full-load conductance {FULL_LOAD_CONDUCTANCE:.4g} S is outside the path's range")

    # Run the divider and every level side by side, as each needs only the transfer
    calls = [functools.partial(_divider, conditions, (vset, fb))]
    calls += [functools.partial(_level, conditions, index, level, (vset, fb, g, nodes))
              for index, level in enumerate(levels)]
    values, *points = sim.side_by_side(calls)
    values.update(reg_vref=conditions["vref"], reg_fb=fb.tolist(), reg_g=g.tolist(), reg_ierr=ierr.tolist())

    # Keep the levels that gave an operating point
    found = {"reg_levels": [], "reg_path_re": [], "reg_path_im": [], "reg_supply_re": [],
             "reg_supply_im": [], "reg_noise": []}
    for point in points:
        if point is None:
            continue
        op, freq, path, supply, noise = point
        found["reg_levels"].append(op["g_op"])
        found["reg_path_re"].append(path.real.tolist())
        found["reg_path_im"].append(path.imag.tolist())
        found["reg_supply_re"].append(supply.real.tolist())
        found["reg_supply_im"].append(supply.imag.tolist())
        found["reg_noise"].append(noise.tolist())
    if len(found["reg_levels"]) < MIN_LEVELS:
        raise sim.SimError(f"only {len(found['reg_levels'])} of {len(levels)} levels gave an operating point")
    values.update(found, reg_freq=freq.tolist())
    return values
