"""Flow report figures."""

import re
from pathlib import Path

CORNERS = ("slow", "fast")

NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
DERATE_TYPES = ("cell_delay", "net_delay")
PATH_TYPES = ("clock", "data")
EDGES = ("rise", "fall")


class ReportError(RuntimeError):
    """A report that is missing, incomplete or unreadable."""


def read(path):
    path = Path(path)
    if not path.is_file():
        raise ReportError(f"{path} is missing")
    return path.read_text(errors="replace")


def last_count(text, pattern, what):
    found = re.findall(pattern, text, re.MULTILINE)
    if not found:
        raise ReportError(f"no line gives the {what}")
    return int(found[-1])


def route_violations(text):
    """Detailed-route DRC violations plus antenna nets, as the route log's last counts give them."""
    drc = last_count(text, r"^\[INFO DRT-0199\]\s+Number of violations = (\d+)\.\s*$", "detailed route's violations")
    antenna = last_count(text, r"^\[INFO ANT-0002\] Found (\d+) net violations\.\s*$", "antenna check's net violations")
    return drc + antenna


def one_value(text, pattern, what):
    lines = re.findall(pattern, text, re.MULTILINE)
    if len(lines) != 1:
        raise ReportError(f"{len(lines)} lines give the {what}, not one")
    match = re.fullmatch(rf"\s*({NUMBER})\s*", lines[0])
    if match is None:
        raise ReportError(f"the {what} is not a number: {lines[0].strip()!r}")
    return float(match.group(1))


def derate_pct(text):
    """Least early or late derate, in percent, over cell and net delays of clock and data paths.

    It is read from the set_timing_derate lines that the timer wrote back ('applied: ...').
    A line without a type, path or edge option covers all of them.
    """
    table = {}
    for line in re.findall(r"^applied: (set_timing_derate .*)$", text, re.MULTILINE):
        words = line.split()
        options = {word[1:] for word in words[1:-1] if word.startswith("-")}
        sides = options & {"early", "late"}
        if len(sides) != 1 or re.fullmatch(NUMBER, words[-1]) is None:
            raise ReportError(f"unreadable derate line: {line!r}")
        side = sides.pop()
        value = float(words[-1])
        types = [kind for kind in DERATE_TYPES if kind in options] or DERATE_TYPES
        paths = [kind for kind in PATH_TYPES if kind in options] or PATH_TYPES
        edges = [kind for kind in EDGES if kind in options] or EDGES
        if "cell_check" in options and not options & set(DERATE_TYPES):
            continue
        for kind in types:
            for path in paths:
                for edge in edges:
                    table[(side, kind, path, edge)] = value
    shares = []
    for side in ("early", "late"):
        for kind in DERATE_TYPES:
            for path in PATH_TYPES:
                for edge in EDGES:
                    key = (side, kind, path, edge)
                    if key not in table:
                        raise ReportError(f"no {side} derate on {kind.replace('_', ' ')}s of {path} paths ({edge})")
                    shares.append(1.0 - table[key] if side == "early" else table[key] - 1.0)
    return 100.0 * min(shares)


def corner_timing(text, corner):
    """Worst setup and hold slack (ns) and the derate (%) from one corner's timing report."""
    named = re.findall(r"^corner: (\S+)\s*$", text, re.MULTILINE)
    if named != [corner]:
        raise ReportError(f"the {corner} report names the corners {named}")
    return {
        "setup": one_value(text, r"^worst slack max(.*)$", f"worst setup slack at {corner}"),
        "hold": one_value(text, r"^worst slack min(.*)$", f"worst hold slack at {corner}"),
        "derate": derate_pct(text),
    }


def figures(route_text, timing_texts):
    """The flow's figures from its route log and one timing report for each corner."""
    missing = [corner for corner in CORNERS if corner not in timing_texts]
    if missing:
        raise ReportError("no timing report for the corner " + ", ".join(missing))
    corners = {corner: corner_timing(timing_texts[corner], corner) for corner in CORNERS}
    return {
        "route_violations": route_violations(route_text),
        "setup_slack_ns": min(result["setup"] for result in corners.values()),
        "hold_slack_ns": min(result["hold"] for result in corners.values()),
        "derate_pct": min(result["derate"] for result in corners.values()),
    }


def figures_from(route_log, timing_logs):
    """figures() on files: the route log and a mapping of corner to timing report."""
    return figures(read(route_log), {corner: read(path) for corner, path in timing_logs.items()})
