"""Waveform measurements"""

import math
from pathlib import Path

import numpy as np


class WaveError(ValueError):
    """A waveform is missing, garbled or too short for the measurement."""


class NoEventError(WaveError):
    """A well-formed waveform in which the measured event never happens, as when the pump skips every pulse."""


def read_wrdata(path, names):
    """Read an ngspice wrdata file of len(names) vectors against one time scale.

    wrdata writes a scale column before each vector, so a row holds 2 * len(names) numbers.
    """
    path = Path(path)
    if not path.is_file():
        raise WaveError(f"{path} is missing")
    try:
        table = np.loadtxt(path, ndmin=2)
    except ValueError as error:
        raise WaveError(f"{path} is not a table of numbers: {error}") from None
    if table.shape[1] != 2 * len(names) or table.shape[0] < 4:
        raise WaveError(f"{path} holds {table.shape[1]} columns and {table.shape[0]} rows, "
                        f"not {2 * len(names)} columns of {', '.join(names)}")
    if not np.all(np.isfinite(table)):
        raise WaveError(f"{path} holds values that are not finite")
    time = table[:, 0]
    if np.any(np.diff(time) < 0):
        raise WaveError(f"{path} has a time scale that goes back")
    data = {"time": time}
    for index, name in enumerate(names):
        data[name] = table[:, 2 * index + 1]
    return data


def _window(time, start, stop):
    # Allow a millionth of the window's time past either end of the run. The deck writes its times with six
    # digits, which can put a counted window a few picoseconds past the last point, while a run that is truly
    # short lacks at least one time step.
    slack = 1e-6 * max(abs(start), abs(stop)) + 1e-15
    if stop <= start or start < time[0] - slack or stop > time[-1] + slack:
        raise WaveError(f"window {start:.4g} to {stop:.4g} s lies outside the run "
                        f"({time[0]:.4g} to {time[-1]:.4g} s)")
    return (time >= start) & (time <= stop)


def average(time, values, start, stop):
    """Time average over [start, stop], by the trapezoid rule on a non-uniform scale."""
    _window(time, start, stop)
    grid = np.concatenate(([start], time[(time > start) & (time < stop)], [stop]))
    points = np.interp(grid, time, values)
    return float(np.trapezoid(points, grid) / (stop - start))


def moving_average(time, values, period):
    """Average of values over the period that ends at each time point, NaN where the run is shorter."""
    steps = np.diff(time) * (values[1:] + values[:-1]) / 2
    integral = np.concatenate(([0.0], np.cumsum(steps)))
    earlier = time - period
    averaged = (integral - np.interp(earlier, time, integral)) / period
    averaged[earlier < time[0]] = np.nan
    return averaged


def grid_start(start, period, edge):
    """Start of the period of the grid from start that holds edge, an edge on a grid point being its own."""
    return start + math.floor((edge - start) / period + 1e-6) * period


def cycle_averages(time, values, start, period, count):
    """Average of each of count whole clock periods from start."""
    return np.array([average(time, values, start + k * period, start + (k + 1) * period) for k in range(count)])


def drift(time, values, start, stop, period, cycles=10):
    """Average of the last cycles whole periods of [start, stop] less that of the first cycles (V)."""
    span = cycles * period
    if stop - start < 2 * span:
        raise WaveError(f"the window {start:.4g} to {stop:.4g} s holds fewer than {2 * cycles} periods")
    return average(time, values, stop - span, stop) - average(time, values, start, start + span)


def missed_flags(time, gate, supply, start, period, count, fall=0.25, back=0.1):
    """Flag each period in which the gate does not fall below supply - fall and then return above supply - back.

    Each period runs from start + k * period; the return must come after the fall, inside the same period.
    """
    _window(time, start, start + count * period)
    drop = supply - gate
    flags = np.zeros(count, dtype=bool)
    for k in range(count):
        inside = _window(time, start + k * period, start + (k + 1) * period)
        indices = np.flatnonzero(inside)
        fell = indices[drop[indices] > fall]
        if fell.size == 0:
            flags[k] = True
            continue
        after = indices[indices > fell[0]]
        flags[k] = not np.any(drop[after] < back)
    return flags


