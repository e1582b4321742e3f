"""Waveform measurements against signals with known answers"""

import math

import numpy as np
import pytest

from aurlock import wave

PERIOD = 50e-9
VIN = 1.5
VON = 0.3


def gate_wave(delays, depth=None, hold=None, step=0.05e-9):
    """PG over len(delays) periods: it falls to VON at delay after each period starts and rises at 27 ns.

    A delay of None leaves the gate at VIN for that period.  depth sets the low level of a period, hold ends the
    low level early.
    """
    time = np.arange(0, len(delays) * PERIOD + step / 2, step)
    gate = np.full_like(time, VIN)
    for k, delay in enumerate(delays):
        if delay is None:
            continue
        low = VON if depth is None else depth[k]
        begin = k * PERIOD + delay
        end = k * PERIOD + (27e-9 if hold is None else hold[k])
        gate[(time >= begin) & (time < end)] = low
    return time, gate


def request_wave(time):
    """CKB: high from 1 ns to 26 ns of every period, full swing."""
    phase = time % PERIOD
    return np.where((phase >= 1e-9) & (phase < 26e-9), VIN, 0.0)


def trapezoid(time, rise, fall, period=PERIOD, low=0.0, high=1.0):
    """A clock that rises linearly over rise from 5 ns and falls linearly over fall from mid-period."""
    phase = time % period
    up = np.clip((phase - 5e-9) / rise, 0, 1)
    down = np.clip((phase - period / 2) / fall, 0, 1)
    return low + (high - low) * (up - down * (phase >= period / 2))


def test_average_of_a_sine_and_a_ramp():
    print("average: sine offset and ramp mean")
    time = np.linspace(0, 1e-6, 2001)
    assert wave.average(time, 0.7 + np.sin(2 * math.pi * 1e6 * time), 0, 1e-6) == pytest.approx(0.7, abs=1e-4)
    assert wave.average(time, 4e6 * time, 0, 0.5e-6) == pytest.approx(1.0, rel=1e-4)


def test_average_outside_the_run_fails():
    time = np.linspace(0, 1e-6, 11)
    with pytest.raises(wave.WaveError):
        wave.average(time, time, 0, 2e-6)


def test_missed_cycles_counts_absent_and_shallow_pulses():
    print("missed: 2 absent, 1 shallow, 1 that never returns out of 10")
    delays = [2e-9] * 10
    delays[3] = None
    delays[7] = None
    depth = [VON] * 10
    depth[5] = VIN - 0.2
    time, gate = gate_wave(delays, depth)
    gate[(time >= 8 * PERIOD + 2e-9) & (time < 9 * PERIOD)] = VON
    assert wave.missed_cycles(time, gate, np.full_like(time, VIN), 0, PERIOD, 10) == 4


def test_missed_cycles_passes_a_clean_gate():
    time, gate = gate_wave([2e-9] * 6)
    assert wave.missed_cycles(time, gate, np.full_like(time, VIN), 0, PERIOD, 6) == 0


def test_missed_on_counts_late_and_short_on_levels():
    print("missed_on: a flip 15 ns late and a dip to 1.15 V are missed, a 4 ns flip is not")
    delays = [4e-9, 15e-9, 4e-9, 4e-9, 4e-9]
    depth = [VON, VON, VIN - 0.35, VON, VON]
    hold = [27e-9, 27e-9, 27e-9, 20e-9, 27e-9]
    time, gate = gate_wave(delays, depth, hold)
    flags = wave.missed_on_flags(time, gate, np.full_like(time, VON), request_wave(time), 0, PERIOD, 5)
    assert flags.tolist() == [False, True, True, True, False]
    swing = wave.missed_flags(time, gate, np.full_like(time, VIN), 0, PERIOD, 5)
    assert not swing[2]


def test_flip_delay_takes_the_worst_in_either_order():
    print("flip delay: 2 ns and 6 ns after the request in both orders")
    for delays in ([3e-9, 7e-9, 3e-9], [7e-9, 3e-9, 3e-9]):
        time, gate = gate_wave(delays)
        found = wave.flip_delay(time, gate, np.full_like(time, VIN), np.full_like(time, VON),
                                request_wave(time), 0, PERIOD, 3)
        assert found == pytest.approx(6e-9, abs=0.1e-9)


