"""Tests of the pump and spur measurements."""

import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
import pump_seeds  # noqa: E402
from kelso import lock, measure, pump_mode, spur_mode  # noqa: E402
from kelso.common import REF_PERIOD  # noqa: E402
from kelso.measure import MeasureError  # noqa: E402
from kelso.spice import SimulationError  # noqa: E402

VDD = 1.2
KVCO = 100e6


def ripple(tones_v, cycles=24, drift_v_per_s=0.0, seed=1):
    """VCTRL at 0.6 V with tones {harmonic: amplitude} on an uneven time grid."""
    generator = np.random.default_rng(seed)
    steps = generator.uniform(2e-12, 30e-12, size=int(1.1 * cycles * REF_PERIOD / 16e-12) + 100)
    time = np.concatenate([[0.0], np.cumsum(steps)])
    time = time[time <= cycles * REF_PERIOD]
    time = np.append(time, cycles * REF_PERIOD)
    values = 0.6 + drift_v_per_s * time
    for harmonic, amplitude in tones_v.items():
        values = values + amplitude * np.sin(2 * np.pi * harmonic * time / REF_PERIOD + 0.7 * harmonic)
    return time, values


def expected_dbc(amplitude, harmonic):
    return 20 * np.log10(KVCO * amplitude / (2 * harmonic * 80e6))


# Fourier components and the spur

def test_a_tone_of_known_amplitude_gives_its_sideband():
    time, values = ripple({1: 2e-3, 3: 0.5e-3}, drift_v_per_s=2e3)
    amplitudes = measure.harmonic_amplitudes(time, values, REF_PERIOD, 2 * REF_PERIOD, 20)
    assert amplitudes[0] == pytest.approx(2e-3, rel=0.01)
    assert amplitudes[2] == pytest.approx(0.5e-3, rel=0.01)
    assert amplitudes[1] < 1e-5 and amplitudes[3] < 1e-5
    # 100 MHz/V and 2 mV at 80 MHz: 20 log10(0.2 MHz / 160 MHz) = -58.06 dBc
    assert measure.spur_dbc(KVCO, amplitudes[0], 1, 80e6) == pytest.approx(-58.06, abs=0.1)
    assert measure.spur_dbc(KVCO, amplitudes[2], 3, 80e6) == pytest.approx(expected_dbc(0.5e-3, 3), abs=0.1)


def test_spur_grows_with_gain_and_falls_with_harmonic():
    base = measure.spur_dbc(KVCO, 1e-3, 1, 80e6)
    assert measure.spur_dbc(2 * KVCO, 1e-3, 1, 80e6) - base == pytest.approx(6.02, abs=0.01)
    assert measure.spur_dbc(KVCO, 1e-3, 2, 80e6) - base == pytest.approx(-6.02, abs=0.01)


@pytest.mark.parametrize("bad", [
    dict(cycles=0), dict(cycles=2.5), dict(cycles=30), dict(start=-REF_PERIOD), dict(period=float("nan")),
])
def test_harmonics_refuse_a_window_without_whole_cycles(bad):
    time, values = ripple({1: 1e-3})
    args = dict(period=REF_PERIOD, start=REF_PERIOD, cycles=20)
    args.update(bad)
    with pytest.raises(MeasureError):
        measure.harmonic_amplitudes(time, values, **args)


def test_harmonics_refuse_a_garbled_record():
    time, values = ripple({1: 1e-3})
    broken = values.copy()
    broken[100] = np.nan
    with pytest.raises(MeasureError):
        measure.harmonic_amplitudes(time, broken, REF_PERIOD, REF_PERIOD, 20)
    with pytest.raises(MeasureError):
        measure.harmonic_amplitudes(time[:1], values[:1], REF_PERIOD, 0.0, 1)


@pytest.mark.parametrize("kvco, amplitude", [(KVCO, 0.0), (KVCO, float("nan")), (-KVCO, 1e-3), (0.0, 1e-3)])
def test_spur_refuses_what_has_no_sideband(kvco, amplitude):
    with pytest.raises(MeasureError):
        measure.spur_dbc(kvco, amplitude, 1, 80e6)


# Zero of the net charge

def test_zero_charge_lies_where_the_line_crosses():
    # 0.9 fC/ps with the zero 1.5 ps late, in either order
    zero, slope = measure.zero_charge_fit([0.0, 2.0, -4.0], [-1.35, 0.45, -4.95], 0.3)
    assert zero == pytest.approx(1.5)
    assert slope == pytest.approx(0.9)
    zero, slope = measure.zero_charge_fit([-4.0, 2.0, 0.0], [-4.95, 0.45, -1.35], 0.3)
    assert zero == pytest.approx(1.5)
    assert slope == pytest.approx(0.9)