def missed_cycles(time, gate, supply, start, period, count, fall=0.25, back=0.1):
    """Number of periods that missed_flags flags."""
    return int(np.sum(missed_flags(time, gate, supply, start, period, count, fall, back)))


def crossings(time, values, level, rising):
    """Times at which values cross level upward (rising) or downward, by linear interpolation."""
    above = values > level
    if rising:
        found = np.flatnonzero(~above[:-1] & above[1:])
    else:
        found = np.flatnonzero(above[:-1] & ~above[1:])
    left, right = values[found], values[found + 1]
    return time[found] + (level - left) / (right - left) * (time[found + 1] - time[found])


def _phases(time, request, start, period, count):
    """(rise, fall) times of the request in each period, None where it lacks a rise or a later fall."""
    half = 0.5 * (float(np.max(request)) + float(np.min(request)))
    rises = crossings(time, request, half, True)
    falls = crossings(time, request, half, False)
    phases = []
    for k in range(count):
        begin, end = start + k * period, start + (k + 1) * period
        up = rises[(rises >= begin) & (rises < end)]
        down = falls[falls > up[0]] if up.size else falls[:0]
        phases.append((up[0], down[0]) if down.size else None)
    return phases


def phase_bounds(time, request, start, period, count):
    """(rise, fall) times of the request in each of count periods from start, an error where one lacks them."""
    phases = _phases(time, request, start, period, count)
    for k, phase in enumerate(phases):
        if phase is None:
            raise WaveError(f"the request has no complete phase in period {k} from {start:.4g} s")
    return phases


def missed_on_flags(time, gate, level, request, start, period, count, settle=10e-9, near=0.1):
    """Flag each period in which the gate is not within near of the on-level from settle after the request rises
    until it falls.  The request is a full-swing logic signal; its half-swing crossings mark the phase.
    """
    _window(time, start, start + count * period)
    flags = np.zeros(count, dtype=bool)
    for k, phase in enumerate(_phases(time, request, start, period, count)):
        if phase is None or phase[1] - phase[0] <= settle:
            flags[k] = True
            continue
        inside = (time >= phase[0] + settle) & (time <= phase[1])
        flags[k] = not np.any(inside) or np.max(np.abs(gate[inside] - level[inside])) > near
    return flags


def missed_on(time, gate, level, request, start, period, count, settle=10e-9, near=0.1):
    """Number of periods that missed_on_flags flags."""
    return int(np.sum(missed_on_flags(time, gate, level, request, start, period, count, settle, near)))


def phase_charges(time, current, request, start, period, count):
    """Charge (C) that the current carries while the request is high, in each of count periods from start.

    NaN marks a period whose request lacks a complete phase.
    """
    _window(time, start, start + count * period)
    charges = np.full(count, np.nan)
    for k, phase in enumerate(_phases(time, request, start, period, count)):
        if phase is not None:
            charges[k] = average(time, current, *phase) * (phase[1] - phase[0])
    return charges


def flip_delay(time, gate, supply, level, request, start, period, count):
    """Worst delay (s) from the request's half-swing edge to the gate crossing halfway between supply and level.

    Falling gate after a rising request and rising gate after a falling request, each inside its own phase.
    A gate that does not cross inside its search window (the phase for the fall, up to the middle of the next
    period for the rise) is given the whole window, which is a lower bound.  A request with no complete phase
    at all is an error.
    """
    _window(time, start, start + count * period)
    middle = 0.5 * (supply + level)
    delays = []
    for k, phase in enumerate(_phases(time, request, start, period, count)):
        if phase is None:
            continue
        up, down = phase
        stop = min(start + (k + 1) * period + 0.5 * period, time[-1])
        for edge, until, rising in ((up, down, False), (down, stop, True)):
            inside = (time >= edge) & (time <= until)
            found = crossings(time[inside], (gate - middle)[inside], 0.0, rising)
            delays.append(found[0] - edge if found.size else until - edge)
    if not delays:
        raise WaveError("the request has no complete phase")
    return max(delays)


