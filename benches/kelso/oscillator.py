"""Oscillator mode: every code at both window ends and at the centre."""

import time as clock
from concurrent.futures import ThreadPoolExecutor

import numpy as np

from . import measure
from .common import CODES, Oscillator, cpu_seconds, figure, progress, window, workers
from .spice import SimulationError, run

# The start run's states, shortened (vvar_start.sp): class-B start 1.8 ns, handover 1.5 ns, the
# release until the port falls, and the window read 10 ns later. The first window opens 16 cycles
# after the release at 12.5 ns a cycle.
VVAR_START = {"tbypass": "800n", "twindow": "810n"}
# The start run simulates 0.81 us of the running core on the drawn blocks, about 400 s of CPU a
# corner with their fingers merged (design notes, Merged fingers of the drawn blocks). It starts
# first, because it is the bench's longest run.
# Above this the bypass would be letting go before the window, which the shortened settle state
# does not show.
BYPASS_GATE_LIMIT_V = 0.3

# The kicked deck must agree with a start from rest within this, at the start point.
START_LIMIT_MHZ = 0.5


# Codes run at VHOLD as well as at the window's ends: the band's ends give its margins there, in
# steps of the bank at each end.
CENTRE_CODES = (0, 1, CODES - 2, CODES - 1)


def bank_figures(table, vdd):
    """Bank range, overlap and centre frequencies from a table f[(code, vctrl)] in GHz.

    The table holds every code at both ends of the window and CENTRE_CODES at VHOLD. A code's step
    grows with VCTRL, so each overlap is taken against the larger of its two end steps, which is
    never smaller than the step at VHOLD.
    """
    low, vhold, high = window(vdd)
    overlaps = []
    steps = []
    for code in range(CODES - 1):
        ends = [table[(code, v)] - table[(code + 1, v)] for v in (low, high)]
        if min(ends) <= 0:
            raise SimulationError(f"codes {code} and {code + 1} are not in order at a window end")
        step = max(ends)
        steps.append(step)
        overlaps.append(100.0 * (table[(code + 1, high)] - table[(code, low)]) / step)
    top_step = table[(0, vhold)] - table[(1, vhold)]
    bottom_step = table[(CODES - 2, vhold)] - table[(CODES - 1, vhold)]
    if min(top_step, bottom_step) <= 0:
        raise SimulationError("the band's end codes are not in order at VHOLD")
    return {
        "bottom_ghz": table[(CODES - 1, low)],
        "top_ghz": table[(0, high)],
        "overlap_pct": measure.worst(overlaps, min),
        "largest_step_mhz": 1e3 * measure.worst(steps, max),
        "code0_vhold_ghz": table[(0, vhold)],
        "code31_vhold_ghz": table[(CODES - 1, vhold)],
        "code0_margin_steps": (table[(0, vhold)] - 2.48) / top_step,
        "code31_margin_steps": (2.40 - table[(CODES - 1, vhold)]) / bottom_step,
    }


def oscillator_points(vdd):
    """Every code at both window ends, and CENTRE_CODES at VHOLD."""
    low, vhold, high = window(vdd)
    points = [(code, vctrl) for code in range(CODES) for vctrl in (low, high)]
    return points + [(code, vhold) for code in CENTRE_CODES]


def half_window_slopes(table, vdd, code):
    """Tuning slope of one code over the lower and the upper half of the window, MHz/V."""
    low, centre, high = window(vdd)
    return (1e3 * (table[(code, centre)] - table[(code, low)]) / (centre - low),
            1e3 * (table[(code, high)] - table[(code, centre)]) / (high - centre))


def start_point(vdd):
    """Code 31 at the low end of the window, the bench's lowest amplitude at every corner."""
    return CODES - 1, window(vdd)[0]


def start_shift(kicked_ghz, start):
    """Frequency of the kicked deck less that of the start from rest (MHz); start holds the
    start deck's figures."""
    reference = start.get("freq_ghz", np.nan)
    shift = 1e3 * (kicked_ghz - reference)
    if not np.isfinite(shift):
        raise SimulationError(f"no frequency to compare: {kicked_ghz} GHz against {reference} GHz from rest")
    return shift


def check_start(shift):
    if not abs(shift) < START_LIMIT_MHZ:
        raise SimulationError(f"the kicked deck runs {shift:+.3f} MHz from the start from rest, "
                              f"not within {START_LIMIT_MHZ} MHz")


