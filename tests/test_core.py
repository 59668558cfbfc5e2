"""Tests of the drawn core's bench."""

import math
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
import core_bench  # noqa: E402
from kelso.spice import SimulationError  # noqa: E402

FIGURES = {"amplitude_v": 0.651, "amplitude_classb_v": 0.70, "freq_ghz": 2.414, "supply_ma": 2.32, "bias.vvar_v": 0.9}


def test_core_figures_are_taken_as_printed():
    assert core_bench.core_figures(FIGURES) == {"amplitude_v": 0.651, "freq_ghz": 2.414, "supply_ma": 2.32}


@pytest.mark.parametrize("name", core_bench.FIGURES)
def test_a_missing_core_figure_fails(name):
    figures = {key: value for key, value in FIGURES.items() if key != name}
    with pytest.raises(SimulationError, match=name):
        core_bench.core_figures(figures)


@pytest.mark.parametrize("value", [math.nan, math.inf, 0.0, -0.651])
def test_a_garbled_amplitude_fails(value):
    with pytest.raises(SimulationError, match="amplitude_v"):
        core_bench.core_figures(dict(FIGURES, amplitude_v=value))


def test_bench_fails_without_its_corner(monkeypatch, capsys):
    for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_VDD", "SIGNOFF_CORNER"):
        monkeypatch.delenv(name, raising=False)
    assert core_bench.main() == 1
    assert "FAILED" in capsys.readouterr().err
