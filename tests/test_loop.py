"""Tests of the loop mode."""

import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
from kelso import blocks, loop, measure  # noqa: E402
from kelso.measure import MeasureError  # noqa: E402
from kelso.spice import SimulationError  # noqa: E402

PERIOD = 12.5e-9


def damped_step(step, ratio, count=120):
    """Phase errors of a ringing step: starts at step, swings past zero by ratio of it at k = 4."""
    decay = np.log(1 / ratio) / 4
    k = np.arange(count)
    return step * np.exp(-decay * k) * np.cos(np.pi * k / 4)


@pytest.mark.parametrize("step", [0.15e-9, -0.2e-9])
def test_overshoot_of_a_known_response(step):
    errors = damped_step(step, 0.3)
    assert measure.overshoot(errors) == pytest.approx(30.0, rel=1e-6)


def test_overshoot_is_zero_for_a_plain_decay():
    errors = 0.15e-9 * np.exp(-np.arange(60) / 5.0)
    assert measure.overshoot(errors) == pytest.approx(0.0, abs=0.01)


def test_overshoot_measures_against_the_final_value():
    # settles at 20 ps with a 40 ps dip below it: 40 / (150 - 20) of the step
    errors = np.full(40, 20e-12)
    errors[0] = 150e-12
    errors[5] = -20e-12
    assert measure.overshoot(errors) == pytest.approx(100 * 40 / 130)


@pytest.mark.parametrize("errors", [[1e-10] * 5, [1e-10, np.nan] + [0.0] * 10, [0.0] * 20])
def test_overshoot_refuses_short_garbled_or_flat_input(errors):
    with pytest.raises(MeasureError):
        measure.overshoot(errors)


def clock_and_feedback(counts, clock_period=PERIOD / 30):
    """Clock edges and FB edges that hold the given count of clock edges between them."""
    fb = [2.5 * clock_period]
    for count in counts:
        fb.append(fb[-1] + count * clock_period)
    clock = np.arange(0, fb[-1] + 2 * clock_period, clock_period)
    return clock, np.array(fb)


def test_miscounted_cycles_of_a_clean_count():
    clock, fb = clock_and_feedback([30] * 10)
    assert measure.miscounted_cycles(clock, fb, 30) == 0
    assert measure.miscounted_cycles(clock, fb, 31) == 10


@pytest.mark.parametrize("counts", [[30, 30, 29, 30, 31, 30], [31, 30, 30, 30, 30, 29]])
def test_miscounted_cycles_finds_short_and_long_cycles(counts):
    clock, fb = clock_and_feedback(counts)
    assert measure.miscounted_cycles(clock, fb, 30) == 2


@pytest.mark.parametrize("offset", [2e-12, -2e-12, 0.5 * PERIOD / 30])
def test_miscounted_cycles_ignores_fb_edges_next_to_a_clock_edge(offset):
    # FB edges within picoseconds of a clock edge, scattered to either side of it
    period = PERIOD / 30
    clock = np.arange(0, 13 * PERIOD, period)
    scatter = np.array([1, -3, 2, -1, 3, -2, 0, 2, -3, 1]) * 1e-12
    fb = 2 * PERIOD + offset + PERIOD * np.arange(10) + scatter
    assert measure.miscounted_cycles(clock, fb, 30) == 0
    fb[5:] += period
    assert measure.miscounted_cycles(clock, fb, 30) == 1