def edge_times(time, values, start, period, count, top=None):
    """Worst 10 to 90 % rise and fall times (s) of the edges that begin in count periods from start.

    Each period is judged between its own lowest value and its highest, so a regulated on-level that moves from
    cycle to cycle is followed.  Where top is given (the supply that the wave is pulled up to), its median in the
    period is the high level instead, so that a kick above the supply does not count as swing.  An edge begins at
    its 10 % crossing (90 % for a fall) and is searched up to the wave's next crossing of that level the other
    way, so an edge that completes in the next period is found, and one that never completes is given that whole
    window.  A period without swing has no edge.
    """
    _window(time, start, start + count * period)
    rises, falls = [], []
    for k in range(count):
        begin, end = start + k * period, start + (k + 1) * period
        inside = (time >= begin) & (time <= end)
        low, high = float(np.min(values[inside])), float(np.max(values[inside]))
        if top is not None:
            high = float(np.median(top[inside]))
        if high - low <= 0:
            continue
        ten, ninety = low + 0.1 * (high - low), low + 0.9 * (high - low)
        for rising, found in ((True, rises), (False, falls)):
            first, last = (ten, ninety) if rising else (ninety, ten)
            begins = crossings(time, values, first, rising)
            completes = crossings(time, values, last, rising)
            returns = crossings(time, values, first, not rising)
            for edge in begins[(begins >= begin) & (begins < end)]:
                later = returns[returns > edge]
                until = later[0] if later.size else time[-1]
                done = completes[(completes > edge) & (completes <= until)]
                found.append((done[0] if done.size else until) - edge)
    if not rises or not falls:
        raise NoEventError("no rising or falling edge between the 10 and 90 % levels")
    return max(rises), max(falls)


def dead_times(time, off, off_level, off_rising, on, on_level, on_rising, start, period, count):
    """Delay from one switch's turn-off event to the other's turn-on event in each period (s).

    A negative value means the turn-on came first, so the two switches overlapped.  Returns the smallest, and the
    number of periods skipped because they lack either event, as when the pump skips pulses.  A window in which
    every period lacks one is an error.
    """
    _window(time, start, start + count * period)
    offs = crossings(time, off, off_level, off_rising)
    ons = crossings(time, on, on_level, on_rising)
    found = []
    for k in range(count):
        begin, end = start + k * period, start + (k + 1) * period
        one = offs[(offs >= begin) & (offs < end)]
        other = ons[(ons >= begin) & (ons < end)]
        if one.size and other.size:
            found.append(other[0] - one[0])
    if not found:
        raise NoEventError(f"none of the {count} periods has both a turn-off and a turn-on edge")
    return min(found), count - len(found)


def tone(time, values, frequency, start, stop):
    """Complex amplitude of the tone at frequency over [start, stop] (a whole number of its periods)."""
    cycles = (stop - start) * frequency
    if abs(cycles - round(cycles)) > 1e-6 or round(cycles) < 1:
        raise WaveError(f"the window holds {cycles:.4f} periods of {frequency:g} Hz, not a whole number")
    _window(time, start, stop)
    grid = np.concatenate(([start], time[(time > start) & (time < stop)], [stop]))
    points = np.interp(grid, time, values)
    phasor = np.exp(-2j * math.pi * frequency * grid)
    return complex(2 * np.trapezoid(points * phasor, grid) / (stop - start))


