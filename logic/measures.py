"""Lock and settling figures from the plant's records."""

import numpy as np


def settle_time(edges, period, since, band_ppm=10.0, quiet=200):
    """End of the last FB period outside band_ppm that ends after since.

    Returns None while one of the last quiet periods lies outside the band or fewer
    than quiet periods end after since.
    """
    edges = np.asarray(edges, dtype=float)
    if edges.ndim != 1 or not np.all(np.isfinite(edges)):
        raise ValueError("FB edges must be a list of finite times")
    if np.any(np.diff(edges) <= 0):
        raise ValueError("FB edges must rise strictly")
    if period <= 0:
        raise ValueError("the reference period must be positive")
    ppm = (np.diff(edges) / period - 1.0) * 1e6
    ends = edges[1:]
    after = ends >= since
    if after.sum() < quiet:
        return None
    outside = np.nonzero(after & (np.abs(ppm) > band_ppm))[0]
    if outside.size and outside[-1] >= len(ppm) - quiet:
        return None
    return float(ends[outside[-1]]) if outside.size else float(since)


def last_rise(flags):
    """Index from which flags stay true to the end, or None when the last is false."""
    flags = [bool(flag) for flag in flags]
    if not flags or not flags[-1]:
        return None
    index = len(flags) - 1
    while index > 0 and flags[index - 1]:
        index -= 1
    return index


def visited_codes(states, banks, ratios, ratio, count_state):
    """Codes held in the counting state while ratio was set, in visiting order."""
    codes = []
    for state, bank, value in zip(states, banks, ratios):
        if state == count_state and value == ratio and (not codes or codes[-1] != bank):
            codes.append(bank)
    return codes


def longest_run(flags):
    """Length of the longest run of true flags."""
    flags = np.asarray(flags)
    if flags.ndim != 1 or (flags.size and flags.dtype != bool):
        raise ValueError("flags must be a list of true or false values")
    longest = run = 0
    for flag in flags:
        run = run + 1 if flag else 0
        longest = max(longest, run)
    return longest
