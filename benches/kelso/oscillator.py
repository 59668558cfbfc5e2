"""Oscillator mode: every code at both window ends and at VHOLD."""

import time as clock

from . import measure
from .common import CODES, Oscillator, figure, progress, window, workers
from .spice import SimulationError, run


def bank_figures(table, vdd):
    """Bank range, overlap and centre frequencies from a table f[(code, vctrl)] in GHz."""
    low, _, vhold, _, high = window(vdd)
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


def kvco_at_hold(table, vdd, code):
    _, below, _, above, _ = window(vdd)
    return 1e3 * (table[(code, above)] - table[(code, below)]) / (above - below)


def run_mode(env):
    started = clock.monotonic()
    points = [(code, vctrl) for code in range(CODES) for vctrl in window(env.vdd)]
    progress(f"oscillator: {len(points)} runs at {env.corner} on {workers()} workers")
    oscillator = Oscillator(env)
    table = oscillator.table(points)
    results = bank_figures(table, env.vdd)
    for name, value in results.items():
        figure(name, value)
    kvco = [kvco_at_hold(table, env.vdd, code) for code in range(CODES)]
    for code, value in enumerate(kvco):
        figure(f"kvco_code{code:02d}_mhz_per_v", value)
    figure("kvco_min_mhz_per_v", measure.worst(kvco, min))
    figure("kvco_max_mhz_per_v", measure.worst(kvco, max))
    progress("oscillator: VCTRL node capacitance")
    capacitance, seconds = run(env, env.folder / "vctrl", "vctrl.sp", {})
    if "vctrl_cap_pf" not in capacitance:
        raise SimulationError("VCTRL capacitance deck printed no vctrl_cap_pf")
    figure("vctrl_cap_pf", capacitance["vctrl_cap_pf"])
    figure("oscillator_run_s", oscillator.seconds / max(oscillator.runs, 1))
    figure("oscillator_cpu_s", oscillator.seconds + seconds)
    progress(f"oscillator: done in {clock.monotonic() - started:.0f} s")


