"""Bench figures from waveforms"""

import math
import os
import sys
from pathlib import Path

import numpy as np

from . import wave

# Output target for the start-up dip, and the margin under the settled output that stands in for it
TARGET = 2.5
SETTLED_MARGIN = 5e-3


def read_times(folder, count):
    """The bench's timing line (times.txt): count numbers written by the deck."""
    path = Path(folder, "times.txt")
    if not path.is_file():
        raise wave.WaveError(f"{path} is missing")
    words = path.read_text().split()
    try:
        numbers = [float(word) for word in words]
    except ValueError:
        raise wave.WaveError(f"{path} is garbled: {' '.join(words)}") from None
    if len(numbers) != count:
        raise wave.WaveError(f"{path} holds {len(numbers)} numbers, not {count}")
    return numbers


def show(name, value):
    if not math.isfinite(value):
        raise wave.WaveError(f"{name} is not a finite number")
    print(f"{name} = {value:.6g}", flush=True)


def drift_figure(time, values, start, stop, period):
    """Print the drift of the window, the last ten cycle averages less the first ten, in mV."""
    show("drift_mv", 1e3 * wave.drift(time, values, start, stop, period))


def swing_and_level(folder, names):
    """Wave, timing and the two missed-cycle tests of the start-up and driver benches."""
    data = wave.read_wrdata(Path(folder, "wave.dat"), names)
    start, period, count = read_times(folder, 3)
    count = int(round(count))
    time = data["time"]
    swing = wave.missed_flags(time, data["pg"], data["vin"], start, period, count)
    on = wave.missed_on_flags(time, data["pg"], data["von"], data["ckb"], start, period, count)
    return data, start, period, count, swing, on


def show_missed(missed, on, data, start, period, count):
    show("missed", int(np.sum(missed)))
    show("missed_on", int(np.sum(on)))
    show("tflip_ns", 1e9 * wave.flip_delay(data["time"], data["pg"], data["vin"], data["von"], data["ckb"],
                                           start, period, count))


def startup(folder):
    """Missed P-switch cycles by either test, the on-level test alone and the worst flip delay, then the release
    time, the precharge's shortfall against VIN at the release and the lowest output after the first crossing of
    the target.

    An event that never happens gives a figure that misses: a release that never comes reads as the end of the
    run, and an output that never reaches its level gives its lowest value over the counted cycles.
    """
    names = ["vin", "pg", "von", "ckb", "vout", "rel"]
    data, start, period, count, swing, on = swing_and_level(folder, names)
    show_missed(swing | on, on, data, start, period, count)
    time, vin, vout = data["time"], data["vin"], data["vout"]

    # Release, REL through half the supply, and the precharge's shortfall there
    released = wave.crossings(time, data["rel"] - 0.5 * vin, 0.0, True)
    if released.size:
        release = released[0]
    else:
        print("release: REL never rose, so the release reads as the end of the run", flush=True)
        release = time[-1]
    show("release_us", 1e6 * release)
    show("prech_gap_v", float(np.interp(release, time, vin) - np.interp(release, time, vout)))

    # Lowest output after its first crossing of the target
    # An output that settles a few millivolts under 2.5 V never crosses it, so the level is 2.5 V or 5 mV under
    # the last 20 cycles' average, whichever is lower.
    end = start + count * period
    level = min(TARGET, wave.average(time, vout, end - 20 * period, end) - SETTLED_MARGIN)
    crossed = wave.crossings(time, vout, level, True)
    if crossed.size:
        after = time >= crossed[0]
        show("vout_dip", float(np.min(vout[after])))
    else:
        print(f"dip: VOUT never rose through {level:.4g} V, so the dip reads as its lowest counted value",
              flush=True)
        counted = (time >= start) & (time <= end)
        show("vout_dip", float(np.min(vout[counted])))


