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
    time = np.linspace(5e-6, 16e-6, 22001)
    vin = 1.5 + 0.02 * np.sin(2 * math.pi * 1e5 * (time - 6e-6))
    vout = 2.5 + 0.001 * np.sin(2 * math.pi * 1e5 * (time - 6e-6) + 1.0)
    write_wave(tmp_path, time, vin, vout)
    (tmp_path / "times.txt").write_text("6e-6 1e5 1 5e-8\n")
    assert post.main(["psrr", str(tmp_path)]) == 0
    found = figures(capsys)
    assert found["rejection_db"] == pytest.approx(26.02, abs=0.05)
    assert found["drift_mv"] == pytest.approx(0, abs=0.01)


@pytest.mark.parametrize("sign", [1, -1])
def test_psrr_of_a_tone_on_a_drift(tmp_path, capsys, sign):
    print(f"psrr: a 3 mV output tone on a {12 * sign} mV drift is 16.5 dB, and the drift reads 11.4 mV")
    time = np.linspace(5e-6, 16e-6, 22001)
    vin = 1.5 + 0.02 * np.sin(2 * math.pi * 1e5 * (time - 6e-6))
    ripple = 0.015 * np.sin(2 * math.pi * 20e6 * time)
    vout = 2.5 + sign * 0.012 * (time - 6e-6) / 10e-6 + 0.003 * np.sin(2 * math.pi * 1e5 * (time - 6e-6)) + ripple
    write_wave(tmp_path, time, vin, vout)
    (tmp_path / "times.txt").write_text("6e-6 1e5 1 5e-8\n")
    assert post.main(["psrr", str(tmp_path)]) == 0
    found = figures(capsys)
    assert found["rejection_db"] == pytest.approx(20 * math.log10(20 / 3), abs=0.1)
    assert found["drift_mv"] == pytest.approx(sign * 12 * 0.95, abs=0.1)


def test_psrr_of_an_unsettled_output_fails(tmp_path):
    print("psrr: an output that falls 30 mV over the window, more than the 20 mV supply tone, must fail")
    time = np.linspace(5e-6, 16e-6, 22001)
    vin = 1.5 + 0.02 * np.sin(2 * math.pi * 1e5 * (time - 6e-6))
    vout = 2.5 - 0.03 * (time - 6e-6) / 10e-6 + 0.002 * np.sin(2 * math.pi * 1e5 * (time - 6e-6))
    write_wave(tmp_path, time, vin, vout)
    (tmp_path / "times.txt").write_text("6e-6 1e5 1 5e-8\n")
    assert post.main(["psrr", str(tmp_path)]) == 1


def loop_wave(folder, gains, drift=0.0):
    """Write the loop bench's wave for loop gains at the multiples of 250 kHz given as keys."""
    base = 250e3
    time = np.linspace(7e-6, 12e-6, 50001)
    vsns = np.full_like(time, 2.5 / 8)
    vout = np.full_like(time, 2.5 / 8) + drift * (time - 7.75e-6) / 4e-6
    for k, gain in gains.items():
        f = k * base
        injected = 1e-3 / (1 + gain)
        vsns += np.real(injected * np.exp(2j * math.pi * f * time))
        vout += np.real(-gain * injected * np.exp(2j * math.pi * f * time))
    write_wave(folder, time, vout, vsns)
    (folder / "times.txt").write_text("8e-6 250e3 5e-8 " + " ".join(map(str, gains)) + "\n")


def test_loop_gain_sign_and_margin(tmp_path, capsys):
    print("loop: T = K/s with 25 ns delay, crossover 1.6 MHz")
    tones = [1, 2, 3, 4, 6, 8, 12, 16]
    loop_wave(tmp_path, {k: 1.6e6 / (1j * k * 250e3) * np.exp(-2j * math.pi * k * 250e3 * 25e-9) for k in tones})
    assert post.main(["loop", str(tmp_path)]) == 0
    found = figures(capsys)
    assert found["fc_khz"] == pytest.approx(1600, rel=0.03)
    assert found["pm_deg"] == pytest.approx(75.6, abs=1.5)
    assert found["drift_mv"] == pytest.approx(0, abs=0.01)