def deck_offsets(charge, first=0.0, gain=0.95, spread=4.0):
    """The three offsets of the balance deck for a charge curve."""
    guess = first - charge(first) / gain
    return [first, guess - spread, guess + spread]


def test_zero_charge_fit_rides_out_noise_that_broke_the_two_point_step():
    # 0.8 fC/ps through a zero 1 ps late, with 1 fC of noise in each cycle's charge
    generator = np.random.default_rng(32)
    errors = []
    broken = 0
    for zero in np.linspace(-20.0, 20.0, 41):
        noise = iter(generator.uniform(-1.0, 1.0, size=5))
        values = {}

        def charge(offset):
            if offset not in values:
                values[offset] = 0.8 * (offset - zero) + next(noise)
            return values[offset]

        # the old deck: a second run 2 ps from the first where the first lies near zero
        first = charge(0.0)
        step = -first / 0.95
        second = 2.0 if abs(step) < 2.0 and first <= 0 else -2.0 if abs(step) < 2.0 else step
        try:
            found, _ = measure.zero_charge_fit([0.0, second], [first, charge(second)], 0.3)
            broken += abs(found - zero) > 1.0
        except MeasureError:
            broken += 1

        offsets = deck_offsets(charge)
        found, slope = measure.zero_charge_fit(offsets, [charge(offset) for offset in offsets], 0.3)
        assert slope == pytest.approx(0.8, abs=0.2)
        errors.append(found - zero)
    assert broken >= 5
    assert np.sqrt(np.mean(np.square(errors))) < 0.6
    assert max(np.abs(errors)) < 1.1


def test_zero_charge_fit_known_noise_of_sample_32():
    # The slow sample read 0.11 fC more at 2 ps than at 0 ps (0.056 fC/ps); with the same noise
    # the three runs of the deck find the zero within 0.3 ps.
    zero, slope = 1.0, 0.75
    noise = {0.0: 0.64, 2.0: -0.64}
    with pytest.raises(MeasureError, match="does not rise"):
        measure.zero_charge_fit([0.0, 2.0], [slope * (offset - zero) + noise[offset] for offset in (0.0, 2.0)], 0.3)
    first = slope * (0.0 - zero) + noise[0.0]
    offsets = deck_offsets(lambda offset: first)
    charges = [first, slope * (offsets[1] - zero) - 0.5, slope * (offsets[2] - zero) + 0.3]
    found, _ = measure.zero_charge_fit(offsets, charges, 0.3)
    assert found == pytest.approx(zero, abs=0.3)


@pytest.mark.parametrize("offsets, charges", [
    ([0.0], [0.3]), ([0.0, 2.0], [0.3]), ([0.0, 2.0, 4.0], [0.3, float("nan"), 0.5]), ([1.0, 1.0, 1.0], [0.2, 0.4, 0.1]),
    ([0.0, 2.0, -2.0], [1.0, -0.8, 2.8]), ([], []), ([0.0, 4.0, -4.0], [0.1, 0.2, 0.0]),
])
def test_zero_charge_refuses_too_few_garbled_flat_or_falling_points(offsets, charges):
    with pytest.raises(MeasureError):
        measure.zero_charge_fit(offsets, charges, 0.3)


# Lock point

def test_lock_interpolates_in_either_direction():
    # 100 MHz/V through 2.396 GHz at 0.6 V: 2.40 GHz at 0.64 V
    vctrl, kvco = lock.interpolate_lock([0.6, 0.65], [2.396, 2.401], 2.40, VDD)
    assert vctrl == pytest.approx(0.64)
    assert kvco == pytest.approx(100.0)
    vctrl, kvco = lock.interpolate_lock([0.6, 0.55], [2.396, 2.391], 2.393, VDD)
    assert vctrl == pytest.approx(0.57)
    assert kvco == pytest.approx(100.0)


@pytest.mark.parametrize("volts, frequencies, target", [
    ([0.6, 0.65], [2.401, 2.396], 2.40),
    ([0.6, 0.65], [2.396, 2.396], 2.40),
    ([0.6, 0.65], [2.396, 2.401], 2.50),
    ([0.6, 0.65], [2.396, float("nan")], 2.40),
    ([0.6], [2.396], 2.40),
])
def test_lock_refuses_a_falling_curve_or_a_point_outside_the_window(volts, frequencies, target):
    with pytest.raises(SimulationError):
        lock.interpolate_lock(volts, frequencies, target, VDD)


