"""Tests of the phase noise and jitter estimate."""

import math
import struct
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
from kelso import phase_noise  # noqa: E402
from kelso.measure import MeasureError  # noqa: E402

PERIOD = 400e-12


def kicked_oscillator(isf, kicks, charges, tail_share=0.3, tau=2e-9, stop=None, drift=2e-12):
    """A sine whose phase steps by isf(phase) * charge at each kick, with a decaying tail
    and a slow drift of its period. Returns its rising and falling zero crossings."""
    stop = stop or kicks[-1] + 12 * PERIOD
    time = np.arange(0.0, stop, PERIOD / 400)

    # phase in cycles: linear, a slow quadratic drift, and each kick's step and tail
    cycles = time / PERIOD + drift / PERIOD * (time / stop) ** 2
    for kick, charge in zip(kicks, charges):
        at = kick / PERIOD + drift / PERIOD * (kick / stop) ** 2
        shift = isf(at % 1.0) * charge / (2 * math.pi)
        later = time > kick
        cycles[later] += shift * (1 - tail_share * np.exp(-(time[later] - kick) / tau))
    values = np.sin(2 * math.pi * cycles)
    return phase_noise.tank_edges(time, values)


def schedule(count, cycles=10, start=6e-9):
    spacing = (cycles + 1 / count) * PERIOD
    return start + spacing * np.arange(count)


# impulse sensitivity

def test_kicks_give_back_a_known_sensitivity():
    def isf(phase):
        return 8e11 * np.sin(2 * math.pi * phase) + 1.5e11 * np.cos(4 * math.pi * phase) + 0.5e11
    kicks = schedule(16)
    charges = np.where(np.arange(16) % 2 == 0, 20e-15, -20e-15)
    rises, falls = kicked_oscillator(isf, kicks, charges)
    steps, tau, residual = phase_noise.fit_kicks(rises, falls, kicks, PERIOD)
    values = phase_noise.isf_values(steps, PERIOD, charges)
    phases = phase_noise.kick_phases(rises, kicks)
    assert values == pytest.approx(isf(phases), rel=0.02, abs=0.02e11)
    coefficients = phase_noise.fourier_fit(phases, values, 3)
    assert coefficients[0] == pytest.approx(0.5e11, abs=0.1e11)
    assert coefficients[2] == pytest.approx(8e11, rel=0.02)
    assert coefficients[3] == pytest.approx(1.5e11, rel=0.05)
    assert tau == pytest.approx(2e-9, rel=0.3)
    assert residual < 1e-15


def test_kicks_closer_than_their_tails_give_back_the_same_sensitivity():
    def isf(phase):
        return 8e11 * np.sin(2 * math.pi * phase) + 1.5e11 * np.cos(4 * math.pi * phase) + 0.5e11
    kicks = schedule(16, cycles=4)
    charges = np.where(np.arange(16) % 2 == 0, 20e-15, -20e-15)
    rises, falls = kicked_oscillator(isf, kicks, charges, tau=3e-9, drift=0.0)
    steps, tau, residual = phase_noise.fit_kicks(rises, falls, kicks, PERIOD)
    values = phase_noise.isf_values(steps, PERIOD, charges)
    assert values == pytest.approx(isf(kicks / PERIOD % 1.0), rel=0.02, abs=0.1e11)
    assert tau == pytest.approx(3e-9, rel=0.3)
    assert residual < 1e-15


def test_a_delaying_kick_is_a_phase_lag():
    assert phase_noise.isf_values([1e-15], PERIOD, [10e-15])[0] < 0
    assert phase_noise.isf_values([1e-15], PERIOD, [-10e-15])[0] > 0
    lag = phase_noise.isf_values([2e-15], PERIOD, [10e-15])[0]
    assert lag == pytest.approx(-2 * math.pi * 2e-15 / PERIOD / 10e-15)


def test_kick_phase_after_the_rising_crossing():
    rises = np.arange(10) * PERIOD
    assert phase_noise.kick_phases(rises, [3.25 * PERIOD, 5.75 * PERIOD]) == pytest.approx([0.25, 0.75])
    with pytest.raises(MeasureError):
        phase_noise.kick_phases(rises, [0.5 * PERIOD])


