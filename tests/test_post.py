"""Bench figures from written waveforms"""

import math
import shutil
from pathlib import Path

import numpy as np
import pytest

from aurlock import post

CASES = Path(__file__).parent / "cases"


def write_wave(folder, time, *vectors):
    """Write vectors as ngspice's wrdata does: a time column before each vector."""
    columns = []
    for vector in vectors:
        columns += [time, vector]
    np.savetxt(folder / "wave.dat", np.column_stack(columns))


def figures(capsys):
    found = {}
    for line in capsys.readouterr().out.split("\n"):
        words = line.split()
        if len(words) == 3 and words[1] == "=":
            found[words[0]] = float(words[2])
    return found


def test_psrr_of_a_known_tone(tmp_path, capsys):
    print("psrr: 20 mV in, 1 mV out is 26.0 dB")
    time = np.linspace(8e-6, 28e-6, 20001)
    vin = 1.5 + 0.02 * np.sin(2 * math.pi * 1e5 * (time - 8e-6))
    vout = 2.5 + 0.001 * np.sin(2 * math.pi * 1e5 * (time - 8e-6) + 1.0)
    write_wave(tmp_path, time, vin, vout)
    (tmp_path / "times.txt").write_text("8e-6 1e5 2\n")
    assert post.main(["psrr", str(tmp_path)]) == 0
    assert figures(capsys)["rejection_db"] == pytest.approx(26.02, abs=0.05)


def test_loop_gain_sign_and_margin(tmp_path, capsys):
    print("loop: T = K/s with 25 ns delay, crossover 1.6 MHz")
    base, tones = 250e3, [1, 2, 3, 4, 6, 8, 12, 16]
    time = np.linspace(8e-6, 12e-6, 40001)
    vsns = np.zeros_like(time)
    vout = np.zeros_like(time)
    for k in tones:
        f = k * base
        gain = 1.6e6 / (1j * f) * np.exp(-2j * math.pi * f * 25e-9)
        injected = 1e-3 / (1 + gain)
        vsns += 2.5 / 8 + np.real(injected * np.exp(2j * math.pi * f * time))
        vout += 2.5 / 8 + np.real(-gain * injected * np.exp(2j * math.pi * f * time))
    write_wave(tmp_path, time, vout, vsns)
    (tmp_path / "times.txt").write_text("8e-6 250e3 " + " ".join(map(str, tones)) + "\n")
    assert post.main(["loop", str(tmp_path)]) == 0
    found = figures(capsys)
    assert found["fc_khz"] == pytest.approx(1600, rel=0.03)
    assert found["pm_deg"] == pytest.approx(75.6, abs=1.5)


def test_loadstep_of_a_known_dip(tmp_path, capsys):
    print("loadstep: 75 mV dip, 3 % of 2.5 V")
    time = np.arange(1e-6, 16e-6 + 0.5e-9, 1e-9)
    vout = np.full_like(time, 2.5)
    after = time - 8e-6
    vout -= np.where(after >= 0, 0.075 * np.exp(-after / 0.3e-6), 0)
    write_wave(tmp_path, time, vout)
    (tmp_path / "times.txt").write_text("1e-6 5e-8 8e-6 12e-6 4e-6\n")
    assert post.main(["loadstep", str(tmp_path)]) == 0
    found = figures(capsys)
    assert found["dev_pct"] == pytest.approx(3.0 * (1 - math.exp(-1 / 6)) / (1 / 6), rel=0.03)
    assert found["settle_us"] == pytest.approx(0.3 * math.log(3), abs=0.05)


@pytest.mark.parametrize("bench", ["startup", "pdrv", "dcload", "psrr", "loadstep", "loop"])
def test_missing_input_fails(tmp_path, bench):
    print(f"{bench}: an empty folder must fail")
    assert post.main([bench, str(tmp_path)]) == 1


