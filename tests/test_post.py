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