def test_kick_fit_counts_past_a_lost_crossing_and_refuses_a_glitch():
    def isf(phase):
        return 5e11 * np.sin(2 * math.pi * phase)
    kicks = schedule(6)
    rises, falls = kicked_oscillator(isf, kicks, np.full(6, 20e-15))
    steps = phase_noise.fit_kicks(rises, falls, kicks, PERIOD)[0]
    assert phase_noise.fit_kicks(np.delete(rises, 20), falls, kicks, PERIOD)[0] == pytest.approx(steps, abs=1e-16)
    glitch = np.sort(np.append(rises, rises[30] + 0.1 * PERIOD))
    with pytest.raises(MeasureError):
        phase_noise.fit_kicks(glitch, falls, kicks, PERIOD)
    with pytest.raises(MeasureError):
        phase_noise.fit_kicks(rises, falls, kicks[0] + np.array([0, 1.2 * PERIOD]), PERIOD)
    with pytest.raises(MeasureError):
        phase_noise.fit_kicks(rises[:3], falls[:3], kicks[:1], PERIOD)


def test_kick_fit_leaves_out_a_crossing_under_the_kick():
    def isf(phase):
        return 5e11 * np.sin(2 * math.pi * phase)
    kicks = schedule(6)
    rises = kicked_oscillator(isf, kicks, np.full(6, 20e-15))[0]
    index = np.searchsorted(rises, kicks[2]) - 1
    kicks[2] = rises[index] + 0.01 * PERIOD
    rises, falls = kicked_oscillator(isf, kicks, np.full(6, 20e-15))
    steps = phase_noise.fit_kicks(rises, falls, kicks, PERIOD)[0]

    # move the rise under the third kick by part of its step
    moved = rises.copy()
    moved[index] += 0.3e-12
    assert phase_noise.fit_kicks(moved, falls, kicks, PERIOD)[0] == pytest.approx(steps, abs=1e-16)
    assert phase_noise.fit_kicks(moved, falls, kicks, PERIOD, lead=0.0)[0] != pytest.approx(steps, abs=1e-15)


def test_fourier_fit_needs_enough_points():
    with pytest.raises(MeasureError):
        phase_noise.fourier_fit(np.linspace(0, 1, 4, endpoint=False), np.ones(4), 2)
    with pytest.raises(MeasureError):
        phase_noise.fourier_fit(np.linspace(0, 1, 8, endpoint=False), np.full(8, np.nan), 2)


# generators in a noise file

def noise_file(path, names, rows, frequency=(1e3, 1e6, 1e9), garble=False):
    lines = ["Title: test", "Plotname: Noise Spectral Density Curves", "Flags: real",
             f"No. Variables: {len(names) + 1}", f"No. Points: {len(frequency)}", "Variables:",
             "\t0\tfrequency\tfrequency grid=3"]
    lines += [f"\t{index}\t{name}\tvoltage-density" for index, name in enumerate(names, start=1)]
    if garble:
        lines[-1] = "\tx\tbroken"
    data = np.column_stack([frequency] + [np.asarray(row, dtype=float) for row in rows])
    path.write_bytes(("\n".join(lines) + "\nBinary:\n").encode() + struct.pack(f"<{data.size}d", *data.ravel()))
    return path


