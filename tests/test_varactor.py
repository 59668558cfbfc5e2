"""Tests of the varactor bench's capacitance and Q."""

import cmath
import math
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
import varactor_bench  # noqa: E402
from kelso import measure  # noqa: E402
from kelso.spice import FIGURE  # noqa: E402

F = 2.44e9
OMEGA = 2 * math.pi * F


def parallel(farads, ohms):
    return 1 / ohms + 1j * OMEGA * farads


def printed(admittances):
    """The figures that the deck prints for each point's admittance."""
    figures = {"vhold_v": 0.6, "vvar_v": 1.03}
    for point, admittance in admittances.items():
        figures[f"yre_{point}"] = admittance.real
        figures[f"yim_{point}"] = admittance.imag
    return figures


def test_a_capacitor_with_a_parallel_resistor_gives_its_c_and_q():
    farads, q = measure.capacitance_q(parallel(150e-15, 2000.0), F)
    assert farads == pytest.approx(150e-15, rel=1e-9)
    assert q == pytest.approx(OMEGA * 150e-15 * 2000.0, rel=1e-9)


def test_a_capacitor_with_a_series_resistor_gives_its_q_and_the_parallel_c():
    farads, ohms = 100e-15, 25.0
    farads_seen, q = measure.capacitance_q(1 / (ohms + 1 / (1j * OMEGA * farads)), F)
    q_series = 1 / (OMEGA * ohms * farads)
    assert q == pytest.approx(q_series, rel=1e-9)
    assert farads_seen == pytest.approx(farads / (1 + 1 / q_series ** 2), rel=1e-9)


@pytest.mark.parametrize("admittance", [complex(math.nan, 1e-3), complex(1e-4, math.inf), complex(1e-4, -1e-3),
                                        complex(0.0, 1e-3), complex(-1e-4, 1e-3), "1e-3", None])
def test_a_garbled_admittance_fails(admittance):
    with pytest.raises(measure.MeasureError):
        measure.capacitance_q(admittance, F)


@pytest.mark.parametrize("frequency", [0.0, -F, math.nan])
def test_a_garbled_frequency_fails(frequency):
    with pytest.raises(measure.MeasureError):
        measure.capacitance_q(parallel(150e-15, 2000.0), frequency)


def test_the_span_is_the_fall_from_the_low_end_to_the_high_end():
    figures = varactor_bench.varactor_figures(printed({"low": parallel(190e-15, 1e4), "hold": parallel(155e-15, 8e3),
                                                       "high": parallel(80e-15, 1e4)}))
    assert figures["span_ff"] == pytest.approx(110.0, rel=1e-9)
    assert figures["c_hold_ff"] == pytest.approx(155.0, rel=1e-9)
    assert figures["q_low"] == pytest.approx(OMEGA * 190e-15 * 1e4, rel=1e-9)


@pytest.mark.parametrize("name", ["yre_low", "yim_hold", "yim_high"])
def test_a_missing_point_fails(name):
    figures = printed({point: parallel(100e-15, 1e4) for point in varactor_bench.POINTS})
    del figures[name]
    with pytest.raises(measure.MeasureError, match=name):
        varactor_bench.varactor_figures(figures)


@pytest.mark.skipif(shutil.which("ngspice") is None, reason="ngspice is not installed")
def test_the_deck_drive_gives_a_known_capacitor_and_resistor(tmp_path):
    """The bench deck's drive and print lines on 150 fF and 5 kOhm between the tank nodes."""
    deck = tmp_path / "rc.sp"
    deck.write_text("""* known capacitor and resistor
vdrivep outp 0 dc 0.55 ac 0.5
vdriven outn 0 dc 0.55 ac 0.5 180
cknown outp outn 150f
rknown outp outn 5k
.control
ac lin 1 2.44e9 2.44e9
let y = -i(vdrivep)
let yre = real(y)
let yim = imag(y)
echo "yre_hold = $&yre"
echo "yim_hold = $&yim"
.endc
.end
""")
    run = subprocess.run(["ngspice", "-b", str(deck)], cwd=tmp_path, capture_output=True, text=True, timeout=60)
    figures = {match[1]: float(match[2]) for line in run.stdout.splitlines() if (match := FIGURE.match(line))}
    farads, q = measure.capacitance_q(measure.printed_admittance(figures, "hold"), F)
    assert farads == pytest.approx(150e-15, rel=1e-4)
    assert q == pytest.approx(OMEGA * 150e-15 * 5e3, rel=1e-4)
    assert cmath.isclose(complex(figures["yre_hold"], figures["yim_hold"]), parallel(150e-15, 5e3), rel_tol=1e-4)


def test_bench_fails_without_its_corner(monkeypatch, capsys):
    for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_VDD", "SIGNOFF_CORNER"):
        monkeypatch.delenv(name, raising=False)
    assert varactor_bench.main() == 1
    assert "FAILED" in capsys.readouterr().err