def test_loop_takes_the_first_unity_crossing(tmp_path, capsys):
    print("loop: |T| falls through 1 between 1.5 and 2 MHz with 60 deg of margin, and again near 5 MHz with 20")
    magnitudes = {1: 8, 2: 4, 3: 2.5, 4: 1.8, 6: 1.2, 8: 0.6, 12: 1.5, 16: 1.3, 24: 0.5, 32: 0.3}
    phases = {1: -100, 2: -105, 3: -110, 4: -115, 6: -120, 8: -120, 12: -150, 16: -155, 24: -165, 32: -170}
    loop_wave(tmp_path, {k: magnitudes[k] * np.exp(1j * math.radians(phases[k])) for k in magnitudes})
    assert post.main(["loop", str(tmp_path)]) == 0
    found = figures(capsys)
    share = math.log(1.2) / math.log(1.2 / 0.6)
    assert found["fc_khz"] == pytest.approx(1500 * (8 / 6) ** share, rel=0.01)
    assert found["pm_deg"] == pytest.approx(60, abs=0.5)


@pytest.mark.parametrize("sign", [1, -1])
def test_loop_drift_with_its_sign(tmp_path, capsys, sign):
    print(f"loop: an output that moves {2 * sign} mV in 4 us under the tones reads a drift of {2 * sign} mV")
    tones = [1, 2, 3, 4, 6, 8, 12, 16]
    loop_wave(tmp_path, {k: 1.6e6 / (1j * k * 250e3) for k in tones}, drift=sign * 0.002)
    assert post.main(["loop", str(tmp_path)]) == 0
    assert figures(capsys)["drift_mv"] == pytest.approx(sign * 2.0, abs=0.02)


def loadstep_wave(folder, first, second, level=2.5, drift=0.0, after=3.5e-6, final=1e-6):
    """Write the load-step bench's wave: each edge is (dips, shift) as in the waveform tests, at 6 us and at
    6 us plus after and final."""
    edges = [6e-6, 6e-6 + after + final]
    time = np.arange(1e-6, edges[1] + after + final + 0.5e-9, 1e-9)
    vout = np.full_like(time, level) + drift * np.clip((time - 4e-6) / 2e-6, 0, 1)
    for edge, (dips, shift) in zip(edges, (first, second)):
        late = time > edge + 0.5e-9
        vout[late] += shift
        for depth, constant in dips:
            vout[late] -= depth * np.exp(-(time[late] - edge) / constant)
    write_wave(folder, time, vout)
    (folder / "times.txt").write_text(f"1e-6 5e-8 {edges[0]} {edges[1]} {after} {final} 2e-6\n")


def test_loadstep_of_a_known_dip(tmp_path, capsys):
    print("loadstep: 75 mV dip of 0.3 us, 3 % of 2.5 V")
    loadstep_wave(tmp_path, ([(0.075, 0.3e-6)], 0.0), ([], 0.0))
    assert post.main(["loadstep", str(tmp_path)]) == 0
    found = figures(capsys)
    assert found["dev_pct"] == pytest.approx(3.0 * (1 - math.exp(-1 / 6)) / (1 / 6), rel=0.03)
    assert found["settle_us"] == pytest.approx(0.3 * math.log(3), abs=0.05)
    assert found["drift_mv"] == pytest.approx(0, abs=0.01)


@pytest.mark.parametrize("order", ["second worse", "first worse"])
def test_loadstep_judges_both_edges(tmp_path, capsys, order):
    print(f"loadstep: a 50 mV dip and a 100 mV overshoot, {order}")
    small = ([(0.05, 0.1e-6)], 0.0)
    large = ([(-0.1, 0.4e-6)], 0.0)
    first, second = (small, large) if order == "second worse" else (large, small)
    loadstep_wave(tmp_path, first, second)
    assert post.main(["loadstep", str(tmp_path)]) == 0
    found = figures(capsys)
    assert found["dev_pct"] == pytest.approx(0.1 * 8 * (1 - math.exp(-1 / 8)) / 2.5 * 100, rel=0.02)
    assert found["settle_us"] == pytest.approx(0.4 * math.log(4), abs=0.06)