def low_charge_flags(charges, neighbours=5, floor=0.01):
    """Flag the cycles whose charge is under half of what the cycles around them predict.

    IERR ramps through the counted cycles, so each cycle is held against the five cycles on either side
    (neighbours), itself left out, and not against the whole ramp's median, which the cycles at the foot of
    the ramp would all miss.  The prediction is the smaller of the neighbours' median and a straight line
    fitted through them.  The median alone flags the foot of the ramp, where the charge rises through zero from
    a slightly negative floor, and the line alone flags the knee where MP leaves subthreshold and its charge
    grows twentyfold within five cycles.  Below the knee MP is meant to be off (R5), so a cycle whose
    prediction is under floor times the median cycle's charge is left to the other two tests.  A cycle
    without a complete phase is flagged, and so is every cycle when the median cycle carries no charge.
    """
    count = charges.size
    flags = ~np.isfinite(charges)
    if np.all(flags):
        raise wave.WaveError("no cycle has a complete phase B")
    overall = float(np.nanmedian(charges))

    # A driver whose median cycle carries no charge has left MP off, so every cycle is missed
    if overall <= 0:
        return np.ones(count, dtype=bool)
    cycles = np.arange(count)
    for k in range(count):
        if flags[k]:
            continue
        around = (np.abs(cycles - k) <= neighbours) & (cycles != k) & np.isfinite(charges)
        if np.sum(around) < 2:
            continue
        _, line = np.polyfit(cycles[around] - k, charges[around], 1)
        level = min(float(np.median(charges[around])), float(line))
        flags[k] = level >= floor * overall and charges[k] < 0.5 * level
    return flags


def pdrv(folder):
    """Missed cycles with MP's phase-B charge as a third test, MP's floor and drive, and the clamp current."""
    names = ["vin", "pg", "von", "ckb", "isw", "ierr"]
    data, start, period, count, swing, on = swing_and_level(folder, names)
    time = data["time"]
    charges = wave.phase_charges(time, data["isw"], data["ckb"], start, period, count)
    low = low_charge_flags(charges)
    show("missed_charge", int(np.sum(low)))
    show_missed(swing | on | low, on, data, start, period, count)

    # Floor in the ninth of the ten cycles at zero IERR, drive and clamp current in the last cycle of the run
    # Average over the second half of phase B only, where PG has settled and MP's gate charge no longer flows.
    rise, fall = wave.phase_bounds(time, data["ckb"], start - 2 * period, period, 1)[0]
    show("ifloor_ua", 1e6 * wave.average(time, data["isw"], 0.5 * (rise + fall), fall))
    last = start + (count + 9) * period
    rise, fall = wave.phase_bounds(time, data["ckb"], last, period, 1)[0]
    show("vsg_full", wave.average(time, data["vin"] - data["pg"], 0.5 * (rise + fall), fall))
    show("ierr_clamp_ua", 1e6 * wave.average(time, data["ierr"], last, last + period))


def collect(steps):
    """Run each measurement, print what it gives, and raise at the end if any could not be made.

    A figure whose event never happens in a sound waveform (a pump that skips every pulse has no MP edge) is
    left out with its reason, and sign-off then reports its row as not measured at that point.
    """
    failed = []
    for name, step in steps:
        try:
            step()
        except wave.NoEventError as error:
            print(f"{name}: no figure, {error}", flush=True)
        except wave.WaveError as error:
            print(f"{name}: {error}", file=sys.stderr, flush=True)
            failed.append(name)
    if failed:
        raise wave.WaveError(f"no figure for {', '.join(failed)}")


def dcload(folder):
    names = ["vin", "vout", "pg", "mpon", "ng", "gc", "go"]
    data = wave.read_wrdata(Path(folder, "wave.dat"), names)
    start, period, count = read_times(folder, 3)
    count = int(round(count))
    time = data["time"]

    def edges():
        rise, fall = wave.edge_times(time, data["pg"], start, period, count, top=data["vin"])
        show("pg_rise_ns", rise * 1e9)
        show("pg_fall_ns", fall * 1e9)

    # Dead times, each per period, with a switch taken as on beyond 0.6 V of gate drive
    vin, vout = float(np.median(data["vin"])), float(np.median(data["vout"]))
    half = period / 2
    drive = 0.6
    pairs = {
        "dead_pn_ns": ("pg", vin - drive, True, "ng", drive, True, start),
        "dead_np_ns": ("ng", drive, False, "pg", vin - drive, False, start - half),
        "dead_on_ns": ("go", vout - drive, True, "ng", drive, True, start),
        "dead_cp_ns": ("gc", vin - drive, True, "pg", vin - drive, False, start - half),
    }
    skipped = []

    def dead(name, off, off_level, off_rising, on, on_level, on_rising, first):
        try:
            value, lacking = wave.dead_times(time, data[off], off_level, off_rising, data[on], on_level,
                                             on_rising, first, period, count - 1)
        except wave.WaveError:
            skipped.append(count - 1)
            raise
        show(name, value * 1e9)
        skipped.append(lacking)

    steps = [("pg edges", edges)]
    steps += [(name, lambda name=name, pair=pair: dead(name, *pair)) for name, pair in pairs.items()]
    steps.append(("drift", lambda: drift_figure(time, data["vout"], start, start + count * period, period)))
    try:
        collect(steps)
    finally:
        if skipped:
            show("dead_skipped", max(skipped))


