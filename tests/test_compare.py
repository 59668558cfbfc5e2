"""Design-notes paragraph of the model comparison."""

import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
from model import compare  # noqa: E402

RESULTS = {"record": (17.93, 512.5e-9), "model": (13.38, 537.5e-9)}
ERRORS = {"overshoot": 25.36, "settling": 4.878}


def test_block_gives_both_figures_of_each_side():
    block = compare.notes_block([compare.paragraph("fit X", "run Y", RESULTS, ERRORS)])
    assert block.startswith(compare.NOTES_BEGIN) and block.rstrip().endswith(compare.NOTES_END)
    assert "overshot by 13.4% against the record's 17.9%" in " ".join(block.split())
    assert "settled to 2% in 537.5 ns against 512.5 ns, 4.9% apart" in " ".join(block.split())
    assert "17.9%, 25.4% apart" in " ".join(block.split())


def test_write_replaces_only_the_marked_block(tmp_path):
    notes = tmp_path / "notes.rst"
    block = compare.notes_block([compare.paragraph("old", "old", RESULTS, ERRORS)])
    notes.write_text("Before\n\n" + block + "\nAfter\n")
    swapped = {"record": RESULTS["model"], "model": RESULTS["record"]}
    compare.write_notes(notes, compare.notes_block([compare.paragraph("new", "new", swapped, ERRORS)]))
    text = notes.read_text()
    assert text.startswith("Before\n") and text.endswith("After\n")
    assert "reads: old" not in text and "reads: new" in text
    assert "overshot by 17.9% against the record's 13.4%" in " ".join(text.split())
    assert text.count(compare.NOTES_BEGIN) == 1


def test_write_appends_when_no_block(tmp_path):
    notes = tmp_path / "notes.rst"
    notes.write_text("Only text\n")
    compare.write_notes(notes, compare.notes_block([compare.paragraph("f", "r", RESULTS, ERRORS)]))
    assert notes.read_text().startswith("Only text\n\n" + compare.NOTES_BEGIN)


def test_write_refuses_one_marker_or_missing_file(tmp_path):
    notes = tmp_path / "notes.rst"
    notes.write_text(compare.NOTES_BEGIN + "\nno end\n")
    with pytest.raises(ValueError):
        compare.write_notes(notes, compare.notes_block([compare.paragraph("f", "r", RESULTS, ERRORS)]))
    with pytest.raises(OSError):
        block = compare.notes_block([compare.paragraph("f", "r", RESULTS, ERRORS)])
        compare.write_notes(tmp_path / "missing.rst", block)


def test_block_holds_a_paragraph_for_each_corner_in_order():
    swapped = {"record": RESULTS["model"], "model": RESULTS["record"]}
    block = compare.notes_block([compare.paragraph("fit typ", "run typ", RESULTS, ERRORS),
                                 compare.paragraph("fit slow", "run slow", swapped, ERRORS)])
    text = " ".join(block.split())
    assert text.index("reads: fit typ") < text.index("reads: fit slow")
    assert "overshot by 13.4% against the record's 17.9%" in text
    assert "overshot by 17.9% against the record's 13.4%" in text
    assert text.count("make model") == 1