def test_loadstep_settles_to_its_new_level(tmp_path, capsys):
    print("loadstep: the output settles 40 mV under its pre-step level, a 60 mV dip of 0.3 us settles in 0.27 us")
    loadstep_wave(tmp_path, ([(0.06, 0.3e-6)], -0.04), ([(-0.06, 0.3e-6)], 0.04))
    assert post.main(["loadstep", str(tmp_path)]) == 0
    assert figures(capsys)["settle_us"] == pytest.approx(0.3 * math.log(0.06 / 0.0246), abs=0.06)


def test_loadstep_of_a_slow_tail(tmp_path, capsys):
    print("loadstep: 40 mV in 0.2 us plus 60 mV in 4 us settles at 3.5 us, not 0.8 us")
    loadstep_wave(tmp_path, ([(0.04, 0.2e-6), (0.06, 4e-6)], 0.0), ([], 0.0), after=20e-6)
    assert post.main(["loadstep", str(tmp_path)]) == 0
    assert figures(capsys)["settle_us"] == pytest.approx(4 * math.log(0.06 / 0.025), abs=0.1)


def test_loadstep_still_moving_fails(tmp_path, capsys):
    print("loadstep: the same tail in a 3.5 us window still moves in its last microsecond and must fail")
    loadstep_wave(tmp_path, ([(0.04, 0.2e-6), (0.06, 4e-6)], 0.0), ([], 0.0))
    assert post.main(["loadstep", str(tmp_path)]) == 1
    assert "settle_us" not in figures(capsys)


@pytest.mark.parametrize("sign", [1, -1])
def test_loadstep_drift_before_the_edge(tmp_path, capsys, sign):
    print(f"loadstep: the pre-step level moves {3 * sign} mV over the 2 us before the first edge")
    loadstep_wave(tmp_path, ([(0.05, 0.1e-6)], 0.0), ([], 0.0), drift=sign * 0.003)
    assert post.main(["loadstep", str(tmp_path)]) == 0
    assert figures(capsys)["drift_mv"] == pytest.approx(sign * 3 * 0.75, abs=0.02)


@pytest.mark.parametrize("bench", ["startup", "pdrv", "dcload", "psrr", "loadstep", "loop"])
def test_missing_input_fails(tmp_path, bench):
    print(f"{bench}: an empty folder must fail")
    assert post.main([bench, str(tmp_path)]) == 1


@pytest.mark.parametrize("times", ["short_times.txt", "garbled_times.txt"])
def test_garbled_times_fail(tmp_path, times):
    print(f"startup: {times} must fail")
    time = np.linspace(0, 2e-6, 2001)
    write_wave(tmp_path, time, np.full_like(time, 1.5), np.full_like(time, 1.5), np.zeros_like(time),
               np.zeros_like(time), np.full_like(time, 2.5), np.full_like(time, 1.5))
    shutil.copy(CASES / times, tmp_path / "times.txt")
    assert post.main(["startup", str(tmp_path)]) == 1


def test_garbled_wave_fails(tmp_path):
    shutil.copy(CASES / "garbled_wave.dat", tmp_path / "wave.dat")
    (tmp_path / "times.txt").write_text("8e-6 1e5 1 5e-8\n")
    assert post.main(["psrr", str(tmp_path)]) == 1


@pytest.mark.parametrize("bench, times", [("psrr", "old_psrr_times.txt"), ("loadstep", "old_loadstep_times.txt"),
                                          ("loop", "garbled_loop_times.txt")])
def test_short_or_garbled_times_fail(tmp_path, bench, times):
    print(f"{bench}: the timing line {times} must fail")
    time = np.linspace(1e-6, 20e-6, 20001)
    vectors = {"psrr": 2, "loadstep": 1, "loop": 2}[bench]
    write_wave(tmp_path, time, *[np.full_like(time, 2.5)] * vectors)
    shutil.copy(CASES / times, tmp_path / "times.txt")
    assert post.main([bench, str(tmp_path)]) == 1


