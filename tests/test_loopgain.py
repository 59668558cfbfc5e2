"""Tests of the loop gain mode."""

import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
from kelso import loopgain_mode  # noqa: E402
from kelso.spice import SimulationError  # noqa: E402


def test_fit_values_give_both_channels():
    params = loopgain_mode.recorded_fit("typ")
    gains = loopgain_mode.channel_gains(params, {"r_ohm": params.r_ohm, "c1_f": params.c1_f})
    assert list(gains) == ["2.40", "2.48"]
    for bandwidth, margin in gains.values():
        assert 1e6 < bandwidth < 10e6 and 30 < margin < 90


@pytest.mark.parametrize("scale", [0.5, 2.0])
def test_zero_resistor_scales_the_crossover(scale):
    # the crossover follows Icp R Kvco / (2 pi N) closely
    params = loopgain_mode.recorded_fit("typ")
    full = loopgain_mode.channel_gains(params, {"r_ohm": params.r_ohm, "c1_f": params.c1_f})
    scaled = loopgain_mode.channel_gains(params, {"r_ohm": params.r_ohm * scale, "c1_f": params.c1_f})
    for (bandwidth, _), (moved, _) in zip(full.values(), scaled.values()):
        assert moved == pytest.approx(bandwidth * scale, rel=0.25)


def test_smaller_zero_resistor_loses_margin():
    params = loopgain_mode.recorded_fit("typ")
    full = loopgain_mode.channel_gains(params, {"r_ohm": params.r_ohm, "c1_f": params.c1_f})
    half = loopgain_mode.channel_gains(params, {"r_ohm": params.r_ohm / 2, "c1_f": params.c1_f})
    for (_, margin), (_, halved) in zip(full.values(), half.values()):
        assert halved < margin


def test_missing_or_garbled_fit_fails(tmp_path, monkeypatch):
    with pytest.raises(SimulationError, match="nocorner"):
        loopgain_mode.recorded_fit("nocorner")
    (tmp_path / "fit_typ.json").write_text('{"corner": "typ", "vdd": 1.2')
    monkeypatch.setattr(loopgain_mode, "FITS", tmp_path)
    with pytest.raises(SimulationError):
        loopgain_mode.recorded_fit("typ")
    (tmp_path / "fit_typ.json").write_text((ROOT / "tests/cases/fit_slow.json").read_text())
    with pytest.raises(SimulationError, match="slow"):
        loopgain_mode.recorded_fit("typ")
