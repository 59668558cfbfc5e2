"""Tests of the crossings bench's measurements: band margins, the worst of the crossings, the
CLKOUT duty cycle and the refusal of missing or garbled inputs."""

import math
import sys
from pathlib import Path
from types import SimpleNamespace

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
import deck  # noqa: E402
from kelso import crossings, measure, spice  # noqa: E402
from kelso.measure import MeasureError  # noqa: E402
from kelso.spice import SimulationError  # noqa: E402

# codes 0, 1, 30 and 31 at VHOLD: code 0 is 30 MHz above 2.48 GHz with a 12 MHz step, code 31 is
# 16 MHz below 2.40 GHz with an 8 MHz step
KNOWN = {0: 2.510, 1: 2.498, 30: 2.392, 31: 2.384}


# band margins

def test_band_margins_from_known_frequencies():
    margins = crossings.band_margins(KNOWN)
    assert margins[0] == pytest.approx(2.5)
    assert margins[31] == pytest.approx(2.0)


def test_band_margins_keep_each_end_with_its_own_channel_and_step():
    # an end moved toward its channel lowers its own margin only, and an end past it goes negative
    margins = crossings.band_margins({**KNOWN, 0: 2.470, 1: 2.460})
    assert margins[0] == pytest.approx(-1.0)
    assert margins[31] == pytest.approx(2.0)
    margins = crossings.band_margins({**KNOWN, 30: 2.412, 31: 2.404})
    assert margins[31] == pytest.approx(-0.5)
    assert margins[0] == pytest.approx(2.5)


def test_band_margins_take_the_ends_from_the_settled_runs():
    # the steps come from the short runs, the distances from the settled ends
    margins = crossings.band_margins(KNOWN, {0: 2.504, 31: 2.388})
    assert margins[0] == pytest.approx(2.0)
    assert margins[31] == pytest.approx(1.5)


@pytest.mark.parametrize("frequencies", [
    {0: 2.510, 1: 2.498, 30: 2.392},                  # code 31 missing
    {**KNOWN, 1: math.nan},                            # not a number
    {**KNOWN, 30: -2.392},                             # negative
    {**KNOWN, 0: 2.490, 1: 2.498},                     # code 1 above code 0
    {**KNOWN, 30: 2.384},                              # no step at the bottom
])
def test_band_margins_refuse_missing_or_garbled_frequencies(frequencies):
    with pytest.raises(MeasureError):
        crossings.band_margins(frequencies)


@pytest.mark.parametrize("ends", [{0: 2.504}, {0: 2.504, 31: math.inf}, {0: "2.504", 31: None}])
def test_band_margins_refuse_missing_or_garbled_ends(ends):
    with pytest.raises((MeasureError, TypeError)):
        crossings.band_margins(KNOWN, ends)


# margins to the fractional band

def test_frac_band_margins_from_known_frequencies():
    # code 0 is 20 MHz above 2.49 GHz, code 31 is 6 MHz below 2.39 GHz
    margins = crossings.frac_band_margins(KNOWN)
    assert margins[0] == pytest.approx(20 / 12)
    assert margins[31] == pytest.approx(0.75)


def test_frac_band_margins_take_the_ends_from_the_settled_runs():
    margins = crossings.frac_band_margins(KNOWN, {0: 2.494, 31: 2.394})
    assert margins[0] == pytest.approx(1 / 3)
    assert margins[31] == pytest.approx(-0.5)


@pytest.mark.parametrize("frequencies, ends", [
    ({0: 2.510, 1: 2.498, 31: 2.384}, None),           # code 30 missing
    ({**KNOWN, 0: math.nan}, None),                    # not a number
    ({**KNOWN, 30: 2.380}, None),                      # code 30 below code 31
    (KNOWN, {31: 2.388}),                              # settled code 0 missing
    (KNOWN, {0: 0.0, 31: 2.388}),                      # zero
])
def test_frac_band_margins_refuse_missing_or_garbled_input(frequencies, ends):
    with pytest.raises(MeasureError):
        crossings.frac_band_margins(frequencies, ends)


# the worst over the crossings