def ramp_between(time, edges, low, high, width=1e-9):
    """A logic wave that rises at each (rise, fall) pair in edges over width, in volts from low to high."""
    values = np.full_like(time, low)
    for rise, fall in edges:
        up = np.clip((time - rise) / width, 0, 1)
        down = np.clip((time - fall) / width, 0, 1)
        values += (high - low) * (up - down)
    return values


def dcload_wave(folder, cycles, count, skip=(), slow=None):
    """Write the dcload bench's wave: PG low (MP on) from 8 ns to 30 ns, NG high (MN on) from 33.2 ns to 5.4 ns
    of the next period, GO low (MO on) from 6 ns to 29 ns and GC high (MC off) from 5 ns to 31 ns.

    PG falls in 1 ns and rises in 2 ns from VIN to 0.3 V; it stays at VIN in the periods listed in skip, and in
    the period slow it rises over 25 ns, so its 10 to 90 % rise takes 20 ns and ends in the next period.
    """
    period, vin, vout = 50e-9, 1.5, 2.5
    time = np.arange(0, cycles * period + 0.005e-9, 0.01e-9)
    starts = [k * period for k in range(cycles)]
    pg = np.full_like(time, vin)
    for k, begin in enumerate(starts):
        if k in skip:
            continue
        fall = np.clip((time - begin - 8e-9) / 1e-9, 0, 1)
        rise = np.clip((time - begin - 30e-9) / (25e-9 if k == slow else 2e-9), 0, 1)
        pg -= (vin - 0.3) * (fall - rise)
    ng = ramp_between(time, [(b - period + 33.2e-9, b + 5.4e-9) for b in starts]
                      + [(starts[-1] + 33.2e-9, starts[-1] + period + 5.4e-9)], 0, vin, 0.5e-9)
    go = vout - ramp_between(time, [(b + 6e-9, b + 29e-9) for b in starts], 0, vout, 0.1e-9)
    gc = ramp_between(time, [(b + 5e-9, b + 31e-9) for b in starts], 0, vout, 0.1e-9)
    output = vout + 0.01 * np.sin(2 * math.pi * time / period) + 0.002 * (time - 2 * period) / (count * period)
    write_wave(folder, time, np.full_like(time, vin), output, pg, np.zeros_like(time), ng, gc, go)
    (folder / "times.txt").write_text(f"{2 * period} {period} {count}\n")


def test_dcload_dead_times_and_edges(tmp_path, capsys):
    print("dcload: known dead times of 2.4, 2.8, 4.3 and 3.5 ns, PG edges of 0.8 and 1.6 ns, drift 1.5 mV")
    dcload_wave(tmp_path, 44, 40)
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
    assert found["dead_skipped"] == 0
    # The output rises 2 mV over the 40 cycles, so the last ten average 1.5 mV above the first ten
    assert found["drift_mv"] == pytest.approx(1.5, abs=0.02)


def test_dcload_skips_periods_without_a_pulse(tmp_path, capsys):
    print("dcload: 3 of 40 periods without an MP pulse are skipped, and every figure is still printed")
    dcload_wave(tmp_path, 44, 40, skip=(5, 17, 30))
    assert post.main(["dcload", str(tmp_path)]) == 0
    found = figures(capsys)
    assert found["dead_skipped"] == 3
    assert found["dead_pn_ns"] == pytest.approx(2.4, abs=0.05)
    assert found["dead_np_ns"] == pytest.approx(2.8, abs=0.05)
    assert found["pg_rise_ns"] == pytest.approx(1.6, abs=0.05)
    assert {"pg_fall_ns", "dead_on_ns", "dead_cp_ns", "drift_mv"} <= set(found)


def test_dcload_without_any_pulse_leaves_out_the_mp_figures(tmp_path, capsys):
    print("dcload: with no MP pulse at all the MP figures are left out with their reason, the rest are printed")
    dcload_wave(tmp_path, 44, 40, skip=range(44))
    assert post.main(["dcload", str(tmp_path)]) == 0
    output = capsys.readouterr().out
    assert "dead_pn_ns: no figure, none of the 39 periods" in output
    found = {line.split(" = ")[0]: float(line.split(" = ")[1]) for line in output.splitlines() if " = " in line}
    assert "dead_pn_ns" not in found and "pg_rise_ns" not in found
    assert found["dead_on_ns"] == pytest.approx(4.3, abs=0.05)
    assert found["dead_skipped"] == 39