def test_flip_delay_without_any_flip_is_the_whole_phase():
    print("flip delay: a gate that never follows is given at least its 25 ns phase")
    time, gate = gate_wave([None, None])
    found = wave.flip_delay(time, gate, np.full_like(time, VIN), np.full_like(time, VON), request_wave(time), 0,
                            PERIOD, 2)
    assert found >= 25e-9


def test_flip_delay_without_a_request_fails():
    time, gate = gate_wave([2e-9, 2e-9])
    with pytest.raises(wave.WaveError):
        wave.flip_delay(time, gate, np.full_like(time, VIN), np.full_like(time, VON), np.zeros_like(time), 0,
                        PERIOD, 2)


def test_edge_times_tell_rise_from_fall():
    print("edges: 10-90 % of a 2.5 ns rise is 2 ns, of a 5 ns fall 4 ns")
    time = np.arange(0, 4 * PERIOD + 0.005e-9, 0.01e-9)
    rise, fall = wave.edge_times(time, trapezoid(time, 2.5e-9, 5e-9), 0, PERIOD, 4)
    assert rise == pytest.approx(2e-9, rel=0.02)
    assert fall == pytest.approx(4e-9, rel=0.02)


def test_edge_times_take_the_worst_in_either_order():
    time = np.arange(0, 2 * PERIOD + 0.005e-9, 0.01e-9)
    slow = trapezoid(time, 5e-9, 2.5e-9)
    fast = trapezoid(time, 2.5e-9, 2.5e-9)
    first = time < PERIOD
    for values in (np.where(first, slow, fast), np.where(first, fast, slow)):
        rise, fall = wave.edge_times(time, values, 0, PERIOD, 2)
        assert rise == pytest.approx(4e-9, rel=0.02)
        assert fall == pytest.approx(2e-9, rel=0.02)


def test_edge_times_of_a_flat_wave_fail():
    time = np.linspace(0, PERIOD, 100)
    with pytest.raises(wave.WaveError):
        wave.edge_times(time, np.ones_like(time), 0, PERIOD, 1)


def test_dead_time_sign_and_worst():
    print("dead time: 2 ns gap, then 1 ns overlap, in both orders")
    time = np.arange(0, 2 * PERIOD + 0.005e-9, 0.01e-9)
    off = np.where((time % PERIOD) < 10e-9, 1.0, 0.0)
    for shifts in ((2e-9, -1e-9), (-1e-9, 2e-9)):
        on = np.zeros_like(time)
        for k, shift in enumerate(shifts):
            on[(time >= k * PERIOD + 10e-9 + shift) & (time < k * PERIOD + 30e-9)] = 1.0
        found, skipped = wave.dead_times(time, off, 0.5, False, on, 0.5, True, 0, PERIOD, 2)
        assert found == pytest.approx(-1e-9, abs=0.02e-9)
        assert skipped == 0


def test_dead_time_skips_periods_without_an_edge():
    print("dead time: 3 of 8 periods without a turn-on edge are skipped and counted")
    time = np.arange(0, 8 * PERIOD + 0.005e-9, 0.01e-9)
    off = np.where((time % PERIOD) < 10e-9, 1.0, 0.0)
    on = np.zeros_like(time)
    for k in range(8):
        if k not in (0, 4, 7):
            shift = 3e-9 if k == 5 else 2e-9
            on[(time >= k * PERIOD + 10e-9 + shift) & (time < k * PERIOD + 30e-9)] = 1.0
    found, skipped = wave.dead_times(time, off, 0.5, False, on, 0.5, True, 0, PERIOD, 8)
    assert found == pytest.approx(2e-9, abs=0.02e-9)
    assert skipped == 3


def test_dead_time_without_any_edge_fails():
    time = np.arange(0, 4 * PERIOD + 0.005e-9, 0.01e-9)
    off = np.where((time % PERIOD) < 10e-9, 1.0, 0.0)
    with pytest.raises(wave.WaveError):
        wave.dead_times(time, off, 0.5, False, np.zeros_like(time), 0.5, True, 0, PERIOD, 4)


