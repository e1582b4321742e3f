"""Bench figures from waveforms"""

import math
import os
import sys
from pathlib import Path

import numpy as np

from . import wave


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


def missed_figures(folder):
    """Missed P-switch cycles by either test, the on-level test alone, and the worst flip delay."""
    data = wave.read_wrdata(Path(folder, "wave.dat"), ["vin", "pg", "von", "ckb"])
    start, period, count = read_times(folder, 3)
    count = int(round(count))
    time = data["time"]
    swing = wave.missed_flags(time, data["pg"], data["vin"], start, period, count)
    on = wave.missed_on_flags(time, data["pg"], data["von"], data["ckb"], start, period, count)
    show("missed", int(np.sum(swing | on)))
    show("missed_on", int(np.sum(on)))
    show("tflip_ns", 1e9 * wave.flip_delay(time, data["pg"], data["vin"], data["von"], data["ckb"],
                                           start, period, count))


startup = missed_figures
pdrv = missed_figures


def dcload(folder):
    names = ["vin", "vout", "pg", "mpon", "ng", "gc", "go"]
    data = wave.read_wrdata(Path(folder, "wave.dat"), names)
    start, period, count = read_times(folder, 3)
    count = int(round(count))
    time = data["time"]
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
    for name, (off, off_level, off_rising, on, on_level, on_rising, first) in pairs.items():
        value = wave.dead_times(time, data[off], off_level, off_rising, data[on], on_level, on_rising,
                                first, period, count - 1)
        show(name, value * 1e9)


def psrr(folder):
    data = wave.read_wrdata(Path(folder, "wave.dat"), ["vin", "vout"])
    start, frequency, periods = read_times(folder, 3)
    stop = start + periods / frequency
    supply = abs(wave.tone(data["time"], data["vin"], frequency, start, stop))
    output = abs(wave.tone(data["time"], data["vout"], frequency, start, stop))
    if supply <= 0 or output <= 0:
        raise wave.WaveError("a tone amplitude is zero")
    show("tone_in_mv", supply * 1e3)
    show("tone_out_mv", output * 1e3)
    show("rejection_db", 20 * math.log10(supply / output))


def loadstep(folder):
    data = wave.read_wrdata(Path(folder, "wave.dat"), ["vout"])
    start, period, first, second, after = read_times(folder, 5)
    deviation, settle = wave.step_figures(data["time"], data["vout"], start, period, [first, second], after)
    show("dev_pct", deviation)
    show("settle_us", settle * 1e6)


def loop(folder):
    data = wave.read_wrdata(Path(folder, "wave.dat"), ["vout", "vsns"])
    path = Path(folder, "times.txt")
    numbers = path.read_text().split() if path.is_file() else []
    if len(numbers) < 4:
        raise wave.WaveError(f"{path} needs the window start, the base frequency and two or more tones")
    start, base, *multiples = (float(word) for word in numbers)
    stop = start + 1 / base
    frequencies = [k * base for k in multiples]
    gains = []
    for frequency in frequencies:
        returned = wave.tone(data["time"], data["vout"], frequency, start, stop)
        injected = wave.tone(data["time"], data["vsns"], frequency, start, stop)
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
