"""Tests of the kicked oscillator runs and the start comparison."""

import sys
from pathlib import Path
from types import SimpleNamespace

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
from kelso import common, oscillator, spice  # noqa: E402
from kelso.spice import SimulationError  # noqa: E402


def fake_environment(tmp_path):
    header = tmp_path / "header.spice"
    header.write_text("* corner\n")
    return SimpleNamespace(header=header, netlist=header, replacements={}, folder=tmp_path, corner="typ", vdd=1.2)


# one oscillator run

def test_oscillator_run_records_cpu_and_kick(tmp_path, monkeypatch):
    calls = []

    def fake_run(env, folder, deck, params):
        calls.append((deck, params))
        return spice.Figures({"freq_ghz": 2.5, "amplitude_v": 0.6}, cpu_seconds=4.0 + len(calls)), 9.0

    monkeypatch.setattr(common, "run", fake_run)
    env = fake_environment(tmp_path)
    kicked = common.Oscillator(env)
    assert kicked.frequency(0, 0.6) == 2.5
    assert kicked.frequency(31, 0.3) == 2.5
    assert kicked.cpu == [5.0, 6.0] and kicked.runs == 2 and kicked.seconds == 18.0
    assert calls[0][1]["kick_v"] == "0.7800"
    assert calls[1][1]["kick_v"] == f"{0.57 - 0.05 * 0.3:.4f}"

    rest = common.Oscillator(env, "vco_start.sp", kick=False)
    rest.figures(31, 0.3, "start")
    assert calls[-1][0] == "vco_start.sp" and "kick_v" not in calls[-1][1]


@pytest.mark.parametrize("figures", [{"amplitude_v": 0.6}, {"freq_ghz": 2.5, "amplitude_v": 0.1},
                                     {"freq_ghz": 2.5, "amplitude_v": float("nan")},
                                     {"freq_ghz": float("nan"), "amplitude_v": 0.6}])
def test_oscillator_run_refuses_a_run_with_no_oscillation(tmp_path, monkeypatch, figures):
    monkeypatch.setattr(common, "run", lambda *args: (spice.Figures(figures, cpu_seconds=1.0), 1.0))
    with pytest.raises(SimulationError, match="no oscillation"):
        common.Oscillator(fake_environment(tmp_path)).frequency(3, 0.6)


def test_steady_amplitude_follows_code_vctrl_and_corner():
    assert common.steady_amplitude("typ", 1.2, 0, 0.6) == pytest.approx(0.78)
    assert common.steady_amplitude("slow", 1.14, 31, 0.57) == pytest.approx(0.34)
    assert common.steady_amplitude("fast", 1.26, 0, 0.93) == pytest.approx(0.88 + 0.05 * 0.3)
    assert common.steady_amplitude("slow_cold", 1.14, 31, 0.57) == pytest.approx(0.39)
    assert common.steady_amplitude("unlisted", 1.14, 0, 0.57) == pytest.approx(0.78)


# start from rest against the kicked deck

def test_start_point_is_code_31_at_the_low_window_end():
    assert oscillator.start_point(1.2) == (31, pytest.approx(0.3))


def test_start_shift_is_kicked_less_from_rest():
    assert oscillator.start_shift(2.26412, {"freq_ghz": 2.26400}) == pytest.approx(0.12)
    assert oscillator.start_shift(2.26400, {"freq_ghz": 2.26412}) == pytest.approx(-0.12)


@pytest.mark.parametrize("start", [{}, {"freq_ghz": float("nan")}, {"amplitude_v": 0.3}])
def test_start_shift_refuses_a_missing_frequency(start):
    with pytest.raises(SimulationError):
        oscillator.start_shift(2.264, start)


@pytest.mark.parametrize("shift", [0.49, -0.49, 0.0])
def test_check_start_passes_a_small_shift(shift):
    oscillator.check_start(shift)


@pytest.mark.parametrize("shift", [0.5, -0.5, 1.2, -3.0, float("nan")])
def test_check_start_fails_a_shift_of_half_a_megahertz_or_more(shift):
    with pytest.raises(SimulationError):
        oscillator.check_start(shift)


# VVAR at the search's first window

def vvar_figures(**changes):
    values = {"vvar_settled_v": 1.03, "vvar_search_mv": -3.2, "vvar_start_amplitude_v": 0.6,
              "vvar_bypass_gate_v": 0.02}
    values.update(changes)
    return spice.Figures(values, cpu_seconds=40.0)


def test_vvar_departure_keeps_size_and_sign():
    assert oscillator.vvar_departure(vvar_figures()) == (pytest.approx(3.2), pytest.approx(-3.2))
    assert oscillator.vvar_departure(vvar_figures(vvar_search_mv=6.4)) == (pytest.approx(6.4), pytest.approx(6.4))


@pytest.mark.parametrize("name", ["vvar_settled_v", "vvar_search_mv", "vvar_start_amplitude_v", "vvar_bypass_gate_v"])
def test_vvar_departure_needs_every_figure(name):
    figures = vvar_figures()
    del figures[name]
    with pytest.raises(SimulationError, match=name):
        oscillator.vvar_departure(figures)
    with pytest.raises(SimulationError, match=name):
        oscillator.vvar_departure(vvar_figures(**{name: float("nan")}))


def test_vvar_departure_needs_a_running_core_and_a_closed_bypass():
    with pytest.raises(SimulationError, match="did not start"):
        oscillator.vvar_departure(vvar_figures(vvar_start_amplitude_v=0.05))
    with pytest.raises(SimulationError, match="bypass gate"):
        oscillator.vvar_departure(vvar_figures(vvar_bypass_gate_v=0.6))


def test_vvar_start_runs_its_deck_at_the_code(tmp_path, monkeypatch):
    calls = []

    def fake_run(env, folder, deck, params):
        calls.append((folder, deck, params))
        return vvar_figures(), 50.0

    monkeypatch.setattr(oscillator, "run", fake_run)
    figures = oscillator.vvar_start(fake_environment(tmp_path), 16)
    folder, deck, params = calls[0]
    assert deck == "vvar_start.sp" and params["code"] == 16 and folder.name == "vvar_start_code16"
    assert params["tbypass"] == oscillator.VVAR_START["tbypass"]
    assert figures.cpu_seconds == 40.0