def test_generators_keep_spaces_repeats_and_kinds(tmp_path):
    flicker = np.array([3.0, 0.1, 0.003])
    channel = np.array([2.0, 2.0, 2.0])
    body = np.array([1.0, 1.0, 1.0])
    names = ["onoise_n.xcore.xpairp.nsg13_lv_pmos",
             "onoise_n.xcore.xpairp.nsg13_lv_pmos_flicker", "onoise_n.xcore.xpairp.nsg13_lv_pmos_flicker",
             "onoise_n.xcore.xpairp.nsg13_lv_pmos_idid",
             "onoise_n.xvaractor.xbiasp.nr1", "onoise_n.xvaractor.xbiasp.nr1_body thermal noise",
             "onoise_spectrum"]
    total = np.sqrt(2 * flicker ** 2 + channel ** 2)
    rows = [total, flicker, flicker, channel, body, body, total]
    frequency, read, densities = phase_noise.read_noise(noise_file(tmp_path / "a.raw", names, rows))
    assert frequency == pytest.approx([1e3, 1e6, 1e9])
    assert read[4] == "onoise_n.xvaractor.xbiasp.nr1"
    sources = phase_noise.noise_sources(read, densities)
    kinds = sorted((device, kind) for device, kind, _ in sources)
    assert kinds == [("n.xcore.xpairp.nsg13_lv_pmos", "flicker"), ("n.xcore.xpairp.nsg13_lv_pmos", "flicker"),
                     ("n.xcore.xpairp.nsg13_lv_pmos", "thermal"), ("n.xvaractor.xbiasp.nr1", "thermal")]
    powers = {kind: sum(power for device, k, power in sources if k == kind and "pmos" in device)
              for kind in ("flicker", "thermal")}
    assert powers["flicker"] == pytest.approx(2 * flicker ** 2)
    assert powers["thermal"] == pytest.approx(channel ** 2)


def test_generators_that_do_not_add_up_fail(tmp_path):
    names = ["onoise_r.xcoil.rseries", "onoise_r.xcoil.rseries_thermal"]
    path = noise_file(tmp_path / "b.raw", names, [np.ones(3), np.full(3, 2.0)])
    with pytest.raises(MeasureError):
        phase_noise.noise_sources(*phase_noise.read_noise(path)[1:])


def test_missing_or_garbled_noise_file_fails(tmp_path):
    with pytest.raises(MeasureError):
        phase_noise.read_noise(tmp_path / "none.raw")
    path = noise_file(tmp_path / "c.raw", ["onoise_r.x.r1"], [np.ones(3)], garble=True)
    with pytest.raises(MeasureError):
        phase_noise.read_noise(path)
    (tmp_path / "d.raw").write_bytes(b"Title: x\nNo. Variables: 2\nNo. Points: 3\nVariables:\n"
                                     b"\t0\tfrequency\tfrequency\n\t1\tonoise_r.x.r1\tv\nBinary:\n" + b"\0" * 16)
    with pytest.raises(MeasureError):
        phase_noise.read_noise(tmp_path / "d.raw")


def test_devices_fall_into_their_groups():
    assert phase_noise.group("n.xcore.xpairp.nsg13_lv_pmos") == "core_pmos"
    assert phase_noise.group("n.xcore.xpairnp.nsg13_lv_nmos") == "core_nmos"
    assert phase_noise.group("n.xcore.xtailp.nsg13_lv_pmos") == "tail"
    assert phase_noise.group("n.xcore.xbiaspp.nr1") == "core_bias"
    assert phase_noise.group("n.xbank.x13.nsg13_lv_nmos") == "bank"
    assert phase_noise.group("r.xcoil.rseries") == "tank"
    assert phase_noise.group("n.xdriveb.x1.nsg13_lv_nmos") == "other"
    assert phase_noise.group("rvco_load") == "other"
    with pytest.raises(MeasureError):
        phase_noise.group("n.xcore.")


# oscillator spectrum

def test_white_source_through_a_sine_sensitivity():
    phases = np.arange(12) / 12
    frequency = np.geomspace(1e3, 2e10, 60)
    powers = np.full((12, frequency.size), 4e-24)
    isf = [0.0, 0.0, 1e12]
    offsets = np.array([1e5, 1e6])
    density = phase_noise.cyclostationary_phase(isf, phases, frequency, powers, offsets, 2.4e9, 5)
    expected = 4e-24 * (1e12 ** 2 / 2) / (2 * math.pi * offsets) ** 2
    assert density == pytest.approx(expected, rel=1e-6)


def test_flicker_counts_through_the_mean_sensitivity_only():
    phases = np.arange(12) / 12
    frequency = np.geomspace(1e3, 2e10, 80)
    powers = np.tile(1e-18 / frequency, (12, 1))
    isf = [2e11, 0.0, 1e12]
    offsets = np.array([1e4, 1e5])
    density = phase_noise.cyclostationary_phase(isf, phases, frequency, powers, offsets, 2.4e9, 5)
    near = (2e11 ** 2 * 1e-18 / offsets) / (2 * math.pi * offsets) ** 2
    folded = (1e12 ** 2 / 2 * 1e-18 / 2.4e9) / (2 * math.pi * offsets) ** 2
    assert density == pytest.approx(near + folded, rel=1e-3)


