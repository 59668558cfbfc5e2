"""Port counts of the project's blocks in every deck that instantiates them."""

import re
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
BLOCKS = ("bias", "pll", "vco", "varactor", "bank", "pump", "pfd", "pfd_flop", "filter", "buffer", "divider")


def joined_lines(text):
    """SPICE lines with their continuation lines joined, comments dropped."""
    lines = []
    for line in text.splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        elif line.strip() and not line.startswith("*"):
            lines.append(line)
    return lines


def port_counts():
    counts = {}
    for path in sorted((ROOT / "circuits").glob("*.sp")):
        for line in joined_lines(path.read_text()):
            words = line.split()
            if words[0].lower() == ".subckt":
                counts[words[1]] = len(words) - 2
    return counts


def instances(text, counts):
    """(name, block, node count) of each instance of a listed block."""
    found = []
    for line in joined_lines(text):
        words = [word for word in line.split() if "=" not in word]
        if words and words[0].lower().startswith("x") and words[-1] in counts:
            found.append((words[0], words[-1], len(words) - 2))
    return found


def test_instances_find_a_continued_line_and_a_wrong_count():
    counts = {"bias": 3}
    text = "* deck\nxgood a b\n+ c bias\nxbad a b bias\nxother a b c other w=1u\n"
    assert instances(text, counts) == [("xgood", "bias", 3), ("xbad", "bias", 2)]


def test_the_blocks_are_found():
    counts = port_counts()
    assert set(BLOCKS) <= set(counts)
    assert counts["bias"] == 8


@pytest.mark.parametrize("deck", sorted(path.name for path in (ROOT / "benches").glob("*.sp")))
def test_every_instance_has_its_block_s_ports(deck):
    counts = {name: count for name, count in port_counts().items() if name in BLOCKS}
    for name, block, nodes in instances((ROOT / "benches" / deck).read_text(), counts):
        assert nodes == counts[block], f"{deck}: {name} has {nodes} nodes, {block} has {counts[block]} ports"
