# Waveform measurement tests

import math
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "tb"))
import waveform as wf  # noqa: E402

CASES = Path(__file__).resolve().parent / "cases"
VDD = 1.8


def square(t, frequency, duty, low=0.0, high=VDD, delay=0.0):
    phase = np.mod((t - delay) * frequency, 1.0)
    return np.where(phase < duty, high, low)


# reading ngspice tables

def test_reads_table():
    data = wf.read_table(CASES / "table_good.txt")
    assert list(data) == ["time", "v(a)", "v(b)"]
    assert data["v(b)"][2] == pytest.approx(3.0)


@pytest.mark.parametrize("name", ["table_garbled.txt", "table_ragged.txt", "table_headless.txt", "missing.txt"])
def test_bad_table_fails(name):
    with pytest.raises(wf.WaveformError):
        wf.read_table(CASES / name)


# crossings and frequency

def test_crossing_edges_are_not_swapped():
    t = np.linspace(0, 1e-6, 1001)
    v = square(t, 2e6, 0.25, delay=0.1e-6)
    rise = wf.first_crossing(t, v, VDD / 2, "rise")
    fall = wf.first_crossing(t, v, VDD / 2, "fall")
    assert rise == pytest.approx(0.1e-6, abs=2e-9)
    assert fall == pytest.approx(0.225e-6, abs=2e-9)


def test_frequency_of_sine():
    t = np.linspace(0, 40e-6, 40001)
    v = 0.2 * np.sin(2 * math.pi * 1.0036e6 * t + 0.3)
    assert wf.frequency(t, v, 20e-6, 40e-6) == pytest.approx(1.0036e6, rel=1e-4)


def test_frequency_needs_crossings():
    t = np.linspace(0, 1e-6, 101)
    with pytest.raises(wf.WaveformError):
        wf.frequency(t, np.ones_like(t), 0, 1e-6)


# duty cycle

@pytest.mark.parametrize("duty", [0.3, 0.7])
def test_duty_cycle(duty):
    t = np.linspace(0, 30e-6, 300001)
    v = square(t, 1e6, duty, delay=0.05e-6)
    assert wf.duty_cycle(t, v, VDD / 2, 20) == pytest.approx(duty, abs=1e-3)


def test_duty_cycle_needs_periods():
    t = np.linspace(0, 5e-6, 5001)
    with pytest.raises(wf.WaveformError):
        wf.duty_cycle(t, square(t, 1e6, 0.5), VDD / 2, 20)


# held trip

def pulses(t, edges):
    """Logic waveform high between each pair of edge times."""
    v = np.zeros_like(t)
    for rise, fall in edges:
        v = np.where((t >= rise) & (t < fall), VDD, v)
    return v


def test_held_rise_skips_glitch():
    t = np.linspace(0, 60e-6, 60001)
    v = pulses(t, [(0.3e-6, 0.7e-6), (23.6e-6, 60e-6)])
    assert wf.first_held_rise(t, v, VDD / 2, 5e-6) == pytest.approx(23.6e-6, abs=2e-9)


@pytest.mark.parametrize("first, second", [(3e-6, 6e-6), (6e-6, 3e-6)])
def test_held_rise_takes_first_long_enough(first, second):
    t = np.linspace(0, 60e-6, 60001)
    v = pulses(t, [(10e-6, 10e-6 + first), (30e-6, 30e-6 + second)])
    expected = 10e-6 if first >= 5e-6 else 30e-6
    assert wf.first_held_rise(t, v, VDD / 2, 5e-6) == pytest.approx(expected, abs=2e-9)


def test_held_rise_ignores_a_fall():
    t = np.linspace(0, 60e-6, 60001)
    v = VDD - pulses(t, [(10e-6, 60e-6)])
    assert wf.first_held_rise(t, v, VDD / 2, 5e-6) is None


def test_held_rise_too_near_the_end():
    t = np.linspace(0, 60e-6, 60001)
    v = pulses(t, [(57e-6, 60e-6)])
    assert wf.first_held_rise(t, v, VDD / 2, 5e-6) is None


# swing peaks

@pytest.mark.parametrize("first, second", [(0.2, 0.3), (0.3, 0.2)])
def test_half_cycle_peaks_keep_both_sides(first, second):
    t = np.linspace(0, 20e-6, 200001)
    s = np.sin(2 * math.pi * 1e6 * t)
    v = np.where(s > 0, first * s, second * s)
    peaks = wf.half_cycle_peaks(t, v, start=2e-6, stop=18e-6)
    assert peaks.max() == pytest.approx(0.3, rel=1e-3)
    assert peaks.min() == pytest.approx(0.2, rel=1e-3)


# mean current

def test_mean_over_whole_periods():
    t = np.linspace(0, 30e-6, 30001)
    i = 30e-6 + 10e-6 * np.sin(2 * math.pi * 1e6 * t)
    assert wf.mean_over_periods(t, i, 1e-6, 30e-6, 20.5e-6) == pytest.approx(30e-6, rel=1e-4)


def test_mean_window_outside_fails():
    t = np.linspace(0, 10e-6, 1001)
    with pytest.raises(wf.WaveformError):
        wf.mean_over_periods(t, np.ones_like(t), 1e-6, 10e-6, 20e-6)


# clock settling

def test_settle_time_after_bad_start():
    t = np.linspace(0, 40e-6, 400001)
    v = square(t, 1e6, 0.5, delay=0.2e-6)
    v = np.where(t < 10e-6, square(t, 1.5e6, 0.5, delay=0.2e-6), v)
    settled = wf.settle_time(t, v, 1e-6, VDD)
    assert 10e-6 < settled < 11.5e-6


