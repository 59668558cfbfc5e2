"""Tests of the pump start measurement."""

import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
from kelso import start_mode  # noqa: E402
from kelso.measure import MeasureError  # noqa: E402
from kelso.spice import SimulationError  # noqa: E402

ENABLE = start_mode.ENABLE_US * 1e-6
STOP = start_mode.STOP_US * 1e-6


def start_waves(ready_s=0.6e-6, settled_ua=100.0, trim_s=3.0e-6, offset_mv=2.5, peak_ma=3.0, points=4001):
    """A start with known times: the reference rises linearly from zero at the enable and reaches
    98% of its settled value exactly ready_s later; the replica falls linearly from 20 mV above
    its settled offset and comes within 2 mV of it exactly trim_s after the enable."""
    time = np.linspace(0.0, STOP, points)
    after = np.clip(time - ENABLE, 0.0, None)
    reference = settled_ua * np.minimum(0.98 * after / ready_s, 1.0)
    replica = offset_mv + np.maximum(20.0 - 18.0 * after / trim_s, 0.0)
    pump = np.where(time > ENABLE, 1.0, 0.0) + (peak_ma - 1.0) * np.exp(-((time - 2 * ENABLE) / 50e-9) ** 2)
    return {"time": time, "reference_ua": reference, "replica_mv": replica, "pump_ma": pump}


def write_data(path, waves):
    names = list(start_mode.COLUMNS) + ["v(vhold)"]
    rows = np.column_stack([waves[name] for name in start_mode.COLUMNS] + [np.full(waves["time"].size, 0.6)])
    path.write_text(" ".join(names) + "\n" + "\n".join(" ".join(f"{value:.9e}" for value in row) for row in rows))


# entry into a band

def test_entry_time_interpolates_at_the_band_edge():
    time = np.array([0.0, 1.0, 2.0, 3.0, 4.0])
    values = np.array([0.0, 0.0, 5.0, 9.5, 10.0])
    # |10 - v| falls from 5 at t=2 to 0.5 at t=3, and crosses 1 at t=2 + 4/4.5
    assert start_mode.entry_time(time, values, 10.0, 1.0, 0.5) == pytest.approx(2 + 4 / 4.5 - 0.5)


def test_entry_time_follows_an_approach_from_above_as_from_below():
    time = np.linspace(0.0, 4.0, 5)
    below = start_mode.entry_time(time, [0.0, 0.0, 5.0, 9.5, 10.0], 10.0, 1.0, 0.0)
    above = start_mode.entry_time(time, [20.0, 20.0, 15.0, 10.5, 10.0], 10.0, 1.0, 0.0)
    assert below == pytest.approx(above)


def test_entry_time_is_none_when_the_last_sample_lies_outside():
    assert start_mode.entry_time([0.0, 1.0, 2.0], [0.0, 5.0, 8.0], 10.0, 1.0, 0.0) is None


@pytest.mark.parametrize("time, values, band, start", [
    ([0.0, 1.0], [1.0, 1.0], 0.0, 0.0),
    ([0.0, 1.0], [1.0, 1.0], 1.0, 2.0),
    ([0.0, 0.0], [1.0, 1.0], 1.0, 0.0),
    ([0.0, 1.0], [1.0, np.nan], 1.0, 0.0),
    ([0.0], [1.0], 1.0, 0.0),
])
def test_entry_time_refuses_a_garbled_waveform(time, values, band, start):
    with pytest.raises(MeasureError):
        start_mode.entry_time(time, values, 0.0, band, start)


# figures of a start

def test_start_figures_give_the_known_ready_and_trim_times():
    result = start_mode.start_figures(start_waves(ready_s=0.6e-6, trim_s=3.0e-6, peak_ma=3.0), ENABLE)
    assert result["pump_ready_us"] == pytest.approx(0.6, abs=0.01)
    assert result["trim_settle_us"] == pytest.approx(3.0, abs=0.01)
    assert result["reference_ua"] == pytest.approx(100.0)
    assert result["replica_offset_mv"] == pytest.approx(2.5)
    assert result["pump_peak_ma"] == pytest.approx(3.0, abs=1e-3)
    assert result["notes"] == []


def test_the_peak_leaves_out_the_supply_ramp_before_the_enable():
    waves = start_waves(peak_ma=3.0)
    waves["pump_ma"] = np.where(waves["time"] < 0.5 * ENABLE, 50.0, waves["pump_ma"])
    assert start_mode.start_figures(waves, ENABLE)["pump_peak_ma"] == pytest.approx(3.0, abs=1e-3)


