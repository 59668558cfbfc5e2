"""Tests of the loop gain check."""

import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
import loop_gain_check  # noqa: E402
from model.parameters import Parameters  # noqa: E402

FIT = ROOT / "tests/cases/fit_typ.json"


def test_drawn_filter_of_the_fit_meets_both_rows():
    params = Parameters.from_json(FIT)
    results = loop_gain_check.judge(params, {"r_ohm": params.r_ohm, "c1_f": params.c1_f})
    assert [name for name, *_ in results] == ["2.40", "2.48"]
    assert all(met for *_, met in results)


def test_half_the_zero_resistor_misses_bandwidth():
    params = Parameters.from_json(FIT)
    full = loop_gain_check.judge(params, {"r_ohm": params.r_ohm, "c1_f": params.c1_f})
    half = loop_gain_check.judge(params, {"r_ohm": params.r_ohm / 2, "c1_f": params.c1_f})
    for (_, bandwidth, _, _), (_, halved, _, met) in zip(full, half):
        # the crossover follows Icp R Kvco / (2 pi N) closely
        assert halved == pytest.approx(bandwidth / 2, rel=0.25)
        assert not met


def test_garbled_fit_fails(tmp_path):
    garbled = tmp_path / "fit.json"
    garbled.write_text('{"corner": "typ", "vdd": 1.2')
    assert loop_gain_check.main(["--fit", str(garbled)]) == 1
    assert loop_gain_check.main(["--fit", str(tmp_path / "none.json")]) == 1