def test_predicted_code_follows_capacitance_and_stays_in_the_bank():
    # 1/f^2 rises by equal steps from 2.6 GHz at code 0 to 2.2 GHz at code 31
    first, last = 2.6, 2.2
    for code in (0, 7, 18, 31):
        target = (first ** -2 + code / 31 * (last ** -2 - first ** -2)) ** -0.5
        assert lock.predicted_code(first, last, target) == code
    assert lock.predicted_code(first, last, 2.7) == 0
    assert lock.predicted_code(first, last, 2.1) == 31


@pytest.mark.parametrize("first, last", [(2.2, 2.6), (2.6, float("nan")), (0.0, 2.2)])
def test_predicted_code_refuses_a_bank_that_does_not_slow(first, last):
    with pytest.raises(SimulationError):
        lock.predicted_code(first, last, 2.4)


class FakeOscillator:
    """A tank whose codes add unequal capacitance, tuning at 100 MHz/V."""

    def __init__(self, bend=0.0):
        self.points = []
        self.bend = bend

    def frequency(self, code, vctrl):
        self.points.append((code, round(vctrl, 4)))
        # the bend lifts the middle codes, so that the line from code 0 to code 31 misplaces them
        capacitance = 0.0125 * code + self.bend * np.sin(np.pi * code / 31)
        return 2.62 / np.sqrt(1 + capacitance) + 0.1 * (vctrl - VDD / 2)

    def table(self, points):
        return {point: self.frequency(*point) for point in points}


class FakeEnvironment:
    vdd = VDD
    corner = "typ"


@pytest.mark.parametrize("bend", [0.0, 0.03, -0.03])
def test_lock_points_find_the_nearest_code_and_step_toward_each_target(bend):
    oscillator = FakeOscillator(bend)
    points = lock.lock_points(FakeEnvironment(), oscillator)
    # both ends, then each channel's code, at most two neighbours and a step
    assert len(set(oscillator.points)) <= (8 if bend == 0 else 12)
    for name, target in (("2.40", 2.40), ("2.48", 2.48)):
        point = points[name]
        at_hold = oscillator.frequency(point.code, VDD / 2)
        assert point.kvco_mhz_per_v == pytest.approx(100.0)
        assert point.vctrl == pytest.approx(VDD / 2 + (target - at_hold) / 0.1)
        assert (point.volts[1] - point.volts[0]) * (target - at_hold) > 0
        every = [abs(oscillator.frequency(code, VDD / 2) - target) for code in range(32)]
        assert abs(at_hold - target) == pytest.approx(min(every))


# Balance and hold figures

def points(zero=1.2, slope=0.9, skew=-0.05, spread=4.0):
    figures = {}
    for run, offset, ripple in (("first", 0.0, 14.0), ("second", zero - spread, 10.0), ("third", zero + spread, 18.0)):
        figures.update({f"offset_{run}_ps": offset, f"charge_{run}_fc": slope * (offset - zero),
                        f"skew_{run}_ps": skew, f"ripple_{run}_mv": ripple})
    return figures


def test_balance_gives_the_signed_zero_at_the_pins():
    result = pump_mode.balance_figures(points(zero=-3.0, skew=0.2), "log")
    assert result["static_ps"] == pytest.approx(-2.8)
    assert result["slope"] == pytest.approx(0.9)
    # ripple interpolated at -3 ps between -7 ps (10 mV) and 0 ps (14 mV)
    assert result["ripple_mv"] == pytest.approx(10.0 + 4.0 * 4.0 / 7.0)
    result = pump_mode.balance_figures(points(zero=2.0, skew=-0.3), "log")
    assert result["static_ps"] == pytest.approx(1.7)
    assert result["ripple_mv"] == pytest.approx(14.0 + 4.0 * 2.0 / 6.0)


def test_balance_refuses_a_missing_or_garbled_point():
    figures = points()
    del figures["charge_third_fc"]
    with pytest.raises(SimulationError, match="charge_third_fc"):
        pump_mode.balance_figures(figures, "log")
    figures = points()
    figures["skew_first_ps"] = float("nan")
    with pytest.raises(SimulationError):
        pump_mode.balance_figures(figures, "log")
    figures = points()
    figures["charge_second_fc"], figures["charge_third_fc"] = figures["charge_third_fc"], figures["charge_second_fc"]
    with pytest.raises(SimulationError, match="does not rise"):
        pump_mode.balance_figures(figures, "log")


