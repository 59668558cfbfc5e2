"""Merging of parallel fingers in the project's own extraction (layout/fingers.py)."""

import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "layout"))
import fingers  # noqa: E402

NMOS = "sg13_lv_nmos"


def finger(name, drain, gate, source, ad="0.76p", as_="0.76p", pd="4.38u", ps="4.38u", w="4u"):
    return f"{name} {drain} {gate} {source} vss {NMOS} ad={ad} pd={pd} as={as_} ps={ps} w={w} l=0.13u pre_layout=0"


def values(line):
    return dict(word.split("=") for word in line.split() if "=" in word)


def test_three_alike_fingers_become_one_of_m_3():
    lines = fingers.merge([finger(f"X{n}", "outp", "outn", "tail") for n in range(3)])
    assert len(lines) == 1
    assert values(lines[0])["m"] == "3"
    assert lines[0].split()[1:6] == ["outp", "outn", "tail", "vss", NMOS]


def test_swapped_drain_and_source_merge_with_their_junctions():
    # unequal junctions, in both orders: the source side's 1.36p follows the net it belongs to
    first = finger("X0", "outp", "g", "tail", ad="0.76p", as_="1.36p", pd="4.38u", ps="8.68u")
    second = finger("X1", "tail", "g", "outp", ad="1.36p", as_="0.76p", pd="8.68u", ps="4.38u")
    for order in ([first, second], [second, first]):
        lines = fingers.merge(order)
        assert len(lines) == 1
        words, found = lines[0].split(), values(lines[0])
        assert found["m"] == "2"
        junction = {words[1]: (found["ad"], found["pd"]), words[3]: (found["as"], found["ps"])}
        assert junction == {"outp": ("0.76p", "4.38u"), "tail": ("1.36p", "8.68u")}


def test_fingers_that_differ_stay_apart():
    lines = fingers.merge([finger("X0", "a", "g", "b"), finger("X1", "a", "g", "b", ad="1.7p"),
                           finger("X2", "a", "g", "b", w="5u"), finger("X3", "a", "g2", "b")])
    assert len(lines) == 4
    assert all("m=" not in line for line in lines)


def test_other_lines_are_kept_in_place():
    lines = fingers.merge(["X9 vvar vss cap_cmim l=70u w=70u", finger("X0", "a", "g", "b"),
                           "C0 a b 1f", finger("X1", "a", "g", "b")])
    assert lines[0] == "X9 vvar vss cap_cmim l=70u w=70u"
    assert lines[2] == "C0 a b 1f"
    assert len(lines) == 3 and values(lines[1])["m"] == "2"


def test_total_width_is_kept():
    lines = fingers.merge([finger(f"X{n}", "a", "g", "b") for n in range(22)] + [finger("X99", "c", "g", "b")])
    total = sum(float(values(line)["w"].rstrip("u")) * int(values(line).get("m", 1)) for line in lines)
    assert total == pytest.approx(23 * 4)


def test_a_garbled_value_fails():
    with pytest.raises(ValueError):
        fingers.merge(["X0 a g b vss sg13_lv_nmos w= l=0.13u"])


def test_a_finger_that_already_has_m_fails():
    with pytest.raises(ValueError):
        fingers.merge([finger("X0", "a", "g", "b") + " m=2"])