def psrr(folder):
    data = wave.read_wrdata(Path(folder, "wave.dat"), ["vin", "vout"])
    start, frequency, periods, period = read_times(folder, 4)
    stop = start + periods / frequency
    time = data["time"]
    supply, _, _ = wave.tone_fit(time, data["vin"], frequency, start, stop, period)
    output, _, slope = wave.tone_fit(time, data["vout"], frequency, start, stop, period)
    if abs(supply) <= 0 or abs(output) <= 0:
        raise wave.WaveError("a tone amplitude is zero")

    # Remove the fitted tone, not the drift, before the cycle averages
    # The fit saw the tone half a clock period late, so its phase is taken back by that much.
    output_now = output * np.exp(1j * math.pi * frequency * period)
    residual = data["vout"] - np.real(output_now * np.exp(2j * math.pi * frequency * time))
    drift_figure(time, residual, start, stop, period)

    # Refuse an output that drifts by more than the supply tone over the window, where a tail's curvature
    # would pass for tone
    if abs(slope) * (stop - start) > abs(supply):
        raise wave.WaveError(f"the output drifts by {abs(slope) * (stop - start) * 1e3:.2f} mV over the window, "
                             f"more than the {abs(supply) * 1e3:.2f} mV supply tone")
    show("tone_in_mv", abs(supply) * 1e3)
    show("tone_out_mv", abs(output) * 1e3)
    show("rejection_db", 20 * math.log10(abs(supply) / abs(output)))


def loadstep(folder):
    data = wave.read_wrdata(Path(folder, "wave.dat"), ["vout"])
    start, period, first, second, after, final, quiet = read_times(folder, 7)
    time = data["time"]

    # Drift over the quiet interval that ends on the cycle grid before the first edge
    edge = wave.grid_start(start, period, first)
    drift_figure(time, data["vout"], edge - quiet, edge, period)
    deviation, settle = wave.step_figures(time, data["vout"], start, period, [first, second], after, final)
    show("dev_pct", deviation)
    show("settle_us", settle * 1e6)


def loop(folder):
    data = wave.read_wrdata(Path(folder, "wave.dat"), ["vout", "vsns"])
    path = Path(folder, "times.txt")
    words = path.read_text().split() if path.is_file() else []
    if len(words) < 5:
        raise wave.WaveError(f"{path} needs the window start, the base frequency, the clock period and two or "
                             f"more tones")
    try:
        start, base, period, *multiples = (float(word) for word in words)
    except ValueError:
        raise wave.WaveError(f"{path} is garbled: {' '.join(words)}") from None
    stop = start + 1 / base
    time = data["time"]

    # Drift from the ten cycles before the window to its last ten, one base period apart, so the tones cancel
    drift_figure(time, data["vout"], start - 10 * period, stop, period)

    frequencies = [k * base for k in multiples]
    gains = []
    for frequency in frequencies:
        returned = wave.tone(time, data["vout"], frequency, start, stop)
        injected = wave.tone(time, data["vsns"], frequency, start, stop)
        gains.append(-returned / injected)
    for frequency, gain in zip(frequencies, gains):
        print(f"loop: {frequency / 1e6:.3g} MHz |T| {abs(gain):.3g} phase {math.degrees(np.angle(gain)):.1f} deg",
              flush=True)
    unity, margin = wave.crossover(frequencies, gains)
    show("fc_khz", unity / 1e3)
    show("pm_deg", margin)


BENCHES = {"startup": startup, "pdrv": pdrv, "dcload": dcload, "psrr": psrr, "loadstep": loadstep, "loop": loop}


def main(arguments):
    if not arguments or arguments[0] not in BENCHES:
        print(f"usage: python3 -m aurlock.post {{{','.join(BENCHES)}}} [FOLDER]", file=sys.stderr)
        return 2
    folder = arguments[1] if len(arguments) > 1 else os.environ.get("SIGNOFF_DIR", ".")
    try:
        BENCHES[arguments[0]](folder)
    except (wave.WaveError, OSError) as error:
        print(f"post {arguments[0]}: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
