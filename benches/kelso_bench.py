#!/usr/bin/env python3
"""KELSO command bench."""

import argparse
import os
import re
import sys
import time as clock
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np
from scipy.interpolate import PchipInterpolator

sys.path.insert(0, str(Path(__file__).resolve().parent))
from kelso import measure  # noqa: E402
from kelso.spice import Environment, SimulationError, read_raw, run  # noqa: E402

REF_PERIOD = 12.5e-9
CODES = 32
WINDOW_MARGIN = 0.3
KVCO_DELTA = 0.05
RELEASE_NS = 30
SETTLE_NS = 1000
MEASURE_CYCLES = 40
PHASE_STEP_NS = 0.15
PHASE_RUN_CYCLES = 4
PHASE_RUN_REF_DELAY_NS = 5
PRESET_TOLERANCE_PPM = 200
PRESET_NUDGES_V = (0.0, 0.005, -0.005)
CHANNELS = {"2.40": (2.40, 14), "2.48": (2.48, 15)}


def progress(message):
    print(f"[{clock.strftime('%H:%M:%S')}] {message}", file=sys.stderr, flush=True)


def figure(name, value):
    print(f"{name} = {value:.6g}", flush=True)


def workers():
    count = int(os.environ.get("KELSO_WORKERS", "2"))
    if count < 1:
        raise SimulationError("KELSO_WORKERS must be at least 1")
    return count


class Oscillator:
    """Runs of the oscillator deck, one folder each."""

    def __init__(self, env):
        self.env = env
        self.seconds = 0.0
        self.runs = 0

    def frequency(self, code, vctrl):
        folder = self.env.folder / "oscillator" / f"code{code:02d}_v{vctrl:.3f}"
        figures, seconds = run(self.env, folder, "vco.sp", {"code": code, "vctrl_set": f"{vctrl:.4f}"})
        self.seconds += seconds
        self.runs += 1
        if "freq_ghz" not in figures or figures.get("amplitude_v", 0.0) < 0.2:
            raise SimulationError(f"no oscillation at code {code}, VCTRL {vctrl:.3f} V (see {folder}/run.log)")
        return figures["freq_ghz"]

    def table(self, points):
        with ThreadPoolExecutor(workers()) as pool:
            futures = {point: pool.submit(self.frequency, *point) for point in points}
            return {point: future.result() for point, future in futures.items()}


def window(vdd):
    vhold = vdd / 2
    return [WINDOW_MARGIN, vhold - KVCO_DELTA, vhold, vhold + KVCO_DELTA, vdd - WINDOW_MARGIN]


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


def oscillator_mode(env):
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


def preset(env, oscillator, target_ghz):
    """Bank code and VCTRL that put the oscillator on target near VHOLD."""
    vhold = env.vdd / 2
    low, high = 0, CODES - 1
    while high - low > 1:
        middle = (low + high) // 2
        if oscillator.frequency(middle, vhold) > target_ghz:
            low = middle
        else:
            high = middle
    candidates = []
    for code in (low, high):
        volts = np.linspace(WINDOW_MARGIN, env.vdd - WINDOW_MARGIN, 7)
        table = oscillator.table([(code, v) for v in volts])
        frequencies = np.array([table[(code, v)] for v in volts])
        if np.any(np.diff(frequencies) <= 0):
            raise SimulationError(f"code {code}: frequency does not rise with VCTRL")
        if frequencies[0] <= target_ghz <= frequencies[-1]:
            curve = PchipInterpolator(frequencies, volts)
            vctrl = float(curve(target_ghz))
            kvco = 1e3 * float(PchipInterpolator(volts, frequencies).derivative()(vctrl))
            candidates.append((abs(vctrl - vhold), code, vctrl, kvco))
    if not candidates:
        raise SimulationError(f"{target_ghz} GHz lies in no code's window near codes {low} and {high}")
    _, code, vctrl, kvco = min(candidates)
    return code, vctrl, kvco


