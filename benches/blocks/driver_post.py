#!/usr/bin/env python3
"""P-channel driver figures from the driver testbench's waveforms"""

import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[2]))
from aurlock import post, wave  # noqa: E402

LOAD_OHMS = 300


def phase_b_average(time, values, rise, period):
    """Average over the settled end of phase B, from 15 ns after CKB rises to 1 ns before it falls."""
    return wave.average(time, values, rise + 15e-9, rise + 0.5 * period - 1e-9)


def flip_delays(time, pg, ckb, start, period, count):
    """Worst delay from CKB crossing half swing to PG crossing the middle of its own swing."""
    half = 0.5 * (float(np.max(ckb)) + float(np.min(ckb)))
    worst = 0.0
    for k in range(count):
        begin, end = start + k * period, start + (k + 1) * period
        inside = (time >= begin) & (time <= end)
        low, high = float(np.min(pg[inside])), float(np.max(pg[inside]))
        if high - low < 0.25:
            continue
        middle = 0.5 * (low + high)
        for rising in (True, False):
            edges = wave.crossings(time, ckb, half, rising)
            edges = edges[(edges >= begin) & (edges < end)]
            if edges.size == 0:
                continue
            answers = wave.crossings(time, pg, middle, not rising)
            answers = answers[answers > edges[0]]
            if answers.size:
                worst = max(worst, answers[0] - edges[0])
    return worst


def main(folder):
    names = ["vin", "pg", "von", "ckb", "mpd", "mpon"]
    print(f"driver_post: reading {folder}/wave.dat", flush=True)
    data = wave.read_wrdata(Path(folder, "wave.dat"), names)
    start, period, count = post.read_times(folder, 3)
    count = int(round(count))
    time = data["time"]

    # Count missed cycles over the ramp
    missed_fall = wave.missed_cycles(time, data["pg"], data["vin"], start, period, count)
    missed_on = wave.missed_on(time, data["pg"], data["von"], data["ckb"], start, period, count)
    print(f"driver_post: {missed_fall} cycles without a full swing, {missed_on} without the on-level", flush=True)
    failed = 0
    for k in range(count):
        begin = start + k * period
        one = wave.missed_cycles(time, data["pg"], data["vin"], begin, period, 1)
        two = wave.missed_on(time, data["pg"], data["von"], data["ckb"], begin, period, 1)
        failed += 1 if one or two else 0
    post.show("missed", failed)
    post.show("missed_on", missed_on)

    # Measure delay and edges
    post.show("tflip_ns", flip_delays(time, data["pg"], data["ckb"], start, period, count) * 1e9)
    try:
        rise, fall = wave.edge_times(time, data["pg"], start, period, count)
        post.show("pg_rise_ns", rise * 1e9)
        post.show("pg_fall_ns", fall * 1e9)
    except wave.WaveError as error:
        print(f"driver_post: no edge times ({error})", flush=True)

    # Take MP's floor in the last cycle before the ramp and its drive at 45 uA (three quarters of the ramp)
    floor_rise = start - period + 2e-9
    post.show("ifloor_ua", phase_b_average(time, data["mpd"], floor_rise, period) / LOAD_OHMS * 1e6)
    full_rise = start + round(0.75 * count) * period + 2e-9
    drive = data["vin"] - data["pg"]
    post.show("vsg_full", phase_b_average(time, drive, full_rise, period))
    post.show("von_full", phase_b_average(time, data["von"], full_rise, period))
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1] if len(sys.argv) > 1 else "."))
