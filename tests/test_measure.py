"""Tests of the bench measurements."""

import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
from kelso import measure  # noqa: E402
from kelso.measure import MeasureError  # noqa: E402


def square(period, duration, delay=0.0, points_per_period=400, low=0.0, high=1.2):
    time = np.arange(0.0, duration, period / points_per_period)
    phase = ((time - delay) / period) % 1.0
    return time, np.where(phase < 0.5, high, low)


def sine(frequency, duration, points_per_period=64):
    time = np.arange(0.0, duration, 1.0 / frequency / points_per_period)
    return time, 0.6 + 0.4 * np.sin(2 * np.pi * frequency * time)


def test_rising_crossings_of_a_ramp_are_exact():
    time = np.array([0.0, 1.0, 2.0, 3.0])
    values = np.array([0.0, 1.0, 0.0, 1.0])
    assert measure.crossings(time, values, 0.25) == pytest.approx([0.25, 2.25])
    assert measure.crossings(time, values, 0.25, "fall") == pytest.approx([1.75])


def test_rise_and_fall_are_not_swapped():
    time, values = square(10.0, 40.0, delay=0.0)
    rises = measure.crossings(time, values, 0.6, "rise")
    falls = measure.crossings(time, values, 0.6, "fall")
    assert rises[0] == pytest.approx(10.0, abs=0.05)
    assert falls[0] == pytest.approx(5.0, abs=0.05)


def test_frequency_of_a_sine():
    time, values = sine(2.4e9, 10e-9)
    edges = measure.crossings(time, values, 0.6)
    assert measure.frequency(edges) == pytest.approx(2.4e9, rel=1e-5)
    assert measure.frequency(edges, cycles=10) == pytest.approx(2.4e9, rel=1e-5)


def test_frequency_needs_enough_edges():
    with pytest.raises(MeasureError):
        measure.frequency([1.0])
    with pytest.raises(MeasureError):
        measure.frequency([1.0, 2.0, 3.0], cycles=5)


def test_phase_error_sign_follows_a_late_feedback():
    ref = np.arange(10) * 12.5e-9
    late = ref + 0.2e-9
    early = ref - 0.3e-9
    _, errors = measure.phase_errors(ref, late)
    assert errors == pytest.approx(np.full(errors.size, 0.2e-9))
    _, errors = measure.phase_errors(ref, early)
    assert errors == pytest.approx(np.full(errors.size, -0.3e-9))


def test_lock_ppm_of_a_known_offset():
    period = 12.5e-9 * (1 + 25e-6)
    fb = np.arange(60) * period
    assert measure.lock_ppm(fb, 12.5e-9, 40) == pytest.approx(25.0, rel=1e-3)
    slow = np.arange(60) * 12.5e-9 * (1 - 8e-6)
    assert measure.lock_ppm(slow, 12.5e-9, 40) == pytest.approx(8.0, rel=1e-3)


def test_lock_ppm_uses_the_last_cycles_only():
    early = np.arange(20) * 13e-9
    late = early[-1] + np.arange(1, 45) * 12.5e-9
    assert measure.lock_ppm(np.concatenate([early, late]), 12.5e-9, 40) == pytest.approx(0.0, abs=1e-6)


def test_settling_time_of_a_decay():
    times = np.arange(200) * 12.5e-9
    errors = 0.2e-9 * np.exp(-times / 100e-9)
    settled = measure.settling_time(times, errors, 0.0, 0.02 * 0.2e-9)
    assert settled == pytest.approx(100e-9 * np.log(50), abs=12.5e-9)


def test_settling_time_refuses_a_ringing_end():
    times = np.arange(100) * 1.0
    errors = np.where(np.arange(100) % 2 == 0, 1.0, -1.0)
    with pytest.raises(MeasureError):
        measure.settling_time(times, errors, 0.0, 0.1)


def test_mean_power_of_a_constant_draw():
    time = np.linspace(0.0, 1e-6, 101)
    current = np.full(time.size, -10e-3)
    assert measure.mean_power(time, current, 1.2, 0.2e-6, 0.8e-6) == pytest.approx(12e-3)


def test_mean_power_refuses_a_reversed_source():
    time = np.linspace(0.0, 1e-6, 101)
    with pytest.raises(MeasureError):
        measure.mean_power(time, np.full(time.size, 5e-3), 1.2, 0.0, 1e-6)


def test_mean_power_refuses_a_window_outside_the_run():
    time = np.linspace(0.0, 1e-6, 101)
    with pytest.raises(MeasureError):
        measure.mean_power(time, np.full(time.size, -1e-3), 1.2, 0.5e-6, 2e-6)


