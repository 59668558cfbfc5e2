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


DETECTOR = """.subckt pfd ref fb up vdd vss
xup_flop up_q up_qn ref vdd reset_b vdd vss sg13g2_dfrbp_1
xreset_delay reset_b both vdd vss sg13g2_inv_1
.ends pfd
.subckt pump up vdd vss
xup_gate a up vdd vss sg13g2_inv_1
.ends pump
"""

CELLS = """.subckt sg13g2_inv_1 Y A VDD VSS
XN0 Y A VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1 m=1
.ends
.subckt sg13g2_dfrbp_1 Q Q_N CLK D RESET_B VDD VSS
XP0 Q net1 VDD VDD sg13_lv_pmos w=1.12u l=0.13u ng=1 m=1
.ends
"""


def test_detector_held_swaps_only_the_detector_cells():
    text = pump_split.detector_held(DETECTOR, CELLS)
    assert "vss sg13g2_dfrbp_1_held\n" in text and "both vdd vss sg13g2_inv_1_held\n" in text
    assert "xup_gate a up vdd vss sg13g2_inv_1\n" in text
    assert ".subckt sg13g2_inv_1_held Y A VDD VSS" in text and ".subckt sg13g2_dfrbp_1_held Q" in text
    assert text.count("mm_ok=0") == 2


@pytest.mark.parametrize("netlist, cells", [(DETECTOR.replace("pfd", "other"), CELLS),
                                            (DETECTOR, CELLS.split(".subckt sg13g2_dfrbp_1")[0])])
def test_detector_held_refuses_a_missing_detector_or_cell(netlist, cells):
    with pytest.raises(SimulationError):
        pump_split.detector_held(netlist, cells)


OWN_DETECTOR = """.subckt pfd ref fb up vdd vss
xup_flop up_q up_qn ref reset vdd vss pfd_flop
xreset_and reset up_q down_q vdd vss sg13g2_and2_1
xup_drive1_p up_int up_q vdd vdd sg13_lv_pmos w=4.48u l=0.13u
.ends pfd
.subckt pfd_flop q qn clk rst vdd vss
xslave_clk_n slave_mid clk vss vss sg13_lv_nmos w=4u l=0.13u
xout_p q qn vdd vdd sg13_lv_pmos w=4u l=0.13u
.ends pfd_flop
.subckt pump up vdd vss
xup_source a b vdd vdd sg13_lv_pmos w=240u l=1u ng=24
.ends pump
"""

AND_CELL = """.subckt sg13g2_and2_1 X A B VDD VSS
XN0 net4 A net2 VSS sg13_lv_nmos w=0.64u l=0.13u ng=1 m=1
.ends
"""


def test_detector_held_holds_its_own_transistors_and_flip_flops_but_not_the_pump():
    text = pump_split.detector_held(OWN_DETECTOR, AND_CELL)
    assert "l=0.13u mm_ok=0\n.ends pfd\n" in text
    assert "xslave_clk_n slave_mid clk vss vss sg13_lv_nmos w=4u l=0.13u mm_ok=0" in text
    assert "xout_p q qn vdd vdd sg13_lv_pmos w=4u l=0.13u mm_ok=0" in text
    assert "xup_source a b vdd vdd sg13_lv_pmos w=240u l=1u ng=24\n" in text
    assert "vss sg13g2_and2_1_held\n" in text and "xup_flop up_q up_qn ref reset vdd vss pfd_flop mm_ok=0" not in text
    assert text.count("mm_ok=0") == 4


def test_detector_held_refuses_a_missing_flip_flop():
    with pytest.raises(SimulationError):
        pump_split.detector_held(OWN_DETECTOR.split(".subckt pfd_flop")[0], AND_CELL)