def test_noise_present_at_half_the_cycle_halves_the_power():
    phases = np.arange(12) / 12
    frequency = np.geomspace(1e3, 2e10, 60)
    on = np.where(phases < 0.5, 1.0, 0.0)[:, None] * np.full((12, frequency.size), 4e-24)
    isf = [1e12, 0.0, 0.0]
    density = phase_noise.cyclostationary_phase(isf, phases, frequency, on, np.array([1e6]), 2.4e9, 5)
    full = phase_noise.cyclostationary_phase(isf, phases, frequency, np.full((12, frequency.size), 4e-24),
                                             np.array([1e6]), 2.4e9, 5)
    assert density[0] == pytest.approx(full[0] / 2, rel=1e-6)


# jitter

def test_jitter_of_a_flat_phase_noise():
    offsets = np.geomspace(1e3, 1e8, 50)
    level = 1e-12
    sigma = phase_noise.jitter(offsets, np.full(offsets.size, level), 2.4e9, 10e3, 40e6)
    assert sigma == pytest.approx(math.sqrt(2 * level * (40e6 - 10e3)) / (2 * math.pi * 2.4e9), rel=1e-9)


def test_jitter_of_a_falling_phase_noise():
    offsets = np.geomspace(1e3, 1e8, 37)
    area = 1e-1
    sigma = phase_noise.jitter(offsets, area / offsets ** 2, 2.4e9, 10e3, 40e6)
    assert sigma == pytest.approx(math.sqrt(2 * area * (1 / 10e3 - 1 / 40e6)) / (2 * math.pi * 2.4e9), rel=1e-9)
    assert phase_noise.integral(offsets, 1e-3 / offsets, 1e4, 1e6) == pytest.approx(1e-3 * math.log(100), rel=1e-9)


def test_jitter_needs_the_whole_band():
    offsets = np.geomspace(1e5, 1e8, 20)
    with pytest.raises(MeasureError):
        phase_noise.jitter(offsets, np.full(20, 1e-12), 2.4e9, 10e3, 40e6)
    with pytest.raises(MeasureError):
        phase_noise.jitter(np.geomspace(1e3, 1e8, 5), np.array([1e-12, 1e-12, -1, 1e-12, 1e-12]), 2.4e9, 10e3, 40e6)


def test_single_sideband_is_half_the_phase_density():
    assert phase_noise.ssb_dbc([2e-12])[0] == pytest.approx(-120.0)
    with pytest.raises(MeasureError):
        phase_noise.ssb_dbc([0.0])


# loop

def test_first_order_loop_shapes_both_ways():
    offsets = np.geomspace(1e4, 1e8, 30)
    corner = 3e6
    gain = corner / (1j * offsets)
    high, low = phase_noise.loop_transfers(gain, 30)
    assert np.abs(high) ** 2 == pytest.approx(offsets ** 2 / (offsets ** 2 + corner ** 2))
    assert np.abs(low) ** 2 == pytest.approx(900 * corner ** 2 / (offsets ** 2 + corner ** 2))
    assert high + low / 30 == pytest.approx(np.ones(offsets.size))
    with pytest.raises(MeasureError):
        phase_noise.loop_transfers(gain, 0)


# shares

def test_shares_add_up_in_either_order():
    first = phase_noise.shares({"pump": 3.0, "reference": 1.0})
    second = phase_noise.shares({"reference": 1.0, "pump": 3.0})
    assert first == second == {"pump": 75.0, "reference": 25.0}
    assert sum(first.values()) == pytest.approx(100.0)


def test_largest_share_in_either_order():
    assert phase_noise.largest({"tank": 20.0, "pump": 55.0, "tail": 25.0}) == ("pump", 55.0)
    assert phase_noise.largest({"tail": 25.0, "pump": 55.0, "tank": 20.0}) == ("pump", 55.0)
    with pytest.raises(MeasureError):
        phase_noise.largest({})
    with pytest.raises(MeasureError):
        phase_noise.largest({"pump": math.nan})