@pytest.mark.parametrize("slow", [5, 39])
def test_dcload_rise_that_ends_in_the_next_period(tmp_path, capsys, slow):
    print(f"dcload: 39 rises of 1.6 ns and one of 20 ns in period {slow} read 20 ns, not 1.6")
    dcload_wave(tmp_path, 44, 40, slow=slow)
    assert post.main(["dcload", str(tmp_path)]) == 0
    assert figures(capsys)["pg_rise_ns"] == pytest.approx(20, abs=0.1)


def driver_wave(folder, count, low=None, top=None, current=None, period=50e-9, zero=10, hold=10, pdrv=False,
                output=None, release=None, late=None):
    """Write the start-up or driver bench's wave with count counted cycles after zero cycles, then hold cycles.

    CKB is high from 2 ns to 27 ns of each period.  PG falls from VIN (1.5 V) to low[k] at 5 ns (later by late[k]
    seconds) and returns to
    top[k] at 28 ns, both in 1 ns; VON is 0.3 V.  For the driver bench, MP's current is current[k] while CKB is
    high (20 uA before the count), and IERR is 50 uA.  For the start-up bench, VOUT follows the (time, volts)
    knots of output (2.5 V throughout by default), and REL rises over 2 ns from the time release (the first
    period's start by default; a release of -1 leaves it low).
    """
    cycles = zero + count + hold
    low = low or {}
    top = top or {}
    late = late or {}
    current = current or {}
    time = np.append(np.arange(0, cycles * period - 0.025e-9, 0.05e-9), cycles * period)
    vin = np.full_like(time, 1.5)
    von = np.full_like(time, 0.3)
    pg = np.full_like(time, 1.5)
    ckb = np.zeros_like(time)
    isw = np.zeros_like(time)
    for k in range(cycles):
        counted = k - zero
        inside = (time >= k * period) & (time < (k + 1) * period)
        phase = time[inside] - k * period
        fall = np.clip((phase - 5e-9 - late.get(counted, 0.0)) / 1e-9, 0, 1)
        rise = np.clip((phase - 28e-9) / 1e-9, 0, 1)
        bottom, back = low.get(counted, 0.3), top.get(counted, 1.5)
        pg[inside] = 1.5 - (1.5 - bottom) * fall + (back - bottom) * rise
        high = (phase >= 2e-9) & (phase < 27e-9)
        ckb[inside] = np.where(high, 1.5, 0.0)
        isw[inside] = np.where(high, current.get(counted, 3e-3 if counted >= 0 else 20e-6), 0.0)
    if pdrv:
        extra = [isw, np.full_like(time, 50e-6)]
    else:
        knots = np.array(output or [(0.0, 2.5), (time[-1], 2.5)])
        vout = np.interp(time, knots[:, 0], knots[:, 1])
        rel = np.zeros_like(time) if release == -1 else 1.5 * np.clip((time - (release or 0.0)) / 2e-9, 0, 1)
        extra = [vout, rel]
    vectors = [vin, pg, von, ckb] + extra
    write_wave(folder, time, *vectors)
    (folder / "times.txt").write_text(f"{zero * period:.6g} {period:.6g} {count}\n")


@pytest.mark.parametrize("bench", ["startup", "pdrv"])
def test_missed_by_either_test(tmp_path, capsys, bench):
    print(f"{bench}: one cycle fails only the swing test, one only the on-level test (PG 0.15 V off VON)")
    driver_wave(tmp_path, 12, low={4: 0.45, 8: 0.35}, top={2: 1.3}, pdrv=bench == "pdrv")
    assert post.main([bench, str(tmp_path)]) == 0
    found = figures(capsys)
    assert found["missed"] == 2
    assert found["missed_on"] == 1
    # PG falls from 1.5 V to 0.45 V and crosses 0.9 V 3.6 ns after CKB's half swing
    assert found["tflip_ns"] == pytest.approx(3.6, abs=0.05)


