"""Tests of the flow's report figures."""

import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "flow"))
from reports import ReportError, derate_pct, figures, figures_from, route_violations  # noqa: E402

DERATES = "applied: set_timing_derate -early 0.9500\napplied: set_timing_derate -late 1.0500\n"


def route_log(drc=0, antenna=0):
    return ("    Completing 90% with 13 violations.\n"
            "[INFO DRT-0199]   Number of violations = 91.\n"
            "[INFO ANT-0002] Found 4 net violations.\n"
            "[INFO ANT-0001] Found 6 pin violations.\n"
            f"[INFO DRT-0199]   Number of violations = {drc}.\n"
            "[INFO GRT-0012] Found 0 antenna violations.\n"
            f"[INFO ANT-0002] Found {antenna} net violations.\n"
            "[INFO ANT-0001] Found 0 pin violations.\n")


def timing_report(corner, setup, hold, derates=DERATES):
    return (f"[INFO RCX-0443] 1431 nets finished\n{derates}corner: {corner}\n"
            "                                  8.42   slack (MET)\n"
            f"worst slack max {setup}\nworst slack min {hold}\n")


# Known answers

def test_figures_of_a_clean_run():
    found = figures(route_log(), {"slow": timing_report("slow", 2.1269, 0.2381),
                                  "fast": timing_report("fast", 3.7256, 0.0992)})
    print(found)
    assert found == {"route_violations": 0, "setup_slack_ns": 2.1269, "hold_slack_ns": 0.0992,
                     "derate_pct": pytest.approx(5.0)}


def test_route_violations_are_the_last_counts_added():
    assert route_violations(route_log(drc=3, antenna=2)) == 5
    assert route_violations(route_log(drc=0, antenna=1)) == 1


@pytest.mark.parametrize("early, late, percent", [(0.95, 1.05, 5.0), (0.98, 1.05, 2.0),
                                                  (0.95, 1.10, 5.0), (1.0, 1.05, 0.0)])
def test_derate_is_the_smaller_side(early, late, percent):
    text = f"applied: set_timing_derate -early {early}\napplied: set_timing_derate -late {late}\n"
    assert derate_pct(text) == pytest.approx(percent)


def test_derate_split_by_type_takes_the_least():
    text = ("applied: set_timing_derate -early 0.9500\n"
            "applied: set_timing_derate -net_delay -early 0.9700\n"
            "applied: set_timing_derate -cell_delay -late 1.0600\n"
            "applied: set_timing_derate -net_delay -late 1.0800\n")
    assert derate_pct(text) == pytest.approx(3.0)


def test_derate_above_one_early_is_negative():
    text = "applied: set_timing_derate -early 1.0500\napplied: set_timing_derate -late 1.0500\n"
    assert derate_pct(text) == pytest.approx(-5.0)


# Worst of the corners

@pytest.mark.parametrize("slow, fast", [((0.5, 0.3), (1.5, 0.1)), ((1.5, 0.1), (0.5, 0.3))])
def test_worst_slack_is_picked_in_either_order(slow, fast):
    found = figures(route_log(), {"slow": timing_report("slow", *slow),
                                  "fast": timing_report("fast", *fast)})
    assert found["setup_slack_ns"] == 0.5
    assert found["hold_slack_ns"] == 0.1


@pytest.mark.parametrize("order", [("slow", "fast"), ("fast", "slow")])
def test_negative_slack_wins_in_either_order(order):
    values = {order[0]: (-0.25, -0.02), order[1]: (0.75, 0.04)}
    found = figures(route_log(), {corner: timing_report(corner, *values[corner]) for corner in ("slow", "fast")})
    assert found["setup_slack_ns"] == -0.25
    assert found["hold_slack_ns"] == -0.02


def test_least_derate_of_the_corners():
    weak = "applied: set_timing_derate -early 0.9700\napplied: set_timing_derate -late 1.0500\n"
    for corners in (("slow", "fast"), ("fast", "slow")):
        texts = {corners[0]: timing_report(corners[0], 1.0, 0.2, weak),
                 corners[1]: timing_report(corners[1], 1.0, 0.2)}
        assert figures(route_log(), texts)["derate_pct"] == pytest.approx(3.0)


# Missing and garbled reports

def test_missing_report_file_fails(tmp_path):
    route = tmp_path / "5_2_route.log"
    route.write_text(route_log())
    slow = tmp_path / "slow.log"
    slow.write_text(timing_report("slow", 1.0, 0.2))
    with pytest.raises(ReportError, match="missing"):
        figures_from(route, {"slow": slow, "fast": tmp_path / "fast.log"})
    with pytest.raises(ReportError, match="missing"):
        figures_from(tmp_path / "none.log", {"slow": slow, "fast": slow})


def test_missing_corner_fails():
    with pytest.raises(ReportError, match="fast"):
        figures(route_log(), {"slow": timing_report("slow", 1.0, 0.2)})


def test_report_of_the_wrong_corner_fails():
    with pytest.raises(ReportError, match="names the corners"):
        figures(route_log(), {"slow": timing_report("slow", 1.0, 0.2), "fast": timing_report("slow", 1.0, 0.2)})


@pytest.mark.parametrize("setup, hold", [("INF", 0.2), (1.0, "-"), ("1.0.2", 0.2), ("", 0.2)])
def test_unparsed_slack_fails(setup, hold):
    texts = {"slow": timing_report("slow", setup, hold), "fast": timing_report("fast", 1.0, 0.2)}
    with pytest.raises(ReportError):
        figures(route_log(), texts)


def test_missing_or_repeated_slack_line_fails():
    text = timing_report("slow", 1.0, 0.2)
    for garbled in (text.replace("worst slack min 0.2\n", ""), text + "worst slack max 0.5\n"):
        with pytest.raises(ReportError, match="not one"):
            figures(route_log(), {"slow": garbled, "fast": timing_report("fast", 1.0, 0.2)})


@pytest.mark.parametrize("derates", [
    "",
    "applied: set_timing_derate -early 0.9500\n",
    "applied: set_timing_derate -late 1.0500\n",
    "applied: set_timing_derate -cell_delay -early 0.95\napplied: set_timing_derate -late 1.05\n",
    "applied: set_timing_derate -early 0.95 [get_cells u1]\napplied: set_timing_derate -late 1.05\n",
    "applied: set_timing_derate 0.95\napplied: set_timing_derate -late 1.05\n",
])
def test_missing_or_garbled_derate_fails(derates):
    texts = {"slow": timing_report("slow", 1.0, 0.2, derates), "fast": timing_report("fast", 1.0, 0.2)}
    with pytest.raises(ReportError):
        figures(route_log(), texts)


@pytest.mark.parametrize("text", ["", "[INFO DRT-0199]   Number of violations = 0.\n",
                                  "[INFO ANT-0002] Found 0 net violations.\n",
                                  "[INFO DRT-0199]   Number of violations = many.\n[INFO ANT-0002] Found 0 net violations.\n"])
def test_missing_or_garbled_route_count_fails(text):
    with pytest.raises(ReportError):
        route_violations(text)
