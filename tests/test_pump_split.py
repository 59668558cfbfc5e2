"""Tests of the pump's split by mismatch source."""

import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
import pump_split  # noqa: E402
from kelso.spice import SimulationError  # noqa: E402

HEADER = """* slow
.lib /pdk/models/cornerMOSlv.lib mos_ss
.lib /pdk/models/cornerMOShv.lib mos_ss
.lib /pdk/models/cornerRES.lib res_wcs
.option seed=1
.temp 27
"""

NETLIST = """.subckt pump a b vdd vss
xup_source a b vdd vdd sg13_lv_pmos w=240u l=1u ng=24
xup_gate a b vdd vss sg13g2_nand2_2
xload a b vss rppd w=1u l=19u
XN0 net1 A1 net2 VSS sg13_lv_nmos w=640.00n l=130.00n ng=1 m=1
.ends pump
"""


def test_mismatch_header_swaps_both_libraries_and_the_seed():
    text = pump_split.mismatch_header(HEADER, 7)
    assert text.count("mos_ss_mismatch\n") == 2
    assert "res_wcs\n" in text and ".option seed=7\n" in text and "seed=1\n" not in text


@pytest.mark.parametrize("header", [HEADER.replace(".option seed=1\n", ""),
                                    HEADER.replace(".lib /pdk/models/cornerMOShv.lib mos_ss\n", ""), ""])
def test_mismatch_header_refuses_a_header_without_its_lines(header):
    with pytest.raises(SimulationError):
        pump_split.mismatch_header(header, 3)


def test_held_at_nominal_marks_every_kit_transistor_and_nothing_else():
    text = pump_split.held_at_nominal(NETLIST)
    lines = text.splitlines()
    assert lines[1].endswith("ng=24 mm_ok=0") and lines[4].endswith("m=1 mm_ok=0")
    assert text.count("mm_ok=0") == 2
    assert lines[2] == "xup_gate a b vdd vss sg13g2_nand2_2" and lines[3] == "xload a b vss rppd w=1u l=19u"


def test_held_at_nominal_refuses_a_netlist_without_transistors():
    with pytest.raises(SimulationError):
        pump_split.held_at_nominal(".subckt empty a\nrload a 0 1k\n.ends empty\n")
