"""Tuning port deck on linear stand-ins with a known answer."""

import os
import sys
from pathlib import Path
from types import SimpleNamespace

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
import deck  # noqa: E402
from kelso.spice import SimulationError, run  # noqa: E402

RESISTOR = 5e3
COUPLING = 2e-12
CHANNEL = 0.5e-12
PUMP = 0.2e-12
DRAWN = 0.5e-12

STAND_INS = f"""
.subckt bias vdd vss enable vvar_bypass ibias_pump ibias_vco vhold vvar
rvar vvar vss 1m
rhold vhold vss 1k
rpump ibias_pump vss 1k
rvco ibias_vco vss 1k
.ends bias
.subckt pump up upb dn dnb enable hold vhold ibias out vc1 vdd vss
cout out vss {PUMP}
.ends pump
.subckt filter out vc1 vss
rzero out vc1 7.2k
cone vc1 vss 33p
ctwo out vss {DRAWN}
.ends filter
.subckt vco outp outn classb_enable classc_enable ibias vdd vss
rp outp vss 1m
rn outn vss 1m
.ends vco
.subckt bank outp outn bank4 bank3 bank2 bank1 bank0 vdd vss
cfixed outp outn 1p
.ends bank
.subckt varactor outp outn vctrl vvar vss
ccouplep outp gatep {COUPLING}
ccouplen outn gaten {COUPLING}
cchannelp vctrl gatep {CHANNEL}
cchanneln vctrl gaten {CHANNEL}
rbiasp gatep vvar {RESISTOR}
rbiasn gaten vvar {RESISTOR}
.ends varactor
.subckt coil outp outn vss
lcoil outp outn 2n
.ends coil
"""


def environment(tmp_path, cells):
    corner = deck.corners()["typ"]
    header = tmp_path / "corner.spice"
    header.write_text(deck.header("typ", corner, os.environ.get("PDK_ROOT", "/opt/pdk")))
    netlist = tmp_path / "circuits.spice"
    netlist.write_text(cells)
    return SimpleNamespace(header=header, netlist=netlist, replacements={})


def expected_capacitance():
    frequencies = np.linspace(4e6, 20e6, 17)
    s = 2j * np.pi * frequencies
    branch = s * CHANNEL * (1 + s * RESISTOR * COUPLING) / (1 + s * RESISTOR * (COUPLING + CHANNEL))
    rest = np.imag(2 * branch) / np.imag(s) + PUMP
    return np.mean(rest) + DRAWN


def test_known_pole_and_zero(tmp_path):
    print("tuning deck on stand-ins: known pole, zero and capacitance")
    env = environment(tmp_path, STAND_INS)
    figures, _ = run(env, tmp_path / "run", "tuning.sp", {"vctrl_set": "0.6"})
    pole = 1e-6 / (2 * np.pi * RESISTOR * (COUPLING + CHANNEL))
    zero = 1e-6 / (2 * np.pi * RESISTOR * COUPLING)
    assert figures["tuning_pole_mhz"] == pytest.approx(pole, rel=0.01)
    assert figures["tuning_zero_mhz"] == pytest.approx(zero, rel=0.01)
    assert figures["tuning_pole_mhz"] < figures["tuning_zero_mhz"]
    # the wire load is the kit's estimate, a few femtofarads
    assert figures["vctrl_cap_loop_pf"] == pytest.approx(expected_capacitance() * 1e12, abs=0.01)


def test_missing_varactor_fails(tmp_path):
    print("tuning deck without a varactor must fail")
    cells = STAND_INS[:STAND_INS.index(".subckt varactor")] + STAND_INS[STAND_INS.index(".subckt coil"):]
    env = environment(tmp_path, cells)
    with pytest.raises(SimulationError):
        run(env, tmp_path / "run", "tuning.sp", {"vctrl_set": "0.6"})


def test_unknown_parameter_fails(tmp_path):
    print("tuning deck with an unknown parameter must fail")
    env = environment(tmp_path, STAND_INS)
    with pytest.raises(SimulationError):
        run(env, tmp_path / "run", "tuning.sp", {"vctrl": "0.6"})