def vvar_departure(figures):
    """VVAR's departure from its settled level at the first window (mV, magnitude and signed) from
    the figures of vvar_start.sp, after checking that the core ran and the bypass was still closed."""
    needed = ("vvar_settled_v", "vvar_search_mv", "vvar_start_amplitude_v", "vvar_bypass_gate_v")
    missing = [name for name in needed if not np.isfinite(figures.get(name, np.nan))]
    if missing:
        raise SimulationError("vvar_start.sp printed no " + ", ".join(missing))
    if not figures["vvar_start_amplitude_v"] >= 0.2:
        raise SimulationError(f"the core did not start: {figures['vvar_start_amplitude_v']:.3f} V when the port fell")
    if not figures["vvar_bypass_gate_v"] < BYPASS_GATE_LIMIT_V:
        raise SimulationError(f"the bypass gate stood at {figures['vvar_bypass_gate_v']:.3f} V at the window, "
                              f"not below {BYPASS_GATE_LIMIT_V} V")
    signed = figures["vvar_search_mv"]
    return abs(signed), signed


def vvar_start(env, code):
    """VVAR at the first window, from the bias state through the start, at code and VCTRL on VHOLD."""
    folder = env.folder / "oscillator" / f"vvar_start_code{code:02d}"
    figures, _ = run(env, folder, "vvar_start.sp", {"code": code, **VVAR_START})
    return figures


def report_vvar(held):
    """Print VVAR's departure at the first window from the start run's figures."""
    departure, signed = vvar_departure(held)
    figure("vvar_search_mv", departure)
    figure("vvar_search_signed_mv", signed)
    figure("vvar_settled_v", held["vvar_settled_v"])
    figure("vvar_start_cpu_s", held.cpu_seconds)
    progress(f"oscillator: VVAR {signed:+.2f} mV from its settled {held['vvar_settled_v']:.4f} V at the first window, "
             f"bypass gate {held['vvar_bypass_gate_v']:.3f} V, in {held.cpu_seconds:.0f} s of CPU")


def run_mode(env):
    started = clock.monotonic()
    points = oscillator_points(env.vdd)
    code, vctrl = start_point(env.vdd)
    progress(f"oscillator: {len(points)} runs at {env.corner} and one start from rest at code {code}, "
             f"VCTRL {vctrl:.2f} V, on {workers()} workers")
    oscillator = Oscillator(env)
    from_rest = Oscillator(env, "vco_start.sp", kick=False)
    progress(f"oscillator: VVAR start run at code 16 and VHOLD with shortened states, since the held bypass "
             f"returns VVAR to the replica long before the release ends: class-B start 1.8 ns, handover 1.5 ns, "
             f"bypass released at {VVAR_START['tbypass']}s, window read at {VVAR_START['twindow']}s")
    with ThreadPoolExecutor(workers()) as pool:
        held = pool.submit(vvar_start, env, 16)
        start = pool.submit(from_rest.figures, code, vctrl, f"start_code{code:02d}_v{vctrl:.3f}")
        futures = {point: pool.submit(oscillator.frequency, *point) for point in points}
        table = {point: future.result() for point, future in futures.items()}
        start = start.result()
        held = held.result()
    results = bank_figures(table, env.vdd)
    for name, value in results.items():
        figure(name, value)
    # A code whose steep tuning has left the centre shows a flat half window.
    slopes = [slope for code in CENTRE_CODES for slope in half_window_slopes(table, env.vdd, code)]
    figure("half_slope_min_mhz_per_v", measure.worst(slopes, min))
    figure("half_slope_max_mhz_per_v", measure.worst(slopes, max))

    # start from rest against the kicked deck at the same point
    figure("start_freq_ghz", start["freq_ghz"])
    for name in ("amplitude_classb_v", "amplitude_v"):
        if name not in start:
            raise SimulationError(f"vco_start.sp printed no {name}")
        figure(f"start_{name}", start[name])
    shift = start_shift(table[(code, vctrl)], start)
    figure("start_shift_mhz", shift)
    progress(f"oscillator: code {code} at {vctrl:.2f} V runs at {table[(code, vctrl)]:.5f} GHz kicked and "
             f"{start['freq_ghz']:.5f} GHz from rest, {shift:+.3f} MHz apart")

    # VVAR at the search's first window
    report_vvar(held)

    # cost
    figure("oscillator_run_s", oscillator.seconds / max(oscillator.runs, 1))
    figure("oscillator_run_cpu_s", float(np.mean(oscillator.cpu)))
    figure("oscillator_run_cpu_max_s", measure.worst(oscillator.cpu, max))
    figure("start_run_cpu_s", from_rest.cpu[0])
    figure("oscillator_cpu_s", cpu_seconds())
    progress(f"oscillator: done in {clock.monotonic() - started:.0f} s")
    check_start(shift)