def test_settle_time_small_swing_counts_as_bad():
    t = np.linspace(0, 40e-6, 400001)
    v = square(t, 1e6, 0.5, delay=0.2e-6)
    v = np.where((t > 20e-6) & (t < 25e-6), square(t, 1e6, 0.5, low=0.6, high=1.2, delay=0.2e-6), v)
    settled = wf.settle_time(t, v, 1e-6, VDD)
    assert settled == pytest.approx(25.2e-6, abs=2e-8)


def test_clock_that_stops_never_settles():
    t = np.linspace(0, 40e-6, 400001)
    v = np.where(t < 30e-6, square(t, 1e6, 0.5, delay=0.2e-6), 0.0)
    assert wf.settle_time(t, v, 1e-6, VDD) is None


def schedule(steps, stop, dt=0.1e-6):
    """A code word held in steps of (start time, code)."""
    t = np.arange(0, stop, dt)
    code = np.zeros(len(t), dtype=int)
    for start, value in steps:
        code[t >= start - 1e-12] = value
    return t, code


def test_trials_found_in_order():
    t, code = schedule([(0, 63), (10e-6, 32), (20e-6, 63), (24e-6, 48), (34e-6, 63), (38e-6, 50)], 60e-6)
    found = wf.trials(t, code)
    assert [value for _, _, value in found] == [32, 48]
    assert found[0][0] == pytest.approx(10e-6) and found[0][1] == pytest.approx(20e-6)
    assert found[1][0] == pytest.approx(24e-6) and found[1][1] == pytest.approx(34e-6)


def test_trial_with_a_changing_code_fails():
    t, code = schedule([(0, 63), (10e-6, 32), (15e-6, 33), (20e-6, 63)], 30e-6)
    with pytest.raises(wf.WaveformError):
        wf.trials(t, code)


def test_code_word_weights_bits():
    t = np.linspace(0, 1e-6, 5)
    data = {"time": t}
    for bit in range(6):
        data[f"v(code{bit})"] = np.full(len(t), 1.8 if bit in (1, 4) else 0.0)
    assert np.all(wf.code_word(data, 1.8) == 18)


def test_code_word_needs_every_bit():
    data = {"time": np.linspace(0, 1e-6, 5), "v(code0)": np.zeros(5)}
    with pytest.raises(wf.WaveformError):
        wf.code_word(data, 1.8)


# tail gate lag in the trials' sampling windows

def gate_case(first, second):
    t = np.linspace(0, 60e-6, 6001)
    reference = np.full_like(t, 0.74)
    gates = [reference.copy() for _ in range(6)]
    # trial 1 (code 16, 10 to 30 us) settles to a lag of FIRST, trial 2 (code 3, 32 to 52 us) to SECOND on bit 1
    gates[4] = np.where((t > 10e-6) & (t < 30e-6), 0.74 + first * (1 + np.exp(-(t - 10e-6) / 2e-6)), 0.74)
    gates[1] = np.where((t > 32e-6) & (t < 52e-6), 0.74 + second, 0.74)
    return t, gates, reference, [(10e-6, 30e-6, 16), (32e-6, 52e-6, 3)]


@pytest.mark.parametrize("first, second", [(0.002, -0.0005), (0.0005, -0.002)])
def test_gate_lag_takes_worst_trial(first, second):
    t, gates, reference, found = gate_case(first, second)
    lag, code, bit = wf.gate_lag(t, gates, reference, found, 8e-6)
    if abs(first) > abs(second):
        assert (code, bit) == (16, 4)
        # the exponential has fallen to 1.8e-3 of its start at 22 us
        assert lag == pytest.approx(first * (1 + math.exp(-6)), rel=1e-3)
    else:
        assert (code, bit, lag) == (3, 1, pytest.approx(second))


def test_gate_lag_ignores_segments_that_are_off():
    t, gates, reference, found = gate_case(0.0005, 0.0)
    gates[0] = gates[0] + 0.1
    lag, code, bit = wf.gate_lag(t, gates, reference, found[:1], 8e-6)
    assert (code, bit) == (16, 4)


def test_gate_lag_keeps_the_sign():
    t, gates, reference, found = gate_case(-0.003, 0.0)
    assert wf.gate_lag(t, gates, reference, found, 8e-6)[0] < -0.003


def test_gate_lag_needs_a_trial_and_a_whole_window():
    t, gates, reference, found = gate_case(0.001, 0.0)
    with pytest.raises(wf.WaveformError):
        wf.gate_lag(t, gates, reference, [], 8e-6)
    with pytest.raises(wf.WaveformError):
        wf.gate_lag(t, gates, reference, [(50e-6, 70e-6, 16)], 8e-6)
    with pytest.raises(wf.WaveformError):
        wf.gate_lag(t, gates, reference, [(10e-6, 30e-6, 64)], 8e-6)


def test_gate_lag_stops_short_of_the_trial_end():
    t, gates, reference, found = gate_case(0.0005, 0.0)
    gates[4] = np.where((t > 29.9e-6) & (t < 30e-6), 0.745, gates[4])
    assert wf.gate_lag(t, gates, reference, found[:1], 8e-6)[0] == pytest.approx(0.005)
    lag = wf.gate_lag(t, gates, reference, found[:1], 8e-6, 2e-6)[0]
    # the window now runs from 20 to 28 us, and the settling lag is largest at its start
    assert lag == pytest.approx(0.0005 * (1 + math.exp(-5)), rel=1e-3)
    with pytest.raises(wf.WaveformError):
        wf.gate_lag(t, gates, reference, found[:1], 8e-6, 15e-6)