def loop_waves(folder):
    waves = read_raw(folder / "loop.raw")
    time = waves["time"]
    return waves, time


def edges(waves, name, vdd):
    return measure.crossings(waves["time"], waves[name], vdd / 2, "rise")


def run_cost(folder):
    log = (folder / "run.log").read_text()
    points = re.search(r"Transient timepoints\s*=\s*(\d+)", log)
    seconds = re.search(r"Total analysis time \(seconds\)\s*=\s*([0-9.eE+-]+)", log)
    if not points or not seconds:
        raise SimulationError(f"{folder}/run.log holds no transient statistics")
    return int(points.group(1)), float(seconds.group(1))


def phase_run(env, params, name, label):
    """Run the deck with the pump disabled and find the divider's phase at the release.

    The operating point of the whole loop depends on the preset, so a failed one is
    tried again with VCTRL moved by a few millivolts. Returns None when every try fails,
    else the preset used, the feedback period, the first feedback edge after the release
    and the delay of the reference buffer.
    """
    release = RELEASE_NS * 1e-9
    stop = RELEASE_NS + PHASE_RUN_CYCLES * REF_PERIOD * 1e9
    base = float(params["vctrl_preset"])
    for attempt, nudge in enumerate(PRESET_NUDGES_V):
        vctrl = base + nudge
        folder = env.folder / f"{name}{attempt}"
        progress(f"loop: {label} at VCTRL {vctrl:.4f} V, pump disabled")
        try:
            run(env, folder, "loop.sp", {**params, "vctrl_preset": f"{vctrl:.5f}", "stop_ns": f"{stop:.1f}",
                                         "release_ns": f"{2 * stop:.1f}", "ref_delay_ns": PHASE_RUN_REF_DELAY_NS}, label, progress)
        except SimulationError as error:
            if "operating point" not in str(error) and "op failed" not in str(error):
                raise
            progress(f"loop: no operating point at VCTRL {vctrl:.4f} V")
            continue
        waves, _ = loop_waves(folder)
        ref_edges = edges(waves, "v(ref)", env.vdd)
        fb_edges = edges(waves, "v(fb)", env.vdd)
        if fb_edges.size < 4 or ref_edges.size < 2:
            raise SimulationError(f"the divider gave fewer than four edges in {folder}")
        period = 1.0 / measure.frequency(fb_edges, 3)
        following = fb_edges[-1] - period * np.floor((fb_edges[-1] - release - 2e-9) / period)
        buffer_delay = (ref_edges[0] - PHASE_RUN_REF_DELAY_NS * 1e-9) % REF_PERIOD
        return vctrl, period, following, buffer_delay
    return None


