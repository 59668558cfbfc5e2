"""Tests of the hand-run deck tool."""

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
import deck  # noqa: E402


def test_subcircuits_split_by_name():
    text = ("* extracted\n.subckt bank outp outn\nc1 outp outn 1f\n.ends bank\n"
            ".subckt other a b\nr1 a b 1k\n.ends\n")
    found = deck.subcircuits(text)
    assert sorted(found) == ["bank", "other"]
    assert "c1 outp outn 1f" in found["bank"] and "r1" not in found["bank"]


def test_subcircuits_none_in_plain_text():
    assert deck.subcircuits("* no cells here\n") == {}