@pytest.mark.parametrize("values, expected", [
    ({"slow_cold": 5.2, "slow_bcs": 2.0}, ("slow_bcs", 2.0)),
    ({"slow_bcs": 2.0, "slow_cold": 5.2}, ("slow_bcs", 2.0)),
])
def test_worst_margin_or_amplitude_is_the_least_in_either_order(values, expected):
    assert crossings.worst_place(values, crossings.least) == expected


def test_worst_margin_names_its_crossing_and_end():
    margins = {("fast_wcs", 0): 1.9, ("fast_wcs", 31): 27.5, ("slow_bcs", 0): 20.5, ("slow_bcs", 31): 2.0}
    assert crossings.worst_place(margins, crossings.least) == (("fast_wcs", 0), 1.9)
    margins = dict(reversed(list(margins.items())))
    assert crossings.worst_place(margins, crossings.least) == (("fast_wcs", 0), 1.9)


@pytest.mark.parametrize("margins, expected", [
    ({"fast_wcs": {0: 0.8, 31: 3.1}, "slow_bcs": {0: 2.6, 31: 0.6}}, (("slow_bcs", 31), 0.6)),
    ({"slow_bcs": {31: 0.6, 0: 2.6}, "fast_wcs": {31: 3.1, 0: 0.8}}, (("slow_bcs", 31), 0.6)),
    ({"fast_wcs": {0: -0.4, 31: 3.1}, "slow_bcs": {0: 2.6, 31: 0.6}}, (("fast_wcs", 0), -0.4)),
    ({"slow_bcs": {31: 0.6, 0: 2.6}, "fast_wcs": {31: 3.1, 0: -0.4}}, (("fast_wcs", 0), -0.4)),
])
def test_least_margin_names_its_crossing_and_end_in_either_order(margins, expected):
    assert crossings.least_margin(margins) == expected


def test_least_margin_of_the_fractional_band_from_known_frequencies():
    # the integer band is worst at fast_wcs, code 0; the fractional band at slow_bcs, code 31
    fast_wcs = crossings.frac_band_margins({0: 2.500, 1: 2.490, 30: 2.300, 31: 2.290})
    slow_bcs = crossings.frac_band_margins({0: 2.600, 1: 2.588, 30: 2.392, 31: 2.386})
    place, margin = crossings.least_margin({"fast_wcs": fast_wcs, "slow_bcs": slow_bcs})
    assert place == ("slow_bcs", 31)
    assert margin == pytest.approx(4 / 6)


@pytest.mark.parametrize("margins", [{}, {"fast_wcs": {}}, {"fast_wcs": {0: math.nan, 31: 2.0}}])
def test_least_margin_refuses_an_empty_or_non_finite_set(margins):
    with pytest.raises(MeasureError):
        crossings.least_margin(margins)


@pytest.mark.parametrize("values, expected", [
    ({"a": 52.6, "b": 47.0}, ("b", 47.0)),
    ({"b": 47.0, "a": 52.6}, ("b", 47.0)),
    ({"a": 52.6, "b": 49.0}, ("a", 52.6)),
    ({"b": 49.0, "a": 52.6}, ("a", 52.6)),
])
def test_worst_duty_is_the_farthest_from_half_in_either_order(values, expected):
    assert crossings.worst_place(values, crossings.off_half) == expected


@pytest.mark.parametrize("values", [{}, {"a": 1.0, "b": math.nan}, {"a": math.inf}])
def test_worst_refuses_an_empty_or_non_finite_set(values):
    with pytest.raises(MeasureError):
        crossings.worst_place(values, crossings.least)


# duty cycle

def square_wave(frequency, duty, cycles, vdd=1.2, delay=0.0, points=400):
    """A trapezoid clock of the given duty, with 2% edges, sampled evenly."""
    period = 1.0 / frequency
    time = np.linspace(0.0, cycles * period, cycles * points + 1)
    phase = ((time - delay) / period) % 1.0
    edge = 0.02
    high = duty / 100.0
    rise = np.clip(phase / edge, 0, 1)
    fall = np.clip((phase - high) / edge, 0, 1)
    values = vdd * np.where(phase < high, rise, 1.0 - fall)
    return time, values


@pytest.mark.parametrize("duty", [30.0, 50.0, 52.84, 70.0])
def test_duty_of_a_known_waveform(duty):
    time, values = square_wave(2.48e9, duty, 80, delay=0.13e-9)
    assert measure.duty_pct(time, values, 0.6, 60 / 2.48e9, 10) == pytest.approx(duty, abs=1e-3)