def test_tone_amplitude_and_phase():
    print("tone: 20 mV at 100 kHz beside a 1.5 V offset and a 3 mV tone at 300 kHz")
    time = np.linspace(0, 20e-6, 40001)
    values = 1.5 + 0.02 * np.cos(2 * math.pi * 1e5 * time - 0.5) + 0.003 * np.sin(2 * math.pi * 3e5 * time)
    found = wave.tone(time, values, 1e5, 0, 20e-6)
    assert abs(found) == pytest.approx(0.02, rel=1e-3)
    assert np.angle(found) == pytest.approx(-0.5, abs=1e-3)


def test_tone_needs_whole_periods():
    time = np.linspace(0, 20e-6, 4001)
    with pytest.raises(wave.WaveError):
        wave.tone(time, np.sin(2 * math.pi * 1e5 * time), 1e5, 0, 15e-6)


def test_crossover_of_an_integrator_with_delay():
    print("crossover: K/s with 25 ns delay crosses at 1.6 MHz with 90 - 14.4 deg margin")
    frequencies = np.array([0.25e6, 0.5e6, 1e6, 2e6, 4e6])
    gains = 1.6e6 / (1j * frequencies) * np.exp(-2j * math.pi * frequencies * 25e-9)
    unity, margin = wave.crossover(frequencies, gains)
    assert unity == pytest.approx(1.6e6, rel=0.02)
    assert margin == pytest.approx(90 - 360 * 1.6e6 * 25e-9, abs=1.0)
    _, flipped = wave.crossover(frequencies, -gains)
    assert flipped == pytest.approx(margin - 180, abs=1.0)


def test_crossover_without_unity_fails():
    with pytest.raises(wave.WaveError):
        wave.crossover([1e6, 2e6], [0.5, 0.2])


def step_wave(edges, length=30e-6, level=2.5, step=1e-9):
    """Output with a dip after each edge: (edge, [(depth, time constant), ...], shift) adds depth * exp(-t/tau)
    below a level that moves by shift from the edge on."""
    time = np.arange(0, length, step)
    vout = np.full_like(time, level)
    for edge, dips, shift in edges:
        after = time - edge
        late = after >= 0
        vout[late] += shift
        for depth, constant in dips:
            vout[late] -= depth * np.exp(-after[late] / constant)
    return time, vout


def test_step_figures_of_a_known_dip():
    print("load step: 100 mV dip of the cycle averages that recovers in 1 us")
    period = 50e-9
    time = np.arange(0, 10e-6, 1e-9)
    vout = np.full_like(time, 2.5)
    edge = 4e-6
    after = time - edge
    vout -= np.where(after >= 0, 0.1 * np.clip(1 - after / 1e-6, 0, 1), 0)
    deviation, settle = wave.step_figures(time, vout, 0, period, [edge], 4e-6, 1e-6)
    assert deviation == pytest.approx(3.9, rel=0.02)
    assert settle == pytest.approx(0.75e-6, abs=0.06e-6)


def test_settling_of_a_slow_tail():
    print("load step: 40 mV in 0.2 us plus 60 mV in 4 us settles to 1 % at 3.5 us, not 0.8 us")
    time, vout = step_wave([(4e-6, [(0.04, 0.2e-6), (0.06, 4e-6)], 0.0)], length=30e-6)
    _, settle = wave.step_figures(time, vout, 0, 50e-9, [4e-6], 20e-6, 1e-6)
    assert settle == pytest.approx(4e-6 * math.log(0.06 / 0.025), abs=0.1e-6)


def test_settling_needs_a_still_final_interval():
    print("load step: the same tail still moves by 5.5 mV from 3.5 to 4.5 us, which must fail")
    time, vout = step_wave([(4e-6, [(0.04, 0.2e-6), (0.06, 4e-6)], 0.0)], length=10e-6)
    with pytest.raises(wave.WaveError):
        wave.step_figures(time, vout, 0, 50e-9, [4e-6], 3.5e-6, 1e-6)


def test_settling_takes_its_final_level_after_the_window():
    print("load step: a 60 mV tail of 4 us judged for 7 us is held against its level from 7 to 8 us")
    time, vout = step_wave([(4e-6, [(0.06, 4e-6)], 0.0)], length=13e-6)
    _, settle = wave.step_figures(time, vout, 0, 50e-9, [4e-6], 7e-6, 1e-6)
    residual = 0.06 * 4 * (math.exp(-7 / 4) - math.exp(-8 / 4))
    assert settle == pytest.approx(4e-6 * math.log(0.06 / (0.025 * (1 - residual / 2.5) + residual)), abs=0.06e-6)