@pytest.mark.parametrize("values", [[3.0, 1.0, 2.0], [1.0, 3.0, 2.0], [2.0, 1.0, 3.0]])
def test_worst_picks_by_key_in_any_order(values):
    assert measure.worst(values, max) == 3.0
    assert measure.worst(values, min) == 1.0


def test_worst_refuses_empty_and_nan():
    with pytest.raises(MeasureError):
        measure.worst([], max)
    with pytest.raises(MeasureError):
        measure.worst([1.0, float("nan")], max)


@pytest.mark.parametrize("time, values", [
    ([0.0], [1.0]),
    ([0.0, 1.0, 1.0], [0.0, 1.0, 0.0]),
    ([0.0, 1.0], [0.0, float("nan")]),
    ([0.0, 1.0, 2.0], [0.0, 1.0]),
])
def test_garbled_waveforms_fail(time, values):
    with pytest.raises(MeasureError):
        measure.crossings(time, values, 0.5)


def test_unknown_edge_fails():
    with pytest.raises(MeasureError):
        measure.crossings([0.0, 1.0], [0.0, 1.0], 0.5, "both")


def test_lock_ppm_is_not_ruled_by_one_late_end_edge():
    fb = np.arange(41) * 12.5e-9
    fb[-1] += 2e-12
    # end points alone would read 4 ppm; the fit spreads the one edge over the window
    assert measure.lock_ppm(fb, 12.5e-9, 40) < 1.5


def test_lock_ppm_refuses_too_few_edges():
    with pytest.raises(MeasureError):
        measure.lock_ppm(np.arange(10) * 12.5e-9, 12.5e-9, 40)


# PHASE_OK window

def window_waves(errors, ok_if, period=12.5e-9, step=5e-12):
    """REF, FB and PHASE_OK for cycles with the given FB - REF errors; PHASE_OK reads ok_if(error)
    from 3 ns after each REF edge to the next one."""
    time = np.arange(0.0, (len(errors) + 1) * period, step)
    ref = np.zeros(time.size)
    fb = np.zeros(time.size)
    phase_ok = np.zeros(time.size)
    for k, error in enumerate(errors):
        start = (k + 0.5) * period
        ref[(time >= start) & (time < start + period / 2)] = 1.2
        fb[(time >= start + error) & (time < start + error + period / 2)] = 1.2
        phase_ok[(time >= start + 3e-9) & (time < start + period + 3e-9)] = 1.2 if ok_if(error) else 0.0
    return time, ref, fb, phase_ok


def test_phase_ok_cycles_read_each_error_and_its_verdict():
    errors = [0.2e-9, 0.4e-9, 0.6e-9, -0.7e-9, -0.3e-9]
    time, ref, fb, phase_ok = window_waves(errors, lambda e: -0.5e-9 <= e <= 0.5e-9)
    read, ok = measure.phase_ok_cycles(time, ref, fb, phase_ok, 0.6, 10e-9)
    assert read == pytest.approx(errors, abs=6e-12)
    assert list(ok) == [True, True, False, False, True]


def test_phase_ok_cycles_refuse_a_garbled_reading():
    time, ref, fb, phase_ok = window_waves([0.1e-9, 0.2e-9], lambda e: True)
    with pytest.raises(MeasureError):
        measure.phase_ok_cycles(time, ref, fb, phase_ok[:-3], 0.6, 10e-9)
    with pytest.raises(MeasureError):
        measure.phase_ok_cycles(time, ref, fb, phase_ok, 0.6, 40e-9)


@pytest.mark.parametrize("sign", [1, -1])
def test_window_end_is_the_outermost_ok_and_the_next_error(sign):
    errors = sign * np.array([0.1, 0.2, 0.3, 0.4, 0.5]) * 1e-9
    assert measure.window_end(errors, [True, True, True, False, False]) == pytest.approx(
        (sign * 0.3e-9, sign * 0.4e-9))
    # a late ok past a failing step widens the end
    assert measure.window_end(errors, [True, True, False, True, False]) == pytest.approx(
        (sign * 0.4e-9, sign * 0.5e-9))


def test_window_end_refuses_an_unbounded_or_garbled_sweep():
    errors = np.array([0.1, 0.2, 0.3]) * 1e-9
    with pytest.raises(MeasureError, match="still reads ok"):
        measure.window_end(errors, [True, True, True])
    with pytest.raises(MeasureError, match="not ok"):
        measure.window_end(errors, [False, False, False])
    with pytest.raises(MeasureError, match="one way"):
        measure.window_end(np.array([0.1, 0.3, 0.2]) * 1e-9, [True, True, False])
    with pytest.raises(MeasureError):
        measure.window_end(errors, [True, False])
    with pytest.raises(MeasureError):
        measure.window_end([0.1e-9, np.nan], [True, False])