def test_duty_of_a_sine_is_half():
    time = np.linspace(0.0, 20e-9, 40001)
    values = 0.6 + 0.5 * np.sin(2 * np.pi * 1e9 * time)
    assert measure.duty_pct(time, values, 0.6, 1e-9, 10) == pytest.approx(50.0, abs=1e-3)


def test_duty_starts_at_the_first_rise_after_start():
    # a wrong duty before the start is left out
    time, early = square_wave(1e9, 30.0, 40)
    _, late = square_wave(1e9, 55.0, 40)
    values = np.where(time < 19.9e-9, early, late)
    assert measure.duty_pct(time, values, 0.6, 20e-9, 10) == pytest.approx(55.0, abs=1e-3)


def test_duty_refuses_too_few_cycles():
    time, values = square_wave(1e9, 50.0, 12)
    with pytest.raises(MeasureError, match="rising crossings"):
        measure.duty_pct(time, values, 0.6, 5e-9, 10)


def test_duty_refuses_a_glitch_or_a_missing_edge():
    time, values = square_wave(1e9, 50.0, 20)
    glitched = values.copy()
    glitched[(time > 12.2e-9) & (time < 12.25e-9)] = 0.0
    with pytest.raises(MeasureError, match="uneven periods"):
        measure.duty_pct(time, glitched, 0.6, 1e-9, 15)
    stuck = values.copy()
    stuck[(time > 10.4e-9) & (time < 11.01e-9)] = 1.2
    with pytest.raises(MeasureError, match="uneven periods|falling crossings"):
        measure.duty_pct(time, stuck, 0.6, 1e-9, 15)


@pytest.mark.parametrize("cycles", [0, 2.5])
def test_duty_refuses_a_bad_cycle_count(cycles):
    time, values = square_wave(1e9, 50.0, 20)
    with pytest.raises(MeasureError):
        measure.duty_pct(time, values, 0.6, 1e-9, cycles)


def test_duty_refuses_a_non_finite_waveform():
    time, values = square_wave(1e9, 50.0, 20)
    values[100] = math.nan
    with pytest.raises(MeasureError):
        measure.duty_pct(time, values, 0.6, 1e-9, 10)


def test_clkout_duty_and_period_from_the_buffer_waves():
    time, values = square_wave(2.48e9, 52.84, 75, vdd=1.14, delay=0.2e-9)
    duty, ratio = crossings.clkout_duty({"time": time, "v(clkout)": values}, 1.14, 2.48)
    assert duty == pytest.approx(52.84, abs=1e-3)
    assert ratio == pytest.approx(1.0, abs=1e-9)
    # a clock at half the drive's frequency shows in the period ratio
    time, values = square_wave(1.24e9, 50.0, 60, vdd=1.14)
    _, ratio = crossings.clkout_duty({"time": time, "v(clkout)": values}, 1.14, 2.48)
    assert ratio == pytest.approx(2.0, abs=1e-9)


@pytest.mark.parametrize("waves", [{}, {"time": np.arange(3.0)}, {"v(clkout)": np.ones(3)}])
def test_clkout_duty_refuses_missing_waves(waves):
    with pytest.raises(MeasureError):
        crossings.clkout_duty(waves, 1.14, 2.48)


# the bench's runs, with ngspice replaced

def crossing_env(tmp_path, name="slow_bcs"):
    netlist = tmp_path / "cells.spice"
    netlist.write_text("* cells\n")
    env = SimpleNamespace(folder=tmp_path, netlist=netlist, replacements={})
    return crossings.CrossingEnvironment(env, name, deck.CROSSINGS[name], pdk_root="/pdk")


def test_crossing_environment_takes_the_crossing_header(tmp_path):
    crossing = crossing_env(tmp_path)
    text = crossing.header.read_text()
    assert crossing.vdd == pytest.approx(1.14) and crossing.corner == "slow_bcs"
    assert "mos_ss" in text and "res_bcs" in text and "cap_bcs" in text and ".temp 105" in text
    assert ".param vdd=1.14" in text and text.startswith("* slow_bcs")


