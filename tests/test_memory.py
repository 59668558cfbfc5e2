"""Tests of the pump memory measurement."""

import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
from kelso import measure, memory_mode  # noqa: E402
from kelso.measure import MeasureError  # noqa: E402
from kelso.spice import SimulationError  # noqa: E402

LATE = memory_mode.LATE_CYCLES
ON = memory_mode.ON_CYCLES


def deck_figures(late_fc, first_fc, second_fc):
    """Figures as the deck prints them: integrated charge in volts on 1 pF at each boundary."""
    first = np.concatenate([[0.0], np.cumsum(np.concatenate([late_fc, first_fc]))]) / 1e3
    second = np.concatenate([[0.0], np.cumsum(second_fc)]) / 1e3
    figures = {f"first_charge_{index}": value for index, value in enumerate(first)}
    figures.update({f"second_charge_{index}": value for index, value in enumerate(second)})
    figures.update({"vctrl_carried_v": 0.73, "c1_carried_v": 0.64, "vctrl_second_v": 0.73, "c1_second_v": 0.64})
    return figures


# cycle charges and their difference

def test_cycle_charges_follow_the_integrated_charge_in_order():
    assert measure.cycle_charges([0.0, 2.0, 3.5, 3.0]) == pytest.approx([2.0, 1.5, -0.5])


@pytest.mark.parametrize("integrated", [[], [1.0], [0.0, np.nan], [[0.0, 1.0]], [0.0, np.inf, 1.0]])
def test_cycle_charges_refuse_a_short_or_garbled_record(integrated):
    with pytest.raises(MeasureError):
        measure.cycle_charges(integrated)


def test_largest_difference_takes_the_worst_cycle_in_either_order():
    first = [1.0, 4.0, -2.0]
    second = [1.5, 1.0, 0.5]
    assert measure.largest_difference(first, second) == pytest.approx(3.0)
    assert measure.largest_difference(second, first) == pytest.approx(3.0)
    assert measure.largest_difference([0.0, -3.0], [0.0, 0.0]) == pytest.approx(3.0)


@pytest.mark.parametrize("first, second", [([], []), ([1.0, 2.0], [1.0]), ([1.0], [np.nan]), ([[1.0]], [[1.0]])])
def test_largest_difference_refuses_unequal_or_garbled_lists(first, second):
    with pytest.raises(MeasureError):
        measure.largest_difference(first, second)


# figures of the deck

def test_memory_figures_give_a_known_answer_in_femtocoulombs():
    late = np.full(LATE, 150.0)
    first = np.array([25.0, 27.0, 22.0, 15.0, 6.0])
    second = np.array([15.0, 12.0, 6.0, 0.0, -3.0])
    result = memory_mode.memory_figures(deck_figures(late, first, second), "run.log")
    assert result["charge_fc"] == pytest.approx(16.0, abs=1e-9)
    assert result["first_fc"] == pytest.approx(first)
    assert result["second_fc"] == pytest.approx(second)
    assert result["late_fc"] == pytest.approx(late)


def test_memory_figures_pick_the_worst_whichever_run_reads_higher():
    late = np.full(LATE, 150.0)
    low = np.array([1.0, 0.0, 0.0, 0.0, 0.0])
    high = np.array([1.2, 0.0, -0.7, 0.0, 0.0])
    forward = memory_mode.memory_figures(deck_figures(late, low, high), "run.log")["charge_fc"]
    backward = memory_mode.memory_figures(deck_figures(late, high, low), "run.log")["charge_fc"]
    assert forward == pytest.approx(0.7, abs=1e-9)
    assert backward == pytest.approx(0.7, abs=1e-9)


def test_memory_figures_ignore_the_late_cycles():
    quiet = np.zeros(ON)
    result = memory_mode.memory_figures(deck_figures(np.full(LATE, 200.0), quiet, quiet), "run.log")
    assert result["charge_fc"] == pytest.approx(0.0, abs=1e-9)


def test_memory_figures_refuse_a_missing_boundary():
    figures = deck_figures(np.zeros(LATE), np.zeros(ON), np.zeros(ON))
    del figures[f"second_charge_{ON}"]
    with pytest.raises(SimulationError, match=f"second_charge_{ON}"):
        memory_mode.memory_figures(figures, "run.log")


@pytest.mark.parametrize("name", ["first_charge_12", "c1_carried_v"])
def test_memory_figures_refuse_a_garbled_value(name):
    figures = deck_figures(np.zeros(LATE), np.zeros(ON), np.zeros(ON))
    figures[name] = float("nan")
    with pytest.raises(SimulationError):
        memory_mode.memory_figures(figures, "run.log")