def test_shares_and_levels_at_one_offset_in_either_order():
    offsets = np.geomspace(1e3, 1e8, 41)
    falling, flat = 1e-10 / offsets ** 2, np.full(offsets.size, 3e-22)
    for densities in ({"tank": falling, "varactor_bias": flat}, {"varactor_bias": flat, "tank": falling}):
        assert phase_noise.shares_at(offsets, densities, 1e6) == pytest.approx({"tank": 25.0, "varactor_bias": 75.0})
        total, rest = phase_noise.level_without(offsets, densities, 1e6, "varactor_bias")
        assert total == pytest.approx(10 * math.log10(2e-22), abs=1e-6)
        assert rest == pytest.approx(total - 10 * math.log10(4), abs=1e-6)
    total, rest = phase_noise.level_without(offsets, {"tank": falling, "varactor_bias": flat}, 1e6, "tank")
    assert rest == pytest.approx(total - 10 * math.log10(4 / 3), abs=1e-6)


def test_shares_and_levels_refuse_bad_densities():
    offsets = np.geomspace(1e3, 1e8, 41)
    good = np.full(offsets.size, 1e-22)
    with pytest.raises(MeasureError):
        phase_noise.level_without(offsets, {"tank": good, "core_pmos": good}, 1e6, "varactor_bias")
    with pytest.raises(MeasureError):
        phase_noise.level_without(offsets, {"varactor_bias": good}, 1e6, "varactor_bias")
    with pytest.raises(MeasureError):
        phase_noise.shares_at(offsets, {"tank": good, "tail": np.full(offsets.size, math.nan)}, 1e6)
    with pytest.raises(MeasureError):
        phase_noise.shares_at(offsets, {"tank": good, "tail": -good}, 1e6)
    with pytest.raises(MeasureError):
        phase_noise.shares_at(offsets, {"tank": good[:-1]}, 1e6)
    with pytest.raises(MeasureError):
        phase_noise.shares_at(offsets, {"tank": good}, 1e9)
    with pytest.raises(MeasureError):
        phase_noise.shares_at(offsets, {}, 1e6)


def test_shares_refuse_bad_integrals():
    with pytest.raises(MeasureError):
        phase_noise.shares({"pump": -1.0, "tank": 2.0})
    with pytest.raises(MeasureError):
        phase_noise.shares({"pump": 0.0})


# Leeson

def test_leeson_formula_at_a_known_point():
    # 2 k T / P (f0 / (2 Q df))^2 with T = 290 K, P = 1 mW, f0 = 2.4 GHz, Q = 10, df = 1 MHz
    expected = 10 * math.log10(2 * 1.380649e-23 * 290 / 1e-3 * (2.4e9 / (2 * 10 * 1e6)) ** 2)
    assert phase_noise.leeson_dbc(1e6, 2.4e9, 10, 1e-3, 290) == pytest.approx(expected)
    assert phase_noise.leeson_dbc(2e6, 2.4e9, 10, 1e-3, 290) == pytest.approx(expected - 20 * math.log10(2))
    with pytest.raises(MeasureError):
        phase_noise.leeson_dbc(1e6, 2.4e9, 0, 1e-3, 290)


# pump noise in its window

def test_window_passes_duty_of_white_and_duty_squared_of_slow_noise():
    frequency = np.geomspace(1e3, 1e10, 200)
    offsets = np.array([1e5, 1e6])
    period, window = 12.5e-9, 0.5e-9
    white = phase_noise.windowed_density(frequency, np.full(frequency.size, 1e-22), offsets, period, window)
    assert white == pytest.approx(window / period * 1e-22, rel=0.01)
    slow = np.where(frequency < 2e6, 1e-20 * 1e3 / frequency, 0.0)
    flicker = phase_noise.windowed_density(frequency, slow, offsets, period, window)
    assert flicker == pytest.approx((window / period) ** 2 * 1e-20 * 1e3 / offsets, rel=0.01)
    with pytest.raises(MeasureError):
        phase_noise.windowed_density(frequency, np.ones(frequency.size), offsets, period, 2 * period)