def write_raw(path, names, columns):
    """A binary ngspice raw file, as read_raw reads it."""
    data = np.column_stack(columns).astype("<f8")
    header = ["Title: test", "Plotname: Transient Analysis", "Flags: real",
              f"No. Variables: {len(names)}", f"No. Points: {data.shape[0]}", "Variables:"]
    header += [f"\t{index}\t{name}\tvoltage" for index, name in enumerate(names)]
    Path(path).write_bytes(("\n".join(header) + "\nBinary:\n").encode() + data.tobytes())


def fake_buffer_run(tmp_path, monkeypatch, duty_printed, raw=True, cycles=75, garble=False):
    def fake_run(env, folder, deck_name, params):
        folder = Path(folder)
        folder.mkdir(parents=True, exist_ok=True)
        assert deck_name == "buffer.sp" and params["wave"] == 1 and params["sweep"] == 0
        if raw:
            time, values = square_wave(2.48e9, 52.5, cycles, vdd=1.14)
            write_raw(folder / "clkout.raw", ["time", "v(clkout)"], [time, values])
            if garble:
                (folder / "clkout.raw").write_bytes(b"Title: test\nNo. Variables: x\nBinary:\n" + b"\0" * 64)
        figures = spice.Figures({"duty_pct": duty_printed} if duty_printed is not None else {}, cpu_seconds=3.0)
        return figures, 3.0

    monkeypatch.setattr(crossings, "run", fake_run)
    return crossing_env(tmp_path)


def test_buffer_duty_reads_the_waveform(tmp_path, monkeypatch):
    crossing = fake_buffer_run(tmp_path, monkeypatch, 52.5)
    duty, cpu = crossings.buffer_duty(crossing, 0.3877)
    assert duty == pytest.approx(52.5, abs=1e-3) and cpu == 3.0


@pytest.mark.parametrize("kwargs, error", [
    ({"duty_printed": 52.5, "raw": False}, SimulationError),       # no waveform written
    ({"duty_printed": 52.5, "garble": True}, SimulationError),     # garbled waveform
    ({"duty_printed": 52.5, "cycles": 65}, MeasureError),          # too short a run
    ({"duty_printed": None}, SimulationError),                     # the deck's own duty missing
    ({"duty_printed": 50.0}, SimulationError),                     # the deck's own duty disagrees
])
def test_buffer_duty_fails_on_a_missing_or_garbled_run(tmp_path, monkeypatch, kwargs, error):
    crossing = fake_buffer_run(tmp_path, monkeypatch, **kwargs)
    with pytest.raises(error):
        crossings.buffer_duty(crossing, 0.3877)


def test_printed_figure_reads_a_dotted_name_and_refuses_a_missing_one():
    log = "bias.vvar_v = 1.02\nbias.vhold_v = 0.5850\namplitude_v = 0.5\n"
    assert crossings.printed_figure(log, "bias.vhold_v") == pytest.approx(0.585)
    with pytest.raises(SimulationError):
        crossings.printed_figure("bias.vhold_v = garbled\n", "bias.vhold_v")
    with pytest.raises(SimulationError):
        crossings.printed_figure("", "bias.vhold_v")


@pytest.mark.parametrize("figures", [{}, {"vhold_v": math.nan}, {"vhold_v": 0.1}])
def test_hold_voltage_refuses_a_missing_or_garbled_figure(tmp_path, monkeypatch, figures):
    monkeypatch.setattr(crossings, "run", lambda *args, **kwargs: (spice.Figures(figures, cpu_seconds=0.4), 0.4))
    with pytest.raises(SimulationError):
        crossings.hold_voltage(crossing_env(tmp_path))


def test_header_check_refuses_another_header(tmp_path):
    header = tmp_path / "header.spice"
    limits = deck.corners()
    header.write_text(deck.header("typ", limits["typ"], "/pdk").replace(".option seed=1", ".option seed=1 "))
    env = SimpleNamespace(corner="typ", header=header)
    crossings.check_header(env, pdk_root="/pdk")
    header.write_text(deck.header("typ", limits["typ"], "/pdk") + ".option reltol=1e-4\n")
    with pytest.raises(SimulationError, match="another header"):
        crossings.check_header(env, pdk_root="/pdk")
    with pytest.raises(SimulationError, match="not in the limits"):
        crossings.check_header(SimpleNamespace(corner="nowhere", header=header), pdk_root="/pdk")
