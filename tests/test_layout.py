"""Tests of the drawn bank's bench."""

import math
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
import bank_bench  # noqa: E402
from kelso.spice import SimulationError  # noqa: E402

FIGURES = {"cbank0_ff": 1421.5, "cbank31_ff": 2001.6, "qbank31": 75.3, "vdd": 1.2}


def test_end_figures_are_taken_as_printed():
    ends = bank_bench.end_figures(FIGURES)
    assert ends == {"cbank0_ff": 1421.5, "cbank31_ff": 2001.6, "qbank31": 75.3}


@pytest.mark.parametrize("name", bank_bench.ENDS)
def test_a_missing_end_figure_fails(name):
    figures = {key: value for key, value in FIGURES.items() if key != name}
    with pytest.raises(SimulationError, match=name):
        bank_bench.end_figures(figures)


@pytest.mark.parametrize("value", [math.nan, math.inf, 0.0, -75.3])
def test_a_garbled_end_figure_fails(value):
    with pytest.raises(SimulationError, match="qbank31"):
        bank_bench.end_figures(dict(FIGURES, qbank31=value))


def test_bench_fails_without_its_corner(monkeypatch, capsys):
    for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_VDD", "SIGNOFF_CORNER"):
        monkeypatch.delenv(name, raising=False)
    assert bank_bench.main() == 1
    assert "FAILED" in capsys.readouterr().err