@pytest.mark.parametrize("moves, fails", [(2.0e-3, False), (3.2e-3, True)])
def test_settling_limit_on_the_final_interval(moves, fails):
    print(f"load step: an output that moves {moves * 1e3:.1f} mV a microsecond after the step "
          f"{'fails' if fails else 'passes'} the 0.1 % (2.5 mV) limit")
    time, vout = step_wave([(4e-6, [(0.05, 0.2e-6)], 0.0)], length=10e-6)
    vout += np.where(time > 4e-6, moves * (time - 4e-6) / 1e-6, 0)
    if fails:
        with pytest.raises(wave.WaveError):
            wave.step_figures(time, vout, 0, 50e-9, [4e-6], 3.5e-6, 1e-6)
    else:
        wave.step_figures(time, vout, 0, 50e-9, [4e-6], 3.5e-6, 1e-6)


def test_settling_to_a_new_level():
    print("load step: the output settles 40 mV low, so a 60 mV dip of 0.3 us settles in 0.27 us")
    time, vout = step_wave([(4e-6, [(0.06, 0.3e-6)], -0.04)], length=10e-6)
    deviation, settle = wave.step_figures(time, vout, 0, 50e-9, [4e-6], 3.5e-6, 1e-6)
    assert settle == pytest.approx(0.3e-6 * math.log(0.06 / 0.0246), abs=0.06e-6)
    assert deviation == pytest.approx(0.04 / 2.5 * 100 + 0.06 * 0.3 / 0.05 * (1 - math.exp(-1 / 6)) / 2.5 * 100,
                                      rel=0.02)


def test_step_figures_take_the_worse_edge_in_either_order():
    print("load step: dips of 50 and 100 mV, settling in 0.5 and 1.1 us, in both orders")
    small = [(0.05, 0.1e-6)]
    large = [(0.1, 0.4e-6)]
    for first, second in ((small, large), (large, small)):
        time, vout = step_wave([(4e-6, first, 0.0), (9e-6, second, 0.0)], length=14e-6)
        deviation, settle = wave.step_figures(time, vout, 0, 50e-9, [4e-6, 9e-6], 3.5e-6, 1e-6)
        assert deviation == pytest.approx(0.1 * 0.4 / 0.05 * (1 - math.exp(-1 / 8)) / 2.5 * 100, rel=0.02)
        assert settle == pytest.approx(0.4e-6 * math.log(0.1 / 0.025), abs=0.06e-6)


def test_drift_of_a_ramp_has_its_sign():
    print("drift: 2 mV over 40 cycles reads 1.5 mV between the first and last ten, with its sign")
    time = np.arange(0, 2e-6 + 0.5e-9, 1e-9)
    ripple = 0.015 * np.sin(2 * math.pi * 20e6 * time)
    for sign in (1, -1):
        vout = 2.5 + sign * 0.002 * time / 2e-6 + ripple
        assert wave.drift(time, vout, 0, 2e-6, 50e-9) == pytest.approx(sign * 0.0015, abs=2e-5)


def test_drift_needs_twenty_cycles():
    time = np.arange(0, 1e-6 + 0.5e-9, 1e-9)
    with pytest.raises(wave.WaveError):
        wave.drift(time, np.ones_like(time), 0, 0.9e-6, 50e-9)


def test_window_allows_rounding_and_no_short_run():
    print("window: 6 ps past the end of a 12.56 us run passes, one 1 ns step past fails")
    period = 1 / 17.3e6
    end = 1e-6 + 200 * period
    time = np.append(np.arange(1e-12, end, 1e-9), end)
    written = float(f"{period:.5e}")
    assert 1e-6 + 200 * written > end
    assert wave.average(time, np.ones_like(time), 1e-6, 1e-6 + 200 * written) == pytest.approx(1.0)
    with pytest.raises(wave.WaveError):
        wave.average(time, np.ones_like(time), 1e-6, end + 1e-9)
    with pytest.raises(wave.WaveError):
        wave.average(time[:-1], np.ones_like(time[:-1]), 1e-6, end)