@pytest.mark.parametrize("times", ["short_times.txt", "garbled_times.txt"])
def test_garbled_times_fail(tmp_path, times):
    print(f"startup: {times} must fail")
    time = np.linspace(0, 2e-6, 2001)
    write_wave(tmp_path, time, np.full_like(time, 1.5), np.full_like(time, 1.5), np.zeros_like(time),
               np.zeros_like(time))
    shutil.copy(CASES / times, tmp_path / "times.txt")
    assert post.main(["startup", str(tmp_path)]) == 1


def test_garbled_wave_fails(tmp_path):
    shutil.copy(CASES / "garbled_wave.dat", tmp_path / "wave.dat")
    (tmp_path / "times.txt").write_text("8e-6 1e5 2\n")
    assert post.main(["psrr", str(tmp_path)]) == 1


def ramp_between(time, edges, low, high, width=1e-9):
    """A logic wave that rises at each (rise, fall) pair in edges over width, in volts from low to high."""
    values = np.full_like(time, low)
    for rise, fall in edges:
        up = np.clip((time - rise) / width, 0, 1)
        down = np.clip((time - fall) / width, 0, 1)
        values += (high - low) * (up - down)
    return values


def test_dcload_dead_times_and_edges(tmp_path, capsys):
    print("dcload: known dead times of 2.2, 2.8, 4.3 and 3.5 ns and PG edges of 0.8 and 1.6 ns")
    period, vin, vout, cycles = 50e-9, 1.5, 2.5, 6
    time = np.arange(0, cycles * period + 0.005e-9, 0.01e-9)
    starts = [k * period for k in range(cycles)]
    # PG low (MP on) from 8 ns to 30 ns; 1 ns and 2 ns ramps between VIN and 0.3 V
    pg = np.full_like(time, vin)
    for begin in starts:
        fall = np.clip((time - begin - 8e-9) / 1e-9, 0, 1)
        rise = np.clip((time - begin - 30e-9) / 2e-9, 0, 1)
        pg -= (vin - 0.3) * (fall - rise)
    # NG high (MN on) from 33.2 ns to 5.4 ns of the next period
    ng = ramp_between(time, [(b - period + 33.2e-9, b + 5.4e-9) for b in starts]
                      + [(starts[-1] + 33.2e-9, starts[-1] + period + 5.4e-9)], 0, vin, 0.5e-9)
    # GO low (MO on) from 6 ns to 29 ns, GC high (MC off) from 5 ns to 31 ns
    go = vout - ramp_between(time, [(b + 6e-9, b + 29e-9) for b in starts], 0, vout, 0.1e-9)
    gc = ramp_between(time, [(b + 5e-9, b + 31e-9) for b in starts], 0, vout, 0.1e-9)
    write_wave(tmp_path, time, np.full_like(time, vin), np.full_like(time, vout), pg, np.zeros_like(time), ng,
               gc, go)
    (tmp_path / "times.txt").write_text(f"{2 * period} {period} 3\n")
    assert post.main(["dcload", str(tmp_path)]) == 0
    found = figures(capsys)
    assert found["pg_fall_ns"] == pytest.approx(0.8, abs=0.05)
    assert found["pg_rise_ns"] == pytest.approx(1.6, abs=0.05)
    # MP off when PG passes 0.9 V rising (30 + 2 * 0.6 / 1.2 = 31 ns), MN on when NG passes 0.6 V
    assert found["dead_pn_ns"] == pytest.approx(33.2 + 0.2 - 31.0, abs=0.05)
    # MN off when NG falls through 0.6 V (5.4 + 0.3 ns), MP on when PG falls through 0.9 V (8.5 ns)
    assert found["dead_np_ns"] == pytest.approx(8.5 - 5.7, abs=0.05)
    # MO off when GO passes 1.9 V rising (29.076 ns), MC off when GC passes 0.9 V rising (5.036 ns)
    assert found["dead_on_ns"] == pytest.approx(33.4 - 29.076, abs=0.05)
    assert found["dead_cp_ns"] == pytest.approx(8.5 - 5.036, abs=0.05)
