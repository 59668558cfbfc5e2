"""Tests of layout/latchup.py, LU.b in its full words, on layouts with known answers."""

import re
import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
KLAYOUT = shutil.which("klayout")


@pytest.fixture(scope="module")
def cases(tmp_path_factory):
    if KLAYOUT is None:
        pytest.fail("klayout is not installed, and the check runs in it")
    out = tmp_path_factory.mktemp("latchup")
    subprocess.run([KLAYOUT, "-zz", "-rd", f"out={out}", "-r", str(ROOT / "tests/latchup_layouts.py")],
                   check=True, capture_output=True, text=True)
    return out


def judge(*paths):
    names = " ".join(str(path) for path in paths)
    run = subprocess.run([KLAYOUT, "-zz", "-rd", f"gds={names}", "-r", str(ROOT / "layout/latchup.py")],
                         capture_output=True, text=True, timeout=300)
    return run.returncode, run.stdout + run.stderr


def figure(output):
    found = re.findall(r"farthest N\+Activ ([0-9.]+) um", output)
    assert len(found) == 1, output
    return float(found[0])


@pytest.mark.parametrize("case, distance, met", [
    ("near", 19.0, True),
    ("far", 21.0, False),
    ("long", 25.0, False),
    ("diagonal_near", 16.97, True),
    ("diagonal_far", 22.63, False),
    ("two_ascending", 22.0, False),
    ("two_descending", 22.0, False),
    ("not_nplus", 9.0, True),
    ("tie_in_nwell", 21.0, False),
])
def test_known_distances(cases, case, distance, met):
    code, output = judge(cases / f"{case}.gds")
    assert (code == 0) == met, output
    # the reach falls short of the circle by at most 0.12%, and the bisection ends within 0.005 um
    assert distance - 0.01 <= figure(output) <= distance * 1.0013 + 0.01, output
    assert ("pass" if met else "FAIL") in output


def test_parts_beyond_the_limit_are_named(cases):
    code, output = judge(cases / "long.gds")
    assert code == 1
    parts = re.findall(r"beyond 20.0 um: \(([-0-9.]+),([-0-9.]+);([-0-9.]+),([-0-9.]+)\)", output)
    assert len(parts) == 1, output
    left, bottom, right, top = map(float, parts[0])
    # the diffusion from 21 um out to its end at 25 um is beyond reach
    assert 20.9 <= left <= 21.0 and right == 26.0 and bottom == 0.0 and top == 1.0, output


def test_one_miss_among_several_layouts_fails(cases):
    code, output = judge(cases / "near.gds", cases / "far.gds")
    assert code == 1
    assert "1 of 2 layouts meet LU.b" in output


@pytest.mark.parametrize("case, reason", [
    ("no_tie", "no substrate tie"),
    ("no_nplus", "no N+Activ"),
    ("two_tops", "2 top cells"),
    ("digisub", "DigiSub"),
    ("garbled", "cannot judge"),
    ("missing", "cannot judge"),
])
def test_inputs_that_cannot_be_judged_fail(cases, case, reason):
    code, output = judge(cases / f"{case}.gds")
    assert code == 1
    assert reason in output and "FAIL" in output


def test_no_layout_named_fails():
    code, output = judge()
    assert code == 1 and "no GDS named" in output