def test_tone_fit_ignores_a_drift_in_either_direction():
    print("tone fit: 3 mV at 100 kHz on a 12 mV drift over one period, rising and falling")
    time = np.linspace(0, 10e-6, 10001)
    for sign in (1, -1):
        values = 2.5 + sign * 0.012 * time / 10e-6 + 0.003 * np.cos(2 * math.pi * 1e5 * time + 0.7)
        found, offset, slope = wave.tone_fit(time, values, 1e5, 0, 10e-6)
        assert abs(found) == pytest.approx(0.003, rel=1e-3)
        assert np.angle(found) == pytest.approx(0.7, abs=1e-3)
        assert slope == pytest.approx(sign * 0.012 / 10e-6, rel=1e-3)
        assert offset == pytest.approx(2.5 + sign * 0.006, abs=1e-6)


def test_phase_charges_of_known_pulses():
    print("phase charge: 2 mA and 0.5 mA over a 25 ns phase are 50 pC and 12.5 pC")
    time = np.arange(0, 2 * PERIOD + 0.005e-9, 0.01e-9)
    request = request_wave(time)
    current = np.where(request > 0, np.where(time < PERIOD, 2e-3, 0.5e-3), 0.0)
    charges = wave.phase_charges(time, current, request, 0, PERIOD, 2)
    assert charges == pytest.approx([50e-12, 12.5e-12], rel=0.01)


def test_read_wrdata_rejects_missing_and_garbled_files(tmp_path):
    from pathlib import Path
    cases = Path(__file__).parent / "cases"
    with pytest.raises(wave.WaveError):
        wave.read_wrdata(tmp_path / "absent.dat", ["vin"])
    with pytest.raises(wave.WaveError):
        wave.read_wrdata(cases / "garbled_wave.dat", ["vin", "pg"])
    good = tmp_path / "good.dat"
    good.write_text("".join(f"{k}e-9 1.5 {k}e-9 0.3\n" for k in range(5)))
    assert wave.read_wrdata(good, ["vin", "pg"])["pg"][2] == 0.3
    with pytest.raises(wave.WaveError):
        wave.read_wrdata(good, ["vin", "pg", "von"])
    good.write_text("".join(f"{k}e-9 nan {k}e-9 0.3\n" for k in range(5)))
    with pytest.raises(wave.WaveError):
        wave.read_wrdata(good, ["vin", "pg"])


def test_edge_times_ignore_a_kick_above_the_supply():
    print("edges: a 0.1 V kick above a 1 V supply leaves the 2 ns rise at 2 ns")
    time = np.arange(0, 2 * PERIOD + 0.005e-9, 0.01e-9)
    values = trapezoid(time, 2.5e-9, 2.5e-9)
    values[(time % PERIOD > 2e-9) & (time % PERIOD < 4e-9)] = 1.1
    rise, fall = wave.edge_times(time, values, 0, PERIOD, 2, top=np.ones_like(time))
    assert rise == pytest.approx(2e-9, rel=0.02)
    assert fall == pytest.approx(2e-9, rel=0.02)


def test_edge_that_completes_in_the_next_period():
    print("edges: a 20 ns rise that ends in the next period reads 20 ns, in either place")
    time = np.arange(0, 6 * PERIOD + 0.005e-9, 0.01e-9)
    for slow in (1, 4):
        values = trapezoid(time, 1.25e-9, 1.25e-9)
        begin = slow * PERIOD + 5e-9
        part = (time >= begin) & (time < begin + PERIOD / 2)
        values[part] = np.clip((time[part] - begin) / 25e-9, 0, 1)
        rise, fall = wave.edge_times(time, values, 0, PERIOD, 5)
        assert rise == pytest.approx(20e-9, rel=0.02)
        assert fall == pytest.approx(1e-9, rel=0.02)


def test_edge_that_never_completes_gets_its_window():
    print("edges: a rise that stops at 60 % and falls back 15 ns later is given those 15 ns at least")
    time = np.arange(0, 3 * PERIOD + 0.005e-9, 0.01e-9)
    values = trapezoid(time, 1.25e-9, 1.25e-9)
    part = (time >= PERIOD + 5e-9) & (time < PERIOD + 25e-9)
    values[part] = np.minimum(values[part], 0.6)
    values[(time >= PERIOD + 20e-9) & (time < PERIOD + 25e-9)] = 0.0
    rise, _ = wave.edge_times(time, values, 0, PERIOD, 3, top=np.ones_like(time))
    assert rise >= 14e-9
