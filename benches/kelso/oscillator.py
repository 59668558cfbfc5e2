"""Oscillator mode: every code at both window ends and at the centre."""

import time as clock

from . import measure
from .common import CODES, Oscillator, cpu_seconds, figure, progress, window, workers
from .spice import SimulationError


def bank_figures(table, vdd):
    """Bank range, overlap and centre frequencies from a table f[(code, vctrl)] in GHz."""
    low, vhold, high = window(vdd)
    lowest = {code: min(f for (c, _), f in table.items() if c == code) for code in range(CODES)}
    highest = {code: max(f for (c, _), f in table.items() if c == code) for code in range(CODES)}
    overlaps = []
    steps = []
    for code in range(CODES - 1):
        step = table[(code, vhold)] - table[(code + 1, vhold)]
        if step <= 0:
            raise SimulationError(f"codes {code} and {code + 1} are not in order at VHOLD")
        steps.append(step)
        overlaps.append(100.0 * (highest[code + 1] - lowest[code]) / step)
    return {
        "bottom_ghz": table[(CODES - 1, low)],
        "top_ghz": table[(0, high)],
        "overlap_pct": measure.worst(overlaps, min),
        "largest_step_mhz": 1e3 * measure.worst(steps, max),
        "code0_vhold_ghz": table[(0, vhold)],
        "code31_vhold_ghz": table[(CODES - 1, vhold)],
        "code0_margin_steps": (table[(0, vhold)] - 2.48) / steps[0],
        "code31_margin_steps": (2.40 - table[(CODES - 1, vhold)]) / steps[-1],
    }


def half_window_slopes(table, vdd, code):
    """Tuning slope of one code over the lower and the upper half of the window, MHz/V."""
    low, centre, high = window(vdd)
    return (1e3 * (table[(code, centre)] - table[(code, low)]) / (centre - low),
            1e3 * (table[(code, high)] - table[(code, centre)]) / (high - centre))


def run_mode(env):
    started = clock.monotonic()
    points = [(code, vctrl) for code in range(CODES) for vctrl in window(env.vdd)]
    progress(f"oscillator: {len(points)} runs at {env.corner} on {workers()} workers")
    oscillator = Oscillator(env)
    table = oscillator.table(points)
    results = bank_figures(table, env.vdd)
    for name, value in results.items():
        figure(name, value)
    # A code whose steep tuning has left the centre shows a flat half window.
    slopes = [slope for code in range(CODES) for slope in half_window_slopes(table, env.vdd, code)]
    figure("half_slope_min_mhz_per_v", measure.worst(slopes, min))
    figure("half_slope_max_mhz_per_v", measure.worst(slopes, max))
    figure("oscillator_run_s", oscillator.seconds / max(oscillator.runs, 1))
    figure("oscillator_cpu_s", cpu_seconds())
    progress(f"oscillator: done in {clock.monotonic() - started:.0f} s")