def test_miscounted_cycles_refuses_missing_or_short_clock():
    clock, fb = clock_and_feedback([30] * 4)
    with pytest.raises(MeasureError):
        measure.miscounted_cycles(clock, fb[:1], 30)
    with pytest.raises(MeasureError):
        measure.miscounted_cycles(clock[: clock.size // 2], fb, 30)
    with pytest.raises(MeasureError):
        measure.miscounted_cycles(clock, fb[::-1], 30)


def test_correction_sign():
    # late FB, C1 rises: corrects
    assert measure.correction_sign(0.1e-9, 5e-3, 1e-3) == 1
    assert measure.correction_sign(0.1e-9, -5e-3, 1e-3) == -1
    # early FB, C1 falls: corrects
    assert measure.correction_sign(-0.1e-9, -5e-3, 1e-3) == 1
    assert measure.correction_sign(-0.1e-9, 5e-3, 1e-3) == -1


@pytest.mark.parametrize("step, change", [(0.1e-9, 0.2e-3), (0.0, 5e-3), (np.nan, 5e-3), (0.1e-9, np.nan)])
def test_correction_sign_refuses_no_change_or_garbled_input(step, change):
    with pytest.raises(MeasureError):
        measure.correction_sign(step, change, 1e-3)


def dipped_control(dips):
    """VCTRL at 0.6 V with one dip of the given depth in each reference cycle."""
    time = np.linspace(0, len(dips) * PERIOD, 400 * len(dips) + 1)
    values = np.full(time.size, 0.6)
    for index, depth in enumerate(dips):
        values -= depth * np.exp(-(((time - (index + 0.3) * PERIOD) / 0.3e-9) ** 2))
    edges = np.arange(len(dips) + 1) * PERIOD
    return time, values, edges


@pytest.mark.parametrize("dips", [[0.08, 0.02, 0.03], [0.02, 0.03, 0.08]])
def test_ripple_per_cycle_and_its_worst(dips):
    time, values, edges = dipped_control(dips)
    spans = measure.ripple(time, values, edges)
    assert spans == pytest.approx(dips, rel=1e-3)
    assert measure.worst(spans, max) == pytest.approx(0.08, rel=1e-3)


def test_ripple_refuses_edges_outside_or_garbled_waveform():
    time, values, edges = dipped_control([0.05, 0.05])
    with pytest.raises(MeasureError):
        measure.ripple(time, values, edges + PERIOD)
    with pytest.raises(MeasureError):
        measure.ripple(time, values, edges[:1])
    values[10] = np.nan
    with pytest.raises(MeasureError):
        measure.ripple(time, values, edges)


def phase_ok_wave(bad_cycles, cycles=10):
    time = np.linspace(0, cycles * PERIOD, 100 * cycles + 1)
    level = np.full(time.size, 1.2)
    for index in bad_cycles:
        level[(time > (index + 0.2) * PERIOD) & (time < (index + 1) * PERIOD)] = 0.0
    samples = (np.arange(cycles) + 1) * PERIOD - 0.3e-9
    return time, level, samples


@pytest.mark.parametrize("bad", [[], [2], [0, 9], [3, 4, 5]])
def test_phase_ok_misses_counts_cycles_read_not_ok(bad):
    time, level, samples = phase_ok_wave(bad)
    assert measure.phase_ok_misses(time, level, samples, 0.6) == len(bad)


def test_phase_ok_misses_refuses_samples_outside_or_missing():
    time, level, samples = phase_ok_wave([])
    with pytest.raises(MeasureError):
        measure.phase_ok_misses(time, level, samples + PERIOD, 0.6)
    with pytest.raises(MeasureError):
        measure.phase_ok_misses(time, level, [], 0.6)
    with pytest.raises(MeasureError):
        measure.phase_ok_misses(time[:-5], level, samples, 0.6)


def test_covers_refuses_a_waveform_that_stops_short():
    time = np.linspace(0, 1e-6, 100)
    measure.covers(time, 1e-6, 1e-9)
    with pytest.raises(MeasureError):
        measure.covers(time[:50], 1e-6, 1e-9)
    with pytest.raises(MeasureError):
        measure.covers([], 1e-6, 1e-9)


def model_arrays(text, name):
    body = text.split(f"{name}=[")[1].split("]")[0]
    return np.array([float(item) for item in body.split()])


@pytest.mark.parametrize("divide", [30, 31])
def test_fitted_models_carry_the_curve_over_n(divide):
    volts = [0.3, 0.45, 0.6, 0.75, 0.9]
    ghz = [2.35, 2.38, 2.40, 2.415, 2.425]
    text = loop.fitted_models(volts, ghz, divide, 1.2, -0.25, 0.9e-9)
    control = model_arrays(text, "cntl_array")
    frequency = model_arrays(text, "freq_array")
    assert control[0] == pytest.approx(0.3) and control[-1] == pytest.approx(0.9)
    assert np.all(np.diff(frequency) > 0)
    assert np.interp(0.6, control, frequency) == pytest.approx(2.40e9 / divide, rel=1e-6)
    assert np.interp(0.3, control, frequency) == pytest.approx(2.35e9 / divide, rel=1e-9)
    # a start phase of -0.25 cycle is 270 degrees
    assert "init_phase=270.000000" in text
    assert "rise_delay=9.00000e-10" in text and "fall_delay=9.00000e-10" in text
    assert "out_high=1.2" in text


def test_lead_figures_are_read_from_the_cycles_log():
    found = dict(loop.LEAD.findall("lead.first_compared_ns = 3.0125e-08\nlead.stop_ns = 1.6e-07\nx = 1\n"))
    assert float(found["first_compared_ns"]) == pytest.approx(30.125e-9)
    assert "x" not in found


@pytest.mark.parametrize("delay", [70e-12, 140e-12])
def test_buffer_delay_is_the_median_input_to_output_delay(delay):
    inputs = np.arange(10) * PERIOD
    scatter = np.array([1, -2, 0, 2, -1, 1, 0, -1, 2, -2]) * 1e-12
    assert measure.buffer_delay(inputs, inputs + delay + scatter) == pytest.approx(delay, abs=0.6e-12)


def test_buffer_delay_refuses_missing_edges():
    with pytest.raises(MeasureError):
        measure.buffer_delay([], [1e-9])
    with pytest.raises(MeasureError):
        measure.buffer_delay([5e-9], [1e-9])


@pytest.mark.parametrize("model, reference, expected", [(12.0, 10.0, 20.0), (8.0, 10.0, 20.0), (10.0, 8.0, 25.0)])
def test_relative_error(model, reference, expected):
    assert measure.relative_error_pct(model, reference) == pytest.approx(expected)


def test_relative_error_refuses_zero_or_garbled_reference():
    with pytest.raises(MeasureError):
        measure.relative_error_pct(1.0, 0.0)
    with pytest.raises(MeasureError):
        measure.relative_error_pct(np.nan, 1.0)


def square(time, first, period, high, vdd=1.2, edge=50e-12):
    """Clock of the given period whose rising edges cross vdd/2 at first + k period."""
    phase = np.mod(time - first + edge / 2, period)
    return vdd * np.clip(np.minimum(phase / edge, (high + edge - phase) / edge), 0, 1)


def cycles_waves(late, divide=30, c1_slope=2e5, count=10, tail=PERIOD / 2):
    """Ten cycles with FB late by `late` at the first compared edge, closing 10% a cycle, and
    the run stopping `tail` after the last compared edge."""
    first = 20e-9
    stop = first + count * PERIOD + tail
    time = np.append(np.arange(0, stop, 2e-12), stop)
    ref_edges = first - late + PERIOD * np.arange(-1, count + 2)
    errors = late * 0.9 ** np.arange(-1, count + 2)
    fb_edges = ref_edges + errors
    ref = square(time, ref_edges[0], PERIOD, PERIOD / 2)
    fb = np.zeros_like(time)
    clock = np.zeros_like(time)
    for start, end in zip(fb_edges[:-1], fb_edges[1:]):
        inside = (time >= start - 25e-12) & (time < end - 25e-12)
        fb[inside] = square(time[inside], start, end - start, (end - start) / 2)
        clock[inside] = square(time[inside], start - 0.1e-9, (end - start) / divide, (end - start) / divide / 2)
    vc1 = 0.6 + c1_slope * np.clip(time - first, 0, None)
    vctrl = vc1 + 0.05 * np.exp(-np.mod(time - first, PERIOD) / 1e-9)
    waves = {"time": time, "v(ref)": ref, "v(fb)": fb, "v(xpll.divclk)": clock, "v(xpll.vc1)": vc1,
             "v(vctrl)": vctrl, "i(vsupply)": np.full(time.size, -7e-3)}
    return waves, {"first_compared_s": first, "stop_s": stop}


def test_cycles_figures_of_a_correcting_loop():
    waves, lead = cycles_waves(0.1e-9)
    figures = loop.cycles_figures(waves, lead, 30, 1.2, 10)
    assert figures["step"] == pytest.approx(0.1e-9, abs=1e-12)
    assert figures["miscounted"] == 0
    assert figures["sign"] == 1
    assert figures["power"] == pytest.approx(7e-3 * 1.2)
    assert figures["ripple"] == pytest.approx(0.05, rel=0.05)
    assert figures["static_phase"] == pytest.approx(np.mean(0.1e-9 * 0.9 ** np.arange(6, 11)), rel=0.02)


def test_cycles_figures_need_only_1_5_ns_after_the_last_compared_edge():
    full = loop.cycles_figures(*cycles_waves(0.1e-9), 30, 1.2, 10)
    waves, lead = cycles_waves(0.1e-9, tail=1.5e-9)
    short = loop.cycles_figures(waves, lead, 30, 1.2, 10)
    for name in ("step", "miscounted", "sign", "power", "static_phase", "ripple"):
        assert short[name] == pytest.approx(full[name], rel=1e-6), name


def test_cycles_figures_refuse_a_run_that_ends_before_the_last_compared_edge():
    waves, lead = cycles_waves(0.1e-9, tail=-0.2e-9)
    with pytest.raises(SimulationError):
        loop.cycles_figures(waves, lead, 30, 1.2, 10)


def test_cycles_figures_catch_a_wrong_count_and_a_wrong_sign():
    waves, lead = cycles_waves(0.1e-9, c1_slope=-2e5)
    assert loop.cycles_figures(waves, lead, 30, 1.2, 10)["sign"] == -1
    waves, lead = cycles_waves(0.1e-9, divide=31)
    assert loop.cycles_figures(waves, lead, 30, 1.2, 10)["miscounted"] == 10


@pytest.mark.parametrize("late", [0.3e-9, -0.1e-9])
def test_cycles_figures_refuse_a_misplaced_reference(late):
    waves, lead = cycles_waves(late)
    with pytest.raises(SimulationError):
        loop.cycles_figures(waves, lead, 30, 1.2, 10)


def test_cycles_figures_refuse_a_run_that_stopped_short():
    waves, lead = cycles_waves(0.1e-9)
    short = {name: values[: values.size // 2] for name, values in waves.items()}
    with pytest.raises(MeasureError):
        loop.cycles_figures(short, lead, 30, 1.2, 10)


class FakeOscillator:
    """Oscillator runs answered from a linear bank: 2.64 GHz at code 0, 15 MHz a code, 100 MHz/V."""

    def __init__(self):
        self.runs = []

    def frequency(self, code, vctrl):
        self.runs.append((code, round(vctrl, 6)))
        return 2.64 - 0.015 * code + 0.1 * (vctrl - 0.6)

    def table(self, points):
        return {point: self.frequency(*point) for point in points}


class FakeEnvironment:
    vdd = 1.2


@pytest.mark.parametrize("target, code", [(2.40, 16), (2.48, 11)])
def test_lock_point_finds_the_code_and_voltage(target, code):
    oscillator = FakeOscillator()
    found, vctrl, volts, frequencies = blocks.lock_point(FakeEnvironment(), oscillator, target)
    expected = 0.6 + (target - (2.64 - 0.015 * found)) / 0.1
    assert found == code
    assert vctrl == pytest.approx(expected, abs=1e-6)
    assert len(volts) == 5 and volts[0] == pytest.approx(0.3) and volts[-1] == pytest.approx(0.9)
    # VHOLD of the chosen code is measured once
    assert oscillator.runs.count((found, 0.6)) == 1


def test_lock_point_refuses_a_target_outside_the_bank():
    with pytest.raises(SimulationError):
        blocks.lock_point(FakeEnvironment(), FakeOscillator(), 3.0)


def settle_waves(step, count=120, miss_cycles=()):
    """A settling run whose error falls by a fifth a cycle from step, with buffers of 70 and 80 ps."""
    first = 27e-9
    ref_edges = first + PERIOD * np.arange(-2, count)
    errors = step * 0.8 ** np.clip(np.arange(-2, count), 0, None)
    time = np.arange(0, ref_edges[-1] + PERIOD, 2e-12)
    ref_source = np.zeros_like(time)
    fb_source = np.zeros_like(time)
    for start, late in zip(ref_edges, errors):
        window = (time >= start - 1e-9) & (time < start + PERIOD - 1e-9)
        ref_source[window] = square(time[window], start, PERIOD, PERIOD / 2)
        fb_source[window] = square(time[window], start + late - 10e-12, PERIOD, PERIOD / 2)
    ok = np.full(time.size, 1.2)
    for index in miss_cycles:
        ok[(time > ref_edges[-index - 1] + 2e-9) & (time < ref_edges[-index - 1] + PERIOD)] = 0.0
    waves = {"time": time, "v(ref_source)": ref_source, "v(ref)": np.interp(time - 70e-12, time, ref_source),
             "v(xoscillator.raw_source)": fb_source, "v(fb)": np.interp(time - 80e-12, time, fb_source),
             "v(vctrl)": 0.6 + 0.1 * np.exp(-np.clip(time - first, 0, None) / 50e-9) * (time > first),
             "v(vc1)": np.full(time.size, 0.6), "v(phase_ok)": ok}
    return waves, first, time[-1] - 1e-9


def test_settle_figures_of_a_known_decay():
    waves, first, stop = settle_waves(0.15e-9)
    figures = loop.settle_figures(waves, 0.6, 1.2, first, stop, 40)
    assert figures["step"] == pytest.approx(0.15e-9, abs=0.2e-12)
    # 0.15 ns * 0.8^k falls under 2% of the step after k = 18
    assert figures["settling"] == pytest.approx(18 * PERIOD, abs=1e-12)
    assert figures["final_phase"] == pytest.approx(0.0, abs=0.2e-12)
    assert figures["excursion"] == pytest.approx(0.1, rel=1e-3)
    assert figures["misses"] == 0
    assert figures["lock_ppm"] < 0.1
    assert figures["overshoot"] == pytest.approx(0.0, abs=0.1)


def test_settle_figures_count_phase_ok_misses():
    waves, first, stop = settle_waves(0.15e-9, miss_cycles=(1, 7, 30))
    assert loop.settle_figures(waves, 0.6, 1.2, first, stop, 40)["misses"] == 3


@pytest.mark.parametrize("step", [0.05e-9, 0.4e-9, -0.15e-9])
def test_settle_figures_refuse_a_step_out_of_range(step):
    waves, first, stop = settle_waves(step)
    with pytest.raises(SimulationError):
        loop.settle_figures(waves, 0.6, 1.2, first, stop, 40)


def test_settle_figures_refuse_a_run_that_stopped_short():
    waves, first, stop = settle_waves(0.15e-9)
    with pytest.raises(MeasureError):
        loop.settle_figures(waves, 0.6, 1.2, first, stop + 5e-9, 40)


def test_paused_log_accepts_a_transient_operating_point():
    log = ("Warning: True gmin stepping failed\nNote: Starting source stepping\nWarning: source stepping failed\n"
           "Note: Transient op started\nNote: Transient op finished successfully\n"
           "12: condition met: stop  when time > 2.2e-08\ndoAnalyses: pause requested\n")
    assert loop.log_errors(log) == []


def test_paused_log_reports_a_failed_operating_point():
    log = "Warning: source stepping failed\nWarning: Transient op failed\nError: no convergence\n"
    assert loop.log_errors(log) == ["Warning: Transient op failed", "Error: no convergence"]


@pytest.mark.parametrize("line", ["Transient solution failed -", "Error: Transient op failed, timestep too small",
                                  "Error: The operating point could not be simulated successfully."])
def test_failed_operating_point_is_retried(line):
    assert loop.OPERATING_POINT.search(f"loop_cycles.sp in x failed: {line}")


def test_other_failures_are_not_retried():
    assert not loop.OPERATING_POINT.search("loop_cycles.sp in x failed: exit -11")


def test_operating_point_by_transient_is_retried(tmp_path, monkeypatch):
    log = "Warning: source stepping failed\nNote: Transient op started\nNote: Transient op finished successfully\n"

    class Finished:
        returncode = 0
        stdout = log
        stderr = ""

    monkeypatch.setattr(loop, "prepare", lambda env, folder, deck, params: tmp_path)
    monkeypatch.setattr(loop.subprocess, "run", lambda *args, **kwargs: Finished())
    with pytest.raises(loop.SimulationError) as failure:
        loop.run_paused(None, tmp_path, "loop_cycles.sp", {})
    assert loop.OPERATING_POINT.search(str(failure.value))
