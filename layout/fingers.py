"""Parallel fingers of an extracted netlist, written once with m.

Magic writes every finger of a drawn transistor as a transistor of its own. Fingers on the same
four nets with the same sizes, junction areas and perimeters are one device of m fingers to the
kit's subcircuits, which pass m to the model's multiplier, so they are written once with m set
to their count. Drain and source are swapped, with their junctions, where that makes two fingers
alike, because the kit's transistors are symmetric. A line that is not a transistor is kept.
"""

import re

TRANSISTOR = re.compile(r"^X\S*\s", re.I)
JUNCTIONS = (("ad", "as"), ("pd", "ps"))


def parse(line):
    """Name, nets, model and values of a transistor line, or None for any other line."""
    if not TRANSISTOR.match(line):
        return None
    words = line.split()
    first_value = next((n for n, word in enumerate(words) if "=" in word), len(words))
    if first_value != 6:
        return None
    values = {}
    for word in words[first_value:]:
        key, _, value = word.partition("=")
        if not value or key.lower() in values:
            raise ValueError(f"unreadable value {word!r} in: {line}")
        values[key.lower()] = value
    if "m" in values:
        raise ValueError(f"a finger that already has m: {line}")
    return words[0], words[1:5], words[5], values


def key_of(nets, model, values):
    """The finger's drain and source in a fixed order, with their junctions, and its other values."""
    drain, gate, source, body = nets
    drain_side = (drain, *(values.get(d) for d, _ in JUNCTIONS))
    source_side = (source, *(values.get(s) for _, s in JUNCTIONS))
    if source_side < drain_side:
        drain_side, source_side = source_side, drain_side
    others = tuple(sorted((k, v) for k, v in values.items() if k not in {"ad", "as", "pd", "ps"}))
    return model, drain_side, gate, source_side, body, others


def merge(lines):
    """The lines with parallel fingers written once each with m, in the order first met."""
    out, merged, counts = [], {}, {}
    for line in lines:
        parsed = parse(line)
        if parsed is None:
            out.append(line)
            continue
        name, nets, model, values = parsed
        key = key_of(nets, model, values)
        if key not in merged:
            merged[key] = len(out)
            counts[key] = 0
            out.append(key)
        counts[key] += 1
    text = []
    for item in out:
        if isinstance(item, str):
            text.append(item)
            continue
        model, drain_side, gate, source_side, body, others = item
        values = [f"{d}={drain_side[1 + n]}" for n, (d, _) in enumerate(JUNCTIONS) if drain_side[1 + n] is not None]
        values += [f"{s}={source_side[1 + n]}" for n, (_, s) in enumerate(JUNCTIONS) if source_side[1 + n] is not None]
        values += [f"{k}={v}" for k, v in others]
        count = counts[item]
        text.append(" ".join([f"XM{merged[item]}", drain_side[0], gate, source_side[0], body, model, *values,
                              *([f"m={count}"] if count > 1 else [])]))
    return text
