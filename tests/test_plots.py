"""Datasheet plots from a small made-up run"""

import shutil
import struct
import subprocess
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
CASES = Path(__file__).parent / "cases"
CORNERS = {"tt": 1.5, "ss_cold": 1.45, "ff_hot": 1.65}
PERIOD = 50e-9


def write_wave(path, time, vectors):
    columns = []
    for values in vectors:
        columns += [time, values]
    np.savetxt(path, np.column_stack(columns), fmt="%.6e")


def gate(time, supply):
    """PG low from 10 to 35 ns of every period, with 0.5 ns edges."""
    phase = np.mod(time, PERIOD)
    depth = np.interp(phase, [0, 10e-9, 10.5e-9, 35e-9, 35.5e-9, PERIOD], [0, 0, 1, 1, 0, 0])
    return supply - 0.9 * depth


def make_run(folder):
    """A spec folder with the dcload, startup, loadstep and psrr runs that the plots read, at every corner."""
    time = np.arange(0, 8e-6 + 0.5e-9, 1e-9)
    for corner, vdd in CORNERS.items():
        supply = np.minimum(time / 1e-6, 1) * vdd
        for load in ("0", "0.0005", "0.001"):
            run = folder / "dcload" / f"{corner}_iload_{load}"
            run.mkdir(parents=True)
            vout = 2.5 * np.minimum(time / 2e-6, 1) + 0.01 * np.sin(2 * np.pi * time / PERIOD)
            write_wave(run / "wave.dat", time, [supply, vout, gate(time, supply), supply, supply, supply, vout])
            (run / "times.txt").write_text("6E-06 5E-08 40\n")
            efficiency = 40 + 20 * float(load) / 1e-3
            (run / "run.log").write_text(f"vout_min = 2.49\nvout_max = 2.51\nvout_mean = 2.5\neff_pct = {efficiency}\n")

        run = folder / "startup" / f"{corner}_iload_0.001"
        run.mkdir(parents=True)
        start_time = np.arange(0, 11e-6, 2e-9)
        start_supply = np.minimum(start_time / 1e-6, 1) * vdd
        start_vout = 2.5 * np.minimum(start_time / 3e-6, 1)
        write_wave(run / "wave.dat", start_time, [start_supply, gate(start_time, start_supply), start_supply - 1,
                                                  start_supply, start_vout, start_supply])

        run = folder / "loadstep" / corner
        run.mkdir(parents=True)
        step_time = np.arange(0, 16.5e-6, 2e-9)
        write_wave(run / "wave.dat", step_time, [2.5 - 0.05 * ((step_time > 7.5e-6) & (step_time < 12e-6))])
        (run / "times.txt").write_text("1E-06 5E-08 7.5E-06 1.2E-05 3.5E-06 1E-06 2E-06\n")

        for load in ("0.0001", "0.001"):
            run = folder / "psrr" / f"{corner}_iload_{load}"
            run.mkdir(parents=True)
            (run / "times.txt").write_text("6E-06 100000 1 5E-08\n")
            (run / "post.log").write_text("drift_mv = 0.01\nrejection_db = 30\n")


def plots(run, out, tones):
    return subprocess.run([sys.executable, str(ROOT / "tools/plots.py"), str(run), "--tones", str(tones),
                           "--out", str(out)], capture_output=True, text=True)


def test_plots_are_small_pngs(tmp_path):
    print("plots: every plot of a made-up run is a PNG of 640 by 400 pixels under 100 kB")
    make_run(tmp_path / "run")
    tones = tmp_path / "tones.csv"
    tones.write_text("# a made-up tone\ncorner,iload_a,freq_hz,rejection_db\ntt,0.001,300000,25\n")
    done = plots(tmp_path / "run", tmp_path / "plots", tones)
    assert done.returncode == 0, done.stderr
    names = ["vout_load", "efficiency", "load_step", "startup", "pgate_edges", "rejection"]
    for name in names:
        path = tmp_path / "plots" / f"{name}.png"
        header = path.read_bytes()[:24]
        assert header[:8] == b"\x89PNG\r\n\x1a\n"
        assert struct.unpack(">II", header[16:24]) == (640, 400)
        assert path.stat().st_size < 100e3
        assert f"wrote {path}" in done.stdout


def test_missing_inputs_fail(tmp_path):
    print("plots: a missing run folder, a missing or garbled wave, a missing start-up run and a garbled tone file must fail")
    tones = tmp_path / "tones.csv"
    tones.write_text("corner,iload_a,freq_hz,rejection_db\ntt,0.001,300000,25\n")
    done = plots(tmp_path / "absent", tmp_path / "plots", tones)
    assert done.returncode == 1 and "is not a folder" in done.stderr

    make_run(tmp_path / "run")
    wave = tmp_path / "run" / "loadstep" / "tt" / "wave.dat"
    shutil.copy(CASES / "garbled_wave.dat", wave)
    done = plots(tmp_path / "run", tmp_path / "plots", tones)
    assert done.returncode == 1 and "not a table of numbers" in done.stderr
    wave.unlink()
    done = plots(tmp_path / "run", tmp_path / "plots", tones)
    assert done.returncode == 1 and "wave.dat is missing" in done.stderr

    shutil.rmtree(tmp_path / "run")
    make_run(tmp_path / "run")
    (tmp_path / "run" / "dcload" / "ff_hot_iload_0.0005" / "run.log").write_text("vout_min = low\n")
    done = plots(tmp_path / "run", tmp_path / "plots", tones)
    assert done.returncode == 1 and "printed no vout_mean" in done.stderr

    shutil.rmtree(tmp_path / "run")
    make_run(tmp_path / "run")
    shutil.rmtree(tmp_path / "run" / "startup" / "ss_cold_iload_0.001")
    done = plots(tmp_path / "run", tmp_path / "plots", tones)
    assert done.returncode == 1 and "no startup folder at ss_cold with 1 mA" in done.stderr

    shutil.rmtree(tmp_path / "run")
    make_run(tmp_path / "run")
    tones.write_text("corner,iload_a,freq_hz,rejection_db\ntt,0.001,300 kHz,25\n")
    done = plots(tmp_path / "run", tmp_path / "plots", tones)
    assert done.returncode == 1 and "not numbers" in done.stderr