def loop_mode(env, given=None):
    started = clock.monotonic()
    target, ratio = CHANNELS["2.40"]
    oscillator = Oscillator(env)
    if given:
        code, vctrl, kvco = int(given[0]), float(given[1]), float("nan")
    else:
        progress(f"loop: searching the code for {target} GHz at VHOLD")
        code, vctrl, kvco = preset(env, oscillator, target)
    progress(f"loop: code {code}, VCTRL {vctrl:.4f} V, Kvco {kvco:.1f} MHz/V")
    figure("preset_code", code)
    figure("preset_vctrl_v", vctrl)
    if np.isfinite(kvco):
        figure("preset_kvco_mhz_per_v", kvco)
    params = {"code": code, "vctrl_preset": f"{vctrl:.5f}", "ratio": ratio, "release_ns": RELEASE_NS}
    release = RELEASE_NS * 1e-9

    first = phase_run(env, params, "loop_phase", "phase run")
    if first is None:
        raise SimulationError("the loop deck's operating point failed at every preset tried")
    vctrl, period, following, buffer_delay = first
    preset_ppm = (period / REF_PERIOD - 1) * 1e6
    figure("preset_error_ppm", preset_ppm)
    progress(f"loop: feedback period off by {preset_ppm:.0f} ppm at the preset")

    # Correct VCTRL for what the loop deck's oscillator shows, in a second phase run. Keep
    # the first one where the corrected preset gives no operating point.
    if abs(preset_ppm) > PRESET_TOLERANCE_PPM and np.isfinite(kvco):
        corrected = vctrl + preset_ppm * 1e-6 * target * 1e3 / kvco
        params["vctrl_preset"] = f"{corrected:.5f}"
        second = phase_run(env, params, "loop_phase_corrected", "corrected phase run")
        if second is not None:
            vctrl, period, following, buffer_delay = second
            figure("corrected_error_ppm", (period / REF_PERIOD - 1) * 1e6)
    params["vctrl_preset"] = f"{vctrl:.5f}"
    figure("start_vctrl_v", vctrl)
    delay = (following - PHASE_STEP_NS * 1e-9 - buffer_delay) % REF_PERIOD
    progress(f"loop: VCTRL {vctrl:.4f} V, reference delay {delay * 1e9:.3f} ns")

    stop = RELEASE_NS + SETTLE_NS + (MEASURE_CYCLES + 1) * REF_PERIOD * 1e9
    progress(f"loop: whole transistor deck to {stop:.0f} ns")
    folder = env.folder / "loop_settle"
    run(env, folder, "loop.sp", {**params, "stop_ns": f"{stop:.1f}", "ref_delay_ns": f"{delay * 1e9:.5f}"},
        "settling run", progress)
    points, seconds = run_cost(folder)
    waves, time = loop_waves(folder)
    ref_edges = edges(waves, "v(ref)", env.vdd)
    fb_edges = edges(waves, "v(fb)", env.vdd)
    times, errors = measure.phase_errors(ref_edges[ref_edges > release], fb_edges)
    if times.size < MEASURE_CYCLES + 8:
        raise SimulationError(f"only {times.size} phase errors after the release")
    step = errors[0]
    settling = measure.settling_time(times, errors, release, max(0.02 * abs(step), 2e-12))
    window_start = fb_edges[-MEASURE_CYCLES - 1]
    excursion = np.max(np.abs(waves["v(vctrl)"][time > release] - vctrl))
    power = measure.mean_power(time, waves["i(vsupply)"], env.vdd, window_start, fb_edges[-1])
    figure("applied_step_ns", step * 1e9)
    figure("settling_ns", settling * 1e9)
    figure("final_phase_ps", errors[-MEASURE_CYCLES:].mean() * 1e12)
    figure("vctrl_excursion_v", excursion)
    figure("lock_ppm", measure.lock_ppm(fb_edges, REF_PERIOD, MEASURE_CYCLES))
    figure("power_mw", power * 1e3)
    figure("loop_cpu_s", seconds)
    figure("loop_timepoints", points)
    figure("loop_step_cost_ms", 1e3 * seconds / points)
    figure("loop_oscillator_runs", oscillator.runs)
    progress(f"loop: done in {clock.monotonic() - started:.0f} s")
    if not 0.1e-9 <= abs(step) <= 0.3e-9:
        raise SimulationError(f"applied phase step {step * 1e9:.3f} ns lies outside 0.1 to 0.3 ns")


MODES = {"oscillator": oscillator_mode, "loop": loop_mode}


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("mode", choices=sorted(MODES))
    parser.add_argument("--behavioural", metavar="DIR",
                        help="replace the cells that DIR holds with its stand-ins (development only)")
    parser.add_argument("--preset", nargs=2, metavar=("CODE", "VCTRL"),
                        help="loop mode: start from this code and VCTRL without the search (development only)")
    args = parser.parse_args(argv)
    try:
        env = Environment()
        if args.behavioural:
            env.replace_cells(args.behavioural)
        if args.preset:
            loop_mode(env, args.preset)
        else:
            MODES[args.mode](env)
    except (SimulationError, measure.MeasureError) as error:
        print(f"kelso_bench {args.mode}: FAILED: {error}", file=sys.stderr, flush=True)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