def test_pdrv_missed_by_charge(tmp_path, capsys):
    print("pdrv: MP's phase-B charge at 0.45 of its neighbours is missed, at 0.55 it is not")
    driver_wave(tmp_path, 40, current={10: 0.45 * 3e-3, 25: 0.55 * 3e-3}, pdrv=True)
    assert post.main(["pdrv", str(tmp_path)]) == 0
    found = figures(capsys)
    assert found["missed_charge"] == 1
    assert found["missed"] == 1
    assert found["missed_on"] == 0


def test_pdrv_no_charge_misses_every_cycle(tmp_path, capsys):
    print("pdrv: MP that never conducts in phase B misses all 40 cycles, though PG swings")
    driver_wave(tmp_path, 40, current={k: -1e-6 for k in range(50)}, pdrv=True)
    assert post.main(["pdrv", str(tmp_path)]) == 0
    found = figures(capsys)
    assert found["missed_charge"] == 40
    assert found["missed"] == 40
    assert found["missed_on"] == 0


RAMPS = {
    "from the floor to full": (lambda k: 20e-6 + 3e-3 * min(1, max(0, k - 10) / 60) ** 2, 40),
    "through zero from a negative floor": (lambda k: -20e-6 + 40e-6 * k, 30),
    "through a twentyfold knee in five cycles": (lambda k: 20e-6 * min(150.0, 1.6 ** max(0, k - 40)), 60),
}


@pytest.mark.parametrize("shape", list(RAMPS))
def test_pdrv_charge_follows_the_ramp(tmp_path, capsys, shape):
    print(f"pdrv: a charge that rises {shape} misses nothing, a dip on it does")
    rise, dip = RAMPS[shape]
    ramp = {k: rise(k) for k in range(100)}
    driver_wave(tmp_path, 100, current=ramp, pdrv=True)
    assert post.main(["pdrv", str(tmp_path)]) == 0
    assert figures(capsys)["missed_charge"] == 0
    ramp[dip] *= 0.4
    driver_wave(tmp_path, 100, current=ramp, pdrv=True)
    assert post.main(["pdrv", str(tmp_path)]) == 0
    assert figures(capsys)["missed_charge"] == 1


def test_pdrv_floor_drive_and_clamp(tmp_path, capsys):
    print("pdrv: 20 uA at zero IERR, PG at 0.3 V under a 1.5 V supply at full IERR, 50 uA of clamp current")
    driver_wave(tmp_path, 20, pdrv=True)
    assert post.main(["pdrv", str(tmp_path)]) == 0
    found = figures(capsys)
    assert found["ifloor_ua"] == pytest.approx(20, rel=0.01)
    assert found["vsg_full"] == pytest.approx(1.2, abs=0.005)
    assert found["ierr_clamp_ua"] == pytest.approx(50, rel=0.01)


def test_pdrv_without_its_current_fails(tmp_path):
    print("pdrv: a wave without MP's current and IERR must fail")
    driver_wave(tmp_path, 20, pdrv=True)
    data = np.loadtxt(tmp_path / "wave.dat")
    np.savetxt(tmp_path / "wave.dat", data[:, :8])
    assert post.main(["pdrv", str(tmp_path)]) == 1


def test_startup_at_any_clock(tmp_path, capsys):
    print("startup: at 17.3 MHz the six-digit period puts the window 6 ps past the run, which must pass")
    period = 1 / 17.3e6
    driver_wave(tmp_path, 200, period=period, zero=0, hold=0)
    data = np.loadtxt(tmp_path / "wave.dat")
    assert float(f"{period:.6g}") * 200 > data[-1, 0]
    (tmp_path / "times.txt").write_text(f"0 {period:.6g} 200\n")
    assert post.main(["startup", str(tmp_path)]) == 0
    assert figures(capsys)["missed"] == 0
    (tmp_path / "times.txt").write_text(f"0 {period:.6g} 201\n")
    assert post.main(["startup", str(tmp_path)]) == 1