def test_nominal_run_is_the_one_without_a_seed(monkeypatch):
    monkeypatch.delenv("SIGNOFF_SEED", raising=False)
    assert pump_mode.nominal()
    monkeypatch.setenv("SIGNOFF_SEED", "")
    assert pump_mode.nominal()
    monkeypatch.setenv("SIGNOFF_SEED", "3")
    assert not pump_mode.nominal()


def hold_case(tones, residual_fc=0.0):
    figures = points(zero=1.2)
    figures.update({"offset_hold_ps": 1.2, "charge_hold_fc": residual_fc})
    time, values = ripple(tones, cycles=spur_mode.SETTLE_CYCLES + spur_mode.HOLD_CYCLES)
    return figures, {"time": time, "v(vctrl)": values}


@pytest.mark.parametrize("tones, harmonic", [({1: 2e-3, 3: 1e-3}, 1), ({1: 0.5e-3, 3: 2e-3}, 3)])
def test_hold_picks_the_worst_harmonic_in_either_order(tones, harmonic):
    figures, waves = hold_case(tones)
    result = spur_mode.hold_figures(figures, waves, 100.0, "log")
    assert result["harmonic"] == harmonic
    assert result["spur_dbc"] == pytest.approx(expected_dbc(tones[harmonic], harmonic), abs=0.1)
    assert result["spur_dbc"] == max(result["spurs_dbc"])


def test_hold_refuses_a_hold_off_its_zero_or_too_short():
    figures, waves = hold_case({1: 1e-3}, residual_fc=0.9)
    with pytest.raises(SimulationError, match="off its zero"):
        spur_mode.hold_figures(figures, waves, 100.0, "log")
    figures, waves = hold_case({1: 1e-3})
    keep = waves["time"] < 10 * REF_PERIOD
    with pytest.raises(MeasureError):
        spur_mode.hold_figures(figures, {name: wave[keep] for name, wave in waves.items()}, 100.0, "log")


def test_seed_record_reads_both_bracket_points_and_refuses_a_short_or_garbled_log(tmp_path):
    log = tmp_path / "command.log"
    log.write_text("vctrl_v = 0.45\nstatic_phase_signed_ps = 6.6\nvctrl_v = 0.75\nstatic_phase_signed_ps = -8.2\n"
                   "static_phase_ps = 8.2\npump_cpu_s = 41\n")
    found = pump_seeds.sample_figures(log, ["0.45", "0.75"])
    assert found["static_phase_signed_ps"] == [6.6, -8.2] and found["static_phase_ps"] == [8.2]
    log.write_text("static_phase_signed_ps = 6.6\nstatic_phase_ps = 6.6\npump_cpu_s = 41\n")
    with pytest.raises(SystemExit):
        pump_seeds.sample_figures(log, ["0.45", "0.75"])
    log.write_text("static_phase_signed_ps = 6.6\nstatic_phase_signed_ps = -8.2\nstatic_phase_ps = 6.6\n"
                   "pump_cpu_s = 41\n")
    with pytest.raises(SystemExit, match="worse"):
        pump_seeds.sample_figures(log, ["0.45", "0.75"])
    log.write_text("static_phase_signed_ps = nan\nstatic_phase_signed_ps = -8.2\nstatic_phase_ps = 8.2\n"
                   "pump_cpu_s = 41\n")
    with pytest.raises(SystemExit):
        pump_seeds.sample_figures(log, ["0.45", "0.75"])
    with pytest.raises(SystemExit):
        pump_seeds.sample_figures(tmp_path / "missing.log", ["0.45", "0.75"])


def test_seed_statistics_known_answer():
    mean, sigma, bound = pump_seeds.statistics([1.0, 3.0, 5.0])
    assert mean == pytest.approx(3.0) and sigma == pytest.approx(2.0) and bound == pytest.approx(9.0)
    with pytest.raises(SystemExit):
        pump_seeds.statistics([4.0])


def test_nearest_codes_pick_each_channel_in_both_orders():
    falling = [2.60, 2.49, 2.45, 2.405, 2.37, 2.30]
    assert lock.nearest_codes(falling) == {"2.40": 3, "2.48": 1}
    rising = list(reversed(falling))
    assert lock.nearest_codes(rising) == {"2.40": 2, "2.48": 4}