def test_start_figures_tell_a_fast_start_from_a_slow_one():
    fast = start_mode.start_figures(start_waves(ready_s=0.3e-6), ENABLE)
    slow = start_mode.start_figures(start_waves(ready_s=1.2e-6), ENABLE)
    assert fast["pump_ready_us"] == pytest.approx(0.3, abs=0.01)
    assert slow["pump_ready_us"] == pytest.approx(1.2, abs=0.01)


def test_start_figures_count_from_the_enable_rather_than_from_time_zero():
    waves = start_waves(ready_s=0.6e-6)
    shifted = start_mode.start_figures(waves, ENABLE + 0.1e-6)
    assert shifted["pump_ready_us"] == pytest.approx(0.5, abs=0.01)


def test_a_dead_pump_gives_the_run_length_and_says_so():
    waves = start_waves()
    waves["reference_ua"] = np.full(waves["time"].size, 0.05)
    result = start_mode.start_figures(waves, ENABLE)
    assert result["pump_ready_us"] == pytest.approx((STOP - ENABLE) * 1e6)
    assert any("never ready" in note for note in result["notes"])


def test_a_reference_that_never_settles_gives_the_run_length():
    waves = start_waves()
    waves["reference_ua"] = 100.0 + 10.0 * np.sin(2 * np.pi * waves["time"] / 1e-6)
    result = start_mode.start_figures(waves, ENABLE)
    assert result["pump_ready_us"] == pytest.approx((STOP - ENABLE) * 1e6)
    assert any("still moves" in note for note in result["notes"])


def test_a_late_recovery_is_timed_rather_than_refused():
    waves = start_waves(ready_s=8.0e-6)
    result = start_mode.start_figures(waves, ENABLE)
    assert result["pump_ready_us"] == pytest.approx(8.0, abs=0.02)


def test_the_trim_band_lies_about_the_offset_on_either_side():
    above = start_mode.start_figures(start_waves(trim_s=3.0e-6, offset_mv=2.5), ENABLE)
    below = start_mode.start_figures(start_waves(trim_s=1.5e-6, offset_mv=-2.5), ENABLE)
    assert above["trim_settle_us"] == pytest.approx(3.0, abs=0.01)
    assert below["trim_settle_us"] == pytest.approx(1.5, abs=0.01)
    assert below["replica_offset_mv"] == pytest.approx(-2.5)


@pytest.mark.parametrize("replica", [
    lambda time: np.full(time.size, 30.0),
    lambda time: 1.0 + 5.0 * time / STOP,
])
def test_a_trim_that_runs_out_of_range_or_still_moves_gives_the_run_length(replica):
    waves = start_waves()
    waves["replica_mv"] = replica(waves["time"])
    result = start_mode.start_figures(waves, ENABLE)
    assert result["trim_settle_us"] == pytest.approx((STOP - ENABLE) * 1e6)
    assert any("trim never settled" in note for note in result["notes"])


# the deck's output

def test_read_waveforms_round_trips_the_data_file(tmp_path):
    waves = start_waves()
    write_data(tmp_path / "start.data", waves)
    read = start_mode.read_waveforms(tmp_path / "start.data")
    assert read["reference_ua"] == pytest.approx(waves["reference_ua"])
    assert read["pump_ma"] == pytest.approx(waves["pump_ma"])


def test_read_waveforms_refuses_a_missing_file(tmp_path):
    with pytest.raises(SimulationError):
        start_mode.read_waveforms(tmp_path / "start.data")


@pytest.mark.parametrize("text", [
    "",
    "time reference_ua replica_mv\n0 1 2\n1 1 2\n",
    "time reference_ua replica_mv pump_ma\n0 1 2 3\n1 1 x 3\n",
    "time reference_ua replica_mv pump_ma\n0 1 2 3\n1 1 2\n",
    "time reference_ua replica_mv pump_ma\n0 1 2 3\n0 1 2 3\n",
    "time reference_ua replica_mv pump_ma\n0 1 2 3\n1 nan 2 3\n",
])
def test_read_waveforms_refuses_a_garbled_file(tmp_path, text):
    (tmp_path / "start.data").write_text(text)
    with pytest.raises(SimulationError):
        start_mode.read_waveforms(tmp_path / "start.data")


def test_deck_times_refuse_a_log_without_them():
    with pytest.raises(SimulationError):
        start_mode.deck_times({"enable_s": ENABLE}, "run.log")
    with pytest.raises(SimulationError):
        start_mode.deck_times({"enable_s": ENABLE, "stop_s": 2 * STOP}, "run.log")
    assert start_mode.deck_times({"enable_s": ENABLE, "stop_s": STOP}, "run.log") == (ENABLE, STOP)