def tone_fit(time, values, frequency, start, stop, period=None):
    """Tone, offset and slope fitted together by least squares over [start, stop] (a whole number of periods).

    Returns the complex amplitude of the tone (as tone gives it), the offset at the middle of the window (V) and
    the slope (V/s), so that a drift of the output does not leak into the tone.  Where the clock period is
    given, the values are first averaged over one period, which removes the ripple and delays the tone by half
    a period.
    """
    cycles = (stop - start) * frequency
    if abs(cycles - round(cycles)) > 1e-6 or round(cycles) < 1:
        raise WaveError(f"the window holds {cycles:.4f} periods of {frequency:g} Hz, not a whole number")
    _window(time, start, stop)

    # Remove the ripple first, since its product with the slope term does not vanish over whole clock periods
    if period is not None:
        if start - period < time[0]:
            raise WaveError(f"the run starts less than one clock period before {start:.4g} s")
        values = moving_average(time, values, period)
    grid = np.concatenate(([start], time[(time > start) & (time < stop)], [stop]))
    points = np.interp(grid, time, values)

    # Weigh each point by its share of the trapezoid rule, as tone and average do
    weights = np.zeros_like(grid)
    steps = np.diff(grid)
    weights[:-1] += steps / 2
    weights[1:] += steps / 2
    angle = 2 * math.pi * frequency * grid
    basis = np.column_stack([np.ones_like(grid), grid - 0.5 * (start + stop), np.cos(angle), np.sin(angle)])
    gram = basis.T @ (basis * weights[:, None])
    offset, slope, real, imaginary = np.linalg.solve(gram, basis.T @ (weights * points))
    return complex(real, -imaginary), float(offset), float(slope)


def crossover(frequencies, gains):
    """Unity-gain frequency and phase margin from loop gains T(f) at rising frequencies.

    The loop gain is the ratio that the injection sees, so the margin is 180 deg plus the phase of T.
    """
    frequencies = np.asarray(frequencies, dtype=float)
    gains = np.asarray(gains, dtype=complex)
    if frequencies.size < 2 or np.any(np.diff(frequencies) <= 0):
        raise WaveError("need two or more rising frequencies")
    magnitude = np.abs(gains)
    below = np.flatnonzero((magnitude[:-1] >= 1) & (magnitude[1:] < 1))
    if below.size == 0:
        raise WaveError("the loop gain does not cross unity between the tones")
    k = below[0]
    share = math.log(magnitude[k]) / math.log(magnitude[k] / magnitude[k + 1])
    unity = math.exp(math.log(frequencies[k]) + share * math.log(frequencies[k + 1] / frequencies[k]))
    phases = np.unwrap(np.angle(gains))
    phase = phases[k] + share * (phases[k + 1] - phases[k])
    margin = math.degrees(phase) % 360 - 180
    return unity, margin


def step_figures(time, vout, start, period, edges, after, final):
    """Worst deviation (%) and settling time (s) of the cycle-averaged output around each load edge.

    Each edge is judged over the `after` seconds that follow it, from the cycle grid of start.  The deviation is
    the largest distance of a cycle average from the average of the cycle just before the edge.  Settling is the
    time from the edge until the cycle averages stay within 1 % of the final level, which is the average of the
    `final` seconds after the judged interval.  An output still outside the band at the end of the interval is
    given the whole interval, which is a lower bound.  An output whose cycle averages still spread by over 0.1 %
    in the final interval has no final level, and that is an error.
    """
    worst_deviation, worst_settle = 0.0, 0.0
    count = int(round(after / period))
    tail = int(round(final / period))
    if count < 2 or tail < 2:
        raise WaveError("the judged and final intervals must each hold two or more periods")
    for edge in edges:
        first = grid_start(start, period, edge)
        reference = average(time, vout, first - period, first)
        averages = cycle_averages(time, vout, first, period, count)
        deviation = float(np.max(np.abs(averages - reference)) / reference * 100)

        # Take the final level from the later interval, and check that it has stopped moving
        ending = cycle_averages(time, vout, first + count * period, period, tail)
        level = float(np.mean(ending))
        spread = float(np.max(ending) - np.min(ending))
        if spread > 1e-3 * level:
            raise WaveError(f"the output still moves by {spread * 1e3:.2f} mV in the {final * 1e6:.3g} us that end "
                            f"the run after the edge at {edge * 1e6:.4g} us")

        outside = np.flatnonzero(np.abs(averages - level) > 0.01 * level)
        settle = 0.0 if outside.size == 0 else (first + (outside[-1] + 1) * period) - edge
        if outside.size and outside[-1] >= count - 2:
            settle = after
        worst_deviation = max(worst_deviation, deviation)
        worst_settle = max(worst_settle, settle)
    return worst_deviation, worst_settle