# Start-up output: 1.42 V at 0.5 us, a sag to 2.3 V on the way up, the first crossing of
# 2.5 V at 1.5 us, then two dips after the overshoot
def startup_output(first, second):
    return [(0.0, 0.0), (0.5e-6, 1.42), (0.9e-6, 2.4), (1.0e-6, 2.3), (1.5e-6, 2.5), (2.0e-6, 2.7),
            (3.0e-6, first), (4.0e-6, 2.52), (5.0e-6, second), (6.0e-6, 2.5), (1.5e-5, 2.5)]


@pytest.mark.parametrize("first, second", [(2.44, 2.47), (2.47, 2.44)])
def test_startup_release_gap_and_dip(tmp_path, capsys, first, second):
    print(f"startup: release at 0.3 us with VOUT 0.648 V short of VIN, dips {first} and {second} V read 2.44 V")
    driver_wave(tmp_path, 250, output=startup_output(first, second), release=0.299e-6)
    assert post.main(["startup", str(tmp_path)]) == 0
    found = figures(capsys)
    assert found["missed"] == 0
    assert found["release_us"] == pytest.approx(0.3, abs=1e-4)
    # VOUT is 0.3 / 0.5 of 1.42 V at the release, under a VIN of 1.5 V
    assert found["prech_gap_v"] == pytest.approx(0.648, abs=1e-4)
    # The sag to 2.3 V comes before the first crossing and is not a dip
    assert found["vout_dip"] == pytest.approx(2.44, abs=1e-4)


def test_startup_settled_under_the_target(tmp_path, capsys):
    print("startup: VOUT rising to 2.49 V, then sagging to 2.47 V and back, never crosses 2.5 V; its dip is 2.47 V")
    knots = [(0.0, 0.0), (0.5e-6, 1.45), (2.0e-6, 2.49), (3.0e-6, 2.47), (4.0e-6, 2.49), (1.5e-5, 2.49)]
    driver_wave(tmp_path, 250, output=knots, release=0.299e-6)
    assert post.main(["startup", str(tmp_path)]) == 0
    assert figures(capsys)["vout_dip"] == pytest.approx(2.47, abs=1e-4)


def test_startup_without_release_or_output_misses(tmp_path, capsys):
    print("startup: REL never rises and VOUT stays at zero, so the release reads as the run's end and the dip 0 V")
    driver_wave(tmp_path, 250, output=[(0.0, 0.0), (1.5e-5, 0.0)], release=-1)
    assert post.main(["startup", str(tmp_path)]) == 0
    output = capsys.readouterr().out
    found = {line.split(" = ")[0]: float(line.split(" = ")[1]) for line in output.splitlines() if " = " in line}
    assert "REL never rose" in output and "VOUT never rose through" in output
    assert found["release_us"] == pytest.approx(13.5, abs=1e-3)
    assert found["vout_dip"] == pytest.approx(0.0, abs=1e-6)


def test_startup_wave_without_output_fails(tmp_path):
    print("startup: a wave of the driver's four vectors alone, without VOUT and REL, must fail")
    driver_wave(tmp_path, 20)
    data = np.loadtxt(tmp_path / "wave.dat")
    np.savetxt(tmp_path / "wave.dat", data[:, :8])
    assert post.main(["startup", str(tmp_path)]) == 1


@pytest.mark.parametrize("late", [{3: 2e-9, 15: 1e-9}, {3: 1e-9, 15: 2e-9}])
def test_pdrv_flip_delay_of_the_slowest_cycle(tmp_path, capsys, late):
    print(f"pdrv: two cycles flip late by {late} s; the flip delay is the slower one's, 5.525 ns")
    driver_wave(tmp_path, 20, pdrv=True, late=late)
    assert post.main(["pdrv", str(tmp_path)]) == 0
    found = figures(capsys)
    # CKB's step crosses half swing at 1.975 ns on the 50 ps grid, PG 0.9 V at 5.5 ns plus the 2 ns delay
    assert found["tflip_ns"] == pytest.approx(5.525, abs=0.01)
    assert found["missed"] == 0
